#!/usr/bin/env tclsh
# Tuning bench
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
        # the clock driver's next gate (a 16 + 16-fin inverter, 1.4 fF at the rails): with cwire
        # alone d_ rang from step to step beyond 1.5 ps and the time step stalled
        lappend L "Cl_d$n d_$n 0 {1.4f*cfac}"
    }
    foreach net {vctrl vreg iref vref vpre vlo vhi ibias_cp ibias_ota} { lappend L "Cw_$net $net 0 {cwire*cfac}" }
    lappend L ".options method=trap reltol=1e-3"
    return $L
}

# Step and window per band from the design's frequency plan: band k runs near
# f0 / (1 + a k) (a: the bank's relative step at this process); fhi bounds band 0 at the fast
# end of the corner, flo the slow end. The step is at most 1/50 of the fast end's period and at
# most hmax (ps): beyond it the buffers' rail nodes rang from step to step and the time step
# stalled (4.5 ps at ff_cold, 0 C); a run that stalls is made again at half the step, down to
# the 1.5 ps of earlier rounds. A run ends 0.15 period past its fourth rising edge: the edges
# placed from the band before came up to 0.057 period late at tt (bands 4, 8, 16, 24, where
# the bank's bits turn over), so 0.15 leaves 0.09 period; a settled run ends 0.3 past its
# last, placed from 13 periods of its short run's.
set plan [dict create ss {5.6 4.0 0.06 6.0} tt {6.6 4.8 0.055 4.0} ff {7.6 5.4 0.05 3.0}]
lassign [dict get $plan [string tolower [fcpll::param process]]] fhi flo slope hmax
set codes [expr {[info exists ::env(FCPLL_TUNING_CODES)] ? $::env(FCPLL_TUNING_CODES) : ""}]
if {$codes eq ""} { for {set k 0} {$k < 32} {incr k} { lappend codes $k } }
set vpre 0.35

# CPU seconds of this process's finished children (ngspice and the measurement), from
# /proc/self/stat (utime, stime of waited-for children: fields 16 and 17)
proc child_cpu {} {
    set f [open /proc/self/stat]
    set s [read $f]
    close $f
    set s [string range $s [expr {[string last ")" $s] + 2}] end]
    return [expr {([lindex $s 13] + [lindex $s 14]) / double($::ticks)}]
}
set ticks [exec getconf CLK_TCK]
set cpu0 [child_cpu]

# the operating point of one band (buffers stood in for, ring enabled) as a dict node -> value.
# First from a .nodeset of the point before, on the bank's nodes the last point where that
# node's bit was in the same state; else from nothing. A run that converges neither way fails
# (a start from the disabled ring read band 3 at tt, 0 C 7 % fast:
# doc/failures/ring-bench-timestep.md).
proc band_op {code tag {trim 4}} {
    global dir vpre last_op bank_op
    set deck [file join $dir op_$tag.sp]
    set log [file join $dir op_$tag.log]
    set starts [list {}]
    if {[info exists last_op]} {
        set ns $last_op
        foreach {node bit} [array get bank_op *,bit] {
            set node [lindex [split $node ,] 0]
            set state [expr {($code >> $bit) & 1}]
            if {[info exists bank_op($node,$state)]} { append ns " v($node)=$bank_op($node,$state)" }
        }
        set starts [list $ns {}]
    }
    set ok 0
    foreach ns $starts {
        set L [chain $code $vpre 1 1 $trim]
        if {$ns ne {}} { lappend L ".nodeset$ns" }
        lappend L {*}[fcpll::op_end]
        fcpll::write $deck [join $L \n]
        if {[fcpll::ngspice_ok $deck $log]} { set ok 1; break }
    }
    if {!$ok} { fcpll::check_log $deck $log }
    set op [dict create]
    set last_op ""
    foreach e [fcpll::op_nodes $log] {
        lassign [split $e =] node value
        if {[regexp {^xob_|^o_|^d_|^vdds$} $node]} { continue }
        dict set op $node $value
        if {[set bit [bank_bit $node]] ne {}} {
            set bank_op($node,bit) $bit
            set bank_op($node,[expr {($code >> $bit) & 1}]) $value
        } elseif {![regexp {^xbank\.} $node]} {
            append last_op " v($node)=$value"
        }
    }
    return $op
}

