v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=GOOD}
T {SUPPLY SENSOR} 0 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=SENSE_A}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {sensor, gate at VSS so that Vsg = VDD. GOOD may rise once VDD passes this PMOS Vsg at the sink current. Not a replica of the input stage M10 and M41 stack, whose need moves from 1.38 V at tt to 1.52 V at slow: the budget allows only about 1.42 to 1.55 V at every corner, and at 0.42/16 and 0.5 uA this Vsg stays within 1.47 to 1.50 V, since the threshold falls from slow to fast while the overdrive rises} 90 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=SENSE_A}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {sensor, string A} 610 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=SENSE_B}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {sensor, second string for area against mismatch} 1130 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M4 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l13 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 sig_type=std_logic lab=SENSE_B}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {sensor, string B} 1650 -10 0 0 0.18 0.18 {}
T {THRESHOLD SINK} 0 140 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 W=0.42 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=SINK_A}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {sink from the IBIAS diode, about 0.5 uA. Narrow and shorter than the diode (L = 2), so its current rises by about a third from slow to fast, which lifts the threshold at fast} 90 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M6 W=0.42 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l21 sig_type=std_logic lab=SINK_A}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {sink, string A} 610 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M7 W=0.42 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l25 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1020 200 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 230 0 1 {name=l27 sig_type=std_logic lab=SINK_B}
C {lab_pin.sym} 1060 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {sink, string B} 1130 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=M8 W=0.42 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l29 sig_type=std_logic lab=SINK_B}
C {lab_pin.sym} 1540 200 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1580 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {sink, string B} 1650 190 0 0 0.18 0.18 {}
T {HYSTERESIS} 0 340 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=SENSE_B_N}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=HYST}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {adds the hysteresis leg while VDD is below the threshold, which lifts the rising threshold by 44 to 56 mV} 90 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M10 W=0.42 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l37 sig_type=std_logic lab=HYST}
C {lab_pin.sym} 500 400 0 0 {name=l38 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 430 0 1 {name=l39 sig_type=std_logic lab=HYST_1}
C {lab_pin.sym} 540 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {hysteresis leg, 5 in series, a fifth of the sink} 610 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M11 W=0.42 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l41 sig_type=std_logic lab=HYST_1}
C {lab_pin.sym} 1020 400 0 0 {name=l42 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 430 0 1 {name=l43 sig_type=std_logic lab=HYST_2}
C {lab_pin.sym} 1060 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {hysteresis leg} 1130 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=M12 W=0.42 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l45 sig_type=std_logic lab=HYST_2}
C {lab_pin.sym} 1540 400 0 0 {name=l46 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1580 430 0 1 {name=l47 sig_type=std_logic lab=HYST_3}
C {lab_pin.sym} 1580 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {hysteresis leg} 1650 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=M13 W=0.42 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l49 sig_type=std_logic lab=HYST_3}
C {lab_pin.sym} 2060 400 0 0 {name=l50 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2100 430 0 1 {name=l51 sig_type=std_logic lab=HYST_4}
C {lab_pin.sym} 2100 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {hysteresis leg} 2170 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=M14 W=0.42 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l53 sig_type=std_logic lab=HYST_4}
C {lab_pin.sym} 2580 400 0 0 {name=l54 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2620 430 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {hysteresis leg} 2690 390 0 0 0.18 0.18 {}
T {COMPARATOR BUFFER} 0 540 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l57 sig_type=std_logic lab=SENSE_B_N}
C {lab_pin.sym} -20 600 0 0 {name=l58 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 20 570 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {SENSE_B_N is high while the supply is low} 90 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l61 sig_type=std_logic lab=SENSE_B_N}
C {lab_pin.sym} 500 600 0 0 {name=l62 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 540 630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {inverter} 610 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l65 sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 1020 600 0 0 {name=l66 sig_type=std_logic lab=SENSE_B_N}
C {lab_pin.sym} 1060 570 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 600 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {ABOVE is high while VDD is above the threshold} 1130 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l69 sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 1540 600 0 0 {name=l70 sig_type=std_logic lab=SENSE_B_N}
C {lab_pin.sym} 1580 630 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {inverter} 1650 590 0 0 0.18 0.18 {}
T {HOLD TIMER} 0 740 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M19 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l73 sig_type=std_logic lab=SET_MID}
C {lab_pin.sym} -20 800 0 0 {name=l74 sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 20 770 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {with M34, sets the timer to VDD within tens of ns once GOOD has been high, so that a 100 ns dip still ends in a full hold} 90 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l77 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 500 800 0 0 {name=l78 sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 540 830 0 1 {name=l79 sig_type=std_logic lab=TIMER_S}
C {lab_pin.sym} 540 800 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {the timer sink is cut while VDD is low, so that the reset PMOS holds TIMER at VDD even in weak inversion} 610 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M21 W=1 L=6.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l81 sig_type=std_logic lab=TIMER_S}
C {lab_pin.sym} 1020 800 0 0 {name=l82 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 830 0 1 {name=l83 sig_type=std_logic lab=TIMER_S1}
C {lab_pin.sym} 1060 800 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {timer sink, 3 in series, about 0.1 uA, nearly equal at every corner. 0.54 pF from VDD to the Schmitt trigger's low trip takes 6 to 8 us} 1130 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=M22 W=1 L=6.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l85 sig_type=std_logic lab=TIMER_S1}
C {lab_pin.sym} 1540 800 0 0 {name=l86 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1580 830 0 1 {name=l87 sig_type=std_logic lab=TIMER_S2}
C {lab_pin.sym} 1580 800 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {timer sink} 1650 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 800 0 0 {name=M23 W=1 L=6.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l89 sig_type=std_logic lab=TIMER_S2}
C {lab_pin.sym} 2060 800 0 0 {name=l90 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2100 830 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 800 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {timer sink} 2170 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l93 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 0 1030 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {timer capacitor to VSS, so that TIMER starts empty at power-up and only a fall from good starts a hold} 60 990 0 0 0.18 0.18 {}
T {SCHMITT TRIGGER AND OUTPUT} 0 1140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M24 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l95 sig_type=std_logic lab=SCHMITT_P}
C {lab_pin.sym} -20 1200 0 0 {name=l96 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {long, because TIMER falls slowly} 90 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M25 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l99 sig_type=std_logic lab=READY}
C {lab_pin.sym} 500 1200 0 0 {name=l100 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 540 1170 0 1 {name=l101 sig_type=std_logic lab=SCHMITT_P}
C {lab_pin.sym} 540 1200 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {Schmitt trigger} 610 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M26 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1200 0 0 {name=l104 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1060 1170 0 1 {name=l105 sig_type=std_logic lab=SCHMITT_P}
C {lab_pin.sym} 1060 1200 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {feedback} 1130 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=M27 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l107 sig_type=std_logic lab=SCHMITT_N}
C {lab_pin.sym} 1540 1200 0 0 {name=l108 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 1580 1230 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1200 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {Schmitt trigger} 1650 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M28 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l111 sig_type=std_logic lab=READY}
C {lab_pin.sym} -20 1400 0 0 {name=l112 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 20 1430 0 1 {name=l113 sig_type=std_logic lab=SCHMITT_N}
C {lab_pin.sym} 20 1400 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {Schmitt trigger} 90 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=M29 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1400 0 0 {name=l116 sig_type=std_logic lab=READY}
C {lab_pin.sym} 540 1430 0 1 {name=l117 sig_type=std_logic lab=SCHMITT_N}
C {lab_pin.sym} 540 1400 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {feedback} 610 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l119 sig_type=std_logic lab=GOOD_B}
C {lab_pin.sym} 1020 1400 0 0 {name=l120 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1060 1370 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1400 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {GOOD_B is low only while READY and ABOVE are both high} 1130 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1400 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l123 sig_type=std_logic lab=GOOD_B}
C {lab_pin.sym} 1540 1400 0 0 {name=l124 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1580 1430 0 1 {name=l125 sig_type=std_logic lab=NAND_S}
C {lab_pin.sym} 1580 1400 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {NAND, series pair} 1650 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l127 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} -20 1600 0 0 {name=l128 sig_type=std_logic lab=GOOD_B}
C {lab_pin.sym} 20 1570 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {drives the bias cell's two gates} 90 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l131 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 500 1600 0 0 {name=l132 sig_type=std_logic lab=GOOD_B}
C {lab_pin.sym} 540 1630 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1600 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {output inverter} 610 1590 0 0 0.18 0.18 {}
T {POWER-UP STATE} 0 1740 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l135 sig_type=std_logic lab=READY}
C {lab_pin.sym} 0 1830 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {holds READY at VSS while the supply ramps} 60 1790 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1800 0 0 {name=C3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l137 sig_type=std_logic lab=GOOD_B}
C {lab_pin.sym} 520 1830 0 0 {name=l138 sig_type=std_logic lab=VDD}
T {holds GOOD_B at VDD while the supply ramps} 580 1790 0 0 0.18 0.18 {}
T {ESTIMATED WIRE LOADS} 0 1940 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 2000 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 0 1970 0 0 {name=l139 sig_type=std_logic lab=SENSE_A}
C {lab_pin.sym} 0 2030 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 120 2000 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 120 1970 0 0 {name=l141 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 120 2030 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 240 2000 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 240 1970 0 0 {name=l143 sig_type=std_logic lab=SENSE_B}
C {lab_pin.sym} 240 2030 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 2000 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 360 1970 0 0 {name=l145 sig_type=std_logic lab=SINK_A}
C {lab_pin.sym} 360 2030 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 480 2000 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 480 1970 0 0 {name=l147 sig_type=std_logic lab=SINK_B}
C {lab_pin.sym} 480 2030 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 2000 0 0 {name=C9 m=1 value=2f}
C {lab_pin.sym} 600 1970 0 0 {name=l149 sig_type=std_logic lab=HYST}
C {lab_pin.sym} 600 2030 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 2000 0 0 {name=C10 m=1 value=2f}
C {lab_pin.sym} 720 1970 0 0 {name=l151 sig_type=std_logic lab=HYST_1}
C {lab_pin.sym} 720 2030 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 2000 0 0 {name=C11 m=1 value=2f}
C {lab_pin.sym} 840 1970 0 0 {name=l153 sig_type=std_logic lab=HYST_2}
C {lab_pin.sym} 840 2030 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 2160 0 0 {name=C12 m=1 value=2f}
C {lab_pin.sym} 0 2130 0 0 {name=l155 sig_type=std_logic lab=HYST_3}
C {lab_pin.sym} 0 2190 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 120 2160 0 0 {name=C13 m=1 value=2f}
C {lab_pin.sym} 120 2130 0 0 {name=l157 sig_type=std_logic lab=HYST_4}
C {lab_pin.sym} 120 2190 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 240 2160 0 0 {name=C14 m=1 value=2f}
C {lab_pin.sym} 240 2130 0 0 {name=l159 sig_type=std_logic lab=SENSE_B_N}
C {lab_pin.sym} 240 2190 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 2160 0 0 {name=C15 m=1 value=2f}
C {lab_pin.sym} 360 2130 0 0 {name=l161 sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 360 2190 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 480 2160 0 0 {name=C16 m=1 value=2f}
C {lab_pin.sym} 480 2130 0 0 {name=l163 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 480 2190 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 2160 0 0 {name=C17 m=1 value=2f}
C {lab_pin.sym} 600 2130 0 0 {name=l165 sig_type=std_logic lab=TIMER_S}
C {lab_pin.sym} 600 2190 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 2160 0 0 {name=C18 m=1 value=2f}
C {lab_pin.sym} 720 2130 0 0 {name=l167 sig_type=std_logic lab=TIMER_S1}
C {lab_pin.sym} 720 2190 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 2160 0 0 {name=C19 m=1 value=2f}
C {lab_pin.sym} 840 2130 0 0 {name=l169 sig_type=std_logic lab=TIMER_S2}
C {lab_pin.sym} 840 2190 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 2320 0 0 {name=C20 m=1 value=2f}
C {lab_pin.sym} 0 2290 0 0 {name=l171 sig_type=std_logic lab=SCHMITT_P}
C {lab_pin.sym} 0 2350 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 120 2320 0 0 {name=C21 m=1 value=2f}
C {lab_pin.sym} 120 2290 0 0 {name=l173 sig_type=std_logic lab=SCHMITT_N}
C {lab_pin.sym} 120 2350 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 240 2320 0 0 {name=C22 m=1 value=2f}
C {lab_pin.sym} 240 2290 0 0 {name=l175 sig_type=std_logic lab=READY}
C {lab_pin.sym} 240 2350 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 2320 0 0 {name=C23 m=1 value=2f}
C {lab_pin.sym} 360 2290 0 0 {name=l177 sig_type=std_logic lab=GOOD_B}
C {lab_pin.sym} 360 2350 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 480 2320 0 0 {name=C24 m=1 value=20f}
C {lab_pin.sym} 480 2290 0 0 {name=l179 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 480 2350 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 2320 0 0 {name=C25 m=1 value=20f}
C {lab_pin.sym} 600 2290 0 0 {name=l181 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 600 2350 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {MEMORY OF GOOD} 0 2400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2460 0 0 {name=M34 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l_M34_D sig_type=std_logic lab=TIMER}
C {lab_pin.sym} -20 2460 0 0 {name=l_M34_G sig_type=std_logic lab=MEM_B}
C {lab_pin.sym} 20 2430 0 1 {name=l_M34_S sig_type=std_logic lab=SET_MID}
C {lab_pin.sym} 20 2460 0 1 {name=l_M34_B sig_type=std_logic lab=VDD}
T {passes the set only once GOOD has been high, so power-up starts with no hold} 90 2450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2460 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2490 0 1 {name=l_M35_D sig_type=std_logic lab=MEM}
C {lab_pin.sym} 500 2460 0 0 {name=l_M35_G sig_type=std_logic lab=GOOD_B}
C {lab_pin.sym} 540 2430 0 1 {name=l_M35_S sig_type=std_logic lab=MEM_SET}
C {lab_pin.sym} 540 2460 0 1 {name=l_M35_B sig_type=std_logic lab=VDD}
T {with M40, MEM goes high the first time GOOD does and stays there through a dip} 610 2450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2460 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2490 0 1 {name=l_M36_D sig_type=std_logic lab=MEM_B}
C {lab_pin.sym} 1020 2460 0 0 {name=l_M36_G sig_type=std_logic lab=MEM}
C {lab_pin.sym} 1060 2430 0 1 {name=l_M36_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2460 0 1 {name=l_M36_B sig_type=std_logic lab=VDD}
T {inverter} 1130 2450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2460 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2430 0 1 {name=l_M37_D sig_type=std_logic lab=MEM_B}
C {lab_pin.sym} 1540 2460 0 0 {name=l_M37_G sig_type=std_logic lab=MEM}
C {lab_pin.sym} 1580 2490 0 1 {name=l_M37_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2460 0 1 {name=l_M37_B sig_type=std_logic lab=VSS}
T {inverter} 1650 2450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2460 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2490 0 1 {name=l_M38_D sig_type=std_logic lab=GOOD_B}
C {lab_pin.sym} 2060 2460 0 0 {name=l_M38_G sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 2100 2430 0 1 {name=l_M38_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 2460 0 1 {name=l_M38_B sig_type=std_logic lab=VDD}
T {NAND} 2170 2450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2460 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2430 0 1 {name=l_M39_D sig_type=std_logic lab=NAND_S}
C {lab_pin.sym} 2580 2460 0 0 {name=l_M39_G sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 2620 2490 0 1 {name=l_M39_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 2460 0 1 {name=l_M39_B sig_type=std_logic lab=VSS}
T {NAND, series pair} 2690 2450 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2700 0 0 {name=C26 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l_C26_a sig_type=std_logic lab=MEM}
C {lab_pin.sym} 0 2730 0 0 {name=l_C26_b sig_type=std_logic lab=VSS}
T {starts MEM at VSS from VDD = 0 and holds it for tens of us against leakage} 60 2690 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2700 0 0 {name=C27 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 2670 0 0 {name=l_C27_a sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 520 2730 0 0 {name=l_C27_b sig_type=std_logic lab=VSS}
T {holds ABOVE at VSS while the supply ramps} 580 2690 0 0 0.18 0.18 {}
C {devices/capa.sym} 1040 2700 0 0 {name=C28 m=1 value=2f}
C {lab_pin.sym} 1040 2670 0 0 {name=l_c28_a sig_type=std_logic lab=SET_MID}
C {lab_pin.sym} 1040 2730 0 0 {name=l_c28_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1160 2700 0 0 {name=C29 m=1 value=2f}
C {lab_pin.sym} 1160 2670 0 0 {name=l_c29_a sig_type=std_logic lab=NAND_S}
C {lab_pin.sym} 1160 2730 0 0 {name=l_c29_b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1280 2700 0 0 {name=C30 m=1 value=2f}
C {lab_pin.sym} 1280 2670 0 0 {name=l_c30_a sig_type=std_logic lab=MEM_B}
C {lab_pin.sym} 1280 2730 0 0 {name=l_c30_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3120 2460 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 2490 0 1 {name=l_M40_D sig_type=std_logic lab=MEM_SET}
C {lab_pin.sym} 3100 2460 0 0 {name=l_M40_G sig_type=std_logic lab=SENSE_B_N}
C {lab_pin.sym} 3140 2430 0 1 {name=l_M40_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3140 2460 0 1 {name=l_M40_B sig_type=std_logic lab=VDD}
T {sets MEM only with ABOVE high, since on a slow ramp at fast the output chain leaks GOOD_B low before the threshold} 3210 2450 0 0 0.18 0.18 {}
C {devices/capa.sym} 1400 2700 0 0 {name=C31 m=1 value=2f}
C {lab_pin.sym} 1400 2670 0 0 {name=l_c31_a sig_type=std_logic lab=MEM_SET}
C {lab_pin.sym} 1400 2730 0 0 {name=l_c31_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3640 2460 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 2430 0 1 {name=l_M41_D sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 3620 2460 0 0 {name=l_M41_G sig_type=std_logic lab=MEM_B}
C {lab_pin.sym} 3660 2490 0 1 {name=l_M41_S sig_type=std_logic lab=TIMER_S}
C {lab_pin.sym} 3660 2460 0 1 {name=l_M41_B sig_type=std_logic lab=VSS}
T {keeps the timer sink on until GOOD has first been high, against the leakage of the set devices on a slow ramp at fast} 3730 2450 0 0 0.18 0.18 {}
