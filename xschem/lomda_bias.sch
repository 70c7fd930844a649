v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wide-swing cascode bias. IREF (10 uA) is sunk by the reference stack, so the IREF pin is the NMOS mirror gate.} 0 -420 0 0 0.3 0.3 {}
T {Every L = 2.2 um NMOS mirror device uses 3 um fingers at 2.5 uA each, and every cascode 3 um fingers at 1.25 uA. Narrow-width effect moves Vth by 35 mV between 3 um and 20 um fingers.} 0 -390 0 0 0.25 0.25 {}
T {VCN is fed from the simple sink Msink and the PMOS mirror, never through VCN itself, so the generator has no zero-current state.} 0 -360 0 0 0.25 0.25 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -260 0 0 {name=p3 lab=IREF}
C {opin.sym} 0 -240 0 0 {name=p4 lab=VCN}
C {opin.sym} 0 -220 0 0 {name=p5 lab=VBP}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=TAIL_HI}
C {iopin.sym} 0 -180 0 0 {name=p7 lab=TAIL_LO}
C {iopin.sym} 0 -160 0 0 {name=p8 lab=TH_HI}
C {iopin.sym} 0 -140 0 0 {name=p9 lab=TH_LO}

T {reference stack} 100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Mref l=2.2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=ref_mid}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=Mrefc l=1u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=VCN}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=ref_mid}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
T {The reference cascode is four times the cascode density. At ff, 85 C its drain (IREF) sits only 25 mV above ref_mid, so it works in triode, and the extra width keeps ref_mid within 10 mV of the load mid nodes} 100 150 0 0 0.2 0.2 {}

T {VCN generator} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=Msink l=2.2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l9 lab=vcn_feed}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 320 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mfeed l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=vcn_feed}
C {lab_pin.sym} 320 -70 0 1 {name=l15 lab=vcn_feed}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=Mvcn_src l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l18 lab=vcn_feed}
C {lab_pin.sym} 520 -70 0 1 {name=l19 lab=VCN}
C {lab_pin.sym} 520 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=Mvcn l=2.2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l21 lab=vcn_diode}
C {lab_pin.sym} 480 100 0 0 {name=l22 lab=vcn_diode}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rvcn w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l73 lab=VCN}
C {lab_pin.sym} 600 30 0 0 {name=l74 lab=vcn_diode}
C {lab_pin.sym} 520 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l24 lab=VSS}
T {The diode runs near its zero-temperature-coefficient current, so VCN stays near 0.5 V from -40 to 85 C while the cascodes' Vgs falls with temperature. The mid nodes then rise about as fast as the bottom devices' Vdsat.} 500 150 0 0 0.2 0.2 {}
T {Rvcn adds 55 mV. Any more and the rppd spread moves the mid nodes by more than 10 mV between resistor corners} 500 190 0 0 0.2 0.2 {}

T {PMOS reference, 20 uA} 700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=Mpref_sink l=2.2u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l25 lab=pref_mid}
C {lab_pin.sym} 680 100 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 720 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mpref_sinkc l=1u w=72u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=VBP}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=pref_mid}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=Mpref l=1u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 680 -160 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 720 -130 0 1 {name=l35 lab=VBP}
C {lab_pin.sym} 720 -160 0 1 {name=l36 lab=VDD}
T {PMOS mirrors use 4.5 um fingers at 5 uA each} 700 -230 0 0 0.2 0.2 {}

T {comparator tails, 40 uA each, no cascode because the preamp tail sits near 0.25 V at ss, -40 C} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mtail_hi l=2.2u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l37 lab=TAIL_HI}
C {lab_pin.sym} 880 100 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 920 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=Mtail_lo l=2.2u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l45 lab=TAIL_LO}
C {lab_pin.sym} 1080 100 0 0 {name=l46 lab=IREF}
C {lab_pin.sym} 1120 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l48 lab=VSS}

T {window thresholds, 5 uA each} 1300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=Mth_hi l=2.2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l53 lab=th_hi_mid}
C {lab_pin.sym} 1280 100 0 0 {name=l54 lab=IREF}
C {lab_pin.sym} 1320 130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mth_hic l=1u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l57 lab=TH_HI}
C {lab_pin.sym} 1280 0 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 1320 30 0 1 {name=l59 lab=th_hi_mid}
C {lab_pin.sym} 1320 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=Mth_lo l=2.2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l61 lab=th_lo_mid}
C {lab_pin.sym} 1480 100 0 0 {name=l62 lab=IREF}
C {lab_pin.sym} 1520 130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mth_loc l=1u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l65 lab=TH_LO}
C {lab_pin.sym} 1480 0 0 0 {name=l66 lab=VCN}
C {lab_pin.sym} 1520 30 0 1 {name=l67 lab=th_lo_mid}
C {lab_pin.sym} 1520 0 0 1 {name=l68 lab=VSS}
T {5 uA sets 13.5 mV across the 2.7 kohm threshold resistor. The cascodes run at half the density of the others, which lifts th_hi_mid to the load mid level} 1300 150 0 0 0.2 0.2 {}

T {wire loads} 1700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l69 lab=VCN}
C {lab_pin.sym} 1700 30 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 1800 30 0 0 {name=l72 lab=VSS}
