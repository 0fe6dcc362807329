v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MN6 pulls pg low while ng sits at vss, and MN5 releases it once the core runs} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 -80 0 0 {name=p2 lab=ib_vga1}
C {opin.sym} -300 -60 0 0 {name=p3 lab=ib_vga2}
C {opin.sym} -300 -40 0 0 {name=p4 lab=ib_cga}
C {opin.sym} -300 -20 0 0 {name=p5 lab=ib_pk}
C {opin.sym} -300 0 0 0 {name=p6 lab=ib_lim}
C {opin.sym} -300 20 0 0 {name=p7 lab=ib_ask}
C {opin.sym} -300 40 0 0 {name=p8 lab=ib_cmp}
C {opin.sym} -300 60 0 0 {name=p9 lab=iptat}
C {iopin.sym} -300 80 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {L=4u: mirror accuracy} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {one finger in five: 2.2 uA} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {reference at 2.2 uA} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=ib_vga1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {twice MP1: 5 uA} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=ib_vga2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {twice MP1: 5 uA} 1660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP4 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=ib_cga}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {twice MP1: 5 uA} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP5 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=ib_pk}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {twice MP1: 5 uA} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP6 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=ib_lim}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
T {twice MP1: 5 uA} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP7 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=ib_ask}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
T {twice MP1: 5 uA} 860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP8 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=ib_cmp}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {twice MP1: 5 uA} 1260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MP9 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=ng}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vdd}
T {L=4u: PTAT mirror} 1660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP10 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vdd}
T {L=4u: PTAT mirror} 2060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP11 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=iptat}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {iptat copy} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=ng}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
T {W/L=10: weak inversion at 1 uA} 460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN4 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=ng}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=nr}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
T {8 times MN3: dVGS = nUT ln 8} 860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R1 w=0.5e-6 l=143e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l61 lab=nr}
C {lab_pin.sym} 1200 630 0 0 {name=l62 lab=vss}
T {rppd: low TC, I = nUT ln 8 / R} 1260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP12 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=pb}
C {lab_pin.sym} 1620 630 0 0 {name=l65 lab=kick}
C {lab_pin.sym} 1620 600 0 0 {name=l66 lab=vdd}
T {weak pull-up: 0.3 uA} 1660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN5 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l67 lab=kick}
C {lab_pin.sym} 1980 600 0 0 {name=l68 lab=ng}
C {lab_pin.sym} 2020 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l70 lab=vss}
T {as MN3: wins once the core runs} 2060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l71 lab=pg}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=kick}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l74 lab=vss}
T {start-up pull-down} 60 960 0 0 0.2 0.2 {}
