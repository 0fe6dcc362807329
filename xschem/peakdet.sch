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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 130 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
T {bias diode, ten 2/10 units: 5 uA} -60 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MA1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=ap}
C {lab_pin.sym} 320 130 0 0 {name=l6 lab=sa1}
C {lab_pin.sym} 280 100 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=vss}
T {input half-pair, charges on inp > inn: 20 um2 for matching, weak inversion for tail headroom} 240 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MA2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 130 0 0 {name=l10 lab=sa2}
C {lab_pin.sym} 580 100 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=vss}
T {input half-pair, charges on inp > inn partner} 540 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MTA1 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l13 lab=sa1}
C {lab_pin.sym} 920 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=vss}
T {tail, copy of MB: 5 uA} 840 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MTA2 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l17 lab=sa2}
C {lab_pin.sym} 1220 130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 1220 100 0 0 {name=l20 lab=vss}
T {tail, copy of MB: 5 uA} 1140 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=RA1 w=0.5e-6 l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 0 {name=l21 lab=sa1}
C {lab_pin.sym} 1500 130 0 0 {name=l22 lab=sam}
T {degeneration segment, 20 kohm} 1440 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=RA2 w=0.5e-6 l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 0 {name=l23 lab=sam}
C {lab_pin.sym} 1800 130 0 0 {name=l24 lab=sa2}
T {second segment of the same unit} 1740 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MB1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l25 lab=an}
C {lab_pin.sym} 2120 130 0 0 {name=l26 lab=sb1}
C {lab_pin.sym} 2080 100 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 2120 100 0 0 {name=l28 lab=vss}
T {input half-pair, charges on inn > inp: 20 um2 for matching, weak inversion for tail headroom} 2040 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MB2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 390 0 0 {name=l30 lab=sb2}
C {lab_pin.sym} -20 360 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 20 360 0 0 {name=l32 lab=vss}
T {input half-pair, charges on inn > inp partner} -60 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MTB1 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l33 lab=sb1}
C {lab_pin.sym} 320 390 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 280 360 0 0 {name=l35 lab=ib}
C {lab_pin.sym} 320 360 0 0 {name=l36 lab=vss}
T {tail, copy of MB: 5 uA} 240 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MTB2 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l37 lab=sb2}
C {lab_pin.sym} 620 390 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 580 360 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 620 360 0 0 {name=l40 lab=vss}
T {tail, copy of MB: 5 uA} 540 405 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 360 0 0 {name=RB1 w=0.5e-6 l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 330 0 0 {name=l41 lab=sb1}
C {lab_pin.sym} 900 390 0 0 {name=l42 lab=sbm}
T {degeneration segment, 20 kohm} 840 405 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 360 0 0 {name=RB2 w=0.5e-6 l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 330 0 0 {name=l43 lab=sbm}
C {lab_pin.sym} 1200 390 0 0 {name=l44 lab=sb2}
T {second segment of the same unit} 1140 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MR1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l45 lab=ap}
C {lab_pin.sym} 1520 390 0 0 {name=l46 lab=sr1}
C {lab_pin.sym} 1480 360 0 0 {name=l47 lab=vcm}
C {lab_pin.sym} 1520 360 0 0 {name=l48 lab=vss}
T {reference half-pair, replica of MA: 20 um2 for matching, weak inversion for tail headroom} 1440 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=MR2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1820 390 0 0 {name=l50 lab=sr2}
C {lab_pin.sym} 1780 360 0 0 {name=l51 lab=vfb}
C {lab_pin.sym} 1820 360 0 0 {name=l52 lab=vss}
T {reference half-pair, replica of MA partner} 1740 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MTR1 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l53 lab=sr1}
C {lab_pin.sym} 2120 390 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2080 360 0 0 {name=l55 lab=ib}
C {lab_pin.sym} 2120 360 0 0 {name=l56 lab=vss}
T {tail, copy of MB: 5 uA} 2040 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MTR2 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l57 lab=sr2}
C {lab_pin.sym} 20 650 0 0 {name=l58 lab=vss}
C {lab_pin.sym} -20 620 0 0 {name=l59 lab=ib}
C {lab_pin.sym} 20 620 0 0 {name=l60 lab=vss}
T {tail, copy of MB: 5 uA} -60 665 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 620 0 0 {name=RR1 w=0.5e-6 l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 590 0 0 {name=l61 lab=sr1}
C {lab_pin.sym} 300 650 0 0 {name=l62 lab=srm}
T {degeneration segment, 20 kohm} 240 665 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 620 0 0 {name=RR2 w=0.5e-6 l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 590 0 0 {name=l63 lab=srm}
C {lab_pin.sym} 600 650 0 0 {name=l64 lab=sr2}
T {second segment of the same unit} 540 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=MS1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 590 0 0 {name=l65 lab=an}
C {lab_pin.sym} 920 650 0 0 {name=l66 lab=ss1}
C {lab_pin.sym} 880 620 0 0 {name=l67 lab=vcm}
C {lab_pin.sym} 920 620 0 0 {name=l68 lab=vss}
T {reference half-pair, replica of MB: 20 um2 for matching, weak inversion for tail headroom} 840 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 620 0 0 {name=MS2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 590 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1220 650 0 0 {name=l70 lab=ss2}
C {lab_pin.sym} 1180 620 0 0 {name=l71 lab=vfb}
C {lab_pin.sym} 1220 620 0 0 {name=l72 lab=vss}
T {reference half-pair, replica of MB partner} 1140 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 620 0 0 {name=MTS1 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 590 0 0 {name=l73 lab=ss1}
C {lab_pin.sym} 1520 650 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1480 620 0 0 {name=l75 lab=ib}
C {lab_pin.sym} 1520 620 0 0 {name=l76 lab=vss}
T {tail, copy of MB: 5 uA} 1440 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 620 0 0 {name=MTS2 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 590 0 0 {name=l77 lab=ss2}
C {lab_pin.sym} 1820 650 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1780 620 0 0 {name=l79 lab=ib}
C {lab_pin.sym} 1820 620 0 0 {name=l80 lab=vss}
T {tail, copy of MB: 5 uA} 1740 665 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 620 0 0 {name=RS1 w=0.5e-6 l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 590 0 0 {name=l81 lab=ss1}
C {lab_pin.sym} 2100 650 0 0 {name=l82 lab=ssm}
T {degeneration segment, 20 kohm} 2040 665 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RS2 w=0.5e-6 l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l83 lab=ssm}
C {lab_pin.sym} 0 910 0 0 {name=l84 lab=ss2}
T {second segment of the same unit} -60 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MQ1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l85 lab=ld}
C {lab_pin.sym} 320 910 0 0 {name=l86 lab=sq1}
C {lab_pin.sym} 280 880 0 0 {name=l87 lab=vcm}
C {lab_pin.sym} 320 880 0 0 {name=l88 lab=vss}
T {replica half-pair for the load current: 20 um2 for matching, weak inversion for tail headroom} 240 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MQ2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l89 lab=ld}
C {lab_pin.sym} 620 910 0 0 {name=l90 lab=sq2}
C {lab_pin.sym} 580 880 0 0 {name=l91 lab=vcm}
C {lab_pin.sym} 620 880 0 0 {name=l92 lab=vss}
T {replica half-pair for the load current partner} 540 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MTQ1 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l93 lab=sq1}
C {lab_pin.sym} 920 910 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 880 880 0 0 {name=l95 lab=ib}
C {lab_pin.sym} 920 880 0 0 {name=l96 lab=vss}
T {tail, copy of MB: 5 uA} 840 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MTQ2 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l97 lab=sq2}
C {lab_pin.sym} 1220 910 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1180 880 0 0 {name=l99 lab=ib}
C {lab_pin.sym} 1220 880 0 0 {name=l100 lab=vss}
T {tail, copy of MB: 5 uA} 1140 925 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 880 0 0 {name=RQ1 w=0.5e-6 l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 850 0 0 {name=l101 lab=sq1}
C {lab_pin.sym} 1500 910 0 0 {name=l102 lab=sqm}
T {degeneration segment, 20 kohm} 1440 925 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 880 0 0 {name=RQ2 w=0.5e-6 l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 850 0 0 {name=l103 lab=sqm}
C {lab_pin.sym} 1800 910 0 0 {name=l104 lab=sq2}
T {second segment of the same unit} 1740 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MXR1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 850 0 0 {name=l105 lab=sr1}
C {lab_pin.sym} 2120 910 0 0 {name=l106 lab=mxr1}
C {lab_pin.sym} 2080 880 0 0 {name=l107 lab=ib}
C {lab_pin.sym} 2120 880 0 0 {name=l108 lab=vss}
T {bleed replica: lifts the reference by the mean droop} 2040 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MXR2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l109 lab=mxr1}
C {lab_pin.sym} 20 1170 0 0 {name=l110 lab=mxr2}
C {lab_pin.sym} -20 1140 0 0 {name=l111 lab=ib}
C {lab_pin.sym} 20 1140 0 0 {name=l112 lab=vss}
T {MXR series unit} -60 1185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1140 0 0 {name=MXR3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1110 0 0 {name=l113 lab=mxr2}
C {lab_pin.sym} 320 1170 0 0 {name=l114 lab=mxr3}
C {lab_pin.sym} 280 1140 0 0 {name=l115 lab=ib}
C {lab_pin.sym} 320 1140 0 0 {name=l116 lab=vss}
T {MXR series unit} 240 1185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1140 0 0 {name=MXR4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1110 0 0 {name=l117 lab=mxr3}
C {lab_pin.sym} 620 1170 0 0 {name=l118 lab=mxr4}
C {lab_pin.sym} 580 1140 0 0 {name=l119 lab=ib}
C {lab_pin.sym} 620 1140 0 0 {name=l120 lab=vss}
T {MXR series unit} 540 1185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1140 0 0 {name=MXR5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1110 0 0 {name=l121 lab=mxr4}
C {lab_pin.sym} 920 1170 0 0 {name=l122 lab=mxr5}
C {lab_pin.sym} 880 1140 0 0 {name=l123 lab=ib}
C {lab_pin.sym} 920 1140 0 0 {name=l124 lab=vss}
T {MXR series unit} 840 1185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=MXR6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1110 0 0 {name=l125 lab=mxr5}
C {lab_pin.sym} 1220 1170 0 0 {name=l126 lab=mxr6}
C {lab_pin.sym} 1180 1140 0 0 {name=l127 lab=ib}
C {lab_pin.sym} 1220 1140 0 0 {name=l128 lab=vss}
T {MXR series unit} 1140 1185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1140 0 0 {name=MXR7 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1110 0 0 {name=l129 lab=mxr6}
C {lab_pin.sym} 1520 1170 0 0 {name=l130 lab=mxr7}
C {lab_pin.sym} 1480 1140 0 0 {name=l131 lab=ib}
C {lab_pin.sym} 1520 1140 0 0 {name=l132 lab=vss}
T {MXR series unit} 1440 1185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1140 0 0 {name=MXR8 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1110 0 0 {name=l133 lab=mxr7}
C {lab_pin.sym} 1820 1170 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1780 1140 0 0 {name=l135 lab=ib}
C {lab_pin.sym} 1820 1140 0 0 {name=l136 lab=vss}
T {MXR series unit} 1740 1185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1140 0 0 {name=MXS1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1110 0 0 {name=l137 lab=ss1}
C {lab_pin.sym} 2120 1170 0 0 {name=l138 lab=mxs1}
C {lab_pin.sym} 2080 1140 0 0 {name=l139 lab=ib}
C {lab_pin.sym} 2120 1140 0 0 {name=l140 lab=vss}
T {bleed replica: lifts the reference by the mean droop} 2040 1185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MXS2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l141 lab=mxs1}
C {lab_pin.sym} 20 1430 0 0 {name=l142 lab=mxs2}
C {lab_pin.sym} -20 1400 0 0 {name=l143 lab=ib}
C {lab_pin.sym} 20 1400 0 0 {name=l144 lab=vss}
T {MXS series unit} -60 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MXS3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l145 lab=mxs2}
C {lab_pin.sym} 320 1430 0 0 {name=l146 lab=mxs3}
C {lab_pin.sym} 280 1400 0 0 {name=l147 lab=ib}
C {lab_pin.sym} 320 1400 0 0 {name=l148 lab=vss}
T {MXS series unit} 240 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MXS4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l149 lab=mxs3}
C {lab_pin.sym} 620 1430 0 0 {name=l150 lab=mxs4}
C {lab_pin.sym} 580 1400 0 0 {name=l151 lab=ib}
C {lab_pin.sym} 620 1400 0 0 {name=l152 lab=vss}
T {MXS series unit} 540 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MXS5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l153 lab=mxs4}
C {lab_pin.sym} 920 1430 0 0 {name=l154 lab=mxs5}
C {lab_pin.sym} 880 1400 0 0 {name=l155 lab=ib}
C {lab_pin.sym} 920 1400 0 0 {name=l156 lab=vss}
T {MXS series unit} 840 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MXS6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l157 lab=mxs5}
C {lab_pin.sym} 1220 1430 0 0 {name=l158 lab=mxs6}
C {lab_pin.sym} 1180 1400 0 0 {name=l159 lab=ib}
C {lab_pin.sym} 1220 1400 0 0 {name=l160 lab=vss}
T {MXS series unit} 1140 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MXS7 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l161 lab=mxs6}
C {lab_pin.sym} 1520 1430 0 0 {name=l162 lab=mxs7}
C {lab_pin.sym} 1480 1400 0 0 {name=l163 lab=ib}
C {lab_pin.sym} 1520 1400 0 0 {name=l164 lab=vss}
T {MXS series unit} 1440 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MXS8 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l165 lab=mxs7}
C {lab_pin.sym} 1820 1430 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1780 1400 0 0 {name=l167 lab=ib}
C {lab_pin.sym} 1820 1400 0 0 {name=l168 lab=vss}
T {MXS series unit} 1740 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=MLD l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1430 0 0 {name=l169 lab=ld}
C {lab_pin.sym} 2120 1370 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 2080 1400 0 0 {name=l171 lab=ld}
C {lab_pin.sym} 2120 1400 0 0 {name=l172 lab=vdd}
T {load diode, long and weak inversion: low drop, small offset} 2040 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1660 0 0 {name=MLA l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1690 0 0 {name=l173 lab=ap}
C {lab_pin.sym} 20 1630 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} -20 1660 0 0 {name=l175 lab=ld}
C {lab_pin.sym} 20 1660 0 0 {name=l176 lab=vdd}
T {load, copy of MLD} -60 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1660 0 0 {name=MLN l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1690 0 0 {name=l177 lab=an}
C {lab_pin.sym} 320 1630 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 280 1660 0 0 {name=l179 lab=ld}
C {lab_pin.sym} 320 1660 0 0 {name=l180 lab=vdd}
T {load, copy of MLD} 240 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1660 0 0 {name=MDA l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1690 0 0 {name=l181 lab=ap}
C {lab_pin.sym} 620 1630 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 580 1660 0 0 {name=l183 lab=ap}
C {lab_pin.sym} 620 1660 0 0 {name=l184 lab=vdd}
T {rectifier diode, small for a fast node} 540 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1660 0 0 {name=MOA l=0.25u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1690 0 0 {name=l185 lab=vpk}
C {lab_pin.sym} 920 1630 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 880 1660 0 0 {name=l187 lab=ap}
C {lab_pin.sym} 920 1660 0 0 {name=l188 lab=vdd}
T {charging device, gain 2} 840 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1660 0 0 {name=MCA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1690 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1220 1630 0 0 {name=l190 lab=ap}
C {lab_pin.sym} 1180 1660 0 0 {name=l191 lab=vc}
C {lab_pin.sym} 1220 1660 0 0 {name=l192 lab=vdd}
T {catch: holds the node just above turn-on} 1140 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1660 0 0 {name=MHA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1690 0 0 {name=l193 lab=ap}
C {lab_pin.sym} 1520 1630 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 1480 1660 0 0 {name=l195 lab=xb}
C {lab_pin.sym} 1520 1660 0 0 {name=l196 lab=vdd}
T {power-up: holds the rectifier off} 1440 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1660 0 0 {name=MDN l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1690 0 0 {name=l197 lab=an}
C {lab_pin.sym} 1820 1630 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 1780 1660 0 0 {name=l199 lab=an}
C {lab_pin.sym} 1820 1660 0 0 {name=l200 lab=vdd}
T {rectifier diode, small for a fast node} 1740 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1660 0 0 {name=MON l=0.25u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1690 0 0 {name=l201 lab=vpk}
C {lab_pin.sym} 2120 1630 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 2080 1660 0 0 {name=l203 lab=an}
C {lab_pin.sym} 2120 1660 0 0 {name=l204 lab=vdd}
T {charging device, gain 2} 2040 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 20 1890 0 0 {name=l206 lab=an}
C {lab_pin.sym} -20 1920 0 0 {name=l207 lab=vc}
C {lab_pin.sym} 20 1920 0 0 {name=l208 lab=vdd}
T {catch: holds the node just above turn-on} -60 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1920 0 0 {name=MHN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1950 0 0 {name=l209 lab=an}
C {lab_pin.sym} 320 1890 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 280 1920 0 0 {name=l211 lab=xb}
C {lab_pin.sym} 320 1920 0 0 {name=l212 lab=vdd}
T {power-up: holds the rectifier off} 240 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1920 0 0 {name=MRD l=0.25u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1950 0 0 {name=l213 lab=xr}
C {lab_pin.sym} 620 1890 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 580 1920 0 0 {name=l215 lab=xr}
C {lab_pin.sym} 620 1920 0 0 {name=l216 lab=vdd}
T {replica of MDA, 16 times wider} 540 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1920 0 0 {name=MRC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1950 0 0 {name=l217 lab=vc}
C {lab_pin.sym} 920 1890 0 0 {name=l218 lab=xr}
C {lab_pin.sym} 880 1920 0 0 {name=l219 lab=vc}
C {lab_pin.sym} 920 1920 0 0 {name=l220 lab=vdd}
T {replica of the catch device} 840 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1920 0 0 {name=MRIA1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 0 {name=l221 lab=vc}
C {lab_pin.sym} 1220 1950 0 0 {name=l222 lab=mria1}
C {lab_pin.sym} 1180 1920 0 0 {name=l223 lab=ib}
C {lab_pin.sym} 1220 1920 0 0 {name=l224 lab=vss}
T {catch replica current, 1/80 of MB} 1140 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1920 0 0 {name=MRIA2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 0 {name=l225 lab=mria1}
C {lab_pin.sym} 1520 1950 0 0 {name=l226 lab=mria2}
C {lab_pin.sym} 1480 1920 0 0 {name=l227 lab=ib}
C {lab_pin.sym} 1520 1920 0 0 {name=l228 lab=vss}
T {MRIA series unit} 1440 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1920 0 0 {name=MRIA3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l229 lab=mria2}
C {lab_pin.sym} 1820 1950 0 0 {name=l230 lab=mria3}
C {lab_pin.sym} 1780 1920 0 0 {name=l231 lab=ib}
C {lab_pin.sym} 1820 1920 0 0 {name=l232 lab=vss}
T {MRIA series unit} 1740 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1920 0 0 {name=MRIA4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 0 {name=l233 lab=mria3}
C {lab_pin.sym} 2120 1950 0 0 {name=l234 lab=mria4}
C {lab_pin.sym} 2080 1920 0 0 {name=l235 lab=ib}
C {lab_pin.sym} 2120 1920 0 0 {name=l236 lab=vss}
T {MRIA series unit} 2040 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=MRIA5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 0 {name=l237 lab=mria4}
C {lab_pin.sym} 20 2210 0 0 {name=l238 lab=mria5}
C {lab_pin.sym} -20 2180 0 0 {name=l239 lab=ib}
C {lab_pin.sym} 20 2180 0 0 {name=l240 lab=vss}
T {MRIA series unit} -60 2225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2180 0 0 {name=MRIA6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2150 0 0 {name=l241 lab=mria5}
C {lab_pin.sym} 320 2210 0 0 {name=l242 lab=mria6}
C {lab_pin.sym} 280 2180 0 0 {name=l243 lab=ib}
C {lab_pin.sym} 320 2180 0 0 {name=l244 lab=vss}
T {MRIA series unit} 240 2225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2180 0 0 {name=MRIA7 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2150 0 0 {name=l245 lab=mria6}
C {lab_pin.sym} 620 2210 0 0 {name=l246 lab=mria7}
C {lab_pin.sym} 580 2180 0 0 {name=l247 lab=ib}
C {lab_pin.sym} 620 2180 0 0 {name=l248 lab=vss}
T {MRIA series unit} 540 2225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2180 0 0 {name=MRIA8 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2150 0 0 {name=l249 lab=mria7}
C {lab_pin.sym} 920 2210 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 880 2180 0 0 {name=l251 lab=ib}
C {lab_pin.sym} 920 2180 0 0 {name=l252 lab=vss}
T {MRIA series unit} 840 2225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2180 0 0 {name=MRIB1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2150 0 0 {name=l253 lab=vc}
C {lab_pin.sym} 1220 2210 0 0 {name=l254 lab=mrib1}
C {lab_pin.sym} 1180 2180 0 0 {name=l255 lab=ib}
C {lab_pin.sym} 1220 2180 0 0 {name=l256 lab=vss}
T {catch replica current, 1/80 of MB} 1140 2225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2180 0 0 {name=MRIB2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2150 0 0 {name=l257 lab=mrib1}
C {lab_pin.sym} 1520 2210 0 0 {name=l258 lab=mrib2}
C {lab_pin.sym} 1480 2180 0 0 {name=l259 lab=ib}
C {lab_pin.sym} 1520 2180 0 0 {name=l260 lab=vss}
T {MRIB series unit} 1440 2225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2180 0 0 {name=MRIB3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2150 0 0 {name=l261 lab=mrib2}
C {lab_pin.sym} 1820 2210 0 0 {name=l262 lab=mrib3}
C {lab_pin.sym} 1780 2180 0 0 {name=l263 lab=ib}
C {lab_pin.sym} 1820 2180 0 0 {name=l264 lab=vss}
T {MRIB series unit} 1740 2225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2180 0 0 {name=MRIB4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2150 0 0 {name=l265 lab=mrib3}
C {lab_pin.sym} 2120 2210 0 0 {name=l266 lab=mrib4}
C {lab_pin.sym} 2080 2180 0 0 {name=l267 lab=ib}
C {lab_pin.sym} 2120 2180 0 0 {name=l268 lab=vss}
T {MRIB series unit} 2040 2225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2440 0 0 {name=MRIB5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 0 {name=l269 lab=mrib4}
C {lab_pin.sym} 20 2470 0 0 {name=l270 lab=mrib5}
C {lab_pin.sym} -20 2440 0 0 {name=l271 lab=ib}
C {lab_pin.sym} 20 2440 0 0 {name=l272 lab=vss}
T {MRIB series unit} -60 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2440 0 0 {name=MRIB6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2410 0 0 {name=l273 lab=mrib5}
C {lab_pin.sym} 320 2470 0 0 {name=l274 lab=mrib6}
C {lab_pin.sym} 280 2440 0 0 {name=l275 lab=ib}
C {lab_pin.sym} 320 2440 0 0 {name=l276 lab=vss}
T {MRIB series unit} 240 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2440 0 0 {name=MRIB7 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2410 0 0 {name=l277 lab=mrib6}
C {lab_pin.sym} 620 2470 0 0 {name=l278 lab=mrib7}
C {lab_pin.sym} 580 2440 0 0 {name=l279 lab=ib}
C {lab_pin.sym} 620 2440 0 0 {name=l280 lab=vss}
T {MRIB series unit} 540 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2440 0 0 {name=MRIB8 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2410 0 0 {name=l281 lab=mrib7}
C {lab_pin.sym} 920 2470 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 880 2440 0 0 {name=l283 lab=ib}
C {lab_pin.sym} 920 2440 0 0 {name=l284 lab=vss}
T {MRIB series unit} 840 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2440 0 0 {name=CH model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2410 0 0 {name=l285 lab=vpk}
C {lab_pin.sym} 1200 2470 0 0 {name=l286 lab=vss}
T {hold, 0.3 pF} 1140 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2440 0 0 {name=MBL1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2410 0 0 {name=l287 lab=vpk}
C {lab_pin.sym} 1520 2470 0 0 {name=l288 lab=mbl1}
C {lab_pin.sym} 1480 2440 0 0 {name=l289 lab=ib}
C {lab_pin.sym} 1520 2440 0 0 {name=l290 lab=vss}
T {bleed, 1/80 of MB: 62 nA} 1440 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2440 0 0 {name=MBL2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2410 0 0 {name=l291 lab=mbl1}
C {lab_pin.sym} 1820 2470 0 0 {name=l292 lab=mbl2}
C {lab_pin.sym} 1780 2440 0 0 {name=l293 lab=ib}
C {lab_pin.sym} 1820 2440 0 0 {name=l294 lab=vss}
T {MBL series unit} 1740 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2440 0 0 {name=MBL3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2410 0 0 {name=l295 lab=mbl2}
C {lab_pin.sym} 2120 2470 0 0 {name=l296 lab=mbl3}
C {lab_pin.sym} 2080 2440 0 0 {name=l297 lab=ib}
C {lab_pin.sym} 2120 2440 0 0 {name=l298 lab=vss}
T {MBL series unit} 2040 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MBL4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l299 lab=mbl3}
C {lab_pin.sym} 20 2730 0 0 {name=l300 lab=mbl4}
C {lab_pin.sym} -20 2700 0 0 {name=l301 lab=ib}
C {lab_pin.sym} 20 2700 0 0 {name=l302 lab=vss}
T {MBL series unit} -60 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2700 0 0 {name=MBL5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2670 0 0 {name=l303 lab=mbl4}
C {lab_pin.sym} 320 2730 0 0 {name=l304 lab=mbl5}
C {lab_pin.sym} 280 2700 0 0 {name=l305 lab=ib}
C {lab_pin.sym} 320 2700 0 0 {name=l306 lab=vss}
T {MBL series unit} 240 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=MBL6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l307 lab=mbl5}
C {lab_pin.sym} 620 2730 0 0 {name=l308 lab=mbl6}
C {lab_pin.sym} 580 2700 0 0 {name=l309 lab=ib}
C {lab_pin.sym} 620 2700 0 0 {name=l310 lab=vss}
T {MBL series unit} 540 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2700 0 0 {name=MBL7 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2670 0 0 {name=l311 lab=mbl6}
C {lab_pin.sym} 920 2730 0 0 {name=l312 lab=mbl7}
C {lab_pin.sym} 880 2700 0 0 {name=l313 lab=ib}
C {lab_pin.sym} 920 2700 0 0 {name=l314 lab=vss}
T {MBL series unit} 840 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MBL8 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l315 lab=mbl7}
C {lab_pin.sym} 1220 2730 0 0 {name=l316 lab=vss}
C {lab_pin.sym} 1180 2700 0 0 {name=l317 lab=ib}
C {lab_pin.sym} 1220 2700 0 0 {name=l318 lab=vss}
T {MBL series unit} 1140 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2700 0 0 {name=CT model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2670 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 1500 2730 0 0 {name=l320 lab=x}
T {power-up timer, 0.15 pF} 1440 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2700 0 0 {name=MTI1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 0 {name=l321 lab=x}
C {lab_pin.sym} 1820 2730 0 0 {name=l322 lab=mti1}
C {lab_pin.sym} 1780 2700 0 0 {name=l323 lab=ib}
C {lab_pin.sym} 1820 2700 0 0 {name=l324 lab=vss}
T {timer current, 1/80 of MB} 1740 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=MTI2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 0 {name=l325 lab=mti1}
C {lab_pin.sym} 2120 2730 0 0 {name=l326 lab=mti2}
C {lab_pin.sym} 2080 2700 0 0 {name=l327 lab=ib}
C {lab_pin.sym} 2120 2700 0 0 {name=l328 lab=vss}
T {MTI series unit} 2040 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2960 0 0 {name=MTI3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 0 {name=l329 lab=mti2}
C {lab_pin.sym} 20 2990 0 0 {name=l330 lab=mti3}
C {lab_pin.sym} -20 2960 0 0 {name=l331 lab=ib}
C {lab_pin.sym} 20 2960 0 0 {name=l332 lab=vss}
T {MTI series unit} -60 3005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2960 0 0 {name=MTI4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2930 0 0 {name=l333 lab=mti3}
C {lab_pin.sym} 320 2990 0 0 {name=l334 lab=mti4}
C {lab_pin.sym} 280 2960 0 0 {name=l335 lab=ib}
C {lab_pin.sym} 320 2960 0 0 {name=l336 lab=vss}
T {MTI series unit} 240 3005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2960 0 0 {name=MTI5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2930 0 0 {name=l337 lab=mti4}
C {lab_pin.sym} 620 2990 0 0 {name=l338 lab=mti5}
C {lab_pin.sym} 580 2960 0 0 {name=l339 lab=ib}
C {lab_pin.sym} 620 2960 0 0 {name=l340 lab=vss}
T {MTI series unit} 540 3005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2960 0 0 {name=MTI6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2930 0 0 {name=l341 lab=mti5}
C {lab_pin.sym} 920 2990 0 0 {name=l342 lab=mti6}
C {lab_pin.sym} 880 2960 0 0 {name=l343 lab=ib}
C {lab_pin.sym} 920 2960 0 0 {name=l344 lab=vss}
T {MTI series unit} 840 3005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2960 0 0 {name=MTI7 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2930 0 0 {name=l345 lab=mti6}
C {lab_pin.sym} 1220 2990 0 0 {name=l346 lab=mti7}
C {lab_pin.sym} 1180 2960 0 0 {name=l347 lab=ib}
C {lab_pin.sym} 1220 2960 0 0 {name=l348 lab=vss}
T {MTI series unit} 1140 3005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2960 0 0 {name=MTI8 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2930 0 0 {name=l349 lab=mti7}
C {lab_pin.sym} 1520 2990 0 0 {name=l350 lab=vss}
C {lab_pin.sym} 1480 2960 0 0 {name=l351 lab=ib}
C {lab_pin.sym} 1520 2960 0 0 {name=l352 lab=vss}
T {MTI series unit} 1440 3005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2960 0 0 {name=MI1P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2990 0 0 {name=l353 lab=xb}
C {lab_pin.sym} 1820 2930 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} 1780 2960 0 0 {name=l355 lab=x}
C {lab_pin.sym} 1820 2960 0 0 {name=l356 lab=vdd}
T {timer inverter} 1740 3005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2960 0 0 {name=MI1N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2930 0 0 {name=l357 lab=xb}
C {lab_pin.sym} 2120 2990 0 0 {name=l358 lab=vss}
C {lab_pin.sym} 2080 2960 0 0 {name=l359 lab=x}
C {lab_pin.sym} 2120 2960 0 0 {name=l360 lab=vss}
T {timer inverter} 2040 3005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3220 0 0 {name=MI2P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3250 0 0 {name=l361 lab=hold}
C {lab_pin.sym} 20 3190 0 0 {name=l362 lab=vdd}
C {lab_pin.sym} -20 3220 0 0 {name=l363 lab=xb}
C {lab_pin.sym} 20 3220 0 0 {name=l364 lab=vdd}
T {buffer} -60 3265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3220 0 0 {name=MI2N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3190 0 0 {name=l365 lab=hold}
C {lab_pin.sym} 320 3250 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 280 3220 0 0 {name=l367 lab=xb}
C {lab_pin.sym} 320 3220 0 0 {name=l368 lab=vss}
T {buffer} 240 3265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3220 0 0 {name=MHV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3190 0 0 {name=l369 lab=vpk}
C {lab_pin.sym} 620 3250 0 0 {name=l370 lab=vss}
C {lab_pin.sym} 580 3220 0 0 {name=l371 lab=hold}
C {lab_pin.sym} 620 3220 0 0 {name=l372 lab=vss}
T {power-up: holds vpk low} 540 3265 0 0 0.15 0.15 {}
