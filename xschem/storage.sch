v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -80 0 0 {name=p1 lab=vst}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C10 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=vst}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C11 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l3 lab=vst}
C {lab_pin.sym} 300 130 0 0 {name=l4 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C20 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l5 lab=vz}
C {lab_pin.sym} 600 130 0 0 {name=l6 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C21 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l7 lab=vz}
C {lab_pin.sym} 900 130 0 0 {name=l8 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C22 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l9 lab=vz}
C {lab_pin.sym} 1200 130 0 0 {name=l10 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=C23 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 0 {name=l11 lab=vz}
C {lab_pin.sym} 1500 130 0 0 {name=l12 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=C24 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 0 {name=l13 lab=vz}
C {lab_pin.sym} 1800 130 0 0 {name=l14 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 2100 100 0 0 {name=C25 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l15 lab=vz}
C {lab_pin.sym} 2100 130 0 0 {name=l16 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 2400 100 0 0 {name=C26 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 70 0 0 {name=l17 lab=vz}
C {lab_pin.sym} 2400 130 0 0 {name=l18 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 2700 100 0 0 {name=C27 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 70 0 0 {name=l19 lab=vz}
C {lab_pin.sym} 2700 130 0 0 {name=l20 lab=vref}
T {C1 10 pF in two units, each under the 5625 um^2 a single MIM may have} -60 145 0 0 0.2 0.2 {}
T {C2 40 pF in eight units like those of C1} 540 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 100 0 0 {name=RZ w=1e-6 l=107u model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 70 0 0 {name=l21 lab=vst}
C {lab_pin.sym} 3000 130 0 0 {name=l22 lab=vz}
T {Rz 28k: zero 140 kHz, t_k 0.9 us. Body on vref, the cell has no vss} 2940 145 0 0 0.2 0.2 {}
