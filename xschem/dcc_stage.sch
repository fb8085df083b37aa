v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_stage: push-pull pulse-width control stage} -400 -320 0 0 0.35 0.35 {}
T {A higher vctrl strengthens the pull-down and starves the pull-up, so the rising output edge is delayed against the falling one.} -400 -280 0 0 0.2 0.2 {}
T {ports} -400 -220 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -40 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 0 0 0 {name=p5 lab=vctrl}

T {pull-up control} 60 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=M1 W=16 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l4 lab=np}
T {lvt: conducts up to vctrl near 1.3 V; W=16: with M4, rising and falling delays match near vctrl = 0.8 V; L=1 for low flicker} 60 -200 0 0 0.2 0.2 {}

T {inverter} 60 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l6 lab=np}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l8 lab=out}
T {W=8: several times M1, so M1 alone sets the rising edge} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} 20 60 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 90 0 0 {name=l12 lab=nn}
T {W=4: several times M4, so M4 alone sets the falling edge} 60 50 0 0 0.2 0.2 {}

T {pull-down control} 60 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M4 W=8 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 160 0 0 {name=l13 lab=vctrl}
C {devices/lab_pin.sym} 20 130 0 0 {name=l14 lab=nn}
C {devices/lab_pin.sym} 20 160 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 190 0 0 {name=l16 lab=vss}
T {lvt: conducts from vctrl near 0.45 V; W=8: about 0.2 mA at vctrl = 0.85 V; L=1 for low flicker} 60 200 0 0 0.2 0.2 {}

T {edge-rate capacitor} 460 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 500 30 0 0 {name=l18 lab=vss}
T {about 117 fF: sets the edges with tens of uA, which keeps the thermal jitter of a slow edge low} 520 40 0 0 0.2 0.2 {}
