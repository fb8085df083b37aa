v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_stage: NMOS pair, triode PMOS and poly loads, cascoded tail, switched-capacitor band} -600 -560 0 0 0.35 0.35 {}
T {ports} -600 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -600 -320 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -600 -240 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -600 -200 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -600 -160 0 0 {name=p8 lab=vbcas}
C {devices/ipin.sym} -600 -120 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -600 -80 0 0 {name=p10 lab=band0}
C {devices/ipin.sym} -600 -40 0 0 {name=p11 lab=band1}
C {devices/ipin.sym} -600 0 0 0 {name=p12 lab=band2}
C {devices/ipin.sym} -600 40 0 0 {name=p13 lab=band0b}
C {devices/ipin.sym} -600 80 0 0 {name=p14 lab=band1b}
C {devices/ipin.sym} -600 120 0 0 {name=p15 lab=band2b}

T {loads} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 W=2.8 L=3 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l4 lab=outn}
T {W/L 3.7 in all: vbp stays above 0.15 V at 1.3 V, ss} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M4 W=2.8 L=3 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l8 lab=outp}
T {34 um2 a side for matching} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -300 0 0 {name=R1 L=140 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l11 lab=vss}
T {32k: 1.5x the load at 0.4 V, keeps the load linear} 220 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -300 0 0 {name=R2 L=140 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=vss}
T {as R1} 620 -360 0 0 0.2 0.2 {}

T {input pair} 0 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1 W=6 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l16 lab=outn}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l18 lab=t}
T {24 um2: about 1 mV offset sigma} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=M2 W=6 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l19 lab=inn}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l20 lab=outp}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l22 lab=t}
T {short L: full switching at a 0.5 V swing} 440 -110 0 0 0.2 0.2 {}

T {tail} 0 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M5 W=4 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 140 0 0 {name=l23 lab=vbcas}
C {devices/lab_pin.sym} 20 110 0 0 {name=l24 lab=t}
C {devices/lab_pin.sym} 20 140 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 170 0 0 {name=l26 lab=c}
T {cascode, small overdrive} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 20 270 0 0 {name=l28 lab=c}
C {devices/lab_pin.sym} 20 300 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 330 0 0 {name=l30 lab=vss}
T {four tail units; the replica has two} 40 260 0 0 0.2 0.2 {}

T {band capacitors, code 0 fastest} 800 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l32 lab=bp0}
T {53 fF unit: first band step 1.2} 820 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l34 lab=bp1}
T {2 units} 1020 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l35 lab=outp}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l36 lab=bp2}
T {4 units} 1220 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l38 lab=bn0}
T {as C1} 1420 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -300 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l40 lab=bn1}
T {as C2} 1620 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l42 lab=bn2}
T {as C3} 1820 -360 0 0 0.2 0.2 {}

T {band switches: an on plate is held at vdd, where the tap load returns, so a band step moves it by at most the swing} 800 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=S1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l100 lab=band0b}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l103 lab=bp0}
T {3.7 kohm on at tt: 0.2 ns with C1; a wider drain loads every off plate} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=S2 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l104 lab=band1b}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l107 lab=bp1}
T {scaled with its capacitor} 1040 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=S3 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l108 lab=band2b}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l111 lab=bp2}
T {scaled with its capacitor} 1240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=S4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l112 lab=band0b}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l115 lab=bn0}
T {as S1} 1440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=S5 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l116 lab=band1b}
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l119 lab=bn1}
T {as S2} 1640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -60 0 0 {name=S6 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l120 lab=band2b}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l123 lab=bn2}
T {as S3} 1840 -110 0 0 0.2 0.2 {}
T {plate ties: an off plate is held at its own tap, so it carries no charge from the band before and never leaves the tap range} 800 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 140 0 0 {name=T1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 140 0 0 {name=l124 lab=band0}
C {devices/lab_pin.sym} 820 110 0 0 {name=l125 lab=outp}
C {devices/lab_pin.sym} 820 140 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 820 170 0 0 {name=l127 lab=bp0}
T {minimum: it sets only the DC level, C1 carries the edge} 840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 140 0 0 {name=T2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 140 0 0 {name=l128 lab=band1}
C {devices/lab_pin.sym} 1020 110 0 0 {name=l129 lab=outp}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l131 lab=bp1}
T {as T1} 1040 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=T3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l132 lab=band2}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l133 lab=outp}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l135 lab=bp2}
T {as T1: 10 to 15 kohm, 3 ns with C3} 1240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 140 0 0 {name=T4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l136 lab=band0}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l137 lab=outn}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l139 lab=bn0}
T {as T1} 1440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 140 0 0 {name=T5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 140 0 0 {name=l140 lab=band1}
C {devices/lab_pin.sym} 1620 110 0 0 {name=l141 lab=outn}
C {devices/lab_pin.sym} 1620 140 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l143 lab=bn1}
T {as T1} 1640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 140 0 0 {name=T6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 140 0 0 {name=l144 lab=band2}
C {devices/lab_pin.sym} 1820 110 0 0 {name=l145 lab=outn}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l147 lab=bn2}
T {as T1} 1840 100 0 0 0.2 0.2 {}
