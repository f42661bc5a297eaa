# Reference spur bench
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib mismatch.tcl]
source [file join [file dirname [info script]] lib isf.tcl]
source [file join [file dirname [info script]] lib supplydeck.tcl]

set dir [fcpll::workdir spur]
set root $fcpll::root
set tper 4e-9
set t0 1e-9
set points {0.25 0.35 0.45}
set seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30}
set cpu 0.0
set py [file join $root measure spur.py]

# ---- vreg and the band holding 4.0 GHz at the corner ---------------------------------------
# vreg: the regulator's operating point at the default trim (3'b100), loaded by the ring and
# bank enabled at vpre. Band: a scan of the ring and bank on that vreg with their buffers and
# the divider tap as loads, the band nearest 4.0 GHz at vpre (the controller's band search).
set banddir [file join $dir band]
file mkdir $banddir
set bandops [dict create 16 [fcpll::isf_op $banddir 16 0.35]]
if {[catch {fcpll::supply_band $banddir 0.35 [dict get $bandops 16 vreg] 4.0e9 bandops} found]} {
    puts stderr "spur: band scan: $found"; exit 3
}
lassign $found band fband
set vreg [format %.4f [dict get $bandops $band vreg]]
puts "vreg_v = $vreg"
puts "band = $band"
puts "f_band_vpre_ghz = [format %.4f [expr {$fband / 1e9}]]"

# header lines without the cells: the bench includes its own copies
proc models {dir} {
    set out {}
    foreach l [fcpll::header $dir] {
        if {[regexp {blocks/\w+\.sp$} $l]} { continue }
        if {[info exists ::env(SIGNOFF_NETLIST)] && $l eq ".include $::env(SIGNOFF_NETLIST)"} { continue }
        lappend out $l
    }
    return [join $out \n]
}

# the files holding the cells
proc sources {cells} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} { return [list $::env(SIGNOFF_NETLIST)] }
    return [lmap c $cells { file join $::fcpll::root blocks $c.sp }]
}

# one cell's text, from $SIGNOFF_NETLIST or blocks/<cell>.sp, with the subcircuits it
# instantiates from the same file ahead of it (the ring's ringbias)
proc cell_text {cell {srcs {}}} {
    if {![llength $srcs]} { set srcs [sources $cell] }
    set body [fcpll::subckt_body $srcs $cell]
    set out {}
    foreach l $body {
        if {[regexp -nocase {^\s*x\S+\s+.*\s(\S+)\s*$} $l -> child]
            && ![catch {fcpll::subckt_body $srcs $child}]} {
            lappend out [cell_text $child $srcs]
        }
    }
    return [join [concat $out $body] \n]
}

# write and run a deck <name>.sp into <name>.log; its CPU seconds (user and system, from
# /usr/bin/time) are added to ::cpu and returned; the log is not judged here
proc timed {dir name text} {
    set deck [file join $dir $name.sp]
    fcpll::write $deck $text
    if {[catch {fcpll::timed_spice $deck [file join $dir $name.log]} sec]} { puts stderr $sec; exit 3 }
    set ::cpu [expr {$::cpu + $sec}]
    return $sec
}

# run a deck, its ngspice CPU time added to ::cpu; a failed run is run again as `retry` if given
proc run {dir name text {retry {}}} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set sec [timed $dir $name $text]
    if {$retry ne "" && [fcpll::log_problems $log] ne ""} {
        # the log's text is not echoed: a simulator's error text in the output voids the run
        file rename -force $log [file join $dir $name.first.log]
        puts "$name stopped ($name.first.log): run again at the smaller step"
        run $dir $name $retry
        return
    }
    fcpll::check_log $deck $log
    puts "ran $name: [format %.1f $sec] s"
}

# clock through `r` ohm, 20 ps edges, rising at each of `starts`, falling at each of `falls`
proc clk {name node starts falls r} {
    set pts {0 0}
    foreach s $starts f $falls {
        lappend pts [format %.6e $s] 0 [format %.6e [expr {$s + 20e-12}]] "{vdd}"
        lappend pts [format %.6e $f] "{vdd}" [format %.6e [expr {$f + 20e-12}]] 0
    }
    return "V$name ${node}_s 0 pwl([join $pts { }])\nR$name ${node}_s $node $r\nCw_$node $node 0 {cwire*cfac}"
}

# falls `hi` after each of `refs`: fb falls with ref, since edges a few ps apart stall the step
proc falls {refs hi} { lmap r $refs { expr {$r + $hi} } }

proc key {vc} { string map {. {}} $vc }

proc band_bits {} {
    set d ""
    foreach b {4 3 2 1 0} { append d "Vb$b b$b 0 [expr {(($::band >> $b) & 1) ? {{vdd}} : 0}]\n" }
    return $d
}

