define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FINAL_ODB)

# The flow extracts one set of parasitics, which both corners use.
set ::clock_tree_built 1
read_sdc $::env(RCTUNE_SDC)
read_spef $::env(FINAL_SPEF)

# An unconstrained endpoint or a timing loop would leave slack unjudged.
# check_setup only prints its findings, so logic_flow.py reads what lies
# between the two marks.
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

foreach corner {slow fast} {
    puts "slack $corner setup [format %.4f [worst_slack -corner $corner -max]]"
    puts "slack $corner hold [format %.4f [worst_slack -corner $corner -min]]"
}
report_checks -path_delay max -corner slow -format end -group_path_count 5
report_checks -path_delay min -corner fast -format end -group_path_count 5
