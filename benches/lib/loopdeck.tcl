# The closed-loop deck of fcpll, written for any mix of behavioural and transistor blocks.
#
# The plan closes the loop on behavioural blocks first and then swaps each block for its
# transistors. fcpll::loop_deck writes that deck: `swap` lists the blocks that are transistors
# (any of pfd cp bias ladder), the rest are behavioural stand-ins written here, in the bench:
#   ring and dividers  a phase integrator at the divided rate (x = cos th, y = sin th,
#                      dth/dt = 2 pi f(vctrl) / N) with f(vctrl) a polynomial fitted to the
#                      ring's measured tuning curve at the corner; fb rises where th = 0 mod 2 pi
#   pfd                XSPICE flip-flops with a 30 ps reset, bridged to 0..VDD levels
#   cp                 a current of Icp (v(up) - v(dn)) / VDD into vctrl, preset by a switch
#   bias, ladder       a 10 uA source into the pump's bias pin; vpre as a source
# The loop filter is always blocks/lpf.sp (it is ideal R and C already).
#
# Options (a dict): swap, n (division ratio), fref, f0 dfdv d2fdv2 (the fitted curve about vpre,
# Hz, Hz/V, Hz/V^2) or fpts (measured points v1 f1 v2 f2 ..., used piecewise linear), vpre, icp (behavioural pump), tpre (preset released), tr0 (first ref edge),
# perr (initial phase error, fb late > 0), tstop, tstep, tmax (largest time step, default
# 2 ps), out (wrdata file), trim (ladder code), cvctrl (the ring's control capacitance on
# vctrl, F, measured at the corner by fcpll::ring_cvctrl; absent: none), step_at and step_s
# (from the first reference edge at or after step_at, every reference edge comes step_s earlier:
# a phase step of the reference; absent: no step), pace (a file of breakpoint times, one a
# line, from `measure.loop pace`: a zero source on its own node, with a resistor, whose
# piecewise-linear corners are those times; it holds the time step short there, so that tmax
# may be long elsewhere; absent: none), klu (1: the KLU sparse solver; default 0, ngspice's own).

namespace eval fcpll {}

proc fcpll::opt {o key default} {
    if {[dict exists $o $key]} { return [dict get $o $key] }
    return $default
}

