#!/usr/bin/env tclsh
# Quadrature bench
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib mismatch.tcl]

set dir    [fcpll::workdir quadrature]
set root   $fcpll::root
set vdd    [fcpll::param vdd]
set corner [fcpll::corner_name]
set fcpll::sigvt [fcpll::param sigvt]
foreach f [glob -nocomplain -directory $dir w_*.txt seg_*.txt osc_*.txt] { file delete $f }

set targets {4.0 4.5}
set trim 4

# named seeds
set seeds {
    11 23 37 41 59 67 73 89 97 101 113 127 131 149 157
    163 179 181 199 211 223 233 241 257 263 271 283 293 307 311
}
if {[info exists ::env(FCPLL_QUAD_SEEDS)]} { set seeds [lrange $seeds 0 [expr {$::env(FCPLL_QUAD_SEEDS) - 1}]] }

set nodes {p0 p1 p2 p3 n0 n1 n2 n3}
set insts {xring ring xbank bandbank xob0 outbuf xob90 outbuf xob180 outbuf xob270 outbuf
    xobd1 outbuf xobd3 outbuf xobd5 outbuf xobd7 outbuf xdiv2 div2}
set cpu 0.0

# cell sources for the mismatch copies and draws
if {[info exists ::env(SIGNOFF_NETLIST)]} {
    set srcs [list $::env(SIGNOFF_NETLIST)]
} else {
    set srcs {}
    foreach c {ring bandbank outbuf div2} { lappend srcs [file join $root blocks $c.sp] }
}

# models, temperature and parameters, and the cells named (under signoff, copied out of its
# netlist into cells_<name>.sp, so a deck reads only the cells it uses)
proc models {cells} {
    global dir
    if {![info exists ::env(SIGNOFF_NETLIST)]} {
        return [fcpll::header $dir [lsort -unique [string map {ringbias ring} $cells]]]
    }
    set f [file join $dir cells_[join $cells _].sp]
    set body {}
    foreach c $cells { lappend body {*}[fcpll::subckt_body [list $::env(SIGNOFF_NETLIST)] $c] }
    fcpll::write $f [join $body \n]
    set out {}
    foreach l [fcpll::header $dir] {
        if {$l eq ".include $::env(SIGNOFF_NETLIST)"} { set l ".include $f" }
        lappend out $l
    }
    return $out
}

# run a deck; its CPU time (user and system, from /usr/bin/time) added to ::cpu. With `retry`
# (the deck's text at a smaller step) a run whose log is not clean is run again from it, and
# from `retry2` if that is not clean either; the logs are kept as <name>.first.log and
# <name>.second.log (their text is not echoed: signoff reads the bench's output, and a
# simulator's error text there voids the run).
proc spice {name {retry {}} {retry2 {}}} {
    global dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    if {[catch {fcpll::timed_spice $deck $log} c]} { puts stderr "quadrature: $c"; exit 3 }
    set ::cpu [expr {$::cpu + $c}]
    if {$retry ne "" && [fcpll::log_problems $log] ne ""} {
        set kept [expr {$retry2 ne "" ? "$name.first.log" : "$name.second.log"}]
        file rename -force $log [file join $dir $kept]
        puts "  $name stopped at its step ($kept): run again at a smaller one"
        fcpll::write $deck $retry
        return [spice $name $retry2]
    }
    fcpll::check_log $deck $log
    return [fcpll::slurp $log]
}

# ---- vreg against load: bias, ladder and ldo at the default trim, a DC current sink on vreg
proc vreg_curve {} {
    global trim
    set L [list "* quadrature: vreg against its load, trim $trim" {*}[models {bias ladder ldo}]]
    lappend L "Vdd vdd 0 {vdd}" "Ven en 0 {vdd}"
    foreach k {2 1 0} { lappend L "Vt$k trim$k 0 [expr {(($trim >> $k) & 1) ? {{vdd}} : 0}]" }
    lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias"
    lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
    lappend L "xldo vref vreg ibias_ota en vdd 0 ldo"
    lappend L "Nrcp ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n   \$ the pump's bias diode, as in the top level"
    foreach n {iref ibias_cp ibias_ota vref vpre vlo vhi vreg} { lappend L "Cw_$n $n 0 {cwire*cfac}" }
    lappend L "Iload vreg 0 0"
    lappend L ".option rshunt=1e10" ".dc Iload 0.5m 8m 0.25m"
    lappend L ".control" "run" "print v(vreg) v(vref)" "rusage" ".endc" ".end"
    fcpll::write [file join $::dir vreg_curve.sp] [join $L \n]
    set text [spice vreg_curve]
    set curve {}
    foreach {-> i v r} [regexp -all -inline -line {^\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$} $text] {
        lappend curve $i $v
    }
    if {[llength $curve] < 40} { puts stderr "quadrature: no vreg curve in vreg_curve.log"; exit 3 }
    return $curve
}

