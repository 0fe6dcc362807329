v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {3 pF and 200 kohm: corner 0.27 MHz, loss 0.1 dB into 50 fF} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=outn}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R1 w=0.5e-6 l=73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=vb}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R2 w=0.5e-6 l=73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vb}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vb}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vss}
