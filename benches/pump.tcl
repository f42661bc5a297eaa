# Detector and pump bench
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib topdeck.tcl]

# the decks to run: all, or those named on the command line (icp loop preset vwin)
set decks {icp loop preset vwin}
if {[llength $argv]} {
    foreach k $argv { if {$k ni $decks} { puts stderr "pump bench: no deck '$k' ($decks)"; exit 2 } }
    set decks $argv
}

set dir [fcpll::workdir pump]
set vdd [fcpll::param vdd]
set tper 4e-9

# vreg and the band holding 4.0 GHz: the loop bench's figures at tt and ss_hot; at ff_cold
# its vref and the band nearest 4.0 GHz at 0.35 V (ring and bank alone, a band scan)
set plan [dict create tt {0.550 3} ss_hot {0.560 1} ff_cold {0.544 7}]
if {[llength [lsearch -all -inline -not -glob $decks icp]] && [dict exists $plan [fcpll::corner_name]]} {
    lassign [dict get $plan [fcpll::corner_name]] vreg band
}

# Outside signoff, include only the cells this bench uses, so that a neighbour's unfinished
# file does not stop it; under signoff the whole netlist comes in.
proc header {dir} {
    set out {}
    foreach l [fcpll::header $dir] {
        if {[regexp {blocks/(\w+)\.sp$} $l -> cell] && $cell ni {pfd cp lpf vwin ring bandbank bias ladder}} { continue }
        lappend out $l
    }
    return [join $out \n]
}

proc supplies {} {
    return "Vvdd vdd_s 0 {vdd}\nRvdd vdd_s vdd 0.1"
}

# A clock source through 50 ohm: 0..VDD, 20 ps edges (10-90 about 16 ps), high for `hi`
# seconds from each rising start in `starts`.
proc clk {name node starts hi} {
    set pts {0 0}
    foreach s $starts {
        lappend pts [format %.6e $s] 0 [format %.6e [expr {$s + 20e-12}]] "{vdd}"
        lappend pts [format %.6e [expr {$s + $hi}]] "{vdd}" [format %.6e [expr {$s + $hi + 20e-12}]] 0
    }
    return "V$name ${node}_s 0 pwl([join $pts { }])\nR$name ${node}_s $node 50\nCw_$node $node 0 {cwire*cfac}"
}

# The ring and its bank on `node`, running on vreg from 50 ps (the real load of vctrl)
proc ring_load {tag node} {
    set n [lmap x {p0 p1 p2 p3 n0 n1 n2 n3} { string cat $x _ $tag }]
    set d "Xr$tag $node vreg ren [join $n { }] 0 ring\n"
    append d "Xb$tag [join $n { }] b4 b3 b2 b1 b0 vreg 0 bandbank\n"
    return $d
}

proc ring_supply {} {
    set d "Vreg vreg_s 0 $::vreg\nRreg vreg_s vreg 0.1\nVren ren 0 pwl(0 0 50p 0 70p {vdd})\n"
    foreach b {4 3 2 1 0} { append d "Vb$b b$b 0 [expr {(($::band >> $b) & 1) ? {{vdd}} : 0}]\n" }
    return $d
}

proc wires {nets} {
    set out {}
    foreach n $nets { lappend out "Cw_$n $n 0 {cwire*cfac}" }
    return [join $out \n]
}

# Write deck `name`.sp (title, header, supplies, then `body`), run `analysis`, write the
# vectors `saves` to `name`.txt, and check the log.
proc run_deck {dir name title body analysis saves} {
    set d "* pump bench, $title\n[header $dir]\n[supplies]\n$body"
    append d ".control\nset wr_singlescale\nset wr_vecnames\n$analysis\n"
    append d "wrdata [file join $dir $name.txt] $saves\n.endc\n.end\n"
    fcpll::write [file join $dir $name.sp] $d
    fcpll::ngspice [file join $dir $name.sp] [file join $dir $name.log]
}

