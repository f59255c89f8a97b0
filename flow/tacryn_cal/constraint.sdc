# constraint.sdc: tacryn_cal at 50 MHz, 5% derate
current_design tacryn_cal

set period 20.0
create_clock -name clk -period $period [get_ports clk]
# jitter and skew allowance of the macro's clock input
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs: CMP from the monitor's comparator latch (decided 0.5 ns after STROBE rises, a clock
# before it is sampled), TM and TC from the macro's pins (taken on the first clock after reset
# release); each driven by a kit buffer. A fifth of the period is left outside for each, the
# fast side at 0.1 ns.
set inputs [get_ports {cmp tm tc[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 0.1 -clock clk $inputs
# RST_N is the control's RST_S, from a falling-edge flip-flop (kit dfrtn_1): it moves half a
# period after the rising edge, plus its clock-to-output (1 ns allowed, the slow side)
set rst [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtn_1 -pin Q $rst
set_input_delay -max [expr {0.5 * $period + 1.0}] -clock clk $rst
set_input_delay -min [expr {0.5 * $period}] -clock clk $rst

# Outputs: to the monitor's level shifters and the wordline drivers' code inputs, 10 fF each;
# a fifth of the period outside, none on the fast side.
set_load 0.010 [all_outputs]
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_max_transition 1.5 [current_design]
