* output stage in the form Magic extracts it: fingers apart, drain and source in either order
.subckt nelpad_output_stage DRIVE_N DRIVE_P GATE_N GATE_P PAD REF_CLASS_AB VDD VSS
X0 VDD GATE_P PAD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 PAD GATE_P VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 tail sense_n more VDD sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=2
X3 PAD GATE_N VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 sense_p GATE_P VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X46 DRIVE_P PAD sky130_fd_pr__cap_mim_m3_1 l=9.5 w=9.5
X87 DRIVE_N PAD sky130_fd_pr__cap_mim_m3_1 l=9.5 w=9.5
X111 GATE_P PAD sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X128 GATE_N PAD sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X129 GATE_P VDD sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 PAD VSS 12f
.ends
