v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_pump: differential charge pump of the duty-cycle corrector} -600 -560 0 0 0.35 0.35 {}
T {One source and one sink are steered between the two controls, so their mismatch does not reach the duty. vctrlp falls and vctrln rises while ck is high.} -600 -520 0 0 0.2 0.2 {}
T {Cascodes hold the steered nodes still, so no charge moves between vctrlp and vctrln at a switch edge.} -600 -490 0 0 0.2 0.2 {}
T {ports} -600 -420 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -280 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -600 -240 0 0 {name=p4 lab=ckb}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=vctrlp}
C {devices/iopin.sym} -600 -160 0 0 {name=p6 lab=vctrln}
C {devices/iopin.sym} -600 -120 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -600 -80 0 0 {name=p8 lab=preset}

T {bias and sink} -20 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l4 lab=vss}
T {diode for the 10 uA from the bias block; W=8: low overdrive leaves the tails headroom} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M2 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l6 lab=nsnk}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l8 lab=vss}
T {sink, 1:1, 10 uA} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 20 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l10 lab=ntaila}
C {devices/lab_pin.sym} 20 20 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 50 0 0 {name=l12 lab=vss}
T {tail of the vctrlp pair, 1:4, 2.5 uA} 40 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M26 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 180 0 0 {name=l108 lab=ibias}
C {devices/lab_pin.sym} 20 150 0 0 {name=l109 lab=ntailb}
C {devices/lab_pin.sym} 20 180 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 20 210 0 0 {name=l111 lab=vss}
T {tail of the vctrln pair, as M3} 40 130 0 0 0.2 0.2 {}

T {common-mode feedback} 380 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=M4 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l13 lab=vctrlp}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l16 lab=ntaila}
T {L=2, narrow: strong inversion, linear over the control spread} 440 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -140 0 0 {name=M5 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l17 lab=vref}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l18 lab=pcm}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l20 lab=ntaila}
T {same as M4} 440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 20 0 0 {name=M6 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 20 0 0 {name=l21 lab=vctrln}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 420 20 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 50 0 0 {name=l24 lab=ntailb}
T {same as M4} 440 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 20 0 0 {name=M27 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 20 0 0 {name=l112 lab=vref}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l113 lab=pcm}
C {devices/lab_pin.sym} 620 20 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 620 50 0 0 {name=l115 lab=ntailb}
T {same as M4} 640 -30 0 0 0.2 0.2 {}
T {One pair per control, each against vref. The pairs are odd, so the antiphase ripple of the controls cancels in pcm while the common mode sits near vref.} 380 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 180 0 0 {name=M7 W=16 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 180 0 0 {name=l25 lab=pcm}
C {devices/lab_pin.sym} 420 150 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 420 180 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 420 210 0 0 {name=l28 lab=pcm}
T {diode, 1:4 to M8; L=2 keeps the ratio with M8 at 0.3 V} 440 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=M8 W=64 L=2 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 340 0 0 {name=l29 lab=pcm}
C {devices/lab_pin.sym} 420 310 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 420 340 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 370 0 0 {name=l32 lab=nsrc}
T {source, ib at balance, 0 to 2 ib from the rails; W=64: saturated with 0.2 V at 15 uA, the bias block's largest current at 1.71 V} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M9 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l33 lab=pcm}
C {devices/lab_pin.sym} 420 470 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 420 500 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 420 530 0 0 {name=l36 lab=vdd}
T {gate capacitor, about 0.27 pF: with the gates of M7 and M8, about 1.2 pF on pcm, which keeps what is left of the control ripple out of the source current; a larger one slowed the start from a rail} 440 450 0 0 0.2 0.2 {}

T {reference} 780 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M10 W=2.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l37 lab=vref}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l40 lab=vref}
T {replica of the stage control pair, long for a small current: vref tracks the balance point of dcc_stage} 840 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -140 0 0 {name=M11 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l41 lab=vref}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l42 lab=vref}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l44 lab=vss}
T {W ratio 1:5 as the PMOS is the weaker lvt} 840 -190 0 0 0.2 0.2 {}

