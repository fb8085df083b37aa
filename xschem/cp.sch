v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: cascoded current-steering charge pump, 15 x ibp, override at 3 x ibp} -520 -1250 0 0 0.35 0.35 {}
T {ports} -520 -1060 0 0 0.25 0.25 {}
C {devices/iopin.sym} -500 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -920 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -500 -880 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -500 -840 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -500 -800 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} -500 -760 0 0 {name=p7 lab=ovr}
C {devices/iopin.sym} -500 -720 0 0 {name=p8 lab=vctl}
C {devices/iopin.sym} -500 -680 0 0 {name=p9 lab=ibp}
C {devices/ipin.sym} -500 -640 0 0 {name=p10 lab=preset}
C {devices/iopin.sym} -500 -600 0 0 {name=p11 lab=vmid}
C {devices/iopin.sym} -500 -560 0 0 {name=p12 lab=vbn}

T {bias: ibp enters the nmos leg at the cascode gate, the resistor drop sets the source margin} -40 -1080 0 0 0.25 0.25 {}
T {The reference legs copy the output stacks exactly, so every mirror unit sees the drain voltage of its output unit.} -40 -1050 0 0 0.2 0.2 {}
T {vbn leaves the cell for the override pulse timer, whose current is then a fixed ratio of the override current.} -40 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -900 0 0 {name=R1 L=3.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l101a lab=ibp}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l101b lab=vbn}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l101c lab=vss}
T {L=3.5: about 0.25 V at 10 uA, nmos source margin} 20 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=M1 W=3 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 0 0 {name=l1a lab=vbn}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l1b lab=ibp}
C {devices/lab_pin.sym} 320 -870 0 0 {name=l1c lab=rn}
C {devices/lab_pin.sym} 320 -900 0 0 {name=l1d lab=vss}
T {cascode unit, one of M9} 340 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=M2 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -930 0 0 {name=l2a lab=rn}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l2b lab=vbn}
C {devices/lab_pin.sym} 620 -870 0 0 {name=l2c lab=vss}
C {devices/lab_pin.sym} 620 -900 0 0 {name=l2d lab=vss}
T {W=8 L=1: 10 uA unit; its area sets how well up and down currents match} 640 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -900 0 0 {name=M3 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -930 0 0 {name=l3a lab=nb1}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l3b lab=vbn}
C {devices/lab_pin.sym} 920 -870 0 0 {name=l3c lab=vss}
C {devices/lab_pin.sym} 920 -900 0 0 {name=l3d lab=vss}
T {nmos unit feeding the pmos leg} 940 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -900 0 0 {name=M4 W=3 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -930 0 0 {name=l4a lab=vcp}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l4b lab=ibp}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l4c lab=nb1}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l4d lab=vss}
T {cascode unit} 1240 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -900 0 0 {name=R2 L=2.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -930 0 0 {name=l102a lab=vbp}
C {devices/lab_pin.sym} 1500 -870 0 0 {name=l102b lab=vcp}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l102c lab=vss}
T {L=2.5: about 0.2 V, pmos source margin kept small for 1.3 V compliance at 1.71 V} 1520 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=M5 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -930 0 0 {name=l5a lab=rp}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l5b lab=vcp}
C {devices/lab_pin.sym} 1820 -870 0 0 {name=l5c lab=vbp}
C {devices/lab_pin.sym} 1820 -900 0 0 {name=l5d lab=vdd}
T {cascode unit, one of M14} 1840 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -900 0 0 {name=M6 W=24 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -930 0 0 {name=l6a lab=vdd}
C {devices/lab_pin.sym} 2080 -900 0 0 {name=l6b lab=vbp}
C {devices/lab_pin.sym} 2120 -870 0 0 {name=l6c lab=rp}
C {devices/lab_pin.sym} 2120 -900 0 0 {name=l6d lab=vdd}
T {W=24 L=1: 10 uA pmos unit, area for matching as the nmos unit} 2140 -860 0 0 0.2 0.2 {}

T {sink and source: 3 + 8 units each, cascode, steering pair to vctl or the dummy node x} -40 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=M7 W=8 L=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l7a lab=ns}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l7b lab=vbn}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l7c lab=vss}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l7d lab=vss}
T {3 override units, always on} 40 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -550 0 0 {name=M8 W=8 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -580 0 0 {name=l8a lab=ns}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l8b lab=gn12}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l8c lab=vss}
C {devices/lab_pin.sym} 320 -550 0 0 {name=l8d lab=vss}
T {8 units, off in override: 110 uA sets g for 1.5 to 8 MHz at every corner} 340 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -550 0 0 {name=M9 W=3 L=0.25 nf=1 mult=11 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l9a lab=sn}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l9b lab=ibp}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l9c lab=ns}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l9d lab=vss}
T {L=0.25: short cascode keeps the switch node small} 640 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -550 0 0 {name=M10 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -580 0 0 {name=l10a lab=vctl}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l10b lab=dn}
C {devices/lab_pin.sym} 920 -520 0 0 {name=l10c lab=sn}
C {devices/lab_pin.sym} 920 -550 0 0 {name=l10d lab=vss}
T {lvt W=8: small drop at vctl = 0.4 V} 940 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -550 0 0 {name=M11 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -580 0 0 {name=l11a lab=x}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l11b lab=dnb}
C {devices/lab_pin.sym} 1220 -520 0 0 {name=l11c lab=sn}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l11d lab=vss}
T {dummy side, equal to M10} 1240 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -550 0 0 {name=M12 W=24 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -580 0 0 {name=l12a lab=vdd}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l12b lab=vbp}
C {devices/lab_pin.sym} 1520 -520 0 0 {name=l12c lab=ps}
C {devices/lab_pin.sym} 1520 -550 0 0 {name=l12d lab=vdd}
T {3 override units, always on} 1540 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -550 0 0 {name=M13 W=24 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -580 0 0 {name=l13a lab=vdd}
C {devices/lab_pin.sym} 1780 -550 0 0 {name=l13b lab=gp12}
C {devices/lab_pin.sym} 1820 -520 0 0 {name=l13c lab=ps}
C {devices/lab_pin.sym} 1820 -550 0 0 {name=l13d lab=vdd}
T {8 units, off in override} 1840 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -550 0 0 {name=M14 W=6 L=0.2 nf=1 mult=11 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -580 0 0 {name=l14a lab=ps}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=l14b lab=vcp}
C {devices/lab_pin.sym} 2120 -520 0 0 {name=l14c lab=sp}
C {devices/lab_pin.sym} 2120 -550 0 0 {name=l14d lab=vdd}
T {L=0.2: short cascode keeps the switch node small} 2140 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -550 0 0 {name=M15 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -580 0 0 {name=l15a lab=sp}
C {devices/lab_pin.sym} 2380 -550 0 0 {name=l15b lab=upb}
C {devices/lab_pin.sym} 2420 -520 0 0 {name=l15c lab=vctl}
C {devices/lab_pin.sym} 2420 -550 0 0 {name=l15d lab=vdd}
T {lvt W=12: 0.05 V drop at vctl = 1.3 V, ss} 2440 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -550 0 0 {name=M16 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -580 0 0 {name=l16a lab=sp}
C {devices/lab_pin.sym} 2680 -550 0 0 {name=l16b lab=up}
C {devices/lab_pin.sym} 2720 -520 0 0 {name=l16c lab=x}
C {devices/lab_pin.sym} 2720 -550 0 0 {name=l16d lab=vdd}
T {dummy side, equal to M15} 2740 -510 0 0 0.2 0.2 {}

T {override: the 8-unit gates go to the off rail, three units of ibp remain} -40 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l17a lab=ovrb}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l17b lab=ovr}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l17c lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l17d lab=vss}
T {minimum: static control} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l18a lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l18b lab=ovr}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l18c lab=ovrb}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l18d lab=vdd}
T {minimum: static control} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l19a lab=gn12}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l19b lab=ovrb}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l19c lab=vbn}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l19d lab=vss}
T {pass gate vbn to gn12, no dc current} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l20a lab=vbn}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l20b lab=ovr}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l20c lab=gn12}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l20d lab=vdd}
T {pass gate} 940 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l21a lab=gn12}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l21b lab=ovr}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l21c lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l21d lab=vss}
T {gn12 off in override} 1240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l22a lab=gp12}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l22b lab=ovrb}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l22c lab=vbp}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l22d lab=vss}
T {pass gate vbp to gp12} 1540 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l23a lab=vbp}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l23b lab=ovr}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l23c lab=gp12}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l23d lab=vdd}
T {pass gate} 1840 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l24a lab=vdd}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l24b lab=ovrb}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l24c lab=gp12}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l24d lab=vdd}
T {gp12 off in override} 2140 -160 0 0 0.2 0.2 {}

