# Divider and output buffer bench
source [file join [file dirname [info script]] lib common.tcl]

set dir [fcpll::workdir divider]
set vdd [fcpll::param vdd]
set vreg 0.55

# Outside signoff, include only the three cells this bench uses, so that a neighbour's
# unfinished file does not stop it; under signoff the whole netlist comes in.
proc header {dir} {
    set out {}
    foreach l [fcpll::header $dir] {
        if {[regexp {blocks/(\w+)\.sp$} $l -> cell] && $cell ni {div2 divn outbuf}} { continue }
        lappend out $l
    }
    return [join $out \n]
}

proc supplies {vreg} {
    return "Vvreg vreg_s 0 $vreg\nRvreg vreg_s vreg 0.1\nVvdd vdd_s 0 {vdd}\nRvdd vdd_s vdd 0.1"
}

# A ring-like clock: trapezoid with 0.3 T edges, 0..vreg.
proc ringclk {name node f vreg} {
    set t [expr {1.0 / $f}]
    set tr [expr {0.3 * $t}]
    set pw [expr {0.2 * $t}]
    return "$name $node 0 pulse(0 $vreg 10p $tr $tr $pw $t)"
}

# ---- deck 1: the whole divider at two input frequencies -------------------------------
set runs [dict create 5g5 5.5e9 3g0 3.0e9]
set cfg_runs {}
foreach {tag f} $runs {
    set t [expr {1.0 / $f}]
    # rstb low for 14 input cycles (the counter flushes in 5 divn clocks = 10 input cycles),
    # then 62 cycles: the first out edge and three whole periods at N = 18
    set trel [expr {14 * $t}]
    set tstop [expr {$trel + 62 * $t}]
    set hmax [expr {$t / 150}]
    set deck [file join $dir div_$tag.sp]
    set d "* divider: div2 + divn, four ratios, input [expr {$f / 1e9}] GHz\n[header $dir]\n"
    append d "[supplies $vreg]\n[ringclk Vclk clks $f $vreg]\n"
    append d "Vrst rsts 0 pwl(0 0 $trel 0 [expr {$trel + 20e-12}] {vdd})\nRrst rsts rstb 50\n"
    append d "Cw_rstb rstb 0 {cwire*cfac}\n"
    foreach m {0 1 2 3} {
        set m1 [expr {$m >> 1 ? "vdd" : "0"}]
        set m0 [expr {$m & 1 ? "vdd" : "0"}]
        append d "Rclk$m clks clk$m 100\nCw_clk$m clk$m 0 {cwire*cfac}\n"
        append d "Xd2_$m clk$m q$m qb$m vreg 0 div2\n"
        append d "Cw_q$m q$m 0 {cwire*cfac}\nCw_qb$m qb$m 0 {cwire*cfac}\n"
        append d "Xdn_$m q$m $m1 $m0 rstb out$m vreg vdd 0 divn\n"
        append d "Cw_out$m out$m 0 {cwire*cfac}\n"
        append d "Nlp$m fbi$m out$m vdd vdd pmos_rvt nfin=4 l=20n\nNln$m fbi$m out$m 0 0 nmos_rvt nfin=4 l=20n\n"
        append d "Cw_fbi$m fbi$m 0 {cwire*cfac}\n"
    }
    append d ".options method=trap\n.control\ntran 0.5p $tstop 0 $hmax uic\n"
    append d "wrdata [file join $dir div_$tag.txt] v(clk0) v(rstb) v(out0) v(q0) v(out1) v(q1) v(out2) v(q2) v(out3) v(q3)\n"
    set t0 [expr {$trel + 4 * $t}]
    append d "meas tran ivreg avg i(Vvreg) from=$t0 to=$tstop\nmeas tran ivdd avg i(Vvdd) from=$t0 to=$tstop\n"
    append d "let res = vector(3)\nlet res\[1\] = -ivreg\nlet res\[2\] = -ivdd\n"
    append d "wrdata [file join $dir divpow_$tag.txt] res\n.endc\n.end\n"
    fcpll::write $deck $d
    fcpll::ngspice $deck [file join $dir div_$tag.log]
    lappend cfg_runs "\"$tag\": {\"f_ghz\": [expr {$f / 1e9}]}"
}

