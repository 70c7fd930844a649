v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier} -20 -160 0 0 0.4 0.4 {}
T {Offset sigma: pair 0.46, latch 0.25, loads 0.04, total 0.53 mV} 200 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R_TH w=2e-6 l=20.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p1 lab=INP}
C {lab_pin.sym} 0 30 0 1 {name=p2 lab=INP_RES}
T {2.7k, 13.5 mV at 5 uA} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R_MATCH w=2e-6 l=20.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=p150 lab=INN}
C {lab_pin.sym} 0 230 0 1 {name=p151 lab=INN_RES}
T {Matches R_TH, so latch kick-back reaches both gates through the same impedance.
Without it the trip fell from 13.5 to 11.7 mV in the window.} -20 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RL1 w=2e-6 l=193e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=p3 lab=VDD}
C {lab_pin.sym} 200 30 0 1 {name=p4 lab=PRE_N}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RL2 w=2e-6 l=193e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=p5 lab=VDD}
C {lab_pin.sym} 400 30 0 1 {name=p6 lab=PRE_P}
T {25k loads, 0.5 V drop at 20 uA.
Gain 8.5 at tt, near 11 at ss cold.
386 um2 each, pair 0.1 %, 0.04 mV} 180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=1.5u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p7 lab=PRE_N}
C {lab_pin.sym} 580 0 0 0 {name=p8 lab=INP_G}
C {lab_pin.sym} 620 30 0 1 {name=p9 lab=PAIR_SOURCE}
C {lab_pin.sym} 620 0 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2 l=1.5u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p11 lab=PRE_P}
C {lab_pin.sym} 780 0 0 0 {name=p12 lab=INN_G}
C {lab_pin.sym} 820 30 0 1 {name=p13 lab=PAIR_SOURCE}
C {lab_pin.sym} 820 0 0 1 {name=p14 lab=VSS}
T {144 um2: 3.9/12 x 1.41 = 0.46 mV.
gm/ID 26, Vgs 0.31 V at ss cold,
so PAIR_SOURCE sits near 0.22 V there.
Long L keeps the 2 nm error at 0.13 %} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=p15 lab=PRE_N}
C {lab_pin.sym} 1000 30 0 1 {name=p16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=p17 lab=PRE_P}
C {lab_pin.sym} 1100 30 0 1 {name=p18 lab=VSS}
T {wire load} 980 60 0 0 0.2 0.2 {}
T {StrongARM latch} -20 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p19 lab=LATCH_TAIL}
C {lab_pin.sym} -20 300 0 0 {name=p20 lab=CLK}
C {lab_pin.sym} 20 330 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MA l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=p23 lab=NA}
C {lab_pin.sym} 180 300 0 0 {name=p24 lab=PRE_P}
C {lab_pin.sym} 220 330 0 1 {name=p25 lab=LATCH_TAIL}
C {lab_pin.sym} 220 300 0 1 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MB l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p27 lab=NB}
C {lab_pin.sym} 380 300 0 0 {name=p28 lab=PRE_N}
C {lab_pin.sym} 420 330 0 1 {name=p29 lab=LATCH_TAIL}
C {lab_pin.sym} 420 300 0 1 {name=p30 lab=VSS}
T {8 um2: 1.95 mV, 0.23 mV behind the preamp} 180 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MCA l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p31 lab=LA}
C {lab_pin.sym} 580 300 0 0 {name=p32 lab=LB}
C {lab_pin.sym} 620 330 0 1 {name=p33 lab=NA}
C {lab_pin.sym} 620 300 0 1 {name=p34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MCB l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p35 lab=LB}
C {lab_pin.sym} 780 300 0 0 {name=p36 lab=LA}
C {lab_pin.sym} 820 330 0 1 {name=p37 lab=NB}
C {lab_pin.sym} 820 300 0 1 {name=p38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPA l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=p39 lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=p40 lab=LB}
C {lab_pin.sym} 1020 330 0 1 {name=p41 lab=LA}
C {lab_pin.sym} 1020 300 0 1 {name=p42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPB l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p43 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=p44 lab=LA}
C {lab_pin.sym} 1220 330 0 1 {name=p45 lab=LB}
C {lab_pin.sym} 1220 300 0 1 {name=p46 lab=VDD}
T {L = 0.3 um holds the 2 nm length error to 0.7 %.
Pairs of 5 and 2.8 mV, divided by the
input pair's integration and the preamp} 580 360 0 0 0.2 0.2 {}
T {Enable} 1300 -160 0 0 0.4 0.4 {}
T {With EN low the gates are cut from R_TH and R_MATCH and held at VSS, and the tail and threshold
sinks are cut at their drains. The cell then draws no current, and each output sees only a
resistor ending in switch drains, whatever the signal.} 1300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MSW_INP l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=p152 lab=INP_RES}
C {lab_pin.sym} 1380 0 0 0 {name=p153 lab=EN}
C {lab_pin.sym} 1420 30 0 1 {name=p154 lab=INP_G}
C {lab_pin.sym} 1420 0 0 1 {name=p155 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MSW_INN l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p156 lab=INN_RES}
C {lab_pin.sym} 1580 0 0 0 {name=p157 lab=EN}
C {lab_pin.sym} 1620 30 0 1 {name=p158 lab=INN_G}
C {lab_pin.sym} 1620 0 0 1 {name=p159 lab=VSS}
T {Long, so it conducts at VCMO with 1.08 V on its gate at ss, -40 C:
680 ohm there, against 54 kohm for a 0.13 um device of the same W/L.
No DC flows through it, and both inputs get the same switch} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MHOLD_INP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=p160 lab=INP_G}
C {lab_pin.sym} 1880 0 0 0 {name=p161 lab=ENB}
C {lab_pin.sym} 1920 30 0 1 {name=p162 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=p163 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MHOLD_INN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=p164 lab=INN_G}
C {lab_pin.sym} 2080 0 0 0 {name=p165 lab=ENB}
C {lab_pin.sym} 2120 30 0 1 {name=p166 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=p167 lab=VSS}
T {Minimum size, since they only
hold the gates at VSS} 1880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MSW_TH l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=p168 lab=INP_RES}
C {lab_pin.sym} 2380 0 0 0 {name=p169 lab=EN}
C {lab_pin.sym} 2420 30 0 1 {name=p170 lab=TH}
C {lab_pin.sym} 2420 0 0 1 {name=p171 lab=VSS}
T {Carries the 5 uA threshold current. Its 45 mV
drop at ss, -40 C comes out of the threshold
cascode's headroom, not out of the threshold} 2380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MSW_TAIL l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=p172 lab=PAIR_SOURCE}
C {lab_pin.sym} 2680 0 0 0 {name=p173 lab=EN}
C {lab_pin.sym} 2720 30 0 1 {name=p174 lab=TAIL}
C {lab_pin.sym} 2720 0 0 1 {name=p175 lab=VSS}
T {Short and wide: 7 mV at 40 uA at ss, -40 C,
taken from the tail sink's 90 mV of margin} 2680 60 0 0 0.2 0.2 {}
T {Precharge} -20 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p47 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=p48 lab=CLK}
C {lab_pin.sym} 20 630 0 1 {name=p49 lab=LA}
C {lab_pin.sym} 20 600 0 1 {name=p50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=p51 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=p52 lab=CLK}
C {lab_pin.sym} 220 630 0 1 {name=p53 lab=LB}
C {lab_pin.sym} 220 600 0 1 {name=p54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MRC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p55 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=p56 lab=CLK}
C {lab_pin.sym} 420 630 0 1 {name=p57 lab=NA}
C {lab_pin.sym} 420 600 0 1 {name=p58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MRD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p59 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=p60 lab=CLK}
C {lab_pin.sym} 620 630 0 1 {name=p61 lab=NB}
C {lab_pin.sym} 620 600 0 1 {name=p62 lab=VDD}
T {NA and NB are precharged too, so no charge
from the last decision is left on them} 380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=p63 lab=NA}
C {lab_pin.sym} 800 630 0 1 {name=p64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=p65 lab=NB}
C {lab_pin.sym} 900 630 0 1 {name=p66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=p67 lab=LA}
C {lab_pin.sym} 1000 630 0 1 {name=p68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 600 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=p69 lab=LB}
C {lab_pin.sym} 1100 630 0 1 {name=p70 lab=VSS}
T {wire load} 980 660 0 0 0.2 0.2 {}
T {Hold latch} -20 800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPIA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p71 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=p72 lab=LA}
C {lab_pin.sym} 20 930 0 1 {name=p73 lab=SET_A}
C {lab_pin.sym} 20 900 0 1 {name=p74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNIA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=p75 lab=SET_A}
C {lab_pin.sym} 180 900 0 0 {name=p76 lab=LA}
C {lab_pin.sym} 220 930 0 1 {name=p77 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=p78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=p79 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=p80 lab=LB}
C {lab_pin.sym} 420 930 0 1 {name=p81 lab=SET_B}
C {lab_pin.sym} 420 900 0 1 {name=p82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNIB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=p83 lab=SET_B}
C {lab_pin.sym} 580 900 0 0 {name=p84 lab=LB}
C {lab_pin.sym} 620 930 0 1 {name=p85 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=p86 lab=VSS}
T {LA and LB see only these inverters. A latch gate on LA or LB
would load it by the held state and shift the next decision
by several mV} -20 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=p87 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=p88 lab=SET_B}
C {lab_pin.sym} 820 930 0 1 {name=p89 lab=STACK_Q}
C {lab_pin.sym} 820 900 0 1 {name=p90 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MP1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=p91 lab=STACK_Q}
C {lab_pin.sym} 980 900 0 0 {name=p92 lab=QB}
C {lab_pin.sym} 1020 930 0 1 {name=p93 lab=Q}
C {lab_pin.sym} 1020 900 0 1 {name=p94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=p95 lab=Q}
C {lab_pin.sym} 1180 900 0 0 {name=p96 lab=SET_B}
C {lab_pin.sym} 1220 930 0 1 {name=p97 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=p98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MN1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=p99 lab=Q}
C {lab_pin.sym} 1380 900 0 0 {name=p100 lab=QB}
C {lab_pin.sym} 1420 930 0 1 {name=p101 lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=p102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MP2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=p103 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=p104 lab=SET_A}
C {lab_pin.sym} 820 1230 0 1 {name=p105 lab=STACK_QB}
C {lab_pin.sym} 820 1200 0 1 {name=p106 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MP2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=p107 lab=STACK_QB}
C {lab_pin.sym} 980 1200 0 0 {name=p108 lab=Q}
C {lab_pin.sym} 1020 1230 0 1 {name=p109 lab=QB}
C {lab_pin.sym} 1020 1200 0 1 {name=p110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=p111 lab=QB}
C {lab_pin.sym} 1180 1200 0 0 {name=p112 lab=SET_A}
C {lab_pin.sym} 1220 1230 0 1 {name=p113 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=p114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MN2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=p115 lab=QB}
C {lab_pin.sym} 1380 1200 0 0 {name=p116 lab=Q}
C {lab_pin.sym} 1420 1230 0 1 {name=p117 lab=VSS}
C {lab_pin.sym} 1420 1200 0 1 {name=p118 lab=VSS}
T {NOR pair, Q set by SET_A} 780 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=p119 lab=Q}
C {lab_pin.sym} 0 1230 0 1 {name=p120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 1200 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 1170 0 1 {name=p121 lab=QB}
C {lab_pin.sym} 100 1230 0 1 {name=p122 lab=VSS}
T {wire load} -20 1260 0 0 0.2 0.2 {}
T {Output} -20 1400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=p123 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=p124 lab=QB}
C {lab_pin.sym} 20 1530 0 1 {name=p125 lab=OUT}
C {lab_pin.sym} 20 1500 0 1 {name=p126 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=p127 lab=OUT}
C {lab_pin.sym} 180 1500 0 0 {name=p128 lab=QB}
C {lab_pin.sym} 220 1530 0 1 {name=p129 lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=p130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=p131 lab=VDD}
C {lab_pin.sym} 380 1500 0 0 {name=p132 lab=Q}
C {lab_pin.sym} 420 1530 0 1 {name=p133 lab=OUT_DUMMY}
C {lab_pin.sym} 420 1500 0 1 {name=p134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=p135 lab=OUT_DUMMY}
C {lab_pin.sym} 580 1500 0 0 {name=p136 lab=Q}
C {lab_pin.sym} 620 1530 0 1 {name=p137 lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=p138 lab=VSS}
T {same load on Q and QB} 380 1560 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p139 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p140 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p141 lab=INP}
C {ipin.sym} -300 -110 0 0 {name=p142 lab=INN}
C {iopin.sym} -300 -80 0 0 {name=p143 lab=TAIL}
C {iopin.sym} -300 -50 0 0 {name=p144 lab=TH}
C {ipin.sym} -300 -20 0 0 {name=p145 lab=CLK}
C {ipin.sym} -300 10 0 0 {name=p176 lab=EN}
C {ipin.sym} -300 40 0 0 {name=p177 lab=ENB}
C {opin.sym} -300 70 0 0 {name=p146 lab=OUT}
