v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MN6 to MN9 pass the larger of I0 + i and I0 - i to g} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=vcm}
C {opin.sym} -300 -40 0 0 {name=p4 lab=vfout}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=ib}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode, 5 uA} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=d1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {W/L=16: gm well above 1/R1} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=d2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=s2}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {W/L=16: gm well above 1/R1} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {I0 = 10 uA} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN5 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=s2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {I0 = 10 uA} 1660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=R1 w=0.5e-6 l=8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=s2}
T {G = 25 uS: peak i of 0.4 I0 at 150 mV} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=d1}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vdd}
T {L=2u: d1 near the level of a} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP2 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=d2}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=d2}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vdd}
T {L=2u: d2 near the level of b} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP3 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=d1}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=a}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=vdd}
T {copy of MP1: I0 + i} 860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP4 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=d2}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=b}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vdd}
T {copy of MP2: I0 - i} 1260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN6 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l39 lab=na}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=g}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=vss}
T {L=2u: high ro, sharp selection} 1660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN7 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l43 lab=nb}
C {lab_pin.sym} 1980 300 0 0 {name=l44 lab=g}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=vss}
T {L=2u: high ro, sharp selection} 2060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN8 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=a}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=g}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
T {W=8u: low VGS keeps the winner level near d1} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN9 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=b}
C {lab_pin.sym} 420 630 0 0 {name=l53 lab=g}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=vss}
T {W=8u: low VGS keeps the winner level near d1} 460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN10 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l55 lab=g}
C {lab_pin.sym} 780 600 0 0 {name=l56 lab=ib}
C {lab_pin.sym} 820 630 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=vss}
T {follower tail 5 uA} 860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN16 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=b}
C {lab_pin.sym} 1220 630 0 0 {name=l61 lab=a}
C {lab_pin.sym} 1220 600 0 0 {name=l62 lab=vss}
T {limits the loser swing} 1260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN17 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=a}
C {lab_pin.sym} 1620 630 0 0 {name=l65 lab=b}
C {lab_pin.sym} 1620 600 0 0 {name=l66 lab=vss}
T {limits the loser swing} 1660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN11 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l67 lab=no}
C {lab_pin.sym} 1980 600 0 0 {name=l68 lab=g}
C {lab_pin.sym} 2020 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l70 lab=vss}
T {quarter of MN6: (I0 + |i|)/4} 2060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN18 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l71 lab=a}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=d4}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=na}
C {lab_pin.sym} 20 900 0 0 {name=l74 lab=vss}
T {cascode: drains of MN6 and MN11 match} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MN19 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l75 lab=b}
C {lab_pin.sym} 380 900 0 0 {name=l76 lab=d4}
C {lab_pin.sym} 420 930 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 420 900 0 0 {name=l78 lab=vss}
T {cascode: drains of MN7 and MN11 match} 460 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MN20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l79 lab=o}
C {lab_pin.sym} 780 900 0 0 {name=l80 lab=d4}
C {lab_pin.sym} 820 930 0 0 {name=l81 lab=no}
C {lab_pin.sym} 820 900 0 0 {name=l82 lab=vss}
T {quarter of MN18} 860 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP5 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l84 lab=o}
C {lab_pin.sym} 1220 930 0 0 {name=l85 lab=o}
C {lab_pin.sym} 1220 900 0 0 {name=l86 lab=vdd}
T {L=4u: high ro at vfout} 1260 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MP6 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l88 lab=o}
C {lab_pin.sym} 1620 930 0 0 {name=l89 lab=vfout}
C {lab_pin.sym} 1620 900 0 0 {name=l90 lab=vdd}
T {L=4u: high ro at vfout} 1660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MN12 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l91 lab=vfout}
C {lab_pin.sym} 1980 900 0 0 {name=l92 lab=vfout}
C {lab_pin.sym} 2020 930 0 0 {name=l93 lab=s3}
C {lab_pin.sym} 2020 900 0 0 {name=l94 lab=vss}
T {quarter of MN2} 2060 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN13 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l95 lab=d4}
C {lab_pin.sym} -20 1200 0 0 {name=l96 lab=vcm}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=s4}
C {lab_pin.sym} 20 1200 0 0 {name=l98 lab=vss}
T {quarter of MN3} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN14 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l99 lab=s3}
C {lab_pin.sym} 380 1200 0 0 {name=l100 lab=ib}
C {lab_pin.sym} 420 1230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l102 lab=vss}
T {I0/4} 460 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MN15 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l103 lab=s4}
C {lab_pin.sym} 780 1200 0 0 {name=l104 lab=ib}
C {lab_pin.sym} 820 1230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l106 lab=vss}
T {I0/4} 860 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1200 0 0 {name=R2 w=0.5e-6 l=8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l107 lab=s3}
C {lab_pin.sym} 1200 1230 0 0 {name=l108 lab=r1}
T {R2 to R5: four times R1} 1260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 1200 0 0 {name=R3 w=0.5e-6 l=8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l109 lab=r1}
C {lab_pin.sym} 1600 1230 0 0 {name=l110 lab=r2}
C {sg13g2_pr/rhigh.sym} 2000 1200 0 0 {name=R4 w=0.5e-6 l=8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l111 lab=r2}
C {lab_pin.sym} 2000 1230 0 0 {name=l112 lab=r3}
C {sg13g2_pr/rhigh.sym} 0 1500 0 0 {name=R5 w=0.5e-6 l=8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l113 lab=r3}
C {lab_pin.sym} 0 1530 0 0 {name=l114 lab=s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l116 lab=d4}
C {lab_pin.sym} 420 1530 0 0 {name=l117 lab=d4}
C {lab_pin.sym} 420 1500 0 0 {name=l118 lab=vdd}
T {quarter of MP2: drain level as MN3} 460 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C1 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l119 lab=vfout}
C {lab_pin.sym} 800 1530 0 0 {name=l120 lab=vss}
T {G/4 over C1: pole near 500 kHz} 860 1560 0 0 0.2 0.2 {}
