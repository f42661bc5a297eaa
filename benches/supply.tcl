#!/usr/bin/env tclsh
# Supply bench
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib loopdeck.tcl]
source [file join [file dirname [info script]] lib topdeck.tcl]

set dir [fcpll::workdir supply]
set corner [fcpll::corner_name]
set vdd [fcpll::param vdd]
set target 4.0e9
set vpre 0.35
# a step of the staircase: 2.4 ns holds two rising edges of the re-cut ring's band 24 at ss_hot (near 1.3 GHz)
set dwell 2.4e-9
set lead 2e-9
lassign [fcpll::trim_for $dir] trim vref

proc figure {name value} { puts [format "%s = %.6g" $name $value] }

# Run the whole IP on a steady VDD through a staircase of (band, vctrl) steps, vctrl forced
# through 10 ohm, the first step held `lead` longer so that vreg has settled; returns the
# frequency of ck0 and the mean of vreg on each step.
proc osc_steps {tag steps} {
    global dir trim dwell lead vdd
    lassign [lindex $steps 0] band0 v0
    set dc [fcpll::dc_start $dir [dict create band $band0 trim $trim v $v0]]
    set levels [list $v0]
    foreach s $steps { lappend levels [lindex $s 1] }
    set n [llength $steps]
    set stop [expr {$lead + $n * $dwell}]
    set o [dict create band $band0 trim $trim n 16 vforce $levels dwell $lead dc $dc tstop $stop \
        out [file join $dir $tag.txt] save {v(ck0) v(vreg)}]
    set deck [fcpll::top_deck $dir $o]
    # staircase timing: the lead, then one dwell a step (pwl_steps takes one dwell, so the
    # first level is written twice and the times are rewritten here)
    set pts {}
    set bits {}
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $steps $k] b v
        set t [expr {$lead + $k * $dwell}]
        lappend pts [expr {$t - 20e-12}] $t $v
        lappend bits $t $b
    }
    set pwl "PWL(0 $v0"
    set prev $v0
    foreach {ta tb v} $pts { append pwl " $ta $prev $tb $v"; set prev $v }
    append pwl ")"
    if {![regsub {Vvc vcs 0 PWL\([^)]*\)} $deck "Vvc vcs 0 $pwl" deck]} { error "no vctrl source in the deck" }
    # band bits stepped with the levels (the controller's band writes, through 50 ohm)
    foreach k {4 3 2 1 0} {
        set w "PWL(0 [expr {(($band0 >> $k) & 1) ? {{vdd}} : 0}]"
        set prevb [expr {($band0 >> $k) & 1}]
        foreach {t b} $bits {
            set bit [expr {($b >> $k) & 1}]
            append w " [expr {$t - 20e-12}] [expr {$prevb ? {{vdd}} : 0}] $t [expr {$bit ? {{vdd}} : 0}]"
            set prevb $bit
        }
        append w ")"
        if {![regsub "Vb$k b${k}_s 0 \\S+" $deck "Vb$k b${k}_s 0 $w" deck]} { error "no band bit $k in the deck" }
    }
    set sp [file join $dir $tag.sp]
    fcpll::write $sp $deck
    fcpll::ngspice $sp [file join $dir $tag.log]
    set wins {}
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$lead + $k * $dwell}]
        lappend wins "[expr {$t + 0.35e-9}]:[expr {$t + $dwell - 0.02e-9}]"
    }
    set rc [catch {exec env PYTHONPATH=$fcpll::root python3 [file join $fcpll::root measure supply.py] steps \
        [file join $dir $tag.txt] [expr {$vdd / 2}] [join $wins ,] 2>@1} out]
    if {$rc} { puts stderr "supply: $tag: $out"; exit 4 }
    set f {}; set vr {}
    for {set k 0} {$k < $n} {incr k} {
        if {![regexp -line "^f_$k = (\\S+)" $out -> fk] || ![regexp -line "^vreg_$k = (\\S+)" $out -> vk]} {
            puts stderr "supply: $tag: no frequency for step $k"; exit 4
        }
        lappend f $fk; lappend vr $vk
    }
    puts stderr "supply: $tag: [join [lmap s $steps x $f {format {band %d %.3f V %.4f GHz} {*}$s [expr {$x / 1e9}]}] {, }]"
    return [list $f $vr]
}

