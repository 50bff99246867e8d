# the boundary cells and the nets between them and the analog pins stay as drawn in
# weatherband_boundary, so neither sizing, buffering nor port buffers touch them
set boundary_cells {
  dly_step buf_step buf_pd buf_rst buf_arm buf_clkc buf_b9 buf_b8 dly_b8
  buf_b7 buf_b6 buf_b5 buf_b4 buf_b3 buf_b2 buf_b1 buf_b0
  buf_comp buf_edge1 buf_edge2
}
set boundary_nets {
  PD_A RST_A ARM_A CLKC_A STEP_D STEP_A B9_A B8_D B8_A
  B7_A B6_A B5_A B4_A B3_A B2_A B1_A B0_A COMP EDGE1 EDGE2
}

# global_connect skips cells marked do not touch, so their supplies are tied first
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set block [ord::get_db_block]
foreach name $boundary_cells {
  if { [$block findInst $name] == "NULL" } {
    error "boundary cell $name is missing from the netlist"
  }
  set_dont_touch [get_cells $name]
}
foreach name $boundary_nets {
  if { [$block findNet $name] == "NULL" } {
    error "boundary net $name is missing from the netlist"
  }
  set_dont_touch [get_nets $name]
}
