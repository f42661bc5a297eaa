#!/usr/bin/env tclsh
# Supply bench
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib loopdeck.tcl]
source [file join [file dirname [info script]] lib topdeck.tcl]
source [file join [file dirname [info script]] lib mismatch.tcl]
source [file join [file dirname [info script]] lib isf.tcl]
source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib supplydeck.tcl]

set dir [fcpll::workdir supply]
set corner [fcpll::corner_name]
set vdd [fcpll::param vdd]
set root $fcpll::root
set py [file join $root measure supply.py]
set target 4.0e9
set n 16
set vpre 0.35
set levels {0.20 0.275 0.35 0.425 0.50}
set seeds {11 12 13 14 15 16 17 18 19 20}
lassign [fcpll::trim_for $dir] trim vref

proc figure {name value} { puts [format "%s = %.6g" $name $value] }

# CPU of every process this bench ran and waited for (ngspice and Python), from /proc
proc child_cpu_s {} {
    set stat [fcpll::slurp /proc/[pid]/stat]
    set rest [string range $stat [expr {[string last ")" $stat] + 2}] end]
    return [expr {([lindex $rest 13] + [lindex $rest 14]) / 100.0}]
}

proc fail {code msg} { puts stderr "supply: $msg"; exit $code }

# ---- band: the band nearest 4.0 GHz at vpre ----------------------------------------------
# A band scan of ring copies (ring, bank, buffers and divider tap) on the vreg of the
# regulator's operating point with the ring as its load, as the controller's band search.
set ringdir [file join $dir ring]
file mkdir $ringdir
set ops [dict create 16 [fcpll::isf_op $ringdir 16 $vpre]]
if {[catch {fcpll::supply_band $ringdir $vpre [dict get $ops 16 vreg] $target ops 1} found]} { fail 3 "band scan: $found" }
lassign $found band fband

# ---- the regulator's worst seed ----------------------------------------------------------
# The regulator bench's named seeds and draws (delvtrand on every ldo device), each seed's
# rejection at 50 MHz by an AC run of bias, ladder and ldo loaded by the ring at the band;
# the seed that passes the most ripple to vreg runs in the whole IP below.
set ldo_src [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : [file join $root blocks ldo.sp]}]
set seeddir [file join $dir seeds]
file mkdir $seeddir
if {[catch {fcpll::supply_ldo_ac $seeddir ac_s0 ldo "" $band $vpre $trim} r0]} { fail 3 "regulator, nominal: $r0" }
lassign $r0 vreg0 gain0
set worst 0
set gworst $gain0
set rej [list "s0 [format %.2f [expr {-20 * log10($gain0)}]]"]
foreach s $seeds {
    set mm [file join $seeddir ldo_s$s.sp]
    set names [fcpll::mismatch_write [list $ldo_src] $s $mm {xldo ldo}]
    if {[catch {fcpll::supply_ldo_ac $seeddir ac_s$s [dict get $names xldo] $mm $band $vpre $trim} r]} {
        fail 3 "regulator, seed $s: $r"
    }
    lassign $r - g
    lappend rej "s$s [format %.2f [expr {-20 * log10($g)}]]"
    if {$g > $gworst} { set worst $s; set gworst $g }
}
puts stderr "supply: regulator rejection at 50 MHz by seed (AC, dB): [join $rej {, }]"

# the top level with the worst seed's regulator
set top [file join $dir fcpll_seed.sp]
set includes {}
set text [fcpll::slurp [file join $root blocks fcpll.sp]]
if {$worst} {
    set mm [file join $dir ldo_worst.sp]
    set names [fcpll::mismatch_write [list $ldo_src] $worst $mm {xldo ldo}]
    lappend includes $mm
    if {[regsub -line {^(xldo\s.*\s)ldo\s*$} $text "\\1[dict get $names xldo]" text] != 1} {
        fail 3 "no regulator instance in blocks/fcpll.sp"
    }
}
fcpll::write $top [fcpll::supply_ammeter $text]

