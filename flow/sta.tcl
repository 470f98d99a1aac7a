# tolfuse sequencer, routed timing at one Liberty corner

# load the routed design and its parasitics
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Recovery and removal are timed so that the release of rst_n is checked at every flop.
set sta_recovery_removal_checks_enabled 1

# report the worst paths of each group
puts "== setup"
report_checks -path_delay max -group_path_count 3 -format full -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 3 -format full -digits 4

# list unannotated drivers and the outputs that drive no load
puts "== annotation"
report_parasitic_annotation -report_unannotated
puts "== unloaded"
foreach pin [get_pins -hierarchical *] {
  if { [get_property $pin direction] != "output" } {
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if { $net == "" || $net == "NULL" } {
    puts " [get_full_name $pin]"
  } elseif { [llength [get_pins -quiet -of_objects $net]] == 1
             && [llength [get_ports -quiet -of_objects $net]] == 0 } {
    puts " [get_full_name $pin]"
  }
}

# look for constraint gaps and latches
puts "== constraints"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
foreach latch [all_registers -level_sensitive] {
  puts "latch [get_full_name $latch]"
}
puts "== end"
