#!/usr/bin/env tclsh
# Model bench
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib loopdeck.tcl]
source [file join [file dirname [info script]] lib topdeck.tcl]
source [file join [file dirname [info script]] lib model.tcl]

set isf_lib [file join [file dirname [info script]] lib isf.tcl]
if {![file exists $isf_lib]} {
    puts stderr "model bench: benches/lib/isf.tcl is missing, so the ring's impulse sensitivity cannot run"
    exit 3
}
source $isf_lib
source [file join [file dirname [info script]] lib headnoise.tcl]
set loop_only [expr {$argv eq "-loop"}]
if {!$loop_only && [llength $argv]} { puts stderr "model bench: unknown options $argv"; exit 2 }

set dir [fcpll::workdir model]
# CPU files of an earlier run in the same folders would be counted: gone first
foreach d [list $dir [file join $dir isf]] {
    foreach f [glob -nocomplain -directory $d *.cpu] { file delete $f }
}
set root $fcpll::root
set vdd [fcpll::param vdd]
set fref 250e6
set tper 4e-9
set vpre 0.35
# the window: vlo, vpre, vhi (the ladder's taps)
set levels {0.25 0.35 0.45}
set pump_levels $levels
set kpre [lsearch $levels $vpre]
# dwell of each step of a band's run: three periods at 0.9 N fref (the band's frequency at
# vlo, with a band's step of margin) after 0.45 ns in the first step (the ring's start), 0.25 ns
# in the others
set first 0.45e-9
set kvreg_dwell 1.3e-9
# the pump's reference cycles: fb offsets (fb late > 0), one zero cycle and +-50 ps. A first
# zero cycle run only to settle the pump read the same charge as the second within 4e-18 C at
# tt and 8e-18 C at ss_hot (0.1-0.2 % of a +-50 ps cycle's): taken as the reference, it moved
# the up and down currents by 0.1-0.2 % and their mean by under 0.01 %, so it is not run
# (doc/failures/model-cost.md)
set offs {0 50e-12 -50e-12}
set t_all [clock milliseconds]
cd $root

proc figure {name value} { puts [format "%s = %.6g" $name $value] }

# Run a python module; return its name = value lines as a dict.
proc measure {args} {
    if {[catch {exec python3 -m {*}$args 2>@1} out]} { puts stderr "measure failed: $out"; exit 4 }
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

# windows of a staircase: settle 0.25 ns after each step (`first` in the first), stop 20 ps
# before the next
proc windows {count dwell {first 0.25e-9}} {
    set w {}
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {$k ? $k * $dwell + 0.25e-9 : $first}]
        lappend w "$a:[expr {($k + 1) * $dwell - 0.02e-9}]"
    }
    return [join $w ,]
}

# ---- bands at vpre: a scan, then the band nearest each N fref ---------------------------
# The ring, its bank and loads on vreg from the regulator's operating point, one copy a scanned
# band in one deck (fcpll::isf_freqs), from the impulse-sensitivity run's folder. Three codes:
# the bank adds equal units, so the period is close to linear in the code (tt: 14.3 to 15.3 ps
# a code over codes 2..31), every N's band lies in 0..16, and two codes alone picked bands a
# code off at tt
set isfdir [file join $dir isf]
file mkdir $isfdir
set scan {16 6 0}
set ops [dict create 16 [fcpll::isf_op $isfdir 16 $vpre]]
foreach b $scan { if {$b != 16} { dict set ops $b [fcpll::isf_op_or $isfdir $b $vpre [dict get $ops 16]] } }
# 2.5 ps largest step, as the gain runs (the pick moves by a code only at 3 % of a band's
# frequency); where the run stops, again at 1.5 ps
if {[catch {fcpll::isf_freqs $isfdir $scan $vpre [dict get $ops 16 vreg] $ops scan 2.5p} fs]} {
    puts "scan: the first try gave no frequencies (freq_scan_first.log); the run is made again at 1.5 ps"
    fcpll::keep_run [file join $isfdir freq_scan.log] [file join $isfdir freq_scan_first.log]
    set fs [fcpll::isf_freqs $isfdir $scan $vpre [dict get $ops 16 vreg] $ops scan]
}
set fscan [lmap b $scan { dict get $fs $b }]
set pick [measure measure.modelbench bands --codes [join $scan ,] --f [join $fscan ,] \
    --targets [join [lmap n {12 14 16 18} { expr {$n * $fref} }] ,]]