# ---- lock point: 4.0 GHz in the band -----------------------------------------------------
# Ring copies at five vctrl levels on the vreg of the whole IP's operating point (the worst
# seed's regulator, the ring enabled at its metastable point, where it draws about its running
# current); vctrl read where the piecewise-linear curve gives 4.0 GHz, Kvco the slope there.
# Where the band does not reach it, the next band toward 4.0 GHz, as the controller's
# re-centring would, until one does.
proc lock_on {fs} {
    global levels target
    foreach v1 [lrange $levels 0 end-1] v2 [lrange $levels 1 end] f1 [lrange $fs 0 end-1] f2 [lrange $fs 1 end] {
        if {($f1 - $target) * ($f2 - $target) <= 0 && $f1 != $f2} {
            return [list [expr {$v1 + ($target - $f1) * ($v2 - $v1) / ($f2 - $f1)}] [expr {($f2 - $f1) / ($v2 - $v1)}]]
        }
    }
    return {}
}
set start [fcpll::supply_op $dir $top $includes $band $trim $vpre]
set vreg_op [lindex [split [lsearch -inline -glob $start vreg=*] =] 1]
set curve [fcpll::supply_freqs $ringdir [lmap v $levels { list $band $v }] $vreg_op $ops curve 1]
puts stderr "supply: band $band on vreg [format %.4f $vreg_op] V: [join [lmap v $levels f $curve {format {%.3f V %.4f GHz} $v [expr {$f / 1e9}]}] {, }]"
set lock [lock_on $curve]

# Walk toward 4.0 GHz one band at a time while the curve misses it on the same side (the band
# scan's short runs can read a few bands off the lock point's copies on the whole IP's vreg)
set side [expr {[lindex $curve end] < $target ? -1 : 1}]
set walked 0
while {$lock eq {}} {
    set now [expr {[lindex $curve end] < $target ? -1 : 1}]
    if {$now != $side} { fail 5 "no band reaches 4.0 GHz over vctrl [lindex $levels 0]-[lindex $levels end] V between band $band and its neighbour" }
    set next [expr {$band + $side}]
    if {$next < 0 || $next > 31 || [incr walked] > 8} { fail 5 "band $band does not reach 4.0 GHz and the walk toward it ends there" }
    puts stderr "supply: band $band does not reach 4.0 GHz over vctrl [lindex $levels 0]-[lindex $levels end] V; band $next is run"
    set band $next
    if {![dict exists $ops $band]} { dict set ops $band [fcpll::isf_op $ringdir $band $vpre] }
    set start [fcpll::supply_op $dir $top $includes $band $trim $vpre]
    set vreg_op [lindex [split [lsearch -inline -glob $start vreg=*] =] 1]
    set curve [fcpll::supply_freqs $ringdir [lmap v $levels { list $band $v }] $vreg_op $ops curve$walked 1]
    puts stderr "supply: band $band on vreg [format %.4f $vreg_op] V: [join [lmap v $levels f $curve {format {%.3f V %.4f GHz} $v [expr {$f / 1e9}]}] {, }]"
    set lock [lock_on $curve]
}
lassign $lock vlock kvco
set vlock [format %.4f $vlock]

# ---- loop parameters at the lock point ---------------------------------------------------
# C(vctrl) of ring and bank (AC), the pump's current and the detector-and-pump delay from one
# reference cycle at each of 0, +50 and -50 ps of error (fcpll::pump_run, vctrl held at the
# lock point with the ring's control devices on it)
set cring [fcpll::ring_cvctrl $dir $band $vreg_op $vlock]
set pumpdir [file join $dir pump]
file mkdir $pumpdir
set offs {0 0 50e-12 -50e-12}
fcpll::pump_run $pumpdir [list $vlock] $offs 4e-9 1e-9 $vreg_op

