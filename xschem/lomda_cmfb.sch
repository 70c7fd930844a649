v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback. The VCMO-side currents of two NMOS pairs are folded through a PMOS mirror into LREF, the reference of the first-stage load mirror.} 0 -420 0 0 0.3 0.3 {}
T {Outputs rising lower the fold current, the loads sink less, D1P and D1N rise and the second stage pulls the outputs down.} 0 -390 0 0 0.25 0.25 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=SENSEP}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=SENSEN}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=VCMO}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=VBN}
C {ipin.sym} 0 -180 0 0 {name=p7 lab=VBP}
C {iopin.sym} 0 -160 0 0 {name=p8 lab=LREF}

T {output sense} 100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=Rsensep w=0.5e-6 l=380e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=SENSEP}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=cms}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rsensen w=0.5e-6 l=380e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=SENSEN}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cbypp model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=cms}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=SENSEP}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cbypn model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=cms}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=SENSEN}
T {200 kohm each keeps the differential load light. The 0.6 pF bypass capacitors carry the common-mode signal past the sense resistors, which with the pair gates on cms would put a pole below 1 MHz} 100 50 0 0 0.2 0.2 {}

T {two degenerated pairs, 17.5 uA a device} 100 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=Msensea l=1u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l15 lab=dump}
C {lab_pin.sym} 80 200 0 0 {name=l16 lab=cms}
C {lab_pin.sym} 120 230 0 1 {name=l17 lab=sa}
C {lab_pin.sym} 120 200 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mrefa l=1u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l19 lab=fold}
C {lab_pin.sym} 280 200 0 0 {name=l20 lab=VCMO}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=ra}
C {lab_pin.sym} 320 200 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 260 1 0 {name=Rdega w=2e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 170 260 0 0 {name=l55 lab=sa}
C {lab_pin.sym} 230 260 0 1 {name=l56 lab=ra}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=Mtail_sa l=2.2u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l11 lab=sa}
C {lab_pin.sym} 80 320 0 0 {name=l12 lab=VBN}
C {lab_pin.sym} 120 350 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 120 320 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=Mtail_ra l=2.2u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l57 lab=ra}
C {lab_pin.sym} 280 320 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 320 350 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 320 320 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=Msenseb l=1u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l27 lab=dump}
C {lab_pin.sym} 480 200 0 0 {name=l28 lab=cms}
C {lab_pin.sym} 520 230 0 1 {name=l29 lab=sb}
C {lab_pin.sym} 520 200 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mrefb l=1u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l31 lab=fold}
C {lab_pin.sym} 680 200 0 0 {name=l32 lab=VCMO}
C {lab_pin.sym} 720 230 0 1 {name=l33 lab=rb}
C {lab_pin.sym} 720 200 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 260 1 0 {name=Rdegb w=2e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 570 260 0 0 {name=l61 lab=sb}
C {lab_pin.sym} 630 260 0 1 {name=l62 lab=rb}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=Mtail_sb l=2.2u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l23 lab=sb}
C {lab_pin.sym} 480 320 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 520 350 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 520 320 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=Mtail_rb l=2.2u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l63 lab=rb}
C {lab_pin.sym} 680 320 0 0 {name=l64 lab=VBN}
C {lab_pin.sym} 720 350 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 720 320 0 1 {name=l66 lab=VSS}
T {The 3.9 kohm degeneration halves the pairs' transconductance, so the common-mode loop crosses near 10 MHz, below the LREF and fold poles, with no pole-zero pair of its own. It also sets the output common-mode error, which the tails' output conductance drives at 25 mV per volt of supply. Any more and it leaves the 10 mV start-up band at ff, 1.32 V} 100 380 0 0 0.2 0.2 {}
T {L = 1 um keeps the pair gates on cms small. W/L 72 puts the split tails well above Vdsat with 0.54 V inputs, where their output conductance is lower} 100 420 0 0 0.2 0.2 {}

T {fold mirror, 1 to 2} 900 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mdump l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l36 lab=dump}
C {lab_pin.sym} 920 30 0 1 {name=l37 lab=dump}
C {lab_pin.sym} 920 0 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Mfold l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l40 lab=fold}
C {lab_pin.sym} 1120 30 0 1 {name=l41 lab=fold}
C {lab_pin.sym} 1120 0 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Mfold_out l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l44 lab=fold}
C {lab_pin.sym} 1320 30 0 1 {name=l45 lab=LREF}
C {lab_pin.sym} 1320 0 0 1 {name=l46 lab=VDD}
T {The pair drains sit near VDD - 0.55 V, far from any first-stage node. The dump diode matches the fold diode, so both sides of each pair see the same drain voltage} 900 50 0 0 0.2 0.2 {}
T {short L for a fold pole above 300 MHz} 1100 70 0 0 0.2 0.2 {}

T {fixed share, 12 of 90 uA} 1500 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mfixed l=1u w=11.1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l48 lab=VBP}
C {lab_pin.sym} 1520 30 0 1 {name=l49 lab=LREF}
C {lab_pin.sym} 1520 0 0 1 {name=l50 lab=VDD}
T {With both outputs at VDD the fold current stops and each load keeps 6 uA. That is below what the starved input pair still gives, so the loop pulls out. The 3.7 um fingers centre the output common mode between ss, 1.08 V (-7 mV) and ff, 1.32 V (+8 mV)} 1500 50 0 0 0.2 0.2 {}

T {wire loads} 1500 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l51 lab=cms}
C {lab_pin.sym} 1500 230 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l53 lab=fold}
C {lab_pin.sym} 1600 230 0 0 {name=l54 lab=VSS}
