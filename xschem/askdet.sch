v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MP8 is needed. With their drains at vdd, MN7 and MN9 (L=0.3u) take about two thirds of I0 at rest through DIBL, and vfout sat 80 mV low (tt run).} 0 -340 0 0 0.3 0.3 {}
T {MN6 to MN9 steer I0 + i and I0 - i into o by the sign of the input, taken from the limiter MN21 to MN29} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=vcm}
C {opin.sym} -300 -40 0 0 {name=p4 lab=vfout}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=ib}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode, 5 uA} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=d1}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=s1}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {W/L=16: gm well above 1/R1} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=d2}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=s2}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {W/L=16: gm well above 1/R1} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {I0 = 10 uA} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN5 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=s2}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {I0 = 10 uA} 1660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=R1 w=0.5e-6 l=8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=s2}
T {G = 25 uS: peak i of 0.4 I0 at 150 mV} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=o}
C {lab_pin.sym} 20 330 0 0 {name=l24 lab=d1}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=lp}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
T {W/L=6.7: full switching at 300 mV} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=dump}
C {lab_pin.sym} 420 330 0 0 {name=l28 lab=d1}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=ln}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
T {dumps I0 - |i|} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN8 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l31 lab=o}
C {lab_pin.sym} 820 330 0 0 {name=l32 lab=d2}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=ln}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=vss}
T {W/L=6.7: full switching at 300 mV} 860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN9 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=dump}
C {lab_pin.sym} 1220 330 0 0 {name=l36 lab=d2}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=lp}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vss}
T {dumps I0 - |i|} 1260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN21 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l39 lab=u1n}
C {lab_pin.sym} 1620 330 0 0 {name=l40 lab=t1}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=inp}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=vss}
T {gain 3.4 into 30k} 1660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN22 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l43 lab=u1p}
C {lab_pin.sym} 2020 330 0 0 {name=l44 lab=t1}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=inn}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=vss}
T {gain 3.4 into 30k} 2060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN23 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=t1}
C {lab_pin.sym} 20 630 0 0 {name=l48 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
T {10 uA} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=R6 w=0.5e-6 l=9.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l51 lab=k}
C {lab_pin.sym} 400 630 0 0 {name=l52 lab=u1n}
T {30k: 300 mV full swing} 460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 600 0 0 {name=R7 w=0.5e-6 l=9.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l53 lab=k}
C {lab_pin.sym} 800 630 0 0 {name=l54 lab=u1p}
T {30k: 300 mV full swing} 860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=R11 w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1200 630 0 0 {name=l56 lab=k}
T {u1n, u1p near 0.86 V at rest} 1260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN24 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=u2p}
C {lab_pin.sym} 1620 630 0 0 {name=l58 lab=t2}
C {lab_pin.sym} 1580 600 0 0 {name=l59 lab=u1n}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=vss}
T {gain 3 per stage} 1660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN25 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l61 lab=u2n}
C {lab_pin.sym} 2020 630 0 0 {name=l62 lab=t2}
C {lab_pin.sym} 1980 600 0 0 {name=l63 lab=u1p}
C {lab_pin.sym} 2020 600 0 0 {name=l64 lab=vss}
T {gain 3 per stage} 2060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN26 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l65 lab=t2}
C {lab_pin.sym} 20 930 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l67 lab=ib}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=vss}
T {10 uA} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 900 0 0 {name=R12 w=0.5e-6 l=9.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l69 lab=k2}
C {lab_pin.sym} 400 930 0 0 {name=l70 lab=u2p}
T {30k: 300 mV full swing} 460 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 900 0 0 {name=R13 w=0.5e-6 l=9.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l71 lab=k2}
C {lab_pin.sym} 800 930 0 0 {name=l72 lab=u2n}
T {30k: 300 mV full swing} 860 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 900 0 0 {name=R14 w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1200 930 0 0 {name=l74 lab=k2}
T {u2n, u2p near 0.83 V at rest} 1260 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MN27 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l75 lab=lp}
C {lab_pin.sym} 1620 930 0 0 {name=l76 lab=t3}
C {lab_pin.sym} 1580 900 0 0 {name=l77 lab=u2n}
C {lab_pin.sym} 1620 900 0 0 {name=l78 lab=vss}
T {gain 3 per stage} 1660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MN28 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l79 lab=ln}
C {lab_pin.sym} 2020 930 0 0 {name=l80 lab=t3}
C {lab_pin.sym} 1980 900 0 0 {name=l81 lab=u2p}
C {lab_pin.sym} 2020 900 0 0 {name=l82 lab=vss}
T {gain 3 per stage} 2060 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN29 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l83 lab=t3}
C {lab_pin.sym} 20 1230 0 0 {name=l84 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l85 lab=ib}
C {lab_pin.sym} 20 1200 0 0 {name=l86 lab=vss}
T {10 uA} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1200 0 0 {name=R8 w=0.5e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l87 lab=h}
C {lab_pin.sym} 400 1230 0 0 {name=l88 lab=lp}
T {40k: wider swing turns MN7, MN9 off at ff} 460 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1200 0 0 {name=R9 w=0.5e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l89 lab=h}
C {lab_pin.sym} 800 1230 0 0 {name=l90 lab=ln}
T {40k: wider swing turns MN7, MN9 off at ff} 860 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1200 0 0 {name=R10 w=0.5e-6 l=3.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1200 1230 0 0 {name=l92 lab=h}
T {lp, ln near 0.86 V at rest, d1 near 0.44 V} 1260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MP5 l=4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1620 1230 0 0 {name=l94 lab=o}
C {lab_pin.sym} 1580 1200 0 0 {name=l95 lab=o}
C {lab_pin.sym} 1620 1200 0 0 {name=l96 lab=vdd}
T {four times MP6} 1660 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MP8 l=4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2020 1230 0 0 {name=l98 lab=dump}
C {lab_pin.sym} 1980 1200 0 0 {name=l99 lab=dump}
C {lab_pin.sym} 2020 1200 0 0 {name=l100 lab=vdd}
T {copy of MP5: the dump side must see the level of o} 2060 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP6 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l102 lab=vfout}
C {lab_pin.sym} -20 1500 0 0 {name=l103 lab=o}
C {lab_pin.sym} 20 1500 0 0 {name=l104 lab=vdd}
T {L=4u: high ro at vfout} 60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MN12 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l105 lab=vfout}
C {lab_pin.sym} 420 1530 0 0 {name=l106 lab=s3}
C {lab_pin.sym} 380 1500 0 0 {name=l107 lab=vfout}
C {lab_pin.sym} 420 1500 0 0 {name=l108 lab=vss}
T {quarter of MN2} 460 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MN13 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l109 lab=d4}
C {lab_pin.sym} 820 1530 0 0 {name=l110 lab=s4}
C {lab_pin.sym} 780 1500 0 0 {name=l111 lab=vcm}
C {lab_pin.sym} 820 1500 0 0 {name=l112 lab=vss}
T {quarter of MN3} 860 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN14 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l113 lab=s3}
C {lab_pin.sym} 1220 1530 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l115 lab=ib}
C {lab_pin.sym} 1220 1500 0 0 {name=l116 lab=vss}
T {I0/4} 1260 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MN15 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l117 lab=s4}
C {lab_pin.sym} 1620 1530 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1580 1500 0 0 {name=l119 lab=ib}
C {lab_pin.sym} 1620 1500 0 0 {name=l120 lab=vss}
T {I0/4} 1660 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 1500 0 0 {name=R2 w=0.5e-6 l=10.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l121 lab=s3}
C {lab_pin.sym} 2000 1530 0 0 {name=l122 lab=r1}
T {R2 to R5 above 4 x R1: MN12, MN13 give more gm per uA than MN2, MN3 (tt run)} 2060 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1800 0 0 {name=R3 w=0.5e-6 l=10.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l123 lab=r1}
C {lab_pin.sym} 0 1830 0 0 {name=l124 lab=r2}
C {sg13g2_pr/rhigh.sym} 400 1800 0 0 {name=R4 w=0.5e-6 l=10.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l125 lab=r2}
C {lab_pin.sym} 400 1830 0 0 {name=l126 lab=r3}
C {sg13g2_pr/rhigh.sym} 800 1800 0 0 {name=R5 w=0.5e-6 l=10.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l127 lab=r3}
C {lab_pin.sym} 800 1830 0 0 {name=l128 lab=s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MP7 l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1220 1830 0 0 {name=l130 lab=d4}
C {lab_pin.sym} 1180 1800 0 0 {name=l131 lab=d4}
C {lab_pin.sym} 1220 1800 0 0 {name=l132 lab=vdd}
T {W=1.2u: d4 near vfout, offset 0.3 mV (tt run)} 1260 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=C1 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l133 lab=vfout}
C {lab_pin.sym} 1600 1830 0 0 {name=l134 lab=vss}
T {pole 530 kHz (tt run)} 1660 1860 0 0 0.2 0.2 {}
