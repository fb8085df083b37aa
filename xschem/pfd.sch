v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: falling-edge phase-frequency detector with override gates} -520 -1300 0 0 0.35 0.35 {}
T {ports} -520 -1060 0 0 0.25 0.25 {}
C {devices/iopin.sym} -500 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -920 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -500 -880 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -500 -840 0 0 {name=p5 lab=force_up}
C {devices/ipin.sym} -500 -800 0 0 {name=p6 lab=force_dn}
C {devices/ipin.sym} -500 -760 0 0 {name=p7 lab=pd_rst}
C {devices/opin.sym} -500 -720 0 0 {name=p8 lab=up}
C {devices/opin.sym} -500 -680 0 0 {name=p9 lab=upb}
C {devices/opin.sym} -500 -640 0 0 {name=p10 lab=dn}
C {devices/opin.sym} -500 -600 0 0 {name=p11 lab=dnb}

T {input inverters: the only load on phi0 and phi9} -20 -1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1a lab=refb}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l1b lab=ref}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l1c lab=vss}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l1d lab=vss}
T {W=0.42: detector-class tap load, same as fb} 40 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 0 {name=l2a lab=vdd}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l2b lab=ref}
C {devices/lab_pin.sym} 320 -970 0 0 {name=l2c lab=refb}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l2d lab=vdd}
T {W=0.84: same as fb} 340 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1030 0 0 {name=l3a lab=fbb}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l3b lab=fb}
C {devices/lab_pin.sym} 620 -970 0 0 {name=l3c lab=vss}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l3d lab=vss}
T {W=0.42: same as ref} 640 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1000 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1030 0 0 {name=l4a lab=vdd}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l4b lab=fb}
C {devices/lab_pin.sym} 920 -970 0 0 {name=l4c lab=fbb}
C {devices/lab_pin.sym} 920 -1000 0 0 {name=l4d lab=vdd}
T {W=0.84: same as ref} 940 -960 0 0 0.2 0.2 {}

T {up flop: arm latch, set gate, q latch} -20 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l5a lab=arm_u}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l5b lab=refb}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l5c lab=na1}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l5d lab=vss}
T {W=0.84: nand2 stack} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l6a lab=na1}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l6b lab=armb_u}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l6c lab=vss}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l6d lab=vss}
T {W=0.84: nand2 stack} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l7a lab=vdd}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l7b lab=refb}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l7c lab=arm_u}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l7d lab=vdd}
T {W=0.84: arms on ref high} 640 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 0 {name=l8a lab=vdd}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l8b lab=armb_u}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l8c lab=arm_u}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l8d lab=vdd}
T {W=0.84: latch hold} 940 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l9a lab=armb_u}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l9b lab=arm_u}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l9c lab=na2}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l9d lab=vss}
T {W=0.84: nand2 stack} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l10a lab=na2}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l10b lab=rstb}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l10c lab=vss}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l10d lab=vss}
T {W=0.84: nand2 stack} 340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -480 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l11a lab=vdd}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l11b lab=arm_u}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l11c lab=armb_u}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l11d lab=vdd}
T {W=0.84: latch} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -480 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l12a lab=vdd}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l12b lab=rstb}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l12c lab=armb_u}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l12d lab=vdd}
T {W=0.84: reset disarms} 940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M13 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l13a lab=set_u}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l13b lab=arm_u}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l13c lab=na3}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l13d lab=vss}
T {W=1.26: nand3 stack, fast set} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=M14 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l14a lab=na3}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l14b lab=refb}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l14c lab=na4}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l14d lab=vss}
T {W=1.26: nand3 stack} 340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=M15 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l15a lab=na4}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l15b lab=rstb}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l15c lab=vss}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l15d lab=vss}
T {W=1.26: nand3 stack} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -290 0 0 {name=l16a lab=vdd}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l16b lab=arm_u}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l16c lab=set_u}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l16d lab=vdd}
T {W=0.84} 940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l17a lab=vdd}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l17b lab=refb}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l17c lab=set_u}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l17d lab=vdd}
T {W=0.84} 1240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -260 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -290 0 0 {name=l18a lab=vdd}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l18b lab=rstb}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l18c lab=set_u}
C {devices/lab_pin.sym} 1520 -260 0 0 {name=l18d lab=vdd}
T {W=0.84: reset ends the set at once} 1540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l19a lab=q_u}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l19b lab=set_u}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l19c lab=na5}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l19d lab=vss}
T {W=0.84: nand2 stack} 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l20a lab=na5}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l20b lab=qb_u}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l20c lab=vss}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l20d lab=vss}
T {W=0.84: nand2 stack} 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l21a lab=vdd}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l21b lab=set_u}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l21c lab=q_u}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l21d lab=vdd}
T {W=0.84: q rises on the set} 640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -40 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l22a lab=vdd}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l22b lab=qb_u}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l22c lab=q_u}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l22d lab=vdd}
T {W=0.84: latch hold} 940 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l23a lab=qb_u}
C {devices/lab_pin.sym} -20 180 0 0 {name=l23b lab=q_u}
C {devices/lab_pin.sym} 20 210 0 0 {name=l23c lab=na6}
C {devices/lab_pin.sym} 20 180 0 0 {name=l23d lab=vss}
T {W=0.84: nand2 stack} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 0 {name=l24a lab=na6}
C {devices/lab_pin.sym} 280 180 0 0 {name=l24b lab=rstb}
C {devices/lab_pin.sym} 320 210 0 0 {name=l24c lab=vss}
C {devices/lab_pin.sym} 320 180 0 0 {name=l24d lab=vss}
T {W=0.84: nand2 stack} 340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 180 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 150 0 0 {name=l25a lab=vdd}
C {devices/lab_pin.sym} 580 180 0 0 {name=l25b lab=q_u}
C {devices/lab_pin.sym} 620 210 0 0 {name=l25c lab=qb_u}
C {devices/lab_pin.sym} 620 180 0 0 {name=l25d lab=vdd}
T {W=0.84: latch} 640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 180 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 150 0 0 {name=l26a lab=vdd}
C {devices/lab_pin.sym} 880 180 0 0 {name=l26b lab=rstb}
C {devices/lab_pin.sym} 920 210 0 0 {name=l26c lab=qb_u}
C {devices/lab_pin.sym} 920 180 0 0 {name=l26d lab=vdd}
T {W=0.84: reset releases the hold} 940 220 0 0 0.2 0.2 {}