# ---- deck 2: div2 alone, maximum toggle frequency --------------------------------------
set freqs {4.0 5.0 5.5 6.0 7.0 8.0 10.0 12.0 14.0}
set deck [file join $dir fmax.sp]
set d "* div2 maximum input frequency\n[header $dir]\n[supplies $vreg]\n"
set vecs {}
foreach f $freqs {
    set k [string map {. p} $f]
    append d "[ringclk Vc$k cs$k [expr {$f * 1e9}] $vreg]\nRc$k cs$k c$k 100\nCw_c$k c$k 0 {cwire*cfac}\n"
    append d "Xd$k c$k q$k qb$k vreg 0 div2\nCw_q$k q$k 0 {cwire*cfac}\nCw_qb$k qb$k 0 {cwire*cfac}\n"
    # divn's clock input (3+3 fins on vreg) as q's load
    append d "Nlp$k ql$k q$k vreg vreg pmos_rvt nfin=3 l=20n\nNln$k ql$k q$k 0 0 nmos_rvt nfin=3 l=20n\n"
    append d "Cw_ql$k ql$k 0 {cwire*cfac}\n"
    lappend vecs v(c$k) v(q$k)
}
append d ".options method=trap\n.control\ntran 0.25p 6n 0 0.5p uic\nwrdata [file join $dir fmax.txt] $vecs\n.endc\n.end\n"
fcpll::write $deck $d
fcpll::ngspice $deck [file join $dir fmax.log]

# ---- deck 3: outbuf at 4.5 GHz into the clock driver's input ---------------------------
# Run at the corner's VDD, then at VDD -/+ 20 mV (the ripple's amplitude) for the delay's
# supply sensitivity: only the level restorer and the output stage sit on VDD (R2).
set f 4.5e9
set t [expr {1.0 / $f}]
set tstop [expr {30 * $t}]
set t0 [expr {10 * $t}]
foreach {tag dv} {nom 0 lo -0.02 hi 0.02} {
    set deck [file join $dir outbuf_$tag.sp]
    set d "* outbuf at 4.5 GHz into a 16+16 fin inverter on VDD, VDD offset $dv V\n[header $dir]\n"
    append d "Vvreg vreg_s 0 $vreg\nRvreg vreg_s vreg 0.1\nVvdd vdd_s 0 {vdd+($dv)}\nRvdd vdd_s vdd 0.1\n"
    append d "Vvddl vddl_s 0 {vdd}\nRvddl vddl_s vddl 0.1\n"
    append d "[ringclk Vin ins $f $vreg]\nRin ins in 100\nCw_in in 0 {cwire*cfac}\n"
    append d "Xob in out vreg vdd 0 outbuf\nCw_out out 0 {cwire*cfac}\n"
    append d "Nldp drv out vddl vddl pmos_rvt nfin=16 l=20n\nNldn drv out 0 0 nmos_rvt nfin=16 l=20n\n"
    append d "Cw_drv drv 0 {cwire*cfac}\nCdrv drv 0 {2e-15*cfac}\n"
    # static copies: input held at vreg, and at 0, each on its own VDD source
    append d "Xsh vreg oh vreg vddh 0 outbuf\nXsl 0 ol vreg vddo 0 outbuf\n"
    append d "Vsh vddh 0 {vdd}\nVsl vddo 0 {vdd}\nCw_oh oh 0 {cwire*cfac}\nCw_ol ol 0 {cwire*cfac}\n"
    append d ".options method=trap\n.control\ntran 0.25p $tstop 0 0.5p uic\n"
    append d "wrdata [file join $dir outbuf_$tag.txt] v(in) v(out)\n"
    append d "meas tran ivreg avg i(Vvreg) from=$t0 to=$tstop\nmeas tran ivdd avg i(Vvdd) from=$t0 to=$tstop\n"
    append d "meas tran ish avg i(Vsh) from=$t0 to=$tstop\nmeas tran isl avg i(Vsl) from=$t0 to=$tstop\n"
    append d "let res = vector(5)\nlet res\[1\] = -ivreg\nlet res\[2\] = -ivdd\nlet res\[3\] = -ish\nlet res\[4\] = -isl\n"
    append d "wrdata [file join $dir outbuf_pow_$tag.txt] res\n.endc\n.end\n"
    fcpll::write $deck $d
    fcpll::ngspice $deck [file join $dir outbuf_$tag.log]
}

fcpll::write [file join $dir config.json] \
    "{\"runs\": {[join $cfg_runs {, }]}, \"fmax_ghz\": \[[join $freqs {, }]\], \"outbuf_ghz\": 4.5}"
set py [file join $fcpll::root measure divider.py]
puts -nonewline [exec python3 $py $dir $vdd $vreg]
