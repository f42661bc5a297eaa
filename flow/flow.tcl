# Controller through the stock ASAP7 flow

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}

set sdc [file join $here fcpll_ctrl.sdc]
if {[llength $argv] == 2 && [lindex $argv 0] eq "--sdc"} {
    set sdc [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    fail "usage: tclsh flow/flow.tcl \[--sdc FILE\]"
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)/platforms/asap7]} {
    fail "FLOW_HOME does not hold the ASAP7 platform"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file join $root build flow]
}
file delete -force $out/work
file mkdir $out/work

# ---- design configuration, written for this run ------------------------------------------
set rtl {}
foreach f {fcpll_ctrl fbcount regs bandcal trimcal lockdet seq} {
    set p [file join $root rtl $f.sv]
    if {![file exists $p]} {fail "missing $p"}
    lappend rtl $p
}
set cfg [file join $out config.mk]
set fh [open $cfg w]
puts $fh "# fcpll_ctrl on the stock ASAP7 platform (written by flow/flow.tcl)
export PLATFORM            = asap7
export DESIGN_NAME         = fcpll_ctrl
export DESIGN_NICKNAME     = fcpll_ctrl
export VERILOG_FILES       = [join $rtl { }]
export SDC_FILE            = $sdc
# SystemVerilog (always_ff, logic, for in always_comb): Yosys's built-in slang reader
export SYNTH_HDL_FRONTEND  = slang

# synthesis maps at the slow corner (the platform's default is the fast one)
export CORNER              = WC
# place, CTS and route repair at both corners
export CORNERS             = slow fast
export SLOW_LIB_FILES      = \$(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = \$(BC_NLDM_LIB_FILES)
# hold repaired to 20 ps above zero: room for the 5 % derate at the fast corner
export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 0

# 1300 cells, 177 um2 from synthesis: 40 % utilisation (a 21 um core) leaves room for
# the tree, hold buffers and the pins of 42 ports
export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
# 2 um ring between core and die for the pins and the power ring's spacing
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.60
"
close $fh

# ---- the stock flow ------------------------------------------------------------------------
# abc writes its temporary files under TMPDIR: a short path keeps its commands short
set abc_tmp /tmp/fcf[pid]
file mkdir $abc_tmp
set env(TMPDIR) $abc_tmp
set log [file join $out flow.log]
puts "flow: running the stock flow (log: $log)"
# two threads: the machine's cores are shared with the analog benches
set rc [catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$cfg WORK_HOME=$out/work \
        NUM_CORES=2 finish >& $log
} err]
file delete -force $abc_tmp
if {$rc} {
    fail "the stock flow failed (see $log): [lindex [split $err \n] end]"
}

set res $out/work/results/asap7/fcpll_ctrl/base
set logs $out/work/logs/asap7/fcpll_ctrl/base
foreach f {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists $res/$f]} {fail "the flow wrote no $f"}
}

# ---- detailed route's violation count, from its metrics -----------------------------------
set fh [open $logs/5_2_route.json r]
set metrics [read $fh]
close $fh
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> drc]} {
    fail "no detailedroute__route__drc_errors in 5_2_route.json"
}

# ---- sign-off timing at slow and fast, 5 % derate ------------------------------------------
set sta_log [file join $out sta.log]
set env(FCPLL_FLOW_RESULTS) $res
set rc [catch {
    exec openroad -no_init -no_splash -exit -threads 2 [file join $here sta.tcl] >& $sta_log
} err]
if {$rc} {fail "sta.tcl failed (see $sta_log)"}
set fh [open $sta_log r]
set text [read $fh]
close $fh

set figures {}
foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns derate_pct} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\$" $text -> v] || ![string is double -strict $v]} {
        fail "sta.tcl printed no $name"
    }
    lappend figures $name $v
}
lappend figures route_violations $drc
foreach {name v} $figures {
    puts "$name = $v"
}
