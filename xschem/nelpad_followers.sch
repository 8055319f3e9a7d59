v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=DRIVE_N}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=DRIVE_P}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=GATE_N}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=GATE_P}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=REF_FOLLOW_N}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=REF_FOLLOW_P}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=ENB}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VSS}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=FS_N}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=FS_P}
T {PMOS FOLLOWER} 0 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=40 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_D sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_G sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_S sig_type=std_logic lab=FS_P}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_B sig_type=std_logic lab=FS_P}
T {own n-well tied to the source for unity gain, weak inversion at 10 uA} 90 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M2 W=20 L=1 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l_M2_D sig_type=std_logic lab=FS_P}
C {lab_pin.sym} 500 0 0 0 {name=l_M2_G sig_type=std_logic lab=REF_FOLLOW_P}
C {lab_pin.sym} 540 -30 0 1 {name=l_M2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l_M2_B sig_type=std_logic lab=VDD}
T {10 uA source, deep weak inversion to work with 0.15 V at fast} 610 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l_M3_D sig_type=std_logic lab=REF_FOLLOW_P}
C {lab_pin.sym} 1020 0 0 0 {name=l_M3_G sig_type=std_logic lab=REF_FOLLOW_P}
C {lab_pin.sym} 1060 -30 0 1 {name=l_M3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l_M3_B sig_type=std_logic lab=VDD}
T {reference diode, 2 uA, one fifth of M2} 1130 -10 0 0 0.18 0.18 {}
T {NMOS FOLLOWER} 0 300 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 360 0 0 {name=M4 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l_M4_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l_M4_G sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} 20 390 0 1 {name=l_M4_S sig_type=std_logic lab=FS_N}
C {lab_pin.sym} 20 360 0 1 {name=l_M4_B sig_type=std_logic lab=FS_N}
T {own p-well in deep n-well tied to the source, weak inversion at 10 uA} 90 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 360 0 0 {name=M5 W=10 L=2 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l_M5_D sig_type=std_logic lab=FS_N}
C {lab_pin.sym} 500 360 0 0 {name=l_M5_G sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 540 390 0 1 {name=l_M5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 360 0 1 {name=l_M5_B sig_type=std_logic lab=VSS}
T {10 uA sink, five times M6} 610 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 360 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l_M6_D sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1020 360 0 0 {name=l_M6_G sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1060 390 0 1 {name=l_M6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 360 0 1 {name=l_M6_B sig_type=std_logic lab=VSS}
T {2 uA diode} 1130 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 360 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 390 0 1 {name=l_M7_D sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1540 360 0 0 {name=l_M7_G sig_type=std_logic lab=REF_FOLLOW_N}
C {lab_pin.sym} 1580 330 0 1 {name=l_M7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 360 0 1 {name=l_M7_B sig_type=std_logic lab=VDD}
T {turns the reference into a source for M6} 1650 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l_M8_D sig_type=std_logic lab=REF_FOLLOW_N}
C {lab_pin.sym} -20 520 0 0 {name=l_M8_G sig_type=std_logic lab=REF_FOLLOW_N}
C {lab_pin.sym} 20 490 0 1 {name=l_M8_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l_M8_B sig_type=std_logic lab=VDD}
T {reference diode, 2 uA} 90 510 0 0 0.18 0.18 {}
T {PULL-OFFS WHILE DISABLED OR RELEASING} 0 820 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l_M9_D sig_type=std_logic lab=ENL}
C {lab_pin.sym} -20 880 0 0 {name=l_M9_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 850 0 1 {name=l_M9_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l_M9_B sig_type=std_logic lab=VDD}
T {local enable, active high} 90 870 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l_M10_D sig_type=std_logic lab=ENL}
C {lab_pin.sym} 500 880 0 0 {name=l_M10_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 910 0 1 {name=l_M10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 880 0 1 {name=l_M10_B sig_type=std_logic lab=VSS}
T {local enable} 610 870 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 880 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 910 0 1 {name=l_M12_D sig_type=std_logic lab=GATE_P}
C {lab_pin.sym} 1540 880 0 0 {name=l_M12_G sig_type=std_logic lab=ENL}
C {lab_pin.sym} 1580 850 0 1 {name=l_M12_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 880 0 1 {name=l_M12_B sig_type=std_logic lab=VDD}
T {holds the output PMOS off while its gate switch is open} 1650 870 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l_M14_D sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 500 1040 0 0 {name=l_M14_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 1070 0 1 {name=l_M14_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1040 0 1 {name=l_M14_B sig_type=std_logic lab=VSS}
T {holds the output NMOS off while its gate switch is open} 610 1030 0 0 0.18 0.18 {}
T {GATE SWITCHES} 0 1180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1240 0 0 {name=M15 W=40 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l_M15_D sig_type=std_logic lab=GATE_P}
C {lab_pin.sym} -20 1240 0 0 {name=l_M15_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1210 0 1 {name=l_M15_S sig_type=std_logic lab=FS_P}
C {lab_pin.sym} 20 1240 0 1 {name=l_M15_B sig_type=std_logic lab=VDD}
T {open while ENB is high; lvt and as wide as the follower, since at slow the gate sits 0.9 V below VDD with 0.7 V of body effect} 90 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1240 0 0 {name=M16 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1210 0 1 {name=l_M16_D sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 500 1240 0 0 {name=l_M16_G sig_type=std_logic lab=ENL}
C {lab_pin.sym} 540 1270 0 1 {name=l_M16_S sig_type=std_logic lab=FS_N}
C {lab_pin.sym} 540 1240 0 1 {name=l_M16_B sig_type=std_logic lab=VSS}
T {open while ENB is high; the gate sits 0.5 to 0.6 V above VSS, so 5 um stays far below the follower output resistance} 610 1230 0 0 0.18 0.18 {}
T {DRIVE-NODE PRE-BIAS WHILE RELEASING} 0 1400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1460 0 0 {name=M17 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l_M17_D sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} -20 1460 0 0 {name=l_M17_G sig_type=std_logic lab=FS_P}
C {lab_pin.sym} 20 1430 0 1 {name=l_M17_S sig_type=std_logic lab=REP_P_S}
C {lab_pin.sym} 20 1460 0 1 {name=l_M17_B sig_type=std_logic lab=VDD}
T {one finger of the output PMOS, one 48th, on the follower source; at 4 uA it holds DRIVE_P where the output carries 190 uA. A narrower replica reads the narrow-width threshold, not the output's} 90 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1460 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1490 0 1 {name=l_M18_D sig_type=std_logic lab=REP_P_S}
C {lab_pin.sym} 500 1460 0 0 {name=l_M18_G sig_type=std_logic lab=ENL}
C {lab_pin.sym} 540 1430 0 1 {name=l_M18_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1460 0 1 {name=l_M18_B sig_type=std_logic lab=VDD}
T {cuts the replica once released} 610 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1460 0 0 {name=M19 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l_M19_D sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} 1020 1460 0 0 {name=l_M19_G sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1060 1490 0 1 {name=l_M19_S sig_type=std_logic lab=SINK_P_S}
C {lab_pin.sym} 1060 1460 0 1 {name=l_M19_B sig_type=std_logic lab=VSS}
T {4 uA, twice M6, balanced by the replica} 1130 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1460 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1430 0 1 {name=l_M20_D sig_type=std_logic lab=SINK_P_S}
C {lab_pin.sym} 1540 1460 0 0 {name=l_M20_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1580 1490 0 1 {name=l_M20_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1460 0 1 {name=l_M20_B sig_type=std_logic lab=VSS}
T {cuts the sink once released} 1650 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1620 0 0 {name=M21 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l_M21_D sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} -20 1620 0 0 {name=l_M21_G sig_type=std_logic lab=FS_N}
C {lab_pin.sym} 20 1650 0 1 {name=l_M21_S sig_type=std_logic lab=REP_N_S}
C {lab_pin.sym} 20 1620 0 1 {name=l_M21_B sig_type=std_logic lab=VSS}
T {one finger of the output NMOS, one 12th, on the follower source; at 16 uA it holds DRIVE_N where the output carries 190 uA. A 1 um replica held DRIVE_N 57 mV high at slow, and the NMOS led at release} 90 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1620 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1590 0 1 {name=l_M22_D sig_type=std_logic lab=REP_N_S}
C {lab_pin.sym} 500 1620 0 0 {name=l_M22_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 1650 0 1 {name=l_M22_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1620 0 1 {name=l_M22_B sig_type=std_logic lab=VSS}
T {cuts the replica once released} 610 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1620 0 0 {name=M23 W=32 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1650 0 1 {name=l_M23_D sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} 1020 1620 0 0 {name=l_M23_G sig_type=std_logic lab=REF_FOLLOW_N}
C {lab_pin.sym} 1060 1590 0 1 {name=l_M23_S sig_type=std_logic lab=SRC_N_S}
C {lab_pin.sym} 1060 1620 0 1 {name=l_M23_B sig_type=std_logic lab=VDD}
T {16 uA, eight times M8, only during the release delay} 1130 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1620 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1650 0 1 {name=l_M24_D sig_type=std_logic lab=SRC_N_S}
C {lab_pin.sym} 1540 1620 0 0 {name=l_M24_G sig_type=std_logic lab=ENL}
C {lab_pin.sym} 1580 1590 0 1 {name=l_M24_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1620 0 1 {name=l_M24_B sig_type=std_logic lab=VDD}
T {cuts the source once released; twice the other cut devices, since it passes 16 uA} 1650 1610 0 0 0.18 0.18 {}