# ---- one open-loop run with the ripple on VDD, started settled ----------------------------
# The whole loop in lock costs about 84 s of CPU a reference cycle, so this is the
# specification's alternative: the open-loop IP, its TIE times the loop's |1/(1+G)| at 50 MHz,
# plus the divider's delay modulation times |H|. The dividers run in the same deck.
# The run starts with its slow nodes at their running values (doc/failures/supply-cost.md):
# the regulator at the running load (an operating point with the load current that a short
# run of the whole IP draws), the bank's plates where they sit with the ring running (a run of
# the bank alone on the ring's waveform), and every node behind a long time constant held at
# that start for the first nanosecond, so that the `uic` start's kick goes into the holds. The
# tone is then read from the run alone, over three 50 MHz cycles after a drift check.
set settle 10e-9
set ncyc 3
set stop [expr {$settle + $ncyc / 50e6}]
# FCPLL_SUPPLY_CHECK=1 (development): the same deck once more without the ripple, and the
# figures of the difference of the two runs printed beside the row's (two_run_*)
set check [expr {[info exists ::env(FCPLL_SUPPLY_CHECK)] && $::env(FCPLL_SUPPLY_CHECK)}]

# the whole-IP deck from a start `dc` (node=value list), with `extra` lines before .tran
proc whole_deck {dc tstop save extra} {
    global dir band trim n vlock includes top root
    set o [dict create band $band trim $trim n $n vic $vlock dc $dc rstb_t 0.3e-9 \
        tstop $tstop tstep 1e-12 out [file join $dir @RUN@.txt] save $save]
    set deck [fcpll::top_deck $dir $o]
    set inc ".include [file join $root blocks fcpll.sp]"
    if {[string first $inc $deck] < 0} { fail 3 "the deck does not include the top level" }
    set deck [string map [list $inc [join [concat [lmap f $includes {string cat ".include " $f}] [list ".include $top"]] \n]] $deck]
    # VDD through the same 0.1 ohm with the 50 MHz ripple (20 mV amplitude, none in the quiet
    # run); high control bits from the pin through their 50 ohm (R1: VDD-level drivers)
    if {[regsub {Vdd vdds 0 \{vdd\}} $deck "Vdd vdds 0 DC {vdd} SIN({vdd} @AMP@ 50meg 0 0 0)" deck] != 1} { fail 3 "supply line not found in the deck" }
    # Open the loop: en_loop low parks detector and pump (with no reference the detector would
    # pump vctrl to ground within 2 ns); vctrl then holds on the filter through a weak tie
    if {![regsub {Ven_loop en_loop_s 0 \{vdd\}} $deck {Ven_loop en_loop_s 0 0} deck]} { fail 3 "en_loop source not found in the deck" }
    regsub -all {(V(?:en_reg|en_ring|trim\d|m\d|b\d)) (\S+_s) 0 \{vdd\}} $deck {\1 \2 vdd 0} deck
    # vctrl held for the first nanosecond (ramped off from 1.0 to 1.1 ns), the filter's inner
    # node tied to the lock point through 1 Mohm
    set hold "Vhold vhs 0 $vlock\nRhold vhs xtop.xlpf.nz 1Meg\n"
    append hold "Bstart vhs vctrl i = (v(vhs) - v(vctrl)) * pwl(time, 0, 1e-2, 1.0e-9, 1e-2, 1.1e-9, 0, 1, 0)\n"
    append hold [join $extra \n] \n
    # keep only the written vectors (ngspice otherwise holds every node of the run)
    append hold ".save $save\n"
    if {[regsub {\n\.tran } $deck "\n$hold.tran " deck] != 1} { fail 3 "no .tran line in the deck" }
    return $deck
}

proc run_deck {name deck amp} {
    global dir
    set sp [file join $dir $name.sp]
    fcpll::write $sp [string map [list @AMP@ $amp @RUN@ $name] $deck]
    fcpll::ngspice $sp [file join $dir $name.log]
    return [file join $dir $name.txt]
}

