v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler: static master-slave flop, samples d on the falling edge of clk} -320 -400 0 0 0.35 0.35 {}
T {ports} -320 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=q}

T {local clock phases} -20 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l4 lab=ckb}
T {W=0.84: the only gate pair on clk} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 20 70 0 0 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 20 100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
T {minimum: small clk load} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l12 lab=ck}
T {W=1.68: ck falls soon after ckb rises} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 220 70 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 220 100 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 130 0 0 {name=l16 lab=vss}
T {W=0.84: four clock gates on ck} 240 140 0 0 0.2 0.2 {}

T {master: clocked input, clocked feedback} 380 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M5 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l17 lab=d}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l20 lab=p1}
T {W=1.26: pull-up of m close to the pull-down in speed} 440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M6 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l21 lab=ckb}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l22 lab=p1}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l24 lab=m}
T {matches M5 in the stack} 440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l25 lab=ck}
C {devices/lab_pin.sym} 420 70 0 0 {name=l26 lab=m}
C {devices/lab_pin.sym} 420 100 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 130 0 0 {name=l28 lab=n1}
T {minimum: the NMOS stack is fast enough} 440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l29 lab=d}
C {devices/lab_pin.sym} 420 170 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 230 0 0 {name=l32 lab=vss}
T {minimum: small load on the tap} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l33 lab=m}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l36 lab=mx}
T {master inverter, threshold near vdd/2} 640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l37 lab=m}
C {devices/lab_pin.sym} 620 70 0 0 {name=l38 lab=mx}
C {devices/lab_pin.sym} 620 100 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 130 0 0 {name=l40 lab=vss}
T {master inverter} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l41 lab=mx}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l44 lab=p2}
T {feedback, on only while clk is low, so the input never fights it} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l45 lab=ck}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l46 lab=p2}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l48 lab=m}
T {matches M11} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l49 lab=ckb}
C {devices/lab_pin.sym} 820 70 0 0 {name=l50 lab=m}
C {devices/lab_pin.sym} 820 100 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 130 0 0 {name=l52 lab=n2}
T {feedback, minimum} 840 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l53 lab=mx}
C {devices/lab_pin.sym} 820 170 0 0 {name=l54 lab=n2}
C {devices/lab_pin.sym} 820 200 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 230 0 0 {name=l56 lab=vss}
T {feedback, minimum} 840 240 0 0 0.2 0.2 {}

T {slave: transmission gate, clocked keeper} 980 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l57 lab=ck}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l58 lab=m}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l60 lab=s}
T {minimum: little charge shared with m at the edge} 1040 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l61 lab=ckb}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l62 lab=m}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l64 lab=s}
T {minimum} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l65 lab=s}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l68 lab=q}
T {output, drives a logic input and its wire} 1240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l69 lab=s}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l72 lab=vss}
T {output} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l76 lab=p3}
T {keeper, on only while clk is high: an always-on keeper held s at mid-rail} 1440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l77 lab=ckb}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l78 lab=p3}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l80 lab=s}
T {matches M19} 1440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l81 lab=ck}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l82 lab=s}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l84 lab=n3}
T {keeper, minimum} 1440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l86 lab=n3}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l88 lab=vss}
T {keeper, minimum} 1440 240 0 0 0.2 0.2 {}
