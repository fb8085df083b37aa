v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummy_dcc: gate load of the corrector's sense input} -320 -300 0 0 0.35 0.35 {}
T {Drains and sources sit on the rails, so nothing switches.} -320 -260 0 0 0.2 0.2 {}
T {ports} -320 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -140 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=in}

T {dcc_pump ck input} -20 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l4 lab=vdd}
T {copies dcc_pump M20, W=1 L=0.15} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 70 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
T {copies dcc_pump M21, W=0.5 L=0.15} 40 140 0 0 0.2 0.2 {}