T {dn flop: same as the up flop on fb} 2080 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -730 0 0 {name=l27a lab=arm_d}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l27b lab=fbb}
C {devices/lab_pin.sym} 2120 -670 0 0 {name=l27c lab=nb1}
C {devices/lab_pin.sym} 2120 -700 0 0 {name=l27d lab=vss}
T {W=0.84: mirror of M5} 2140 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -700 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -730 0 0 {name=l28a lab=nb1}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l28b lab=armb_d}
C {devices/lab_pin.sym} 2420 -670 0 0 {name=l28c lab=vss}
C {devices/lab_pin.sym} 2420 -700 0 0 {name=l28d lab=vss}
T {W=0.84: mirror of M6} 2440 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -700 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -730 0 0 {name=l29a lab=vdd}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l29b lab=fbb}
C {devices/lab_pin.sym} 2720 -670 0 0 {name=l29c lab=arm_d}
C {devices/lab_pin.sym} 2720 -700 0 0 {name=l29d lab=vdd}
T {W=0.84: mirror of M7} 2740 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -700 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -730 0 0 {name=l30a lab=vdd}
C {devices/lab_pin.sym} 2980 -700 0 0 {name=l30b lab=armb_d}
C {devices/lab_pin.sym} 3020 -670 0 0 {name=l30c lab=arm_d}
C {devices/lab_pin.sym} 3020 -700 0 0 {name=l30d lab=vdd}
T {W=0.84: mirror of M8} 3040 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -480 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -510 0 0 {name=l31a lab=armb_d}
C {devices/lab_pin.sym} 2080 -480 0 0 {name=l31b lab=arm_d}
C {devices/lab_pin.sym} 2120 -450 0 0 {name=l31c lab=nb2}
C {devices/lab_pin.sym} 2120 -480 0 0 {name=l31d lab=vss}
T {W=0.84: mirror of M9} 2140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -480 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -510 0 0 {name=l32a lab=nb2}
C {devices/lab_pin.sym} 2380 -480 0 0 {name=l32b lab=rstb}
C {devices/lab_pin.sym} 2420 -450 0 0 {name=l32c lab=vss}
C {devices/lab_pin.sym} 2420 -480 0 0 {name=l32d lab=vss}
T {W=0.84: mirror of M10} 2440 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -480 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -510 0 0 {name=l33a lab=vdd}
C {devices/lab_pin.sym} 2680 -480 0 0 {name=l33b lab=arm_d}
C {devices/lab_pin.sym} 2720 -450 0 0 {name=l33c lab=armb_d}
C {devices/lab_pin.sym} 2720 -480 0 0 {name=l33d lab=vdd}
T {W=0.84: mirror of M11} 2740 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -480 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -510 0 0 {name=l34a lab=vdd}
C {devices/lab_pin.sym} 2980 -480 0 0 {name=l34b lab=rstb}
C {devices/lab_pin.sym} 3020 -450 0 0 {name=l34c lab=armb_d}
C {devices/lab_pin.sym} 3020 -480 0 0 {name=l34d lab=vdd}
T {W=0.84: mirror of M12} 3040 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -260 0 0 {name=M35 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -290 0 0 {name=l35a lab=set_d}
C {devices/lab_pin.sym} 2080 -260 0 0 {name=l35b lab=arm_d}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l35c lab=nb3}
C {devices/lab_pin.sym} 2120 -260 0 0 {name=l35d lab=vss}
T {W=1.26: mirror of M13} 2140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -260 0 0 {name=M36 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -290 0 0 {name=l36a lab=nb3}
C {devices/lab_pin.sym} 2380 -260 0 0 {name=l36b lab=fbb}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l36c lab=nb4}
C {devices/lab_pin.sym} 2420 -260 0 0 {name=l36d lab=vss}
T {W=1.26: mirror of M14} 2440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -260 0 0 {name=M37 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -290 0 0 {name=l37a lab=nb4}
C {devices/lab_pin.sym} 2680 -260 0 0 {name=l37b lab=rstb}
C {devices/lab_pin.sym} 2720 -230 0 0 {name=l37c lab=vss}
C {devices/lab_pin.sym} 2720 -260 0 0 {name=l37d lab=vss}
T {W=1.26: mirror of M15} 2740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -260 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -290 0 0 {name=l38a lab=vdd}
C {devices/lab_pin.sym} 2980 -260 0 0 {name=l38b lab=arm_d}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l38c lab=set_d}
C {devices/lab_pin.sym} 3020 -260 0 0 {name=l38d lab=vdd}
T {W=0.84: mirror of M16} 3040 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -260 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -290 0 0 {name=l39a lab=vdd}
C {devices/lab_pin.sym} 3280 -260 0 0 {name=l39b lab=fbb}
C {devices/lab_pin.sym} 3320 -230 0 0 {name=l39c lab=set_d}
C {devices/lab_pin.sym} 3320 -260 0 0 {name=l39d lab=vdd}
T {W=0.84: mirror of M17} 3340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -260 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -290 0 0 {name=l40a lab=vdd}
C {devices/lab_pin.sym} 3580 -260 0 0 {name=l40b lab=rstb}
C {devices/lab_pin.sym} 3620 -230 0 0 {name=l40c lab=set_d}
C {devices/lab_pin.sym} 3620 -260 0 0 {name=l40d lab=vdd}
T {W=0.84: mirror of M18} 3640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -40 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l41a lab=q_d}
C {devices/lab_pin.sym} 2080 -40 0 0 {name=l41b lab=set_d}
C {devices/lab_pin.sym} 2120 -10 0 0 {name=l41c lab=nb5}
C {devices/lab_pin.sym} 2120 -40 0 0 {name=l41d lab=vss}
T {W=0.84: mirror of M19} 2140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -40 0 0 {name=M42 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l42a lab=nb5}
C {devices/lab_pin.sym} 2380 -40 0 0 {name=l42b lab=qb_d}
C {devices/lab_pin.sym} 2420 -10 0 0 {name=l42c lab=vss}
C {devices/lab_pin.sym} 2420 -40 0 0 {name=l42d lab=vss}
T {W=0.84: mirror of M20} 2440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -40 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=l43a lab=vdd}
C {devices/lab_pin.sym} 2680 -40 0 0 {name=l43b lab=set_d}
C {devices/lab_pin.sym} 2720 -10 0 0 {name=l43c lab=q_d}
C {devices/lab_pin.sym} 2720 -40 0 0 {name=l43d lab=vdd}
T {W=0.84: mirror of M21} 2740 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -40 0 0 {name=M44 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -70 0 0 {name=l44a lab=vdd}
C {devices/lab_pin.sym} 2980 -40 0 0 {name=l44b lab=qb_d}
C {devices/lab_pin.sym} 3020 -10 0 0 {name=l44c lab=q_d}
C {devices/lab_pin.sym} 3020 -40 0 0 {name=l44d lab=vdd}
T {W=0.84: mirror of M22} 3040 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 180 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l45a lab=qb_d}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l45b lab=q_d}
C {devices/lab_pin.sym} 2120 210 0 0 {name=l45c lab=nb6}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l45d lab=vss}
T {W=0.84: mirror of M23} 2140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 180 0 0 {name=M46 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l46a lab=nb6}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l46b lab=rstb}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l46c lab=vss}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l46d lab=vss}
T {W=0.84: mirror of M24} 2440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 180 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 150 0 0 {name=l47a lab=vdd}
C {devices/lab_pin.sym} 2680 180 0 0 {name=l47b lab=q_d}
C {devices/lab_pin.sym} 2720 210 0 0 {name=l47c lab=qb_d}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l47d lab=vdd}
T {W=0.84: mirror of M25} 2740 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 180 0 0 {name=M48 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l48a lab=vdd}
C {devices/lab_pin.sym} 2980 180 0 0 {name=l48b lab=rstb}
C {devices/lab_pin.sym} 3020 210 0 0 {name=l48c lab=qb_d}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l48d lab=vdd}
T {W=0.84: mirror of M26} 3040 220 0 0 0.2 0.2 {}

