# Logic constraints (ps, fF)

set reference_period 2500
set count_period 800

# Clocks
# count_clk is the ring divided by 8. Band 0, fine 0 stays under 10 GHz at the fast corner, so 800 ps
# is its shortest period.
create_clock -name ref_clk -period $reference_period [get_ports ref_clk]
create_clock -name count_clk -period $count_period [get_ports count_clk]

# Reference duty cycle
# The reference buffer may take 25 ps (1% of the period) from either half period, and the TDC capture
# and the filter each get one half period, so every setup check carries it.
set_clock_uncertainty -setup 25 [get_clocks ref_clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# TDC word
# The word is launched by the reference's rising edge and captured on its falling edge. It settles at
# most 657 ps after the rising edge: 200 ps of resampler clock to Late (the resampler_clk_to_q_rise
# row), one ring period of 357 ps at 2.8 GHz and 100 ps for the latches. It holds for at least 36 ps
# after the falling edge, the tdc bench's read window at the fast corner (36.28 ps against 61.7 ps at
# the slow corner), so the shorter window serves both corners.
set tdc_settle 657
set tdc_read_window 36
set tdc_ports [get_ports {tdc_q[*]}]
set_input_delay -clock ref_clk -max $tdc_settle $tdc_ports
set_input_delay -clock ref_clk -clock_fall -min $tdc_read_window -add_delay $tdc_ports

# Configuration bus
# The bus is registered on ref_clk outside the logic and gets 40% of the period each way, which
# leaves a fifth of the period for the combinational read from cfg_addr to cfg_rdata.
set bus_delay [expr {0.4 * $reference_period}]
set bus_inputs [get_ports {cfg_we cfg_addr[*] cfg_wdata[*]}]
set bus_outputs [get_ports {cfg_rdata[*] lock band_fail}]
set_input_delay -clock ref_clk -max $bus_delay $bus_inputs
set_input_delay -clock ref_clk -min 0 $bus_inputs
set_output_delay -clock ref_clk -max $bus_delay $bus_outputs
set_output_delay -clock ref_clk -min 0 $bus_outputs

# Reset
# rst_n is asserted at any time and released by a synchroniser on ref_clk outside the logic, so its
# release is timed like a bus input.
set_input_delay -clock ref_clk -max $bus_delay [get_ports rst_n]
set_input_delay -clock ref_clk -min 0 [get_ports rst_n]

# Bank codes and prescaler enable
# Each output drives one bank driver of the DCO (4 or 8 fins a device, 0.9 or 1.8 fF from INVx1's
# 0.68 fF for 3 fins at the fast corner) or the prescaler's enable latch, plus about 2 fF of route, so
# every output carries 4 fF. A new code must reach the drivers within half a reference period, so it
# moves the ring at the same point of every cycle and well before the next Late edge.
set bank_outputs [get_ports {band[*] fine[*] presc_en}]
set_output_delay -clock ref_clk -max [expr {0.5 * $reference_period}] $bank_outputs
set_output_delay -clock ref_clk -min 0 $bank_outputs

# Count crossings
# count_clear (ref_clk into the counter's asynchronous clear) and window_count (counter into ref_clk)
# cross unsynchronised, because both move only while the prescaler is stopped (band_search.sv). Each is
# held to one reference period of datapath delay, with no hold or removal check.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks count_clk] $reference_period
set_max_delay -ignore_clock_latency -from [get_clocks count_clk] -to [get_clocks ref_clk] $reference_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks count_clk]
set_false_path -hold -from [get_clocks count_clk] -to [get_clocks ref_clk]
