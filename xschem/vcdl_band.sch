v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_band: band code complements for the line's plate switches} -600 -560 0 0 0.35 0.35 {}
T {ports} -600 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=band0}
C {devices/ipin.sym} -600 -320 0 0 {name=p4 lab=band1}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=band2}
C {devices/opin.sym} -600 -240 0 0 {name=p6 lab=band0b}
C {devices/opin.sym} -600 -200 0 0 {name=p7 lab=band1b}
C {devices/opin.sym} -600 -160 0 0 {name=p8 lab=band2b}
T {one inverter a bit, shared by the fourteen stages} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=band0}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l4 lab=band0b}
T {0.25 pF of switch gates and wire on bit 2: edges of about 1 ns} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=band0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l6 lab=band0b}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l8 lab=vss}
T {ratio 2: equal rise and fall} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l9 lab=band1}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l12 lab=band1b}
T {as M1} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l13 lab=band1}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l14 lab=band1b}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l16 lab=vss}
T {as M2} 440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l17 lab=band2}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l20 lab=band2b}
T {as M1} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l21 lab=band2}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l22 lab=band2b}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l24 lab=vss}
T {as M2} 840 -160 0 0 0.2 0.2 {}