# ---- deck 1: Icp up and down at three vctrl, each pump on its own bias block -------------
if {"icp" in $decks} {
lassign [fcpll::trim_for $dir 0.55] trim vref
set t0 1e-9
set refs {}; set fbs {}
foreach k {0 1 2 3} { lappend refs [expr {$t0 + $k * $tper}] }
lappend fbs [expr {$t0 + 1.5e-9}] [expr {$t0 + $tper + 1.5e-9}]
lappend fbs [expr {$t0 + 2 * $tper - 1.5e-9}] [expr {$t0 + 3 * $tper - 1.5e-9}]
set tstop [expr {$t0 + 3 * $tper + 0.5e-9}]
set d "[clk ref ref $refs 0.5e-9]\n[clk fb fb $fbs 0.5e-9]\nVen en 0 {vdd}\n"
foreach k {2 1 0} { append d "Vt$k trim$k 0 [expr {(($trim >> $k) & 1) ? {{vdd}} : 0}]\n" }
set probes {}
foreach vc {0.25 0.35 0.45} {
    set k [string map {. {}} $vc]
    append d "Xp$k ref fb up$k upb$k dn$k dnb$k inwin$k en vdd 0 pfd\n"
    append d "Xc$k up$k upb$k dn$k dnb$k vc$k vpre$k 0 ib$k en vdd 0 cp\n"
    append d "Xb$k iref$k ib$k ota$k en vdd 0 bias\nNmota$k ota$k ota$k 0 0 nmos_rvt nfin=4 l=20n\n"
    append d "Xl$k iref$k trim2 trim1 trim0 vref$k vpre$k vlo$k vhi$k 0 ladder\n"
    append d "Vc$k vc$k 0 $vc\n[wires [list up$k upb$k dn$k dnb$k inwin$k iref$k ib$k ota$k vref$k vpre$k vlo$k vhi$k]]\n"
    lappend probes "i(Vc$k)"
}
# the start: the deck's operating point with each detector stood in for (outputs held where
# a cleared detector holds them), then each detector's own nodes in its cleared state
set op "* pump bench, deck 1's operating point\n[header $dir]\n[supplies]\n"
append op ".subckt pfd ref fb up upb dn dnb inwin en vdd vss\nRu up vss 1k\nRub upb vdd 1k\n"
append op "Rd dn vss 1k\nRdb dnb vdd 1k\nRi inwin vss 1k\n.ends pfd\n$d[join [fcpll::op_end] \n]\n"
fcpll::write [file join $dir icp_op.sp] $op
fcpll::ngspice [file join $dir icp_op.sp] [file join $dir icp_op.log]
set ics {}
foreach e [fcpll::op_nodes [file join $dir icp_op.log]] {
    if {![regexp {^(xp\d+\.|inwin)} $e]} { lappend ics "v([lindex [split $e =] 0])=[lindex [split $e =] 1]" }
}
if {[llength $ics] < 20} { puts stderr "pump bench: deck 1's operating point gave [llength $ics] nodes"; exit 3 }
set cleared [fcpll::pfd_cleared $dir ""]
foreach vc {0.25 0.35 0.45} {
    set k [string map {. {}} $vc]
    foreach e $cleared {
        lassign [split $e =] node value
        lappend ics "v([regsub {^xpfd\.} $node xp$k.])=$value"
    }
}
append d ".ic [join $ics { }]\n.options method=trap\n"
run_deck $dir icp "deck 1: Icp at vctrl 0.25, 0.35, 0.45 V, each pump on its bias block" $d "tran 1p $tstop 0 2p uic" \
    "v(ref) v(fb) [join $probes { }]"
puts "trim_code = $trim"
puts [format "vref_v = %.6g" $vref]
}

