v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cga: open-loop gain held by a replica loop after Palmisano and Salerno, A replica biasing for constant-gain CMOS open-loop amplifiers} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vb}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=ib}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=loopo}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=loopi}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W=16u: gm/Id near 15 for linearity} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {matches M1} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=1e-6 l=30.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=outn}
T {8 kohm: 38 MHz into 0.65 pF} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=1e-6 l=30.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=outp}
T {matches R1} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=nt}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
T {8 x replica tail} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=or1}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=rl}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=rtail}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {replica: one finger of M1} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=or2}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=vb}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=rtail}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
T {matches M4} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R3 w=1e-6 l=249e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 200 230 0 0 {name=l26 lab=or1}
T {8 x R1} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R4 w=1e-6 l=249e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 400 230 0 0 {name=l28 lab=or2}
T {matches R3} 440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=rtail}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=nt}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
T {one finger of M3} 640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=nt}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=nt}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {tail mirror input} 840 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l37 lab=np}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=loopi}
C {lab_pin.sym} 1020 230 0 0 {name=l39 lab=ns}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=vss}
T {loop control device} 1040 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M25 l=1u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=ns}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
T {cap 14 + 3 uA, 1.5 x the 11 uA worst need} 40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l46 lab=np}
C {lab_pin.sym} 220 430 0 0 {name=l47 lab=np}
C {lab_pin.sym} 220 400 0 0 {name=l48 lab=vdd}
T {control current mirror} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M24 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l50 lab=np}
C {lab_pin.sym} 420 430 0 0 {name=l51 lab=nt}
C {lab_pin.sym} 420 400 0 0 {name=l52 lab=vdd}
T {matches M23} 440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M9 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=ib}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=vss}
T {ib input diode} 640 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M10 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=pb}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vss}
T {4 uA} 840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M11 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 1020 430 0 0 {name=l63 lab=pb}
C {lab_pin.sym} 1020 400 0 0 {name=l64 lab=vdd}
T {bias stack mirror} 1040 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=rh}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
T {4 uA down the whole string} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R7 w=1e-6 l=14.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l69 lab=rh}
C {lab_pin.sym} 200 630 0 0 {name=l70 lab=r1}
T {four units against 0.91 in R5: gain 4.4} 240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R8 w=1e-6 l=14.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l71 lab=r1}
C {lab_pin.sym} 400 630 0 0 {name=l72 lab=r2}
T {same unit} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R9 w=1e-6 l=14.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l73 lab=r2}
C {lab_pin.sym} 600 630 0 0 {name=l74 lab=r3}
T {same unit} 640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R10 w=1e-6 l=14.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l75 lab=r3}
C {lab_pin.sym} 800 630 0 0 {name=l76 lab=rl}
T {same unit} 840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R5 w=1e-6 l=13.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l79 lab=rl}
C {lab_pin.sym} 0 830 0 0 {name=l80 lab=vb}
T {test step: 0.91 unit, gain 4.4 sets 12 dB at 10 MHz} 40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l81 lab=vb}
C {lab_pin.sym} 180 800 0 0 {name=l82 lab=vb}
C {lab_pin.sym} 220 830 0 0 {name=l83 lab=vt}
C {lab_pin.sym} 220 800 0 0 {name=l84 lab=vss}
T {M1 replica at M1 density} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 800 0 0 {name=R6 w=0.5e-6 l=10.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l85 lab=vt}
C {lab_pin.sym} 400 830 0 0 {name=l86 lab=vss}
T {0.2 V: tail headroom} 440 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l87 lab=da1}
C {lab_pin.sym} 580 800 0 0 {name=l88 lab=ib}
C {lab_pin.sym} 620 830 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l90 lab=vss}
T {1 uA a side} 640 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l91 lab=db1}
C {lab_pin.sym} 780 800 0 0 {name=l92 lab=ib}
C {lab_pin.sym} 820 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l94 lab=vss}
T {1 uA a side} 840 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M29 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l200 lab=da2}
C {lab_pin.sym} 580 1400 0 0 {name=l201 lab=ib}
C {lab_pin.sym} 620 1430 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l203 lab=vss}
T {matches M15} 640 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M30 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l204 lab=db2}
C {lab_pin.sym} 780 1400 0 0 {name=l205 lab=ib}
C {lab_pin.sym} 820 1430 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l207 lab=vss}
T {matches M16} 840 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 1400 0 0 {name=R12 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1370 0 0 {name=l208 lab=da1}
C {lab_pin.sym} 1000 1430 0 0 {name=l209 lab=da2}
T {degeneration: the 80 mV comparison stays linear at slow_hot} 1040 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1400 0 0 {name=R13 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l210 lab=db1}
C {lab_pin.sym} 1200 1430 0 0 {name=l211 lab=db2}
T {matches R12} 1240 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l95 lab=dl}
C {lab_pin.sym} 980 800 0 0 {name=l96 lab=or2}
C {lab_pin.sym} 1020 830 0 0 {name=l97 lab=da1}
C {lab_pin.sym} 1020 800 0 0 {name=l98 lab=vss}
T {replica output pair} 1040 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M18 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l99 lab=dout}
C {lab_pin.sym} -20 1000 0 0 {name=l100 lab=or1}
C {lab_pin.sym} 20 1030 0 0 {name=l101 lab=da2}
C {lab_pin.sym} 20 1000 0 0 {name=l102 lab=vss}
T {matches M17} 40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M19 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l103 lab=dl}
C {lab_pin.sym} 180 1000 0 0 {name=l104 lab=rl}
C {lab_pin.sym} 220 1030 0 0 {name=l105 lab=db1}
C {lab_pin.sym} 220 1000 0 0 {name=l106 lab=vss}
T {reference pair} 240 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l107 lab=dout}
C {lab_pin.sym} 380 1000 0 0 {name=l108 lab=rh}
C {lab_pin.sym} 420 1030 0 0 {name=l109 lab=db2}
C {lab_pin.sym} 420 1000 0 0 {name=l110 lab=vss}
T {matches M19} 440 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M21 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l112 lab=dl}
C {lab_pin.sym} 620 1030 0 0 {name=l113 lab=dl}
C {lab_pin.sym} 620 1000 0 0 {name=l114 lab=vdd}
T {wide: low Vsg keeps M17 saturated} 640 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M22 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l116 lab=dl}
C {lab_pin.sym} 820 1030 0 0 {name=l117 lab=dout}
C {lab_pin.sym} 820 1000 0 0 {name=l118 lab=vdd}
T {matches M21} 840 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M26 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l120 lab=dout}
C {lab_pin.sym} 1020 1030 0 0 {name=l121 lab=loopo}
C {lab_pin.sym} 1020 1000 0 0 {name=l122 lab=vdd}
T {same density as M21: no systematic offset} 1040 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M27 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l123 lab=loopo}
C {lab_pin.sym} -20 1200 0 0 {name=l124 lab=ib}
C {lab_pin.sym} 20 1230 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l126 lab=vss}
T {2 uA load} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M28 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l127 lab=np}
C {lab_pin.sym} 180 1200 0 0 {name=l128 lab=ib}
C {lab_pin.sym} 220 1230 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l130 lab=vss}
T {3 uA trickle: loop starts from power-up} 240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C1 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l131 lab=dout}
C {lab_pin.sym} 400 1230 0 0 {name=l132 lab=loopo}
T {Miller: sets the replica loop start-up near 2 us} 440 1245 0 0 0.2 0.2 {}
