#!/usr/bin/env tclsh
# Ripple bench
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib loopdeck.tcl]
source [file join [file dirname [info script]] lib topdeck.tcl]
source [file join [file dirname [info script]] lib mismatch.tcl]
source [file join [file dirname [info script]] lib isf.tcl]
source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib supplydeck.tcl]
source [file join [file dirname [info script]] lib rippledeck.tcl]

set dir [fcpll::workdir ripple]
set corner [fcpll::corner_name]
set vdd [fcpll::param vdd]
set root $fcpll::root
set py [file join $root measure ripple.py]
set target 4.0e9
set n 16
set vpre 0.35
set levels {0.20 0.275 0.35 0.425 0.50}
set seeds {11 12 13 14 15 16 17 18 19 20}
set amp 0.02
set f_hi 50e6
set f_lo 2e6
set settle 4e-9

proc fail {code msg} { puts stderr "ripple: $msg"; exit $code }

# CPU of every process this bench ran and waited for (ngspice and Python), from /proc
proc child_cpu_s {} {
    set stat [fcpll::slurp /proc/[pid]/stat]
    set rest [string range $stat [expr {[string last ")" $stat] + 2}] end]
    return [expr {([lindex $rest 13] + [lindex $rest 14]) / 100.0}]
}

proc measure {args} {
    global root py
    if {[catch {exec env PYTHONPATH=$root python3 $py {*}$args 2>@ stderr} out]} { fail 4 "measure/ripple.py $args: $out" }
    return $out
}

foreach old {ripple.csv params.json ripple.json} { file delete [file join $dir $old] }
lassign [fcpll::trim_for $dir] trim vref

# ---- band nearest 4.0 GHz at vpre, as the supply bench finds it ---------------------------
set ringdir [file join $dir ring]
file mkdir $ringdir
set ops [dict create 16 [fcpll::isf_op $ringdir 16 $vpre]]
if {[catch {fcpll::supply_band $ringdir $vpre [dict get $ops 16 vreg] $target ops} found]} { fail 3 "band scan: $found" }
lassign $found band fband

# ---- regulator's worst seed: the most ripple on vreg at 50 MHz (AC) ----------------------
set ldo_src [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : [file join $root blocks ldo.sp]}]
set seeddir [file join $dir seeds]
file mkdir $seeddir
if {[catch {fcpll::supply_ldo_ac $seeddir ac_s0 ldo "" $band $vpre $trim} r0]} { fail 3 "regulator, nominal: $r0" }
lassign $r0 vreg_op gworst
set worst 0
set ldo ldo
set include ""
foreach s $seeds {
    set mm [file join $seeddir ldo_s$s.sp]
    set names [fcpll::mismatch_write [list $ldo_src] $s $mm {xldo ldo}]
    if {[catch {fcpll::supply_ldo_ac $seeddir ac_s$s [dict get $names xldo] $mm $band $vpre $trim} r]} {
        fail 3 "regulator, seed $s: $r"
    }
    lassign $r v g
    if {$g > $gworst} { set worst $s; set gworst $g; set vreg_op $v; set ldo [dict get $names xldo]; set include $mm }
}
puts stderr "ripple: regulator's worst seed at 50 MHz: $worst ([format %.2f [expr {-20 * log10($gworst)}]] dB)"

# ---- lock point: 4.0 GHz on the worst seed's vreg ----------------------------------------
# Ring copies at five vctrl levels; where the band does not reach 4.0 GHz, the next band
# toward it, as the controller's re-centring would.
set walked 0
while 1 {
    set curve [fcpll::supply_freqs $ringdir [lmap v $levels { list $band $v }] $vreg_op $ops curve$walked]
    puts stderr "ripple: band $band on vreg [format %.4f $vreg_op] V: [join [lmap v $levels f $curve {format {%.3f V %.4f GHz} $v [expr {$f / 1e9}]}] {, }]"
    if {![catch {exec env PYTHONPATH=$root python3 $py lock $target [join $levels ,] [join $curve ,]} out]} { break }
    if {![regexp {side = (-?1)} $out -> side]} { fail 4 "lock point: $out" }
    set next [expr {$band + $side}]
    if {$next < 0 || $next > 31 || [incr walked] > 8} { fail 5 "band $band does not reach 4.0 GHz and the walk toward it ends there" }
    set band $next
    if {![dict exists $ops $band]} { dict set ops $band [fcpll::isf_op $ringdir $band $vpre] }
}
regexp {vctrl_lock_v = (\S+)} $out -> vlock
regexp {kvco_hz_per_v = (\S+)} $out -> kvco

