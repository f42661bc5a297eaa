#!/usr/bin/env tclsh
# Supply bench: open-loop run on a rippled VDD
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib loopdeck.tcl]
source [file join [file dirname [info script]] lib topdeck.tcl]

set dir [fcpll::workdir supply]
set corner [fcpll::corner_name]

# lock point of N = 16 at 4.0 GHz: band and vctrl from the loop bench (CI run 2; ff_cold by hand)
array set lockpt {tt {9 0.387} ss_hot {5 0.329} ff_cold {16 0.448}}
if {![info exists lockpt($corner)]} { puts stderr "supply: no lock point for corner $corner"; exit 3 }
lassign $lockpt($corner) band vlock
lassign [fcpll::trim_for $dir] trim vref

# The whole loop in lock costs about 84 s of CPU a reference cycle, so this is the
# specification's alternative: the open-loop IP, its TIE times the loop's worst |1/(1+G)|,
# plus the divider's delay modulation times |H|. The dividers run in the same deck.
set settle 6e-9
set ncyc 1
set stop [expr {$settle + $ncyc / 50e6}]
set dc [fcpll::dc_start $dir [dict create band $band trim $trim v $vlock]]
set o [dict create band $band trim $trim n 16 vic $vlock vreg 0.55 dc $dc rstb_t 0.3e-9 \
    tstop $stop tstep 1e-12 out [file join $dir ripple.txt] \
    save {v(ck0) v(ck90) v(fb) v(vreg) v(vdd) v(vctrl) v(xtop.p0)}]
set deck [fcpll::top_deck $dir $o]
# rippled VDD: 20 mV amplitude at 50 MHz (specification, section 3), through the same 0.1 ohm;
# high control bits from the rippled pin through their 50 ohm (R1: VDD-level drivers)
set n [regsub {Vdd vdds 0 \{vdd\}} $deck "Vdd vdds 0 DC {vdd} SIN({vdd} 0.02 50meg 0 0 0)" deck]
if {$n != 1} { puts stderr "supply: supply line not found in the deck"; exit 3 }
regsub -all {(V(?:en_reg|en_loop|en_ring|trim\d|m\d|b\d)) (\S+_s) 0 \{vdd\}} $deck {\1 \2 vdd 0} deck
# vctrl held at the lock point through the loop filter: a weak hold on the filter's capacitor
regsub {\n\.tran } $deck "\nVhold vhs 0 $vlock\nRhold vhs xtop.xlpf.nz 1Meg\n.tran " deck
set sp [file join $dir ripple.sp]
fcpll::write $sp $deck
fcpll::ngspice $sp [file join $dir ripple.log]

set py [file join $fcpll::root measure supply.py]
puts "corner $corner band $band trim $trim vref [format %.4f $vref] vctrl_lock $vlock"
set rc [catch {exec env PYTHONPATH=$fcpll::root python3 $py [file join $dir ripple.txt] 16 $settle $ncyc [expr {$settle}] $vlock 2>@ stderr} out]
puts $out
if {$rc} { exit 4 }