T {dummy-node follower: nmos-input and pmos-input halves in parallel hold x at vctl from 0.4 to 1.3 V} -40 0 0 0 0.25 0.25 {}
T {x absorbs the source and sink currents that are steered away from vctl, so its error to vctl sets the charge shared at each switching.} -40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M25 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l25a lab=oa}
C {devices/lab_pin.sym} -20 150 0 0 {name=l25b lab=vctl}
C {devices/lab_pin.sym} 20 180 0 0 {name=l25c lab=ot}
C {devices/lab_pin.sym} 20 150 0 0 {name=l25d lab=vss}
T {lvt L=1: input pair} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=M26 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l26a lab=x}
C {devices/lab_pin.sym} 280 150 0 0 {name=l26b lab=x}
C {devices/lab_pin.sym} 320 180 0 0 {name=l26c lab=ot}
C {devices/lab_pin.sym} 320 150 0 0 {name=l26d lab=vss}
T {input pair, unity feedback} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=M27 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l27a lab=vdd}
C {devices/lab_pin.sym} 580 150 0 0 {name=l27b lab=oa}
C {devices/lab_pin.sym} 620 180 0 0 {name=l27c lab=oa}
C {devices/lab_pin.sym} 620 150 0 0 {name=l27d lab=vdd}
T {lvt load: headroom at vctl = 1.3 V} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=M28 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 0 {name=l28a lab=vdd}
C {devices/lab_pin.sym} 880 150 0 0 {name=l28b lab=oa}
C {devices/lab_pin.sym} 920 180 0 0 {name=l28c lab=x}
C {devices/lab_pin.sym} 920 150 0 0 {name=l28d lab=vdd}
T {mirror load} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M29 W=8 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l29a lab=ot}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l29b lab=vbn}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l29c lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l29d lab=vss}
T {2 units: 20 uA tail for gm} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 150 0 0 {name=M30 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l30a lab=pt}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l30b lab=vctl}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l30c lab=ob}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l30d lab=vdd}
T {lvt L=1: input pair, works down to vctl = 0.4 V} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 150 0 0 {name=M31 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l31a lab=pt}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l31b lab=x}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l31c lab=x}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l31d lab=vdd}
T {input pair, unity feedback} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 150 0 0 {name=M32 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l32a lab=ob}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l32b lab=ob}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l32c lab=vss}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l32d lab=vss}
T {lvt load: headroom at vctl = 0.4 V} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 150 0 0 {name=M33 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l33a lab=x}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l33b lab=ob}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l33c lab=vss}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l33d lab=vss}
T {mirror load} 2440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 150 0 0 {name=M34 W=24 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 120 0 0 {name=l34a lab=vdd}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l34b lab=vbp}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l34c lab=pt}
C {devices/lab_pin.sym} 2720 150 0 0 {name=l34d lab=vdd}
T {2 units: 20 uA tail} 2740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 150 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 120 0 0 {name=l103a lab=x}
C {devices/lab_pin.sym} 3100 180 0 0 {name=l103b lab=vss}
T {1 pF: x moves 30 mV for a 0.2 ns single-sided pulse} 3120 190 0 0 0.2 0.2 {}