# the bit a node of the bank follows ({} for none): the bits b<k>, and inside the bank
# g<k>, b<k>x and m<k><node>
proc bank_bit {node} {
    if {[regexp {^(?:b([0-4])|xbank\.(?:g([0-4])|b([0-4])x|m([0-4])[pn][0-3]))$} $node -> a g b m]} {
        return "$a$g$b$m"
    }
    return {}
}

# The bank's capacitors block DC, so its bits move only its own nodes: the chain's operating
# point is found with every bit off and with every bit on, and each band's is put together
# from those two (at 0 C each band's own point took 1-2 s of gmin and source stepping). A node
# outside the bank that moves more than 1 mV between the two fails the bench (reltol 1e-3
# alone leaves 0.5 mV at 0.5 V; the ring's head moved 0.18 mV at tt, 100 C).
proc bank_ends_op {} {
    global end_op
    set end_op(0) [band_op 0 bits_off]
    set end_op(1) [band_op 31 bits_on]
    dict for {node value} $end_op(0) {
        if {[bank_bit $node] ne {} || [regexp {^xbank\.} $node]} { continue }
        if {![dict exists $end_op(1) $node]} { error "operating point with every bit on has no $node" }
        set d [expr {abs([dict get $end_op(1) $node] - $value)}]
        if {$d > 1e-3} {
            puts stderr "tuning: the bank's bits move $node by [format %.3g $d] V outside the bank"
            exit 3
        }
    }
}

proc band_point {code} {
    global end_op
    set op [dict create]
    dict for {node value} $end_op(0) {
        set bit [bank_bit $node]
        if {$bit ne {}} { set value [dict get $end_op([expr {($code >> $bit) & 1}]) $node] }
        dict set op $node $value
    }
    return $op
}

# rising zero crossings (s, interpolated) of the first waveform column of a wrdata file
proc edges {path} {
    set out {}
    set last {}
    set f [open $path]
    gets $f
    while {[gets $f line] >= 0} {
        if {[llength $line] < 2} { continue }
        lassign $line t x
        if {$last ne {}} {
            lassign $last tp xp
            if {$xp < 0 && $x >= 0} { lappend out [expr {$tp - $xp * ($t - $tp) / ($x - $xp)}] }
        }
        set last [list $t $x]
    }
    close $f
    return $out
}

# the end of a run: `tail` period past its n-th rising edge (0.15 for the four edges of a
# short run, 0.3 for the longer), with the edges of a run made already (src, from its start;
# period psrc) scaled to the period p
proc run_end {p src psrc {n 4}} {
    set e {}
    foreach x [lrange $src 0 [expr {$n - 1}]] { lappend e [expr {$x * $p / $psrc}] }
    while {[llength $e] < $n} { lappend e [expr {[lindex $e end] + $p}] }
    set tail [expr {$n > 4 ? 0.3 : 0.15}]
    return [expr {[lindex $e [expr {$n - 1}]] + $tail * $p}]
}

# the period a run measures (its third, from the start: measure/tuning.py)
proc measured_period {e} { return [expr {[lindex $e 3] - [lindex $e 2]}] }

# one transient of a band at vctrl vc from its operating point; writes w_<name>.txt (from the
# start) and returns its rising edges. pred: {period src_edges src_period} to place the end,
# or {} for four slow-end periods (the first run at each level); count: the rising edges it needs.
proc band_run {code vc op name pred {trim 4} {count 4}} {
    global dir nodes fhi flo slope hmax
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
    if {$pred eq {}} {
        set p [expr {1e-9 / ($flo * $r)}]
        set t1 [expr {4 * $p}]
    } else {
        set p [lindex $pred 0]
        set t1 [run_end {*}$pred $count]
    }
    set h [expr {min($hmax, 1e3 / (50.0 * $fhi * $r))}]
    set w [file join $dir w_$name.txt]
    set deck [file join $dir tran_$name.sp]
    set log [file join $dir tran_$name.log]
    # a run that ends short of its edges is made once more, a period and a half longer
    foreach extend {0 1.5} {
        set t1s [format %.4gn [expr {($t1 + $extend * $p) * 1e9}]]
        while 1 {
            set L [chain $code $vc 0 1 $trim]
            # only the vectors written are kept (ngspice keeps every node's otherwise)
            lappend L $ic ".save v(p0) v(n0) v(vreg)" ".tran [format %.3gp $h] $t1s 0 [format %.3gp $h] uic"
            lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run" "rusage time"
            lappend L "wrdata $w v(p0)-v(n0) v(vreg)" ".endc" ".end"
            fcpll::write $deck [join $L \n]
            if {[fcpll::ngspice_ok $deck $log]} { break }
            if {$h <= 1.5} { fcpll::check_log $deck $log }
            puts stderr "tuning: $name stopped at a [format %.3g $h] ps step; again at half the step"
            set h [expr {max(1.5, $h / 2.0)}]
        }
        set e [edges $w]
        if {[llength $e] >= $count} { break }
        if {!$extend} { puts stderr "tuning: $name ended short of $count rising edges; again 1.5 periods longer" }
    }
    return $e
}

