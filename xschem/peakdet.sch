v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=vcm}
C {opin.sym} -200 -140 0 0 {name=p4 lab=vpk}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=vfb}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=ib}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
T {W/L=2: 5 uA bias diode} -60 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MTS1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=vss}
T {2x unit: signal pair side} 240 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MTS2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=s2}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 620 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=vss}
T {2x unit: signal pair side} 540 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MTR1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l13 lab=r1}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 920 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=vss}
T {unit tail 5 uA} 840 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MTR2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l17 lab=r2}
C {lab_pin.sym} 1180 100 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1220 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l20 lab=vss}
T {unit tail 5 uA} 1140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MTR3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=r3}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vss}
T {unit tail 5 uA} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MTR4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l25 lab=r4}
C {lab_pin.sym} 1780 100 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 1820 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l28 lab=vss}
T {unit tail 5 uA} 1740 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MS1A l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l29 lab=ap}
C {lab_pin.sym} 2080 100 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 2120 130 0 0 {name=l31 lab=s1}
C {lab_pin.sym} 2120 100 0 0 {name=l32 lab=vss}
T {unit input, moderate inversion} 2040 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MS1B l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=bn}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 390 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 20 360 0 0 {name=l36 lab=vss}
T {unit input} -60 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MS2A l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=bp}
C {lab_pin.sym} 280 360 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 320 390 0 0 {name=l39 lab=s2}
C {lab_pin.sym} 320 360 0 0 {name=l40 lab=vss}
T {unit input} 240 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MS2B l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l41 lab=an}
C {lab_pin.sym} 580 360 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 620 390 0 0 {name=l43 lab=s2}
C {lab_pin.sym} 620 360 0 0 {name=l44 lab=vss}
T {unit input} 540 405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 360 0 0 {name=RS w=0.5e-6 l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 330 0 0 {name=l45 lab=s1}
C {lab_pin.sym} 900 390 0 0 {name=l46 lab=s2}
T {half of unit: twice the current} 840 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MR1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=ap}
C {lab_pin.sym} 1180 360 0 0 {name=l48 lab=vcm}
C {lab_pin.sym} 1220 390 0 0 {name=l49 lab=r1}
C {lab_pin.sym} 1220 360 0 0 {name=l50 lab=vss}
T {unit input} 1140 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MR2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l51 lab=bp}
C {lab_pin.sym} 1480 360 0 0 {name=l52 lab=vfb}
C {lab_pin.sym} 1520 390 0 0 {name=l53 lab=r2}
C {lab_pin.sym} 1520 360 0 0 {name=l54 lab=vss}
T {unit input} 1440 405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 360 0 0 {name=R1 w=0.5e-6 l=59.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 330 0 0 {name=l55 lab=r1}
C {lab_pin.sym} 1800 390 0 0 {name=l56 lab=r2}
T {31k: gain trim, cancels mean droop} 1740 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MR3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l57 lab=an}
C {lab_pin.sym} 2080 360 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} 2120 390 0 0 {name=l59 lab=r3}
C {lab_pin.sym} 2120 360 0 0 {name=l60 lab=vss}
T {unit input} 2040 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MR4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l61 lab=bn}
C {lab_pin.sym} -20 620 0 0 {name=l62 lab=vfb}
C {lab_pin.sym} 20 650 0 0 {name=l63 lab=r4}
C {lab_pin.sym} 20 620 0 0 {name=l64 lab=vss}
T {unit input} -60 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 620 0 0 {name=R2 w=0.5e-6 l=59.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 590 0 0 {name=l65 lab=r3}
C {lab_pin.sym} 300 650 0 0 {name=l66 lab=r4}
T {31k: gain trim, cancels mean droop} 240 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 620 0 0 {name=MLPB l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 0 {name=l67 lab=bp}
C {lab_pin.sym} 580 620 0 0 {name=l68 lab=bp}
C {lab_pin.sym} 620 590 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 620 620 0 0 {name=l70 lab=vdd}
T {W/L=32: low Vsg at 10 uA} 540 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 620 0 0 {name=MLPA l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 650 0 0 {name=l71 lab=ap}
C {lab_pin.sym} 880 620 0 0 {name=l72 lab=bp}
C {lab_pin.sym} 920 590 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 920 620 0 0 {name=l74 lab=vdd}
T {copies B onto A} 840 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 620 0 0 {name=MDP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 650 0 0 {name=l75 lab=ap}
C {lab_pin.sym} 1180 620 0 0 {name=l76 lab=ap}
C {lab_pin.sym} 1220 590 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1220 620 0 0 {name=l78 lab=vdd}
T {rectifier diode} 1140 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 620 0 0 {name=MOP l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 650 0 0 {name=l79 lab=vpk}
C {lab_pin.sym} 1480 620 0 0 {name=l80 lab=ap}
C {lab_pin.sym} 1520 590 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1520 620 0 0 {name=l82 lab=vdd}
T {rectifier gain 4} 1440 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 620 0 0 {name=MCP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 650 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1780 620 0 0 {name=l84 lab=vc}
C {lab_pin.sym} 1820 590 0 0 {name=l85 lab=ap}
C {lab_pin.sym} 1820 620 0 0 {name=l86 lab=vdd}
T {catch: holds A near turn-on} 1740 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 620 0 0 {name=MLNB l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 650 0 0 {name=l87 lab=bn}
C {lab_pin.sym} 2080 620 0 0 {name=l88 lab=bn}
C {lab_pin.sym} 2120 590 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2120 620 0 0 {name=l90 lab=vdd}
T {W/L=32: low Vsg at 10 uA} 2040 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MLNA l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l91 lab=an}
C {lab_pin.sym} -20 880 0 0 {name=l92 lab=bn}
C {lab_pin.sym} 20 850 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l94 lab=vdd}
T {copies B onto A} -60 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=MDN l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 0 {name=l95 lab=an}
C {lab_pin.sym} 280 880 0 0 {name=l96 lab=an}
C {lab_pin.sym} 320 850 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 320 880 0 0 {name=l98 lab=vdd}
T {rectifier diode} 240 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MON l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 910 0 0 {name=l99 lab=vpk}
C {lab_pin.sym} 580 880 0 0 {name=l100 lab=an}
C {lab_pin.sym} 620 850 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 620 880 0 0 {name=l102 lab=vdd}
T {rectifier gain 4} 540 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=MCN l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 910 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 880 880 0 0 {name=l104 lab=vc}
C {lab_pin.sym} 920 850 0 0 {name=l105 lab=an}
C {lab_pin.sym} 920 880 0 0 {name=l106 lab=vdd}
T {catch: holds A near turn-on} 840 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MRD l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 910 0 0 {name=l107 lab=xr}
C {lab_pin.sym} 1180 880 0 0 {name=l108 lab=xr}
C {lab_pin.sym} 1220 850 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1220 880 0 0 {name=l110 lab=vdd}
T {W/L=80: sets catch near cut-off} 1140 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 880 0 0 {name=MRC l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 910 0 0 {name=l111 lab=vc}
C {lab_pin.sym} 1480 880 0 0 {name=l112 lab=vc}
C {lab_pin.sym} 1520 850 0 0 {name=l113 lab=xr}
C {lab_pin.sym} 1520 880 0 0 {name=l114 lab=vdd}
T {wider: catch engages before cut-off} 1440 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=MRI l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l115 lab=vc}
C {lab_pin.sym} 1780 880 0 0 {name=l116 lab=ib}
C {lab_pin.sym} 1820 910 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1820 880 0 0 {name=l118 lab=vss}
T {0.1 uA replica current} 1740 925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 880 0 0 {name=CH model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 850 0 0 {name=l119 lab=vpk}
C {lab_pin.sym} 2100 910 0 0 {name=l120 lab=vss}
T {0.5 pF hold} 2040 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MBL l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l121 lab=vpk}
C {lab_pin.sym} -20 1140 0 0 {name=l122 lab=ib}
C {lab_pin.sym} 20 1170 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1140 0 0 {name=l124 lab=vss}
T {bleed 65 nA: tau 0.7 us at 150 mV} -60 1185 0 0 0.2 0.2 {}
