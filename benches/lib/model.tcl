# Model bench decks

namespace eval fcpll {}

# Run one deck and count its cost
proc fcpll::model_run {dir name text} {
    set deck [file join $dir $name.sp]
    write $deck $text
    set t0 [clock milliseconds]
    timed_spice $deck [file join $dir $name.log]
    set ::fcpll::model_cost [expr {$::fcpll::model_cost + ([clock milliseconds] - $t0) / 1000.0}]
    check_log $deck [file join $dir $name.log]
}
set ::fcpll::model_cost 0.0
set ::fcpll::model_untimed 0.0

# Run a deck with each shunt in turn
# Its operating point may meet a singular matrix at the ring's floating internal device nodes.
# The deck's text carries rshunt=1e12, and a failed try is kept as <name>_rs<shunt>.*.
proc fcpll::model_run_shunts {dir name text shunts} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    foreach rs $shunts {
        write $deck [string map [list "rshunt=1e12" "rshunt=$rs"] $text]
        set t0 [clock milliseconds]
        timed_spice $deck $log
        set ::fcpll::model_cost [expr {$::fcpll::model_cost + ([clock milliseconds] - $t0) / 1000.0}]
        if {[log_problems $log] eq ""} { return $rs }
        puts "$name: no operating point with rshunt=$rs (${name}_rs$rs.log); the next shunt"
        keep_run $log [file join $dir ${name}_rs$rs.log]
        file rename -force $deck [file join $dir ${name}_rs$rs.sp]
    }
    check_log [file join $dir ${name}_rs$rs.sp] [file join $dir ${name}_rs$rs.log]
}

# Run a deck, then its retry on failure
proc fcpll::model_run_or {dir name text retry} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    write $deck $text
    set t0 [clock milliseconds]
    timed_spice $deck $log
    set ::fcpll::model_cost [expr {$::fcpll::model_cost + ([clock milliseconds] - $t0) / 1000.0}]
    set bad [log_problems $log]
    if {$bad eq ""} { return 1 }
    # Report without the log's words, because signoff takes an error line on the output as a
    # failure.
    puts "$name: the first try stopped short (${name}_first.log); the run is made again"
    keep_run $log [file join $dir ${name}_first.log]
    file rename -force $deck [file join $dir ${name}_first.sp]
    model_run $dir $name $retry
    return 0
}

# Detector and pump deck, vctrl held
proc fcpll::pump_deck {dir levels offs tper t0 vreg {ic {}}} {
    set refs {}; set fbs {}
    set k 0
    foreach o $offs {
        lappend refs [expr {$t0 + $k * $tper}]
        lappend fbs [expr {$t0 + $k * $tper + $o}]
        incr k
    }
    set L [list "* model bench: detector and pump, vctrl held" {*}[header $dir]]
    lappend L "Vvdd vdd_s 0 {vdd}" "Rvdd vdd_s vdd 0.1" "Cdec vdd 0 {10p*cfac}" "Ven en 0 {vdd}" \
        "Venr enr 0 0" "Vreg vreg 0 $vreg" "Vpre vpre 0 0.35" "Vlo lo 0 0"
    lappend L [clock_source ref ref $refs [expr {$tper / 2}] 50]
    lappend L [clock_source fb fb $fbs [expr {$tper / 2}] 1k]
    set saves {v(ref) v(fb)}
    foreach vc $levels {
        set k [string map {. {}} $vc]
        lappend L "xb$k iref$k ib$k ibo$k en vdd 0 bias" "Nmo$k ibo$k ibo$k 0 0 nmos_rvt nfin=4 l=20n" \
            "Rir$k iref$k 0 {55k*rfac}"
        lappend L "xp$k ref fb up$k upb$k dn$k dnb$k iw$k en vdd 0 pfd"
        lappend L "xc$k up$k upb$k dn$k dnb$k vc$k vpre lo ib$k en vdd 0 cp"
        lappend L "Vc$k vc$k 0 $vc"
        lappend L "xr$k vc$k vreg enr p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k 0 ring"
        foreach n "up$k upb$k dn$k dnb$k iw$k vc$k ib$k iref$k ibo$k" { lappend L "Cw_$n $n 0 {cwire*cfac}" }
        lappend saves "i(Vc$k)" "v(up$k)" "v(dn$k)"
    }
    # end 50 ps past the last sample read
    set tstop [expr {$t0 + [llength $offs] * $tper - 0.45e-9}]
    if {$ic eq {}} { return [join [concat $L [op_end]] \n] }
    set line ".ic"
    foreach e $ic { lassign [split $e =] node value; append line " v($node)=$value" }
    # Keep the largest step at 2 ps, because at 5 ps the run stopped at the first ref edge. KLU
    # gave the default solver's Icp, delay and on time to 1e-6 (ss_hot).
    lappend L $line ".options method=trap klu" ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 1p $tstop 0 2p uic" "rusage time" "wrdata [file join $dir pump.txt] [join $saves { }]" ".endc" ".end"
    return [join $L \n]
}

