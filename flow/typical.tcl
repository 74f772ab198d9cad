# power of the routed netlist at the typical Liberty (1.2 V, 25 C)
read_liberty $::env(TYPICAL_LIB)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design kotsar_ctrl
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Half the ten decisions of a conversion change comp_p, about 0.3
# transitions a cycle, and rst_n stays high.
set_power_activity -input_ports [get_ports comp_p] -activity 0.3
set_power_activity -input_ports [get_ports {rst_n comp_n}] -activity 0

# gated clocks
# OpenSTA clocks every flop on every edge unless told otherwise, so each
# gate's output gets the pulses it passes in the 16 cycles of a conversion:
# 2 for a bit, 1 for the output register, 3 for the status flops, 4 for the
# high counter bits and 10 for the comparator. A gate missing from this list
# stops the report.
set gate_pulses {gen_bit*.gate 2 code_gate 1 status_gate 3 count_gate 4 comp_gate 10}
set gates [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
set counted 0
foreach {pattern pulses} $gate_pulses {
  set outputs [get_pins -quiet $pattern/GCLK]
  if {[llength $outputs] == 0} {
    error "no clock gate $pattern in the routed netlist"
  }
  set_power_activity -pins $outputs -activity [expr {2.0 * $pulses / 16}] -duty [expr {$pulses / 32.0}]
  incr counted [llength $outputs]
}
if {$counted != [llength $gates]} {
  error "[llength $gates] clock gates in the routed netlist, $counted of them with an activity"
}

report_power -digits 6
