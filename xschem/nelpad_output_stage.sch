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
C {iopin.sym} -400 -160 0 0 {name=p9 lab=FS_N}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=FS_P}
T {OUTPUT PAIR} 0 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=480 L=0.5 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_G sig_type=std_logic lab=GATE_P}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_D sig_type=std_logic lab=PAD}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_B sig_type=std_logic lab=VDD}
T {L of 0.5 for a Cgs above Cm1p at typical, about 200 uA} 90 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M2 W=120 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_M2_D sig_type=std_logic lab=PAD}
C {lab_pin.sym} 500 0 0 0 {name=l_M2_G sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 540 30 0 1 {name=l_M2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l_M2_B sig_type=std_logic lab=VSS}
T {Cgs above Cm1n at typical, about 200 uA} 610 -10 0 0 0.18 0.18 {}
T {COMPENSATION} 0 300 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=C1 model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l_C1_P sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} 0 390 0 0 {name=l_C1_M sig_type=std_logic lab=PAD}
T {Cm1p, 0.18 pF sets fu with gm1, below Cgs of M1, top plate on the drive node} 90 350 0 0 0.18 0.18 {}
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
T {CLASS-AB SENSE} 0 660 0 0 0.35 0.35 {}
T {The sense gates take the followers' sources (FS_P, FS_N), ahead of the gate switches. While ENB holds the output gates off, the class-AB loop then sees the pre-bias current instead of none, and is not wound up at release.} 0 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=M3 W=40 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l_M3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l_M3_G sig_type=std_logic lab=FS_P}
C {lab_pin.sym} 20 750 0 1 {name=l_M3_D sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 20 720 0 1 {name=l_M3_B sig_type=std_logic lab=VDD}
T {four fingers of M1 (1/12) for 2.4 mV of threshold spread} 90 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 720 0 0 {name=M4 W=15 L=4 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l_M4_D sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 500 720 0 0 {name=l_M4_G sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 540 750 0 1 {name=l_M4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 720 0 1 {name=l_M4_B sig_type=std_logic lab=VSS}
T {five units of M8 where four match, since M3 reads 19% high at its larger drain voltage} 610 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 720 0 0 {name=M5 W=20 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l_M5_D sig_type=std_logic lab=MIRROR_N}
C {lab_pin.sym} 1020 720 0 0 {name=l_M5_G sig_type=std_logic lab=FS_N}
C {lab_pin.sym} 1060 750 0 1 {name=l_M5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 720 0 1 {name=l_M5_B sig_type=std_logic lab=VSS}
T {two fingers of M2 (1/6) for 1.7 mV of threshold spread} 1130 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 720 0 0 {name=M6 W=64 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l_M6_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 720 0 0 {name=l_M6_G sig_type=std_logic lab=MIRROR_N}
C {lab_pin.sym} 1580 750 0 1 {name=l_M6_D sig_type=std_logic lab=MIRROR_N}
C {lab_pin.sym} 1580 720 0 1 {name=l_M6_B sig_type=std_logic lab=VDD}
T {diode for the 33 uA of M5, wide to keep the drain of M5 near mid-supply} 1650 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M7 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l_M7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l_M7_G sig_type=std_logic lab=MIRROR_N}
C {lab_pin.sym} 20 910 0 1 {name=l_M7_D sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 20 880 0 1 {name=l_M7_B sig_type=std_logic lab=VDD}
T {1/8 of M6 into M8} 90 870 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 880 0 0 {name=M8 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l_M8_D sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 500 880 0 0 {name=l_M8_G sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 540 910 0 1 {name=l_M8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 880 0 1 {name=l_M8_B sig_type=std_logic lab=VSS}
T {one unit at 4 uA, gm/Id near 9 for a steep sense} 610 870 0 0 0.18 0.18 {}
T {REFERENCE AND MINIMUM SELECTOR} 0 1180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=M9 W=32 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l_M9_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1240 0 0 {name=l_M9_G sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 20 1270 0 1 {name=l_M9_D sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 20 1240 0 1 {name=l_M9_B sig_type=std_logic lab=VDD}
T {reference diode, 2 uA, 0.5 uA a finger} 90 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1240 0 0 {name=M10 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1210 0 1 {name=l_M10_D sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 500 1240 0 0 {name=l_M10_G sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 540 1270 0 1 {name=l_M10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1240 0 1 {name=l_M10_B sig_type=std_logic lab=VSS}
T {matched to M8} 610 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1240 0 0 {name=M11 W=64 L=4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1210 0 1 {name=l_M11_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1240 0 0 {name=l_M11_G sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 1060 1270 0 1 {name=l_M11_D sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 1060 1240 0 1 {name=l_M11_B sig_type=std_logic lab=VDD}
T {4 uA into M10, sets Iq near 200 uA (48 times)} 1130 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1240 0 0 {name=M12 W=16 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1210 0 1 {name=l_M12_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1240 0 0 {name=l_M12_G sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 1580 1270 0 1 {name=l_M12_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1580 1240 0 1 {name=l_M12_B sig_type=std_logic lab=VDD}
T {1 uA tail, sets the class-AB loop near 4 MHz} 1650 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=M13 W=12 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l_M13_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 1400 0 0 {name=l_M13_G sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 20 1430 0 1 {name=l_M13_D sig_type=std_logic lab=MORE}
C {lab_pin.sym} 20 1400 0 1 {name=l_M13_B sig_type=std_logic lab=VDD}
T {half of M15, the lower sense wins} 90 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1400 0 0 {name=M14 W=12 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l_M14_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 1400 0 0 {name=l_M14_G sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 540 1430 0 1 {name=l_M14_D sig_type=std_logic lab=MORE}
C {lab_pin.sym} 540 1400 0 1 {name=l_M14_B sig_type=std_logic lab=VDD}
T {half of M15} 610 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1400 0 0 {name=M15 W=24 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l_M15_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 1400 0 0 {name=l_M15_G sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 1060 1430 0 1 {name=l_M15_D sig_type=std_logic lab=LESS}
C {lab_pin.sym} 1060 1400 0 1 {name=l_M15_B sig_type=std_logic lab=VDD}
T {reference side} 1130 1390 0 0 0.18 0.18 {}
T {CLASS-AB CORRECTION INTO THE DRIVE NODES} 0 1700 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M16 W=0.7 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l_M16_D sig_type=std_logic lab=MORE_S}
C {lab_pin.sym} -20 1760 0 0 {name=l_M16_G sig_type=std_logic lab=MORE}
C {lab_pin.sym} 20 1790 0 1 {name=l_M16_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1760 0 1 {name=l_M16_B sig_type=std_logic lab=VSS}
T {MORE mirror, small so that MORE stays fast} 90 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1760 0 0 {name=M17 W=0.7 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1730 0 1 {name=l_M17_D sig_type=std_logic lab=LESS_S}
C {lab_pin.sym} 500 1760 0 0 {name=l_M17_G sig_type=std_logic lab=LESS}
C {lab_pin.sym} 540 1790 0 1 {name=l_M17_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1760 0 1 {name=l_M17_B sig_type=std_logic lab=VSS}
T {LESS mirror} 610 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1760 0 0 {name=M18 W=0.7 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 1 {name=l_M18_D sig_type=std_logic lab=SINK_P}
C {lab_pin.sym} 1020 1760 0 0 {name=l_M18_G sig_type=std_logic lab=MORE}
C {lab_pin.sym} 1060 1790 0 1 {name=l_M18_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1760 0 1 {name=l_M18_B sig_type=std_logic lab=VSS}
T {pulls DRIVE_P down when Iq is low} 1130 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1760 0 0 {name=M19 W=0.7 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 1 {name=l_M19_D sig_type=std_logic lab=SINK_N}
C {lab_pin.sym} 1540 1760 0 0 {name=l_M19_G sig_type=std_logic lab=LESS}
C {lab_pin.sym} 1580 1790 0 1 {name=l_M19_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1760 0 1 {name=l_M19_B sig_type=std_logic lab=VSS}
T {pulls DRIVE_N down when Iq is high} 1650 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M20 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l_M20_D sig_type=std_logic lab=MORE}
C {lab_pin.sym} -20 1920 0 0 {name=l_M20_G sig_type=std_logic lab=BIAS_CASC}
C {lab_pin.sym} 20 1950 0 1 {name=l_M20_S sig_type=std_logic lab=MORE_S}
C {lab_pin.sym} 20 1920 0 1 {name=l_M20_B sig_type=std_logic lab=VSS}
T {cascode, holds M16 at the drain voltage of M18} 90 1910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1920 0 0 {name=M21 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1890 0 1 {name=l_M21_D sig_type=std_logic lab=LESS}
C {lab_pin.sym} 500 1920 0 0 {name=l_M21_G sig_type=std_logic lab=BIAS_CASC}
C {lab_pin.sym} 540 1950 0 1 {name=l_M21_S sig_type=std_logic lab=LESS_S}
C {lab_pin.sym} 540 1920 0 1 {name=l_M21_B sig_type=std_logic lab=VSS}
T {cascode} 610 1910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1920 0 0 {name=M22 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 1 {name=l_M22_D sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} 1020 1920 0 0 {name=l_M22_G sig_type=std_logic lab=BIAS_CASC}
C {lab_pin.sym} 1060 1950 0 1 {name=l_M22_S sig_type=std_logic lab=SINK_P}
C {lab_pin.sym} 1060 1920 0 1 {name=l_M22_B sig_type=std_logic lab=VSS}
T {cascode, works down to 0.3 V on DRIVE_P} 1130 1910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1920 0 0 {name=M23 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1890 0 1 {name=l_M23_D sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} 1540 1920 0 0 {name=l_M23_G sig_type=std_logic lab=BIAS_CASC}
C {lab_pin.sym} 1580 1950 0 1 {name=l_M23_S sig_type=std_logic lab=SINK_N}
C {lab_pin.sym} 1580 1920 0 1 {name=l_M23_B sig_type=std_logic lab=VSS}
T {cascode} 1650 1910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=M24 W=8 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l_M24_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=l_M24_G sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 20 2110 0 1 {name=l_M24_D sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} 20 2080 0 1 {name=l_M24_B sig_type=std_logic lab=VDD}
T {0.5 uA, half the tail, works up to 0.25 V below VDD} 90 2070 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2080 0 0 {name=M25 W=8 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2050 0 1 {name=l_M25_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 2080 0 0 {name=l_M25_G sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 540 2110 0 1 {name=l_M25_D sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} 540 2080 0 1 {name=l_M25_B sig_type=std_logic lab=VDD}
T {0.5 uA, half the tail} 610 2070 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2080 0 0 {name=M26 W=8 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 1 {name=l_M26_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2080 0 0 {name=l_M26_G sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 1060 2110 0 1 {name=l_M26_D sig_type=std_logic lab=BIAS_CASC}
C {lab_pin.sym} 1060 2080 0 1 {name=l_M26_B sig_type=std_logic lab=VDD}
T {0.5 uA for the cascode bias} 1130 2070 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2080 0 0 {name=M27 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2050 0 1 {name=l_M27_D sig_type=std_logic lab=BIAS_CASC}
C {lab_pin.sym} 1540 2080 0 0 {name=l_M27_G sig_type=std_logic lab=BIAS_CASC}
C {lab_pin.sym} 1580 2110 0 1 {name=l_M27_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2080 0 1 {name=l_M27_B sig_type=std_logic lab=VSS}
T {weak diode, about 0.2 V across M16 to M19} 1650 2070 0 0 0.18 0.18 {}