T {preset: vctl to vmid, slow through the bias ladder} -40 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35a lab=presetb}
C {devices/lab_pin.sym} -20 500 0 0 {name=l35b lab=preset}
C {devices/lab_pin.sym} 20 530 0 0 {name=l35c lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l35d lab=vss}
T {minimum: static control} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l36a lab=vdd}
C {devices/lab_pin.sym} 280 500 0 0 {name=l36b lab=preset}
C {devices/lab_pin.sym} 320 530 0 0 {name=l36c lab=presetb}
C {devices/lab_pin.sym} 320 500 0 0 {name=l36d lab=vdd}
T {minimum: static control} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l37a lab=vctl}
C {devices/lab_pin.sym} 580 500 0 0 {name=l37b lab=preset}
C {devices/lab_pin.sym} 620 530 0 0 {name=l37c lab=vmid}
C {devices/lab_pin.sym} 620 500 0 0 {name=l37d lab=vss}
T {W=1: a few kohm, small beside the ladder} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M38 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l38a lab=vmid}
C {devices/lab_pin.sym} 880 500 0 0 {name=l38b lab=presetb}
C {devices/lab_pin.sym} 920 530 0 0 {name=l38c lab=vctl}
C {devices/lab_pin.sym} 920 500 0 0 {name=l38d lab=vdd}
T {W=2: passes vmid near mid-rail} 940 540 0 0 0.2 0.2 {}
