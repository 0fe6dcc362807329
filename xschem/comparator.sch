v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Hysteresis comparator: Ih steered across Rd sets the hysteresis} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -60 0 0 {name=p3 lab=data}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=ib}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode, ten 4u/4u fingers of 0.5 uA} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN2 l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {tail, 5 uA} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN3 l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=s2}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {tail, 5 uA} 1060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN4 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 1520 30 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {input pair, 8u/1u} 1560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN5 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 2020 30 0 0 {name=l18 lab=s2}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {input pair} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=0.5e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=s2}
T {Rd, five 0.5u/4.2u legs: hysteresis n Rd Ih near 15 mV} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l23 lab=hy}
C {lab_pin.sym} 520 330 0 0 {name=l24 lab=s1}
C {lab_pin.sym} 480 300 0 0 {name=l25 lab=data}
C {lab_pin.sym} 520 300 0 0 {name=l26 lab=vss}
T {steers Ih to the side that is ahead} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l27 lab=hy}
C {lab_pin.sym} 1020 330 0 0 {name=l28 lab=s2}
C {lab_pin.sym} 980 300 0 0 {name=l29 lab=zb}
C {lab_pin.sym} 1020 300 0 0 {name=l30 lab=vss}
T {steers Ih} 1060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN8 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l31 lab=hy}
C {lab_pin.sym} 1520 330 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l33 lab=ib}
C {lab_pin.sym} 1520 300 0 0 {name=l34 lab=vss}
T {Ih = 1 uA, two bias fingers} 1560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2020 330 0 0 {name=l36 lab=x1}
C {lab_pin.sym} 1980 300 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 2020 300 0 0 {name=l38 lab=vdd}
T {wide PMOS diode: MN4 keeps its drain above its source at slow_hot} 2060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l40 lab=x2}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 20 600 0 0 {name=l42 lab=vdd}
T {PMOS diode} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MP3 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 520 630 0 0 {name=l44 lab=y}
C {lab_pin.sym} 480 600 0 0 {name=l45 lab=x2}
C {lab_pin.sym} 520 600 0 0 {name=l46 lab=vdd}
T {copy of MN5} 560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MN11 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l47 lab=y}
C {lab_pin.sym} 1020 630 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l49 lab=y}
C {lab_pin.sym} 1020 600 0 0 {name=l50 lab=vss}
T {NMOS diode} 1060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN12 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l51 lab=o1}
C {lab_pin.sym} 1520 630 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l53 lab=y}
C {lab_pin.sym} 1520 600 0 0 {name=l54 lab=vss}
T {copy of MN5 at o1} 1560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MP5 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 630 0 0 {name=l56 lab=o1}
C {lab_pin.sym} 1980 600 0 0 {name=l57 lab=x1}
C {lab_pin.sym} 2020 600 0 0 {name=l58 lab=vdd}
T {copy of MN4 at o1} 2060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN13 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l59 lab=o2}
C {lab_pin.sym} 20 930 0 0 {name=l60 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 20 900 0 0 {name=l62 lab=vss}
T {same as MN11 at the same current, so o1 trips at the level of y} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MP8 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 520 930 0 0 {name=l64 lab=o2}
C {lab_pin.sym} 480 900 0 0 {name=l65 lab=x2}
C {lab_pin.sym} 520 900 0 0 {name=l66 lab=vdd}
T {load, copy of MN5} 560 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 930 0 0 {name=l68 lab=data}
C {lab_pin.sym} 980 900 0 0 {name=l69 lab=o2}
C {lab_pin.sym} 1020 900 0 0 {name=l70 lab=vdd}
T {output inverter} 1060 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l71 lab=data}
C {lab_pin.sym} 1520 930 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1480 900 0 0 {name=l73 lab=o2}
C {lab_pin.sym} 1520 900 0 0 {name=l74 lab=vss}
T {output inverter} 1560 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2020 930 0 0 {name=l76 lab=zb}
C {lab_pin.sym} 1980 900 0 0 {name=l77 lab=data}
C {lab_pin.sym} 2020 900 0 0 {name=l78 lab=vdd}
T {complement for MN7} 2060 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l79 lab=zb}
C {lab_pin.sym} 20 1230 0 0 {name=l80 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l81 lab=data}
C {lab_pin.sym} 20 1200 0 0 {name=l82 lab=vss}
T {complement for MN7} 60 1260 0 0 0.2 0.2 {}
