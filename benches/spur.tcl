# spur: reference spur, dump tracking and static phase error under mismatch
#
#   FCPLL_CORNER=tt tclsh benches/spur.tcl
#
# The pump runs on its real load: the loop filter and the ring with its bank (running on
# vreg) on vctrl, at vctrl 0.25, 0.35 and 0.45 V. The fb delay of zero net charge per cycle
# is searched there; the spur is one sideband of narrow-band FM, 20 log10(Kvco V(fref) /
# (2 fref)), V(fref) the ripple the balanced current leaves on the filter and the ring.
# Mismatch: 30 named seeds of delvtrand on every device of pfd and cp, at the point of the
# largest nominal balance offset. Each seed's balance starts from the nominal one and takes
# two runs (a Newton step on the nominal slope, then a secant step). The seed runs hold vctrl
# at the point and take a 4 ps largest step: each seed's offset is taken against seed 0 (no
# mismatch) of the same run, added to the nominal balance of the loaded run. fb offsets sit on
# a 1 ps grid: edges of 31 sources a fraction of a picosecond apart stall the time step.
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib mismatch.tcl]

set dir [fcpll::workdir spur]
set root $fcpll::root
set tper 4e-9
set t0 1e-9
set points {0.25 0.35 0.45}
set seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30}
set cpu 0.0
set py [file join $root measure spur.py]

# vreg and the band holding 4.0 GHz (the loop bench's figures at each corner)
set plan [dict create tt {0.563 9} ss_hot {0.591 5} ff_cold {0.551 16}]
lassign [dict get $plan [fcpll::corner_name]] vreg band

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

# one cell's text, from $SIGNOFF_NETLIST or blocks/<cell>.sp
proc cell_text {cell} {
    return [join [fcpll::subckt_body [sources $cell] $cell] \n]
}

# run a deck, its ngspice CPU time added to ::cpu; a failed run is run again as `retry` if given
proc run {dir name text {retry {}}} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set tf [file join $dir $name.cpu]
    fcpll::write $deck $text
    fcpll::spiceinit
    catch {exec /usr/bin/time -f {%U %S} -o $tf ngspice -b $deck < /dev/null >& $log}
    if {![regexp -line {^([0-9.]+) ([0-9.]+)$} [fcpll::slurp $tf] -> u s]} {
        puts stderr "no CPU time for $name"; exit 3
    }
    set ::cpu [expr {$::cpu + $u + $s}]
    if {$retry ne "" && [fcpll::log_problems $log] ne ""} {
        puts "$name failed ([string trim [fcpll::log_problems $log]]): run again"
        run $dir $name $retry
        return
    }
    fcpll::check_log $deck $log
    puts "ran $name: [format %.1f [expr {$u + $s}]] s"
}

# clock through `r` ohm, 20 ps edges, rising at each of `starts`, high `hi`
proc clk {name node starts hi r} {
    set pts {0 0}
    foreach s $starts {
        lappend pts [format %.6e $s] 0 [format %.6e [expr {$s + 20e-12}]] "{vdd}"
        lappend pts [format %.6e [expr {$s + $hi}]] "{vdd}" [format %.6e [expr {$s + $hi + 20e-12}]] 0
    }
    return "V$name ${node}_s 0 pwl([join $pts { }])\nR$name ${node}_s $node $r\nCw_$node $node 0 {cwire*cfac}"
}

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
append d ".options method=trap reltol=1e-3\n.control\nset wr_singlescale\nset wr_vecnames\ntran 1.5p 3n 0 1.5p uic\n"
append d "wrdata [file join $dir kvco.txt] [join $saves { }]\n.endc\n.end\n"
run $dir kvco $d

# ---- nominal pump on its load: pfd, cp, lpf, ring and bank per point --------------------------
# cycles: 0 0 (settle, charge at zero offset), +10 ps (slope), +-20, +-100 ps (tracking, gain)
# fb is the divider's edge: 20 ps through 1 kohm (its output stage)
set offs {0 0 10e-12 20e-12 -20e-12 100e-12 -100e-12}
set refs {}; set fbs {}
set n 0
foreach o $offs { lappend refs [expr {$t0 + $n * $tper}]; lappend fbs [expr {$t0 + $n * $tper + $o}]; incr n }
set d "* spur bench: nominal pfd + cp on the filter and the ring\n[models $dir]\n"
foreach c {pfd cp lpf ring bandbank} { append d "[cell_text $c]\n" }
append d "Vvdd vdd_s 0 {vdd}\nRvdd vdd_s vdd 0.1\nVreg vreg_s 0 $vreg\nRreg vreg_s vreg 0.1\n"
append d "Ven en 0 {vdd}\nVren ren 0 pwl(0 0 50p 0 70p {vdd})\nVpre vpre 0 0.35\nVlo lo 0 0\n[band_bits]"
append d "[clk ref ref $refs 2e-9 50]\n[clk fb fb $fbs 2e-9 1k]\n"
set saves {}; set ics {}
foreach vc $points {
    set k [key $vc]
    append d "Xp$k ref fb up$k upb$k dn$k dnb$k iw$k en vdd 0 pfd\n"
    append d "Xc$k up$k upb$k dn$k dnb$k vo$k vpre lo ib$k en vdd 0 cp\nIib$k vdd ib$k 10u\n"
    append d "Vm$k vo$k vc$k 0\nXl$k vc$k 0 lpf\n"
    append d "Xr$k vc$k vreg ren p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k 0 ring\n"
    append d "Xb$k p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k b4 b3 b2 b1 b0 vreg 0 bandbank\n"
    foreach w "up$k upb$k dn$k dnb$k iw$k vo$k vc$k" { append d "Cw_$w $w 0 {cwire*cfac}\n" }
    lappend ics "v(vc$k)=$vc" "v(xl$k.nz)=$vc" "v(xc$k.dump)=$vc"
    lappend saves "i(Vm$k)" "v(vc$k)" "v(xc$k.dump)"
}
set tstop [expr {$t0 + [llength $offs] * $tper}]
append d ".ic [join $ics { }]\n.option rshunt=1e12\n.options method=trap\n"
append d ".control\nset wr_singlescale\nset wr_vecnames\ntran 1p $tstop 0 2p uic\n"
append d "wrdata [file join $dir load.txt] [join $saves { }]\n.endc\n.end\n"
run $dir load $d

