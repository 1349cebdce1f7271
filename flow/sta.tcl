set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)
set corners {slow fast}

define_corners {*}$corners
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# parasitics
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/column_logic.spef
foreach corner $corners {
  read_spef -corner $corner $out/column_logic.spef
}

proc figure {name value} {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    puts stderr "no value for $name"
    exit 1
  }
  puts [format "%s = %.3f" $name $value]
}

if {![check_setup -verbose]} {
  puts stderr "constraints incomplete"
  exit 1
}

# How long after the clk port's rising edge the synchroniser's first stage is
# clocked, latest at slow and earliest at fast. The logic bench moves its
# comparator crossings by as much.
set first_stage [[lindex [find_timing_paths -from [get_ports cmp]] 0] pin]
set first_stage_clock [get_pins [get_full_name [$first_stage instance]]/CLK]
set vertex [lindex [$first_stage_clock vertices] 0]
foreach corner $corners min_max {max min} {
  set arrival [[sta::vertex_worst_arrival_path_rf $vertex rise $min_max] arrival]
  set file [open $out/sample_delay_$corner.txt w]
  puts $file [format %.3f [sta::time_sta_ui $arrival]]
  close $file
}

# slack at each corner, then the worst
foreach corner $corners {
  set setup($corner) [worst_slack -max -corner $corner]
  set hold($corner) [worst_slack -min -corner $corner]
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    -group_path_count 5 > $out/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    -group_path_count 5 > $out/hold_$corner.rpt
  write_sdf -scene $corner -divider . -no_timestamp $out/column_logic_$corner.sdf
}
foreach corner $corners {
  figure setup_slack_${corner}_ns $setup($corner)
  figure hold_slack_${corner}_ns $hold($corner)
}
figure setup_slack_ns [tcl::mathfunc::min {*}[lmap corner $corners {set setup($corner)}]]
figure hold_slack_ns [tcl::mathfunc::min {*}[lmap corner $corners {set hold($corner)}]]

# pins on the free-running clock, which only the two clock gates should load
set clk_port [[ord::get_db_block] findBTerm clk]
if {$clk_port eq "NULL" || [$clk_port getNet] eq "NULL"} {
  puts stderr "no net on the clk port"
  exit 1
}
puts "clk_net_cells = [llength [[$clk_port getNet] getITerms]]"

# routing and antenna violations
set drc [[ord::get_db_block] findMarkerCategory DRC]
if {$drc eq "NULL"} {
  puts stderr "no routing check in the final design"
  exit 1
}
set routing [$drc getMarkerCount]
set antenna [check_antennas -report_file $out/antennas.rpt]
puts "routing_violations = $routing"
puts "antenna_violations = $antenna"
puts "violations = [expr {$routing + $antenna}]"
