read_liberty latch2.lib
read_verilog latch2.v
link_design latch2_top
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 2 -clock clk [get_ports {gate te_b d[*]}]
set_output_delay 1 -clock clk [get_ports {q[*]}]

report_lib_cell latch_spike/latch2
report_instance bank
report_checks -path_delay min_max -from [get_ports {d[0]}]
report_checks -path_delay min_max -to [get_ports {q[0]}]
check_setup -verbose
