v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_buf: phi0 to the sampler and logic clocks} -320 -300 0 0 0.35 0.35 {}
T {ports} -320 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -140 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 -20 0 0 {name=p4 lab=out}

T {input stage, copied by tap_dummy on every other tap} -20 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l4 lab=mid}
T {W=0.84: small load on phi0} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 70 0 0 {name=l6 lab=mid}
C {devices/lab_pin.sym} 20 100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
T {minimum} 40 140 0 0 0.2 0.2 {}

T {output stage, about 50 fF} 280 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 W=4.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l12 lab=out}
T {W=4.2: fan-out of about five from M1, M2} 340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=2.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 320 70 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 320 100 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 130 0 0 {name=l16 lab=vss}
T {W=2.1: nine sampler clocks, logic clock, 25 fF of wire} 340 140 0 0 0.2 0.2 {}
