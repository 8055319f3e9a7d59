* output stage in the form xschem writes it: one instance per device, quoted junction areas
.subckt nelpad_output_stage DRIVE_N DRIVE_P GATE_N GATE_P PAD REF_CLASS_AB VDD VSS
XM1 PAD GATE_P VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=480 nf=48 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 PAD GATE_N VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XC1 DRIVE_P PAD sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5 MF=1 m=1
XC2 DRIVE_N PAD sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5 MF=1 m=1
XC3 GATE_P PAD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1 m=1
XC4 GATE_N PAD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1 m=1
.ends
