v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS input pair on wide-swing cascode NMOS loads. The load mirror reference LREF is fed by the common-mode feedback, so no other device touches D1P and D1N.} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=INN}
C {opin.sym} 0 -220 0 0 {name=p5 lab=D1P}
C {opin.sym} 0 -200 0 0 {name=p6 lab=D1N}
C {ipin.sym} 0 -180 0 0 {name=p7 lab=VBP}
C {ipin.sym} 0 -160 0 0 {name=p8 lab=VCN}
C {iopin.sym} 0 -140 0 0 {name=p9 lab=LREF}

T {tail, 90 uA} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=Mtail l=1u w=81u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=VDD}
T {VSD 0.27 V at ss, 85 C, 1.08 V against a Vdsat of 0.20 V} 340 -180 0 0 0.2 0.2 {}

T {input pair} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Minp l=1.5u w=180u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=D1P}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=Minn l=1.5u w=180u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=D1N}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
T {W/L 120 at 45 uA runs the pair near weak inversion for gm1. L = 1.5 um gives 1.3 times the intrinsic gain of 1 um, and 270 um2 each gives 0.13 mV of threshold sigma a device} 300 50 0 0 0.2 0.2 {}

T {load mirror reference, twice a load} 700 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mlref_c l=1u w=432u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l13 lab=LREF}
C {lab_pin.sym} 680 200 0 0 {name=l14 lab=VCN}
C {lab_pin.sym} 720 230 0 1 {name=l15 lab=lref_mid}
C {lab_pin.sym} 720 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=Mlref l=1.5u w=72u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l17 lab=lref_mid}
C {lab_pin.sym} 680 300 0 0 {name=l18 lab=LREF}
C {lab_pin.sym} 720 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l20 lab=VSS}
T {Twice the load current in the reference doubles its gm and lifts the LREF pole of the common-mode loop. The reference cascode is six times the load cascode density because at ff, 85 C LREF is only 20 mV above lref_mid and it works in triode} 700 350 0 0 0.2 0.2 {}

T {loads, 45 uA each} 300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mloadp_c l=1u w=144u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=D1P}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=loadp_mid}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Mloadp l=1.5u w=36u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=loadp_mid}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=LREF}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=Mloadn_c l=1u w=144u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l29 lab=D1N}
C {lab_pin.sym} 480 200 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 520 230 0 1 {name=l31 lab=loadn_mid}
C {lab_pin.sym} 520 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=Mloadn l=1.5u w=36u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l33 lab=loadn_mid}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=LREF}
C {lab_pin.sym} 520 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l36 lab=VSS}
T {Bottoms at W/L 24 and L = 1.5 um keep LREF 75 mV above their Vdsat at ff, 85 C, and 54 um2 each holds their offset share. Cascodes at W/L 144 need only 0.14 V at 85 C, so D1P at 0.43 V (ff) still leaves 50 mV on each device} 300 350 0 0 0.2 0.2 {}

T {wire loads} 900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=D1P}
C {lab_pin.sym} 900 30 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l39 lab=D1N}
C {lab_pin.sym} 1000 30 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1100 30 0 0 {name=l42 lab=VSS}