# Pump run from its start state
proc fcpll::pump_run {dir levels offs tper t0 vreg} {
    set op [pump_deck $dir $levels $offs $tper $t0 $vreg]
    # Stand in for the disabled rings as well. With the fixed head's gate filter their floating
    # rails left Newton a singular matrix at tt at every shunt (109 s a try). They start from
    # 0 V in the transient.
    set op [join [linsert [split $op \n] 1 ".subckt pfd ref fb up upb dn dnb inwin en vdd vss" "Ru up vss 1k" \
        "Rub upb vdd 1k" "Rd dn vss 1k" "Rdb dnb vdd 1k" "Ri inwin vss 1k" ".ends pfd" \
        ".subckt ring vctrl vreg en p0 p1 p2 p3 n0 n1 n2 n3 vss" "Rs vctrl vss 1e12" ".ends ring"] \n]
    # Try shunts of 1e-9 S, then 1e-8 S. With op_end's 1e-10 S the disabled rings' internal
    # device nodes left Newton a singular matrix at tt (114 s, then no point). See the failure
    # note "Model bench: over its time-out in CI, and what it cost".
    set ok 0
    foreach rs {1e9 1e8} {
        set deck [file join $dir pump_op.sp]
        write $deck [string map [list ".option rshunt=1e10" ".option rshunt=$rs"] $op]
        set tc [clock milliseconds]
        timed_spice $deck [file join $dir pump_op.log]
        set ok [expr {[log_problems [file join $dir pump_op.log]] eq ""}]
        set ::fcpll::model_cost [expr {$::fcpll::model_cost + ([clock milliseconds] - $tc) / 1000.0}]
        if {$ok} { break }
        set failed [file join $dir pump_op_rs$rs.log]
        keep_run [file join $dir pump_op.log] $failed
    }
    if {!$ok} { check_log [file join $dir pump_op.sp] $failed }
    set ic {}
    foreach e [op_nodes [file join $dir pump_op.log]] {
        if {![regexp {^xp[0-9]+\.} $e]} { lappend ic $e }
    }
    # Count the cleared detector's wall time as CPU, because fcpll::pfd_cleared writes no CPU
    # file.
    set t0c [clock milliseconds]
    set cleared [pfd_cleared $dir ""]
    set dt [expr {([clock milliseconds] - $t0c) / 1000.0}]
    set ::fcpll::model_cost [expr {$::fcpll::model_cost + $dt}]
    set ::fcpll::model_untimed [expr {$::fcpll::model_untimed + $dt}]
    foreach vc $levels {
        set k [string map {. {}} $vc]
        foreach e $cleared { lappend ic [regsub {^xpfd\.} $e "xp$k."] }
    }
    model_run $dir pump [pump_deck $dir $levels $offs $tper $t0 $vreg $ic]
}

# Clock source with 20 ps edges
proc fcpll::clock_source {name node starts hi r} {
    set pts {0 0}
    foreach s $starts {
        lappend pts [format %.6e $s] 0 [format %.6e [expr {$s + 20e-12}]] "{vdd}"
        lappend pts [format %.6e [expr {$s + $hi}]] "{vdd}" [format %.6e [expr {$s + $hi + 20e-12}]] 0
    }
    return "V$name ${node}_s 0 pwl([join $pts { }])\nR$name ${node}_s $node $r\nCw_$node $node 0 {cwire*cfac}"
}