# Find the band nearest 4 GHz at vpre: three bands across the lower half of the bank, the
# period interpolated (nearly linear in the code); then, in one run, the estimate's neighbours
# at vpre and the estimate's curve over 0.20-0.50 V. Where a neighbour lies nearer 4 GHz, its
# curve is run. (band 16 first: the run starts from its operating point, which failed for
# band 0 at ff_cold.) Band 24, once the staircase's last step, is left out: at vpre band 8
# ran at 2.57-3.73 GHz and band 16 at 1.80-2.83 GHz over the corners (this bench's coarse
# runs at tt, ss_hot and ff_cold), so 4 GHz never lies beyond band 16.
set coarse {0 8 16}
lassign [osc_steps coarse [lmap b {16 0 8} {list $b $vpre}]] fr
set fc [list [lindex $fr 1] [lindex $fr 2] [lindex $fr 0]]
set est [lindex $coarse end]
if {$target >= [lindex $fc 0]} { set est 0 }
foreach b1 [lrange $coarse 0 end-1] b2 [lrange $coarse 1 end] f1 [lrange $fc 0 end-1] f2 [lrange $fc 1 end] {
    if {($f1 - $target) * ($f2 - $target) <= 0} {
        set est [expr {round($b1 + (1.0 / $target - 1.0 / $f1) / (1.0 / $f2 - 1.0 / $f1) * ($b2 - $b1))}]
        break
    }
}
set levels {0.20 0.275 0.35 0.425 0.50}
proc curve {tag band neighbours} {
    global vpre levels
    set steps [lmap b $neighbours {list $b $vpre}]
    foreach v $levels { lappend steps [list $band $v] }
    lassign [osc_steps $tag $steps] f
    set nb [lrange $f 0 [expr {[llength $neighbours] - 1}]]
    return [list $nb [lrange $f [llength $neighbours] end]]
}
set nbs [lmap b [list [expr {$est - 1}] [expr {$est + 1}]] {expr {$b < 0 || $b > 31 ? [list] : $b}}]
set nbs [concat {*}$nbs]
lassign [curve curve $est $nbs] fnb fcur
set band $est
set fband [lindex $fcur [lsearch $levels $vpre]]
foreach b $nbs f $fnb {
    if {abs($f - $target) < abs($fband - $target)} { set band $b; set fband $f }
}
# A band that is nearest at vpre may still not reach 4.0 GHz in the window, where the ring's
# gain flattens (met at tt): the estimate's own curve is kept then, and said so.
proc lock_on {fcur} {
    global levels target kvco
    foreach v1 [lrange $levels 0 end-1] v2 [lrange $levels 1 end] f1 [lrange $fcur 0 end-1] f2 [lrange $fcur 1 end] {
        if {($f1 - $target) * ($f2 - $target) <= 0 && $f1 != $f2} {
            set kvco [expr {($f2 - $f1) / ($v2 - $v1)}]
            return [expr {$v1 + ($target - $f1) * ($v2 - $v1) / ($f2 - $f1)}]
        }
    }
    return {}
}
set nearest_reaches 1
if {$band != $est} {
    set fest $fcur
    lassign [curve curve2 $band {}] - fcur
    if {[lock_on $fcur] eq {} && [lock_on $fest] ne {}} {
        puts stderr "supply: band $band (nearest at vpre) does not reach 4.0 GHz in the window; band $est does"
        set nearest_reaches 0
        set band $est
        set fcur $fest
        set fband [lindex $fcur [lsearch $levels $vpre]]
    }
}

