v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shift: delay-line tap to CMOS phase} -400 -560 0 0 0.35 0.35 {}
T {ports} -400 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -380 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -380 -300 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -380 -260 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -380 -220 0 0 {name=p6 lab=ibn}

T {preamp} -20 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=R1 L=53 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {48k: gain 8, 0.7 V swing at 15 uA} 20 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -300 0 0 {name=R2 L=53 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=vss}
T {as R1; high_po for 0.6% matching} 220 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l10 lab=vss}
T {4 um2: 3 mV offset sigma, 20 fF on the tap} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l11 lab=b}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l14 lab=vss}
T {as M1} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M3 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 80 100 0 0 {name=l16 lab=ibn}
C {devices/lab_pin.sym} 120 130 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 120 100 0 0 {name=l18 lab=vss}
T {1.5 units of the ibn diode: 15 uA} 140 50 0 0 0.2 0.2 {}

T {second stage} 380 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -300 0 0 {name=R3 L=9.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l20 lab=a2}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l21 lab=vss}
T {54k: 0.8 V swing turns M7, M8 fully on and off} 420 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -300 0 0 {name=R4 L=9.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l23 lab=b2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l24 lab=vss}
T {as R3} 620 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M4 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l25 lab=a2}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l27 lab=tail2}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l28 lab=vss}
T {small: its offset is divided by the preamp gain} 440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M5 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l29 lab=b2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l31 lab=tail2}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l32 lab=vss}
T {as M4} 640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M6 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l33 lab=tail2}
C {devices/lab_pin.sym} 480 100 0 0 {name=l34 lab=ibn}
C {devices/lab_pin.sym} 520 130 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l36 lab=vss}
T {as M3: 15 uA} 540 50 0 0 0.2 0.2 {}

T {push-pull to rail-to-rail} 780 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M7 W=0.75 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l38 lab=a2}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l39 lab=o}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l40 lab=vdd}
T {lvt: on from a gate 0.8 V below vdd at ss; W=0.75 caps the static current} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M8 W=0.75 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l42 lab=b2}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l43 lab=c}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l44 lab=vdd}
T {as M7} 1040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M9 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l45 lab=c}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l46 lab=c}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l48 lab=vss}
T {mirror input, short L for a fast node} 1040 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M10 W=1.3 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l49 lab=o}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l50 lab=c}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l52 lab=vss}
T {ratio 1.3 evens the rise and fall delays} 840 -150 0 0 0.2 0.2 {}

T {output inverters} 1180 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l54 lab=o}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l55 lab=o1}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l56 lab=vdd}
T {small: light load on o} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l57 lab=o1}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l58 lab=o}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l60 lab=vss}
T {minimum} 1240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M13 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l62 lab=o1}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l63 lab=out}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l64 lab=vdd}
T {W=3: 35 fF of phase load in about 100 ps} 1440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M14 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l66 lab=o1}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l68 lab=vss}
T {W=1.2: equal rise and fall with M13} 1440 -150 0 0 0.2 0.2 {}
