v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_replica: vctl to tail current, half-cell replica holds the swing at 2/7 vdd} -600 -560 0 0 0.35 0.35 {}
T {ports} -600 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=vctl}
C {devices/iopin.sym} -600 -320 0 0 {name=p4 lab=ib}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -600 -240 0 0 {name=p6 lab=vbcas}
C {devices/opin.sym} -600 -200 0 0 {name=p7 lab=vbp}

T {reference current, 10 uA in} 0 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=vss}
T {two units, 5 uA each} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l8 lab=vss}
T {5 uA floor, keeps the line running at vctl = 0} 240 -110 0 0 0.2 0.2 {}

T {control current} 400 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=M3 W=10 L=0.5 nf=1 mult=10 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l9 lab=vctl}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l12 lab=vs}
T {wide low-Vt follower: knee near 0.45 V} 440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 100 0 0 {name=R1 L=6.44 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=vs}
C {devices/lab_pin.sym} 420 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 400 100 0 0 {name=l15 lab=vss}
T {44k: 5 uA x 44k sets the curve of delay against vctl} 440 60 0 0 0.2 0.2 {}

T {current sum and copies} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M4 W=12.8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l16 lab=pg}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l19 lab=pg}
T {copies run 1.25x its current; wide so pg stays high} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M5 W=16 L=1 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l20 lab=pg}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l23 lab=vbn}
T {x3: vbn settles in 10 ns} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M6 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l24 lab=pg}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l27 lab=vbcas}
T {cascode bias branch} 440 -360 0 0 0.2 0.2 {}

T {tail bias} 600 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M7 W=4 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l28 lab=vbcas}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l31 lab=x}
T {three cascode units, as the stage} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=M8 W=4 L=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l35 lab=vss}
T {three tail units at the stage current density} 640 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=M9 W=1 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l36 lab=vbcas}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l37 lab=vbcas}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l39 lab=vss}
T {W/L 1/3: tail kept 0.1 V above saturation} 840 -180 0 0 0.2 0.2 {}

T {half-cell replica, two units} 1000 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M10 W=2.8 L=3 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l43 lab=rep}
T {half the stage load} 1040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -320 0 0 {name=R2 L=140 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -350 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1200 -290 0 0 {name=l45 lab=rr}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l46 lab=vss}
T {two stage resistors in series} 1220 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -220 0 0 {name=R3 L=140 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -250 0 0 {name=l47 lab=rr}
C {devices/lab_pin.sym} 1200 -190 0 0 {name=l48 lab=rep}
C {devices/lab_pin.sym} 1180 -220 0 0 {name=l49 lab=vss}
T {as R2} 1220 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=M11 W=6 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l51 lab=rep}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l53 lab=rt}
T {pair device held on} 1040 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M12 W=4 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l54 lab=vbcas}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l55 lab=rt}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l57 lab=rc}
T {as the stage cascode} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=M13 W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 260 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l59 lab=rc}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l61 lab=vss}
T {as the stage tail} 1040 220 0 0 0.2 0.2 {}

T {swing reference, 10 uA} 1400 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -340 0 0 {name=R4 L=3.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1400 -310 0 0 {name=l63 lab=d1}
C {devices/lab_pin.sym} 1380 -340 0 0 {name=l64 lab=vss}
T {seven equal units, two above ref} 1420 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -240 0 0 {name=R5 L=3.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l65 lab=d1}
C {devices/lab_pin.sym} 1400 -210 0 0 {name=l66 lab=ref}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l67 lab=vss}
T {unit} 1420 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -140 0 0 {name=R6 L=3.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l68 lab=ref}
C {devices/lab_pin.sym} 1400 -110 0 0 {name=l69 lab=d3}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l70 lab=vss}
T {unit} 1420 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -40 0 0 {name=R7 L=3.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l71 lab=d3}
C {devices/lab_pin.sym} 1400 -10 0 0 {name=l72 lab=d4}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l73 lab=vss}
T {unit} 1420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 60 0 0 {name=R8 L=3.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l74 lab=d4}
C {devices/lab_pin.sym} 1400 90 0 0 {name=l75 lab=d5}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l76 lab=vss}
T {unit} 1420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 160 0 0 {name=R9 L=3.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l77 lab=d5}
C {devices/lab_pin.sym} 1400 190 0 0 {name=l78 lab=d6}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l79 lab=vss}
T {unit} 1420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 260 0 0 {name=R10 L=3.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l80 lab=d6}
C {devices/lab_pin.sym} 1400 290 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l82 lab=vss}
T {unit} 1420 240 0 0 0.2 0.2 {}

T {symmetrical OTA: rep above ref pushes vbp up} 1800 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -60 0 0 {name=M14 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l83 lab=rep}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l84 lab=ad1}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l86 lab=at}
T {small gate: keeps the rep pole high} 1840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -60 0 0 {name=M15 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l87 lab=ref}
C {devices/lab_pin.sym} 2020 -90 0 0 {name=l88 lab=ad2}
C {devices/lab_pin.sym} 2020 -60 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l90 lab=at}
T {as M14} 2040 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M16 W=2 L=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l91 lab=ib}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l92 lab=at}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l94 lab=vss}
T {30 uA tail} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=M17 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l95 lab=ad1}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l98 lab=ad1}
T {low-Vt diode: headroom for M14} 1840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=M18 W=2 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l99 lab=ad1}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l102 lab=vbp}
T {x4 into vbp: 10 ns settling into 7 pF of load gates} 2040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -300 0 0 {name=M19 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l103 lab=ad2}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2220 -270 0 0 {name=l106 lab=ad2}
T {as M17} 2240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -300 0 0 {name=M20 W=2 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l107 lab=ad2}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l110 lab=nd}
T {as M18} 2440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -60 0 0 {name=M21 W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l111 lab=nd}
C {devices/lab_pin.sym} 2220 -90 0 0 {name=l112 lab=nd}
C {devices/lab_pin.sym} 2220 -60 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l114 lab=vss}
T {pull-down mirror} 2240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -60 0 0 {name=M22 W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -60 0 0 {name=l115 lab=nd}
C {devices/lab_pin.sym} 2420 -90 0 0 {name=l116 lab=vbp}
C {devices/lab_pin.sym} 2420 -60 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l118 lab=vss}
T {as M21} 2440 -110 0 0 0.2 0.2 {}
