v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=EN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=IBIAS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=ENB}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=REF_INPUT}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=REF_PARALLEL}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=REF_FOLLOW_N}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=REF_FOLLOW_P}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=REF_CLASS_AB}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VSS}
T {IBIAS DIODE AND REFERENCE MIRRORS} 0 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=10 L=2 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M0_D sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l_M0_G sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l_M0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l_M0_B sig_type=std_logic lab=VSS}
T {IBIAS diode, 10 uA, fingers as wide as each copy} 90 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_M1_D sig_type=std_logic lab=REF_INPUT}
C {lab_pin.sym} 500 0 0 0 {name=l_M1_G sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 540 30 0 1 {name=l_M1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l_M1_B sig_type=std_logic lab=VSS}
T {one fifth of M0, 2 uA} 610 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l_M2_D sig_type=std_logic lab=REF_PARALLEL}
C {lab_pin.sym} 1020 0 0 0 {name=l_M2_G sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 1060 30 0 1 {name=l_M2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l_M2_B sig_type=std_logic lab=VSS}
T {one fifth of M0, 2 uA} 1130 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l_M3_D sig_type=std_logic lab=REF_FOLLOW_N}
C {lab_pin.sym} 1540 0 0 0 {name=l_M3_G sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 1580 30 0 1 {name=l_M3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l_M3_B sig_type=std_logic lab=VSS}
T {one fifth of M0, 2 uA} 1650 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M4 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l_M4_D sig_type=std_logic lab=REF_FOLLOW_P}
C {lab_pin.sym} -20 160 0 0 {name=l_M4_G sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 20 190 0 1 {name=l_M4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l_M4_B sig_type=std_logic lab=VSS}
T {one fifth of M0, 2 uA} 90 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l_M5_D sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 500 160 0 0 {name=l_M5_G sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 540 190 0 1 {name=l_M5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 160 0 1 {name=l_M5_B sig_type=std_logic lab=VSS}
T {one fifth of M0, 2 uA} 610 150 0 0 0.18 0.18 {}
T {ENABLE} 0 460 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l_M6_D sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 520 0 0 {name=l_M6_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 550 0 1 {name=l_M6_S sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 20 520 0 1 {name=l_M6_B sig_type=std_logic lab=VSS}
T {passes the diode voltage, carries no DC current} 90 510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l_M7_D sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 500 520 0 0 {name=l_M7_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 550 0 1 {name=l_M7_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 520 0 1 {name=l_M7_B sig_type=std_logic lab=VSS}
T {holds the mirror gates at VSS while disabled} 610 510 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l_M8_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 520 0 0 {name=l_M8_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 490 0 1 {name=l_M8_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 520 0 1 {name=l_M8_B sig_type=std_logic lab=VDD}
T {enable inverter, twice the NMOS for equal edges} 1130 510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l_M9_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1540 520 0 0 {name=l_M9_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1580 550 0 1 {name=l_M9_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 520 0 1 {name=l_M9_B sig_type=std_logic lab=VSS}
T {enable inverter} 1650 510 0 0 0.18 0.18 {}
T {ESTIMATED WIRE LOADS} 0 820 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 880 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 0 850 0 0 {name=l_C1_P sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 0 910 0 0 {name=l_C1_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 520 880 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 520 850 0 0 {name=l_C2_P sig_type=std_logic lab=ENB}
C {lab_pin.sym} 520 910 0 0 {name=l_C2_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1040 880 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 1040 850 0 0 {name=l_C3_P sig_type=std_logic lab=REF_INPUT}
C {lab_pin.sym} 1040 910 0 0 {name=l_C3_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1560 880 0 0 {name=C4 m=1 value=20f}
C {lab_pin.sym} 1560 850 0 0 {name=l_C4_P sig_type=std_logic lab=REF_PARALLEL}
C {lab_pin.sym} 1560 910 0 0 {name=l_C4_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1040 0 0 {name=C5 m=1 value=20f}
C {lab_pin.sym} 0 1010 0 0 {name=l_C5_P sig_type=std_logic lab=REF_FOLLOW_N}
C {lab_pin.sym} 0 1070 0 0 {name=l_C5_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 520 1040 0 0 {name=C6 m=1 value=20f}
C {lab_pin.sym} 520 1010 0 0 {name=l_C6_P sig_type=std_logic lab=REF_FOLLOW_P}
C {lab_pin.sym} 520 1070 0 0 {name=l_C6_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1040 1040 0 0 {name=C7 m=1 value=20f}
C {lab_pin.sym} 1040 1010 0 0 {name=l_C7_P sig_type=std_logic lab=REF_CLASS_AB}
C {lab_pin.sym} 1040 1070 0 0 {name=l_C7_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1560 1040 0 0 {name=C8 m=1 value=20f}
C {lab_pin.sym} 1560 1010 0 0 {name=l_C8_P sig_type=std_logic lab=EN}
C {lab_pin.sym} 1560 1070 0 0 {name=l_C8_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1200 0 0 {name=C9 m=1 value=20f}
C {lab_pin.sym} 0 1170 0 0 {name=l_C9_P sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 0 1230 0 0 {name=l_C9_M sig_type=std_logic lab=VSS}