set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set tool [file join $root measure tuning.py]

# every band at the window's ends; each run's window from the band before at the same level,
# its period scaled by the plan's step
bank_ends_op
foreach code $codes {
    set op($code) [band_point $code]
    foreach vc {0.20 0.50} {
        set pred {}
        if {[info exists seen($vc)]} {
            lassign $seen($vc) k e
            set pk [measured_period $e]
            set pred [list [expr {$pk * (1.0 + $slope * $code) / (1.0 + $slope * $k)}] $e $pk]
        }
        set run($code,$vc) [band_run $code $vc $op($code) ${vc}_$code $pred]
        # a run short of four edges (no oscillation) places nothing; measure/tuning.py fails it
        if {[llength $run($code,$vc)] >= 4} { set seen($vc) [list $code $run($code,$vc)] }
    }
}

# the bands that hold some of 3.0-4.5 GHz, inside the window: the frequency between the band's
# ends, the edges from the nearer end (the run's place: {period edges their period})
proc window_pred {code vc} {
    global run
    set plo [measured_period $run($code,0.20)]
    set phi [measured_period $run($code,0.50)]
    set x [expr {($vc - 0.20) / 0.30}]
    set p [expr {1.0 / ((1.0 - $x) / $plo + $x / $phi)}]
    if {$x < 0.5} { set e $run($code,0.20) } else { set e $run($code,0.50) }
    return [list $p $e [measured_period $e]]
}
# 0.35 V first: it names the band holding 4 GHz, whose 0.25 and 0.45 V points come from its
# settled runs below
set window [exec $py $tool $dir --bands 2>@ stderr]
foreach code $window {
    set run($code,0.35) [band_run $code 0.35 $op($code) 0.35_$code [window_pred $code 0.35]]
}
set lock [exec $py $tool $dir --lock 2>@ stderr]
foreach code $window {
    if {$code == $lock} { continue }
    foreach vc {0.25 0.45} {
        set run($code,$vc) [band_run $code $vc $op($code) ${vc}_$code [window_pred $code $vc]]
    }
}

# the band holding 4 GHz at 0.35 V, one trim code up (vreg about 13 mV higher)
set e $run($lock,0.35)
set pred [expr {[llength $e] >= 4 ? [list [measured_period $e] $e [measured_period $e]] : {}}]
band_run $lock 0.35 [band_op $lock trim_$lock 5] trim_$lock $pred 5

# one settled run of a band at vc: 17 rising edges (four start periods, four of drift check,
# eight measured), placed from the band's own run at that level, or where it has none from its
# ends (window_pred); a run that fails its drift check is made once more eight periods longer
# (the window then moves with the run's end)
proc settled_run {code vc} {
    global run op py tool dir
    if {[info exists run($code,$vc)]} {
        set e $run($code,$vc)
        set pred [list [measured_period $e] $e [measured_period $e]]
    } else {
        set pred [window_pred $code $vc]
    }
    set name settled_${vc}_$code
    foreach n {17 25} {
        band_run $code $vc $op($code) $name $pred 4 $n
        if {![catch {exec $py $tool --settled [file join $dir w_$name.txt]} msg]} { return }
        puts stderr $msg
    }
    puts stderr "tuning: band $code at $vc V is still drifting 24 periods after its start"
    exit 3
}

# the settled check at the band holding 4 GHz; every band of the window settled where the
# third periods read the chord gains more than 2 % off
foreach vc {0.25 0.35 0.45} { settled_run $lock $vc }
set err [exec $py $tool $dir --reading-error 2>@ stderr]
if {$err > 2.0} {
    puts stderr "tuning: third periods read the chord gains [format %.2f $err] % off; every band of the window settled"
    foreach code $window {
        if {$code == $lock} { continue }
        foreach vc {0.25 0.35 0.45} { settled_run $code $vc }
    }
}

puts [exec $py $tool $dir 2>@ stderr]
puts [format "cpu_core_min = %.2f" [expr {([child_cpu] - $cpu0) / 60.0}]]
