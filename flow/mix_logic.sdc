# mix_logic constraints

current_design mix_logic

# The clock reaches the flops through xclock_enable and the xgate clock gate,
# and STA propagates it through both, so no generated clock is needed.
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# EN is asynchronous: it resets every flop and passes the synchroniser
set_false_path -from [get_ports en]

# Outputs drive the analog switches and the READY pin
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {fc ready}]
set_load 0.02 [get_ports {fc ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en}]
