foreach name {library netlist mode} {
  if {![info exists $name]} {
    error "scan_chain.tcl needs the variable $name"
  }
}
if {$mode ni {scan disabled}} {
  error "mode $mode is neither scan nor disabled"
}

read_liberty $library
read_verilog $netlist
link_design scan_chain
create_clock -name clk -period 10 [get_ports CLK]

# CASE ANALYSIS
if {$mode eq "scan"} {
  set_case_analysis 1 [get_ports SCE]
} else {
  set_case_analysis 1 [get_ports TE_B]
}

# SCAN HOLD CHECK
report_checks -path_delay min -to [get_pins second/SCD] -unconstrained -digits 4
