v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=EN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=IBIAS}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=GOOD}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=ACTIVE}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=ENB}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=REF_INPUT}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=REF_PARALLEL}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=REF_FOLLOW_N}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=REF_FOLLOW_P}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=REF_CLASS_AB}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VSS}
T {OUTPUT RELEASE DELAY} 2200 -60 0 0 0.35 0.35 {}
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
C {lab_pin.sym} -20 520 0 0 {name=l_M6_G sig_type=std_logic lab=ACTIVE}
C {lab_pin.sym} 20 550 0 1 {name=l_M6_S sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 20 520 0 1 {name=l_M6_B sig_type=std_logic lab=VSS}
T {passes the diode voltage, carries no DC current} 90 510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l_M7_D sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 500 520 0 0 {name=l_M7_G sig_type=std_logic lab=ENB_FAST}
C {lab_pin.sym} 540 550 0 1 {name=l_M7_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 520 0 1 {name=l_M7_B sig_type=std_logic lab=VSS}
T {holds the mirror gates at VSS while disabled} 610 510 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l_M8_D sig_type=std_logic lab=ACTIVE}
C {lab_pin.sym} 1020 520 0 0 {name=l_M8_G sig_type=std_logic lab=ENB_FAST}
C {lab_pin.sym} 1060 490 0 1 {name=l_M8_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 520 0 1 {name=l_M8_B sig_type=std_logic lab=VDD}
T {ACTIVE, twice the NMOS for equal edges} 1130 510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l_M9_D sig_type=std_logic lab=ACTIVE}
C {lab_pin.sym} 1540 520 0 0 {name=l_M9_G sig_type=std_logic lab=ENB_FAST}
C {lab_pin.sym} 1580 550 0 1 {name=l_M9_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 520 0 1 {name=l_M9_B sig_type=std_logic lab=VSS}
T {ACTIVE} 1650 510 0 0 0.18 0.18 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M10 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l_m10_0 sig_type=std_logic lab=DELAY_REF}
C {lab_pin.sym} 2180 0 0 0 {name=l_m10_1 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 2220 30 0 1 {name=l_m10_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l_m10_3 sig_type=std_logic lab=VSS}
T {half of M1, 1 uA} 2260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M11 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l_m11_0 sig_type=std_logic lab=DELAY_REF}
C {lab_pin.sym} 2180 200 0 0 {name=l_m11_1 sig_type=std_logic lab=DELAY_REF}
C {lab_pin.sym} 2220 170 0 1 {name=l_m11_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 200 0 1 {name=l_m11_3 sig_type=std_logic lab=VDD}
T {diode for the delay source} 2260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=M12 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 430 0 1 {name=l_m12_0 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 2180 400 0 0 {name=l_m12_1 sig_type=std_logic lab=DELAY_REF}
C {lab_pin.sym} 2220 370 0 1 {name=l_m12_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 400 0 1 {name=l_m12_3 sig_type=std_logic lab=VDD}
T {charges the delay capacitor with 1 uA once the references run} 2260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l_m13_0 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 2180 600 0 0 {name=l_m13_1 sig_type=std_logic lab=ENB_FAST}
C {lab_pin.sym} 2220 630 0 1 {name=l_m13_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 600 0 1 {name=l_m13_3 sig_type=std_logic lab=VSS}
T {empties the delay capacitor while disabled} 2260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l_m14_0 sig_type=std_logic lab=DELAY_B}
C {lab_pin.sym} 2780 0 0 0 {name=l_m14_1 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 2820 -30 0 1 {name=l_m14_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l_m14_3 sig_type=std_logic lab=VDD}
T {threshold inverter, long so the slow edge of DELAY draws little current} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M15 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l_m15_0 sig_type=std_logic lab=DELAY_B}
C {lab_pin.sym} 2780 200 0 0 {name=l_m15_1 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 2820 230 0 1 {name=l_m15_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 200 0 1 {name=l_m15_3 sig_type=std_logic lab=VSS}
T {threshold inverter} 2860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l_m16_0 sig_type=std_logic lab=READY}
C {lab_pin.sym} 2780 400 0 0 {name=l_m16_1 sig_type=std_logic lab=DELAY_B}
C {lab_pin.sym} 2820 370 0 1 {name=l_m16_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 400 0 1 {name=l_m16_3 sig_type=std_logic lab=VDD}
T {sharpens the release edge} 2860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l_m17_0 sig_type=std_logic lab=READY}
C {lab_pin.sym} 2780 600 0 0 {name=l_m17_1 sig_type=std_logic lab=DELAY_B}
C {lab_pin.sym} 2820 630 0 1 {name=l_m17_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l_m17_3 sig_type=std_logic lab=VSS}
T {sharpens the release edge} 2860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 30 0 1 {name=l_m18_0 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3380 0 0 0 {name=l_m18_1 sig_type=std_logic lab=ACTIVE}
C {lab_pin.sym} 3420 -30 0 1 {name=l_m18_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 0 0 1 {name=l_m18_3 sig_type=std_logic lab=VDD}
T {ENB is high while ACTIVE is low} 3460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 200 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 230 0 1 {name=l_m19_0 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3380 200 0 0 {name=l_m19_1 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3420 170 0 1 {name=l_m19_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 200 0 1 {name=l_m19_3 sig_type=std_logic lab=VDD}
T {or until the delay has run out} 3460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l_m20_0 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3380 400 0 0 {name=l_m20_1 sig_type=std_logic lab=ACTIVE}
C {lab_pin.sym} 3420 430 0 1 {name=l_m20_2 sig_type=std_logic lab=ENB_STACK}
C {lab_pin.sym} 3420 400 0 1 {name=l_m20_3 sig_type=std_logic lab=VSS}
T {series pair, twice the inverter NMOS} 3460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 600 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 570 0 1 {name=l_m21_0 sig_type=std_logic lab=ENB_STACK}
C {lab_pin.sym} 3380 600 0 0 {name=l_m21_1 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3420 630 0 1 {name=l_m21_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 600 0 1 {name=l_m21_3 sig_type=std_logic lab=VSS}
T {series pair} 3460 590 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 800 0 0 {name=C10 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 770 0 1 {name=l_c10_a sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 2200 830 0 1 {name=l_c10_b sig_type=std_logic lab=VSS}
T {2 pF, with 1 uA holds the followers off for about 1.8 us after the references start, so that the loop is biased before the output stage conducts} 2260 790 0 0 0.18 0.18 {}
C {devices/capa.sym} 2200 1040 0 0 {name=C11 m=1 value=2f}
C {lab_pin.sym} 2200 1010 0 0 {name=l_c11_a sig_type=std_logic lab=ENB_FAST}
C {lab_pin.sym} 2200 1070 0 0 {name=l_c11_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2320 1040 0 0 {name=C12 m=1 value=2f}
C {lab_pin.sym} 2320 1010 0 0 {name=l_c12_a sig_type=std_logic lab=DELAY_REF}
C {lab_pin.sym} 2320 1070 0 0 {name=l_c12_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2440 1040 0 0 {name=C13 m=1 value=2f}
C {lab_pin.sym} 2440 1010 0 0 {name=l_c13_a sig_type=std_logic lab=DELAY_B}
C {lab_pin.sym} 2440 1070 0 0 {name=l_c13_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2560 1040 0 0 {name=C14 m=1 value=2f}
C {lab_pin.sym} 2560 1010 0 0 {name=l_c14_a sig_type=std_logic lab=READY}
C {lab_pin.sym} 2560 1070 0 0 {name=l_c14_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2680 1040 0 0 {name=C15 m=1 value=2f}
C {lab_pin.sym} 2680 1010 0 0 {name=l_c15_a sig_type=std_logic lab=ENB_STACK}
C {lab_pin.sym} 2680 1070 0 0 {name=l_c15_b sig_type=std_logic lab=VSS}
T {EN FILTER} 0 1340 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l_M22_D sig_type=std_logic lab=EN_INV}
C {lab_pin.sym} -20 1400 0 0 {name=l_M22_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1370 0 1 {name=l_M22_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1400 0 1 {name=l_M22_B sig_type=std_logic lab=VDD}
T {EN inverter} 90 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l_M23_D sig_type=std_logic lab=EN_INV}
C {lab_pin.sym} 500 1400 0 0 {name=l_M23_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 1430 0 1 {name=l_M23_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1400 0 1 {name=l_M23_B sig_type=std_logic lab=VSS}
T {EN inverter} 610 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l_M24_D sig_type=std_logic lab=FILT}
C {lab_pin.sym} 1020 1400 0 0 {name=l_M24_G sig_type=std_logic lab=EN_INV}
C {lab_pin.sym} 1060 1370 0 1 {name=l_M24_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1400 0 1 {name=l_M24_B sig_type=std_logic lab=VDD}
T {recharges the filter within about 30 ns of EN rising, so enable is not delayed} 1130 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1400 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l_M25_D sig_type=std_logic lab=FILT}
C {lab_pin.sym} 1540 1400 0 0 {name=l_M25_G sig_type=std_logic lab=EN_INV}
C {lab_pin.sym} 1580 1430 0 1 {name=l_M25_S sig_type=std_logic lab=FILT_SINK}
C {lab_pin.sym} 1580 1400 0 1 {name=l_M25_B sig_type=std_logic lab=VSS}
T {passes the sink only while EN is low} 1650 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1400 0 0 {name=M26 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l_M26_D sig_type=std_logic lab=FILT_SINK}
C {lab_pin.sym} 2060 1400 0 0 {name=l_M26_G sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2100 1430 0 1 {name=l_M26_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1400 0 1 {name=l_M26_B sig_type=std_logic lab=VSS}
T {one tenth of M0, 1 uA from the IBIAS diode, which runs in both states} 2170 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1400 0 0 {name=C27 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 1370 0 1 {name=l_c27_a sig_type=std_logic lab=FILT}
C {lab_pin.sym} 2600 1430 0 1 {name=l_c27_b sig_type=std_logic lab=VSS}
T {2 pF discharged at 1 uA: an EN low must last about 2 us before the Schmitt trigger below reads it} 2660 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l_M28_D sig_type=std_logic lab=SCHMITT_P}
C {lab_pin.sym} -20 1600 0 0 {name=l_M28_G sig_type=std_logic lab=FILT}
C {lab_pin.sym} 20 1570 0 1 {name=l_M28_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l_M28_B sig_type=std_logic lab=VDD}
T {Schmitt trigger on the slow edge of FILT} 90 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1630 0 1 {name=l_M29_D sig_type=std_logic lab=FILT_B}
C {lab_pin.sym} 500 1600 0 0 {name=l_M29_G sig_type=std_logic lab=FILT}
C {lab_pin.sym} 540 1570 0 1 {name=l_M29_S sig_type=std_logic lab=SCHMITT_P}
C {lab_pin.sym} 540 1600 0 1 {name=l_M29_B sig_type=std_logic lab=VDD}
T {Schmitt trigger} 610 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M30 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l_M30_D sig_type=std_logic lab=FILT_B}
C {lab_pin.sym} 1020 1600 0 0 {name=l_M30_G sig_type=std_logic lab=FILT}
C {lab_pin.sym} 1060 1630 0 1 {name=l_M30_S sig_type=std_logic lab=SCHMITT_N}
C {lab_pin.sym} 1060 1600 0 1 {name=l_M30_B sig_type=std_logic lab=VSS}
T {Schmitt trigger} 1130 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1600 0 0 {name=M31 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l_M31_D sig_type=std_logic lab=SCHMITT_N}
C {lab_pin.sym} 1540 1600 0 0 {name=l_M31_G sig_type=std_logic lab=FILT}
C {lab_pin.sym} 1580 1630 0 1 {name=l_M31_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1600 0 1 {name=l_M31_B sig_type=std_logic lab=VSS}
T {Schmitt trigger} 1650 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1600 0 0 {name=M32 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1630 0 1 {name=l_M32_D sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 1600 0 0 {name=l_M32_G sig_type=std_logic lab=FILT_B}
C {lab_pin.sym} 2100 1570 0 1 {name=l_M32_S sig_type=std_logic lab=SCHMITT_P}
C {lab_pin.sym} 2100 1600 0 1 {name=l_M32_B sig_type=std_logic lab=VDD}
T {hysteresis feedback} 2170 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1600 0 0 {name=M33 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=l_M33_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 1600 0 0 {name=l_M33_G sig_type=std_logic lab=FILT_B}
C {lab_pin.sym} 2620 1630 0 1 {name=l_M33_S sig_type=std_logic lab=SCHMITT_N}
C {lab_pin.sym} 2620 1600 0 1 {name=l_M33_B sig_type=std_logic lab=VSS}
T {hysteresis feedback} 2690 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l_M34_D sig_type=std_logic lab=EN_FILTERED}
C {lab_pin.sym} -20 1800 0 0 {name=l_M34_G sig_type=std_logic lab=FILT_B}
C {lab_pin.sym} 20 1770 0 1 {name=l_M34_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l_M34_B sig_type=std_logic lab=VDD}
T {filtered EN} 90 1790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=M35 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l_M35_D sig_type=std_logic lab=EN_FILTERED}
C {lab_pin.sym} 500 1800 0 0 {name=l_M35_G sig_type=std_logic lab=FILT_B}
C {lab_pin.sym} 540 1830 0 1 {name=l_M35_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1800 0 1 {name=l_M35_B sig_type=std_logic lab=VSS}
T {filtered EN} 610 1790 0 0 0.18 0.18 {}
T {SUPPLY-GOOD GATE} 0 1940 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l_M36_D sig_type=std_logic lab=ENB_FAST}
C {lab_pin.sym} -20 2000 0 0 {name=l_M36_G sig_type=std_logic lab=EN_FILTERED}
C {lab_pin.sym} 20 1970 0 1 {name=l_M36_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l_M36_B sig_type=std_logic lab=VDD}
T {ENB_FAST is low only while the filtered EN and GOOD are both high} 90 1990 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2000 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2030 0 1 {name=l_M37_D sig_type=std_logic lab=ENB_FAST}
C {lab_pin.sym} 500 2000 0 0 {name=l_M37_G sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 540 1970 0 1 {name=l_M37_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2000 0 1 {name=l_M37_B sig_type=std_logic lab=VDD}
T {NAND} 610 1990 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2000 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l_M38_D sig_type=std_logic lab=ENB_FAST}
C {lab_pin.sym} 1020 2000 0 0 {name=l_M38_G sig_type=std_logic lab=EN_FILTERED}
C {lab_pin.sym} 1060 2030 0 1 {name=l_M38_S sig_type=std_logic lab=NAND_STACK}
C {lab_pin.sym} 1060 2000 0 1 {name=l_M38_B sig_type=std_logic lab=VSS}
T {series pair, twice the inverter NMOS} 1130 1990 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2000 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 1 {name=l_M39_D sig_type=std_logic lab=NAND_STACK}
C {lab_pin.sym} 1540 2000 0 0 {name=l_M39_G sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1580 2030 0 1 {name=l_M39_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2000 0 1 {name=l_M39_B sig_type=std_logic lab=VSS}
T {series pair} 1650 1990 0 0 0.18 0.18 {}
C {devices/capa.sym} 2200 2200 0 0 {name=C40 m=1 value=2f}
C {lab_pin.sym} 2200 2170 0 0 {name=l_c40_a sig_type=std_logic lab=EN_INV}
C {lab_pin.sym} 2200 2230 0 0 {name=l_c40_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2320 2200 0 0 {name=C41 m=1 value=2f}
C {lab_pin.sym} 2320 2170 0 0 {name=l_c41_a sig_type=std_logic lab=FILT_SINK}
C {lab_pin.sym} 2320 2230 0 0 {name=l_c41_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2440 2200 0 0 {name=C42 m=1 value=2f}
C {lab_pin.sym} 2440 2170 0 0 {name=l_c42_a sig_type=std_logic lab=SCHMITT_P}
C {lab_pin.sym} 2440 2230 0 0 {name=l_c42_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2560 2200 0 0 {name=C43 m=1 value=2f}
C {lab_pin.sym} 2560 2170 0 0 {name=l_c43_a sig_type=std_logic lab=SCHMITT_N}
C {lab_pin.sym} 2560 2230 0 0 {name=l_c43_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2680 2200 0 0 {name=C44 m=1 value=2f}
C {lab_pin.sym} 2680 2170 0 0 {name=l_c44_a sig_type=std_logic lab=FILT_B}
C {lab_pin.sym} 2680 2230 0 0 {name=l_c44_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2800 2200 0 0 {name=C45 m=1 value=2f}
C {lab_pin.sym} 2800 2170 0 0 {name=l_c45_a sig_type=std_logic lab=EN_FILTERED}
C {lab_pin.sym} 2800 2230 0 0 {name=l_c45_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2920 2200 0 0 {name=C46 m=1 value=2f}
C {lab_pin.sym} 2920 2170 0 0 {name=l_c46_a sig_type=std_logic lab=NAND_STACK}
C {lab_pin.sym} 2920 2230 0 0 {name=l_c46_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3040 2200 0 0 {name=C47 m=1 value=20f}
C {lab_pin.sym} 3040 2170 0 0 {name=l_c47_a sig_type=std_logic lab=ACTIVE}
C {lab_pin.sym} 3040 2230 0 0 {name=l_c47_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3160 2200 0 0 {name=C48 m=1 value=20f}
C {lab_pin.sym} 3160 2170 0 0 {name=l_c48_a sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 3160 2230 0 0 {name=l_c48_b sig_type=std_logic lab=VSS}
