# Controller timing at slow and fast

set res $::env(FCPLL_FLOW_RESULTS)
set lib $::env(FLOW_HOME)/platforms/asap7/lib/NLDM
# the platform's WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES (RVT)
set groups {AO_RVT_%_nldm_211120.lib.gz INVBUF_RVT_%_nldm_220122.lib.gz
    OA_RVT_%_nldm_211120.lib.gz SIMPLE_RVT_%_nldm_211120.lib.gz SEQ_RVT_%_nldm_220123.lib}

define_corners slow fast
foreach {corner tag} {slow SS fast FF} {
    foreach g $groups {
        set f $lib/asap7sc7p5t_[string map [list % $tag] $g]
        if {![file exists $f]} {error "no Liberty $f"}
        read_liberty -corner $corner $f
    }
}
read_db $res/6_final.odb
read_sdc $res/6_final.sdc
set_propagated_clock [all_clocks]
# extracted wires of the routed block, the same RC at both corners
foreach corner {slow fast} {
    read_spef -corner $corner $res/6_final.spef
}

# on-chip variation: late paths 5 % slower, early paths 5 % faster, cells and wires
set derate_pct 5.0
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 1
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 1

# the worst slack of each check at each corner, converted from the command unit to ns
proc slack_ns {corner minmax} {
    set s [sta::worst_slack -corner $corner -$minmax]
    if {![string is double -strict $s]} {error "no $minmax slack at $corner"}
    # time_ui_sta gives seconds; an unconstrained design reads as a huge slack
    set ns [expr {[sta::time_ui_sta $s] * 1e9}]
    if {abs($ns) > 1e3} {error "no constrained $minmax path at $corner"}
    return [format %.4f $ns]
}
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [slack_ns $corner max]"
    puts "hold_slack_${corner}_ns = [slack_ns $corner min]"
}
puts "derate_pct = $derate_pct"
