v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {combiner: out is the OR over k of ph_k AND ph_(k-4)} -500 -1000 0 0 0.35 0.35 {}
T {ports} -500 -920 0 0 0.25 0.25 {}
C {devices/iopin.sym} -480 -860 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -480 -820 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -480 -780 0 0 {name=p3 lab=ph1}
C {devices/ipin.sym} -480 -740 0 0 {name=p4 lab=ph2}
C {devices/ipin.sym} -480 -700 0 0 {name=p5 lab=ph3}
C {devices/ipin.sym} -480 -660 0 0 {name=p6 lab=ph4}
C {devices/ipin.sym} -480 -620 0 0 {name=p7 lab=ph5}
C {devices/ipin.sym} -480 -580 0 0 {name=p8 lab=ph6}
C {devices/ipin.sym} -480 -540 0 0 {name=p9 lab=ph7}
C {devices/ipin.sym} -480 -500 0 0 {name=p10 lab=ph8}
C {devices/ipin.sym} -480 -460 0 0 {name=p11 lab=ph9}
C {devices/opin.sym} -480 -420 0 0 {name=p12 lab=out}

T {pulse gates: n_k is low from ph_k rising to ph_(k-4) falling} -20 -760 0 0 0.25 0.25 {}
T {Every NAND2 has its rising input ph_k on top of the stack and its falling input below,
so every pulse sees the same gate and every phase drives one top and one bottom input.} -20 -730 0 0 0.2 0.2 {}

T {pulse 1} -20 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=ph1}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {W=0.84: 3 fF an input} 40 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l6 lab=ph6}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l8 lab=vdd}
T {as M1} 240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 lab=ph1}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l11 lab=s1}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l12 lab=vss}
T {W=1: stack of two} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l13 lab=s1}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l14 lab=ph6}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l16 lab=vss}
T {as M3} 40 -300 0 0 0.2 0.2 {}

T {pulse 2} 380 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l18 lab=ph2}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l20 lab=vdd}
T {as M1} 440 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l22 lab=ph7}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l23 lab=n2}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l24 lab=vdd}
T {as M1} 640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l25 lab=n2}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l26 lab=ph2}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l27 lab=s2}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l28 lab=vss}
T {as M3} 440 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l29 lab=s2}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l30 lab=ph7}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l32 lab=vss}
T {as M3} 440 -300 0 0 0.2 0.2 {}

T {pulse 3} 780 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l34 lab=ph3}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l35 lab=n3}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l36 lab=vdd}
T {as M1} 840 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l38 lab=ph8}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l39 lab=n3}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l40 lab=vdd}
T {as M1} 1040 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l41 lab=n3}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l42 lab=ph3}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l43 lab=s3}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l44 lab=vss}
T {as M3} 840 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l45 lab=s3}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l46 lab=ph8}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l48 lab=vss}
T {as M3} 840 -300 0 0 0.2 0.2 {}

T {pulse 4} 1180 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l50 lab=ph4}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l51 lab=n4}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l52 lab=vdd}
T {as M1} 1240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l54 lab=ph9}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l55 lab=n4}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l56 lab=vdd}
T {as M1} 1440 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l57 lab=n4}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l58 lab=ph4}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l59 lab=s4}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l60 lab=vss}
T {as M3} 1240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l61 lab=s4}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l62 lab=ph9}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l64 lab=vss}
T {as M3} 1240 -300 0 0 0.2 0.2 {}

T {pulse 5} 1580 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l66 lab=ph5}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l67 lab=n5}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l68 lab=vdd}
T {as M1} 1640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l70 lab=ph1}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l71 lab=n5}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l72 lab=vdd}
T {as M1} 1840 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l73 lab=n5}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l74 lab=ph5}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l75 lab=s5}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l76 lab=vss}
T {as M3} 1640 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l77 lab=s5}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l78 lab=ph1}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l80 lab=vss}
T {as M3} 1640 -300 0 0 0.2 0.2 {}

