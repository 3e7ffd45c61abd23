# Combinational blocks: a virtual clock times every input-to-output path (A/B to A_LT_B, A_EQU_B, A_GT_B).
create_clock -name vclk -period 2.0
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.05 [all_inputs]