# vreg at load current i (A), linear between the swept points; outside the sweep fails
proc vreg_at {i} {
    global curve
    foreach {i0 v0} [lrange $curve 0 end-2] {i1 v1} [lrange $curve 2 end] {
        if {$i1 eq ""} { break }
        if {$i >= $i0 && $i <= $i1} { return [expr {$v0 + ($v1 - $v0) * ($i - $i0) / ($i1 - $i0)}] }
    }
    puts stderr "quadrature: load current [format %.3g $i] A outside the regulator's sweep"; exit 3
}

# ---- the ring's side of the IP, as blocks/fcpll.sp wires it --------------------------------
proc circuit {names band vc vreg} {
    global nodes
    set L {}
    lappend L "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}"
    lappend L "Vvreg vregs 0 [format %.5f $vreg]" "Rvreg vregs vreg 0.1"
    lappend L "Ven ens 0 {vdd}" "Ren ens en 50"
    foreach b {4 3 2 1 0} {
        lappend L "Vb$b b${b}s 0 [expr {(($band >> $b) & 1) ? {{vdd}} : 0}]" "Rb$b b${b}s b$b 50"
    }
    lappend L "xlpf vctrl 0 lpf" "Vhold vhs 0 $vc" "Rhold vhs vctrl 1Meg"
    lappend L "xring vctrl vreg en $nodes 0 [dict get $names xring]"
    lappend L "xbank $nodes b4 b3 b2 b1 b0 vreg 0 [dict get $names xbank]"
    lappend L "xdiv2 p0 d2q d2qb vreg 0 [dict get $names xdiv2]"
    lappend L "Ndvp dvk d2q vreg vreg pmos_rvt nfin=3 l=20n" "Ndvn dvk d2q 0 0 nmos_rvt nfin=3 l=20n"
    foreach {inst node ck} {xob0 p0 ck0 xob90 p2 ck90 xob180 n0 ck180 xob270 n2 ck270
                             xobd1 p1 dmy1 xobd3 p3 dmy3 xobd5 n1 dmy5 xobd7 n3 dmy7} {
        lappend L "$inst $node $ck vreg vdd 0 [dict get $names $inst]"
    }
    foreach ck {ck0 ck90 ck180 ck270} {
        lappend L "Nld_n_$ck ld_$ck $ck 0 0 nmos_rvt nfin=16 l=20n" "Nld_p_$ck ld_$ck $ck vdd vdd pmos_rvt nfin=16 l=20n"
        lappend L "Cw_ld_$ck ld_$ck 0 {cwire*cfac}"
    }
    foreach n [concat $nodes {d2q d2qb dvk vctrl vreg ck0 ck90 ck180 ck270 dmy1 dmy3 dmy5 dmy7}] {
        lappend L "Cw_$n $n 0 {cwire*cfac}"
    }
    return $L
}

