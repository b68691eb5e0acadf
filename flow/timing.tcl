# tidmix_trim: one corner's timing on the routed layout, with parasitics extracted at that corner's RC
read_liberty $::env(TIDMIX_LIB)
read_db $::env(TIDMIX_ODB)
read_sdc $::env(TIDMIX_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIDMIX_RC_RULES)
write_spef $::env(TIDMIX_SPEF)
read_spef $::env(TIDMIX_SPEF)

# A driver whose net has no load (the tree's dummy loads) has nothing to annotate.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set block [ord::get_db_block]
set unannotated 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set terminal [$block findITerm $name]
    if {$terminal eq "NULL"} { set terminal [$block findBTerm $name] }
    set net [expr {$terminal eq "NULL" ? "NULL" : [$terminal getNet]}]
    if {$terminal ne "NULL" && ($net eq "NULL" || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2)} continue
    puts "unannotated driver $name"
    incr unannotated
}

# anything the constraints leave untimed
sta::with_output_to_variable setup_report { check_setup -verbose }
set setup_lines 0
foreach line [split $setup_report "\n"] {
    if {[string trim $line] ne ""} {
        puts "check_setup: $line"
        incr setup_lines
    }
}

report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

puts "unannotated_drivers = $unannotated"
puts "check_setup_lines = $setup_lines"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
