# ============================================================================
# haboc_seq.sdc
# Sequencer constraints at 320 MHz
# ============================================================================

current_design haboc_seq

set clk_period 3.125

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# rst_n, range_fast and code come from registers of the microcontroller that
# clk also clocks. Their clock-to-output delay and the wire to the channel take
# 0.10 to 1.25 ns (40 % of the period). rst_n is released from such a register
# as well, so its recovery and removal are timed.
set data_inputs [get_ports {rst_n range_fast code[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 1.25 $data_inputs
set_input_delay -clock clk -min 0.10 $data_inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# Every output drives a gate-delay chain of the phase drivers, and no register
# captures it. The chain orders the switches in slot 12 and must end within the
# slot. From EQ opening to S2 closing it takes about 1.5 ns at slow_cold (the
# drivers testbench on the schematic), so 1.6 ns of the slot is kept for it.
set_load 0.020 [all_outputs]
set_output_delay -clock clk -max 1.60 [all_outputs]
set_output_delay -clock clk -min 0.00 [all_outputs]