T {reset: both set, delay, or pd_rst} -20 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l49a lab=both_b}
C {devices/lab_pin.sym} -20 450 0 0 {name=l49b lab=q_u}
C {devices/lab_pin.sym} 20 480 0 0 {name=l49c lab=nr1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49d lab=vss}
T {W=0.84: same load on q_u and q_d} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M50 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 0 {name=l50a lab=nr1}
C {devices/lab_pin.sym} 280 450 0 0 {name=l50b lab=q_d}
C {devices/lab_pin.sym} 320 480 0 0 {name=l50c lab=vss}
C {devices/lab_pin.sym} 320 450 0 0 {name=l50d lab=vss}
T {W=0.84: nand2 stack} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=M51 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l51a lab=vdd}
C {devices/lab_pin.sym} 580 450 0 0 {name=l51b lab=q_u}
C {devices/lab_pin.sym} 620 480 0 0 {name=l51c lab=both_b}
C {devices/lab_pin.sym} 620 450 0 0 {name=l51d lab=vdd}
T {W=0.84} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=M52 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 0 {name=l52a lab=vdd}
C {devices/lab_pin.sym} 880 450 0 0 {name=l52b lab=q_d}
C {devices/lab_pin.sym} 920 480 0 0 {name=l52c lab=both_b}
C {devices/lab_pin.sym} 920 450 0 0 {name=l52d lab=vdd}
T {W=0.84} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l53a lab=both}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l53b lab=both_b}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l53c lab=vss}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l53d lab=vss}
T {reset delay stage: with the loop it sets a 0.35 ns pulse that covers the pump switching} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=M54 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l54a lab=vdd}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l54b lab=both_b}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l54c lab=both}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l54d lab=vdd}
T {reset delay stage} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=M55 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l55a lab=rstb}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l55b lab=both}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l55c lab=vss}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l55d lab=vss}
T {W=0.84: drives six reset inputs} 1840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 420 0 0 {name=l56a lab=rstb}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l56b lab=pd_rst}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l56c lab=vss}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l56d lab=vss}
T {W=0.84: pd_rst holds both flops reset} 2140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 450 0 0 {name=M57 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l57a lab=nr2}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l57b lab=both}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l57c lab=rstb}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l57d lab=vdd}
T {W=1.68: nor2 stack} 2440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 450 0 0 {name=M58 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 420 0 0 {name=l58a lab=vdd}
C {devices/lab_pin.sym} 2680 450 0 0 {name=l58b lab=pd_rst}
C {devices/lab_pin.sym} 2720 480 0 0 {name=l58c lab=nr2}
C {devices/lab_pin.sym} 2720 450 0 0 {name=l58d lab=vdd}
T {W=1.68: nor2 stack} 2740 490 0 0 0.2 0.2 {}

T {override gates: up = force_up or (q_u and not force_dn), and the same for dn} -20 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l59a lab=fub}
C {devices/lab_pin.sym} -20 700 0 0 {name=l59b lab=force_up}
C {devices/lab_pin.sym} 20 730 0 0 {name=l59c lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l59d lab=vss}
T {minimum: static control} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=M60 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l60a lab=vdd}
C {devices/lab_pin.sym} 280 700 0 0 {name=l60b lab=force_up}
C {devices/lab_pin.sym} 320 730 0 0 {name=l60c lab=fub}
C {devices/lab_pin.sym} 320 700 0 0 {name=l60d lab=vdd}
T {minimum: static control} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l61a lab=fdb}
C {devices/lab_pin.sym} 580 700 0 0 {name=l61b lab=force_dn}
C {devices/lab_pin.sym} 620 730 0 0 {name=l61c lab=vss}
C {devices/lab_pin.sym} 620 700 0 0 {name=l61d lab=vss}
T {minimum: static control} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=M62 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l62a lab=vdd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l62b lab=force_dn}
C {devices/lab_pin.sym} 920 730 0 0 {name=l62c lab=fdb}
C {devices/lab_pin.sym} 920 700 0 0 {name=l62d lab=vdd}
T {minimum: static control} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M63 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l63a lab=ua}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l63b lab=q_u}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l63c lab=nu1}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l63d lab=vss}
T {W=1: aoi21, same as dn} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M64 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l64a lab=nu1}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l64b lab=fdb}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l64c lab=vss}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l64d lab=vss}
T {W=1: aoi21 stack} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=M65 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l65a lab=ua}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l65b lab=force_up}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l65c lab=vss}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l65d lab=vss}
T {minimum: override edges are slow} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 700 0 0 {name=M66 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l66a lab=pu1}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l66b lab=q_u}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l66c lab=ua}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l66d lab=vdd}
T {W=2: matches the nmos pull-down} 2140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=M67 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l67a lab=pu1}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l67b lab=fdb}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l67c lab=ua}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l67d lab=vdd}
T {W=2} 2440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 700 0 0 {name=M68 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 670 0 0 {name=l68a lab=vdd}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l68b lab=force_up}
C {devices/lab_pin.sym} 2720 730 0 0 {name=l68c lab=pu1}
C {devices/lab_pin.sym} 2720 700 0 0 {name=l68d lab=vdd}
T {W=2: aoi21 stack} 2740 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M69 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 0 {name=l69a lab=da}
C {devices/lab_pin.sym} -20 950 0 0 {name=l69b lab=q_d}
C {devices/lab_pin.sym} 20 980 0 0 {name=l69c lab=nd1}
C {devices/lab_pin.sym} 20 950 0 0 {name=l69d lab=vss}
T {W=1: mirror of M63} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=M70 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 920 0 0 {name=l70a lab=nd1}
C {devices/lab_pin.sym} 280 950 0 0 {name=l70b lab=fub}
C {devices/lab_pin.sym} 320 980 0 0 {name=l70c lab=vss}
C {devices/lab_pin.sym} 320 950 0 0 {name=l70d lab=vss}
T {W=1: mirror of M64} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=M71 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 920 0 0 {name=l71a lab=da}
C {devices/lab_pin.sym} 580 950 0 0 {name=l71b lab=force_dn}
C {devices/lab_pin.sym} 620 980 0 0 {name=l71c lab=vss}
C {devices/lab_pin.sym} 620 950 0 0 {name=l71d lab=vss}
T {minimum: mirror of M65} 640 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 950 0 0 {name=M72 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 920 0 0 {name=l72a lab=pd1}
C {devices/lab_pin.sym} 880 950 0 0 {name=l72b lab=q_d}
C {devices/lab_pin.sym} 920 980 0 0 {name=l72c lab=da}
C {devices/lab_pin.sym} 920 950 0 0 {name=l72d lab=vdd}
T {W=2: mirror of M66} 940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 950 0 0 {name=M73 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l73a lab=pd1}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l73b lab=fub}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l73c lab=da}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l73d lab=vdd}
T {W=2: mirror of M67} 1240 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 950 0 0 {name=M74 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 920 0 0 {name=l74a lab=vdd}
C {devices/lab_pin.sym} 1480 950 0 0 {name=l74b lab=force_dn}
C {devices/lab_pin.sym} 1520 980 0 0 {name=l74c lab=pd1}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l74d lab=vdd}
T {W=2: mirror of M68} 1540 990 0 0 0.2 0.2 {}

