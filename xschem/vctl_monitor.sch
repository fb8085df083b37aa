v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctl_monitor: window comparators on vctl, switched-width hysteresis} -400 -560 0 0 0.35 0.35 {}
T {ports} -400 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vctl}
C {devices/ipin.sym} -400 -300 0 0 {name=p4 lab=vref_lo}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=vref_hi}
C {devices/ipin.sym} -400 -220 0 0 {name=p6 lab=ib}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=rail_lo}
C {devices/opin.sym} -400 -140 0 0 {name=p8 lab=rail_hi}

T {bias, 10 uA in} -20 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=vss}
T {mirror input, twice the W of M2, M15, M23} 40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l8 lab=vss}
T {5 uA into M3} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l12 lab=vbp}
T {PMOS bias for M4 and M12} 340 -300 0 0 0.2 0.2 {}

T {low comparator, PMOS pair (input near 0.45 V)} 580 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l16 lab=tail_lo}
T {tail, 5 uA} 640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M5 W=1 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l17 lab=vctl}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l18 lab=tail_lo}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l20 lab=out_lo}
T {eight units: vctl sees a gate only} 640 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M6 W=1 L=1 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l21 lab=vref_lo}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l22 lab=tail_lo}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l24 lab=load_lo}
T {seven units: trip above vref_lo while rail_lo=1} 940 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=M7 W=1 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l25 lab=vref_lo}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l26 lab=hyst_lo}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l28 lab=load_lo}
T {two units: 7 or 9 against 8, about 17 mV hysteresis} 1240 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l29 lab=rail_lo}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l30 lab=tail_lo}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l32 lab=hyst_lo}
T {switch, on while rail_lo=0} 1240 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=M9 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 140 0 0 {name=l33 lab=load_lo}
C {devices/lab_pin.sym} 920 110 0 0 {name=l34 lab=load_lo}
C {devices/lab_pin.sym} 920 140 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 170 0 0 {name=l36 lab=vss}
T {mirror load, L=1 for gain} 940 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=M10 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 140 0 0 {name=l37 lab=load_lo}
C {devices/lab_pin.sym} 620 110 0 0 {name=l38 lab=out_lo}
C {devices/lab_pin.sym} 620 140 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 170 0 0 {name=l40 lab=vss}
T {matches M9} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 140 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l41 lab=out_lo}
C {devices/lab_pin.sym} 1520 110 0 0 {name=l42 lab=gain_lo}
C {devices/lab_pin.sym} 1520 140 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l44 lab=vss}
T {second stage, sinks far more than M12 gives} 1540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -260 0 0 {name=M12 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 1520 -290 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1520 -260 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l48 lab=gain_lo}
T {5 uA load} 1540 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -260 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=l49 lab=gain_lo}
C {devices/lab_pin.sym} 1820 -290 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1820 -260 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l52 lab=rail_lo}
T {output inverter, small logic load} 1840 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 140 0 0 {name=l53 lab=gain_lo}
C {devices/lab_pin.sym} 1820 110 0 0 {name=l54 lab=rail_lo}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l56 lab=vss}
T {output inverter} 1840 100 0 0 0.2 0.2 {}

T {high comparator, NMOS pair (input near 1.25 V)} 580 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M20 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l57 lab=load_hi}
C {devices/lab_pin.sym} 620 270 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 0 {name=l60 lab=load_hi}
T {mirror load on the vctl side} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M21 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 300 0 0 {name=l61 lab=load_hi}
C {devices/lab_pin.sym} 920 270 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 920 300 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 920 330 0 0 {name=l64 lab=out_hi}
T {matches M20} 940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=M16 W=1 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 460 0 0 {name=l65 lab=vctl}
C {devices/lab_pin.sym} 620 430 0 0 {name=l66 lab=load_hi}
C {devices/lab_pin.sym} 620 460 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 620 490 0 0 {name=l68 lab=tail_hi}
T {eight units: vctl sees a gate only} 640 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 460 0 0 {name=M17 W=1 L=1 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 460 0 0 {name=l69 lab=vref_hi}
C {devices/lab_pin.sym} 920 430 0 0 {name=l70 lab=out_hi}
C {devices/lab_pin.sym} 920 460 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 920 490 0 0 {name=l72 lab=tail_hi}
T {seven units: trip below vref_hi while rail_hi=1} 940 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=M18 W=1 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l73 lab=vref_hi}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l74 lab=out_hi}
C {devices/lab_pin.sym} 1220 460 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l76 lab=hyst_hi}
T {two units: 7 or 9 against 8, about 13 mV hysteresis} 1240 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 620 0 0 {name=l77 lab=gain_hi}
C {devices/lab_pin.sym} 1220 590 0 0 {name=l78 lab=hyst_hi}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l80 lab=tail_hi}
T {switch, on while rail_hi=0} 1240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=M15 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 620 0 0 {name=l81 lab=ib}
C {devices/lab_pin.sym} 620 590 0 0 {name=l82 lab=tail_hi}
C {devices/lab_pin.sym} 620 620 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 650 0 0 {name=l84 lab=vss}
T {tail, 5 uA} 640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M22 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l85 lab=out_hi}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l88 lab=gain_hi}
T {second stage, sources far more than M23 sinks} 1540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 620 0 0 {name=M23 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l89 lab=ib}
C {devices/lab_pin.sym} 1520 590 0 0 {name=l90 lab=gain_hi}
C {devices/lab_pin.sym} 1520 620 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1520 650 0 0 {name=l92 lab=vss}
T {5 uA load} 1540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l93 lab=gain_hi}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l96 lab=rail_hi}
T {output inverter, small logic load} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 620 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 620 0 0 {name=l97 lab=gain_hi}
C {devices/lab_pin.sym} 1820 590 0 0 {name=l98 lab=rail_hi}
C {devices/lab_pin.sym} 1820 620 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l100 lab=vss}
T {output inverter} 1840 580 0 0 0.2 0.2 {}