proc fcpll::loop_deck {dir o} {
    set swap   [opt $o swap {}]
    set n      [opt $o n 16]
    set fref   [opt $o fref 250e6]
    set vpre   [opt $o vpre 0.35]
    set f0     [opt $o f0 [expr {$n * $fref}]]
    set dfdv   [opt $o dfdv [expr {0.3 * $n * $fref}]]
    set d2     [opt $o d2fdv2 0]
    set icp    [opt $o icp 80e-6]
    set tpre   [opt $o tpre 20e-9]
    set tr0    [opt $o tr0 [expr {$tpre + 1e-9}]]
    set perr   [opt $o perr 1e-9]
    set tstop  [opt $o tstop 2e-6]
    set tstep  [opt $o tstep 1e-12]
    set out    [opt $o out [file join $dir loop.txt]]
    set pi 3.141592653589793
    set tref [expr {1.0 / $fref}]
    # The oscillator is held at a chosen phase until th (vctrl is at vpre by then) and released
    # so that the fb edge paired with the first ref edge comes perr after it (vctrl at vpre, so
    # at the fitted f0). (It is held by a
    # strong pull rather than an .ic: ngspice 45 crashes on an .ic in a deck that mixes XSPICE
    # digital models with the OSDI devices; see doc/failures/loop-ic-crash.md.)
    # It is released a quarter cycle before a rising fb edge (y = -1: fb low, far from any
    # detector threshold while the operating point is found), that edge coming whole cycles
    # before the one paired with the first ref edge, at least 1 ns before the preset ends.
    set tdiv [expr {$n / $f0}]
    set m [expr {int(ceil(($tr0 + $perr - ($tpre - 1e-9)) / $tdiv - 0.25))}]
    set th [expr {$tr0 + $perr - (0.25 + $m) * $tdiv}]
    set x0 0.0
    set y0 -1.0

    set L [list "* fcpll closed loop: transistors for \{$swap\}, behavioural stand-ins for the rest"]
    lappend L {*}[header $dir [concat lpf $swap]]
    lappend L ".param nd=$n fref=$fref vpre_v=$vpre"
    # default reltol (1e-3): the transistor detector has no operating point at 1e-4 (see
    # doc/failures/loop-swap-operating-point.md); the time step is held by the largest step
    lappend L ".options method=trap[expr {[opt $o klu 0] ? { klu} : {}}]"
    lappend L "* supplies through 0.1 ohm; the reference through 50 ohm with 20 ps edges"
    # the chip grid's local decoupling at the IP's supply pin: without it the 0.1 ohm source
    # and the pin's wire load make a node of 1e-17 s that stalls the time step
    lappend L "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}"
    if {[dict exists $o step_at]} {
        lappend L "Vref refs 0 [ref_pwl $tr0 $tref $tstop [dict get $o step_at] [dict get $o step_s]]"
    } else {
        lappend L "Vref refs 0 PULSE(0 {vdd} $tr0 20p 20p [expr {$tref / 2 - 20e-12}] $tref)"
    }
    lappend L "Rref refs ref 50" "Cw_ref ref 0 {cwire*cfac}"
    lappend L "* enable and preset: preset holds vctrl at vpre until tpre, the pump is off until then"
    lappend L "Ven ens 0 PWL(0 0 [expr {$tpre - 20e-12}] 0 $tpre {vdd})" "Ren ens en 50"
    lappend L "Vpreset pres 0 PWL(0 {vdd} [expr {$tpre - 20e-12}] {vdd} $tpre 0)" "Rpreset pres preset 50"

    # --- bias and ladder -------------------------------------------------------------
    if {"bias" in $swap} {
        # bias and regulator are enabled first (en_reg, high from the start), as in the top level
        lappend L "Ven_reg en_reg 0 {vdd}"
        lappend L "xbias iref ibias_cp ibias_ota en_reg vdd 0 bias"
        lappend L "Cw_iref iref 0 {cwire*cfac}" "Cw_ibias_cp ibias_cp 0 {cwire*cfac}" "Cw_ibias_ota ibias_ota 0 {cwire*cfac}"
        lappend L "* the regulator's bias input, loaded as in the top level"
        lappend L "Nmota ibias_ota ibias_ota 0 0 nmos_rvt nfin=4 l=20n"
    } else {
        if {"cp" in $swap} { lappend L "Ibias_cp 0 ibias_cp 10u" }
        if {"ladder" in $swap} { lappend L "Iref 0 iref 10u" }
    }
    if {"ladder" in $swap} {
        lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
        set trim [opt $o trim 4]
        foreach k {2 1 0} { lappend L "Vt$k trim$k 0 [expr {(($trim >> $k) & 1) ? {{vdd}} : 0}]" }
        lappend L "Cw_vpre vpre 0 {cwire*cfac}" "Cw_vref vref 0 {cwire*cfac}"
    } else {
        lappend L "Vvpre vpre 0 $vpre"
        if {"bias" in $swap} { lappend L "Rref_load iref 0 {55k*rfac}" }
    }

    # --- phase detector --------------------------------------------------------------
    if {"pfd" in $swap} {
        lappend L "xpfd ref fb up upb dn dnb inwin en vdd 0 pfd"
        foreach net {up upb dn dnb inwin} { lappend L "Cw_$net $net 0 {cwire*cfac}" }
    } else {
        lappend L "* behavioural tri-state detector: two flip-flops, reset through a 30 ps AND"
        lappend L "aref_in \[ref fb en\] \[dref dfb den\] adcb"
        lappend L ".model adcb adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)"
        lappend L "aone one pullup" ".model pullup d_pullup"
        lappend L "azero zero pulldown" ".model pulldown d_pulldown"
        lappend L "aup one dref zero rst dup dupb dffm" "adn one dfb zero rst ddn ddnb dffm"
        lappend L ".model dffm d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)"
        lappend L "aboth \[dup ddn\] both andm" ".model andm d_and(rise_delay=30e-12 fall_delay=5e-12)"
        lappend L "aoff den denb invm" ".model invm d_inverter(rise_delay=1e-12 fall_delay=1e-12)"
        lappend L "arst \[both denb\] rst orm" ".model orm d_or(rise_delay=1e-12 fall_delay=1e-12)"
        lappend L "aout \[dup dupb ddn ddnb\] \[up upb dn dnb\] dacb"
        lappend L ".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)"
    }

    # --- charge pump -----------------------------------------------------------------
    if {"cp" in $swap} {
        lappend L "xcp up upb dn dnb vctrl vpre preset ibias_cp en vdd 0 cp"
    } else {
        lappend L "* behavioural pump and preset switch"
        lappend L "Bcp 0 vctrl I = $icp*(v(up)-v(dn))/{vdd}"
        lappend L "Spre vctrl vpre preset 0 swpre" ".model swpre sw(vt={vdd/2} vh=0.01 ron=200 roff=1e12)"
        if {"bias" in $swap} { lappend L "Nmcp ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n" }
    }

    # --- loop filter -----------------------------------------------------------------
    lappend L "xlpf vctrl 0 lpf" "Cw_vctrl vctrl 0 {cwire*cfac}"
    if {[dict exists $o cvctrl]} {
        lappend L "* the ring's control devices on vctrl: their capacitance, measured at this corner and lock point"
        lappend L "Cring vctrl 0 [dict get $o cvctrl]"
    }

    # --- ring and dividers, behavioural ----------------------------------------------
    lappend L "* ring and dividers: phase integrator at the divided rate, f(vctrl) fitted at the corner"
    if {[dict exists $o fpts]} {
        # the measured curve, piecewise linear between the measured levels and flat beyond them
        # (a quadratic fitted over the window turned over outside it, and its falling branch
        # made the loop run away: doc/failures/loop-settle-fit.md)
        lappend L ".func fosc(v) {pwl(v, [join [dict get $o fpts] {, }])}"
    } else {
        lappend L ".func fosc(v) {$f0 + $dfdv*(min(max(v,0),{vdd})-$vpre) + $d2*(min(max(v,0),{vdd})-$vpre)^2}"
    }
    lappend L "Cx x 0 1" "Cy y 0 1" "Rx x 0 1e12" "Ry y 0 1e12"
    lappend L "Vhold hold 0 PWL(0 1 [expr {$th - 1e-12}] 1 $th 0)"
    lappend L "Bx 0 x I = (1-v(hold))*(-2*pi*fosc(v(vctrl))/nd*v(y) + 1e8*(1-v(x)*v(x)-v(y)*v(y))*v(x)) + v(hold)*1e11*($x0-v(x))"
    lappend L "By 0 y I = (1-v(hold))*(2*pi*fosc(v(vctrl))/nd*v(x) + 1e8*(1-v(x)*v(x)-v(y)*v(y))*v(y)) + v(hold)*1e11*($y0-v(y))"
    lappend L "Bfb fbs 0 V = {vdd}*0.5*(1+tanh(v(y)/0.02))"
    lappend L "Rfb fbs fb 50" "Cw_fb fb 0 {cwire*cfac}"

    if {[dict exists $o pace]} {
        # Breakpoints, not a signal: after each the simulator restarts with a step a tenth of
        # the gap to the next, so a 5 ps grid keeps every step under 2 ps through a window.
        # The node is tied to nothing of the IP.
        lappend L "* time-step pacing: breakpoints through the windows about the detector's edges"
        set f [open [dict get $o pace]]
        set times [split [string trim [read $f]] \n]
        close $f
        if {[llength $times] < 2} { puts stderr "fcpll::loop_deck: no pacing times"; exit 3 }
        lappend L "Vpace pace 0 PWL(0 0"
        set row "+"
        foreach tp $times {
            if {![string is double -strict $tp]} { puts stderr "fcpll::loop_deck: pacing time '$tp'"; exit 3 }
            if {$tp <= 0} { continue }
            append row " $tp 0"
            if {[string length $row] > 900} { lappend L $row; set row "+" }
        }
        lappend L "$row )" "Rpace pace 0 1k"
    }

    # largest step 2 ps without pacing: at 4 ps and more the transistor detector loses the time
    # step on its edges (doc/failures/loop-swap-operating-point.md, loop-settle-cost.md)
    if {[dict exists $o dc]} {
        # (with KLU, no .ic on a node that a source holds to ground: with them KLU stopped the
        # settling deck at once, "KLU mode cannot create a new element ... for .ic")
        set held {}
        if {[opt $o klu 0]} {
            foreach line $L { if {[regexp {^V\S+\s+(\S+)\s+0\s} $line -> node]} { lappend held [string tolower $node] } }
        }
        set ic ".ic"
        foreach e [dict get $o dc] {
            lassign [split $e =] node value
            if {[string tolower $node] ni $held} { append ic " v($node)=$value" }
        }
        lappend L $ic ".tran $tstep $tstop 0 [opt $o tmax 2e-12] uic"
    } else {
        lappend L ".tran $tstep $tstop 0 [opt $o tmax 2e-12]"
    }
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12" "run" "rusage time"
    lappend L "wrdata $out v(ref) v(fb) v(vctrl) i(vdd)"
    lappend L ".endc" ".end"
    return [join $L \n]
}

