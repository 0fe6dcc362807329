v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -340 0 0 {name=p1 lab=vpk}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=vset}
C {iopin.sym} -200 -300 0 0 {name=p3 lab=vst}
C {opin.sym} -200 -280 0 0 {name=p4 lab=vref}
C {ipin.sym} -200 -260 0 0 {name=p5 lab=trim0}
C {ipin.sym} -200 -240 0 0 {name=p6 lab=trim1}
C {ipin.sym} -200 -220 0 0 {name=p7 lab=trim2}
C {ipin.sym} -200 -200 0 0 {name=p8 lab=iptat}
C {ipin.sym} -200 -180 0 0 {name=p9 lab=ib}
C {opin.sym} -200 -160 0 0 {name=p10 lab=ictl1a}
C {opin.sym} -200 -140 0 0 {name=p11 lab=ictl1b}
C {opin.sym} -200 -120 0 0 {name=p12 lab=ictl2a}
C {opin.sym} -200 -100 0 0 {name=p13 lab=ictl2b}
C {iopin.sym} -200 -80 0 0 {name=p14 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
T {5 uA bias diode} -60 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=iptat}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=iptat}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=vss}
T {PTAT diode, 1 uA} 240 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MPS l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=pp}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=iptat}
C {lab_pin.sym} 620 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=vss}
T {1 uA to PMOS side} 540 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MPP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l13 lab=pp}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=pp}
C {lab_pin.sym} 920 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=vdd}
T {PTAT PMOS diode} 840 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MTE1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l17 lab=e1}
C {lab_pin.sym} 1180 100 0 0 {name=l18 lab=iptat}
C {lab_pin.sym} 1220 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l20 lab=vss}
T {1 uA tail} 1140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MTE2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=e2}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=iptat}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vss}
T {1 uA tail} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MEA l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l25 lab=ya}
C {lab_pin.sym} 1780 100 0 0 {name=l26 lab=vpk}
C {lab_pin.sym} 1820 130 0 0 {name=l27 lab=e1}
C {lab_pin.sym} 1820 100 0 0 {name=l28 lab=vss}
T {W=16u: weak inversion} 1740 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MEB l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l29 lab=yb}
C {lab_pin.sym} 2080 100 0 0 {name=l30 lab=vset}
C {lab_pin.sym} 2120 130 0 0 {name=l31 lab=e2}
C {lab_pin.sym} 2120 100 0 0 {name=l32 lab=vss}
T {W=16u: weak inversion} 2040 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RE w=0.5e-6 l=165u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 0 {name=l33 lab=e1}
C {lab_pin.sym} 0 390 0 0 {name=l34 lab=e2}
T {sets the gain near vset} -60 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=MYD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l35 lab=ya}
C {lab_pin.sym} 280 360 0 0 {name=l36 lab=ya}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 320 360 0 0 {name=l38 lab=vdd}
T {rectifies i + trim} 240 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=MYM l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l39 lab=z}
C {lab_pin.sym} 580 360 0 0 {name=l40 lab=ya}
C {lab_pin.sym} 620 330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 360 0 0 {name=l42 lab=vdd}
T {excess to z} 540 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=MRS l=25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 390 0 0 {name=l51 lab=vst}
C {lab_pin.sym} 1480 360 0 0 {name=l52 lab=pp}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1520 360 0 0 {name=l54 lab=vdd}
T {I_rel into vst sets release} 1440 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=MZD l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l55 lab=z}
C {lab_pin.sym} 1780 360 0 0 {name=l56 lab=z}
C {lab_pin.sym} 1820 390 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1820 360 0 0 {name=l58 lab=vss}
T {rectified i} 1740 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MZO l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l59 lab=vst}
C {lab_pin.sym} 2080 360 0 0 {name=l60 lab=z}
C {lab_pin.sym} 2120 390 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2120 360 0 0 {name=l62 lab=vss}
T {attack sink} 2040 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MTB l=2u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l63 lab=ya}
C {lab_pin.sym} -20 620 0 0 {name=l64 lab=pp}
C {lab_pin.sym} 20 590 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 620 0 0 {name=l66 lab=vdd}
T {trim offset at code 100} -60 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 620 0 0 {name=MU00 l=10u w=0.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 590 0 0 {name=l67 lab=u0}
C {lab_pin.sym} 280 620 0 0 {name=l68 lab=iptat}
C {lab_pin.sym} 320 650 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 320 620 0 0 {name=l70 lab=vss}
T {trim unit 80 nA} 240 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=MW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 590 0 0 {name=l71 lab=ya}
C {lab_pin.sym} 580 620 0 0 {name=l72 lab=trim0}
C {lab_pin.sym} 620 650 0 0 {name=l73 lab=u0}
C {lab_pin.sym} 620 620 0 0 {name=l74 lab=vss}
T {switch} 540 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=MU10 l=10u w=0.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 590 0 0 {name=l75 lab=u1}
C {lab_pin.sym} 880 620 0 0 {name=l76 lab=iptat}
C {lab_pin.sym} 920 650 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 920 620 0 0 {name=l78 lab=vss}
T {trim unit 80 nA} 840 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 620 0 0 {name=MU11 l=10u w=0.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 590 0 0 {name=l79 lab=u1}
C {lab_pin.sym} 1180 620 0 0 {name=l80 lab=iptat}
C {lab_pin.sym} 1220 650 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1220 620 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 620 0 0 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 590 0 0 {name=l83 lab=ya}
C {lab_pin.sym} 1480 620 0 0 {name=l84 lab=trim1}
C {lab_pin.sym} 1520 650 0 0 {name=l85 lab=u1}
C {lab_pin.sym} 1520 620 0 0 {name=l86 lab=vss}
T {switch} 1440 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 620 0 0 {name=MU20 l=10u w=0.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 590 0 0 {name=l87 lab=u2}
C {lab_pin.sym} 1780 620 0 0 {name=l88 lab=iptat}
C {lab_pin.sym} 1820 650 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1820 620 0 0 {name=l90 lab=vss}
T {trim unit 80 nA} 1740 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 620 0 0 {name=MU21 l=10u w=0.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 590 0 0 {name=l91 lab=u2}
C {lab_pin.sym} 2080 620 0 0 {name=l92 lab=iptat}
C {lab_pin.sym} 2120 650 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2120 620 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MU22 l=10u w=0.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l95 lab=u2}
C {lab_pin.sym} -20 880 0 0 {name=l96 lab=iptat}
C {lab_pin.sym} 20 910 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MU23 l=10u w=0.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l99 lab=u2}
C {lab_pin.sym} 280 880 0 0 {name=l100 lab=iptat}
C {lab_pin.sym} 320 910 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 320 880 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l103 lab=ya}
C {lab_pin.sym} 580 880 0 0 {name=l104 lab=trim2}
C {lab_pin.sym} 620 910 0 0 {name=l105 lab=u2}
C {lab_pin.sym} 620 880 0 0 {name=l106 lab=vss}
T {switch} 540 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=MSS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 910 0 0 {name=l107 lab=vtop}
C {lab_pin.sym} 880 880 0 0 {name=l108 lab=pp}
C {lab_pin.sym} 920 850 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 920 880 0 0 {name=l110 lab=vdd}
T {1 uA PTAT into string} 840 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 880 0 0 {name=RH1 w=0.5e-6 l=37.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 850 0 0 {name=l111 lab=vtop}
C {lab_pin.sym} 1200 910 0 0 {name=l112 lab=vmid}
T {V_half: x reaches x_max} 1140 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 880 0 0 {name=RH2 w=0.5e-6 l=43u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 850 0 0 {name=l113 lab=vmid}
C {lab_pin.sym} 1500 910 0 0 {name=l114 lab=vbot}
T {longer: bottom comparator offset} 1440 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 880 0 0 {name=RH0 w=0.5e-6 l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 850 0 0 {name=l115 lab=vbot}
C {lab_pin.sym} 1800 910 0 0 {name=l116 lab=sd}
T {lifts vbot} 1740 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MSD l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 850 0 0 {name=l117 lab=sd}
C {lab_pin.sym} 2080 880 0 0 {name=l118 lab=sd}
C {lab_pin.sym} 2120 910 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2120 880 0 0 {name=l120 lab=vss}
T {string foot} 2040 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MFT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l121 lab=ft}
C {lab_pin.sym} -20 1140 0 0 {name=l122 lab=ib}
C {lab_pin.sym} 20 1170 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1140 0 0 {name=l124 lab=vss}
T {2.5 uA: drives the store} -60 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1140 0 0 {name=MFA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1110 0 0 {name=l125 lab=fa}
C {lab_pin.sym} 280 1140 0 0 {name=l126 lab=vtop}
C {lab_pin.sym} 320 1170 0 0 {name=l127 lab=ft}
C {lab_pin.sym} 320 1140 0 0 {name=l128 lab=vss}
T {buffer pair} 240 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1140 0 0 {name=MFB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1110 0 0 {name=l129 lab=vref}
C {lab_pin.sym} 580 1140 0 0 {name=l130 lab=vref}
C {lab_pin.sym} 620 1170 0 0 {name=l131 lab=ft}
C {lab_pin.sym} 620 1140 0 0 {name=l132 lab=vss}
T {buffer pair} 540 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1140 0 0 {name=MFL l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l133 lab=fa}
C {lab_pin.sym} 880 1140 0 0 {name=l134 lab=fa}
C {lab_pin.sym} 920 1110 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 920 1140 0 0 {name=l136 lab=vdd}
T {mirror load} 840 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1140 0 0 {name=MFM l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l137 lab=vref}
C {lab_pin.sym} 1180 1140 0 0 {name=l138 lab=fa}
C {lab_pin.sym} 1220 1110 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1220 1140 0 0 {name=l140 lab=vdd}
T {mirror load} 1140 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1140 0 0 {name=MCT0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1110 0 0 {name=l141 lab=ct}
C {lab_pin.sym} 1480 1140 0 0 {name=l142 lab=ib}
C {lab_pin.sym} 1520 1170 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 1140 0 0 {name=l144 lab=vss}
T {clamp tail unit} 1440 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1140 0 0 {name=MCB0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1110 0 0 {name=l145 lab=cb}
C {lab_pin.sym} 1780 1140 0 0 {name=l146 lab=ib}
C {lab_pin.sym} 1820 1170 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1820 1140 0 0 {name=l148 lab=vss}
T {clamp tail unit} 1740 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1140 0 0 {name=MCT1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1110 0 0 {name=l149 lab=ct}
C {lab_pin.sym} 2080 1140 0 0 {name=l150 lab=ib}
C {lab_pin.sym} 2120 1170 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2120 1140 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MCB1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l153 lab=cb}
C {lab_pin.sym} -20 1400 0 0 {name=l154 lab=ib}
C {lab_pin.sym} 20 1430 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MTA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l157 lab=ta}
C {lab_pin.sym} 280 1400 0 0 {name=l158 lab=vst}
C {lab_pin.sym} 320 1430 0 0 {name=l159 lab=ct}
C {lab_pin.sym} 320 1400 0 0 {name=l160 lab=vss}
T {top clamp pair} 240 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MTR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 580 1400 0 0 {name=l162 lab=vref}
C {lab_pin.sym} 620 1430 0 0 {name=l163 lab=ct}
C {lab_pin.sym} 620 1400 0 0 {name=l164 lab=vss}
T {top clamp pair} 540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MTD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=l165 lab=ta}
C {lab_pin.sym} 880 1400 0 0 {name=l166 lab=ta}
C {lab_pin.sym} 920 1370 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 920 1400 0 0 {name=l168 lab=vdd}
T {copy} 840 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MTM l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l169 lab=w}
C {lab_pin.sym} 1180 1400 0 0 {name=l170 lab=ta}
C {lab_pin.sym} 1220 1370 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1220 1400 0 0 {name=l172 lab=vdd}
T {copy} 1140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MTH l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l173 lab=w}
C {lab_pin.sym} 1480 1400 0 0 {name=l174 lab=ib}
C {lab_pin.sym} 1520 1430 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l176 lab=vss}
T {threshold: half the tail} 1440 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MWD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l177 lab=w}
C {lab_pin.sym} 1780 1400 0 0 {name=l178 lab=w}
C {lab_pin.sym} 1820 1430 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l180 lab=vss}
T {excess only} 1740 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=MCLT l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l181 lab=vst}
C {lab_pin.sym} 2080 1400 0 0 {name=l182 lab=w}
C {lab_pin.sym} 2120 1430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2120 1400 0 0 {name=l184 lab=vss}
T {1/40: leaks little below the top} 2040 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MBA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l185 lab=ba}
C {lab_pin.sym} -20 1660 0 0 {name=l186 lab=vst}
C {lab_pin.sym} 20 1690 0 0 {name=l187 lab=cb}
C {lab_pin.sym} 20 1660 0 0 {name=l188 lab=vss}
T {bottom clamp pair} -60 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1660 0 0 {name=MBR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1630 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 280 1660 0 0 {name=l190 lab=vbot}
C {lab_pin.sym} 320 1690 0 0 {name=l191 lab=cb}
C {lab_pin.sym} 320 1660 0 0 {name=l192 lab=vss}
T {bottom clamp pair} 240 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1660 0 0 {name=MBD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1690 0 0 {name=l193 lab=ba}
C {lab_pin.sym} 580 1660 0 0 {name=l194 lab=ba}
C {lab_pin.sym} 620 1630 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 620 1660 0 0 {name=l196 lab=vdd}
T {copy} 540 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1660 0 0 {name=MBM l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1690 0 0 {name=l197 lab=u}
C {lab_pin.sym} 880 1660 0 0 {name=l198 lab=ba}
C {lab_pin.sym} 920 1630 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 920 1660 0 0 {name=l200 lab=vdd}
T {copy} 840 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1660 0 0 {name=MBH l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l201 lab=u}
C {lab_pin.sym} 1180 1660 0 0 {name=l202 lab=ib}
C {lab_pin.sym} 1220 1690 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1220 1660 0 0 {name=l204 lab=vss}
T {threshold: half the tail} 1140 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1660 0 0 {name=MUD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1690 0 0 {name=l205 lab=u}
C {lab_pin.sym} 1480 1660 0 0 {name=l206 lab=u}
C {lab_pin.sym} 1520 1630 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1520 1660 0 0 {name=l208 lab=vdd}
T {deficit only} 1440 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1660 0 0 {name=MCLB l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1690 0 0 {name=l209 lab=vst}
C {lab_pin.sym} 1780 1660 0 0 {name=l210 lab=u}
C {lab_pin.sym} 1820 1630 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1820 1660 0 0 {name=l212 lab=vdd}
T {x4: beats I_att} 1740 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1660 0 0 {name=MGT l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 0 {name=l213 lab=tg}
C {lab_pin.sym} 2080 1660 0 0 {name=l214 lab=ib}
C {lab_pin.sym} 2120 1690 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2120 1660 0 0 {name=l216 lab=vss}
T {2 I0 = 10 uA} 2040 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MGA l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l217 lab=ga}
C {lab_pin.sym} -20 1920 0 0 {name=l218 lab=vst}
C {lab_pin.sym} 20 1950 0 0 {name=l219 lab=tg}
C {lab_pin.sym} 20 1920 0 0 {name=l220 lab=vss}
T {weak inversion: tanh law} -60 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1920 0 0 {name=MGB l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1890 0 0 {name=l221 lab=gb}
C {lab_pin.sym} 280 1920 0 0 {name=l222 lab=vmid}
C {lab_pin.sym} 320 1950 0 0 {name=l223 lab=tg}
C {lab_pin.sym} 320 1920 0 0 {name=l224 lab=vss}
T {weak inversion: tanh law} 240 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1920 0 0 {name=MGAD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1950 0 0 {name=l225 lab=ga}
C {lab_pin.sym} 580 1920 0 0 {name=l226 lab=ga}
C {lab_pin.sym} 620 1890 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 620 1920 0 0 {name=l228 lab=vdd}
T {I0(1+x)} 540 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1920 0 0 {name=MGA1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1950 0 0 {name=l229 lab=ictl1a}
C {lab_pin.sym} 880 1920 0 0 {name=l230 lab=ga}
C {lab_pin.sym} 920 1890 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 920 1920 0 0 {name=l232 lab=vdd}
T {to VGA1} 840 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1920 0 0 {name=MGA2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 0 {name=l233 lab=ictl2a}
C {lab_pin.sym} 1180 1920 0 0 {name=l234 lab=ga}
C {lab_pin.sym} 1220 1890 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1220 1920 0 0 {name=l236 lab=vdd}
T {to VGA2} 1140 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1920 0 0 {name=MGBD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1950 0 0 {name=l237 lab=gb}
C {lab_pin.sym} 1480 1920 0 0 {name=l238 lab=gb}
C {lab_pin.sym} 1520 1890 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1520 1920 0 0 {name=l240 lab=vdd}
T {I0(1-x)} 1440 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1920 0 0 {name=MGB1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1950 0 0 {name=l241 lab=ictl1b}
C {lab_pin.sym} 1780 1920 0 0 {name=l242 lab=gb}
C {lab_pin.sym} 1820 1890 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1820 1920 0 0 {name=l244 lab=vdd}
T {to VGA1} 1740 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1920 0 0 {name=MGB2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1950 0 0 {name=l245 lab=ictl2b}
C {lab_pin.sym} 2080 1920 0 0 {name=l246 lab=gb}
C {lab_pin.sym} 2120 1890 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 2120 1920 0 0 {name=l248 lab=vdd}
T {to VGA2} 2040 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=MZX l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 0 {name=l249 lab=q}
C {lab_pin.sym} -20 2180 0 0 {name=l250 lab=z}
C {lab_pin.sym} 20 2210 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 20 2180 0 0 {name=l252 lab=vss}
T {copy of i} -60 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2180 0 0 {name=MLS l=2u w=1.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2210 0 0 {name=l253 lab=q}
C {lab_pin.sym} 280 2180 0 0 {name=l254 lab=pp}
C {lab_pin.sym} 320 2150 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 320 2180 0 0 {name=l256 lab=vdd}
T {limit I_att + I_rel} 240 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2180 0 0 {name=MQD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2210 0 0 {name=l257 lab=q}
C {lab_pin.sym} 580 2180 0 0 {name=l258 lab=q}
C {lab_pin.sym} 620 2150 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 620 2180 0 0 {name=l260 lab=vdd}
T {excess over the limit} 540 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2180 0 0 {name=MPT l=2u w=8.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2210 0 0 {name=l261 lab=ya}
C {lab_pin.sym} 1180 2180 0 0 {name=l262 lab=yb}
C {lab_pin.sym} 1220 2150 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1220 2180 0 0 {name=l264 lab=vdd}
T {W=8.8u: centres the tt crossing} 1140 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2180 0 0 {name=MYB l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2210 0 0 {name=l265 lab=yb}
C {lab_pin.sym} 1480 2180 0 0 {name=l266 lab=yb}
C {lab_pin.sym} 1520 2150 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1520 2180 0 0 {name=l268 lab=vdd}
T {W=8u: MEB stays saturated} 1440 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2180 0 0 {name=MQO l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2210 0 0 {name=l269 lab=vst}
C {lab_pin.sym} 880 2180 0 0 {name=l270 lab=q}
C {lab_pin.sym} 920 2150 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 920 2180 0 0 {name=l272 lab=vdd}
T {excess back into vst} 840 2225 0 0 0.2 0.2 {}
