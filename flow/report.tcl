set results $::env(RESULTS_DIR)
set reports $::env(REPORT_DIR)
set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

define_corners slow fast
read_liberty -corner slow $stdcells/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $stdcells/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

# DERATE AS THE TIMER HOLDS IT
write_sdc $reports/timer.sdc

# PATHS
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4 \
    > $reports/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4 \
    > $reports/hold_$corner.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/design_rules.rpt
