define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(COMBINER_SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# outputs that drive no net, which carry no parasitics
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal] && [$iterm getNet] eq "NULL"} {
      puts "floating output [$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}

report_parasitic_annotation -report_unannotated
check_setup -verbose

foreach corner {slow fast} {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -digits 4 \
    > $::env(COMBINER_REPORTS)/timing_$corner.rpt
  puts "corner $corner"
  report_checks -path_delay min_max -scenes $corner -format slack_only -digits 4
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
