v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buf: tapered chain into 0.5 pF} -400 -360 0 0 0.35 0.35 {}
T {ports} -400 -280 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -380 -140 0 0 {name=p3 lab=in}
C {devices/opin.sym} -380 -100 0 0 {name=p4 lab=out}

T {taper of about 3, four stages so the chain does not invert} -20 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=b1}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {W=2: 4 fF on the combiner} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=b1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {p/n 2.4: equal rise and fall} 40 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=b1}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l11 lab=b2}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
T {x3} 340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l13 lab=b2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=b1}
C {devices/lab_pin.sym} 320 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
T {x3} 340 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 W=17 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 lab=b2}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l19 lab=b3}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l20 lab=vdd}
T {x2.8} 640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 W=7 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l21 lab=b3}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 lab=b2}
C {devices/lab_pin.sym} 620 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
T {x2.8} 640 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M7 W=50 L=0.15 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l26 lab=b3}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l28 lab=vdd}
T {W=50: 0.5 pF edges near 100 ps} 940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 880 100 0 0 {name=l30 lab=b3}
C {devices/lab_pin.sym} 920 130 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 100 0 0 {name=l32 lab=vss}
T {W=20: balances M7} 940 140 0 0 0.2 0.2 {}