# Read vctrl where the band's curve (piecewise linear) gives 4.0 GHz. Where the curve does not
# reach it, take the next band toward 4.0 GHz, as the controller's re-centring would (vc_hi
# or vc_lo): met at tt, where the ring's gain flattens above 0.40 V.
set vlock [lock_on $fcur]
if {$vlock eq {}} {
    set next [expr {[lindex $fcur end] < $target ? $band - 1 : $band + 1}]
    if {$next >= 0 && $next <= 31} {
        puts stderr "supply: band $band does not reach 4.0 GHz in the window; band $next is run"
        set nearest_reaches 0
        set band $next
        lassign [curve curve3 $band {}] - fcur
        set fband [lindex $fcur [lsearch $levels $vpre]]
        set vlock [lock_on $fcur]
    }
}
if {$vlock eq {}} {
    puts stderr "supply: band $band does not reach 4.0 GHz over vctrl [lindex $levels 0]-[lindex $levels end] V"
    exit 5
}

# The whole loop in lock costs about 84 s of CPU a reference cycle, so this is the
# specification's alternative: the open-loop IP, its TIE times the loop's worst |1/(1+G)|,
# plus the divider's delay modulation times |H|. The dividers run in the same deck.
set settle 10e-9
set ncyc 1
set stop [expr {$settle + $ncyc / 50e6}]
set dc [fcpll::dc_start $dir [dict create band $band trim $trim v $vlock]]
set o [dict create band $band trim $trim n 16 vic $vlock vreg 0.55 dc $dc rstb_t 0.3e-9 \
    tstop $stop tstep 1e-12 out [file join $dir ripple.txt] \
    save {v(ck0) v(ck90) v(fb) v(vreg) v(vdd) v(vctrl) v(xtop.p0)}]
set deck [fcpll::top_deck $dir $o]
# rippled VDD: 20 mV amplitude at 50 MHz, through the same 0.1 ohm; high control bits from
# the rippled pin through their 50 ohm (R1: VDD-level drivers)
set n [regsub {Vdd vdds 0 \{vdd\}} $deck "Vdd vdds 0 DC {vdd} SIN({vdd} 0.02 50meg 0 0 0)" deck]
if {$n != 1} { puts stderr "supply: supply line not found in the deck"; exit 3 }
# Open the loop: en_loop low parks detector and pump (with no reference the detector would
# pump vctrl to ground within 2 ns); vctrl then holds on the filter through a weak tie
if {![regsub {Ven_loop en_loop_s 0 \{vdd\}} $deck {Ven_loop en_loop_s 0 0} deck]} {
    puts stderr "supply: en_loop source not found in the deck"; exit 3
}
regsub -all {(V(?:en_reg|en_ring|trim\d|m\d|b\d)) (\S+_s) 0 \{vdd\}} $deck {\1 \2 vdd 0} deck
regsub {\n\.tran } $deck "\nVhold vhs 0 $vlock\nRhold vhs xtop.xlpf.nz 1Meg\n.tran " deck
set sp [file join $dir ripple.sp]
fcpll::write $sp $deck
fcpll::ngspice $sp [file join $dir ripple.log]

# CPU of every process this bench ran and waited for (ngspice and Python), from /proc
proc child_cpu_s {} {
    set stat [fcpll::slurp /proc/[pid]/stat]
    set rest [lrange [string range $stat [expr {[string last ")" $stat] + 2}] end] 0 end]
    return [expr {([lindex $rest 13] + [lindex $rest 14]) / 100.0}]
}
puts "# corner $corner, trim $trim (vref [format %.4f $vref] V); lock point measured here (N = 16, 4.0 GHz)"
figure trim_code $trim
figure band $band
figure f_band_vpre_ghz [expr {$fband / 1e9}]
figure band_nearest_reaches_target $nearest_reaches
figure vctrl_lock_v $vlock
figure kvco_ghz_per_v [expr {$kvco / 1e9}]
set py [file join $fcpll::root measure supply.py]
set rc [catch {exec env PYTHONPATH=$fcpll::root python3 $py [file join $dir ripple.txt] 16 $settle $ncyc $settle $vlock [expr {$kvco / 1e9}] 2>@ stderr} out]
puts $out
figure cpu_s [child_cpu_s]
if {$rc} { exit 4 }