# The reference as a PWL of 0..VDD pulses with 20 ps edges, a half period high, first rising
# at tr0; from the first edge at or after step_at on, every edge comes step_s earlier.
proc fcpll::ref_pwl {tr0 tref tstop step_at step_s} {
    set pts {0 0}
    set shift 0.0
    for {set t $tr0} {$t < $tstop} {set t [expr {$t + $tref}]} {
        if {$t >= $step_at} { set shift $step_s }
        set a [expr {$t - $shift}]
        set b [expr {$a + $tref / 2}]
        foreach {tt v} [list $a 0 [expr {$a + 20e-12}] {{vdd}} $b {{vdd}} [expr {$b + 20e-12}] 0] {
            lappend pts [format %.6e $tt] $v
        }
    }
    return "PWL([join $pts { }])"
}

# The start of a loop deck with the transistor detector, as .ic entries for `uic`: the deck's
# operating point with the detector stood in for (outputs held where a cleared detector holds
# them), and the detector's own nodes settled apart in its cleared state (fcpll::pfd_cleared).
# The detector's latches made the deck's own operating point fail for some fitted curves
# (doc/failures/loop-dc-start.md). Not for decks with the XSPICE detector: ngspice 45 crashes
# on an .ic there (doc/failures/loop-ic-crash.md).
proc fcpll::loop_dc {dir o} {
    set text [loop_deck $dir $o]
    set L {}
    set skip 0
    foreach line [split $text \n] {
        if {[string match .control* $line]} { set skip 1 }
        if {!$skip} {
            if {[string match .tran* $line] || [string trim $line] eq ".end"} { continue }
            lappend L $line
        }
        if {[string match .endc* $line]} { set skip 0 }
    }
    lappend L {*}[op_end]
    set L [linsert $L 1 ".subckt pfd ref fb up upb dn dnb inwin en vdd vss" "Ru up vss 1k" \
        "Rub upb vdd 1k" "Rd dn vss 1k" "Rdb dnb vdd 1k" "Ri inwin vss 1k" ".ends pfd"]
    set deck [file join $dir loopdc.sp]
    write $deck [join $L \n]
    ngspice $deck [file join $dir loopdc.log]
    set out {}
    foreach e [op_nodes [file join $dir loopdc.log]] {
        if {![regexp {^(xpfd\.|inwin=)} $e]} { lappend out $e }
    }
    lappend out {*}[pfd_cleared $dir ""]
    return $out
}