set ns {12 14 16 18}
foreach n $ns k {0 1 2 3} { set band($n) [dict get $pick band_$k]; figure band_n$n $band($n) }

# ---- Kvco: each band at vpre, vlo, vhi, one run a band ----------------------------------
# The ring on its regulator with its bank and loads (fcpll::kvco_deck); the band is not
# switched inside a run (a freshly switched bank reads off for nanoseconds). The run starts at
# vpre, where its operating point is taken, and its first window skips the ring's start. The
# frequency is read on the ring's own nodes, p0 - n0.
set steps [concat $vpre [lsearch -all -inline -not $levels $vpre]]
set fk {}; set vregk {}
foreach n $ns {
    set b $band($n)
    if {![dict exists $ops $b]} { dict set ops $b [fcpll::isf_op_or $isfdir $b $vpre [dict get $ops 16]] }
    set dwell [format %.3g [expr {$first + 0.02e-9 + 3 / (0.9 * $n * $fref)}]]
    # 2.5 ps largest step: against 1.5 ps the frequencies read 0.011 % low and the gain 0.03 %
    # low (tt, band 9) at 65 % of the CPU time; 3 ps stopped there at the first vctrl step
    # ("timestep too small" at vdd, whose 0.1 ohm and 10 pF make a 1 ps node). Where a run
    # stops, it is made again at 1.5 ps.
    fcpll::model_run_or $dir osc_n$n [fcpll::kvco_deck $dir osc_n$n $b [dict get $ops $b] $steps $dwell 2.5p] \
        [fcpll::kvco_deck $dir osc_n$n $b [dict get $ops $b] $steps $dwell 1.5p]
    set m [measure measure.osc [file join $dir osc_n$n.txt] --node v(p0)-v(n0) --level 0 \
        --windows [windows [llength $steps] $dwell $first] --mean v(vreg)]
    foreach v $levels {
        set k [lsearch $steps $v]
        lappend fk [dict get $m f_$k]; lappend vregk [dict get $m v_vreg_$k]
    }
    figure f_vpre_ghz_n$n [expr {[dict get $m f_0] / 1e9}]
}
set vreg16 [lindex $vregk [expr {2 * [llength $levels] + $kpre}]]

# ---- ring control capacitance, supply gain ----------------------------------------------
fcpll::model_run_shunts $dir cring [fcpll::cring_deck $dir $levels $vreg16 $band(16)] {1e12 1e10 1e9}
if {$loop_only} {
    fcpll::pump_run $dir $pump_levels $offs $tper 1e-9 $vreg16
    set lpf [measure measure.modelbench lpf [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : [file join $root blocks lpf.sp]}]]
    set args [list measure.modelbench collect $dir --loop-only --levels [join $levels ,] --pump-levels [join $pump_levels ,] \
        --vdd $vdd --fref $fref --tper $tper --t0 1e-9 --offs [join $offs ,] --r1 [dict get $lpf r1_ohm] \
        --c1 [dict get $lpf c1_f] --c2 [dict get $lpf c2_f] --rfac [fcpll::param rfac] --cfac [fcpll::param cfac]]
    foreach n $ns { lappend args --band $n:$band($n) }
    lappend args --f [join $fk ,] --vreg [join $vregk ,] --scan-codes [join $scan ,] --scan-f [join $fscan ,]
    foreach {k v} [measure {*}$args] { figure $k $v }
    set rc [catch {exec python3 -m model.bench $dir --loop 2>@ stderr} out]
    puts $out
    figure model_loop_cpu_min [expr {([fcpll::cpu_seconds [list $dir $isfdir]] + $fcpll::model_untimed) / 60.0}]
    exit [expr {$rc ? 1 : 0}]
}
lassign [fcpll::kvreg_decks $dir $band(16) $vpre $vreg16 $kvreg_dwell] op tran
fcpll::model_run $dir kvreg_op $op
set ic ".ic"
foreach e [fcpll::op_nodes [file join $dir kvreg_op.log]] {
    lassign [split $e =] node value
    if {[regexp {^xob_|^o_|^d_|^vdds$|^(p|n)[0-3]$} $node]} { continue }
    append ic " v($node)=$value"
}
foreach {n level} {p0 0 p2 0 n1 0 n3 0 p1 1 p3 1 n0 1 n2 1} { append ic " v($n)=[expr {$level ? $vreg16 : 0}]" }
# 2.5 ps largest step as the gain runs, 1.5 ps where that run stops
set tail [list ".control" "set wr_singlescale" \
    "set wr_vecnames" "run" "rusage time" "wrdata [file join $dir kvreg.txt] v(p0)-v(n0) v(vreg)" ".endc" ".end"]