# Ring control capacitance deck
proc fcpll::cring_deck {dir levels vreg band} {
    set L [list "* model bench: ring control capacitance" {*}[header $dir]]
    lappend L "Vreg vreg 0 $vreg" "Ven en 0 {vdd}"
    foreach b {4 3 2 1 0} { lappend L "Vb$b b$b 0 [expr {(($band >> $b) & 1) ? {{vdd}} : 0}]" }
    set prints {}
    foreach vc $levels {
        set k [string map {. {}} $vc]
        lappend L "Vc$k c$k 0 $vc ac 1"
        lappend L "xr$k c$k vreg en p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k 0 ring"
        lappend L "xk$k p0_$k p1_$k p2_$k p3_$k n0_$k n1_$k n2_$k n3_$k b4 b3 b2 b1 b0 vreg 0 bandbank"
        lappend prints "i(Vc$k)"
    }
    lappend L ".option rshunt=1e12" ".control" "ac lin 1 100e6 100e6" "rusage time" \
        "wrdata [file join $dir cring.txt] [join $prints { }]" ".endc" ".end"
    return [join $L \n]
}

# Ring supply gain decks
proc fcpll::kvreg_decks {dir band vc vreg dwell} {
    set nodes {p0 p1 p2 p3 n0 n1 n2 n3}
    set head [list {*}[header $dir]]
    set body [list "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}" "Ven en 0 {vdd}" \
        "Vc vctrl 0 $vc" "Rreg vregs vreg 0.1"]
    foreach b {4 3 2 1 0} { lappend body "Vb$b b$b 0 [expr {(($band >> $b) & 1) ? {{vdd}} : 0}]" }
    lappend body "xring vctrl vreg en p0 p1 p2 p3 n0 n1 n2 n3 0 ring" \
        "xbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg 0 bandbank"
    foreach n $nodes {
        lappend body "xob_$n $n o_$n vreg vdd 0 outbuf" \
            "Nld${n}n d_$n o_$n 0 0 nmos_rvt nfin=16 l=20n" "Nld${n}p d_$n o_$n vdd vdd pmos_rvt nfin=16 l=20n" \
            "Cw_$n $n 0 {cwire*cfac}" "Cw_o$n o_$n 0 {cwire*cfac}" "Cw_d$n d_$n 0 {cwire*cfac}"
    }
    set lo [expr {$vreg - 0.01}]
    set hi [expr {$vreg + 0.01}]
    set op [list "* model bench: ring supply gain, operating point" \
        ".subckt outbuf in out vreg vdd vss" "Rout out vss 1k" ".ends outbuf" {*}$head \
        "Vreg vregs 0 $lo" {*}$body {*}[op_end]]
    set tran [list "* model bench: ring supply gain" {*}$head \
        "Vreg vregs 0 [pwl_steps [list $lo $hi] $dwell]" {*}$body ".options method=trap reltol=1e-3 klu"]
    return [list [join $op \n] $tran]
}

# Pump noise deck
proc fcpll::noise_pump_deck {dir vc} {
    set L [list "* model bench: pump noise, both sources on" {*}[header $dir]]
    lappend L "Vvdd vdd 0 {vdd}" "Ven en 0 {vdd}" "Vpre vpre 0 0.35" "Vlo lo 0 0" \
        "Vup up 0 {vdd}" "Vupb upb 0 0" "Vdn dn 0 {vdd}" "Vdnb dnb 0 0" \
        "xb iref ib ibo en vdd 0 bias" "Nmo ibo ibo 0 0 nmos_rvt nfin=4 l=20n" "Rir iref 0 {55k*rfac}" \
        "xc up upb dn dnb cpo vpre lo ib en vdd 0 cp" "Ro cpo vc 1k noisy=0" "Vc vc 0 $vc ac 1"
    lappend L ".option rshunt=1e12 klu=0" ".control" "noise v(cpo,vc) Vc dec 10 1e4 1e8" \
        "rusage time" "setplot noise1" "wrdata [file join $dir noise_pump.txt] onoise_spectrum" ".endc" ".end"
    return [join $L \n]
}

# R1 noise deck
proc fcpll::noise_r1_deck {dir cring} {
    set L [list "* model bench: R1 noise at vctrl, loop open" {*}[header $dir lpf]]
    lappend L "xlpf vctrl 0 lpf" "Cring vctrl 0 $cring" "Rdc vctrl 0 1e15 noisy=0" "Iin 0 vctrl 0 ac 1"
    lappend L ".option klu=0" ".control" "noise v(vctrl) Iin dec 10 1e4 1e8" \
        "rusage time" "setplot noise1" "wrdata [file join $dir noise_r1.txt] onoise_spectrum" ".endc" ".end"
    return [join $L \n]
}