# ---- C(vctrl) of ring and bank, AC at the operating point ------------------------------------
set d "* spur bench: ring control capacitance\n[models $dir]\n[cell_text ring]\n[cell_text bandbank]\n"
append d "Vreg vreg 0 $vreg\nVen en 0 {vdd}\n[band_bits]"
foreach vc $points {
    set k [key $vc]
    append d "Vc$k c$k 0 $vc ac 1\n"
    append d "xr$k c$k vreg en p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k 0 ring\n"
    append d "xb$k p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k b4 b3 b2 b1 b0 vreg 0 bandbank\n"
}
append d ".option rshunt=1e12\n.control\nac lin 1 100e6 100e6\nprint [join [lmap vc $points {format "i(Vc%s)" [key $vc]}] { }]\n.endc\n.end\n"
run $dir cring $d
set cr {}
set log [fcpll::slurp [file join $dir cring.log]]
foreach vc $points {
    set k [key $vc]
    if {![regexp -nocase "i\\(vc$k\\)\\s*=\\s*(\\S+),(\\S+)" $log -> re im]} {
        if {![regexp -nocase "i\\(vc$k\\)\\s*=\\s*\\S+\\s*,?\\s*(\\S+)" $log -> im]} { puts stderr "no C(vctrl) at $vc"; exit 3 }
    }
    dict set cr $vc [expr {abs($im) / (2 * 3.14159265 * 100e6)}]
}
set f [open [file join $dir cring.json] w]
puts $f "{[join [lmap {k v} $cr {format {"%s": %.6e} $k $v}] {, }]}"
close $f

# ---- Kvco: the ring and bank at vctrl -+25 mV (3 ns after en) --------------------------------
# Largest step 4 ps, about 57 steps a cycle at 4.4 GHz: the gain is a difference of two rings'
# frequencies, and at 5 ps it read within 0.26 % of the 3 ps run at every point (tt).
set d "* spur bench: ring gain\n[models $dir]\n[cell_text ring]\n[cell_text bandbank]\n"
append d "Vreg vreg 0 $vreg\nVen en 0 pwl(0 0 50p 0 70p {vdd})\n[band_bits]"
set saves {}
foreach vc $points {
    foreach s {m p} dv {-0.025 0.025} {
        set k [key $vc]$s
        append d "Vc$k c$k 0 [expr {$vc + $dv}]\n"
        append d "xr$k c$k vreg en p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k 0 ring\n"
        append d "xb$k p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k b4 b3 b2 b1 b0 vreg 0 bandbank\n"
        lappend saves "v(p0_$k)"
    }
}
append d ".options method=trap reltol=1e-3\n.control\nset wr_singlescale\nset wr_vecnames\ntran 1.5p 3n 0 4p uic\n"
append d "wrdata [file join $dir kvco.txt] [join $saves { }]\n.endc\n.end\n"
run $dir kvco $d

# ---- pump operating points: the bias nodes of every copy, to start the runs settled ---------
# The pump's mirror gates settle over about 1 ns from 0 V, so the runs start from the idle
# pump's operating point at the point (pfd + cp has none, so the cp alone), per seed copy.
set copies {}
foreach s [concat 0 $seeds] {
    fcpll::mismatch_write [sources {pfd cp}] $s [file join $dir seed$s.sp] [list s${s}p pfd s${s}c cp]
    append copies ".include [file join $dir seed$s.sp]\n"
}

# node voltages of the idle cp of each seed in `list` at `vc`: dict seed -> {node value ...};
# "" when the operating point fails
proc pump_op_run {dir name vc text list} {
    set d "* spur bench: idle pump operating points at $vc V\n[models $dir]\n$text"
    append d "Vvdd vdd 0 {vdd}\nVen en 0 {vdd}\nVpre vpre 0 0.35\nVlo lo 0 0\nVhi hi 0 {vdd}\nVc vc 0 $vc\n"
    foreach s $list {
        append d "Xcs$s lo hi lo hi vc vpre lo ibs$s en vdd 0 cp__s${s}c\nIib$s vdd ibs$s 10u\n"
    }
    append d ".option rshunt=1e12\n.control\nop\nprint all\n.endc\n.end\n"
    set log [file join $dir $name.log]
    timed $dir $name $d
    if {[fcpll::log_problems $log] ne ""} { return "" }
    set out [dict create]
    set text [fcpll::slurp $log]
    foreach {-> s n v} [regexp -all -inline -line {^xcs(\d+)\.(\w+) = (\S+)$} $text] { dict set out $s $n $v }
    foreach {-> s v} [regexp -all -inline -line {^ibs(\d+) = (\S+)$} $text] { dict set out $s ibias $v }
    foreach s $list {
        if {![dict exists $out $s ibias] || ![dict exists $out $s dump]} { return "" }
    }
    return $out
}