fcpll::model_run_or $dir kvreg [join [list {*}$tran $ic ".tran 1.5p [expr {2 * $kvreg_dwell}] 0 2.5p uic" {*}$tail] \n] \
    [join [list {*}$tran $ic ".tran 1.5p [expr {2 * $kvreg_dwell}] 0 1.5p uic" {*}$tail] \n]

# ---- detector and pump: Icp(vctrl), delay, on time --------------------------------------
fcpll::pump_run $dir $pump_levels $offs $tper 1e-9 $vreg16

# ---- .noise: pump, R1, regulator, detector ----------------------------------------------
fcpll::model_run_shunts $dir noise_pump [fcpll::noise_pump_deck $dir $vpre] {1e12 1e10 1e9}
set cr [measure measure.modelbench cring [file join $dir cring.txt] --levels [join $levels ,]]
fcpll::model_run $dir noise_r1 [fcpll::noise_r1_deck $dir [dict get $cr c_ring_f_$kpre]]
# the ring with steered heads left Newton a singular matrix in its heads' internal nodes at
# 1e-12 S (tt, 6495f59; 41 s of CPU before it gave up), so 1e-10 S first (far below the
# regulator's own conductances), then 1e-9 S and 1e-12 S
fcpll::model_run_shunts $dir noise_reg [fcpll::noise_reg_deck $dir $vpre $band(16)] {1e10 1e9 1e12}
fcpll::model_run $dir noise_pfd [fcpll::noise_pfd_deck $dir]

# ---- the heads' noise as FM: df/dI of the running ring, then the heads at its rail --------
# N = 16's band, vreg from the regulator's operating point and vctrl at vpre, as the
# impulse-sensitivity run has them
if {[catch {
    set dfdi [fcpll::dfdi_run $dir $band(16) [dict get $ops $band(16)] [dict get $ops 16 vreg] $vpre]
    set heads [fcpll::headnoise_run $dir [dict get $ops 16 vreg] $vpre [dict get $dfdi vtop_v]]
} err]} { puts stderr "model bench: $err"; exit 3 }
fcpll::write [file join $dir bias_fm.txt] [join [list "df_di_hz_per_a = [dict get $dfdi df_di_hz_per_a]" \
    "df_di_f_hz = [dict get $dfdi f_0]" "vtop_v = [dict get $dfdi vtop_v]" \
    "control_gm_a_per_v = [tcl::mathfunc::max {*}[dict values [dict filter $heads key head_*_gm_a_per_v]]]"] \n]
