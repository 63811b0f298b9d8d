# Kradex logic constraints, in ps and fF

# Clocks
create_clock -name clk_tx -period 1000 [get_ports clk_tx]
create_clock -name clk_rx -period 1000 [get_ports clk_rx]

# clk_core is clk_tx divided by two outside the block, with rising edges aligned, and the
# transmit gearbox relies on that. It is declared on its own port with the divided waveform,
# because a generated clock on the port has no path from clk_tx inside the block (STA-1062).
# Clocks declared this way are timed as synchronous with each other.
create_clock -name clk_core -period 2000 -waveform {0 1000} [get_ports clk_core]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# Core side
# The core's own registers sit on a clk_core tree balanced with this block's, so the bus
# delays count from the clock at one of this block's core registers, not from the port.
# Counted from the port, hold repair would pad every bus input by the whole tree latency.
set core_register [get_pins {core_reset.rst_out_n$_DFF_PN0_/CLK}]
set core_inputs [get_ports {rst_core_n reg_write reg_addr[*] reg_wdata[*] tx_data[*]}]
set core_outputs [get_ports {reg_rdata[*] tx_ready status[*]}]
set_input_delay -clock clk_core -reference_pin $core_register -max 600 $core_inputs
set_input_delay -clock clk_core -reference_pin $core_register -min 0 $core_inputs
set_output_delay -clock clk_core -reference_pin $core_register -max 600 $core_outputs
set_output_delay -clock clk_core -reference_pin $core_register -min 0 $core_outputs

# Analog controls
# They are static between steps and are retimed or synchronised in the analog blocks, so
# one core period from the port is enough.
set control_outputs [get_ports {dly_code[*] vref_code[*] drive_code[*] div_rst_n}]
set_output_delay -clock clk_core -max 600 $control_outputs
set_output_delay -clock clk_core -min 0 $control_outputs

# Transmit word into the retiming rank
# The word is launched on the clk_tx rise and taken by eight tx_flop on the 180 degree edge.
# Setup and hold are each taken as 50 ps, because the serialiser bench's arrival sweep shows
# words arriving 0 to 450 ps after the clk_tx rise serialised without error at ss and ff.
set_output_delay -clock clk_tx -clock_fall -max 50 [get_ports {tx_word[*]}]
set_output_delay -clock clk_tx -clock_fall -min -50 [get_ports {tx_word[*]}]

# Receive word from the slices
# The slices launch their words on ck1b, the falling edge of clk_rx. The delays are the word
# flops' clock to output from ck1b, 30.3 to 32.5 ps at ss and 15.9 to 16.8 ps at ff
# (rx_slice bench, ck1b_q_min_ps and ck1b_q_max_ps), and both corners take the extremes.
set_input_delay -clock clk_rx -clock_fall -max 32.5 [get_ports {rx_word[*]}]
set_input_delay -clock clk_rx -clock_fall -min 15.9 [get_ports {rx_word[*]}]

# Receive data to the core, taken on clk_rx behind a tree like this block's own
set rx_register [get_pins {rx_reset.rst_out_n$_DFF_PN0_/CLK}]
set_output_delay -clock clk_rx -reference_pin $rx_register -max 300 [get_ports {rx_data[*] rx_valid}]
set_output_delay -clock clk_rx -reference_pin $rx_register -min 0 [get_ports {rx_data[*] rx_valid}]

# Crossings between clk_rx and the core
# Every crossing goes through sync2 or is held by a toggle that does, so each data path is
# bounded to one period of its capture clock and has no hold check. The reset input is
# covered too, because its release reaches the clk_rx reset synchroniser this way.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks clk_core] -to [get_clocks clk_rx]
set_max_delay 2000 -ignore_clock_latency -from [get_clocks clk_rx] -to [get_clocks clk_core]
set_false_path -hold -from [get_clocks clk_core] -to [get_clocks clk_rx]
set_false_path -hold -from [get_clocks clk_rx] -to [get_clocks clk_core]
