#!/usr/bin/env tclsh
# tuning: the ring and its band bank over all 32 bands at vctrl = 0.20 and 0.50 V, at the
# corner's temperature (signoff runs it at 0 and 100 C at each corner). Prints fmin_ghz,
# fmax_ghz, band_overlap_pct, band_step_max_v and writes tuning.csv (band, vctrl, f_ghz) in the
# run folder.
#
# The deck is the chain the product runs: bias, ladder (default trim code 3'b100) and ldo make
# vreg; the ring and its bank; the loop filter on vctrl, driven from a source through 100 ohm;
# an outbuf on each of the eight ring nodes, each driving the clock driver's input (an inverter
# of 16 + 16 fins on VDD). Every block is transistors; no ideal source stands in for one.
#
# The output buffers' latches keep that chain from a DC operating point, so each run starts in
# two steps: the operating point of the chain with the buffers stood in for by resistors (the
# ring enabled, at its metastable point, so the regulator already carries about its running
# load), then a transient from `uic` with every one of those nodes set, the ring's eight nodes in
# the pattern its enable clamp leaves (one edge pending at stage 0), the buffers from 0 V. The
# frequency is taken from the rising zero crossings of p0 - n0 after a cycle (measure/tuning.py).
# FCPLL_TEMP overrides the temperature by hand; FCPLL_TUNING_CODES="0 1 31" runs a subset of the
# bands (development only: the figures then cover that subset, and signoff never sets it).
source [file join [file dirname [info script]] lib common.tcl]

set dir  [fcpll::workdir tuning]
set root $fcpll::root
set vdd  [fcpll::param vdd]
set nodes {p0 p1 p2 p3 n0 n1 n2 n3}
foreach f [glob -nocomplain -directory $dir w_*.txt] { file delete $f }

# model, temperature and parameter lines, and the cells
set H {}
if {[info exists ::env(SIGNOFF_HEADER)]} {
    set H [fcpll::header $dir]
} else {
    set c [dict get [fcpll::corners] [fcpll::corner_name]]
    set temp [dict get $c temp]
    if {[info exists ::env(FCPLL_TEMP)]} { set temp $::env(FCPLL_TEMP) }
    lappend H ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_[string toupper [dict get $c process]].pm"
    lappend H ".temp $temp" ".param vdd=[dict get $c vdd]"
    dict for {k v} [dict get $c params] { lappend H ".param $k=$v" }
    foreach cell {bias ladder ldo ring bandbank lpf outbuf} { lappend H ".include [file join $root blocks $cell.sp]" }
}

# the chain for one band and vctrl; `stub` stands resistors in for the output buffers
proc chain {code vc stub {ring_on 1}} {
    global nodes
    set L [list "* fcpll tuning bench: band $code, vctrl $vc V[expr {$stub ? {, operating point} : {}}]"]
    if {$stub} { lappend L ".subckt outbuf in out vreg vdd vss" "Rout out vss 1k" ".ends outbuf" }
    lappend L {*}$::H
    # supply through 0.1 ohm with the chip grid's local decoupling at the pin
    lappend L "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}" "Ven en 0 {vdd}"
    lappend L "Vt2 trim2 0 {vdd}" "Vt1 trim1 0 0" "Vt0 trim0 0 0"
    lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias"
    lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
    lappend L "xldo vref vreg ibias_ota en vdd 0 ldo"
    lappend L "Nrcp ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n   \$ the pump's bias diode, as in the top level"
    lappend L "Vc vcs 0 $vc" "Rc vcs vctrl 100" "xlpf vctrl 0 lpf"
    foreach b {4 3 2 1 0} { lappend L "Vb$b b$b 0 [expr {(($code >> $b) & 1) ? {{vdd}} : 0}]" }
    lappend L "Venr enr 0 [expr {$ring_on ? {{vdd}} : 0}]"
    lappend L "xring vctrl vreg enr p0 p1 p2 p3 n0 n1 n2 n3 0 ring"
    lappend L "xbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg 0 bandbank"
    foreach n $nodes {
        lappend L "xob_$n $n o_$n vreg vdd 0 outbuf"
        lappend L "Nld${n}n d_$n o_$n 0 0 nmos_rvt nfin=16 l=20n" "Nld${n}p d_$n o_$n vdd vdd pmos_rvt nfin=16 l=20n"
        lappend L "Cw_$n $n 0 {cwire*cfac}" "Cw_o$n o_$n 0 {cwire*cfac}" "Cw_d$n d_$n 0 {cwire*cfac}"
    }
    foreach net {vctrl vreg iref vref vpre vlo vhi ibias_cp ibias_ota} { lappend L "Cw_$net $net 0 {cwire*cfac}" }
    lappend L ".options method=trap reltol=1e-3"
    return $L
}

