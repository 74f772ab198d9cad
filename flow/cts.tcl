# gated clock nets
# A gate with no more loads than the Liberty's fanout limit of 8 drives its
# flops itself, because a tree there only adds buffers that toggle. The
# output register's ten flops keep their tree.
set gated_nets {}
foreach pin [get_pins -of_objects [get_cells -filter "ref_name == sg13g2_lgcp_1" *] -filter "name == GCLK"] {
  set net [get_nets -of_objects $pin]
  if {[llength [get_pins -of_objects $net -filter "direction == input"]] <= 8} {
    lappend gated_nets $net
  }
}
set_cts_config -skip_nets $gated_nets