# The slow nodes held at the start: the regulator's output and its filters (tail gate, vref
# filter), the ladder's taps and the bias block's filtered nodes, the pump's dump node, the
# fixed head's filtered gate and the bypass's delayed enables
set slow {vreg xtop.xldo.tg xtop.xldo.vrf xtop.iref xtop.vref xtop.vpre xtop.vlo xtop.vhi
    xtop.xbias.vc xtop.xbias.pgc xtop.xcp.dump xtop.xring.xheads.zhf xtop.xring.xheads.ed
    xtop.xring.xheads.e1}
proc slow_holds {dc} {
    global slow
    set nv {}
    foreach node $slow {
        set e [lsearch -inline -glob $dc "$node=*"]
        if {$e eq {}} { fail 3 "no $node in the operating point: the start's holds do not fit the top level" }
        lappend nv $node [lindex [split $e =] 1]
    }
    return [fcpll::supply_holds $nv 1.0e-9 hs]
}
set ringsave [lmap x {p0 p1 p2 p3 n0 n1 n2 n3} { string cat "v(xtop.$x)" }]

# C(vctrl) and the pump above stay at the curve's lock point, within about 20 mV of the whole
# IP's.
# 1. the load: a short quiet run from the operating point at the lock point; the load current
#    through the ammeter from 1.5 ns on, the ring nodes' waveforms over its last period and
#    p0's frequency. The whole IP can run up to about 2 % off the ring copies' curve (ff_cold),
#    so a run more than 0.5 % off 4.0 GHz moves vctrl by the curve's gain and runs once more.
set vlock_curve $vlock
foreach attempt {1 2} {
    set dc [fcpll::supply_op $dir $top $includes $band $trim $vlock]
    # Stop on a start from the disabled ring's point: the ring would run its start mode (the
    # head filter bypassed) for tens of nanoseconds, which is not the running ring of this row
    if {!$fcpll::supply_ring_on} { fail 5 "no operating point with the ring running at band $band, vctrl $vlock V: the runs would start in the ring's start mode" }
    set i_op [fcpll::supply_op_load [file join $dir opstart.log]]
    set st [run_deck stage [whole_deck $dc 3e-9 [list {*}$ringsave v(vreg) v.xtop.vam#branch] [slow_holds $dc]] 0]
    if {[catch {exec env PYTHONPATH=$root python3 $py start $st 1.5e-9 2>@ stderr} out]} { fail 4 "the short run: $out" }
    set pwl [dict create]
    set nmean [dict create]
    unset -nocomplain i_load f_short
    foreach line [split $out \n] {
        if {[regexp {^i_load (\S+)$} $line -> i_load]} { continue }
        if {[regexp {^f_ring (\S+)$} $line -> f_short]} { continue }
        if {[regexp {^node (\S+) (\S+) \{(.*)\}$} $line -> node mean text]} { dict set pwl $node $text; dict set nmean $node $mean }
    }
    if {![info exists i_load] || ![info exists f_short] || [dict size $pwl] != 8} { fail 4 "the short run gave no load current, frequency or ring waveforms" }
    puts stderr "supply: the short run at vctrl $vlock V runs at [format %.4f [expr {$f_short / 1e9}]] GHz"
    if {abs($f_short / $target - 1) <= 0.005 || $attempt == 2} { break }
    set vlock [format %.4f [expr {$vlock - ($f_short - $target) / $kvco}]]
    if {$vlock < [lindex $levels 0] || $vlock > [lindex $levels end]} { fail 5 "the whole IP's lock point falls outside vctrl [lindex $levels 0]-[lindex $levels end] V" }
}
set i_extra [expr {$i_load - $i_op}]
puts stderr "supply: load on vreg [format %.4f [expr {$i_op * 1e3}]] mA at the operating point, [format %.4f [expr {$i_load * 1e3}]] mA running"

# 2. the operating point at the running load
set dc [fcpll::supply_op $dir $top $includes $band $trim $vlock $i_extra]
if {!$fcpll::supply_ring_on} { fail 5 "no operating point with the ring running at the running load" }
set vreg_run [lindex [split [lsearch -inline -glob $dc vreg=*] =] 1]

# 3. the bank's plates on the ring's waveform, on that vreg: each plate's mean, its slope on its
#    ring node and the node's mean (60 ns: the largest plates settle with about 6 ns at
#    ss_hot), so that it starts (and is held for the first nanosecond)
#    at the mean plus the slope times its node's offset from its mean
set pf [fcpll::supply_plates $dir $band $vreg_run $pwl 60e-9]
if {[catch {exec env PYTHONPATH=$root python3 $py plates $pf 2>@ stderr} out]} { fail 4 "the bank's plates: $out" }
set holds [slow_holds $dc]
set pv {}
set np 0
foreach line [split $out \n] {
    if {![regexp {^plate m(\d)(\S+) (\S+) (\S+) (\S+)$} $line -> bit node pm k nm]} { continue }
    set v0 [lindex [split [lsearch -inline -glob $dc "xtop.$node=*"] =] 1]
    set dc [lsearch -all -inline -not -glob $dc "xtop.xbank.m$bit$node=*"]
    lappend dc "xtop.xbank.m$bit$node=[expr {$pm + $k * ($v0 - $nm)}]"
    lappend pv "xtop.xbank.m$bit$node" "($pm + $k * (v(xtop.$node) - $nm))"
    incr np
}
if {$np != 40} { fail 4 "[expr {$np}] plates read from the bank's run, not 40" }
lappend holds {*}[fcpll::supply_holds $pv 1.0e-9 hp]

# 4. the run
set save {v(ck0) v(ck90) v(fb) v(vreg) v(vdd) v(vctrl) v(xtop.p0)}
set deck [whole_deck $dc $stop $save $holds]
set ripple [run_deck ripple $deck 0.02]
if {$check} { set quiet [run_deck quiet $deck 0] }

# ---- figures -------------------------------------------------------------------------------
puts "# corner $corner, trim $trim (vref [format %.4f $vref] V); lock point measured here (N = $n, 4.0 GHz)"
figure trim_code $trim
figure band $band
figure f_band_vpre_ghz [expr {$fband / 1e9}]
figure vreg_op_v $vreg_op
figure regulator_worst_seed $worst
figure regulator_nominal_rejection_ac_db [expr {-20 * log10($gain0)}]
figure regulator_worst_rejection_ac_db [expr {-20 * log10($gworst)}]
figure vctrl_lock_v $vlock
figure vctrl_lock_curve_v $vlock_curve
figure f_short_ghz [expr {$f_short / 1e9}]
figure vreg_run_v $vreg_run
figure load_op_ma [expr {$i_op * 1e3}]
figure load_run_ma [expr {$i_load * 1e3}]
set qarg [expr {$check ? [list --quiet $quiet] : {}}]
set rc [catch {exec env PYTHONPATH=$root python3 $py $ripple {*}$qarg --n $n --t0 $settle --ncyc $ncyc \
    --vctrl $vlock --pump-vctrl $vlock_curve --kvco $kvco --cring $cring --pump [file join $pumpdir pump.txt] --vdd $vdd \
    --lpf [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : [file join $root blocks lpf.sp]}] \
    --rfac [fcpll::param rfac] --cfac [fcpll::param cfac] 2>@ stderr} out]
puts $out
foreach run [expr {$check ? {stage ripple quiet} : {stage ripple}}] {
    if {[regexp {Total analysis time \(seconds\) = (\S+)} [fcpll::slurp [file join $dir $run.log]] -> t]} { figure ${run}_analysis_s $t }
}
figure cpu_s [child_cpu_s]
figure supply_cpu_min [expr {[child_cpu_s] / 60.0}]
if {$rc} { exit 4 }
