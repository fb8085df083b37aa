v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ovr_pulse: fixed-width override pulse, one each reference cycle} -520 -1300 0 0 0.35 0.35 {}
T {ports} -520 -1060 0 0 0.25 0.25 {}
C {devices/iopin.sym} -500 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -920 0 0 {name=p3 lab=smp_clk}
C {devices/ipin.sym} -500 -880 0 0 {name=p4 lab=force_up}
C {devices/ipin.sym} -500 -840 0 0 {name=p5 lab=force_dn}
C {devices/iopin.sym} -500 -800 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -500 -760 0 0 {name=p7 lab=vcas}
C {devices/opin.sym} -500 -720 0 0 {name=p8 lab=pulse_up}
C {devices/opin.sym} -500 -680 0 0 {name=p9 lab=pulse_dn}

T {clock: the pulse starts on the falling edge of smp_clk, half a period clear of the force changes} -20 -1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1a lab=ckb}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l1b lab=smp_clk}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l1c lab=vss}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l1d lab=vss}
T {minimum: small load on smp_clk} 40 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 0 {name=l2a lab=vdd}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l2b lab=smp_clk}
C {devices/lab_pin.sym} 320 -970 0 0 {name=l2c lab=ckb}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l2d lab=vdd}
T {W=0.84} 340 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1030 0 0 {name=l3a lab=ck}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l3b lab=ckb}
C {devices/lab_pin.sym} 620 -970 0 0 {name=l3c lab=vss}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l3d lab=vss}
T {minimum} 640 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1000 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1030 0 0 {name=l4a lab=vdd}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l4b lab=ckb}
C {devices/lab_pin.sym} 920 -970 0 0 {name=l4c lab=ck}
C {devices/lab_pin.sym} 920 -1000 0 0 {name=l4d lab=vdd}
T {W=0.84} 940 -960 0 0 0.2 0.2 {}

T {timer: two units of the pump's sink mirror discharge the MIM capacitor from vdd} -20 -820 0 0 0.25 0.25 {}
T {The width is C (vdd - Vm) / 2 Iunit and the pump's override current is 3 Iunit, so the charge a pulse does not depend on the bias current.} -20 -790 0 0 0.2 0.2 {}
T {The sink is steered to vdd as soon as the pulse ends. Left on the timer, it would pull the node to ground, collapse the cascode and kick vbn, which the pump's sink shares.} -20 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -650 0 0 {name=M5 W=8 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l5a lab=nc}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l5b lab=vbn_f}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l5c lab=vss}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l5d lab=vss}
T {W=8 L=1: two pump units, 20 uA at 27 C} 40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -650 0 0 {name=M6 W=3 L=0.25 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -680 0 0 {name=l6a lab=nd}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l6b lab=vcas_f}
C {devices/lab_pin.sym} 320 -620 0 0 {name=l6c lab=nc}
C {devices/lab_pin.sym} 320 -650 0 0 {name=l6d lab=vss}
T {cascode, as in the pump} 340 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -650 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -680 0 0 {name=l7a lab=tp}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l7b lab=pulse}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l7c lab=nd}
C {devices/lab_pin.sym} 620 -650 0 0 {name=l7d lab=vss}
T {W=1: steers the sink to the timer during the pulse} 640 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -650 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -680 0 0 {name=l8a lab=vdd}
C {devices/lab_pin.sym} 880 -650 0 0 {name=l8b lab=pulse_b}
C {devices/lab_pin.sym} 920 -620 0 0 {name=l8c lab=nd}
C {devices/lab_pin.sym} 920 -650 0 0 {name=l8d lab=vss}
T {W=1: steers it to vdd otherwise} 940 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -650 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -680 0 0 {name=l9a lab=vdd}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l9b lab=pulse}
C {devices/lab_pin.sym} 1220 -620 0 0 {name=l9c lab=tp}
C {devices/lab_pin.sym} 1220 -650 0 0 {name=l9d lab=vdd}
T {W=1: precharge to vdd outside the pulse} 1240 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -650 0 0 {name=C1 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -680 0 0 {name=l10a lab=tp}
C {devices/lab_pin.sym} 1500 -620 0 0 {name=l10b lab=vss}
T {about 45 fF: with the node parasitics and the latch, a 2.8 ns pulse at 20 uA} 1520 -610 0 0 0.2 0.2 {}

T {bias filters: the timer's switching must not reach vbn and vcas, which set the pump's own currents} 1800 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 -650 0 0 {name=R1 L=14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -680 0 0 {name=l43a lab=vbn}
C {devices/lab_pin.sym} 1800 -620 0 0 {name=l43b lab=vbn_f}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l43c lab=vss}
T {L=14: about 100 kohm, no dc current} 1820 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -650 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -680 0 0 {name=l44a lab=vbn_f}
C {devices/lab_pin.sym} 2100 -620 0 0 {name=l44b lab=vss}
T {about 100 fF: 10 ns with R1, and 50 times the gate-drain capacitance of M5} 2120 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 -650 0 0 {name=R2 L=14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -680 0 0 {name=l45a lab=vcas}
C {devices/lab_pin.sym} 2400 -620 0 0 {name=l45b lab=vcas_f}
C {devices/lab_pin.sym} 2380 -650 0 0 {name=l45c lab=vss}
T {L=14: same filter on the cascode gate} 2420 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -650 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -680 0 0 {name=l46a lab=vcas_f}
C {devices/lab_pin.sym} 2700 -620 0 0 {name=l46b lab=vss}
T {about 100 fF} 2720 -610 0 0 0.2 0.2 {}

T {threshold: the first inverter ends the pulse, two more square the edge} -20 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l11a lab=te}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l11b lab=tp}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l11c lab=vss}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l11d lab=vss}
T {minimum: small load on the timer} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l12a lab=vdd}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l12b lab=tp}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l12c lab=te}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l12d lab=vdd}
T {W=0.84} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l13a lab=teb}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l13b lab=te}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l13c lab=vss}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l13d lab=vss}
T {minimum} 640 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -380 0 0 {name=l14a lab=vdd}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l14b lab=te}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l14c lab=teb}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l14d lab=vdd}
T {W=0.84} 940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -350 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l15a lab=done}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l15b lab=teb}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l15c lab=vss}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l15d lab=vss}
T {minimum} 1240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -350 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -380 0 0 {name=l16a lab=vdd}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l16b lab=teb}
C {devices/lab_pin.sym} 1520 -320 0 0 {name=l16c lab=done}
C {devices/lab_pin.sym} 1520 -350 0 0 {name=l16d lab=vdd}
T {W=0.84} 1540 -310 0 0 0.2 0.2 {}

