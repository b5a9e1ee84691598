# elba_cal timing: the 200 kHz calibration clock, with 5% derate on every delay
current_design elba_cal

set period 5000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# EN and the sign are asynchronous to CLK in the product, so a fifth of the period stands in
# for their arrival; EN passes a two-stage synchroniser before it releases the search.
set_input_delay [expr $period * 0.2] -clock clk [get_ports {en sign_n}]
set_output_delay [expr $period * 0.2] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
