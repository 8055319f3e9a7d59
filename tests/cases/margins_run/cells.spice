.subckt nelpad_output_stage GATE_N GATE_P PAD VDD VSS
X0 PAD GATE_P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X1 VSS GATE_N PAD VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X2 PAD GATE_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X3 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends nelpad_output_stage
