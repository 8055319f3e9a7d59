v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS FROM REF_PARALLEL} -100 -200 0 0 0.4 0.4 {}
T {INPUT PAIRS AND CURRENT SWITCH} 600 -200 0 0 0.4 0.4 {}
T {FOLDED CASCODE AND INTEGRATOR} 1300 -200 0 0 0.4 0.4 {}
T {OUTPUT TRANSCONDUCTOR} 2000 -200 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 40 0 0 {name=p2 lab=FB}
C {iopin.sym} -600 80 0 0 {name=p3 lab=DRIVE_N}
C {iopin.sym} -600 120 0 0 {name=p4 lab=DRIVE_P}
C {iopin.sym} -600 160 0 0 {name=p5 lab=REF_PARALLEL}
C {iopin.sym} -600 180 0 0 {name=p8 lab=ENB}
C {iopin.sym} -600 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 240 0 0 {name=p7 lab=VSS}
T {HOLD WHILE DISABLED} 3400 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=32 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=REF_PARALLEL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=REF_PARALLEL}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reference diode, 2 uA, wide for a low saturation voltage} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 W=32 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=REF_PARALLEL}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {input tail, 2 uA, sets the slew of X. Once the switch has the tail, TAIL_P is held one VSG of M17 above SWITCH_REF, which is referred to VSS, so the room of this device shrinks one for one with VDD. Its saturation voltage is set by M1, so the room is bought at SWITCH_REF (M12): 164 mV above saturation at slow and 1.62 V, in saturation down to 1.45 V} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=BIAS_N}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=REF_PARALLEL}
C {lab_pin.sym} 20 370 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {0.25 uA into BIAS_N} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=BIAS_N}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=BIAS_N}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {0.25 uA a finger, L of 4 keeps the BIAS_N line light so the path biases up within 2 us} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 W=4 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 sig_type=std_logic lab=BIAS_FOLD}
C {lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=BIAS_N}
C {lab_pin.sym} 20 830 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {1 uA into BIAS_FOLD} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 W=8 L=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l21 sig_type=std_logic lab=BIAS_FOLD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 sig_type=std_logic lab=BIAS_FOLD}
C {lab_pin.sym} 20 970 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {strong inversion at 1 uA, sets the fold sources, L of 8 and 1 uA keep BIAS_FOLD fast at enable, 2 um fingers for a low saturation voltage in the copies} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} -20 1200 0 0 {name=l26 sig_type=std_logic lab=BIAS_N}
C {lab_pin.sym} 20 1230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {0.25 uA. Left as drawn: its room is CASC_P less its own saturation voltage, and CASC_P is set by M8 for the fold sources. A lower saturation voltage at the same current needs a larger W/L than the 1:1 copy of M4, which would change the BIAS_N line} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M8 W=0.5 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l29 sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} -20 1400 0 0 {name=l30 sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 20 1370 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1400 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {narrow, leaves 0.35 V across the fold sources} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M9 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l33 sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} -20 1600 0 0 {name=l34 sig_type=std_logic lab=REF_PARALLEL}
C {lab_pin.sym} 20 1570 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {0.25 uA} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M10 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} -20 1800 0 0 {name=l38 sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 20 1830 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {regular threshold against the lvt cascode, leaves 0.3 V across the mirror} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l41 sig_type=std_logic lab=SWITCH_REF}
C {lab_pin.sym} -20 2000 0 0 {name=l42 sig_type=std_logic lab=REF_PARALLEL}
C {lab_pin.sym} 20 1970 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {0.25 uA} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=M12 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 sig_type=std_logic lab=SWITCH_REF}
C {lab_pin.sym} -20 2200 0 0 {name=l46 sig_type=std_logic lab=SWITCH_REF}
C {lab_pin.sym} 20 2230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {lvt, sets SWITCH_REF at 0.42 V (0.49 V at slow). The regular 2/4 diode gave 0.65 V at slow and left M2 15 mV above saturation at 1.62 V. The NMOS pair takes half the tail at IN = 0.57 V (0.62 V at slow), where M19 keeps 80 mV. A wider 6/2 device gave M2 more room but left M19 only 16 mV at IN = 0.4 V at slow} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M13 W=40 L=1 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l49 sig_type=std_logic lab=X_REF}
C {lab_pin.sym} -20 2400 0 0 {name=l50 sig_type=std_logic lab=REF_PARALLEL}
C {lab_pin.sym} 20 2370 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {2.5 uA, more than the 2 uA input tail, so that the diode keeps current whichever way CX pulls X_REF} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M14 W=1.25 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l53 sig_type=std_logic lab=X_REF}
C {lab_pin.sym} -20 2600 0 0 {name=l54 sig_type=std_logic lab=X_REF}
C {lab_pin.sym} 20 2630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {regular threshold, sets X_REF near 1 V, the middle of the range of X at slow} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 1 {name=l57 sig_type=std_logic lab=X_REF}
C {lab_pin.sym} 0 2830 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {2 pF, with the 2.5 uA diode holds X_REF still above fc, so that the pair sees X against a quiet reference} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M15 W=150 L=0.2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l59 sig_type=std_logic lab=BOTTOM_R}
C {lab_pin.sym} 680 0 0 0 {name=l60 sig_type=std_logic lab=IN}
C {lab_pin.sym} 720 -30 0 1 {name=l61 sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 720 0 0 1 {name=l62 sig_type=std_logic lab=TAIL_P}
T {30 um2 for offset, short for headroom, own well} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M16 W=150 L=0.2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l63 sig_type=std_logic lab=BOTTOM_L}
C {lab_pin.sym} 680 200 0 0 {name=l64 sig_type=std_logic lab=FB}
C {lab_pin.sym} 720 170 0 1 {name=l65 sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 720 200 0 1 {name=l66 sig_type=std_logic lab=TAIL_P}
T {30 um2 for offset, short for headroom, own well} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=M17 W=30 L=0.2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l67 sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 680 400 0 0 {name=l68 sig_type=std_logic lab=SWITCH_REF}
C {lab_pin.sym} 720 370 0 1 {name=l69 sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 720 400 0 1 {name=l70 sig_type=std_logic lab=TAIL_P}
T {current switch, takes the tail above SWITCH_REF} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=M18 W=8 L=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l71 sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 680 600 0 0 {name=l72 sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 720 630 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {switched tail in} 760 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=M19 W=6 L=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l75 sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 680 800 0 0 {name=l76 sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 720 830 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {0.75 of the tail, evens the gm of both pairs, long so it holds over common mode. At IN = 0.4 V it keeps 24 mV at slow, where the switch passes 1.4% of the tail, and 47 mV at tt} 760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1000 0 0 {name=M20 W=15 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l79 sig_type=std_logic lab=TOP_R}
C {lab_pin.sym} 680 1000 0 0 {name=l80 sig_type=std_logic lab=IN}
C {lab_pin.sym} 720 1030 0 1 {name=l81 sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 720 1000 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {30 um2 for offset} 760 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=M21 W=15 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l83 sig_type=std_logic lab=TOP_L}
C {lab_pin.sym} 680 1200 0 0 {name=l84 sig_type=std_logic lab=FB}
C {lab_pin.sym} 720 1230 0 1 {name=l85 sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 720 1200 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {30 um2 for offset} 760 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M22 W=12 L=8 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l87 sig_type=std_logic lab=TOP_L}
C {lab_pin.sym} 1380 0 0 0 {name=l88 sig_type=std_logic lab=BIAS_FOLD}
C {lab_pin.sym} 1420 -30 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {1.5 uA, six fingers of M6, long for low gm against the pair, 2 um fingers keep 50 mV of margin at slow} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M23 W=12 L=8 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l91 sig_type=std_logic lab=TOP_R}
C {lab_pin.sym} 1380 200 0 0 {name=l92 sig_type=std_logic lab=BIAS_FOLD}
C {lab_pin.sym} 1420 170 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 200 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {1.5 uA, six fingers of M6, long for low gm against the pair, 2 um fingers keep 50 mV of margin at slow} 1460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M24 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l95 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1380 400 0 0 {name=l96 sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 1420 370 0 1 {name=l97 sig_type=std_logic lab=TOP_L}
C {lab_pin.sym} 1420 400 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {small, keeps TOP_L fast} 1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M25 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l99 sig_type=std_logic lab=X}
C {lab_pin.sym} 1380 600 0 0 {name=l100 sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 1420 570 0 1 {name=l101 sig_type=std_logic lab=TOP_R}
C {lab_pin.sym} 1420 600 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {small, keeps TOP_R fast. Left as drawn: its room is TOP_R less X, and TOP_R sits one VSG of this device above CASC_P. A longer device would raise TOP_R and take the same room from M23, which loses 50 mV at 1.43 V at slow, and M24 must stay its twin} 1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=M26 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l103 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1380 800 0 0 {name=l104 sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 1420 830 0 1 {name=l105 sig_type=std_logic lab=BOTTOM_L}
C {lab_pin.sym} 1420 800 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {cascode} 1460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=M27 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l107 sig_type=std_logic lab=X}
C {lab_pin.sym} 1380 1000 0 0 {name=l108 sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 1420 1030 0 1 {name=l109 sig_type=std_logic lab=BOTTOM_R}
C {lab_pin.sym} 1420 1000 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {cascode} 1460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=M28 W=6 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l111 sig_type=std_logic lab=BOTTOM_L}
C {lab_pin.sym} 1380 1200 0 0 {name=l112 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1420 1230 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1200 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {mirror, wide for a low saturation voltage, saturated at fast and at the lowest input common mode while it also carries the PMOS pair current} 1460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=M29 W=6 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l115 sig_type=std_logic lab=BOTTOM_R}
C {lab_pin.sym} 1380 1400 0 0 {name=l116 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1420 1430 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1400 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {mirror, wide for a low saturation voltage, saturated at fast and at the lowest input common mode while it also carries the PMOS pair current} 1460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=C2 model=cap_mim_m3_1 W=68 L=68 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 1 {name=l119 sig_type=std_logic lab=X}
C {lab_pin.sym} 1400 1630 0 1 {name=l120 sig_type=std_logic lab=X_REF}
T {CX, 9.2 pF, holds fc with both output arms on the drive nodes. Returned to X_REF, so that X starts level with X_REF at power-up and the correction starts at zero} 1460 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M30 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l121 sig_type=std_logic lab=OUT_GATE}
C {lab_pin.sym} 2080 0 0 0 {name=l122 sig_type=std_logic lab=X}
C {lab_pin.sym} 2120 30 0 1 {name=l123 sig_type=std_logic lab=DEGEN_A}
C {lab_pin.sym} 2120 0 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {degenerated pair, 1.25 uA a side, its current sources into both drive nodes} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=M31 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l125 sig_type=std_logic lab=OUT_REF}
C {lab_pin.sym} 2080 200 0 0 {name=l126 sig_type=std_logic lab=X_REF}
C {lab_pin.sym} 2120 230 0 1 {name=l127 sig_type=std_logic lab=DEGEN_B}
C {lab_pin.sym} 2120 200 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {degenerated pair, 1.25 uA a side, its current sinks from both drive nodes, so that both arms start together at enable} 2160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=R1 W=0.35 L=1400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 370 0 1 {name=l129 sig_type=std_logic lab=DEGEN_A}
C {lab_pin.sym} 2100 430 0 1 {name=l130 sig_type=std_logic lab=DEGEN_B}
C {lab_pin.sym} 2080 400 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {1.3 MOhm. Both arms reach the drive nodes, so X moves about 0.8 V for each correcting microampere and keeps five sigma of the drive-node imbalance inside its range at slow. res_high_po, since res_generic_po would need 27000 squares} 2160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M32 W=5 L=4 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l132 sig_type=std_logic lab=DEGEN_A}
C {lab_pin.sym} 2080 600 0 0 {name=l133 sig_type=std_logic lab=BIAS_N}
C {lab_pin.sym} 2120 630 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {tail, 1.25 uA, for a wide output range} 2160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M33 W=4.8 L=4 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l136 sig_type=std_logic lab=DEGEN_B}
C {lab_pin.sym} 2080 800 0 0 {name=l137 sig_type=std_logic lab=BIAS_N}
C {lab_pin.sym} 2120 830 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 800 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {tail, 1.2 uA, 4% under M32, so that the output pair's zero sits at X = X_REF plus the correction the drive nodes need near typical. X is held at X_REF after a release, and with equal tails PAD sat 42 mV above its value at fast until the hold ended; now 21 mV at fast and 16 mV below at slow} 2160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1000 0 0 {name=M34 W=10 L=3 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l140 sig_type=std_logic lab=OUT_GATE}
C {lab_pin.sym} 2080 1000 0 0 {name=l141 sig_type=std_logic lab=OUT_GATE}
C {lab_pin.sym} 2120 970 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1000 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {five fingers, each output takes four, lvt so that OUT_GATE leaves M30 room at slow} 2160 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=M35 W=8 L=3 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l144 sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} 2080 1200 0 0 {name=l145 sig_type=std_logic lab=OUT_GATE}
C {lab_pin.sym} 2120 1170 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1200 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {source into DRIVE_N, 1 uA standing, wide enough to absorb the imbalance of the drive nodes} 2160 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1400 0 0 {name=M36 W=8 L=3 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1430 0 1 {name=l148 sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} 2080 1400 0 0 {name=l149 sig_type=std_logic lab=OUT_GATE}
C {lab_pin.sym} 2120 1370 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1400 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {source into DRIVE_P, 1 uA standing} 2160 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=M37 W=4 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l152 sig_type=std_logic lab=DRIVE_N}
C {lab_pin.sym} 2080 1600 0 0 {name=l153 sig_type=std_logic lab=SINK_GATE}
C {lab_pin.sym} 2120 1630 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1600 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {sink, copy of the X_REF arm, long for output resistance} 2160 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1800 0 0 {name=M38 W=4 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l156 sig_type=std_logic lab=DRIVE_P}
C {lab_pin.sym} 2080 1800 0 0 {name=l157 sig_type=std_logic lab=SINK_GATE}
C {lab_pin.sym} 2120 1830 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1800 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {sink, copy of the X_REF arm, long for output resistance} 2160 1790 0 0 0.2 0.2 {}
T {WIRE LOADS} 1300 2100 0 0 0.4 0.4 {}
C {devices/capa.sym} 2000 2200 0 0 {name=C15 m=1 value=2f}
C {lab_pin.sym} 2000 2170 0 0 {name=l170 sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 2000 2230 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2120 2200 0 0 {name=C16 m=1 value=2f}
C {lab_pin.sym} 2120 2170 0 0 {name=l172 sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 2120 2230 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2240 2200 0 0 {name=C17 m=1 value=2f}
C {lab_pin.sym} 2240 2170 0 0 {name=l174 sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2240 2230 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 2360 0 0 {name=C18 m=1 value=2f}
C {lab_pin.sym} 1400 2330 0 0 {name=l176 sig_type=std_logic lab=SWITCH_REF}
C {lab_pin.sym} 1400 2390 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1520 2360 0 0 {name=C19 m=1 value=2f}
C {lab_pin.sym} 1520 2330 0 0 {name=l178 sig_type=std_logic lab=BIAS_N}
C {lab_pin.sym} 1520 2390 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1640 2360 0 0 {name=C20 m=1 value=2f}
C {lab_pin.sym} 1640 2330 0 0 {name=l180 sig_type=std_logic lab=BIAS_FOLD}
C {lab_pin.sym} 1640 2390 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1760 2360 0 0 {name=C21 m=1 value=2f}
C {lab_pin.sym} 1760 2330 0 0 {name=l182 sig_type=std_logic lab=CASC_P}
C {lab_pin.sym} 1760 2390 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1880 2360 0 0 {name=C22 m=1 value=2f}
C {lab_pin.sym} 1880 2330 0 0 {name=l184 sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 1880 2390 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 2360 0 0 {name=C23 m=1 value=2f}
C {lab_pin.sym} 2000 2330 0 0 {name=l186 sig_type=std_logic lab=X_REF}
C {lab_pin.sym} 2000 2390 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2120 2360 0 0 {name=C24 m=1 value=2f}
C {lab_pin.sym} 2120 2330 0 0 {name=l188 sig_type=std_logic lab=TOP_L}
C {lab_pin.sym} 2120 2390 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2240 2360 0 0 {name=C25 m=1 value=2f}
C {lab_pin.sym} 2240 2330 0 0 {name=l190 sig_type=std_logic lab=TOP_R}
C {lab_pin.sym} 2240 2390 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 2520 0 0 {name=C26 m=1 value=2f}
C {lab_pin.sym} 1400 2490 0 0 {name=l192 sig_type=std_logic lab=BOTTOM_L}
C {lab_pin.sym} 1400 2550 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1520 2520 0 0 {name=C27 m=1 value=2f}
C {lab_pin.sym} 1520 2490 0 0 {name=l194 sig_type=std_logic lab=BOTTOM_R}
C {lab_pin.sym} 1520 2550 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1640 2520 0 0 {name=C28 m=1 value=2f}
C {lab_pin.sym} 1640 2490 0 0 {name=l196 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1640 2550 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1760 2520 0 0 {name=C29 m=1 value=2f}
C {lab_pin.sym} 1760 2490 0 0 {name=l198 sig_type=std_logic lab=X}
C {lab_pin.sym} 1760 2550 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1880 2520 0 0 {name=C30 m=1 value=2f}
C {lab_pin.sym} 1880 2490 0 0 {name=l200 sig_type=std_logic lab=OUT_GATE}
C {lab_pin.sym} 1880 2550 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 2520 0 0 {name=C31 m=1 value=2f}
C {lab_pin.sym} 2000 2490 0 0 {name=l202 sig_type=std_logic lab=DEGEN_A}
C {lab_pin.sym} 2000 2550 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2120 2520 0 0 {name=C32 m=1 value=2f}
C {lab_pin.sym} 2120 2490 0 0 {name=l204 sig_type=std_logic lab=DEGEN_B}
C {lab_pin.sym} 2120 2550 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {START-UP CLAMP} 2700 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=M39 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l39d sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l39g sig_type=std_logic lab=CASC_N}
C {lab_pin.sym} 2820 30 0 1 {name=l39s sig_type=std_logic lab=X}
C {lab_pin.sym} 2820 0 0 1 {name=l39b sig_type=std_logic lab=VSS}
T {Holds X no lower than a threshold below CASC_N, should X be pulled down in a large transient. Off in normal operation, where X stays near 1 V.} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l_m40_0 sig_type=std_logic lab=ENL}
C {lab_pin.sym} 3480 0 0 0 {name=l_m40_1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3520 -30 0 1 {name=l_m40_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 0 0 1 {name=l_m40_3 sig_type=std_logic lab=VDD}
T {local inverter for the hold devices} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l_m41_0 sig_type=std_logic lab=ENL}
C {lab_pin.sym} 3480 200 0 0 {name=l_m41_1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3520 230 0 1 {name=l_m41_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 200 0 1 {name=l_m41_3 sig_type=std_logic lab=VSS}
T {local inverter for the hold devices} 3560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 400 0 0 {name=M42 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l_m42_0 sig_type=std_logic lab=X}
C {lab_pin.sym} 3480 400 0 0 {name=l_m42_1 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 3520 430 0 1 {name=l_m42_2 sig_type=std_logic lab=X_REF}
C {lab_pin.sym} 3520 400 0 1 {name=l_m42_3 sig_type=std_logic lab=VSS}
T {holds X at X_REF while disabled and for the hold time after enable, with M56; lvt, since X_REF sits 1 V above the body and a regular device passed only nA at slow} 3560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 600 0 0 {name=M43 W=0.42 L=19 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 630 0 1 {name=l_m43_0 sig_type=std_logic lab=X_REF}
C {lab_pin.sym} 3480 600 0 0 {name=l_m43_1 sig_type=std_logic lab=ENL}
C {lab_pin.sym} 3520 570 0 1 {name=l_m43_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 600 0 1 {name=l_m43_3 sig_type=std_logic lab=VDD}
T {keeps about 0.5 uA in the X_REF diode while the references are off, so that X_REF stays near its enabled level; L of 19, since the slow model refuses 0.42/20} 3560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=M44 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 830 0 1 {name=l_m44_0 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 800 0 0 {name=l_m44_1 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 3520 770 0 1 {name=l_m44_2 sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 3520 800 0 1 {name=l_m44_3 sig_type=std_logic lab=VSS}
T {takes the input tail to VSS while X is held, so that the integrator puts no current through the hold switch, and holds the PMOS pair well at VSS while disabled} 3560 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 1000 0 0 {name=C33 m=1 value=2f}
C {lab_pin.sym} 3400 970 0 0 {name=l_c33_a sig_type=std_logic lab=ENL}
C {lab_pin.sym} 3400 1030 0 0 {name=l_c33_b sig_type=std_logic lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 0 0 0 {name=M47 W=10 L=3 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l_m47_0 sig_type=std_logic lab=OUT_REF}
C {lab_pin.sym} 4180 0 0 0 {name=l_m47_1 sig_type=std_logic lab=OUT_REF}
C {lab_pin.sym} 4220 -30 0 1 {name=l_m47_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 0 0 1 {name=l_m47_3 sig_type=std_logic lab=VDD}
T {diode of the X_REF arm, the same as M34} 4260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 200 0 0 {name=M48 W=8 L=3 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 230 0 1 {name=l_m48_0 sig_type=std_logic lab=SINK_GATE}
C {lab_pin.sym} 4180 200 0 0 {name=l_m48_1 sig_type=std_logic lab=OUT_REF}
C {lab_pin.sym} 4220 170 0 1 {name=l_m48_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 200 0 1 {name=l_m48_3 sig_type=std_logic lab=VDD}
T {four fingers of five, as for the sources} 4260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 400 0 0 {name=M49 W=4 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l_m49_0 sig_type=std_logic lab=SINK_GATE}
C {lab_pin.sym} 4180 400 0 0 {name=l_m49_1 sig_type=std_logic lab=SINK_GATE}
C {lab_pin.sym} 4220 430 0 1 {name=l_m49_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 400 0 1 {name=l_m49_3 sig_type=std_logic lab=VSS}
T {diode for the sinks, the same as M37 and M38} 4260 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1000 0 0 {name=C35 m=1 value=2f}
C {lab_pin.sym} 3200 970 0 0 {name=l_c35_a sig_type=std_logic lab=OUT_REF}
C {lab_pin.sym} 3200 1030 0 0 {name=l_c35_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3100 1000 0 0 {name=C36 m=1 value=2f}
C {lab_pin.sym} 3100 970 0 0 {name=l_c36_a sig_type=std_logic lab=SINK_GATE}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=M50 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 30 0 1 {name=l_m50_0 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 4580 0 0 0 {name=l_m50_1 sig_type=std_logic lab=BIAS_FOLD}
C {lab_pin.sym} 4620 -30 0 1 {name=l_m50_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 0 0 1 {name=l_m50_3 sig_type=std_logic lab=VDD}
T {one finger of M6, 0.25 uA into the hold timer} 4660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 200 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 170 0 1 {name=l_m51_0 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 4580 200 0 0 {name=l_m51_1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4620 230 0 1 {name=l_m51_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 200 0 1 {name=l_m51_3 sig_type=std_logic lab=VSS}
T {empties the hold timer while disabled} 4660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 400 0 0 {name=M52 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 430 0 1 {name=l_m52_0 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 4580 400 0 0 {name=l_m52_1 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 4620 370 0 1 {name=l_m52_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 400 0 1 {name=l_m52_3 sig_type=std_logic lab=VDD}
T {hold inverter, long so the slow edge of TIMER draws little current} 4660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 600 0 0 {name=M53 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 570 0 1 {name=l_m53_0 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 4580 600 0 0 {name=l_m53_1 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 4620 630 0 1 {name=l_m53_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 600 0 1 {name=l_m53_3 sig_type=std_logic lab=VSS}
T {hold inverter} 4660 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 1030 0 0 {name=l_c36_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 800 0 0 {name=C37 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 770 0 1 {name=l_c37_a sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 4600 830 0 1 {name=l_c37_b sig_type=std_logic lab=VSS}
T {0.5 pF, holds X for about 1.8 us after the output is released, so that the main loop brings PAD to its target before the integrator runs and X does not wind up} 4660 790 0 0 0.2 0.2 {}
T {HOLD TIMER} 4600 -200 0 0 0.4 0.4 {}
C {devices/capa.sym} 4400 1000 0 0 {name=C38 m=1 value=2f}
C {lab_pin.sym} 4400 970 0 0 {name=l_c38_a sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 4400 1030 0 0 {name=l_c38_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1200 0 0 {name=M54 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1230 0 1 {name=l_M54_D sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 4580 1200 0 0 {name=l_M54_G sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 4620 1170 0 1 {name=l_M54_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 1200 0 1 {name=l_M54_B sig_type=std_logic lab=VDD}
T {hold inverter for the PMOS side of the X switch} 4690 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1400 0 0 {name=M55 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1370 0 1 {name=l_M55_D sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 4580 1400 0 0 {name=l_M55_G sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 4620 1430 0 1 {name=l_M55_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 1400 0 1 {name=l_M55_B sig_type=std_logic lab=VSS}
T {hold inverter} 4690 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1200 0 0 {name=M56 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1230 0 1 {name=l_M56_D sig_type=std_logic lab=X}
C {lab_pin.sym} 3480 1200 0 0 {name=l_M56_G sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 3520 1170 0 1 {name=l_M56_S sig_type=std_logic lab=X_REF}
C {lab_pin.sym} 3520 1200 0 1 {name=l_M56_B sig_type=std_logic lab=VDD}
T {PMOS half of the X switch, which carries the reset at slow, where X_REF is near 1 V} 3590 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 1600 0 0 {name=C57 m=1 value=2f}
C {lab_pin.sym} 4400 1570 0 0 {name=l_c57_a sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 4400 1630 0 0 {name=l_c57_b sig_type=std_logic lab=VSS}
