# kotsar_ctrl constraints, timed by the flow at the slow and fast Liberty
current_design kotsar_ctrl

# 4 MHz, 16 cycles a conversion
set clk_period 250
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# pin environment
# Every pin meets a kit buffer on the other side (sg13g2_buf_1, 2.4 fF of
# input at fast). The output load adds an estimated 7.6 fF of wire to it.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator decision
# comp_p settles at most 65 ns after clk falls: 5 ns for comp_clk through
# the controller and its kit buffer, 50 ns of decision time (the
# specification's limit) and the 10 ns that the budget keeps for the SR
# latch and the kit buffer back.
# It moves no earlier than the falling edge, because the SR latch holds the
# last decision through the comparator's reset.
set_input_delay -clock clk -clock_fall -max 65 [get_ports comp_p]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp_p]

# reset
# One kit buffer: sg13g2_buf_1 takes at most 0.32 ns into 39 fF at slow and
# 0.036 ns unloaded at fast.
set_input_delay -clock clk -max 0.4 [get_ports rst_n]
set_input_delay -clock clk -min 0.03 [get_ports rst_n]

# DAC and sampler
# The plates settle in 100 ns before the comparator samples them at the
# falling edge, so dp, dn and sample must arrive within 25 ns of the rising
# edge. They must also hold until comp_p has settled, 65 ns past the
# falling edge.
set_output_delay -clock clk -clock_fall -max 100 [get_ports {dp[*] dn[*] sample}]
set_output_delay -clock clk -clock_fall -min -65 [get_ports {dp[*] dn[*] sample}]

# comparator clock
# comp_clk rises from the falling edge of clk in the same cycle, so that
# path is captured by the same edge. It must arrive 5 ns after the edge at
# the latest, less 0.4 ns for the kit buffer behind it.
set_output_delay -clock clk -clock_fall -max -4.6 [get_ports comp_clk]
set_multicycle_path -setup 0 -from [get_ports clk] -rise_to [get_ports comp_clk]

# converter outputs
# The chip takes code on the rising edge that ends valid, and we leave half
# the cycle to its wiring and setup. Its flops share our clk.
set_output_delay -clock clk -max 125 [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {code[*] valid}]
