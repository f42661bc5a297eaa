#!/usr/bin/env tclsh
# tuning: the ring and its band bank at the corner's temperature
#
# Every band at vctrl 0.20 and 0.50 V; the bands that hold some of 3.0-4.5 GHz also at 0.25,
# 0.35 and 0.45 V; the band holding 4 GHz at 0.35 V once more one trim code up, for the
# ring's supply gain. Prints fmin_ghz, fmax_ghz, band_overlap_pct, band_step_max_v,
# kvco_ratio_max, kvco_ghz_per_v, kvreg_ghz_per_v and cpu_core_min, and writes tuning.csv
# (band, vctrl, f_ghz) in the run folder.
#
# The deck is the chain the product runs: bias, ladder and ldo make vreg; the ring and its
# bank; the loop filter on vctrl, driven from a source through 100 ohm; an outbuf on each of
# the eight ring nodes, each driving the clock driver's input (an inverter of 16 + 16 fins).
# The output buffers' latches keep that chain from a DC operating point, so each band starts
# from the operating point of the chain with the buffers stood in for by resistors (ring
# enabled, vctrl 0.35 V), then a transient from `uic` with those nodes set, vctrl and the
# filter at the run's level, the ring's eight nodes in the pattern its enable clamp leaves.
# FCPLL_TEMP overrides the temperature by hand; FCPLL_TUNING_CODES="0 1 31" runs a subset of
# the bands (development only; signoff never sets it).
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
proc chain {code vc stub {ring_on 1} {trim 4}} {
    global nodes
    set L [list "* fcpll tuning bench: band $code, vctrl $vc V[expr {$stub ? {, operating point} : {}}]"]
    if {$stub} { lappend L ".subckt outbuf in out vreg vdd vss" "Rout out vss 1k" ".ends outbuf" }
    lappend L {*}$::H
    # supply through 0.1 ohm with the chip grid's local decoupling at the pin
    lappend L "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}" "Ven en 0 {vdd}"
    foreach k {2 1 0} { lappend L "Vt$k trim$k 0 [expr {(($trim >> $k) & 1) ? {{vdd}} : 0}]" }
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
# time step stalled at ff_cold), flo the slow end (settle 1 cycle, then measure >= 3 cycles:
# the ring is on frequency within its first cycle, and 3 cycles give the period to 0.05 %).
set plan [dict create ss {5.6 4.0 0.06} tt {6.6 4.8 0.055} ff {7.6 5.4 0.05}]
lassign [dict get $plan [string tolower [fcpll::param process]]] fhi flo slope
set codes [expr {[info exists ::env(FCPLL_TUNING_CODES)] ? $::env(FCPLL_TUNING_CODES) : ""}]
if {$codes eq ""} { for {set k 0} {$k < 32} {incr k} { lappend codes $k } }
set vpre 0.35
set cpu 0.0

# the operating point of one band (buffers stood in for, ring enabled) as a dict node -> value.
# Where it does not converge, again from the band before's point as a .nodeset; a run that
# converges neither way fails (a start from the disabled ring read band 3 at tt, 0 C 7 % fast:
# doc/failures/ring-bench-timestep.md).
proc band_op {code tag {trim 4}} {
    global dir vpre last_op cpu
    set L [chain $code $vpre 1 1 $trim]
    lappend L {*}[fcpll::op_end]
    set deck [file join $dir op_$tag.sp]
    set log [file join $dir op_$tag.log]
    fcpll::write $deck [join $L \n]
    if {![fcpll::ngspice_ok $deck $log]} {
        set ok 0
        if {[info exists last_op]} {
            set L [chain $code $vpre 1 1 $trim]
            lappend L ".nodeset $last_op" {*}[fcpll::op_end]
            fcpll::write $deck [join $L \n]
            set ok [fcpll::ngspice_ok $deck $log]
        }
        if {!$ok} { fcpll::check_log $deck $log }
    }
    set cpu [expr {$cpu + [cpu_of $log]}]
    set op [dict create]
    set ns ""
    foreach e [fcpll::op_nodes $log] {
        lassign [split $e =] node value
        if {[regexp {^xob_|^o_|^d_|^vdds$} $node]} { continue }
        if {![regexp {^xbank\.} $node]} { append ns " v($node)=$value" }
        dict set op $node $value
    }
    set last_op $ns
    return $op
}

# ngspice's own analysis time from a log (0 where it prints none)
proc cpu_of {log} {
    set t 0.0
    foreach {-> s} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} [fcpll::slurp $log]] {
        set t [expr {$t + $s}]
    }
    return $t
}