foreach k {f_0 f_plus f_minus f_plus_first f_plus_last vtop_v} { figure dfdi_$k [dict get $dfdi $k] }
foreach line [split [dict get $heads text] \n] { if {[string match #* $line]} { puts $line } }
dict for {k v} $heads { if {$k ne "text"} { figure $k $v } }
set blocks_cost $fcpll::model_cost

# ---- the ring's impulse sensitivity -----------------------------------------------------
set t0 [clock milliseconds]
# N = 16's band, found above: no band search of its own
# 100 steps a cycle and kicks 5 cycles apart (the hand-run bench's 200 and 6 cost 2
# core-minutes a transient)
# At ff_cold the reference run stopped at 0.31 ns at 100 steps a cycle (ngspice's time step
# collapsed at vdd; at 2 ps a step it stopped at 1.6 ns, at 1.6 ps it ran whole): where a run
# stops, the whole impulse-sensitivity run is made again at 160 steps a cycle, the stopped
# run's logs kept as *_first.log (their cost counted)
# The operating points found above are passed on (-ops), so that they are not found again.
# The band's frequency is measured again on the kicked runs' own deck: it places the 20 kicks
# at evenly spaced phases, and the gain run's frequency (0.09 % off it at tt) let the phases
# walk by up to 0.09 cycle, which moved gamma_rms by -12 % and gamma_dc by -30 %
# (doc/failures/model-cost.md)
if {[catch {fcpll::isf_run $isfdir -band $band(16) -steps 100 -spacing 5 -ops $ops} isf]} {
    if {![regexp {ngspice failed on (\S+)} $isf -> deck]} { puts stderr "model bench: $isf"; exit 3 }
    puts "isf: [file tail $deck] stopped short at 100 steps a cycle; the run is made again at 160"
    foreach log [glob -nocomplain -directory $isfdir isf_*.log] {
        if {![string match *_first.log $log]} { fcpll::keep_run $log [regsub {\.log$} $log _first.log] }
    }
    set isf [fcpll::isf_run $isfdir -band $band(16) -steps 160 -spacing 5 -ops $ops]
}
figure isf_steps_a_cycle [dict get $isf steps]
set isf_wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set f [open [file join $dir isf.txt] w]
foreach key {gamma_rms gamma_dc gamma_dc_ratio isf_charge_agreement_pct q_max_c f0_hz power_w in2_per_hz \
        flicker_corner_hz l_1mhz_dbc_hz vco_fom_estimate_db p0_rise_ps p0_fall_ps} {
    if {![dict exists $isf $key]} { puts stderr "model bench: the ISF run gave no $key"; exit 3 }
    puts $f "$key = [dict get $isf $key]"
}
close $f

# ---- the model ----------------------------------------------------------------------------
set lpf [measure measure.modelbench lpf [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : [file join $root blocks lpf.sp]}]]
set args [list measure.modelbench collect $dir --levels [join $levels ,] --pump-levels [join $pump_levels ,] --vdd $vdd --fref $fref \
    --tper $tper --t0 1e-9 --offs [join $offs ,] --r1 [dict get $lpf r1_ohm] --c1 [dict get $lpf c1_f] \
    --c2 [dict get $lpf c2_f] --rfac [fcpll::param rfac] --cfac [fcpll::param cfac]]
foreach n $ns { lappend args --band $n:$band($n) }
lappend args --f [join $fk ,] --vreg [join $vregk ,] --scan-codes [join $scan ,] --scan-f [join $fscan ,]
measure {*}$args
puts [exec python3 -m model.bench $dir 2>@ stderr]
figure model_blocks_wall_s $blocks_cost
figure model_isf_wall_s $isf_wall
figure model_wall_s [expr {([clock milliseconds] - $t_all) / 1000.0}]
# cost: ngspice's CPU time (user and system) summed over every run, each single-threaded,
# and the detector's short run at its wall time; model_analysis_min sums ngspice's own
# "Total analysis time" over the logs instead, which is wall time and grows with the load
set cpu [expr {[fcpll::cpu_seconds [list $dir $isfdir]] + $fcpll::model_untimed}]
figure model_cpu_min [expr {$cpu / 60.0}]
set ana 0.0
foreach log [concat [glob -nocomplain -directory $dir *.log] [glob -nocomplain -directory $isfdir *.log]] {
    foreach {-> s} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} [fcpll::slurp $log]] {
        set ana [expr {$ana + $s}]
    }
}
figure model_analysis_min [expr {$ana / 60.0}]
