# Band search against an exhaustive search
set src [open [file join [file dirname [info script]] .. benches loop.tcl]]
set text [read $src]
close $src
if {![regexp {(proc find_band .*?\n\}\n)} $text -> body]} { error "no find_band in benches/loop.tcl" }
eval $body
proc f_vpre {band} {
    global fcache runs
    if {![info exists fcache($band)]} { incr runs; set fcache($band) [model $band] }
    return $fcache($band)
}
# model banks f(k) = f0 / (1 + a k + bow sin(k / 5))
foreach {f0 a bow} {6.6e9 0.055 0.0 5.6e9 0.06 -0.03 7.6e9 0.05 0.05} {
    proc model {k} "expr {$f0 / (1 + $a * \$k + $bow * sin(\$k / 5.0))}"
    foreach target {2.0e9 3.0e9 4.0e9 4.5e9 5.0e9 8.0e9} {
        array unset fcache
        set runs 0
        set band [lindex [find_band $target] 0]
        set best 0
        for {set k 1} {$k < 32} {incr k} {
            if {abs([model $k] - $target) < abs([model $best] - $target)} { set best $k }
        }
        # one line a case: target, band, exhaustive band, bands measured
        puts "$target $band $best $runs"
    }
}