if {"loop" in $decks} {
# ---- deck 2: the detector and pump on the loop filter ----------------------------------------
# offsets of fb after ref, one per cycle (s)
set offs {0 0 0 0 0 0 20e-12 20e-12 100e-12 100e-12 -20e-12 -20e-12 -100e-12 -100e-12}
set refs {}; set fbs {}
set k 0
foreach o $offs {
    lappend refs [expr {$t0 + $k * $tper}]
    lappend fbs [expr {$t0 + $k * $tper + $o}]
    incr k
}
set tstop [expr {$t0 + [llength $offs] * $tper}]
set d "[clk ref ref $refs 2e-9]\n[clk fb fb $fbs 2e-9]\nVen en 0 {vdd}\nVpre vpre 0 0.35\n"
append d "Xp ref fb up upb dn dnb inwin en vdd 0 pfd\nXc up upb dn dnb vctrl vpre 0 ibias en vdd 0 cp\nIib vdd ibias 10u\n"
append d "Vm vctrl vf 0\nXl vf 0 lpf\n"
append d "[ring_supply][ring_load l vf]"
append d "[wires {up upb dn dnb inwin vctrl vf}]\n.ic v(vctrl)=0.35 v(vf)=0.35 v(xl.nz)=0.35 v(xc.dump)=0.35\n"
append d ".options method=trap\n"
run_deck $dir loop "deck 2: pfd + cp + lpf, zero offset then +-20 and +-100 ps" $d "tran 1p $tstop 0 2p uic" \
    "v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(inwin) v(vctrl) v(xc.dump) i(Vm) i(Vvdd)"
}

if {"preset" in $decks} {
# ---- deck 3: preset, leakage, enable -----------------------------------------------------
set d "Vpre vpre 0 0.35\nVpr preset 0 pwl(0 0 1n 0 1.02n {vdd})\nVen en 0 {vdd}\nVoff enoff 0 0\n"
append d "Vhi hi 0 {vdd}\nVlo lo 0 0\n"
append d "* preset into the loop filter (vctrl and the C1 node from 0.20 V)\n"
append d "Xa lo hi lo hi va vpre preset iba en vdd 0 cp\nIiba vdd iba 10u\nXla va 0 lpf\n[ring_supply][ring_load a va]"
append d "* preset into a lumped 10 pF\nXb lo hi lo hi vb vpre preset ibb en vdd 0 cp\nIibb vdd ibb 10u\nCb vb 0 {10p*cfac}\n"
append d "* preset low: leakage of the gate at vctrl 0.25 and 0.45 V (pump idle)\n"
append d "Xd lo hi lo hi vd vpre lo ibd en vdd 0 cp\nIibd vdd ibd 10u\nVd vd 0 0.25\n"
append d "Xe lo hi lo hi ve vpre lo ibe en vdd 0 cp\nIibe vdd ibe 10u\nVe ve 0 0.45\n"
append d "* en low with both switches on: what is left of Icp\n"
append d "Xf hi lo hi lo vf vpre lo ibf enoff vdd 0 cp\nIibf vdd ibf 10u\nVf vf 0 0.35\n"
append d "[wires {va vb}]\n.ic v(va)=0.2 v(xla.nz)=0.2 v(vb)=0.2\n"
append d ".options method=trap\n"
run_deck $dir preset "deck 3: preset into the loop filter and 10 pF, leakage, en low" $d "tran 10p 60n 0 10p uic" \
    "v(preset) v(va) v(xla.nz) v(vb) i(Vd) i(Ve) i(Vf)"
}

if {"vwin" in $decks} {
# ---- deck 4: the window comparators on vctrl (vctrl swept up and down) -------------------
set d "Ven en 0 {vdd}\nVlo vlo 0 0.25\nVhi vhi 0 0.45\nVc vctrl 0 0.15\n"
append d "Xw vctrl vlo vhi vc_lo vc_hi en vdd 0 vwin\n[wires {vc_lo vc_hi}]\n"
run_deck $dir vwin "deck 4: vwin trip points and supply current" $d "dc Vc 0.15 0.55 0.25m" \
    "v(vc_lo) v(vc_hi) i(Vvdd)"
}

set py [file join $fcpll::root measure pump.py]
puts [exec python3 $py $dir $vdd [join $decks ,]]