# The ring's control capacitance on vctrl at the corner: ring and band bank at the band's code,
# enabled on a forced vreg, vctrl at `v` with a 1 V AC drive at 100 MHz; C = Im(I) / (2 pi f)
# (the loading the settling run's behavioural ring leaves out, design review R13).
proc fcpll::ring_cvctrl {dir band vreg v} {
    set L [list "* fcpll: the ring's control capacitance" {*}[header $dir {ring bandbank}]]
    lappend L "Vreg vreg 0 $vreg" "Ven en 0 {vdd}" "Vc vctrl 0 $v ac 1"
    foreach b {4 3 2 1 0} { lappend L "Vb$b b$b 0 [expr {(($band >> $b) & 1) ? {{vdd}} : 0}]" }
    lappend L "xring vctrl vreg en p0 p1 p2 p3 n0 n1 n2 n3 0 ring"
    lappend L "xbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg 0 bandbank"
    lappend L ".option rshunt=1e12" ".control" "ac lin 1 100e6 100e6" "print imag(i(vc))" ".endc" ".end"
    set deck [file join $dir cvctrl.sp]
    write $deck [join $L \n]
    ngspice $deck [file join $dir cvctrl.log]
    if {![regexp -nocase {imag\(i\(vc\)\)\s*=\s*([-+0-9.eE]+)} [slurp [file join $dir cvctrl.log]] -> im]} {
        puts stderr "fcpll::ring_cvctrl: no AC current read"; exit 3
    }
    return [expr {abs($im) / (2 * 3.141592653589793 * 100e6)}]
}

