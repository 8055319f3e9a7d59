* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt nelpad IN PAD EN IBIAS VDD VSS
xoutput GATE_N GATE_P PAD VDD VSS nelpad_output_stage
.ends nelpad
xdut in pad en ibias vdd 0 nelpad
