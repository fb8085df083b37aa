v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_cap: 5 pF loop filter capacitor, four MIM units} -320 -300 0 0 0.35 0.35 {}
T {ports} -320 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -140 0 0 {name=p1 lab=vctl}
C {devices/iopin.sym} -300 -100 0 0 {name=p2 lab=vss}

T {Separate instances rather than a multiplier, so the count is visible in the netlist.} -20 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {25 x 25 um: 1.27 pF} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=vctl}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=vss}
T {1.27 pF} 220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=vctl}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
T {1.27 pF} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=vctl}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=vss}
T {1.27 pF, 5.06 pF in all at the typical corner} 620 40 0 0 0.2 0.2 {}
