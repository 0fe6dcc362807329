v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 -380 0 0 {name=p2 lab=ib_vga1}
C {opin.sym} -300 -360 0 0 {name=p3 lab=ib_vga2}
C {opin.sym} -300 -340 0 0 {name=p4 lab=ib_cga}
C {opin.sym} -300 -320 0 0 {name=p5 lab=ib_pk}
C {opin.sym} -300 -300 0 0 {name=p6 lab=ib_lim}
C {opin.sym} -300 -280 0 0 {name=p7 lab=ib_ask}
C {opin.sym} -300 -260 0 0 {name=p8 lab=ib_cmp}
C {opin.sym} -300 -240 0 0 {name=p9 lab=iptat}
C {iopin.sym} -300 -220 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p11 lab=vss}
T {Every block current is a copy of ibias. iptat is nUT ln 8 / R1 from a cascoded core, so that vdd does not move it} 0 -120 0 0 0.3 0.3 {}
T {While the core is dead, kick is high: MN7 holds ng at vss and MN6 pulls pg low. MN5 releases both once the core runs} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=4u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {ibias diode, five 4/4 fingers} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 420 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
T {one finger in five: 2 uA} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP1 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 780 200 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vdd}
T {reference, two 4/4 units at 2 uA} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP2 l=4u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l14 lab=ib_vga1}
C {lab_pin.sym} 1180 200 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 1220 200 0 0 {name=l16 lab=vdd}
T {five units: 5 uA} 1140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MP3 l=4u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 230 0 0 {name=l18 lab=ib_vga2}
C {lab_pin.sym} 1580 200 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 1620 200 0 0 {name=l20 lab=vdd}
T {five units: 5 uA} 1540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP4 l=4u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 230 0 0 {name=l22 lab=ib_cga}
C {lab_pin.sym} 1980 200 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 2020 200 0 0 {name=l24 lab=vdd}
T {five units: 5 uA} 1940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MP5 l=4u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2420 230 0 0 {name=l26 lab=ib_pk}
C {lab_pin.sym} 2380 200 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 2420 200 0 0 {name=l28 lab=vdd}
T {five units: 5 uA} 2340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MP6 l=4u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2820 230 0 0 {name=l30 lab=ib_lim}
C {lab_pin.sym} 2780 200 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 2820 200 0 0 {name=l32 lab=vdd}
T {five units: 5 uA} 2740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP7 l=4u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 530 0 0 {name=l34 lab=ib_ask}
C {lab_pin.sym} -20 500 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
T {five units: 5 uA} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MP8 l=4u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 420 530 0 0 {name=l38 lab=ib_cmp}
C {lab_pin.sym} 380 500 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 420 500 0 0 {name=l40 lab=vdd}
T {five units: 5 uA} 340 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNPC l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l41 lab=vpc}
C {lab_pin.sym} 820 530 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 780 500 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 820 500 0 0 {name=l44 lab=vss}
T {2 uA into the PMOS cascode bias} 740 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 530 0 0 {name=l46 lab=vpc}
C {lab_pin.sym} 1180 500 0 0 {name=l47 lab=vpc}
C {lab_pin.sym} 1220 500 0 0 {name=l48 lab=vdd}
T {vpc: leaves MP9 to MP11 about 0.2 V} 1140 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MP13 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 530 0 0 {name=l50 lab=vnc}
C {lab_pin.sym} 1580 500 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 1620 500 0 0 {name=l52 lab=vdd}
T {1 uA into the NMOS cascode bias} 1540 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MNC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l53 lab=vnc}
C {lab_pin.sym} 2020 530 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1980 500 0 0 {name=l55 lab=vnc}
C {lab_pin.sym} 2020 500 0 0 {name=l56 lab=vss}
T {vnc: MN4 sees about the VDS of MN3} 1940 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MP9 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2420 530 0 0 {name=l58 lab=p9}
C {lab_pin.sym} 2380 500 0 0 {name=l59 lab=pg}
C {lab_pin.sym} 2420 500 0 0 {name=l60 lab=vdd}
T {core mirror} 2340 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=MP9C l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=l61 lab=p9}
C {lab_pin.sym} 2820 530 0 0 {name=l62 lab=ng}
C {lab_pin.sym} 2780 500 0 0 {name=l63 lab=vpc}
C {lab_pin.sym} 2820 500 0 0 {name=l64 lab=vdd}
T {cascode} 2740 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP10 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l66 lab=p10}
C {lab_pin.sym} -20 800 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vdd}
T {core mirror, diode through its cascode} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP10C l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l69 lab=p10}
C {lab_pin.sym} 420 830 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 380 800 0 0 {name=l71 lab=vpc}
C {lab_pin.sym} 420 800 0 0 {name=l72 lab=vdd}
T {cascode} 340 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP11 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 820 830 0 0 {name=l74 lab=p11}
C {lab_pin.sym} 780 800 0 0 {name=l75 lab=pg}
C {lab_pin.sym} 820 800 0 0 {name=l76 lab=vdd}
T {iptat copy} 740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MP11C l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l77 lab=p11}
C {lab_pin.sym} 1220 830 0 0 {name=l78 lab=iptat}
C {lab_pin.sym} 1180 800 0 0 {name=l79 lab=vpc}
C {lab_pin.sym} 1220 800 0 0 {name=l80 lab=vdd}
T {cascode} 1140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MN3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l81 lab=ng}
C {lab_pin.sym} 1620 830 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l83 lab=ng}
C {lab_pin.sym} 1620 800 0 0 {name=l84 lab=vss}
T {W/L 10: 0.1 uA per square, as LimGm's control pair} 1540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MN4 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l85 lab=n4}
C {lab_pin.sym} 2020 830 0 0 {name=l86 lab=nr}
C {lab_pin.sym} 1980 800 0 0 {name=l87 lab=ng}
C {lab_pin.sym} 2020 800 0 0 {name=l88 lab=vss}
T {8 times MN3: dVGS = nUT ln 8} 1940 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MN4C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l89 lab=pg}
C {lab_pin.sym} 2420 830 0 0 {name=l90 lab=n4}
C {lab_pin.sym} 2380 800 0 0 {name=l91 lab=vnc}
C {lab_pin.sym} 2420 800 0 0 {name=l92 lab=vss}
T {cascode} 2340 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 800 0 0 {name=R1A w=0.5e-6 l=65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 770 0 0 {name=l93 lab=nr}
C {lab_pin.sym} 2800 830 0 0 {name=l94 lab=nr1}
T {R1, two 65 um segments as LimGm's clamp string: I = nUT ln 8 / R1} 2740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R1B w=0.5e-6 l=65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l95 lab=nr1}
C {lab_pin.sym} 0 1130 0 0 {name=l96 lab=vss}
T {as R1A} -60 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MP12 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 420 1130 0 0 {name=l98 lab=kick}
C {lab_pin.sym} 380 1100 0 0 {name=l99 lab=pb}
C {lab_pin.sym} 420 1100 0 0 {name=l100 lab=vdd}
T {weak pull-up, 1/16 of MP1} 340 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MN5 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l101 lab=kick}
C {lab_pin.sym} 820 1130 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 780 1100 0 0 {name=l103 lab=ng}
C {lab_pin.sym} 820 1100 0 0 {name=l104 lab=vss}
T {as MN3: wins once the core runs} 740 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MN6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l105 lab=pg}
C {lab_pin.sym} 1220 1130 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1180 1100 0 0 {name=l107 lab=kick}
C {lab_pin.sym} 1220 1100 0 0 {name=l108 lab=vss}
T {start-up pull-down} 1140 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MN7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l109 lab=ng}
C {lab_pin.sym} 1620 1130 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l111 lab=kick}
C {lab_pin.sym} 1620 1100 0 0 {name=l112 lab=vss}
T {holds ng at vss while the core is dead, so leakage cannot start it} 1540 1145 0 0 0.2 0.2 {}