set rfac [fcpll::param rfac]; set cfac [fcpll::param cfac]
if {[catch {exec python3 $py nominal $dir [expr {10.5e3*$rfac}] [expr {9e-12*$cfac}] [expr {0.12e-12*$cfac}]} out]} {
    puts stderr $out; exit 3
}
puts $out

# ---- mismatch seeds: pfd and cp copies per seed, vctrl held at each point ----------------------
# run 1 at the nominal balance, two cycles (settle, measure); run 2 at each seed's Newton step.
# Each copy has its own ref, fb and supply branch, so that the copies load no common net
# like the nominal's; the supply ramps in 0.2 ns (a step from 0 V stalls the first time step).
set copies [file join $dir copies.sp]
set text {}
foreach s [concat 0 $seeds] {
    fcpll::mismatch_write [sources {pfd cp}] $s [file join $dir seed$s.sp] [list s${s}p pfd s${s}c cp]
    append text ".include [file join $dir seed$s.sp]\n"
}

# offset of fb per seed and point: a dict "seed vc" -> s
proc seed_deck {dir name offsets text} {
    global points seeds t0 tper
    set d "* spur bench: mismatch seeds, vctrl held ($name)\n[models $dir]\n$text"
    append d "Vvdd vdd_s 0 pwl(0 0 200p {vdd})\nVen en 0 {vdd}\nVpre vpre 0 0.35\nVlo lo 0 0\n"
    set saves {}; set ics {}
    foreach s [concat 0 $seeds] {
        foreach vc $points {
            if {![dict exists $offsets "$s $vc"]} { continue }
            set o [dict get $offsets "$s $vc"]
            set k s${s}_[key $vc]
            append d "[clk ref$k ref$k [list $t0 [expr {$t0 + $tper}]] 2e-9 50]\n"
            append d "[clk fb$k fb$k [list [expr {$t0 + $o}] [expr {$t0 + $tper + $o}]] 2e-9 1k]\n"
            append d "Rvdd$k vdd_s vdd$k 0.1\n"
            append d "Xp$k ref$k fb$k up$k upb$k dn$k dnb$k iw$k en vdd$k 0 pfd__s${s}p\n"
            append d "Xc$k up$k upb$k dn$k dnb$k vc$k vpre lo ib$k en vdd$k 0 cp__s${s}c\nIib$k vdd$k ib$k 10u\n"
            append d "Vc$k vc$k 0 $vc\n"
            foreach w "up$k upb$k dn$k dnb$k iw$k" { append d "Cw_$w $w 0 {cwire*cfac}\n" }
            lappend saves "i(Vc$k)"
            lappend ics "v(xc$k.dump)=$vc"
        }
    }
    set tstop [expr {$t0 + 2 * $tper}]
    append d ".ic [join $ics { }]\n.option rshunt=1e12\n.options method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append d "tran 1p $tstop 0 4p uic\nwrdata [file join $dir $name.txt] [join $saves { }]\n.endc\n.end\n"
    return $d
}

# balance offsets of the nominal run (nominal.txt: vc offset slope)
proc read_table {path} {
    set out [dict create]
    foreach l [split [string trim [fcpll::slurp $path]] \n] {
        if {[llength $l] != 3} { puts stderr "garbled line in $path: $l"; exit 3 }
        lassign $l a b c
        dict set out "$a $b" $c
    }
    return $out
}

# seeds at the point of the largest nominal offset (the systematic part of the error)
set nom [read_table [file join $dir nominal.txt]]
set worst [lindex $points 0]
foreach vc $points {
    if {abs([dict get $nom "$vc offset"]) > abs([dict get $nom "$worst offset"])} { set worst $vc }
}
puts "seeds at vctrl $worst V"
set offsets [dict create]
set o [expr {floor([dict get $nom "$worst offset"] * 1e12 + 0.5) * 1e-12}]
foreach s [concat 0 $seeds] { dict set offsets "$s $worst" $o }
# a 4 ps largest step, or 2 ps where it stalls (31 copies at ff_cold)
proc seed_run {dir name offsets text} {
    set d [seed_deck $dir $name $offsets $text]
    run $dir $name $d [string map {" 0 4p uic" " 0 2p uic"} $d]
}
seed_run $dir seeds1 $offsets $text
if {[catch {exec python3 $py step $dir} out]} { puts stderr $out; exit 3 }
puts $out

set offsets [read_table [file join $dir step.txt]]
seed_run $dir seeds2 $offsets $text
if {[catch {exec python3 $py final $dir} out]} { puts stderr $out; exit 3 }
puts $out
puts "spur_cpu_min = [format %.2f [expr {$cpu / 60.0}]]"
