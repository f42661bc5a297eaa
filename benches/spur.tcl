# spur: reference spur and static phase error under mismatch, pfd + cp + lpf on the ring's load
#
#   FCPLL_CORNER=tt tclsh benches/spur.tcl
#
# ref_spur_dbc = 20 log10(Kvco * V(fref) / (2 fref)): narrow-band FM, one sideband of a tone
# of peak deviation Kvco * V(fref), V(fref) the peak ripple of vctrl at fref.
source [file join [file dirname [info script]] lib common.tcl]

set dir [fcpll::workdir spur]
set vdd [fcpll::param vdd]
set sigvt [fcpll::param sigvt]
set tper 4e-9
set t0 1e-9
set points {0.25 0.35 0.45}
set nseeds [expr {[info exists ::env(FCPLL_SPUR_SEEDS)] ? $::env(FCPLL_SPUR_SEEDS) : 30}]
set root $fcpll::root
set cpu 0.0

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

# one cell's text, from $SIGNOFF_NETLIST or blocks/<cell>.sp
proc cell_text {cell} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set t [fcpll::slurp $::env(SIGNOFF_NETLIST)]
        if {[regexp -nocase "(\\.subckt $cell .*?\\.ends\[^\\n\]*)" $t -> c]} { return $c }
        error "no $cell in $::env(SIGNOFF_NETLIST)"
    }
    return [fcpll::slurp [file join $::fcpll::root blocks $cell.sp]]
}

# a copy of `cell` named cell_suffix, every device offset by sigvt/sqrt(nfin) x N(0,1) of `seed`
# (seed 0: no offset)
proc mismatch_copy {cell suffix seed sigvt} {
    expr {srand($seed * 7919 + [string length $cell])}
    set out {}
    foreach l [split [cell_text $cell] \n] {
        if {[regexp -nocase {^\.subckt\s+(\w+)} $l -> n]} { set l [regsub $n $l ${n}_$suffix] }
        if {$seed && [regexp -nocase {^N\S+ .*nfin=(\d+)} $l -> nf]} {
            set g [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307 * rand())}]
            set dv [format %.6e [expr {$sigvt / sqrt($nf) * $g}]]
            set l [regsub {(nfin=\d+)} $l "\\1 delvtrand=$dv"]
        }
        lappend out $l
    }
    return [join $out \n]
}