# the same for every seed: groups of eight, a failed group one seed at a time (31 copies in
# one operating point fail to converge at tt, 0.35 V)
proc pump_op {dir name vc text} {
    global seeds
    set all [concat 0 $seeds]
    set out [dict create]
    for {set i 0} {$i < [llength $all]} {incr i 8} {
        set group [lrange $all $i [expr {$i + 7}]]
        set r [pump_op_run $dir ${name}_$i $vc $text $group]
        if {$r eq ""} {
            foreach s $group {
                set r1 [pump_op_run $dir ${name}_s$s $vc $text [list $s]]
                if {$r1 eq ""} { puts stderr "$name: no operating point of seed $s (see [file join $dir ${name}_s$s.log])"; exit 3 }
                set out [dict merge $out $r1]
            }
        } else {
            set out [dict merge $out $r]
        }
    }
    puts "ran $name: operating points of [dict size $out] copies"
    return $out
}

# .ic entries setting instance `inst` to its operating point `nodes`, its ibias port `ib`
proc op_ic {inst ib nodes} {
    set out {}
    dict for {n v} $nodes {
        if {$n eq "ibias"} { lappend out "v($ib)=$v" } else { lappend out "v($inst.$n)=$v" }
    }
    return $out
}

set ops [dict create]
foreach vc $points { dict set ops $vc [pump_op $dir op[key $vc] $vc $copies] }

# ---- nominal pump on its load: pfd, cp, lpf, ring and bank, one deck per point ---------------
# cycles: settle at 0, -3 and +3 ps (balance), +-20 and +-100 ps (tracking, gains)
# fb is the divider's edge: 20 ps through 1 kohm (its output stage)
set offs {0 -3e-12 3e-12 20e-12 -20e-12 100e-12 -100e-12}
set refs {}; set fbs {}
set n 0
foreach o $offs { lappend refs [expr {$t0 + $n * $tper}]; lappend fbs [expr {$t0 + $n * $tper + $o}]; incr n }
set tstop [expr {$t0 + [llength $offs] * $tper}]
foreach vc $points {
    set k [key $vc]
    set d "* spur bench: nominal pfd + cp on the filter and the ring, vctrl $vc V\n[models $dir]\n"
    foreach c {pfd cp lpf ring bandbank} { append d "[cell_text $c]\n" }
    append d "Vvdd vdd_s 0 {vdd}\nRvdd vdd_s vdd 0.1\nVreg vreg_s 0 $vreg\nRreg vreg_s vreg 0.1\n"
    append d "Ven en 0 {vdd}\nVren ren 0 pwl(0 0 50p 0 70p {vdd})\nVpre vpre 0 0.35\nVlo lo 0 0\n[band_bits]"
    append d "[clk ref ref $refs [falls $refs 2e-9] 50]\n[clk fb fb $fbs [falls $refs 2e-9] 1k]\n"
    append d "Xp ref fb up upb dn dnb iw en vdd 0 pfd\n"
    append d "Xc up upb dn dnb vo vpre lo ib en vdd 0 cp\nIib vdd ib 10u\n"
    append d "Vm vo vc 0\nXl vc 0 lpf\n"
    append d "Xr vc vreg ren p0 p1 p2 p3 n0 n1 n2 n3 0 ring\n"
    append d "Xb p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg 0 bandbank\n"
    foreach w {up upb dn dnb iw vo vc} { append d "Cw_$w $w 0 {cwire*cfac}\n" }
    set ics [concat "v(vc)=$vc v(xl.nz)=$vc" [op_ic xc ib [dict get $ops $vc 0]]]
    append d ".ic [join $ics { }]\n.option rshunt=1e12\n.options method=trap klu\n"
    append d ".control\nset wr_singlescale\nset wr_vecnames\ntran 1p $tstop 0 3p uic\n"
    append d "wrdata [file join $dir load$k.txt] i(Vm) v(vc) v(xc.dump) v(up) v(dn)\n.endc\n.end\n"
    run $dir load$k $d
}

# filter values from the lpf cell, with the corner's spread
proc lpf_value {name} {
    set scale [dict create k 1e3 p 1e-12 f 1e-15 n 1e-9 u 1e-6 {} 1]
    foreach l [split [cell_text lpf] \n] {
        if {[regexp -nocase "^$name\\s+\\S+\\s+\\S+\\s+\\{(\[0-9.\]+)(\[kpfnu\]?)\\*(rfac|cfac)\\}" $l -> v u f]} {
            return [expr {$v * [dict get $scale [string tolower $u]] * [fcpll::param $f]}]
        }
    }
    puts stderr "no $name in the lpf cell"; exit 3
}
if {[catch {exec python3 $py nominal $dir [fcpll::param vdd] [lpf_value R1] [lpf_value C1] [lpf_value C2]} out]} {
    puts stderr $out; exit 3
}
puts $out