T {preset} 780 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M24 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l45 lab=preset}
C {devices/lab_pin.sym} 820 70 0 0 {name=l46 lab=vctrlp}
C {devices/lab_pin.sym} 820 100 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 130 0 0 {name=l48 lab=vctrln}
T {W=4: about 2 kohm, so the pump current splits the controls by a few tens of mV} 840 50 0 0 0.2 0.2 {}
T {Preset shorts the controls and leaves their common mode to the feedback, so they sit at its own balance near vref when preset falls. Tying them to vref instead left a common-mode step that took 60 cycles to settle at ss.} 780 180 0 0 0.2 0.2 {}

T {clock inverters} 1180 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l53 lab=ck}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l56 lab=ckb}
T {W=1:0.5 puts the threshold near vdd/2; both switch pairs see ck through this one threshold} 1240 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l57 lab=ck}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l58 lab=ckb}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l60 lab=vss}
T {see M20} 1240 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 20 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 20 0 0 {name=l61 lab=ckb}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l64 lab=ckd}
T {second inverter: ckd drives the vctrlp pair with sharp edges} 1240 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l65 lab=ckb}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l66 lab=ckd}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l68 lab=vss}
T {see M22} 1240 130 0 0 0.2 0.2 {}

T {source steering} 1580 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l69 lab=ckd}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l70 lab=nsrc}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l72 lab=yp}
T {W=1: about 90 mV at 15 uA; wider switches inject enough charge to move the duty} 1640 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -140 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=l73 lab=ckb}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l74 lab=nsrc}
C {devices/lab_pin.sym} 1620 -140 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1620 -110 0 0 {name=l76 lab=yn}
T {same as M12} 1640 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 20 0 0 {name=M14 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 20 0 0 {name=l77 lab=vref}
C {devices/lab_pin.sym} 1620 -10 0 0 {name=l78 lab=yp}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l80 lab=vctrlp}
T {cascode: holds nsrc about 0.5 V above vref whichever side conducts; lvt, W=16 for headroom} 1640 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 180 0 0 {name=M15 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l81 lab=vref}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l82 lab=yn}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l84 lab=vctrln}
T {same as M14} 1640 130 0 0 0.2 0.2 {}

T {sink steering} 1980 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l85 lab=ckd}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l86 lab=xp}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l88 lab=nsnk}
T {minimum switch} 2040 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -140 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l89 lab=ckb}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l90 lab=xn}
C {devices/lab_pin.sym} 2020 -140 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2020 -110 0 0 {name=l92 lab=nsnk}
T {same as M16} 2040 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 20 0 0 {name=M18 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 20 0 0 {name=l93 lab=vref}
C {devices/lab_pin.sym} 2020 -10 0 0 {name=l94 lab=vctrlp}
C {devices/lab_pin.sym} 2020 20 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 50 0 0 {name=l96 lab=xp}
T {cascode: holds nsnk about 0.6 V below vref whichever side conducts; lvt, W=8 for headroom} 2040 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 180 0 0 {name=M19 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 180 0 0 {name=l97 lab=vref}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l98 lab=vctrln}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2020 210 0 0 {name=l100 lab=xn}
T {same as M18} 2040 130 0 0 0.2 0.2 {}

T {control capacitors} 2380 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -300 0 0 {name=C1 model=cap_mim_m3_1 W=22.6 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l101 lab=vctrlp}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l102 lab=vss}
T {1 pF: about 0.4 of the duty error corrected a cycle; with 2 pF the controls took over 64 cycles to leave a rail at ss} 2420 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -140 0 0 {name=C2 model=cap_mim_m3_1 W=22.6 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -170 0 0 {name=l103 lab=vctrln}
C {devices/lab_pin.sym} 2400 -110 0 0 {name=l104 lab=vss}
T {same as C1} 2420 -190 0 0 0.2 0.2 {}