proc run {dir name text} {
    fcpll::write [file join $dir $name.sp] $text
    set t0 [clock milliseconds]
    fcpll::ngspice [file join $dir $name.sp] [file join $dir $name.log]
    set w [expr {([clock milliseconds] - $t0) / 1000.0}]
    set ::cpu [expr {$::cpu + $w}]
    return $w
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

# ---- deck 1: C(vctrl) of ring and bank, vreg forced --------------------------------------
set d "* spur bench: ring control capacitance\n[models $dir]\n[cell_text ring]\n[cell_text bandbank]\n"
append d "Vreg vreg 0 $vreg\nVen en 0 {vdd}\n"
foreach b {4 3 2 1 0} { append d "Vb$b b$b 0 [expr {(($band >> $b) & 1) ? {{vdd}} : 0}]\n" }
foreach vc $points {
    set k [string map {. {}} $vc]
    append d "Vc$k c$k 0 $vc ac 1\n"
    append d "xr$k c$k vreg en p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k 0 ring\n"
    append d "xb$k p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k b4 b3 b2 b1 b0 vreg 0 bandbank\n"
}
append d ".option rshunt=1e12\n.control\nac lin 1 100e6 100e6\nprint [join [lmap vc $points {format "i(Vc%s)" [string map {. {}} $vc]}] { }]\n.endc\n.end\n"
run $dir cring $d
set cr {}
set log [fcpll::slurp [file join $dir cring.log]]
foreach vc $points {
    set k [string map {. {}} $vc]
    if {![regexp -nocase "i\\(vc$k\\)\\s*=\\s*(\\S+),(\\S+)" $log -> re im]} {
        if {![regexp -nocase "i\\(vc$k\\)\\s*=\\s*\\S+\\s*,?\\s*(\\S+)" $log -> im]} { puts stderr "no C(vctrl) at $vc"; exit 3 }
    }
    dict set cr $vc [expr {abs($im) / (2 * 3.14159265 * 100e6)}]
}

# ---- deck 2: Kvco, the ring and bank at vctrl -+25 mV (3 ns after en) ------------------------
set d "* spur bench: ring gain\n[models $dir]\n[cell_text ring]\n[cell_text bandbank]\n"
append d "Vreg vreg 0 $vreg\nVen en 0 pwl(0 0 50p 0 70p {vdd})\n"
foreach b {4 3 2 1 0} { append d "Vb$b b$b 0 [expr {(($band >> $b) & 1) ? {{vdd}} : 0}]\n" }
set saves {}
foreach vc $points {
    foreach s {m p} dv {-0.025 0.025} {
        set k [string map {. {}} $vc]$s
        append d "Vc$k c$k 0 [expr {$vc + $dv}]\n"
        append d "xr$k c$k vreg en p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k 0 ring\n"
        append d "xb$k p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k b4 b3 b2 b1 b0 vreg 0 bandbank\n"
        lappend saves "v(p0_$k)"
    }
}
append d ".options method=trap reltol=1e-3\n.control\nset wr_singlescale\nset wr_vecnames\ntran 1.5p 3n 0 1.5p uic\n"
append d "wrdata [file join $dir kvco.txt] [join $saves { }]\n.endc\n.end\n"
run $dir kvco $d

# ---- pump decks: pfd + cp copies on vctrl held at each point ---------------------------------
# cycles: 0 0 (settle, charge at zero offset), +10 ps (slope), +-20, +-100 ps (dump tracking)
# fb is the divider's edge: 20 ps through 1 kohm (its output stage)
proc held_deck {dir seeds offs} {
    global points tper t0 sigvt
    set refs {}; set fbs {}
    set k 0
    foreach o $offs { lappend refs [expr {$t0 + $k * $tper}]; lappend fbs [expr {$t0 + $k * $tper + $o}]; incr k }
    set d "[models $dir]\nVvdd vdd_s 0 {vdd}\nRvdd vdd_s vdd 0.1\nVen en 0 {vdd}\nVpre vpre 0 0.35\nVlo lo 0 0\n"
    append d "[clk ref ref $refs 2e-9 50]\n[clk fb fb $fbs 2e-9 1k]\n"
    set saves {}
    foreach s $seeds {
        append d "[mismatch_copy pfd s$s $s $sigvt]\n[mismatch_copy cp s$s $s $sigvt]\n"
        foreach vc $points {
            set k s${s}_[string map {. {}} $vc]
            append d "Xp$k ref fb up$k upb$k dn$k dnb$k iw$k en vdd 0 pfd_s$s\n"
            append d "Xc$k up$k upb$k dn$k dnb$k vc$k vpre lo ib$k en vdd 0 cp_s$s\nIib$k vdd ib$k 10u\n"
            append d "Vc$k vc$k 0 $vc\n"
            foreach n "up$k upb$k dn$k dnb$k iw$k" { append d "Cw_$n $n 0 {cwire*cfac}\n" }
            lappend saves "i(Vc$k)"
            if {$s == 0} { lappend saves "v(xc$k.dump)" }
        }
    }
    set tstop [expr {$t0 + [llength $offs] * $tper}]
    append d ".options method=trap\n.control\nset wr_singlescale\nset wr_vecnames\ntran 1p $tstop 0 2p uic\n"
    return [list $d $saves]
}

set offs {0 0 10e-12 20e-12 -20e-12 100e-12 -100e-12}
lassign [held_deck $dir 0 $offs] d saves
append d "wrdata [file join $dir held.txt] [join $saves { }]\n.endc\n.end\n"
run $dir held "* spur bench: nominal pfd + cp, vctrl held\n$d"

set f [open [file join $dir cring.json] w]
puts $f "{[join [lmap {k v} $cr {format {"%s": %.6e} $k $v}] {, }]}"
close $f
set rfac [fcpll::param rfac]; set cfac [fcpll::param cfac]
puts [exec python3 [file join $root measure spur.py] $dir [expr {10.5e3*$rfac}] [expr {9e-12*$cfac}] [expr {0.12e-12*$cfac}]]
puts "cost: [format %.2f [expr {$cpu / 60.0}]] core-minutes (sequential runs, wall time)"
