v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: weak-inversion beta multiplier (PTAT current), start-up, enable, 10 uA mirror outputs, reference ladder} -400 -560 0 0 0.35 0.35 {}
T {ports} -400 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -300 0 0 {name=p4 lab=ib_cp}
C {devices/opin.sym} -400 -260 0 0 {name=p5 lab=ib_dcc}
C {devices/opin.sym} -400 -220 0 0 {name=p6 lab=ib_rep}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=ib_mon}
C {devices/opin.sym} -400 -140 0 0 {name=p8 lab=vbn_ls}
C {devices/opin.sym} -400 -100 0 0 {name=p9 lab=vmid}
C {devices/opin.sym} -400 -60 0 0 {name=p10 lab=vref_lo}
C {devices/opin.sym} -400 -20 0 0 {name=p11 lab=vref_hi}

T {enable} -20 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l4 lab=en_b}
T {minimum inverter, static logic} 40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l8 lab=vss}
T {minimum inverter, static logic} 40 -140 0 0 0.2 0.2 {}

T {power-down} 280 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l12 lab=vbp}
T {en=0: PMOS gates to vdd, only a switch} 340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l13 lab=en_b}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l16 lab=vss}
T {en=0: NMOS gates to vss, only a switch} 340 -140 0 0 0.2 0.2 {}

T {start-up} 580 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=M5 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l17 lab=en_b}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l20 lab=kick}
T {L=16: weak pull-up, about 0.7 uA standing current} 640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l22 lab=kick}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l24 lab=vss}
T {W=4: half of M11, holds kick near 20 mV once running} 640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 0 {name=l25 lab=en_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l26 lab=kick}
C {devices/lab_pin.sym} 620 60 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 90 0 0 {name=l28 lab=vss}
T {en=0: keeps M8 off, so no path through M3} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 220 0 0 {name=l29 lab=kick}
C {devices/lab_pin.sym} 620 190 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 620 220 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 250 0 0 {name=l32 lab=vss}
T {pulls vbp down until the core conducts} 640 180 0 0 0.2 0.2 {}

T {beta multiplier} 880 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=M9 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 920 -290 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l36 lab=vbn}
T {L=2: low lambda, W=8: 5 uA at 0.2 V overdrive} 940 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=M10 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l40 lab=vbp}
T {matches M9} 1240 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=M11 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l44 lab=vss}
T {W/L=8: near weak inversion at 5 uA, so the current is PTAT} 940 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=M12 W=8 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l48 lab=degen}
T {four units of M11: about 55 mV across R0} 1240 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1220 100 0 0 {name=R0 L=3.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l49 lab=degen}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l51 lab=vss}
T {about 11 kohm: sets 5 uA, flat over temperature} 1240 60 0 0 0.2 0.2 {}

T {current outputs, 10 uA each} 1480 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -260 0 0 {name=M13 W=8 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 1520 -290 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1520 -260 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l55 lab=ib_cp}
T {two units of M10: 2 x 5 uA PTAT} 1540 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -260 0 0 {name=M14 W=8 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 1820 -290 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1820 -260 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l59 lab=ib_dcc}
T {two units of M10} 1840 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -260 0 0 {name=M15 W=8 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -260 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 2120 -290 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2120 -260 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l63 lab=ib_rep}
T {two units of M10} 2140 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -260 0 0 {name=M16 W=8 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -260 0 0 {name=l64 lab=vbp}
C {devices/lab_pin.sym} 2420 -290 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2420 -260 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l67 lab=ib_mon}
T {two units of M10} 2440 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -260 0 0 {name=M17 W=8 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -260 0 0 {name=l68 lab=vbp}
C {devices/lab_pin.sym} 2720 -290 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2720 -260 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2720 -230 0 0 {name=l71 lab=vbn_ls}
T {two units of M10} 2740 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -60 0 0 {name=M18 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -60 0 0 {name=l72 lab=vbn_ls}
C {devices/lab_pin.sym} 2720 -90 0 0 {name=l73 lab=vbn_ls}
C {devices/lab_pin.sym} 2720 -60 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l75 lab=vss}
T {same as the level shifters' mirror input} 2740 -100 0 0 0.2 0.2 {}

T {reference ladder, about 16 uA} 3080 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3100 -260 0 0 {name=R4 L=10.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -290 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 3100 -230 0 0 {name=l77 lab=vref_hi}
C {devices/lab_pin.sym} 3080 -260 0 0 {name=l78 lab=vss}
T {0.306 of the ladder} 3120 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3100 -140 0 0 {name=R3 L=7.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -170 0 0 {name=l79 lab=vref_hi}
C {devices/lab_pin.sym} 3100 -110 0 0 {name=l80 lab=vmid}
C {devices/lab_pin.sym} 3080 -140 0 0 {name=l81 lab=vss}
T {0.222 of the ladder} 3120 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3100 -20 0 0 {name=R2 L=7.72 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -50 0 0 {name=l82 lab=vmid}
C {devices/lab_pin.sym} 3100 10 0 0 {name=l83 lab=vref_lo}
C {devices/lab_pin.sym} 3080 -20 0 0 {name=l84 lab=vss}
T {0.222 of the ladder} 3120 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3100 100 0 0 {name=R1 L=8.55 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 70 0 0 {name=l85 lab=vref_lo}
C {devices/lab_pin.sym} 3100 130 0 0 {name=l86 lab=ladder_low}
C {devices/lab_pin.sym} 3080 100 0 0 {name=l87 lab=vss}
T {0.25 of the ladder, less the switch} 3120 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 220 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 220 0 0 {name=l88 lab=en}
C {devices/lab_pin.sym} 3100 190 0 0 {name=l89 lab=ladder_low}
C {devices/lab_pin.sym} 3100 220 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 3100 250 0 0 {name=l91 lab=vss}
T {about 250 ohm on, 0.2% of the ladder} 3120 180 0 0 0.2 0.2 {}
