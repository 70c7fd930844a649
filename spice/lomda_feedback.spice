* lomda_feedback: input resistors, feedback resistors and capacitors, test switches
.subckt lomda_feedback VSS INP INN SUMP SUMN OUTP OUTN VCMI TEST_EN TEST_ENB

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

* Rf, 20 units, from the opposite output
xrfp1 OUTN fp1 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp2 fp1 fp2 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp3 fp2 fp3 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp4 fp3 fp4 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp5 fp4 fp5 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp6 fp5 fp6 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp7 fp6 fp7 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp8 fp7 fp8 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp9 fp8 fp9 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp10 fp9 fp10 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp11 fp10 fp11 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp12 fp11 fp12 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp13 fp12 fp13 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp14 fp13 fp14 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp15 fp14 fp15 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp16 fp15 fp16 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp17 fp16 fp17 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp18 fp17 fp18 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp19 fp18 fp19 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfp20 fp19 SUMP VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn1 OUTP fn1 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn2 fn1 fn2 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn3 fn2 fn3 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn4 fn3 fn4 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn5 fn4 fn5 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn6 fn5 fn6 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn7 fn6 fn7 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn8 fn7 fn8 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn9 fn8 fn9 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn10 fn9 fn10 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn11 fn10 fn11 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn12 fn11 fn12 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn13 fn12 fn13 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn14 fn13 fn14 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn15 fn14 fn15 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn16 fn15 fn16 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn17 fn16 fn17 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn18 fn17 fn18 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn19 fn18 fn19 VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
xrfn20 fn19 SUMN VSS rppd w=2e-6 l=7.47e-6 m=1 b=0

* Cf across Rf, cancels the pole of the input capacitance
xcfp OUTN SUMP cap_cmim w=24e-6 l=24e-6 m=1
xcfn OUTP SUMN cap_cmim w=24e-6 l=24e-6 m=1

* summing nodes run to the core
xwire_sump SUMP VSS cparasitic C=15f
xwire_sumn SUMN VSS cparasitic C=15f
.ends lomda_feedback