T {up drivers: inverter and pass gate split ua, equal final inverters drive the pmos switch pair} -20 1100 0 0 0.25 0.25 {}
T {Both final inverters of a pair are equal, so the pair crosses at the same level on both edges and the charge the switch node takes at turn-on is returned at turn-off.} -20 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M75 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l75a lab=ub}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l75b lab=ua}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l75c lab=vss}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l75d lab=vss}
T {W=0.7: delay equal to the pass gate M77, M78} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=M76 W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l76a lab=vdd}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l76b lab=ua}
C {devices/lab_pin.sym} 320 1280 0 0 {name=l76c lab=ub}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l76d lab=vdd}
T {W=1.4: balanced edges} 340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=M77 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l77a lab=uat}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l77b lab=vdd}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l77c lab=ua}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l77d lab=vss}
T {W=0.5: pass gate sized to the inverter delay} 640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1250 0 0 {name=M78 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l78a lab=ua}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l78b lab=vss}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l78c lab=uat}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l78d lab=vdd}
T {W=1: pass gate} 940 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=M79 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l79a lab=upb}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l79b lab=ub}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l79c lab=vss}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l79d lab=vss}
T {W=3: fast fall, pmos pair crosses low (make before break)} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1250 0 0 {name=M80 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l80a lab=vdd}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l80b lab=ub}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l80c lab=upb}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l80d lab=vdd}
T {W=3: slower rise} 1540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=M81 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1220 0 0 {name=l81a lab=up}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l81b lab=uat}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l81c lab=vss}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l81d lab=vss}
T {W=3: equal to M79} 1840 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1250 0 0 {name=M82 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1220 0 0 {name=l82a lab=vdd}
C {devices/lab_pin.sym} 2080 1250 0 0 {name=l82b lab=uat}
C {devices/lab_pin.sym} 2120 1280 0 0 {name=l82c lab=up}
C {devices/lab_pin.sym} 2120 1250 0 0 {name=l82d lab=vdd}
T {W=3: equal to M80} 2140 1290 0 0 0.2 0.2 {}

T {dn drivers: the same split, final inverters sized for the nmos switch pair} -20 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M83 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l83a lab=db}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l83b lab=da}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l83c lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l83d lab=vss}
T {W=0.7: mirror of M75} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=M84 W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l84a lab=vdd}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l84b lab=da}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l84c lab=db}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l84d lab=vdd}
T {W=1.4: mirror of M76} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M85 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l85a lab=dat}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l85b lab=vdd}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l85c lab=da}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l85d lab=vss}
T {W=0.5: mirror of M77} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=M86 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l86a lab=da}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l86b lab=vss}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l86c lab=dat}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l86d lab=vdd}
T {W=1: mirror of M78} 940 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M87 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l87a lab=dnb}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l87b lab=db}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l87c lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l87d lab=vss}
T {W=0.6: slower fall, nmos pair crosses high} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=M88 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l88a lab=vdd}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l88b lab=db}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l88c lab=dnb}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l88d lab=vdd}
T {W=2.4: fast rise} 1540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M89 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l89a lab=dn}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l89b lab=dat}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l89c lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l89d lab=vss}
T {W=0.6: equal to M87} 1840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1500 0 0 {name=M90 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l90a lab=vdd}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l90b lab=dat}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l90c lab=dn}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l90d lab=vdd}
T {W=2.4: equal to M88} 2140 1540 0 0 0.2 0.2 {}