# The ring's current sources (ringbias) at their running operating point, as `.ic` entries
# under xring.xheads: its fixed head's gate sits behind an 8 us filter that a start bypasses for
# about 70 ns after enable (start drive for the first 30 ns), so a run from 0 V would spend its
# whole length in the start. The point: ringbias alone, enabled (its delayed enables high, the
# filter in), at the run's vctrl and vreg, vtop held at 0.65 vreg (it sets only the heads'
# drain). At DC the filter passes zh, so the point holds the running gate of the fixed head.
proc ringbias_ic {vc vreg} {
    global dir
    set L [list "* quadrature: ringbias operating point, vctrl $vc V, vreg $vreg V" {*}[models ringbias]]
    lappend L "Vreg vreg 0 [format %.5f $vreg]" "Vc vctrl 0 $vc" "Venr enr 0 [format %.5f $vreg]"
    lappend L "Vtop vtop 0 [format %.4f [expr {0.65 * $vreg}]]" "xheads vctrl vreg enr vtop 0 ringbias"
    lappend L ".control" "op" "print all" "rusage" ".endc" ".end"
    fcpll::write [file join $dir ringbias_op.sp] [join $L \n]
    set text [spice ringbias_op]
    set ic ""
    set n 0
    foreach {-> node value} [regexp -all -inline -line {^(xheads\.[a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$} $text] {
        append ic " v(xring.$node)=$value"
        incr n
    }
    if {$n < 20} { puts stderr "quadrature: ringbias_op.log gave $n nodes"; exit 3 }
    return $ic
}

# The ring's start pattern (its enable clamp's state, one edge pending at stage 0). Each
# buffer's coupling capacitor starts charged near its running value (ring mean about 0.44 vreg,
# the first stage's trip about 0.5 vreg), so its bias settles from close by. The band bank
# starts in its running state: gates and their buffers at the band's code, the lower plates of
# the bits on at 0 V and of the bits off at vreg plus the node's start less the ring's mean
# (`mean`, V). Their pull-ups are weak on purpose (R C much longer than a period): from 0 V the
# plates of the bits off charged for tens of ns, and the ring at tt fell from 4.07 to 3.88 GHz
# over 10 ns with its spacings moving by 0.3 deg (doc/failures/quadrature-statistics.md).
proc start_ic {band vc vreg mean} {
    # supplies at their levels (the fixed head's filter capacitor sits on vreg: from vreg at
    # 0 V it took vreg's first step onto the head's gate); the ring's enable buffer in its
    # running state (en high: e1, enb low; e2, enr at vreg)
    set ic ".ic v(vreg)=$vreg v(vregs)=$vreg v(vdd)=$::vdd v(vdds)=$::vdd v(vctrl)=$vc v(xlpf.nz)=$vc"
    append ic " v(en)=$::vdd v(xring.e1)=0 v(xring.enb)=0"
    # the heads' rail where ringbias's point held it: from 0 V its step reached the fixed
    # head's gate through the 2944-fin heads' overlap capacitance and stayed behind the filter
    append ic " v(xring.vtop)=[format %.4f [expr {0.65 * $vreg}]]"
    append ic " v(xring.e2)=$vreg v(xring.enr)=$vreg[ringbias_ic $vc $vreg]"
    set buffers {p0 xob0 p2 xob90 n0 xob180 n2 xob270 p1 xobd1 p3 xobd3 n1 xobd5 n3 xobd7}
    foreach {n level} {p0 0 p2 0 n1 0 n3 0 p1 1 p3 1 n0 1 n2 1} {
        set v [expr {$level ? $vreg : 0}]
        set b [dict get $buffers $n]
        append ic " v($n)=$v v($b.g)=[expr {$v + 0.06 * $vreg}] v($b.xb)=[expr {$level ? 0 : $vreg}]"
        for {set k 0} {$k < 5} {incr k} {
            set plate [expr {(($band >> $k) & 1) ? 0 : $v - $mean + $vreg}]
            append ic " v(xbank.m$k$n)=[format %.4f $plate]"
        }
    }
    for {set k 0} {$k < 5} {incr k} {
        set on [expr {($band >> $k) & 1}]
        append ic " v(xbank.g$k)=[expr {$on ? $vreg : 0}] v(xbank.b${k}x)=[expr {$on ? 0 : $vreg}]"
    }
    return $ic
}

# the nominal copies (seed 0: the cells as they are, under the copies' names)
set cells0 [file join $dir cells_0.sp]
set names0 [fcpll::mismatch_write $srcs 0 $cells0 $insts]

# ---- one oscillator run from the start pattern: frequency (GHz) and mean load current (A) --
proc osc {band vc} {
    global dir tsearch twin tmax_search tmax_retry tmax_retry2 names0 cells0 vreg_next mean_next
    set vreg $vreg_next
    set tag osc_${band}_[format %.4f $vc]
    set L [list "* quadrature: band $band, vctrl $vc V, vreg [format %.4f $vreg] V" {*}[models lpf] ".include $cells0"]
    lappend L ".options method=trap reltol=1e-4" {*}[circuit $names0 $band $vc $vreg] [start_ic $band $vc $vreg $mean_next]
    set tran ".tran 0.5p $tsearch [expr {$tsearch - $twin}]"
    set E [list ".control" "save v(p0) v(n0) vvreg#branch" "set wr_singlescale" "set wr_vecnames" "option numdgt=12" "run" "rusage"]
    lappend E "let vcm = (v(p0) + v(n0)) / 2" "wrdata [file join $dir $tag.txt] v(p0)-v(n0) vvreg#branch vcm" ".endc" ".end"
    fcpll::write [file join $dir $tag.sp] [join [concat $L [list "$tran $tmax_search uic"] $E] \n]
    spice $tag [join [concat $L [list "$tran $tmax_retry uic"] $E] \n] [join [concat $L [list "$tran $tmax_retry2 uic"] $E] \n]
    set py [file join $::root measure quadrature.py]
    if {[catch {exec env PYTHONPATH=$::root python3 $py osc [file join $dir $tag.txt]} out]} {
        puts stderr "quadrature: no frequency in $tag: $out"; exit 3
    }
    lassign $out f i m
    set vreg_next [vreg_at $i]
    set mean_next $m
    puts "  band $band, vctrl [format %.3f $vc] V, vreg [format %.4f $vreg] V: [format %.4f $f] GHz, [format %.3f [expr {$i * 1e3}]] mA"
    return $f
}

# run lengths: search runs and their saved end; the chain deck's nominal start and one segment
# a seed. A search run's saved end must hold two rising edges of its band: the slowest searched
# is band 15 (band 31, about 1.4 GHz at tt, showed one edge in 1.2 ns).
set tsearch 2.0e-9
set twin    1.2e-9
# Largest steps. The chain reads edges to about 0.05 deg and takes 1 ps. Against the same chain
# at 0.5 ps (its first six seeds at 4.5 GHz, tt) it reads each spacing within 0.059 deg; at
# 1.25 ps within 0.078 deg, but at ff_cold its return segment then read 0.18 deg away from the
# first nominal one (with reltol 1e-3 as well, a seed drifted 0.177 deg); at 2 ps within
# 0.17 deg, with its cycles up to 0.25 deg apart (numerical, not settling;
# doc/failures/quadrature-cost.md). A search run reads only a frequency over about five cycles
# and a mean current: at 2 ps three of them read 0.005-0.024 % below the same runs at 1 ps (tt,
# bands 1, 3 and 15), so it takes 2 ps. Where 2 ps stalls (every search run at ff_cold, node
# vdd within 0.4 ns) it runs again at 1.5 ps, which read the eight ff_cold runs within 0.013 %
# of 1 ps and their currents within 0.002 %, and at 1 ps if that stalls too.
set tmax_chain  1p
set reltol_chain 1e-4
set tmax_retry  1.5p
set tmax_retry2 1p
set tmax_search 2p
# The nominal start settles from the start pattern with about 0.5 ns (the buffers' bias): 3.5 ns.
# A seed's own tail is the buffers' bias moving to the new trip points through Rb and Cc (0.50 ns
# at tt, rfac cfac times it at a corner; the spacings' time constant is about 0.6 Rb Cc). The
# three cycles measured are the last whole ones, so they start between four and three cycles
# before the segment's end: a segment of one Rb Cc and four cycles lets every seed settle for
# at least one Rb Cc. (Rb Cc and three cycles left seed 41 at ff_cold 0.07 ns and a drift of
# 0.150 deg; half Rb Cc and four cycles left the return segment 0.102 deg from the nominal one
# at ss_hot with the ring's larger heads, doc/failures/quadrature-cost.md.)
set tnom    3.5e-9
set vlo 0.25
set vhi 0.45

# the output buffer's bias time constant Rb Cc at the corner, from the cell as the deck reads it
proc cell_value {cell name} {
    global srcs
    set scale [dict create k 1e3 meg 1e6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1]
    foreach l [fcpll::subckt_body $srcs $cell] {
        if {[regexp -nocase "^$name\\s+\\S+\\s+\\S+\\s+\\{(\[0-9.\]+)(meg|\[kmunpf\]?)\\*(rfac|cfac)\\}" $l -> v u f]} {
            return [expr {$v * [dict get $scale [string tolower $u]] * [fcpll::param $f]}]
        }
    }
    puts stderr "quadrature: no $name in the $cell cell"; exit 3
}
set settle [expr {[cell_value outbuf Rb] * [cell_value outbuf Cc]}]

puts "quadrature: corner $corner, trim $trim, [llength $seeds] seeds, buffers' Rb Cc [format %.3f [expr {$settle * 1e9}]] ns"
set curve [vreg_curve]
# the first run's vreg: the regulator at its smallest swept load; each run after it at the
# load the run before drew
set vreg_next [lindex $curve 1]
# the first run's ring mean for the bank's plates: 0.4 vreg, a start only; each run after it
# starts from the mean the run before measured
set mean_next [expr {0.4 * $vreg_next}]
set f15 [osc 15 0.35]
set f0  [osc 0 0.35]
set res {}
# the first band: period taken as linear in the band code through bands 0 and 15 at mid-window
foreach ft $targets {
    set p0 [expr {1.0 / $f0}]
    set p15 [expr {1.0 / $f15}]
    set band [expr {int(round((1.0 / $ft - $p0) / ($p15 - $p0) * 15))}]
    set band [expr {max(0, min(31, $band))}]
    # band and vctrl: two points of the band, vctrl by interpolation, the band moved while
    # the interpolated vctrl falls outside vlo..vhi
    set tried {}
    while 1 {
        set fa [osc $band $vlo]
        set fb [osc $band $vhi]
        lappend tried $band
        set vc [expr {$vlo + ($ft - $fa) / ($fb - $fa) * ($vhi - $vlo)}]
        if {$vc < $vlo && $band < 31 && [expr {$band + 1}] ni $tried} { incr band; continue }
        if {$vc > $vhi && $band > 0 && [expr {$band - 1}] ni $tried} { incr band -1; continue }
        break
    }
    # one more point at the interpolated vctrl, then the secant through the end that brackets
    # the target (the gain is not flat over the window)
    set fc [osc $band $vc]
    set vreg $vreg_next
    set mean $mean_next
    if {$fc > $ft} { lassign [list $vlo $fa] vn fnb } else { lassign [list $vhi $fb] vn fnb }
    if {abs($fc - $fnb) > 1e-4} { set vc [expr {$vc + ($ft - $fc) * ($vc - $vn) / ($fc - $fnb)}] }
    if {$vc < 0.20 || $vc > 0.50} {
        puts stderr "quadrature: $ft GHz not reached in the vctrl window (band $band, vctrl $vc V)"; exit 3
    }

    # the chain deck: nominal, each seed, nominal again; a stop at each segment's end
    set tag [format %.1f $ft]
    set tseg [expr {$settle + 4.0 / ($ft * 1e9)}]
    set segs [list nominal 0 $tnom]
    set t $tnom
    foreach s [concat $seeds return] {
        lappend segs $s $t [expr {$t + $tseg}]
        set t [expr {$t + $tseg}]
    }
    set L [list "* quadrature: $ft GHz, band $band, vctrl $vc V, vreg [format %.4f $vreg] V" {*}[models lpf] ".include $cells0"]
    lappend L ".options method=trap reltol=$reltol_chain" {*}[circuit $names0 $band $vc $vreg] [start_ic $band $vc $vreg $mean]
    lappend L ".tran 0.5p $t 0 $tmax_chain uic"
    lappend L ".control" "save v(ck0) v(ck90) v(ck180) v(ck270) v(p0) v(n0) vvreg#branch"
    foreach {s t0 t1} [lrange $segs 0 end-3] { lappend L "stop when time = $t1" }
    lappend L "run"
    foreach {s t0 t1} [lrange $segs 3 end] {
        lappend L "* seed $s from [format %.4g $t0] s"
        lappend L {*}[fcpll::mismatch_alters $srcs [expr {$s eq "return" ? 0 : $s}] $insts]
        lappend L "resume"
    }
    lappend L "rusage" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    lappend L "wrdata [file join $dir w_$tag.txt] v(ck0) v(ck90) v(ck180) v(ck270) v(p0) v(n0) vvreg#branch"
    lappend L ".endc" ".end"
    fcpll::write [file join $dir chain_$tag.sp] [join $L \n]
    set f [open [file join $dir seg_$tag.txt] w]
    puts $f "# segment t0_s t1_s band vctrl_v vreg_v"
    foreach {s t0 t1} $segs { puts $f "$s $t0 $t1 $band [format %.4f $vc] [format %.5f $vreg]" }
    close $f
    spice chain_$tag
    puts "  $ft GHz: band $band, vctrl [format %.4f $vc] V, vreg [format %.4f $vreg] V; [llength $seeds] seeds run, [format %.1f $cpu] s of ngspice CPU so far"
    lappend res "band_$tag = $band" "vctrl_v_$tag = [format %.4f $vc]" "vreg_v_$tag = [format %.4f $vreg]"
    lappend res "segment_ns_$tag = [format %.4f [expr {$tseg * 1e9}]]"
}

# measure: threshold VDD/2 at the output pins; the regulator's curve for the vreg check
set cf [open [file join $dir vreg_curve.txt] w]
foreach {i v} $curve { puts $cf "$i $v" }
close $cf
set py [file join $root measure quadrature.py]
if {[catch {exec env PYTHONPATH=$root python3 $py $dir [expr {$vdd / 2}] 2>@ stderr} out]} {
    puts stderr "quadrature: measurement failed: $out"; exit 3
}
foreach l $res { puts $l }
puts $out
puts "cpu_core_min = [format %.2f [expr {$cpu / 60.0}]]"
