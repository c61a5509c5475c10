# cw_ctrl constraints: CCLK 250 MHz.
current_design cw_ctrl

set clk_period 4.0
create_clock -name CCLK -period $clk_period [get_ports CCLK]
set_clock_uncertainty -setup 0.2 [get_clocks CCLK]
set_clock_uncertainty -hold 0.05 [get_clocks CCLK]

# 5% on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers: the analog blocks' output inverters and the bench's logic, about an
# inv_2.  Loads: the analog blocks' input inverters plus wire, about 10 fF.
set in_ports [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $in_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports CCLK]
set_load 0.010 [all_outputs]

# Port budgets from the mean clock arrival at the registers (before the tree:
# the clock itself).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CCLK]

# Synchronous inputs (MODE8, TRIM taken at the start edge; ADDR selects D):
# a quarter of the period outside.
set sync_in [get_ports {MODE8 TRIM[*] ADDR[*]}]
set_input_delay {*}$outside -max 1.0 $sync_in
set_input_delay {*}$outside -min 0.1 $sync_in

# Asynchronous inputs (comparators, CONV, RST_N) enter through two-flop
# synchronisers (RST_N clears the reset synchroniser): no phase to CCLK.
# They get the plain clock (no reference pin): their bound below counts from
# the port, not from a clock arrival.
set async_in [get_ports {comp[*] CONV RST_N}]
set_input_delay -clock CCLK -max 0.0 $async_in
set_input_delay -clock CCLK -min 0.0 $async_in
# asynchronous inputs: keep the wire to the first flop under half a period
set_max_delay 2.0 -ignore_clock_latency -from $async_in
# asynchronous inputs: no hold relation to CCLK
set_false_path -hold -from $async_in

# Outputs: ramp_rst, mode8_q, trim_q, BUSY to the analog blocks; D to the
# reader, also through ADDR (ADDR -> D in half the period).
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