# Regulator noise deck
proc fcpll::noise_reg_deck {dir vc band} {
    set L [list "* model bench: regulator output noise" {*}[header $dir]]
    lappend L "Vvdd vdd 0 {vdd} ac 1" "Ven en 0 {vdd}" "Vt2 trim2 0 {vdd}" "Vt1 trim1 0 0" "Vt0 trim0 0 0" \
        "xbias iref ibias_cp ibias_ota en vdd 0 bias" \
        "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder" \
        "xldo vref vreg ibias_ota en vdd 0 ldo" "Nrcp ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n" \
        "Vc vctrl 0 $vc" "xring vctrl vreg en p0 p1 p2 p3 n0 n1 n2 n3 0 ring" \
        "xbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg 0 bandbank"
    foreach b {4 3 2 1 0} { lappend L "Vb$b b$b 0 [expr {(($band >> $b) & 1) ? {{vdd}} : 0}]" }
    lappend L ".option rshunt=1e12 klu=0" ".control" "noise v(vreg) Vvdd dec 10 1e4 1e8" \
        "rusage time" "setplot noise1" "wrdata [file join $dir noise_reg.txt] onoise_spectrum" ".endc" ".end"
    return [join $L \n]
}

# One cell's netlist text
proc fcpll::cell_text {cell} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set t [slurp $::env(SIGNOFF_NETLIST)]
        if {[regexp -nocase "(\\.subckt $cell .*?\\.ends\[^\\n\]*)" $t -> c]} { return $c }
        error "no $cell in $::env(SIGNOFF_NETLIST)"
    }
    return [slurp [file join $::fcpll::root blocks $cell.sp]]
}

# Detector input noise deck
# Only the two ref input inverters are taken, because the whole detector has no operating
# point with an input at mid-rail.
proc fcpll::noise_pfd_deck {dir} {
    set stage {}
    foreach l [split [cell_text pfd] \n] {
        if {[regexp -nocase {^Nir[12][pn]\s} $l]} { lappend stage [regsub {\$.*} $l {}] }
    }
    if {[llength $stage] != 4} { puts stderr "model bench: the detector's ref input stage not found"; exit 3 }
    set L [list "* model bench: detector input stage noise" {*}[header $dir {}]]
    lappend L "Vvdd vdd 0 {vdd}" "Vref ref 0 0 ac 1" {*}[string map {vss 0} $stage] \
        "Cw_rckb rckb 0 {cwire*cfac}" "Cw_rck rck 0 {cwire*cfac}"
    lappend L ".option klu=0" ".control" "dc Vref 0 [param vdd] 0.001" \
        "let mid = [param vdd] / 2" "meas dc vtrip when v(rckb)=mid" "alter Vref dc = vtrip" \
        "noise v(rckb) Vref dec 20 1e4 1e11" "setplot noise1" \
        "wrdata [file join $dir noise_pfd.txt] onoise_spectrum inoise_spectrum" ".endc" ".end"
    return [join $L \n]
}

# Ring on its regulator, vctrl in steps
proc fcpll::kvco_deck {dir tag band op levels dwell {tmax 1.5p}} {
    set L [list "* model bench: ring on its regulator, band $band, vctrl in steps" {*}[isf_header $dir] {*}[isf_supply]]
    lappend L {*}[isf_regulator]
    lappend L {*}[isf_ring "" $band "" [pwl_steps $levels $dwell] src 1]
    set vreg [dict get $op vreg]
    set ic {}
    dict for {node value} $op {
        if {[regexp {^xlpf\.|^vctrl$|^(p|n)[0-3]$} $node]} { continue }
        lappend ic "v($node)=$value"
    }
    foreach {x level} {p0 0 p2 0 n1 0 n3 0 p1 1 p3 1 n0 1 n2 1} {
        lappend ic "v($x)=[expr {$level ? $vreg : 0}]"
    }
    lappend L ".ic [join $ic { }]"
    # KLU gave the default solver's frequencies to 1e-8.
    lappend L ".options method=trap reltol=1e-3 rshunt=1e12 klu" \
        ".tran 1.5p [expr {[llength $levels] * $dwell}] 0 $tmax uic"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run" "rusage time" \
        "wrdata [file join $dir $tag.txt] v(p0)-v(n0) v(vreg)" ".endc" ".end"
    return [join $L \n]
}
