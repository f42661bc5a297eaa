#!/usr/bin/env tclsh
# Regulator bench: bias, ladder and ldo on a rippled VDD, loaded by the running ring and its
# band bank (band code 16, vctrl 0.35 V, trim code 4).
#   run 1: VDD = vdd + 20 mV sine at 50 MHz through 0.1 ohm; vreg's 50 MHz component by
#          Fourier over whole ripple cycles after settling:
#          psrr_50mhz_db = 20 log10(20 mV / |vreg(50 MHz)|)
#   runs 2, 3: VDD held at 0.665 V and at 0.735 V (no ripple); vreg averaged over whole
#          ripple-free windows after settling: line_rejection_db = 20 log10(0.070 / |dvreg|)
# Every block starts from its DC operating point (no .ic is needed: the bias start-up
# and the ldo reach it); the ring is enabled from the start and oscillates out of its DC
# point (ring and bank as in blocks/, whatever state their authors left them in).
# FCPLL_REG_LOAD=res replaces ring and bank by 70 ohm {rfac} (development only).
source [file join [file dirname [info script]] lib common.tcl]

set dir [fcpll::workdir regulator]
set vdd [fcpll::param vdd]
set load [expr {[info exists ::env(FCPLL_REG_LOAD)] ? $::env(FCPLL_REG_LOAD) : "ring"}]
set cells_used {bias ladder ldo ring bandbank}

# Header: under signoff its own; by hand, the corner's model and parameter lines and only
# the cells this deck uses (a neighbour's unfinished cell does not stop this bench).
proc header_lines {dir} {
    global cells_used
    if {[info exists ::env(SIGNOFF_HEADER)]} { return [fcpll::header $dir] }
    set out {}
    foreach l [fcpll::header $dir] {
        if {[regexp {blocks/(\w+)\.sp$} $l -> c] && [lsearch $cells_used $c] < 0} { continue }
        lappend out $l
    }
    return $out
}

proc deck {name vsrc tstop tstep} {
    global dir load vdd
    set L [list "* fcpll regulator bench: $name" {*}[header_lines $dir]]
    lappend L ".options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7"
    lappend L "* supply through 0.1 ohm; logic and enables on the rippled VDD"
    lappend L "Vsup vsrc 0 $vsrc" "Rsup vsrc vdd 0.1"
    lappend L "Ven en 0 {vdd}"
    lappend L "Ventr entr 0 {vdd}"
    global trim
    foreach b {2 1 0} { lappend L "Vt$b trim$b 0 [expr {(($trim >> $b) & 1) ? "{vdd}" : 0}]" }
    lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias"
    lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
    lappend L "xldo vref vreg ibias_ota en vdd 0 ldo"
    lappend L "* the pump's receiving diode on ibias_cp (4 fins, as in cp)"
    lappend L "Ncpd ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n"
    if {$load eq "res"} {
        lappend L "Rload vreg 0 {70*rfac}"
    } else {
        lappend L "Vctrl vctrl 0 0.35"
        lappend L "Vb4 b4 0 {vdd}" "Vb3 b3 0 0" "Vb2 b2 0 0" "Vb1 b1 0 0" "Vb0 b0 0 0"
        lappend L "xring vctrl vreg entr p0 p1 p2 p3 n0 n1 n2 n3 0 ring"
        lappend L "xbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg 0 bandbank"
    }
    lappend L ".tran 0.5p $tstop 0 $tstep"
    lappend L ".control" "run"
    set probes "v(vreg) v(vdd) v(vref) v(iref)"
    if {$load ne "res"} { append probes " v(p0) v(n0)" }
    lappend L "set wr_singlescale" "set wr_vecnames"
    lappend L "wrdata [file join $dir $name.dat] $probes"
    lappend L ".endc" ".end"
    fcpll::write [file join $dir $name.sp] [join $L \n]
    fcpll::ngspice [file join $dir $name.sp] [file join $dir $name.log]
}

# Trim: as the controller's trimcal would, take the code that puts vreg nearest 0.55 V at
# this corner (code 4 at tt): operating points of bias, ladder and ldo on a 70 ohm load.
proc pick_trim {} {
    global dir
    set L [list "* fcpll regulator bench: trim codes" {*}[header_lines $dir]]
    lappend L "Vsup vdd 0 {vdd}" "Ven en 0 {vdd}"
    lappend L "Vt2 trim2 0 0" "Vt1 trim1 0 0" "Vt0 trim0 0 0"
    lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias"
    lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
    lappend L "xldo vref vreg ibias_ota en vdd 0 ldo" "Rload vreg 0 {70*rfac}"
    lappend L "Ncpd ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n"
    lappend L ".control"
    for {set c 0} {$c < 8} {incr c} {
        foreach b {2 1 0} {
            set v [expr {(($c >> $b) & 1) ? [fcpll::param vdd] : 0}]
            lappend L "alter Vt$b dc=$v"
        }
        lappend L "op" "echo CODE $c \$&v(vreg) \$&v(vref) \$&v(vpre) \$&v(vlo) \$&v(vhi)"
    }
    lappend L ".endc" ".end"
    fcpll::write [file join $dir trim.sp] [join $L \n]
    fcpll::ngspice [file join $dir trim.sp] [file join $dir trim.log]
    set text [fcpll::slurp [file join $dir trim.log]]
    set best -1; set err 1e9
    foreach {-> c v r} [regexp -all -inline -line {^CODE (\d) (\S+) (\S+)} $text] {
        if {abs($v - 0.55) < $err} { set err [expr {abs($v - 0.55)}]; set best $c; set bv $v; set br $r }
    }
    if {$best < 0} { puts stderr "no vref from the trim run"; exit 3 }
    puts stderr "trim code $best: vref [format %.4f $br] V, vreg on 70 ohm [format %.4f $bv] V"
    return $best
}
set trim [pick_trim]

# 50 MHz needs whole cycles after settling: 100 ns to settle (the ring starts at once, the
# ldo's loop settles in tens of ns), 100 ns (5 cycles) measured. The step holds about 60
# points per ring cycle (4 GHz), enough for vreg's 50 MHz content.
set step [expr {$load eq "res" ? "10p" : "4p"}]
deck ripple "DC {vdd} SIN({vdd} 0.02 50meg 0 0 0)" 200n $step
deck lo "DC 0.665" 150n $step
deck hi "DC 0.735" 150n $step

set py [file join $fcpll::root measure regulator.py]
set rc [catch {exec python3 $py $dir $load 2>@ stderr} out]
puts $out
if {$rc} { exit 4 }
