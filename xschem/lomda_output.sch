v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS common-source second stages with PMOS current sources, Miller capacitor and nulling resistor on each side} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=D1P}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=D1N}
C {opin.sym} 0 -220 0 0 {name=p5 lab=OUTP}
C {opin.sym} 0 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 0 -180 0 0 {name=p7 lab=VBP}

T {current sources, 600 uA} 300 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Msrcp l=1u w=540u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 320 -70 0 1 {name=l3 lab=OUTP}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=Msrcn l=1u w=540u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 680 -100 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 720 -70 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} 720 -100 0 1 {name=l8 lab=VDD}

T {drivers} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=Mdrvp l=0.25u w=31u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=D1P}
C {lab_pin.sym} 320 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=Mdrvn l=0.25u w=31u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 680 100 0 0 {name=l14 lab=D1N}
C {lab_pin.sym} 720 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l16 lab=VSS}
T {W/L 124 at L = 0.25 um, in fingers of 3.9 um. The short, narrow channel raises the threshold (0.34 V at tt against 0.22 V at 1.2 um), which holds D1P and D1N between 0.43 V (ff, 85 C) and 0.58 V (ss, -40 C) for the load cascodes, while Vdsat falls to 0.21 V at ss, 85 C, under the 0.29 V output trough. Wider fingers or a wider driver cost the cascodes their headroom at ff, 85 C, and its output conductance costs about 2 dB of open-loop gain} 300 150 0 0 0.2 0.2 {}

T {Miller compensation} 400 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rzp w=2e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Ccp model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l19 lab=D1P}
C {lab_pin.sym} 500 30 0 0 {name=l20 lab=zp}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rzn w=2e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 800 30 0 0 {name=l22 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Ccn model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l23 lab=D1N}
C {lab_pin.sym} 900 30 0 0 {name=l24 lab=zn}
T {Cc 1.0 pF and Rz 1.3 kohm. Cc is sized for the common-mode loop, which it also compensates. With the driver at 4.8 to 6.4 mS, Rz puts the zero in the left half-plane at 90 to 160 MHz. At 2.1 kohm it sat at 55 to 80 MHz, and the open-loop gain then levels off too far up for the model to follow at ss, -40 C} 400 60 0 0 0.2 0.2 {}
T {The bottom plate sits on the Rz side, away from the high-impedance first-stage node} 400 80 0 0 0.2 0.2 {}

T {wire loads} 1100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 1100 30 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 1200 30 0 0 {name=l28 lab=VSS}
