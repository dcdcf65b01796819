# worst setup or hold slack of the routed stim_seq at one corner, 5 % derate (in the SDC)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libs [dict create \
  slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set corner $::env(CORNER)

read_db $::env(RESULTS)/6_final.odb
read_liberty [dict get $libs $corner]
read_sdc $::env(STIM_ROOT)/flow/stim_seq.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

set setup [worst_slack -max]
set hold [worst_slack -min]
puts "setup_${corner}_ns = [format %.3f $setup]"
puts "hold_${corner}_ns = [format %.3f $hold]"
