# Mismatch copies of subcircuits: delvtrand on every device, per instance, for a named seed.
#
# fcpll::mismatch_write srcs seed out {inst cell ...}
#   srcs   netlist files holding the subcircuits (blocks/*.sp or $SIGNOFF_NETLIST)
#   seed   named seed; the same seed gives the same draws on every machine (Tcl's rand())
#   out    file written: one copy of `cell` named cell__inst for every listed instance
#   Returns a dict inst -> copy name; the deck instantiates the copies under those names.
# Each device (N line with nfin=) gets delvtrand = sigvt / sqrt(nfin) x a Gaussian draw;
# sigvt is 10 mV for one fin. Seed 0 writes the copies with no delvtrand (the nominal run).

namespace eval fcpll {
    variable sigvt 0.010
}

# Standard Gaussian from Tcl's seeded rand() (Box-Muller)
proc fcpll::gauss {} {
    set u1 [expr {rand()}]
    while {$u1 <= 0.0} { set u1 [expr {rand()}] }
    set u2 [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}]
}

# The body lines of subcircuit `cell`, from the first source that defines it
proc fcpll::subckt_body {srcs cell} {
    foreach src $srcs {
        set f [open $src]; set lines [split [read $f] \n]; close $f
        set in 0; set body {}
        foreach l $lines {
            if {!$in && [regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1; lappend body $l; continue }
            if {$in} {
                lappend body $l
                if {[regexp -nocase {^\.ends} $l]} { return $body }
            }
        }
    }
    error "mismatch: no subcircuit $cell in $srcs"
}

proc fcpll::mismatch_write {srcs seed out insts} {
    variable sigvt
    expr {srand($seed + 1)}
    set text [list "* mismatch copies, seed $seed (written by benches/lib/mismatch.tcl)"]
    set names [dict create]
    foreach {inst cell} $insts {
        set copy ${cell}__$inst
        dict set names $inst $copy
        foreach l [subckt_body $srcs $cell] {
            if {[regexp -nocase "^(\\.subckt\\s+)${cell}(\\s.*)\$" $l -> a b]} {
                set l "$a$copy$b"
            } elseif {[regexp -nocase {^\s*N\S+\s.*nfin=([0-9.]+)} $l -> nfin]} {
                # keep the comment after the device's parameters
                set c ""
                if {[regexp {^([^$]*)(\$.*)$} $l -> l c]} { set l [string trimright $l] }
                set g [fcpll::gauss]
                if {$seed != 0} {
                    set l "$l delvtrand=[format %.6g [expr {$sigvt / sqrt($nfin) * $g}]]"
                }
                if {$c ne ""} { set l "$l   $c" }
            }
            lappend text $l
        }
    }
    set f [open $out w]; puts $f [join $text \n]; close $f
    return $names
}