# one transient of a band at vctrl vc from its operating point; writes w_<name>.txt
proc band_run {code vc op name {trim 4} {cycles 3}} {
    global dir nodes fhi flo slope cpu
    set vreg [dict get $op vreg]
    set ic ".ic"
    dict for {node value} $op {
        if {$node in $nodes} { continue }
        if {$node eq "vctrl" || $node eq "xlpf.nz" || $node eq "vcs"} { set value $vc }
        append ic " v($node)=$value"
    }
    foreach {n level} {p0 0 p2 0 n1 0 n3 0 p1 1 p3 1 n0 1 n2 1} {
        append ic " v($n)=[expr {$level ? $vreg : 0}]"
    }
    set r [expr {1.0 / (1.0 + $slope * $code)}]
    set step [format %.3gp [expr {min(1.5, 1e3 / (50.0 * $fhi * $r))}]]
    set t0 [expr {1.0 / ($flo * $r)}]
    set t1 [format %.4gn [expr {$t0 + $cycles / ($flo * $r)}]]
    set t0 [format %.4gn $t0]
    set L [chain $code $vc 0 1 $trim]
    lappend L $ic ".tran $step $t1 $t0 $step uic"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run" "rusage time"
    lappend L "wrdata [file join $dir w_$name.txt] v(p0)-v(n0) v(vreg)" ".endc" ".end"
    set deck [file join $dir tran_$name.sp]
    set log [file join $dir tran_$name.log]
    fcpll::write $deck [join $L \n]
    fcpll::ngspice $deck $log
    set text [fcpll::slurp $log]
    if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> s]} {
        set cpu [expr {$cpu + $s}]
    } elseif {[regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> s]} {
        set cpu [expr {$cpu + $s}]
    }
    # A band slower than its plan (a bank that adds more than its code says) leaves fewer than
    # the three rising edges a frequency needs: run it once more over twice the window.
    if {$cycles == 3 && [rising_edges [file join $dir w_$name.txt]] < 3} {
        band_run $code $vc $op $name $trim 6
    }
}

# rising zero crossings of the first waveform column of a wrdata file
proc rising_edges {path} {
    set n 0
    set last {}
    set f [open $path]
    gets $f
    while {[gets $f line] >= 0} {
        if {[llength $line] < 2} { continue }
        set x [lindex $line 1]
        if {$last ne {} && $last < 0 && $x >= 0} { incr n }
        set last $x
    }
    close $f
    return $n
}

set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set tool [file join $root measure tuning.py]

# every band at the window's ends
foreach code $codes {
    set op($code) [band_op $code $code]
    foreach vc {0.20 0.50} { band_run $code $vc $op($code) ${vc}_$code }
}

# the bands that hold some of 3.0-4.5 GHz, inside the window
foreach code [exec $py $tool $dir --bands 2>@ stderr] {
    foreach vc {0.25 0.35 0.45} { band_run $code $vc $op($code) ${vc}_$code }
}

# the band holding 4 GHz at 0.35 V, one trim code up (vreg about 13 mV higher)
set lock [exec $py $tool $dir --lock 2>@ stderr]
band_run $lock 0.35 [band_op $lock trim_$lock 5] trim_$lock 5

puts [exec $py $tool $dir 2>@ stderr]
puts [format "cpu_core_min = %.2f" [expr {$cpu / 60.0}]]