# Step and window per band from the design's frequency plan: band k runs near
# f0 / (1 + a k) (a: the bank's relative step at this process); fhi bounds band 0 at the
# fast end of the corner (step <= 1/50 of its period, at most 1.5 ps: at 2 ps and more the
# time step stalled at ff_cold), flo the slow end
# (settle 1 cycle, then measure >= 4 cycles).
set plan [dict create ss {5.6 4.0 0.06} tt {6.6 4.8 0.055} ff {7.6 5.4 0.05}]
lassign [dict get $plan [string tolower [fcpll::param process]]] fhi flo slope
set codes [expr {[info exists ::env(FCPLL_TUNING_CODES)] ? $::env(FCPLL_TUNING_CODES) : ""}]
if {$codes eq ""} { for {set k 0} {$k < 32} {incr k} { lappend codes $k } }
foreach vc {0.20 0.50} {
    foreach code $codes {
        set tag ${vc}_$code
        # step 1: the operating point with the buffers stood in for, the ring enabled (at its
        # metastable point, so the regulator already carries its load). Where it does not
        # converge, again from the band before's point (same vctrl) as a .nodeset. A start from
        # the disabled ring is not used: it read band 3 at tt, 0 C 7 % fast even 40 ns in
        # (doc/failures/ring-bench-timestep.md), so a run that converges neither way fails.
        set L [chain $code $vc 1 1]
        lappend L {*}[fcpll::op_end]
        fcpll::write [file join $dir op_$tag.sp] [join $L \n]
        if {![fcpll::ngspice_ok [file join $dir op_$tag.sp] [file join $dir op_$tag.log]]} {
            set ok 0
            if {[info exists last_op($vc)]} {
                set L [chain $code $vc 1 1]
                lappend L ".nodeset $last_op($vc)" {*}[fcpll::op_end]
                fcpll::write [file join $dir op_$tag.sp] [join $L \n]
                set ok [fcpll::ngspice_ok [file join $dir op_$tag.sp] [file join $dir op_$tag.log]]
            }
            if {!$ok} { fcpll::check_log [file join $dir op_$tag.sp] [file join $dir op_$tag.log] }
        }
        set ic ".ic"
        set ns ""
        set vreg 0.55
        foreach e [fcpll::op_nodes [file join $dir op_$tag.log]] {
            lassign [split $e =] node value
            if {[regexp {^xob_|^o_|^d_|^vdds$} $node]} { continue }
            if {$node eq "vreg"} { set vreg $value }
            if {![regexp {^xbank\.} $node]} { append ns " v($node)=$value" }
            if {$node in $nodes} { continue }
            append ic " v($node)=$value"
        }
        set last_op($vc) $ns
        # the ring's start pattern, as its enable clamp leaves it
        foreach {n level} {p0 0 p2 0 n1 0 n3 0 p1 1 p3 1 n0 1 n2 1} {
            append ic " v($n)=[expr {$level ? $vreg : 0}]"
        }
        # step 2: the transient from there
        set r [expr {1.0 / (1.0 + $slope * $code)}]
        set step [format %.3gp [expr {min(1.5, 1e3 / (50.0 * $fhi * $r))}]]
        set t0 [expr {1.0 / ($flo * $r)}]
        set t1 [format %.4gn [expr {$t0 + 4.0 / ($flo * $r)}]]
        set t0 [format %.4gn $t0]
        set L [chain $code $vc 0]
        lappend L $ic "tran $step $t1 $t0 $step uic"
        lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run"
        lappend L "wrdata [file join $dir w_$tag.txt] v(p0)-v(n0)" ".endc" ".end"
        set L [lreplace $L [lsearch $L "tran *"] [lsearch $L "tran *"] ".tran $step $t1 $t0 $step uic"]
        fcpll::write [file join $dir tran_$tag.sp] [join $L \n]
        fcpll::ngspice [file join $dir tran_$tag.sp] [file join $dir tran_$tag.log]
    }
}
set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
puts [exec $py [file join $root measure tuning.py] $dir 2>@ stderr]