# The pump's up and down currents at vctrl = `v`: bias, ladder and pump on transistors, the
# detector's outputs held (up on, then down on), vctrl held by a source; one operating point
# each. Returns {Iup Idn} in A, each as the current the pump puts into vctrl (Idn > 0 drawn).
proc fcpll::pump_current {dir v trim} {
    set L [list "* fcpll: the pump's currents" {*}[header $dir {bias ladder cp}]]
    lappend L "Vdd vdd 0 {vdd}" "Ven en 0 {vdd}" "Vpreset preset 0 0" "Vc vctrl 0 $v"
    lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias" "Nmota ibias_ota ibias_ota 0 0 nmos_rvt nfin=4 l=20n"
    lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
    foreach k {2 1 0} { lappend L "Vt$k trim$k 0 [expr {(($trim >> $k) & 1) ? {{vdd}} : 0}]" }
    lappend L "Vup up 0 0" "Vupb upb 0 {vdd}" "Vdn dn 0 0" "Vdnb dnb 0 {vdd}"
    lappend L "xcp up upb dn dnb vctrl vpre preset ibias_cp en vdd 0 cp"
    set vdd [param vdd]
    lappend L ".option rshunt=1e12" ".control"
    lappend L "alter vup dc=$vdd" "alter vupb dc=0" "op" "echo pumpcur up \$&i(vc)"
    lappend L "alter vup dc=0" "alter vupb dc=$vdd" "alter vdn dc=$vdd" "alter vdnb dc=0" "op" "echo pumpcur dn \$&i(vc)"
    lappend L ".endc" ".end"
    set deck [file join $dir pumpcur.sp]
    write $deck [join $L \n]
    ngspice $deck [file join $dir pumpcur.log]
    set text [slurp [file join $dir pumpcur.log]]
    if {![regexp {pumpcur up ([-+0-9.eE]+)} $text -> iu] || ![regexp {pumpcur dn ([-+0-9.eE]+)} $text -> id]} {
        puts stderr "fcpll::pump_current: no current read"; exit 3
    }
    # i(vc) is the current that flows from vctrl into the holding source: the pump's push
    return [list $iu [expr {-$id}]]
}
