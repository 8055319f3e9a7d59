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
C {iopin.sym} -400 -280 0 0 {name=p5 lab=PAD}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=REF_CLASS_AB}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
T {OUTPUT PAIR} 0 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=480 L=0.5 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_D sig_type=std_logic lab=PAD}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_G sig_type=std_logic lab=GATE_P}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_B sig_type=std_logic lab=VDD}
T {L of 0.5 for a Cgs above Cm1p at typical, 190 uA} 90 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M2 W=120 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_M2_D sig_type=std_logic lab=PAD}
C {lab_pin.sym} 500 0 0 0 {name=l_M2_G sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 540 30 0 1 {name=l_M2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l_M2_B sig_type=std_logic lab=VSS}
T {Cgs above Cm1n at typical, 190 uA} 610 -10 0 0 0.18 0.18 {}
T {COMPENSATION} 0 300 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=C1 model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l_C1_P sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} 0 390 0 0 {name=l_C1_M sig_type=std_logic lab=PAD}
T {Cm1p, 0.18 pF sets fu with gm1, below Cgs of M1} 90 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 360 0 0 {name=C2 model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 330 0 0 {name=l_C2_P sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} 520 390 0 0 {name=l_C2_M sig_type=std_logic lab=PAD}
T {Cm1n, 0.18 pF, below Cgs of M2} 610 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 360 0 0 {name=C3 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 330 0 0 {name=l_C3_P sig_type=std_logic lab=GATE_P}
C {lab_pin.sym} 1040 390 0 0 {name=l_C3_M sig_type=std_logic lab=PAD}
T {Cm2p, 85 fF, about Cgs/3, bounds the rise of Zout above the gate pole} 1130 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 360 0 0 {name=C4 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 330 0 0 {name=l_C4_P sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 1560 390 0 0 {name=l_C4_M sig_type=std_logic lab=PAD}
T {Cm2n, 85 fF, about Cgs/3} 1650 350 0 0 0.18 0.18 {}
T {CLASS-AB SENSE AND MINIMUM SELECTOR} 0 660 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l_M3_D sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} -20 720 0 0 {name=l_M3_G sig_type=std_logic lab=GATE_P}
C {lab_pin.sym} 20 690 0 1 {name=l_M3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 720 0 1 {name=l_M3_B sig_type=std_logic lab=VDD}
T {1/96 replica of M1, narrowed for its larger drain voltage} 90 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 720 0 0 {name=M4 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l_M4_D sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 500 720 0 0 {name=l_M4_G sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 540 750 0 1 {name=l_M4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 720 0 1 {name=l_M4_B sig_type=std_logic lab=VSS}
T {diode, converts the PMOS sense current} 610 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 720 0 0 {name=M5 W=1.75 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l_M5_D sig_type=std_logic lab=MIRROR_N}
C {lab_pin.sym} 1020 720 0 0 {name=l_M5_G sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 1060 750 0 1 {name=l_M5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 720 0 1 {name=l_M5_B sig_type=std_logic lab=VSS}
T {1/96 replica of M2, widened for its narrow-channel threshold} 1130 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 720 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=l_M6_D sig_type=std_logic lab=MIRROR_N}
C {lab_pin.sym} 1540 720 0 0 {name=l_M6_G sig_type=std_logic lab=MIRROR_N}
C {lab_pin.sym} 1580 690 0 1 {name=l_M6_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 720 0 1 {name=l_M6_B sig_type=std_logic lab=VDD}
T {diode for the NMOS sense current} 1650 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l_M7_D sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} -20 880 0 0 {name=l_M7_G sig_type=std_logic lab=MIRROR_N}
C {lab_pin.sym} 20 850 0 1 {name=l_M7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l_M7_B sig_type=std_logic lab=VDD}
T {copies it to the NMOS diode M8} 90 870 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 880 0 0 {name=M8 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l_M8_D sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 500 880 0 0 {name=l_M8_G sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 540 910 0 1 {name=l_M8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 880 0 1 {name=l_M8_B sig_type=std_logic lab=VSS}
T {diode, matched to M4 and M10} 610 870 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 880 0 0 {name=M9 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=l_M9_D sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 1020 880 0 0 {name=l_M9_G sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 1060 850 0 1 {name=l_M9_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 880 0 1 {name=l_M9_B sig_type=std_logic lab=VDD}
T {reference diode, 2 uA} 1130 870 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 880 0 0 {name=M10 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l_M10_D sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 1540 880 0 0 {name=l_M10_G sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 1580 910 0 1 {name=l_M10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 880 0 1 {name=l_M10_B sig_type=std_logic lab=VSS}
T {reference diode, matched to M4 and M8} 1650 870 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M11 W=3.4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l_M11_D sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} -20 1040 0 0 {name=l_M11_G sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 20 1010 0 1 {name=l_M11_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l_M11_B sig_type=std_logic lab=VDD}
T {1.7 uA into M10, sets Iq near 190 uA with the soft minimum} 90 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M12 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l_M12_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 1040 0 0 {name=l_M12_G sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 540 1010 0 1 {name=l_M12_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1040 0 1 {name=l_M12_B sig_type=std_logic lab=VDD}
T {2 uA tail} 610 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1040 0 0 {name=M13 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l_M13_D sig_type=std_logic lab=MORE}
C {lab_pin.sym} 1020 1040 0 0 {name=l_M13_G sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 1060 1010 0 1 {name=l_M13_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 1040 0 1 {name=l_M13_B sig_type=std_logic lab=VDD}
T {half of M15, the lower sense wins} 1130 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1040 0 0 {name=M14 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l_M14_D sig_type=std_logic lab=MORE}
C {lab_pin.sym} 1540 1040 0 0 {name=l_M14_G sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 1580 1010 0 1 {name=l_M14_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1580 1040 0 1 {name=l_M14_B sig_type=std_logic lab=VDD}
T {half of M15} 1650 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M15 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l_M15_D sig_type=std_logic lab=LESS}
C {lab_pin.sym} -20 1200 0 0 {name=l_M15_G sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 20 1170 0 1 {name=l_M15_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 1200 0 1 {name=l_M15_B sig_type=std_logic lab=VDD}
T {reference side} 90 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1200 0 0 {name=M16 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l_M16_D sig_type=std_logic lab=MORE}
C {lab_pin.sym} 500 1200 0 0 {name=l_M16_G sig_type=std_logic lab=MORE}
C {lab_pin.sym} 540 1230 0 1 {name=l_M16_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1200 0 1 {name=l_M16_B sig_type=std_logic lab=VSS}
T {diode, 1 uA at balance} 610 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1200 0 0 {name=M17 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l_M17_D sig_type=std_logic lab=LESS}
C {lab_pin.sym} 1020 1200 0 0 {name=l_M17_G sig_type=std_logic lab=LESS}
C {lab_pin.sym} 1060 1230 0 1 {name=l_M17_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1200 0 1 {name=l_M17_B sig_type=std_logic lab=VSS}
T {diode, 1 uA at balance} 1130 1190 0 0 0.18 0.18 {}
T {CLASS-AB CORRECTION INTO THE DRIVE NODES} 0 1500 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=M18 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l_M18_D sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} -20 1560 0 0 {name=l_M18_G sig_type=std_logic lab=MORE}
C {lab_pin.sym} 20 1590 0 1 {name=l_M18_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l_M18_B sig_type=std_logic lab=VSS}
T {pulls DRIVE_P down when Iq is low} 90 1550 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1560 0 0 {name=M19 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1530 0 1 {name=l_M19_D sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} 500 1560 0 0 {name=l_M19_G sig_type=std_logic lab=LESS}
C {lab_pin.sym} 540 1590 0 1 {name=l_M19_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1560 0 1 {name=l_M19_B sig_type=std_logic lab=VSS}
T {pulls DRIVE_N down when Iq is high} 610 1550 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1560 0 0 {name=M20 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 1 {name=l_M20_D sig_type=std_logic lab=MORE_P}
C {lab_pin.sym} 1020 1560 0 0 {name=l_M20_G sig_type=std_logic lab=MORE}
C {lab_pin.sym} 1060 1590 0 1 {name=l_M20_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1560 0 1 {name=l_M20_B sig_type=std_logic lab=VSS}
T {copy of MORE for M22} 1130 1550 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1560 0 0 {name=M21 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1530 0 1 {name=l_M21_D sig_type=std_logic lab=LESS_P}
C {lab_pin.sym} 1540 1560 0 0 {name=l_M21_G sig_type=std_logic lab=LESS}
C {lab_pin.sym} 1580 1590 0 1 {name=l_M21_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1560 0 1 {name=l_M21_B sig_type=std_logic lab=VSS}
T {copy of LESS for M24} 1650 1550 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=M22 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l_M22_D sig_type=std_logic lab=MORE_P}
C {lab_pin.sym} -20 1720 0 0 {name=l_M22_G sig_type=std_logic lab=MORE_P}
C {lab_pin.sym} 20 1690 0 1 {name=l_M22_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1720 0 1 {name=l_M22_B sig_type=std_logic lab=VDD}
T {diode} 90 1710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1720 0 0 {name=M23 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1750 0 1 {name=l_M23_D sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} 500 1720 0 0 {name=l_M23_G sig_type=std_logic lab=MORE_P}
C {lab_pin.sym} 540 1690 0 1 {name=l_M23_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1720 0 1 {name=l_M23_B sig_type=std_logic lab=VDD}
T {pushes DRIVE_N up when Iq is low} 610 1710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1720 0 0 {name=M24 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1750 0 1 {name=l_M24_D sig_type=std_logic lab=LESS_P}
C {lab_pin.sym} 1020 1720 0 0 {name=l_M24_G sig_type=std_logic lab=LESS_P}
C {lab_pin.sym} 1060 1690 0 1 {name=l_M24_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1720 0 1 {name=l_M24_B sig_type=std_logic lab=VDD}
T {diode} 1130 1710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1720 0 0 {name=M25 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1750 0 1 {name=l_M25_D sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} 1540 1720 0 0 {name=l_M25_G sig_type=std_logic lab=LESS_P}
C {lab_pin.sym} 1580 1690 0 1 {name=l_M25_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1720 0 1 {name=l_M25_B sig_type=std_logic lab=VDD}
T {pushes DRIVE_P up when Iq is high} 1650 1710 0 0 0.18 0.18 {}
T {ESTIMATED WIRE LOADS} 0 2020 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 2080 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 0 2050 0 0 {name=l_C5_P sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 0 2110 0 0 {name=l_C5_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 520 2080 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 520 2050 0 0 {name=l_C6_P sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 520 2110 0 0 {name=l_C6_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1040 2080 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 1040 2050 0 0 {name=l_C7_P sig_type=std_logic lab=MIRROR_N}
C {lab_pin.sym} 1040 2110 0 0 {name=l_C7_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1560 2080 0 0 {name=C9 m=1 value=2f}
C {lab_pin.sym} 1560 2050 0 0 {name=l_C9_P sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 1560 2110 0 0 {name=l_C9_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 2240 0 0 {name=C10 m=1 value=2f}
C {lab_pin.sym} 0 2210 0 0 {name=l_C10_P sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 0 2270 0 0 {name=l_C10_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 520 2240 0 0 {name=C11 m=1 value=2f}
C {lab_pin.sym} 520 2210 0 0 {name=l_C11_P sig_type=std_logic lab=MORE}
C {lab_pin.sym} 520 2270 0 0 {name=l_C11_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1040 2240 0 0 {name=C12 m=1 value=2f}
C {lab_pin.sym} 1040 2210 0 0 {name=l_C12_P sig_type=std_logic lab=LESS}
C {lab_pin.sym} 1040 2270 0 0 {name=l_C12_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1560 2240 0 0 {name=C13 m=1 value=2f}
C {lab_pin.sym} 1560 2210 0 0 {name=l_C13_P sig_type=std_logic lab=MORE_P}
C {lab_pin.sym} 1560 2270 0 0 {name=l_C13_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 2400 0 0 {name=C14 m=1 value=2f}
C {lab_pin.sym} 0 2370 0 0 {name=l_C14_P sig_type=std_logic lab=LESS_P}
C {lab_pin.sym} 0 2430 0 0 {name=l_C14_M sig_type=std_logic lab=VSS}