# ---- regulator's transfer at the lock point: VDD to vreg, 0.1-100 MHz (AC) ---------------
set lockdir [file join $dir lock]
file mkdir $lockdir
set acfile [file join $lockdir vreg_ac.txt]
if {[catch {fcpll::supply_ldo_ac $lockdir ac_lock $ldo $include $band $vlock $trim $acfile} r]} { fail 3 "regulator at the lock point: $r" }
lassign $r vreg_lock glock

# ---- supply sensitivities of ring, buffers and dividers at the lock point -----------------
set first 1.6e-9
set dwell 2e-9
set vdwell 4e-9
set ddwell 4.5e-9
set dvdd 0.02
set dvreg 0.01
set op [fcpll::isf_op $lockdir $band $vlock]
lassign [fcpll::ripple_sens $lockdir sens $band $vreg_lock $vlock $op $dvdd $dvreg $first $dwell $vdwell] segs lengths
set dsegs [fcpll::ripple_divn $lockdir divn $target $vreg_lock $dvdd $dvreg $first $ddwell]

# ---- the regulator at 2 MHz on the ring's running load (current and slope from above) -----
set checkdir [file join $dir check]
file mkdir $checkdir
set load [measure load [file join $lockdir sens.txt] [join $segs ,] [join $lengths ,]]
foreach k {vreg_v a s} { regexp "ring_load_$k = (\\S+)" $load -> ld($k) }
set tlo [expr {$settle + 1 / $f_lo}]
fcpll::ripple_reg_tran $checkdir ripple_lo $trim $ldo $include $amp $f_lo $tlo $ld(vreg_v) $ld(a) $ld(s)

# ---- loop at the lock point: C(vctrl), the pump's current and delay ----------------------
set cring [fcpll::ring_cvctrl $lockdir $band $vreg_lock $vlock]
set pumpdir [file join $dir pump]
file mkdir $pumpdir
fcpll::pump_run $pumpdir [list $vlock] {0 0 50e-12 -50e-12} 4e-9 1e-9 $vreg_lock

# ---- two runs at 50 MHz, with and without the ripple ---------------------------------------
set t50 [expr {$settle + 1 / $f_hi}]
set saves50 {v(p0) v(ck_p0) v(ck_p2) v(ck_n0) v(ck_n2) v(vreg) v(vdd) v(vctrl)}
fcpll::ripple_tran $checkdir ripple50 $band $vlock $op $trim $ldo $include $amp $f_hi $t50 1 $saves50
fcpll::ripple_tran $checkdir quiet50 $band $vlock $op $trim $ldo $include 0 $f_hi $t50 1 $saves50

# ---- figures -------------------------------------------------------------------------------
set lpf [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : [file join $root blocks lpf.sp]}]
set cfg [file join $dir ripple.json]
fcpll::write $cfg [format {{"corner": "%s", "n": %d, "amp": %g, "vdd": %s, "rfac": %s, "cfac": %s,
 "lpf": "%s", "cring": %.6g, "vctrl": "%s", "kvco": %.6g, "pump": "%s", "ac": "%s",
 "sens": {"path": "%s", "starts": [%s], "dwell": [%s]},
 "divn": {"path": "%s", "starts": [%s], "dwell": %g},
 "check_hi": {"ripple": "%s", "quiet": "%s", "fm": %g, "t0": %g},
 "check_lo": {"ripple": "%s", "fm": %g, "t0": %g},
 "table": "%s", "params": "%s"}} \
    $corner $n $amp $vdd [fcpll::param rfac] [fcpll::param cfac] $lpf $cring $vlock $kvco \
    [file join $pumpdir pump.txt] $acfile [file join $lockdir sens.txt] [join $segs ,] [join $lengths ,] [file join $lockdir divn.txt] [join $dsegs ,] $ddwell \
    [file join $checkdir ripple50.txt] [file join $checkdir quiet50.txt] $f_hi $settle \
    [file join $checkdir ripple_lo.txt] $f_lo $settle [file join $dir ripple.csv] [file join $dir params.json]]
puts "# corner $corner, trim $trim (vref [format %.4f $vref] V), band $band, regulator seed $worst (the most ripple at 50 MHz of seeds 0 and $seeds)"
puts "trim_code = $trim"
puts "band = $band"
puts "regulator_worst_seed = $worst"
puts "regulator_worst_rejection_50mhz_ac_db = [format %.4g [expr {-20 * log10($gworst)}]]"
puts "vreg_lock_v = [format %.5g $vreg_lock]"
puts "ring_load_ma = [format %.4g [expr {$ld(a) * 1e3}]]"
puts "ring_load_ms = [format %.4g [expr {$ld(s) * 1e3}]]"
set rc [catch {exec env PYTHONPATH=$root python3 $py bench $cfg 2>@ stderr} out]
puts $out
puts "ripple_cpu_min = [format %.3f [expr {[child_cpu_s] / 60.0}]]"
if {$rc} { exit 4 }
