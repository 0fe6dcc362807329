v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ASK detector after Yao, Chi and Wang, A Novel Low Power ASK Receiver with AGC Loop, Fig. 4: Gm1, commutating rectifier, quarter-scale Gm3-4 replica, C1 and C2} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=vcm}
C {opin.sym} -300 -40 0 0 {name=p4 lab=vfout}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=ib}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode, ten 4u/4u fingers of 0.5 uA from the 5 uA pin} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN30 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {two fingers, I0/4 into the PMOS diode} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP1 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {PMOS diode, two 2u/2u fingers of 0.5 uA} 1060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN2 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 1520 30 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {Gm1, four 2u/0.25u input units, kept small against the 3 pF coupling capacitor} 1560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 2020 30 0 0 {name=l18 lab=s2}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {four input units} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN4 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=ib}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
T {I0 = 4 uA, eight bias fingers} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN5 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l25 lab=s2}
C {lab_pin.sym} 520 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 520 300 0 0 {name=l28 lab=vss}
T {I0} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 1000 330 0 0 {name=l30 lab=s2}
T {R1, twelve 0.5u/10u legs (eleven bends): gm R1 above 6 at every corner} 1060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP2 l=2u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1520 330 0 0 {name=l32 lab=d1}
C {lab_pin.sym} 1480 300 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 1520 300 0 0 {name=l34 lab=vdd}
T {2 I0, sixteen PMOS fingers: the fold carries I0 - i} 1560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP3 l=2u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2020 330 0 0 {name=l36 lab=d2}
C {lab_pin.sym} 1980 300 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 2020 300 0 0 {name=l38 lab=vdd}
T {2 I0} 2060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP4 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=d1}
C {lab_pin.sym} 20 630 0 0 {name=l40 lab=oa}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=ga}
C {lab_pin.sym} 20 600 0 0 {name=l42 lab=d1}
T {switch, four 0.5u fingers, body on its source so d1 sits at k + VSG} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MP5 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l43 lab=d1}
C {lab_pin.sym} 520 630 0 0 {name=l44 lab=ob}
C {lab_pin.sym} 480 600 0 0 {name=l45 lab=gb}
C {lab_pin.sym} 520 600 0 0 {name=l46 lab=d1}
T {switch} 560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP6 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l47 lab=d2}
C {lab_pin.sym} 1020 630 0 0 {name=l48 lab=oa}
C {lab_pin.sym} 980 600 0 0 {name=l49 lab=gb}
C {lab_pin.sym} 1020 600 0 0 {name=l50 lab=d2}
T {switch} 1060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP7 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l51 lab=d2}
C {lab_pin.sym} 1520 630 0 0 {name=l52 lab=ob}
C {lab_pin.sym} 1480 600 0 0 {name=l53 lab=ga}
C {lab_pin.sym} 1520 600 0 0 {name=l54 lab=d2}
T {switch} 1560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN6 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l55 lab=oa}
C {lab_pin.sym} 2020 630 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l57 lab=oa}
C {lab_pin.sym} 2020 600 0 0 {name=l58 lab=vss}
T {I0 + |i|, four 2u/2u mirror units} 2060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN7 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l59 lab=ob}
C {lab_pin.sym} 20 930 0 0 {name=l60 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l61 lab=ob}
C {lab_pin.sym} 20 900 0 0 {name=l62 lab=vss}
T {I0 - |i|, four mirror units} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MN12 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l63 lab=f1}
C {lab_pin.sym} 520 930 0 0 {name=l64 lab=s3}
C {lab_pin.sym} 480 900 0 0 {name=l65 lab=vfout}
C {lab_pin.sym} 520 900 0 0 {name=l66 lab=vss}
T {one input unit at I0/4, so its gm is a quarter of Gm1's} 560 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MN13 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l67 lab=f2}
C {lab_pin.sym} 1020 930 0 0 {name=l68 lab=s4}
C {lab_pin.sym} 980 900 0 0 {name=l69 lab=vcm}
C {lab_pin.sym} 1020 900 0 0 {name=l70 lab=vss}
T {one input unit} 1060 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN14 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l71 lab=s3}
C {lab_pin.sym} 1520 930 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1480 900 0 0 {name=l73 lab=ib}
C {lab_pin.sym} 1520 900 0 0 {name=l74 lab=vss}
T {I0/4, two bias fingers} 1560 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MN15 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l75 lab=s4}
C {lab_pin.sym} 2020 930 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1980 900 0 0 {name=l77 lab=ib}
C {lab_pin.sym} 2020 900 0 0 {name=l78 lab=vss}
T {I0/4} 2060 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l79 lab=s3}
C {lab_pin.sym} 0 1230 0 0 {name=l80 lab=r3}
T {R2 to R5: exactly four copies of R1} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1200 0 0 {name=R3 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} 500 1170 0 0 {name=l81 lab=r3}
C {lab_pin.sym} 500 1230 0 0 {name=l82 lab=r4}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=R4 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l83 lab=r4}
C {lab_pin.sym} 1000 1230 0 0 {name=l84 lab=r5}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=R5 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l85 lab=r5}
C {lab_pin.sym} 1500 1230 0 0 {name=l86 lab=s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MP15 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 1230 0 0 {name=l88 lab=f1}
C {lab_pin.sym} 1980 1200 0 0 {name=l89 lab=pb}
C {lab_pin.sym} 2020 1200 0 0 {name=l90 lab=vdd}
T {2 I0/4, four PMOS fingers} 2060 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP16 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l92 lab=f2}
C {lab_pin.sym} -20 1500 0 0 {name=l93 lab=pb}
C {lab_pin.sym} 20 1500 0 0 {name=l94 lab=vdd}
T {2 I0/4} 60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=MP17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l95 lab=f1}
C {lab_pin.sym} 520 1530 0 0 {name=l96 lab=c1}
C {lab_pin.sym} 480 1500 0 0 {name=l97 lab=k}
C {lab_pin.sym} 520 1500 0 0 {name=l98 lab=f1}
T {one switch finger held on, f1 at the level of d1} 560 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MP18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l99 lab=f2}
C {lab_pin.sym} 1020 1530 0 0 {name=l100 lab=c2}
C {lab_pin.sym} 980 1500 0 0 {name=l101 lab=k}
C {lab_pin.sym} 1020 1500 0 0 {name=l102 lab=f2}
T {switch finger held on} 1060 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MN17 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l103 lab=c1}
C {lab_pin.sym} 1520 1530 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1480 1500 0 0 {name=l105 lab=c1}
C {lab_pin.sym} 1520 1500 0 0 {name=l106 lab=vss}
T {I0/4 - i3, one mirror unit} 1560 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MN18 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l107 lab=c2}
C {lab_pin.sym} 2020 1530 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1980 1500 0 0 {name=l109 lab=c2}
C {lab_pin.sym} 2020 1500 0 0 {name=l110 lab=vss}
T {I0/4 + i3, one mirror unit} 2060 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l111 lab=x8}
C {lab_pin.sym} 20 1830 0 0 {name=l112 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l113 lab=oa}
C {lab_pin.sym} 20 1800 0 0 {name=l114 lab=vss}
T {(I0 + |i|)/4 into B, one mirror unit} 60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MN38 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l115 lab=nb}
C {lab_pin.sym} 520 1830 0 0 {name=l116 lab=x8}
C {lab_pin.sym} 480 1800 0 0 {name=l117 lab=vcm}
C {lab_pin.sym} 520 1800 0 0 {name=l118 lab=vss}
T {cascode on vcm, MN8's drain near the level of oa} 560 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MN9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l119 lab=x9}
C {lab_pin.sym} 1020 1830 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 980 1800 0 0 {name=l121 lab=ob}
C {lab_pin.sym} 1020 1800 0 0 {name=l122 lab=vss}
T {(I0 - |i|)/4 into A} 1060 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MN39 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l123 lab=na}
C {lab_pin.sym} 1520 1830 0 0 {name=l124 lab=x9}
C {lab_pin.sym} 1480 1800 0 0 {name=l125 lab=vcm}
C {lab_pin.sym} 1520 1800 0 0 {name=l126 lab=vss}
T {cascode} 1560 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MN19 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l127 lab=x19}
C {lab_pin.sym} 2020 1830 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1980 1800 0 0 {name=l129 lab=c1}
C {lab_pin.sym} 2020 1800 0 0 {name=l130 lab=vss}
T {I0/4 - i3 into B} 2060 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MN49 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l131 lab=nb}
C {lab_pin.sym} 20 2130 0 0 {name=l132 lab=x19}
C {lab_pin.sym} -20 2100 0 0 {name=l133 lab=vcm}
C {lab_pin.sym} 20 2100 0 0 {name=l134 lab=vss}
T {cascode} 60 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2100 0 0 {name=MN20 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2070 0 0 {name=l135 lab=x20}
C {lab_pin.sym} 520 2130 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 480 2100 0 0 {name=l137 lab=c2}
C {lab_pin.sym} 520 2100 0 0 {name=l138 lab=vss}
T {I0/4 + i3 into A} 560 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MN50 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 0 {name=l139 lab=na}
C {lab_pin.sym} 1020 2130 0 0 {name=l140 lab=x20}
C {lab_pin.sym} 980 2100 0 0 {name=l141 lab=vcm}
C {lab_pin.sym} 1020 2100 0 0 {name=l142 lab=vss}
T {cascode} 1060 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=MP8 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1520 2130 0 0 {name=l144 lab=na}
C {lab_pin.sym} 1480 2100 0 0 {name=l145 lab=na}
C {lab_pin.sym} 1520 2100 0 0 {name=l146 lab=vdd}
T {A, four 2u/1u fingers} 1560 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=MP9 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2020 2130 0 0 {name=l148 lab=nb}
C {lab_pin.sym} 1980 2100 0 0 {name=l149 lab=na}
C {lab_pin.sym} 2020 2100 0 0 {name=l150 lab=vdd}
T {mirror of A into B} 2060 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP10 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l152 lab=vfout}
C {lab_pin.sym} -20 2400 0 0 {name=l153 lab=nb}
C {lab_pin.sym} 20 2400 0 0 {name=l154 lab=vdd}
T {same fingers and current as MP8, so B sits at the level of A} 60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MN21 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l155 lab=x21}
C {lab_pin.sym} 520 2430 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 480 2400 0 0 {name=l157 lab=c1}
C {lab_pin.sym} 520 2400 0 0 {name=l158 lab=vss}
T {I0/4 - i3} 560 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=MN51 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l159 lab=vfout}
C {lab_pin.sym} 1020 2430 0 0 {name=l160 lab=x21}
C {lab_pin.sym} 980 2400 0 0 {name=l161 lab=vcm}
C {lab_pin.sym} 1020 2400 0 0 {name=l162 lab=vss}
T {cascode} 1060 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MN22 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l163 lab=x22}
C {lab_pin.sym} 1520 2430 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1480 2400 0 0 {name=l165 lab=c2}
C {lab_pin.sym} 1520 2400 0 0 {name=l166 lab=vss}
T {I0/4 + i3: with MN21, the current of A} 1560 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MN52 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l167 lab=vfout}
C {lab_pin.sym} 2020 2430 0 0 {name=l168 lab=x22}
C {lab_pin.sym} 1980 2400 0 0 {name=l169 lab=vcm}
C {lab_pin.sym} 2020 2400 0 0 {name=l170 lab=vss}
T {cascode} 2060 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=R13 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=2 m=1}
C {lab_pin.sym} 0 2670 0 0 {name=l171 lab=nb}
C {lab_pin.sym} 0 2730 0 0 {name=l172 lab=nz}
T {Rz near 1/gm of MP10, cancels the zero of C1} 60 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2700 0 0 {name=C10 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2670 0 0 {name=l173 lab=vfout}
C {lab_pin.sym} 500 2730 0 0 {name=l174 lab=nz}
T {C1, four 18u MIM units: pole 2 Gm3 / C1 near 420 kHz} 560 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2700 0 0 {name=C11 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2670 0 0 {name=l175 lab=vfout}
C {lab_pin.sym} 1000 2730 0 0 {name=l176 lab=nz}
C {sg13g2_pr/cap_cmim.sym} 1500 2700 0 0 {name=C12 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2670 0 0 {name=l177 lab=vfout}
C {lab_pin.sym} 1500 2730 0 0 {name=l178 lab=nz}
C {sg13g2_pr/cap_cmim.sym} 2000 2700 0 0 {name=C13 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2670 0 0 {name=l179 lab=vfout}
C {lab_pin.sym} 2000 2730 0 0 {name=l180 lab=nz}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=C20 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l181 lab=vfout}
C {lab_pin.sym} 0 3030 0 0 {name=l182 lab=vss}
T {C2, three MIM units against the 20 MHz ripple} 60 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3000 0 0 {name=C21 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2970 0 0 {name=l183 lab=vfout}
C {lab_pin.sym} 500 3030 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 3000 0 0 {name=C22 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2970 0 0 {name=l185 lab=vfout}
C {lab_pin.sym} 1000 3030 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3000 0 0 {name=MN23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 0 {name=l187 lab=l1n}
C {lab_pin.sym} 1520 3030 0 0 {name=l188 lab=t1}
C {lab_pin.sym} 1480 3000 0 0 {name=l189 lab=inp}
C {lab_pin.sym} 1520 3000 0 0 {name=l190 lab=vss}
T {limiter input, 4u for tail headroom at slow_cold} 1560 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MN24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 0 {name=l191 lab=l1p}
C {lab_pin.sym} 2020 3030 0 0 {name=l192 lab=t1}
C {lab_pin.sym} 1980 3000 0 0 {name=l193 lab=inn}
C {lab_pin.sym} 2020 3000 0 0 {name=l194 lab=vss}
T {limiter input} 2060 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MN25 l=4u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l195 lab=t1}
C {lab_pin.sym} 20 3330 0 0 {name=l196 lab=vss}
C {lab_pin.sym} -20 3300 0 0 {name=l197 lab=ib}
C {lab_pin.sym} 20 3300 0 0 {name=l198 lab=vss}
T {12 uA} 60 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 3300 0 0 {name=R6 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 500 3270 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 500 3330 0 0 {name=l200 lab=l1n}
T {load, eight legs: gain near 4} 560 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3300 0 0 {name=R7 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1000 3270 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1000 3330 0 0 {name=l202 lab=l1p}
T {load} 1060 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3300 0 0 {name=MN31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3270 0 0 {name=l203 lab=l2n}
C {lab_pin.sym} 1520 3330 0 0 {name=l204 lab=t2}
C {lab_pin.sym} 1480 3300 0 0 {name=l205 lab=l1p}
C {lab_pin.sym} 1520 3300 0 0 {name=l206 lab=vss}
T {second stage} 1560 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3300 0 0 {name=MN32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 0 {name=l207 lab=l2p}
C {lab_pin.sym} 2020 3330 0 0 {name=l208 lab=t2}
C {lab_pin.sym} 1980 3300 0 0 {name=l209 lab=l1n}
C {lab_pin.sym} 2020 3300 0 0 {name=l210 lab=vss}
T {second stage} 2060 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MN33 l=4u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l211 lab=t2}
C {lab_pin.sym} 20 3630 0 0 {name=l212 lab=vss}
C {lab_pin.sym} -20 3600 0 0 {name=l213 lab=ib}
C {lab_pin.sym} 20 3600 0 0 {name=l214 lab=vss}
T {12 uA} 60 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 3600 0 0 {name=R8 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 500 3570 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 500 3630 0 0 {name=l216 lab=l2n}
T {load} 560 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3600 0 0 {name=R9 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1000 3570 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1000 3630 0 0 {name=l218 lab=l2p}
T {load} 1060 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3600 0 0 {name=MN26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3570 0 0 {name=l219 lab=h1}
C {lab_pin.sym} 1520 3630 0 0 {name=l220 lab=t3}
C {lab_pin.sym} 1480 3600 0 0 {name=l221 lab=l2p}
C {lab_pin.sym} 1520 3600 0 0 {name=l222 lab=vss}
T {output stage} 1560 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3600 0 0 {name=MN27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 0 {name=l223 lab=h2}
C {lab_pin.sym} 2020 3630 0 0 {name=l224 lab=t3}
C {lab_pin.sym} 1980 3600 0 0 {name=l225 lab=l2n}
C {lab_pin.sym} 2020 3600 0 0 {name=l226 lab=vss}
T {output stage} 2060 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MN28 l=4u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l227 lab=t3}
C {lab_pin.sym} 20 3930 0 0 {name=l228 lab=vss}
C {lab_pin.sym} -20 3900 0 0 {name=l229 lab=ib}
C {lab_pin.sym} 20 3900 0 0 {name=l230 lab=vss}
T {I_t = 6 uA} 60 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3900 0 0 {name=MP11 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3870 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 520 3930 0 0 {name=l232 lab=h1}
C {lab_pin.sym} 480 3900 0 0 {name=l233 lab=h1}
C {lab_pin.sym} 520 3900 0 0 {name=l234 lab=vdd}
T {short PMOS diode for speed} 560 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3900 0 0 {name=MP12 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3870 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1020 3930 0 0 {name=l236 lab=h2}
C {lab_pin.sym} 980 3900 0 0 {name=l237 lab=h2}
C {lab_pin.sym} 1020 3900 0 0 {name=l238 lab=vdd}
T {PMOS diode} 1060 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3900 0 0 {name=MP13 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3870 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1520 3930 0 0 {name=l240 lab=ga}
C {lab_pin.sym} 1480 3900 0 0 {name=l241 lab=h1}
C {lab_pin.sym} 1520 3900 0 0 {name=l242 lab=vdd}
T {copy into the gate resistor} 1560 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3900 0 0 {name=MP14 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3870 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 2020 3930 0 0 {name=l244 lab=gb}
C {lab_pin.sym} 1980 3900 0 0 {name=l245 lab=h2}
C {lab_pin.sym} 2020 3900 0 0 {name=l246 lab=vdd}
T {copy into the gate resistor} 2060 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4200 0 0 {name=R10 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=8 m=1}
C {lab_pin.sym} 0 4170 0 0 {name=l247 lab=ga}
C {lab_pin.sym} 0 4230 0 0 {name=l248 lab=k}
T {nine legs, swing I_t R = 0.28 V} 60 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 4200 0 0 {name=R11 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=8 m=1}
C {lab_pin.sym} 500 4170 0 0 {name=l249 lab=gb}
C {lab_pin.sym} 500 4230 0 0 {name=l250 lab=k}
T {gate resistor} 560 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4200 0 0 {name=R12 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1000 4170 0 0 {name=l251 lab=k}
C {lab_pin.sym} 1000 4230 0 0 {name=l252 lab=vss}
T {five legs, k = I_t R near 0.16 V: the on level of the switches} 1060 4260 0 0 0.2 0.2 {}