# ---- mismatch seeds: pfd and cp copies per seed, vctrl held, one run per point ----------------
# Each copy has its own ref, fb and supply branch, so that the copies load no common net
# like the nominal's; the supply ramps in 0.2 ns (a step from 0 V stalls the first time step).
# Short cycles: at these offsets the charge against seed 0 settles within 0.2 ns of the edge.
# The first ref edge comes 0.2 ns after the supply's ramp: with 0.4 ns the seeds at 0.25 V (tt)
# read within 0.002 ps of the same run with 0.6 ns (doc/failures/spur-cost.md).
set tseed 0.8e-9
set t0seed 0.4e-9

# a seed deck at `vc`: fb at `lo` for the settling and the first cycle, `hi` for the second
proc seed_deck {dir name vc lo hi text} {
    global seeds tseed t0seed
    set d "* spur bench: mismatch seeds, vctrl held at $vc V\n[models $dir]\n$text"
    append d "Vvdd vdd_s 0 pwl(0 0 200p {vdd})\nVen en 0 {vdd}\nVpre vpre 0 0.35\nVlo lo 0 0\n"
    set refs [list $t0seed [expr {$t0seed + $tseed}] [expr {$t0seed + 2 * $tseed}]]
    set fbs [list [expr {$t0seed + $lo}] [expr {$t0seed + $tseed + $lo}] [expr {$t0seed + 2 * $tseed + $hi}]]
    set saves {}; set ics {}
    foreach s [concat 0 $seeds] {
        set k s$s
        append d "[clk ref$k ref$k $refs [falls $refs 0.4e-9] 50]\n[clk fb$k fb$k $fbs [falls $refs 0.4e-9] 1k]\n"
        append d "Rvdd$k vdd_s vdd$k 0.1\n"
        append d "Xp$k ref$k fb$k up$k upb$k dn$k dnb$k iw$k en vdd$k 0 pfd__s${s}p\n"
        append d "Xc$k up$k upb$k dn$k dnb$k vc$k vpre lo ib$k en vdd$k 0 cp__s${s}c\nIib$k vdd$k ib$k 10u\n"
        append d "Vc$k vc$k 0 $vc\n"
        foreach w "up$k upb$k dn$k dnb$k iw$k" { append d "Cw_$w $w 0 {cwire*cfac}\n" }
        lappend saves "i(Vc$k)"
        set ics [concat $ics [op_ic xc$k ib$k [dict get $::ops $vc $s]]]
    }
    set tstop [expr {$t0seed + 3 * $tseed - 0.5e-9}]
    append d ".ic [join $ics { }]\n.option rshunt=1e12\n.options method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append d "tran 1p $tstop 0 3p uic\nwrdata [file join $dir $name.txt] [join $saves { }]\n.endc\n.end\n"
    return $d
}

# balance offsets of the nominal runs (nominal.txt: vc offset|slope value)
proc read_table {path} {
    set out [dict create]
    foreach l [split [string trim [fcpll::slurp $path]] \n] {
        if {[llength $l] != 3} { puts stderr "garbled line in $path: $l"; exit 3 }
        lassign $l a b c
        dict set out "$a $b" $c
    }
    return $out
}

# run each point's seeds at a 3 ps largest step, or 2 ps where it stalls: a larger step
# stalls at the first ref edge (the 50 ohm source into the detector's input is a stiff node)
set nom [read_table [file join $dir nominal.txt]]
set grid {}
foreach vc $points {
    set k [key $vc]
    set o [expr {floor([dict get $nom "$vc offset"] * 1e12 + 0.5)}]
    set lo [expr {($o - 3) * 1e-12}]; set hi [expr {($o + 3) * 1e-12}]
    lappend grid "$vc $lo $hi"
    set d [seed_deck $dir seeds$k $vc $lo $hi $copies]
    run $dir seeds$k $d [string map {" 0 3p uic" " 0 2p uic"} $d]
}
fcpll::write [file join $dir grid.txt] "[join $grid \n]\n"
if {[catch {exec python3 $py seeds $dir $tseed $t0seed} out]} { puts stderr $out; exit 3 }
puts $out
puts "spur_cpu_min = [format %.2f [expr {($cpu + $fcpll::isf_cpu) / 60.0}]]"