T {pulse: smp_clk low and the expiry latch clear} -20 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l17a lab=pulse}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l17b lab=ck}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l17c lab=vss}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l17d lab=vss}
T {minimum: nor2} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l18a lab=pulse}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l18b lab=done_l}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l18c lab=vss}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l18d lab=vss}
T {minimum: nor2} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=M18 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l19a lab=vdd}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l19b lab=ck}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l19c lab=np1}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l19d lab=vdd}
T {W=1.68: nor2 stack} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=M19 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l20a lab=np1}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l20b lab=done_l}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l20c lab=pulse}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l20d lab=vdd}
T {W=1.68: nor2 stack} 940 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l41a lab=pulse_b}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l41b lab=pulse}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l41c lab=vss}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l41d lab=vss}
T {minimum: steering phase} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -50 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l42a lab=vdd}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l42b lab=pulse}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l42c lab=pulse_b}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l42d lab=vdd}
T {W=0.84} 1540 -10 0 0 0.2 0.2 {}

T {expiry latch: set when the timer trips, cleared while smp_clk is high} 1800 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -50 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l33a lab=done_l}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l33b lab=ck}
C {devices/lab_pin.sym} 1820 -20 0 0 {name=l33c lab=vss}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l33d lab=vss}
T {minimum: nor2} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -50 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -80 0 0 {name=l34a lab=done_l}
C {devices/lab_pin.sym} 2080 -50 0 0 {name=l34b lab=done_lb}
C {devices/lab_pin.sym} 2120 -20 0 0 {name=l34c lab=vss}
C {devices/lab_pin.sym} 2120 -50 0 0 {name=l34d lab=vss}
T {minimum: nor2} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -50 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l35a lab=vdd}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l35b lab=ck}
C {devices/lab_pin.sym} 2420 -20 0 0 {name=l35c lab=nl1}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l35d lab=vdd}
T {W=0.84: nor2 stack} 2440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -50 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -80 0 0 {name=l36a lab=nl1}
C {devices/lab_pin.sym} 2680 -50 0 0 {name=l36b lab=done_lb}
C {devices/lab_pin.sym} 2720 -20 0 0 {name=l36c lab=done_l}
C {devices/lab_pin.sym} 2720 -50 0 0 {name=l36d lab=vdd}
T {W=0.84: nor2 stack} 2740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 50 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 20 0 0 {name=l37a lab=done_lb}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l37b lab=done}
C {devices/lab_pin.sym} 1820 80 0 0 {name=l37c lab=vss}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l37d lab=vss}
T {minimum: nor2} 1840 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 50 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 20 0 0 {name=l38a lab=done_lb}
C {devices/lab_pin.sym} 2080 50 0 0 {name=l38b lab=done_l}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l38c lab=vss}
C {devices/lab_pin.sym} 2120 50 0 0 {name=l38d lab=vss}
T {minimum: nor2} 2140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 50 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 20 0 0 {name=l39a lab=vdd}
C {devices/lab_pin.sym} 2380 50 0 0 {name=l39b lab=done}
C {devices/lab_pin.sym} 2420 80 0 0 {name=l39c lab=nl2}
C {devices/lab_pin.sym} 2420 50 0 0 {name=l39d lab=vdd}
T {W=0.84: nor2 stack} 2440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 50 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 20 0 0 {name=l40a lab=nl2}
C {devices/lab_pin.sym} 2680 50 0 0 {name=l40b lab=done_l}
C {devices/lab_pin.sym} 2720 80 0 0 {name=l40c lab=done_lb}
C {devices/lab_pin.sym} 2720 50 0 0 {name=l40d lab=vdd}
T {W=0.84: nor2 stack} 2740 90 0 0 0.2 0.2 {}