T {pulse 6} 1980 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l82 lab=ph6}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l83 lab=n6}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l84 lab=vdd}
T {as M1} 2040 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -630 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l86 lab=ph2}
C {devices/lab_pin.sym} 2220 -570 0 0 {name=l87 lab=n6}
C {devices/lab_pin.sym} 2220 -600 0 0 {name=l88 lab=vdd}
T {as M1} 2240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l89 lab=n6}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l90 lab=ph6}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l91 lab=s6}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l92 lab=vss}
T {as M3} 2040 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -280 0 0 {name=l93 lab=s6}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l94 lab=ph2}
C {devices/lab_pin.sym} 2020 -220 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 -250 0 0 {name=l96 lab=vss}
T {as M3} 2040 -300 0 0 0.2 0.2 {}

T {pulse 7} 2380 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l98 lab=ph7}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l99 lab=n7}
C {devices/lab_pin.sym} 2420 -600 0 0 {name=l100 lab=vdd}
T {as M1} 2440 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -600 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -630 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l102 lab=ph3}
C {devices/lab_pin.sym} 2620 -570 0 0 {name=l103 lab=n7}
C {devices/lab_pin.sym} 2620 -600 0 0 {name=l104 lab=vdd}
T {as M1} 2640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l105 lab=n7}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l106 lab=ph7}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l107 lab=s7}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l108 lab=vss}
T {as M3} 2440 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -250 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -280 0 0 {name=l109 lab=s7}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l110 lab=ph3}
C {devices/lab_pin.sym} 2420 -220 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2420 -250 0 0 {name=l112 lab=vss}
T {as M3} 2440 -300 0 0 0.2 0.2 {}

T {pulse 8} 2780 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l114 lab=ph8}
C {devices/lab_pin.sym} 2820 -570 0 0 {name=l115 lab=n8}
C {devices/lab_pin.sym} 2820 -600 0 0 {name=l116 lab=vdd}
T {as M1} 2840 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -630 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l118 lab=ph4}
C {devices/lab_pin.sym} 3020 -570 0 0 {name=l119 lab=n8}
C {devices/lab_pin.sym} 3020 -600 0 0 {name=l120 lab=vdd}
T {as M1} 3040 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 0 {name=l121 lab=n8}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l122 lab=ph8}
C {devices/lab_pin.sym} 2820 -370 0 0 {name=l123 lab=s8}
C {devices/lab_pin.sym} 2820 -400 0 0 {name=l124 lab=vss}
T {as M3} 2840 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -250 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -280 0 0 {name=l125 lab=s8}
C {devices/lab_pin.sym} 2780 -250 0 0 {name=l126 lab=ph4}
C {devices/lab_pin.sym} 2820 -220 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2820 -250 0 0 {name=l128 lab=vss}
T {as M3} 2840 -300 0 0 0.2 0.2 {}

T {pulse 9} 3180 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -630 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l130 lab=ph9}
C {devices/lab_pin.sym} 3220 -570 0 0 {name=l131 lab=n9}
C {devices/lab_pin.sym} 3220 -600 0 0 {name=l132 lab=vdd}
T {as M1} 3240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -600 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -630 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l134 lab=ph5}
C {devices/lab_pin.sym} 3420 -570 0 0 {name=l135 lab=n9}
C {devices/lab_pin.sym} 3420 -600 0 0 {name=l136 lab=vdd}
T {as M1} 3440 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -400 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -430 0 0 {name=l137 lab=n9}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l138 lab=ph9}
C {devices/lab_pin.sym} 3220 -370 0 0 {name=l139 lab=s9}
C {devices/lab_pin.sym} 3220 -400 0 0 {name=l140 lab=vss}
T {as M3} 3240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -250 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -280 0 0 {name=l141 lab=s9}
C {devices/lab_pin.sym} 3180 -250 0 0 {name=l142 lab=ph5}
C {devices/lab_pin.sym} 3220 -220 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3220 -250 0 0 {name=l144 lab=vss}
T {as M3} 3240 -300 0 0 0.2 0.2 {}

