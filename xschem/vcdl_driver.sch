v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_driver: CMOS clock to the differential levels of a delay stage} -600 -560 0 0 0.35 0.35 {}
T {ports} -600 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=in}
C {devices/opin.sym} -600 -320 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=outn}
C {devices/ipin.sym} -600 -240 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -600 -200 0 0 {name=p7 lab=vbcas}
C {devices/ipin.sym} -600 -160 0 0 {name=p8 lab=vbp}

T {complementary drive; both edges see the same inverter skew} -600 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 60 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 60 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -580 30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -580 60 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -580 90 0 0 {name=l4 lab=a}
T {small input load for the corrector} -560 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 200 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} -580 170 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} -580 200 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 230 0 0 {name=l8 lab=vss}
T {half the PMOS width} -560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 60 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 60 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} -380 30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -380 60 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -380 90 0 0 {name=l12 lab=b}
T {as M7} -360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 200 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} -380 170 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} -380 200 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -380 230 0 0 {name=l16 lab=vss}
T {as M8} -360 160 0 0 0.2 0.2 {}

T {loads, as the delay stage} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 W=2.8 L=3 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l17 lab=vbp_f}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l20 lab=outn}
T {same load as a stage: same levels} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M4 W=2.8 L=3 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l21 lab=vbp_f}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l24 lab=outp}
T {as M3} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -300 0 0 {name=R1 L=140 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l27 lab=vss}
T {as the stage} 220 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -300 0 0 {name=R2 L=140 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l30 lab=vss}
T {as the stage} 620 -360 0 0 0.2 0.2 {}

T {input pair} 0 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1 W=6 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l31 lab=b}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l32 lab=outn}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l34 lab=t}
T {as the stage} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=M2 W=6 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l35 lab=a}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l36 lab=outp}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l38 lab=t}
T {as the stage} 440 -110 0 0 0.2 0.2 {}

T {tail} 0 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M5 W=4 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 140 0 0 {name=l39 lab=vbcas_f}
C {devices/lab_pin.sym} 20 110 0 0 {name=l40 lab=t}
C {devices/lab_pin.sym} 20 140 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 20 170 0 0 {name=l42 lab=c}
T {as the stage} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l43 lab=vbn_f}
C {devices/lab_pin.sym} 20 270 0 0 {name=l44 lab=c}
C {devices/lab_pin.sym} 20 300 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 330 0 0 {name=l46 lab=vss}
T {as the stage} 40 260 0 0 0.2 0.2 {}

T {bias filters} 800 -140 0 0 0.25 0.25 {}
T {The inverters switch both pair gates rail to rail with a skew, so the tail node jumps at every edge. Without these filters the jump reached the shared rails and moved the stage that was switching then by 8 ps.} 800 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 60 0 0 {name=R3 L=128 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 800 90 0 0 {name=l48 lab=vbn_f}
C {devices/lab_pin.sym} 780 60 0 0 {name=l49 lab=vss}
T {128k: 26 ns with C1, far longer than an edge} 820 0 0 0 0.2 0.2 {}
T {high_po, not xhigh_po. An xhigh_po body turns negative above about 200 V across it, and with only a gate and C1 on vbn_f the operating point search at ss with low passives ran vbn_f to 1e15 V and vbn below ground.} 800 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 60 0 0 {name=R4 L=128 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l50 lab=vbcas}
C {devices/lab_pin.sym} 1000 90 0 0 {name=l51 lab=vbcas_f}
C {devices/lab_pin.sym} 980 60 0 0 {name=l52 lab=vss}
T {as R3} 1020 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 60 0 0 {name=R5 L=128 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l54 lab=vbp_f}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l55 lab=vss}
T {as R3} 1220 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 220 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 0 {name=l56 lab=vbn_f}
C {devices/lab_pin.sym} 800 250 0 0 {name=l57 lab=vss}
T {10 x 10 um: 0.2 pF} 820 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 220 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l58 lab=vbcas_f}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l59 lab=vss}
T {as C1} 1020 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 220 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l60 lab=vbp_f}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l61 lab=vdd}
T {as C1, to vdd: the loads' gates move with it} 1220 260 0 0 0.2 0.2 {}
