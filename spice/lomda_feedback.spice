* lomda_feedback: input resistors, feedback strings and capacitors for gains 2 and 4, test switches
.subckt lomda_feedback VSS INP INN SUMP SUMN OUTP OUTN VCMI TEST_EN TEST_ENB GAIN_EN GAIN_ENB

* S1 series switches, open in test mode
* NMOS alone, since a PMOS would never conduct at a 0.1 to 0.33 V pin. W/L near 900 keeps the mean
* resistance under 20 ohm at ss, -40 C, 1.08 V (9 ohm at typical).
xs1p INP TEST_ENB AP VSS sg13_lv_nmos w=120u l=0.13u ng=12 m=1
xs1n INN TEST_ENB AN VSS sg13_lv_nmos w=120u l=0.13u ng=12 m=1

* S2 test switches to the 1 kohm source replica
xs2p AP TEST_EN BP VSS sg13_lv_nmos w=120u l=0.13u ng=12 m=1
xs2n AN TEST_EN BN VSS sg13_lv_nmos w=120u l=0.13u ng=12 m=1
xrrepp BP VCMI VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrrepn BN VCMI VSS rppd w=2e-6 l=7.47e-6 m=1 b=0

* Rin, 9 units of 1 kohm at 2 um width, interdigitated with Rf in layout
* The last unit is shortened by the typical S1 resistance (9 ohm).
xrinp1 AP rp1 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinp2 rp1 rp2 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinp3 rp2 rp3 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinp4 rp3 rp4 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinp5 rp4 rp5 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinp6 rp5 rp6 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinp7 rp6 rp7 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinp8 rp7 rp8 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinp9 rp8 SUMP VSS rppd w=2e-6 l=7.40e-6 m=1 b=0
xrinn1 AN rn1 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinn2 rn1 rn2 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinn3 rn2 rn3 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinn4 rn3 rn4 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinn5 rn4 rn5 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinn6 rn5 rn6 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinn7 rn6 rn7 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinn8 rn7 rn8 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrinn9 rn8 SUMN VSS rppd w=2e-6 l=7.40e-6 m=1 b=0

* gain-2 string, 20 units from the opposite output
* The last unit is shortened by the typical resistance of its switch (30 ohm).
xrf2p1 OUTN f2p1 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p2 f2p1 f2p2 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p3 f2p2 f2p3 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p4 f2p3 f2p4 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p5 f2p4 f2p5 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p6 f2p5 f2p6 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p7 f2p6 f2p7 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p8 f2p7 f2p8 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p9 f2p8 f2p9 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p10 f2p9 f2p10 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p11 f2p10 f2p11 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p12 f2p11 f2p12 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p13 f2p12 f2p13 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p14 f2p13 f2p14 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p15 f2p14 f2p15 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p16 f2p15 f2p16 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p17 f2p16 f2p17 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p18 f2p17 f2p18 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p19 f2p18 f2p19 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2p20 f2p19 f2p20 VSS rppd w=2e-6 l=7.24e-6 m=1 b=0
xrf2n1 OUTP f2n1 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n2 f2n1 f2n2 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n3 f2n2 f2n3 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n4 f2n3 f2n4 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n5 f2n4 f2n5 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n6 f2n5 f2n6 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n7 f2n6 f2n7 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n8 f2n7 f2n8 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n9 f2n8 f2n9 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n10 f2n9 f2n10 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n11 f2n10 f2n11 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n12 f2n11 f2n12 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n13 f2n12 f2n13 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n14 f2n13 f2n14 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n15 f2n14 f2n15 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n16 f2n15 f2n16 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n17 f2n16 f2n17 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n18 f2n17 f2n18 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n19 f2n18 f2n19 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf2n20 f2n19 f2n20 VSS rppd w=2e-6 l=7.24e-6 m=1 b=0

