.subckt nelpad_output_stage GATE_N GATE_P PAD VDD VSS
XM1 PAD GATE_P VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1
XM2 PAD GATE_N VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2
XM3 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
