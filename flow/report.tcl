set corner $::env(REPORT_CORNER)

proc figure { name value } {
  puts "figure $name $value"
}

# analog side of weatherband_boundary: cell, master, input net, output net
set boundary {
  {dly_step sg13g2_dlygate4sd3_1 RST_A STEP_D}
  {buf_step sg13g2_dlygate4sd3_1 STEP_D STEP_A}
  {buf_pd sg13g2_buf_2 {} PD_A}
  {buf_rst sg13g2_buf_2 {} RST_A}
  {buf_arm sg13g2_buf_2 {} ARM_A}
  {buf_clkc sg13g2_buf_2 {} CLKC_A}
  {buf_b9 sg13g2_buf_2 {} B9_A}
  {buf_b8 sg13g2_dlygate4sd3_1 {} B8_D}
  {dly_b8 sg13g2_dlygate4sd3_1 B8_D B8_A}
  {buf_b7 sg13g2_buf_2 {} B7_A}
  {buf_b6 sg13g2_buf_2 {} B6_A}
  {buf_b5 sg13g2_buf_2 {} B5_A}
  {buf_b4 sg13g2_buf_2 {} B4_A}
  {buf_b3 sg13g2_buf_2 {} B3_A}
  {buf_b2 sg13g2_buf_2 {} B2_A}
  {buf_b1 sg13g2_buf_2 {} B1_A}
  {buf_b0 sg13g2_buf_2 {} B0_A}
  {buf_comp sg13g2_buf_2 COMP COMP_A}
  {buf_edge1 sg13g2_buf_2 EDGE1 EDGE1_A}
  {buf_edge2 sg13g2_buf_2 EDGE2 EDGE2_A}
}

read_db $::env(REPORT_ODB)
read_liberty $::env(REPORT_LIB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# boundary cells as instantiated
set block [ord::get_db_block]
foreach entry $boundary {
  lassign $entry name master input output
  set instance [$block findInst $name]
  if { $instance == "NULL" } {
    error "boundary cell $name is missing from the routed design"
  }
  if { [[$instance getMaster] getName] != $master } {
    error "boundary cell $name is a [[$instance getMaster] getName], not a $master"
  }
  foreach {pin net} [list A $input X $output] {
    if { $net == "" } {
      continue
    }
    set connected [[$instance findITerm $pin] getNet]
    if { $connected == "NULL" || [$connected getName] != $net } {
      error "boundary cell $name/$pin is not on net $net"
    }
    set port [$block findBTerm $net]
    if { $port != "NULL" && [[$port getNet] getName] != $net } {
      error "port $net is not on the net of $name/$pin"
    }
  }
}

if { $corner == "typ" } {
  set power [sta::design_power [sta::cmd_scene]]
  report_power
  figure leakage_uw [expr { [lindex $power 2] * 1e6 }]
  exit
}

read_spef $::env(REPORT_SPEF)

# every net with a load must carry the extracted parasitics (CTS's dummy loads drive nothing)
set annotation_file $::env(REPORT_DIR)/annotation_$corner.txt
report_parasitic_annotation -report_unannotated > $annotation_file
set stream [open $annotation_file]
set lines [split [read $stream] "\n"]
close $stream
if { [lsearch -regexp $lines {^Found [0-9]+ unannotated drivers}] < 0 } {
  error "no annotation summary in $annotation_file"
}
foreach line $lines {
  set name [string trim $line]
  if { $name == "" || [string match "Found *" $name] } {
    continue
  }
  set driver [$block findITerm $name]
  if { $driver == "NULL" } {
    error "unannotated driver $name is not in the design"
  }
  set net [$driver getNet]
  if { $net != "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 } {
    error "driver $name has loads but no extracted parasitics"
  }
}

# slack with the derate of the SDC
sta::find_timing_cmd 1
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if { $setup > 1e-3 || $hold > 1e-3 } {
  error "no constrained path at the $corner corner"
}
figure setup_slack_ns [expr { $setup * 1e9 }]
figure hold_slack_ns [expr { $hold * 1e9 }]
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded

# slew, capacitance and fanout against the liberty's limits (fanout 8, clock tree too)
set electrical_file $::env(REPORT_DIR)/electrical_$corner.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $electrical_file
set stream [open $electrical_file]
figure electrical_violations [regexp -all {\(VIOLATED\)} [read $stream]]
close $stream

# boundary delays at the corner itself, without the derate
proc arrival { name edge } {
  set vertex [lindex [[get_pins $name] vertices] 0]
  set path [sta::vertex_worst_arrival_path_rf $vertex $edge max]
  if { $path == "NULL" } {
    error "no arrival at $name"
  }
  return [$path arrival]
}
unset_timing_derate
sta::find_timing_cmd 1
# INN steps when RST_A falls, and bit 8's plate falls when B8 rises
figure rst_to_step_${corner}_ns [expr { ([arrival buf_step/X fall] - [arrival dly_step/A fall]) * 1e9 }]
figure b8_delay_${corner}_ns [expr { ([arrival dly_b8/X rise] - [arrival buf_b8/A rise]) * 1e9 }]

if { $corner == "slow" } {
  set antenna_file $::env(REPORT_DIR)/antenna.txt
  figure antenna_violations [check_antennas -report_file $antenna_file]
}
