v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -60 0 0 {name=p3 lab=data}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=ib}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode, 5 uA} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {tail 5 uA} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {weak inversion: hysteresis set by ln of the ratio} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {weak inversion: hysteresis set by ln of the ratio} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=x}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {diode load, 2.5 uA} 1660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=y}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=y}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {diode load, 2.5 uA} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP3 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=y}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=x}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {1.5 times the diodes: 15 mV hysteresis} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP4 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=x}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=y}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
T {1.5 times the diodes: 15 mV hysteresis} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=x}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=z}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
T {copy of MP1} 860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=w}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {copy of MP2} 1260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=w}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=w}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
T {L=1u: mirror accuracy} 1660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=z}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=w}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vss}
T {z swings to the rails} 2060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=z}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=zb}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {long L: little crowbar current} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=zb}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=z}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
T {long L: little crowbar current} 460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=zb}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=data}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vdd}
T {drives sg13g2_inv_1} 860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=data}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=zb}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
T {drives sg13g2_inv_1} 1260 660 0 0 0.2 0.2 {}