T {output gates: pulse_up = force_up and pulse, pulse_dn = force_dn and pulse} -20 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21a lab=pu_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21b lab=pulse}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21c lab=nu1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l21d lab=vss}
T {W=0.84: nand2 stack, pulse on the top input} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l22a lab=nu1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22b lab=force_up}
C {devices/lab_pin.sym} 320 230 0 0 {name=l22c lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l22d lab=vss}
T {W=0.84: nand2 stack} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l23a lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l23b lab=pulse}
C {devices/lab_pin.sym} 620 230 0 0 {name=l23c lab=pu_b}
C {devices/lab_pin.sym} 620 200 0 0 {name=l23d lab=vdd}
T {W=0.84} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l24a lab=vdd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l24b lab=force_up}
C {devices/lab_pin.sym} 920 230 0 0 {name=l24c lab=pu_b}
C {devices/lab_pin.sym} 920 200 0 0 {name=l24d lab=vdd}
T {W=0.84} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l25a lab=pulse_up}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l25b lab=pu_b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l25c lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l25d lab=vss}
T {W=1: drives the detector's force input and its wire} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l26a lab=vdd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l26b lab=pu_b}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l26c lab=pulse_up}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l26d lab=vdd}
T {W=2: balanced edges} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l27a lab=pd_b}
C {devices/lab_pin.sym} -20 450 0 0 {name=l27b lab=pulse}
C {devices/lab_pin.sym} 20 480 0 0 {name=l27c lab=nd1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l27d lab=vss}
T {W=0.84: mirror of M20} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 0 {name=l28a lab=nd1}
C {devices/lab_pin.sym} 280 450 0 0 {name=l28b lab=force_dn}
C {devices/lab_pin.sym} 320 480 0 0 {name=l28c lab=vss}
C {devices/lab_pin.sym} 320 450 0 0 {name=l28d lab=vss}
T {W=0.84: mirror of M21} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l29a lab=vdd}
C {devices/lab_pin.sym} 580 450 0 0 {name=l29b lab=pulse}
C {devices/lab_pin.sym} 620 480 0 0 {name=l29c lab=pd_b}
C {devices/lab_pin.sym} 620 450 0 0 {name=l29d lab=vdd}
T {W=0.84} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 0 {name=l30a lab=vdd}
C {devices/lab_pin.sym} 880 450 0 0 {name=l30b lab=force_dn}
C {devices/lab_pin.sym} 920 480 0 0 {name=l30c lab=pd_b}
C {devices/lab_pin.sym} 920 450 0 0 {name=l30d lab=vdd}
T {W=0.84} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l31a lab=pulse_dn}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l31b lab=pd_b}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l31c lab=vss}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l31d lab=vss}
T {W=1: mirror of M24} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l32a lab=vdd}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l32b lab=pd_b}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l32c lab=pulse_dn}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l32d lab=vdd}
T {W=2: mirror of M25} 1540 490 0 0 0.2 0.2 {}