* gain-4 string, 40 units from the opposite output
* The last unit is shortened by the typical resistance of its switch (51 ohm).
xrf4p1 OUTN f4p1 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p2 f4p1 f4p2 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p3 f4p2 f4p3 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p4 f4p3 f4p4 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p5 f4p4 f4p5 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p6 f4p5 f4p6 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p7 f4p6 f4p7 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p8 f4p7 f4p8 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p9 f4p8 f4p9 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p10 f4p9 f4p10 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p11 f4p10 f4p11 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p12 f4p11 f4p12 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p13 f4p12 f4p13 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p14 f4p13 f4p14 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p15 f4p14 f4p15 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p16 f4p15 f4p16 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p17 f4p16 f4p17 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p18 f4p17 f4p18 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p19 f4p18 f4p19 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p20 f4p19 f4p20 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p21 f4p20 f4p21 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p22 f4p21 f4p22 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p23 f4p22 f4p23 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p24 f4p23 f4p24 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p25 f4p24 f4p25 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p26 f4p25 f4p26 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p27 f4p26 f4p27 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p28 f4p27 f4p28 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p29 f4p28 f4p29 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p30 f4p29 f4p30 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p31 f4p30 f4p31 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p32 f4p31 f4p32 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p33 f4p32 f4p33 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p34 f4p33 f4p34 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p35 f4p34 f4p35 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p36 f4p35 f4p36 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p37 f4p36 f4p37 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p38 f4p37 f4p38 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p39 f4p38 f4p39 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4p40 f4p39 f4p40 VSS rppd w=2e-6 l=7.08e-6 m=1 b=0
xrf4n1 OUTP f4n1 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n2 f4n1 f4n2 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n3 f4n2 f4n3 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n4 f4n3 f4n4 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n5 f4n4 f4n5 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n6 f4n5 f4n6 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n7 f4n6 f4n7 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n8 f4n7 f4n8 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n9 f4n8 f4n9 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n10 f4n9 f4n10 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n11 f4n10 f4n11 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n12 f4n11 f4n12 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n13 f4n12 f4n13 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n14 f4n13 f4n14 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n15 f4n14 f4n15 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n16 f4n15 f4n16 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n17 f4n16 f4n17 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n18 f4n17 f4n18 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n19 f4n18 f4n19 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n20 f4n19 f4n20 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n21 f4n20 f4n21 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n22 f4n21 f4n22 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n23 f4n22 f4n23 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n24 f4n23 f4n24 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n25 f4n24 f4n25 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n26 f4n25 f4n26 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n27 f4n26 f4n27 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n28 f4n27 f4n28 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n29 f4n28 f4n29 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n30 f4n29 f4n30 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n31 f4n30 f4n31 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n32 f4n31 f4n32 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n33 f4n32 f4n33 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n34 f4n33 f4n34 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n35 f4n34 f4n35 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n36 f4n35 f4n36 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n37 f4n36 f4n37 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n38 f4n37 f4n38 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n39 f4n38 f4n39 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrf4n40 f4n39 f4n40 VSS rppd w=2e-6 l=7.08e-6 m=1 b=0

* gain switches
* The summing node moves by millivolts (0.27 to 0.37 V), so an NMOS at full gate drive is enough.
* The drain, the smaller junction with an even finger count, sits on the summing node because every
* femtofarad there lowers the feedback factor at high frequency.
* Gain 2: W/L 300, 20 to 56 ohm over corners, the drift is 0.18 % of 20 kohm.
xg2p SUMP GAIN_ENB f2p20 VSS sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xg2n SUMN GAIN_ENB f2n20 VSS sg13_lv_nmos w=40u l=0.13u ng=4 m=1
* Gain 4: half the width for a string twice as long, 36 to 85 ohm, 0.12 % of 40 kohm.
xg4p SUMP GAIN_EN f4p40 VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1
xg4n SUMN GAIN_EN f4n40 VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1

* Cf, units of 432 fF, so 17 ns at either gain
* One unit runs straight from the output to the summing node. The second is switched in with the
* gain-2 string and hangs on the string side of its switch, away from the summing node.
xcfp OUTN SUMP cap_cmim w=16.97e-6 l=16.97e-6 m=1
xcfn OUTP SUMN cap_cmim w=16.97e-6 l=16.97e-6 m=1
xcf2p OUTN f2p20 cap_cmim w=16.97e-6 l=16.97e-6 m=1
xcf2n OUTP f2n20 cap_cmim w=16.97e-6 l=16.97e-6 m=1

* summing nodes run to the core
xwire_sump SUMP VSS cparasitic C=15f
xwire_sumn SUMN VSS cparasitic C=15f
.ends lomda_feedback
