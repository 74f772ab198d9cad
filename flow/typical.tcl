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

report_power -digits 6
