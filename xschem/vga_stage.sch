v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vga_stage: pseudo-exponential gain stage after Huang, Chiou and Wang, A 3.3V CMOS wideband exponential control variable gain amplifier} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vb}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=ictla}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=ictlb}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=ib}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=34u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W=34u: 0.8 mS at full gain, noise} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=34u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=xp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {matches M1} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vc}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {cascode: no Miller, wide for a low Vdsat} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vc}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=xp}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {matches M3} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {diode load: gain is gm1 / gm5} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {matches M5} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=2u w=11.25u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=pref}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {15/4 x pref: 94% of the pair current, the load loop adds the rest} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M8 l=2u w=11.25u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=pref}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vdd}
T {matches M7} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M10 l=2u w=3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=pref}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=pref}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=vdd}
T {pref carries a copy of ictla, four units} 440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=ictla}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=vss}
T {tail 8 x ictla, wide for a low Vdsat} 640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M11 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=ictla}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=ictla}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vss}
T {ictla input diode} 840 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M12 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=ma}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=ictla}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=vss}
T {ictla copy into pref} 1040 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M13 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=pref}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=vb}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=ma}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {holds M12 drain at the tail level} 40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M14 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=ictlb}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=ictlb}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=vss}
T {ictlb input diode} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M16 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=ib}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=vss}
T {ib input diode, four 1u units of 1.25 uA} 440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M17 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=pb}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 620 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=vss}
T {two units: 2.5 uA for the bias stack} 640 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M19 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 820 430 0 0 {name=l67 lab=pb}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=vdd}
T {bias stack mirror} 840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=pb}
C {lab_pin.sym} 1020 430 0 0 {name=l71 lab=vc}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=vdd}
T {2.5 uA into the bias stack} 1040 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=vb}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=vb}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vt}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {M1 replica near full gain density} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M22 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l78 lab=pt}
C {lab_pin.sym} 220 630 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 220 600 0 0 {name=l80 lab=vdd}
T {load trim, 4 to 9 uA: small W/L keeps its gm and noise low} 240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M23 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=pt}
C {lab_pin.sym} 420 630 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 420 600 0 0 {name=l84 lab=vdd}
T {matches M22} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M24 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l85 lab=sd}
C {lab_pin.sym} 580 600 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 620 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l88 lab=vss}
T {copy of M5: senses its current} 640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M25 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l89 lab=sd}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=outn}
C {lab_pin.sym} 820 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=vss}
T {copy of M6} 840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M26 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=sd}
C {lab_pin.sym} 1020 630 0 0 {name=l95 lab=sd}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=vdd}
T {sum of both load currents} 1040 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M27 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=sd}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=pt}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
T {copy of M26 into pt} 40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M28 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l101 lab=pt}
C {lab_pin.sym} 180 800 0 0 {name=l102 lab=ictlb}
C {lab_pin.sym} 220 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l104 lab=vss}
T {copy of M14: 2 x ictlb/2 load target} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M29 l=1u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l105 lab=pt}
C {lab_pin.sym} 380 800 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 420 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l108 lab=vss}
T {six units: 2 x 3.75 uA floor sets the top gain and bandwidth} 440 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M30 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l110 lab=pt}
C {lab_pin.sym} 620 830 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=vdd}
T {loop capacitor on pt} 640 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R1 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l113 lab=vc}
C {lab_pin.sym} 0 1030 0 0 {name=l114 lab=vb}
T {cascode gate above vb: pair Vds} 40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 1000 0 0 {name=R2 w=0.5e-6 l=21.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=l115 lab=vt}
C {lab_pin.sym} 200 1030 0 0 {name=l116 lab=vss}
T {tail headroom} 240 1045 0 0 0.2 0.2 {}
