.subckt nelpad IN PAD EN IBIAS VDD VSS
xgood IBIAS VDD VSS GOOD nelpad_supply_good
xbias EN IBIAS GOOD ENB ACTIVE REF_INPUT REF_PARALLEL REF_FOLLOW_N REF_FOLLOW_P REF_CLASS_AB VDD VSS nelpad_bias
xinput IN FB DRIVE_N DRIVE_P REF_INPUT VDD VSS nelpad_input_stage
xparallel IN FB DRIVE_N DRIVE_P REF_PARALLEL ENB VDD VSS nelpad_parallel_path
xfollow DRIVE_N DRIVE_P GATE_N GATE_P FS_N FS_P REF_FOLLOW_N REF_FOLLOW_P ENB VDD VSS nelpad_followers
xoutput DRIVE_N DRIVE_P GATE_N GATE_P FS_N FS_P PAD REF_CLASS_AB VDD VSS nelpad_output_stage
xpad PAD FB VDD VSS nelpad_pad_network
.ends nelpad
