#!/usr/bin/env tclsh
# Start-up bench
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib topdeck.tcl]

set dir [fcpll::workdir startup]
set vdd [fcpll::param vdd]
set fref 250e6
set tref [expr {1.0 / $fref}]

# Read the sequencer's waits, its reset band and when preset is asserted
proc seq_read {} {
    set text [fcpll::slurp [file join $fcpll::root rtl seq.sv]]
    set out [dict create]
    foreach key {BIAS_CYCLES RING_CYCLES} {
        if {![regexp "parameter\\s+int\\s+$key\\s*=\\s*(\\d+)" $text -> v]} {
            puts stderr "startup bench: no $key in rtl/seq.sv"; exit 3
        }
        dict set out $key $v
    }
    if {![regexp {state\s*==\s*RING\s*&&\s*timer\s*<\s*12'd(\d+)} $text -> v]} {
        puts stderr "startup bench: no divider reset count in rtl/seq.sv"; exit 3
    }
    dict set out RSTB_CYCLES $v
    if {![regexp {band_locked\s*<=\s*5'd(\d+)} $text -> v]} {
        puts stderr "startup bench: no reset band in rtl/seq.sv"; exit 3
    }
    dict set out BAND $v
    if {![regexp {assign\s+preset\s*=([^;]*);} $text -> expr]} {
        puts stderr "startup bench: no preset in rtl/seq.sv"; exit 3
    }
    dict set out PRESET_IN_BIAS [regexp {\mBIAS\M} $expr]
    return $out
}

set seq [seq_read]
set t_reg 5e-9
set t_ring [expr {$t_reg + [dict get $seq BIAS_CYCLES] * $tref}]
set t_rstb [expr {$t_ring + [dict get $seq RSTB_CYCLES] * $tref}]
set t_loop [expr {$t_ring + [dict get $seq RING_CYCLES] * $tref}]
set t_preset [expr {[dict get $seq PRESET_IN_BIAS] ? $t_reg : $t_ring}]
set band [dict get $seq BAND]
set window [expr {[info exists ::env(FCPLL_STARTUP_WINDOW)] ? $::env(FCPLL_STARTUP_WINDOW) : 12e-9}]
set tstop [expr {$t_ring + $window}]
set tmax_b [expr {[info exists ::env(FCPLL_STARTUP_TMAX)] ? $::env(FCPLL_STARTUP_TMAX) : 1.5e-12}]

# Write one deck: the run from t0 to t1 of the start, every source's time shifted by t0.
# Run A (t0 = 0) starts from 0 V and ramps VDD in 1 ns: the disabled IP has no operating point
# (every node on vreg sits at 0 V, and the MOS capacitors' inner nodes then have no
# conductance), so the blocks on VDD settle in their disabled state before en_reg. Its charge
# tolerance is a hundredth of a logic node's charge, so that the step does not grow across an
# inverter's switching (doc/failures/bias-startup.md). It integrates by gear: as vreg rises
# through 0.37 V at ss_hot the output buffers' level shifters flip, and trap, which carries
# each capacitor's current into the next step, then fails at every step size. Its largest
# step is 10 ns, or 2 ns where that stops (below): the ring is off and the reference not yet
# running, so the run is the bias block's and regulator's settling over microseconds, and at
# tt (10 ns) and ss_hot (2 ns) it read every figure as the 1 ns step did
# (doc/failures/startup-cost.md). Its output is
# interpolated on a coarse grid. Run B starts from run A's last node voltages, held while the
# operating point of the devices' inner nodes is found, and steps at most 1.5 ps through
# en_ring, as the whole-IP benches do: at 3 ps it stopped at node vdd 0.15 ns after en_ring.
proc deck {name t0 t1 ic} {
    global dir band t_reg t_ring t_rstb t_loop t_preset tref tmax_a tmax_b
    set L [list "* fcpll start-up bench, run $name: en_reg, en_ring with preset, band $band, N = 16"]
    lappend L {*}[fcpll::header $dir]
    lappend L ".include [file join $fcpll::root blocks fcpll.sp]"
    if {$t0 == 0} {
        lappend L ".options method=gear reltol=1e-4 rshunt=1e10 chgtol=1e-17 interp"
        # held at 0 V for 10 ps, so the first time point is the all-zero state: a ramp from t = 0
        # failed its first point ("timestep too small", vdd) at slow devices, 0 C, with the
        # ladder's 64-fin level-2 switch
        lappend L "Vdd vdds 0 PWL(0 0 10p 0 1n {vdd})"
    } else {
        lappend L ".options method=trap reltol=1e-4 rshunt=1e10"
        lappend L "Vdd vdds 0 {vdd}"
    }
    lappend L "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}"
    lappend L "xtop ref en_reg en_ring en_loop preset rstb m1 m0 b4 b3 b2 b1 b0 trim2 trim1 trim0 ck0 ck90 ck180 ck270 fb inwin vc_lo vc_hi vctrl vreg vdd 0 fcpll"

    # Run the reference from 1 ns before en_ring (the detector is disabled and its input is a
    # gate until en_loop, so its edges during the regulator's start would only pace the step)
    set t_ref1 [expr {$t_ring - 1e-9 - $t0}]
    if {$t_ref1 < $t1 - $t0} {
        lappend L "Vref refs 0 PULSE(0 {vdd} [expr {$t_ref1 - 10e-12}] 20p 20p [expr {$tref / 2 - 20e-12}] $tref)"
    } else {
        lappend L "Vref refs 0 0"
    }
    lappend L "Rref refs ref 50"

    # Drive the enables as the controller does, through 50 ohm with 20 ps edges
    foreach {pin t} [list en_reg $t_reg en_ring $t_ring en_loop $t_loop preset $t_preset rstb $t_rstb] {
        if {$t <= $t0} {
            lappend L {*}[fcpll::step_control $pin {} 0 {{vdd}} {{vdd}}]
        } else {
            lappend L {*}[fcpll::step_control $pin [expr {$t - $t0}] 0 {{vdd}} 0]
        }
    }
    set trim 4
    set m 2
    set ctl [dict create trim2 [expr {($trim >> 2) & 1}] trim1 [expr {($trim >> 1) & 1}] trim0 [expr {$trim & 1}] \
        m1 [expr {($m >> 1) & 1}] m0 [expr {$m & 1}]]
    foreach b {4 3 2 1 0} { dict set ctl b$b [expr {($band >> $b) & 1}] }
    dict for {pin bit} $ctl {
        lappend L "V$pin ${pin}_s 0 [expr {$bit ? {{vdd}} : 0}]" "R$pin ${pin}_s $pin 50"
    }

    # Load each output with the clock driver's input
    foreach ck {ck0 ck90 ck180 ck270} {
        lappend L "Nld_n_$ck ld_$ck $ck 0 0 nmos_rvt nfin=16 l=20n" "Nld_p_$ck ld_$ck $ck vdd vdd pmos_rvt nfin=16 l=20n"
        lappend L "Cw_ld_$ck ld_$ck 0 {cwire*cfac}"
    }

    set nodes {v(vreg) v(vctrl) v(xtop.vref) v(xtop.vpre)}
    foreach n {p0 p1 p2 p3 n0 n1 n2 n3} { lappend nodes "v(xtop.$n)" }
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    if {$t0 == 0} {
        lappend L "tran [expr {$t1 / 250.0}] $t1 0 $tmax_a uic" "rusage time"
        lappend L "wrdata [file join $dir ${name}_all.txt] all"
    } else {
        lappend L "tran 1p [expr {$t1 - $t0}] 0 $tmax_b" "rusage time"
    }
    lappend L "wrdata [file join $dir $name.txt] [join $nodes]" ".endc"
    if {[llength $ic]} { lappend L ".ic [join $ic]" }
    lappend L ".end"
    set deck [file join $dir $name.sp]
    fcpll::write $deck [join $L \n]
    return $deck
}

# The last node voltages of a wrdata file of every vector, as .ic entries (the devices' inner
# nodes, branch currents and the sources' own nodes left out)
proc last_nodes {path} {
    set f [open $path]
    set names [gets $f]
    set last {}
    while {[gets $f line] >= 0} { if {[string trim $line] ne ""} { set last $line } }
    close $f
    if {[llength $last] != [llength $names]} { puts stderr "startup bench: $path garbled"; exit 3 }
    set out {}
    foreach n $names v $last {
        if {$n eq "time"} { set tlast $v; continue }
        if {[regexp {#|^n\.|branch|_s$|^vdds$} $n]} { continue }
        regexp {^v\((.*)\)$} $n -> n
        lappend out "v($n)=$v"
    }
    return [list $tlast $out]
}

# Run B starts 1.1 ns before en_ring, 0.1 ns before the reference's first edge: from run A's
# nodes every node saved stayed within 20 uV over the 2 ns that run B used to run before
# en_ring (tt, ss_hot, ff_cold), so those steps at 1.5 ps only held the state
set t_a [expr {$t_ring - 1.1e-9}]
set cpu 0.0
puts stderr "startup bench: en_reg at [format %.1f [expr {$t_reg * 1e9}]] ns, en_ring at [format %.1f [expr {$t_ring * 1e9}]] ns, run A to [format %.1f [expr {$t_a * 1e9}]] ns, run B to [format %.1f [expr {$tstop * 1e9}]] ns"
# Run A at the first of its largest steps that runs through: at ss_hot 10 ns stops at node vdd
# when the output buffers' level shifters flip (1.98 us after the start), and 2 ns runs. A run
# that stops keeps its log as run_a.<step>.log and its CPU is counted; the log's text is not
# echoed, since a simulator's error text in the output voids the run.
foreach tmax_a {10n 2n 1n} {
    set deck [deck run_a 0 $t_a {}]
    set cpu [expr {$cpu + [fcpll::timed_spice $deck [file join $dir run_a.log]]}]
    if {[fcpll::log_problems [file join $dir run_a.log]] eq "" || $tmax_a eq "1n"} { break }
    file rename -force [file join $dir run_a.log] [file join $dir run_a.$tmax_a.log]
    puts stderr "startup bench: run A stopped at its $tmax_a step (run_a.$tmax_a.log): run again at a smaller one"
}
fcpll::check_log $deck [file join $dir run_a.log]
lassign [last_nodes [file join $dir run_a_all.txt]] t_last ic
if {abs($t_last - $t_a) > 1e-9} { puts stderr "startup bench: run A ends at $t_last, not $t_a"; exit 3 }
puts stderr "startup bench: run A done, [llength $ic] node voltages carried into run B"
set deck [deck run_b $t_a $tstop $ic]
set cpu [expr {$cpu + [fcpll::timed_spice $deck [file join $dir run_b.log]]}]
fcpll::check_log $deck [file join $dir run_b.log]

set py [file join $fcpll::root measure startup.py]
set rc [catch {exec env PYTHONPATH=$fcpll::root python3 $py [file join $dir run_a.txt] [file join $dir run_b.txt] $t_a $t_reg $t_ring 2>@ stderr} out]
puts $out
puts "bias_cycles = [dict get $seq BIAS_CYCLES]"
puts "en_loop_after_run_ns = [format %.1f [expr {($t_loop - $tstop) * 1e9}]]"
puts "run_a_largest_step_ns = [string trimright $tmax_a n]"
puts "cpu_s = [format %.1f $cpu]"
if {$rc} { exit 4 }
