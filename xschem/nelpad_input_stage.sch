v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=FB}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=DRIVE_N}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=DRIVE_P}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=REF_INPUT}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
T {REFERENCE AND CASCODE BIAS} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=M1 W=12 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=lm1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=lm1g sig_type=std_logic lab=REF_INPUT}
C {lab_pin.sym} 60 30 0 1 {name=lm1b2 sig_type=std_logic lab=REF_INPUT}
C {lab_pin.sym} 60 0 0 1 {name=lm1k sig_type=std_logic lab=VDD}
T {reference diode, half of the 2 uA from the bias cell, 12/0.5 in two fingers} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 160 0 0 {name=M2 W=12 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 130 0 1 {name=lm2t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=lm2g sig_type=std_logic lab=REF_INPUT}
C {lab_pin.sym} 60 190 0 1 {name=lm2b2 sig_type=std_logic lab=REF_INPUT}
C {lab_pin.sym} 60 160 0 1 {name=lm2k sig_type=std_logic lab=VDD}
T {second half of the reference diode} 130 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 320 0 0 {name=M3 W=6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 290 0 1 {name=lm3t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=lm3g sig_type=std_logic lab=REF_INPUT}
C {lab_pin.sym} 60 350 0 1 {name=lm3b2 sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 60 320 0 1 {name=lm3k sig_type=std_logic lab=VDD}
T {one finger of the unit, 0.5 uA for the NMOS cascode bias} 130 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 480 0 0 {name=M4 W=0.42 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 450 0 1 {name=lm4t sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 20 480 0 0 {name=lm4g sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 60 510 0 1 {name=lm4b2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 480 0 1 {name=lm4k sig_type=std_logic lab=VSS}
T {0.42/14 in strong inversion, so its VGS tops the bottom cascodes' by the 0.2 to 0.25 V the long sinks need at every corner} 130 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 640 0 0 {name=M5 W=0.42 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 610 0 1 {name=lm5t sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 20 640 0 0 {name=lm5g sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 60 670 0 1 {name=lm5b2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 640 0 1 {name=lm5k sig_type=std_logic lab=VSS}
T {copy of M4, pulls 0.5 uA through the PMOS cascode bias stack} 130 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 800 0 0 {name=M6 W=5 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 770 0 1 {name=lm6t sig_type=std_logic lab=CASC_P_STACK1}
C {lab_pin.sym} 20 800 0 0 {name=lm6g sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 60 830 0 1 {name=lm6b2 sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 60 800 0 1 {name=lm6k sig_type=std_logic lab=VDD}
T {PMOS cascode bias, diode end of a stack whose upper two devices run in triode by design. 5/0.35 runs the diode near weak inversion, so its VSG falls at fast more than at slow and gives the cascodes (M37) their 50 mV at fast without taking it from the top sources at slow} 130 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=M9 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=lm9t sig_type=std_logic lab=CASC_P_STACK2}
C {lab_pin.sym} 400 800 0 0 {name=lm9g sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 440 830 0 1 {name=lm9b2 sig_type=std_logic lab=CASC_P_STACK1}
C {lab_pin.sym} 440 800 0 1 {name=lm9k sig_type=std_logic lab=VDD}
T {middle of the PMOS cascode bias stack, 0.35 long, in triode by design} 480 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=M11 W=0.42 L=0.47 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=lm11t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 640 0 0 {name=lm11g sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 440 670 0 1 {name=lm11b2 sig_type=std_logic lab=CASC_P_STACK2}
C {lab_pin.sym} 440 640 0 1 {name=lm11k sig_type=std_logic lab=VDD}
T {top of the stack, in triode by design, 0.47 long to center the top sources between their limits (50 mV above saturation at slow, 50 mV left to the cascode with DRIVE_P 0.27 V below VDD at fast)} 510 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 960 0 0 {name=M7 W=6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 930 0 1 {name=lm7t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=lm7g sig_type=std_logic lab=REF_INPUT}
C {lab_pin.sym} 60 990 0 1 {name=lm7b2 sig_type=std_logic lab=SWITCH_REF}
C {lab_pin.sym} 60 960 0 1 {name=lm7k sig_type=std_logic lab=VDD}
T {one finger of the unit, 0.5 uA for the switch reference} 130 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1120 0 0 {name=M8 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1090 0 1 {name=lm8t sig_type=std_logic lab=SWITCH_REF}
C {lab_pin.sym} 20 1120 0 0 {name=lm8g sig_type=std_logic lab=SWITCH_REF}
C {lab_pin.sym} 60 1150 0 1 {name=lm8b2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1120 0 1 {name=lm8k sig_type=std_logic lab=VSS}
T {1/2 in strong inversion, 0.71 V at slow, inside the range where both pairs work} 130 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1280 0 0 {name=M17 W=12 L=2.4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1250 0 1 {name=lm17t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=lm17g sig_type=std_logic lab=FOLD_REF}
C {lab_pin.sym} 60 1310 0 1 {name=lm17b2 sig_type=std_logic lab=FOLD_REF}
C {lab_pin.sym} 60 1280 0 1 {name=lm17k sig_type=std_logic lab=VDD}
T {fold reference diode, one unit of the top sources at 0.5 uA, its own branch so the top sources can be long without pulling the tail and bias mirrors along} 130 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1440 0 0 {name=M18 W=0.42 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1410 0 1 {name=lm18t sig_type=std_logic lab=FOLD_REF}
C {lab_pin.sym} 20 1440 0 0 {name=lm18g sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 60 1470 0 1 {name=lm18b2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1440 0 1 {name=lm18k sig_type=std_logic lab=VSS}
T {copy of M4, 0.5 uA into the fold reference; an error here moves every top source alike and cancels in the drive nodes} 130 1430 0 0 0.2 0.2 {}
T {INPUT PAIRS AND CURRENT SWITCH} 1100 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=M10 W=8.6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=lm10t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 0 0 0 {name=lm10g sig_type=std_logic lab=REF_INPUT}
C {lab_pin.sym} 1160 30 0 1 {name=lm10b2 sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 1160 0 0 1 {name=lm10k sig_type=std_logic lab=VDD}
T {tail, about 0.7 uA for gm1 near 5 uS at typical; no cascode, because the switch holds TAIL_P only 0.13 V below VDD at slow and a cascode left both devices in triode} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 320 0 0 {name=M12 W=7 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 290 0 1 {name=lm12t sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 1120 320 0 0 {name=lm12g sig_type=std_logic lab=FB}
C {lab_pin.sym} 1160 350 0 1 {name=lm12b2 sig_type=std_logic lab=FOLD_BOT_FB}
C {lab_pin.sym} 1160 320 0 1 {name=lm12k sig_type=std_logic lab=TAIL_P}
T {PMOS pair, FB side, 7/0.18 so its gm/Id follows the NMOS pair over the corners, narrow because its Cgd adds phase lag at 2 MHz} 1230 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 480 0 0 {name=M13 W=7 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 450 0 1 {name=lm13t sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 1120 480 0 0 {name=lm13g sig_type=std_logic lab=FB}
C {lab_pin.sym} 1160 510 0 1 {name=lm13b2 sig_type=std_logic lab=FOLD_BOT_FB}
C {lab_pin.sym} 1160 480 0 1 {name=lm13k sig_type=std_logic lab=TAIL_P}
T {second copy, so the FB side matches both IN halves} 1230 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 640 0 0 {name=M14 W=7 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 610 0 1 {name=lm14t sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 1120 640 0 0 {name=lm14g sig_type=std_logic lab=IN}
C {lab_pin.sym} 1160 670 0 1 {name=lm14b2 sig_type=std_logic lab=FOLD_BOT_N}
C {lab_pin.sym} 1160 640 0 1 {name=lm14k sig_type=std_logic lab=TAIL_P}
T {IN device, half for DRIVE_N} 1230 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 800 0 0 {name=M15 W=7 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 770 0 1 {name=lm15t sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 1120 800 0 0 {name=lm15g sig_type=std_logic lab=IN}
C {lab_pin.sym} 1160 830 0 1 {name=lm15b2 sig_type=std_logic lab=FOLD_BOT_P}
C {lab_pin.sym} 1160 800 0 1 {name=lm15k sig_type=std_logic lab=TAIL_P}
T {IN device, half for DRIVE_P} 1230 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 960 0 0 {name=M16 W=56 L=0.18 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 930 0 1 {name=lm16t sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 1120 960 0 0 {name=lm16g sig_type=std_logic lab=SWITCH_REF}
C {lab_pin.sym} 1160 990 0 1 {name=lm16b2 sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1160 960 0 1 {name=lm16k sig_type=std_logic lab=TAIL_P}
T {current switch, eight fingers of the pair device, so it tracks the pair and keeps TAIL_P 0.13 V below VDD at slow} 1230 950 0 0 0.2 0.2 {}
T {switch diode, 13 units of 1/4, long so the sink holds its ratio over the TAIL_N swing} 1100 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2720 0 0 {name=M50 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2690 0 1 {name=lm50d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1120 2720 0 0 {name=lm50g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1160 2750 0 1 {name=lm50s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 2720 0 1 {name=lm50b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 1200 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2720 0 0 {name=M51 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2690 0 1 {name=lm51d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1280 2720 0 0 {name=lm51g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1320 2750 0 1 {name=lm51s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2720 0 1 {name=lm51b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 1360 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2720 0 0 {name=M52 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2690 0 1 {name=lm52d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1440 2720 0 0 {name=lm52g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1480 2750 0 1 {name=lm52s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2720 0 1 {name=lm52b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 1520 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 2720 0 0 {name=M53 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 2690 0 1 {name=lm53d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1600 2720 0 0 {name=lm53g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1640 2750 0 1 {name=lm53s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 2720 0 1 {name=lm53b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 1680 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2720 0 0 {name=M54 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2690 0 1 {name=lm54d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1760 2720 0 0 {name=lm54g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1800 2750 0 1 {name=lm54s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 2720 0 1 {name=lm54b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 1840 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 2720 0 0 {name=M55 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 2690 0 1 {name=lm55d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1920 2720 0 0 {name=lm55g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1960 2750 0 1 {name=lm55s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 2720 0 1 {name=lm55b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 2000 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2720 0 0 {name=M56 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2690 0 1 {name=lm56d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2080 2720 0 0 {name=lm56g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2120 2750 0 1 {name=lm56s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2720 0 1 {name=lm56b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 2160 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 2720 0 0 {name=M57 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2690 0 1 {name=lm57d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2240 2720 0 0 {name=lm57g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2280 2750 0 1 {name=lm57s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 2720 0 1 {name=lm57b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 2320 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 2720 0 0 {name=M58 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 2690 0 1 {name=lm58d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2400 2720 0 0 {name=lm58g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2440 2750 0 1 {name=lm58s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 2720 0 1 {name=lm58b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 2480 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 2720 0 0 {name=M59 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 2690 0 1 {name=lm59d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2560 2720 0 0 {name=lm59g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2600 2750 0 1 {name=lm59s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 2720 0 1 {name=lm59b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 2640 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 2720 0 0 {name=M60 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 2690 0 1 {name=lm60d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2720 2720 0 0 {name=lm60g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2760 2750 0 1 {name=lm60s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2760 2720 0 1 {name=lm60b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 2800 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 2720 0 0 {name=M61 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 2690 0 1 {name=lm61d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2880 2720 0 0 {name=lm61g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2920 2750 0 1 {name=lm61s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 2720 0 1 {name=lm61b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 2960 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 2720 0 0 {name=M62 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 2690 0 1 {name=lm62d sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 3040 2720 0 0 {name=lm62g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 3080 2750 0 1 {name=lm62s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 2720 0 1 {name=lm62b sig_type=std_logic lab=VSS}
T {unit of the switch diode, 1/4} 3120 2760 0 0 0.2 0.2 {}
T {NMOS tail, 8 units against 13, the gm/Id ratio of the PMOS and NMOS pairs} 1100 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2920 0 0 {name=M70 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2890 0 1 {name=lm70d sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 1120 2920 0 0 {name=lm70g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1160 2950 0 1 {name=lm70s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 2920 0 1 {name=lm70b sig_type=std_logic lab=VSS}
T {unit of the NMOS tail, 1/4} 1200 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2920 0 0 {name=M71 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2890 0 1 {name=lm71d sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 1280 2920 0 0 {name=lm71g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1320 2950 0 1 {name=lm71s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2920 0 1 {name=lm71b sig_type=std_logic lab=VSS}
T {unit of the NMOS tail, 1/4} 1360 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2920 0 0 {name=M72 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2890 0 1 {name=lm72d sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 1440 2920 0 0 {name=lm72g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1480 2950 0 1 {name=lm72s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2920 0 1 {name=lm72b sig_type=std_logic lab=VSS}
T {unit of the NMOS tail, 1/4} 1520 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 2920 0 0 {name=M73 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 2890 0 1 {name=lm73d sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 1600 2920 0 0 {name=lm73g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1640 2950 0 1 {name=lm73s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 2920 0 1 {name=lm73b sig_type=std_logic lab=VSS}
T {unit of the NMOS tail, 1/4} 1680 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2920 0 0 {name=M74 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2890 0 1 {name=lm74d sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 1760 2920 0 0 {name=lm74g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1800 2950 0 1 {name=lm74s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 2920 0 1 {name=lm74b sig_type=std_logic lab=VSS}
T {unit of the NMOS tail, 1/4} 1840 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 2920 0 0 {name=M75 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 2890 0 1 {name=lm75d sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 1920 2920 0 0 {name=lm75g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1960 2950 0 1 {name=lm75s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 2920 0 1 {name=lm75b sig_type=std_logic lab=VSS}
T {unit of the NMOS tail, 1/4} 2000 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2920 0 0 {name=M76 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2890 0 1 {name=lm76d sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 2080 2920 0 0 {name=lm76g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2120 2950 0 1 {name=lm76s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2920 0 1 {name=lm76b sig_type=std_logic lab=VSS}
T {unit of the NMOS tail, 1/4} 2160 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 2920 0 0 {name=M77 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2890 0 1 {name=lm77d sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 2240 2920 0 0 {name=lm77g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2280 2950 0 1 {name=lm77s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 2920 0 1 {name=lm77b sig_type=std_logic lab=VSS}
T {unit of the NMOS tail, 1/4} 2320 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1440 0 0 {name=M19 W=2.5 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 1410 0 1 {name=lm19t sig_type=std_logic lab=FOLD_TOP_FB}
C {lab_pin.sym} 1120 1440 0 0 {name=lm19g sig_type=std_logic lab=FB}
C {lab_pin.sym} 1160 1470 0 1 {name=lm19b2 sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 1160 1440 0 1 {name=lm19k sig_type=std_logic lab=TAIL_N}
T {NMOS pair, FB side, 2.5/0.35 for fT near 130 MHz, body at the tail in its own p-well} 1230 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1600 0 0 {name=M20 W=2.5 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 1570 0 1 {name=lm20t sig_type=std_logic lab=FOLD_TOP_FB}
C {lab_pin.sym} 1120 1600 0 0 {name=lm20g sig_type=std_logic lab=FB}
C {lab_pin.sym} 1160 1630 0 1 {name=lm20b2 sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 1160 1600 0 1 {name=lm20k sig_type=std_logic lab=TAIL_N}
T {second copy, so the FB side matches both IN halves} 1230 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1760 0 0 {name=M21 W=2.5 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 1730 0 1 {name=lm21t sig_type=std_logic lab=FOLD_TOP_N}
C {lab_pin.sym} 1120 1760 0 0 {name=lm21g sig_type=std_logic lab=IN}
C {lab_pin.sym} 1160 1790 0 1 {name=lm21b2 sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 1160 1760 0 1 {name=lm21k sig_type=std_logic lab=TAIL_N}
T {IN device, half for DRIVE_N} 1230 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1920 0 0 {name=M22 W=2.5 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 1890 0 1 {name=lm22t sig_type=std_logic lab=FOLD_TOP_P}
C {lab_pin.sym} 1120 1920 0 0 {name=lm22g sig_type=std_logic lab=IN}
C {lab_pin.sym} 1160 1950 0 1 {name=lm22b2 sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 1160 1920 0 1 {name=lm22k sig_type=std_logic lab=TAIL_N}
T {IN device, half for DRIVE_P} 1230 1910 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 2300 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=M30 W=12 L=2.4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=lm30t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 0 0 0 {name=lm30g sig_type=std_logic lab=FOLD_REF}
C {lab_pin.sym} 2360 30 0 1 {name=lm30b2 sig_type=std_logic lab=FOLD_TOP_FB}
C {lab_pin.sym} 2360 0 0 1 {name=lm30k sig_type=std_logic lab=VDD}
T {top source, FB side, 0.5 uA unit, 12/2.4 in weak inversion for 1.1 mV of VT spread at 0.1 V of drop} 2430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 160 0 0 {name=M31 W=12 L=2.4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 130 0 1 {name=lm31t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 160 0 0 {name=lm31g sig_type=std_logic lab=FOLD_REF}
C {lab_pin.sym} 2360 190 0 1 {name=lm31b2 sig_type=std_logic lab=FOLD_TOP_FB}
C {lab_pin.sym} 2360 160 0 1 {name=lm31k sig_type=std_logic lab=VDD}
T {top source, FB side, 0.5 uA unit, 12/2.4 in weak inversion for 1.1 mV of VT spread at 0.1 V of drop} 2430 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 320 0 0 {name=M32 W=12 L=2.4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 290 0 1 {name=lm32t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 320 0 0 {name=lm32g sig_type=std_logic lab=FOLD_REF}
C {lab_pin.sym} 2360 350 0 1 {name=lm32b2 sig_type=std_logic lab=FOLD_TOP_N}
C {lab_pin.sym} 2360 320 0 1 {name=lm32k sig_type=std_logic lab=VDD}
T {top source, DRIVE_N, 0.5 uA unit, 12/2.4 in weak inversion for 1.1 mV of VT spread at 0.1 V of drop} 2430 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 480 0 0 {name=M33 W=12 L=2.4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 450 0 1 {name=lm33t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 480 0 0 {name=lm33g sig_type=std_logic lab=FOLD_REF}
C {lab_pin.sym} 2360 510 0 1 {name=lm33b2 sig_type=std_logic lab=FOLD_TOP_P}
C {lab_pin.sym} 2360 480 0 1 {name=lm33k sig_type=std_logic lab=VDD}
T {top source, DRIVE_P, 0.5 uA unit, 12/2.4 in weak inversion for 1.1 mV of VT spread at 0.1 V of drop} 2430 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 640 0 0 {name=M34 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 610 0 1 {name=lm34t sig_type=std_logic lab=FOLD_TOP_FB}
C {lab_pin.sym} 2320 640 0 0 {name=lm34g sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 2360 670 0 1 {name=lm34b2 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2360 640 0 1 {name=lm34k sig_type=std_logic lab=VDD}
T {top cascode, FB side, 4/0.35} 2430 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 800 0 0 {name=M35 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 770 0 1 {name=lm35t sig_type=std_logic lab=FOLD_TOP_FB}
C {lab_pin.sym} 2320 800 0 0 {name=lm35g sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 2360 830 0 1 {name=lm35b2 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2360 800 0 1 {name=lm35k sig_type=std_logic lab=VDD}
T {top cascode, FB side, 4/0.35} 2430 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 960 0 0 {name=M36 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 930 0 1 {name=lm36t sig_type=std_logic lab=FOLD_TOP_N}
C {lab_pin.sym} 2320 960 0 0 {name=lm36g sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 2360 990 0 1 {name=lm36b2 sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} 2360 960 0 1 {name=lm36k sig_type=std_logic lab=VDD}
T {top cascode into DRIVE_N, 4/0.35, short for the folding pole and wide for margin} 2430 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1120 0 0 {name=M37 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1090 0 1 {name=lm37t sig_type=std_logic lab=FOLD_TOP_P}
C {lab_pin.sym} 2320 1120 0 0 {name=lm37g sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 2360 1150 0 1 {name=lm37b2 sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} 2360 1120 0 1 {name=lm37k sig_type=std_logic lab=VDD}
T {top cascode, 4/0.35, short for the folding pole and wide for margin. In the whole buffer at fast DRIVE_P sits 0.26 V below VDD and this device keeps 48 mV above saturation, the most that the top sources leave it} 2430 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1280 0 0 {name=M38 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1250 0 1 {name=lm38t sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2320 1280 0 0 {name=lm38g sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 2360 1310 0 1 {name=lm38b2 sig_type=std_logic lab=FOLD_BOT_FB}
C {lab_pin.sym} 2360 1280 0 1 {name=lm38k sig_type=std_logic lab=VSS}
T {bottom cascode, FB side, 1/0.5} 2430 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1440 0 0 {name=M39 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1410 0 1 {name=lm39t sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2320 1440 0 0 {name=lm39g sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 2360 1470 0 1 {name=lm39b2 sig_type=std_logic lab=FOLD_BOT_FB}
C {lab_pin.sym} 2360 1440 0 1 {name=lm39k sig_type=std_logic lab=VSS}
T {bottom cascode, FB side, 1/0.5} 2430 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1600 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1570 0 1 {name=lm40t sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} 2320 1600 0 0 {name=lm40g sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 2360 1630 0 1 {name=lm40b2 sig_type=std_logic lab=FOLD_BOT_N}
C {lab_pin.sym} 2360 1600 0 1 {name=lm40k sig_type=std_logic lab=VSS}
T {bottom cascode, 1/0.5, small for the folding pole, 0.1 V of margin with DRIVE_P at 0.376 V at slow} 2430 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1760 0 0 {name=M41 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1730 0 1 {name=lm41t sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} 2320 1760 0 0 {name=lm41g sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 2360 1790 0 1 {name=lm41b2 sig_type=std_logic lab=FOLD_BOT_P}
C {lab_pin.sym} 2360 1760 0 1 {name=lm41k sig_type=std_logic lab=VSS}
T {bottom cascode, 1/0.5, small for the folding pole, 0.1 V of margin with DRIVE_P at 0.376 V at slow} 2430 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1920 0 0 {name=M42 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1890 0 1 {name=lm42t sig_type=std_logic lab=FOLD_BOT_FB}
C {lab_pin.sym} 2320 1920 0 0 {name=lm42g sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2360 1950 0 1 {name=lm42b2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 1920 0 1 {name=lm42k sig_type=std_logic lab=VSS}
T {mirror input, FB side, 1/4 in moderate inversion; longer devices match better but pull the mirror pole down} 2430 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2080 0 0 {name=M43 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 2050 0 1 {name=lm43t sig_type=std_logic lab=FOLD_BOT_FB}
C {lab_pin.sym} 2320 2080 0 0 {name=lm43g sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2360 2110 0 1 {name=lm43b2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 2080 0 1 {name=lm43k sig_type=std_logic lab=VSS}
T {mirror input, FB side, 1/4 in moderate inversion; longer devices match better but pull the mirror pole down} 2430 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2240 0 0 {name=M44 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 2210 0 1 {name=lm44t sig_type=std_logic lab=FOLD_BOT_N}
C {lab_pin.sym} 2320 2240 0 0 {name=lm44g sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2360 2270 0 1 {name=lm44b2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 2240 0 1 {name=lm44k sig_type=std_logic lab=VSS}
T {half of the mirror current to DRIVE_N, same unit as the input side} 2430 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2400 0 0 {name=M45 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 2370 0 1 {name=lm45t sig_type=std_logic lab=FOLD_BOT_P}
C {lab_pin.sym} 2320 2400 0 0 {name=lm45g sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2360 2430 0 1 {name=lm45b2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 2400 0 1 {name=lm45k sig_type=std_logic lab=VSS}
T {half of the mirror current to DRIVE_P, same unit as the input side} 2430 2390 0 0 0.2 0.2 {}