T {three-way merge: g1 = NAND(n1, n4, n7), g2 = NAND(n2, n5, n8), g3 = NAND(n3, n6, n9)} -20 100 0 0 0.25 0.25 {}
T {Each NAND3 has three series stacks, one for each rotation of its inputs, so every input
sits once at every stack position and all nine pulses see the same delay.} -20 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M37 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l146 lab=n1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l147 lab=g1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l148 lab=vdd}
T {W=1.2: sets the pulse-start delay equal to the pulse-end delay} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=M38 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 180 250 0 0 {name=l150 lab=n4}
C {devices/lab_pin.sym} 220 280 0 0 {name=l151 lab=g1}
C {devices/lab_pin.sym} 220 250 0 0 {name=l152 lab=vdd}
T {as M37} 240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=M39 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 380 250 0 0 {name=l154 lab=n7}
C {devices/lab_pin.sym} 420 280 0 0 {name=l155 lab=g1}
C {devices/lab_pin.sym} 420 250 0 0 {name=l156 lab=vdd}
T {as M37} 440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M40 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l157 lab=g1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l158 lab=n1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l159 lab=g1_0u}
C {devices/lab_pin.sym} 20 400 0 0 {name=l160 lab=vss}
T {W=0.5: three stacks in parallel} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l161 lab=g1_0u}
C {devices/lab_pin.sym} -20 550 0 0 {name=l162 lab=n4}
C {devices/lab_pin.sym} 20 580 0 0 {name=l163 lab=g1_0l}
C {devices/lab_pin.sym} 20 550 0 0 {name=l164 lab=vss}
T {as M40} 40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M42 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l165 lab=g1_0l}
C {devices/lab_pin.sym} -20 700 0 0 {name=l166 lab=n7}
C {devices/lab_pin.sym} 20 730 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l168 lab=vss}
T {as M40} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M43 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l169 lab=g1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l170 lab=n4}
C {devices/lab_pin.sym} 320 430 0 0 {name=l171 lab=g1_1u}
C {devices/lab_pin.sym} 320 400 0 0 {name=l172 lab=vss}
T {as M40} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=M44 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 520 0 0 {name=l173 lab=g1_1u}
C {devices/lab_pin.sym} 280 550 0 0 {name=l174 lab=n7}
C {devices/lab_pin.sym} 320 580 0 0 {name=l175 lab=g1_1l}
C {devices/lab_pin.sym} 320 550 0 0 {name=l176 lab=vss}
T {as M40} 340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M45 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l177 lab=g1_1l}
C {devices/lab_pin.sym} 280 700 0 0 {name=l178 lab=n1}
C {devices/lab_pin.sym} 320 730 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=l180 lab=vss}
T {as M40} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M46 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l181 lab=g1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l182 lab=n7}
C {devices/lab_pin.sym} 620 430 0 0 {name=l183 lab=g1_2u}
C {devices/lab_pin.sym} 620 400 0 0 {name=l184 lab=vss}
T {as M40} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=M47 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 0 {name=l185 lab=g1_2u}
C {devices/lab_pin.sym} 580 550 0 0 {name=l186 lab=n1}
C {devices/lab_pin.sym} 620 580 0 0 {name=l187 lab=g1_2l}
C {devices/lab_pin.sym} 620 550 0 0 {name=l188 lab=vss}
T {as M40} 640 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M48 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l189 lab=g1_2l}
C {devices/lab_pin.sym} 580 700 0 0 {name=l190 lab=n4}
C {devices/lab_pin.sym} 620 730 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 620 700 0 0 {name=l192 lab=vss}
T {as M40} 640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M49 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 980 250 0 0 {name=l194 lab=g1}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l195 lab=h1}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l196 lab=vdd}
T {inverter, drives one input of the final NAND3} 1040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M50 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l197 lab=h1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l198 lab=g1}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l200 lab=vss}
T {p/n 2} 1040 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=M51 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l202 lab=n2}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l203 lab=g2}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l204 lab=vdd}
T {as M37} 1640 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=M52 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l206 lab=n5}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l207 lab=g2}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l208 lab=vdd}
T {as M37} 1840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=M53 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l210 lab=n8}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l211 lab=g2}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l212 lab=vdd}
T {as M37} 2040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M54 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l213 lab=g2}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l214 lab=n2}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l215 lab=g2_0u}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l216 lab=vss}
T {as M40} 1640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=M55 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l217 lab=g2_0u}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l218 lab=n5}
C {devices/lab_pin.sym} 1620 580 0 0 {name=l219 lab=g2_0l}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l220 lab=vss}
T {as M40} 1640 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M56 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l221 lab=g2_0l}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l222 lab=n8}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l224 lab=vss}
T {as M40} 1640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=M57 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l225 lab=g2}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l226 lab=n5}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l227 lab=g2_1u}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l228 lab=vss}
T {as M40} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 550 0 0 {name=M58 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 520 0 0 {name=l229 lab=g2_1u}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l230 lab=n8}
C {devices/lab_pin.sym} 1920 580 0 0 {name=l231 lab=g2_1l}
C {devices/lab_pin.sym} 1920 550 0 0 {name=l232 lab=vss}
T {as M40} 1940 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=M59 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l233 lab=g2_1l}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l234 lab=n2}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l236 lab=vss}
T {as M40} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M60 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l237 lab=g2}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l238 lab=n8}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l239 lab=g2_2u}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l240 lab=vss}
T {as M40} 2240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 550 0 0 {name=M61 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l241 lab=g2_2u}
C {devices/lab_pin.sym} 2180 550 0 0 {name=l242 lab=n2}
C {devices/lab_pin.sym} 2220 580 0 0 {name=l243 lab=g2_2l}
C {devices/lab_pin.sym} 2220 550 0 0 {name=l244 lab=vss}
T {as M40} 2240 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=M62 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l245 lab=g2_2l}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l246 lab=n5}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l248 lab=vss}
T {as M40} 2240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 250 0 0 {name=M63 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 2580 250 0 0 {name=l250 lab=g2}
C {devices/lab_pin.sym} 2620 280 0 0 {name=l251 lab=h2}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l252 lab=vdd}
T {as M49} 2640 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=M64 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l253 lab=h2}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l254 lab=g2}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l256 lab=vss}
T {as M50} 2640 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3200 250 0 0 {name=M65 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l258 lab=n3}
C {devices/lab_pin.sym} 3220 280 0 0 {name=l259 lab=g3}
C {devices/lab_pin.sym} 3220 250 0 0 {name=l260 lab=vdd}
T {as M37} 3240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 250 0 0 {name=M66 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 220 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 3380 250 0 0 {name=l262 lab=n6}
C {devices/lab_pin.sym} 3420 280 0 0 {name=l263 lab=g3}
C {devices/lab_pin.sym} 3420 250 0 0 {name=l264 lab=vdd}
T {as M37} 3440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 250 0 0 {name=M67 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 220 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 3580 250 0 0 {name=l266 lab=n9}
C {devices/lab_pin.sym} 3620 280 0 0 {name=l267 lab=g3}
C {devices/lab_pin.sym} 3620 250 0 0 {name=l268 lab=vdd}
T {as M37} 3640 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=M68 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l269 lab=g3}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l270 lab=n3}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l271 lab=g3_0u}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l272 lab=vss}
T {as M40} 3240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 550 0 0 {name=M69 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 520 0 0 {name=l273 lab=g3_0u}
C {devices/lab_pin.sym} 3180 550 0 0 {name=l274 lab=n6}
C {devices/lab_pin.sym} 3220 580 0 0 {name=l275 lab=g3_0l}
C {devices/lab_pin.sym} 3220 550 0 0 {name=l276 lab=vss}
T {as M40} 3240 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=M70 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 670 0 0 {name=l277 lab=g3_0l}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l278 lab=n9}
C {devices/lab_pin.sym} 3220 730 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 3220 700 0 0 {name=l280 lab=vss}
T {as M40} 3240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=M71 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 370 0 0 {name=l281 lab=g3}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l282 lab=n6}
C {devices/lab_pin.sym} 3520 430 0 0 {name=l283 lab=g3_1u}
C {devices/lab_pin.sym} 3520 400 0 0 {name=l284 lab=vss}
T {as M40} 3540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 550 0 0 {name=M72 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 520 0 0 {name=l285 lab=g3_1u}
C {devices/lab_pin.sym} 3480 550 0 0 {name=l286 lab=n9}
C {devices/lab_pin.sym} 3520 580 0 0 {name=l287 lab=g3_1l}
C {devices/lab_pin.sym} 3520 550 0 0 {name=l288 lab=vss}
T {as M40} 3540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 700 0 0 {name=M73 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 670 0 0 {name=l289 lab=g3_1l}
C {devices/lab_pin.sym} 3480 700 0 0 {name=l290 lab=n3}
C {devices/lab_pin.sym} 3520 730 0 0 {name=l291 lab=vss}
C {devices/lab_pin.sym} 3520 700 0 0 {name=l292 lab=vss}
T {as M40} 3540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 400 0 0 {name=M74 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 370 0 0 {name=l293 lab=g3}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l294 lab=n9}
C {devices/lab_pin.sym} 3820 430 0 0 {name=l295 lab=g3_2u}
C {devices/lab_pin.sym} 3820 400 0 0 {name=l296 lab=vss}
T {as M40} 3840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 550 0 0 {name=M75 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 520 0 0 {name=l297 lab=g3_2u}
C {devices/lab_pin.sym} 3780 550 0 0 {name=l298 lab=n3}
C {devices/lab_pin.sym} 3820 580 0 0 {name=l299 lab=g3_2l}
C {devices/lab_pin.sym} 3820 550 0 0 {name=l300 lab=vss}
T {as M40} 3840 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 700 0 0 {name=M76 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 670 0 0 {name=l301 lab=g3_2l}
C {devices/lab_pin.sym} 3780 700 0 0 {name=l302 lab=n6}
C {devices/lab_pin.sym} 3820 730 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 3820 700 0 0 {name=l304 lab=vss}
T {as M40} 3840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 250 0 0 {name=M77 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 220 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 4180 250 0 0 {name=l306 lab=g3}
C {devices/lab_pin.sym} 4220 280 0 0 {name=l307 lab=h3}
C {devices/lab_pin.sym} 4220 250 0 0 {name=l308 lab=vdd}
T {as M49} 4240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 400 0 0 {name=M78 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 370 0 0 {name=l309 lab=h3}
C {devices/lab_pin.sym} 4180 400 0 0 {name=l310 lab=g3}
C {devices/lab_pin.sym} 4220 430 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 4220 400 0 0 {name=l312 lab=vss}
T {as M50} 4240 350 0 0 0.2 0.2 {}

T {output NAND3 of h1, h2, h3, rotated stacks as above} 4780 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 250 0 0 {name=M79 W=3.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 220 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 4780 250 0 0 {name=l314 lab=h1}
C {devices/lab_pin.sym} 4820 280 0 0 {name=l315 lab=out}
C {devices/lab_pin.sym} 4820 250 0 0 {name=l316 lab=vdd}
T {W=3.6: drives out_buf and its wire; sets rise equal to fall} 4840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 250 0 0 {name=M80 W=3.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 220 0 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 4980 250 0 0 {name=l318 lab=h2}
C {devices/lab_pin.sym} 5020 280 0 0 {name=l319 lab=out}
C {devices/lab_pin.sym} 5020 250 0 0 {name=l320 lab=vdd}
T {as M79} 5040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 250 0 0 {name=M81 W=3.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 220 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 5180 250 0 0 {name=l322 lab=h3}
C {devices/lab_pin.sym} 5220 280 0 0 {name=l323 lab=out}
C {devices/lab_pin.sym} 5220 250 0 0 {name=l324 lab=vdd}
T {as M79} 5240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=M82 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 370 0 0 {name=l325 lab=out}
C {devices/lab_pin.sym} 4780 400 0 0 {name=l326 lab=h1}
C {devices/lab_pin.sym} 4820 430 0 0 {name=l327 lab=f_0u}
C {devices/lab_pin.sym} 4820 400 0 0 {name=l328 lab=vss}
T {W=1.5: three stacks in parallel} 4840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 550 0 0 {name=M83 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 520 0 0 {name=l329 lab=f_0u}
C {devices/lab_pin.sym} 4780 550 0 0 {name=l330 lab=h2}
C {devices/lab_pin.sym} 4820 580 0 0 {name=l331 lab=f_0l}
C {devices/lab_pin.sym} 4820 550 0 0 {name=l332 lab=vss}
T {as M82} 4840 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 700 0 0 {name=M84 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 670 0 0 {name=l333 lab=f_0l}
C {devices/lab_pin.sym} 4780 700 0 0 {name=l334 lab=h3}
C {devices/lab_pin.sym} 4820 730 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 4820 700 0 0 {name=l336 lab=vss}
T {as M82} 4840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 400 0 0 {name=M85 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 370 0 0 {name=l337 lab=out}
C {devices/lab_pin.sym} 5080 400 0 0 {name=l338 lab=h2}
C {devices/lab_pin.sym} 5120 430 0 0 {name=l339 lab=f_1u}
C {devices/lab_pin.sym} 5120 400 0 0 {name=l340 lab=vss}
T {as M82} 5140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 550 0 0 {name=M86 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 520 0 0 {name=l341 lab=f_1u}
C {devices/lab_pin.sym} 5080 550 0 0 {name=l342 lab=h3}
C {devices/lab_pin.sym} 5120 580 0 0 {name=l343 lab=f_1l}
C {devices/lab_pin.sym} 5120 550 0 0 {name=l344 lab=vss}
T {as M82} 5140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 700 0 0 {name=M87 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 670 0 0 {name=l345 lab=f_1l}
C {devices/lab_pin.sym} 5080 700 0 0 {name=l346 lab=h1}
C {devices/lab_pin.sym} 5120 730 0 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 5120 700 0 0 {name=l348 lab=vss}
T {as M82} 5140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 400 0 0 {name=M88 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 370 0 0 {name=l349 lab=out}
C {devices/lab_pin.sym} 5380 400 0 0 {name=l350 lab=h3}
C {devices/lab_pin.sym} 5420 430 0 0 {name=l351 lab=f_2u}
C {devices/lab_pin.sym} 5420 400 0 0 {name=l352 lab=vss}
T {as M82} 5440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 550 0 0 {name=M89 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 520 0 0 {name=l353 lab=f_2u}
C {devices/lab_pin.sym} 5380 550 0 0 {name=l354 lab=h1}
C {devices/lab_pin.sym} 5420 580 0 0 {name=l355 lab=f_2l}
C {devices/lab_pin.sym} 5420 550 0 0 {name=l356 lab=vss}
T {as M82} 5440 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 700 0 0 {name=M90 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 670 0 0 {name=l357 lab=f_2l}
C {devices/lab_pin.sym} 5380 700 0 0 {name=l358 lab=h2}
C {devices/lab_pin.sym} 5420 730 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 5420 700 0 0 {name=l360 lab=vss}
T {as M82} 5440 650 0 0 0.2 0.2 {}
