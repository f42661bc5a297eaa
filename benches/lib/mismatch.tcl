# Mismatch copies of subcircuits

namespace eval fcpll {
    variable sigvt 0.010
}

# Uniform draws from a hashed counter
# Hash (seed, count) with SplitMix64 instead of using Tcl's rand(). After srand(s) its first
# draws scale with s, so small seeds drew near 4 sigma and seeds in a ratio of 2 gave related
# sequences.
namespace eval fcpll { variable draw_seed 0; variable draw_count 0 }

proc fcpll::draw_start {seed} {
    variable draw_seed $seed
    variable draw_count 0
}

proc fcpll::uniform {} {
    variable draw_seed
    variable draw_count
    incr draw_count
    set m 0xFFFFFFFFFFFFFFFF
    set z [expr {($draw_seed * 0x9E3779B97F4A7C15 + $draw_count * 0xD1B54A32D192ED03) & $m}]
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $m}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $m}]
    set z [expr {$z ^ ($z >> 31)}]
    return [expr {(($z >> 11) + 0.5) / double(1 << 53)}]
}

# Standard Gaussian (Box-Muller)
proc fcpll::gauss {} {
    set u1 [fcpll::uniform]
    set u2 [fcpll::uniform]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}]
}

# Read a subcircuit's lines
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

# Copy a subcircuit with its draws
# A child subcircuit is copied where it is instantiated, so the draws keep the order of the
# flattened devices, which mismatch_alters must repeat.
proc fcpll::mismatch_copy {srcs seed cell copy} {
    variable sigvt
    set own {}
    set children {}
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
        } elseif {[regexp -nocase {^\s*(x\S+)\s+(.*\S)\s+(\S+)\s*$} $l -> inst nets child]
                  && ![catch {subckt_body $srcs $child}]} {
            set sub ${child}__${copy}_$inst
            lappend children {*}[mismatch_copy $srcs $seed $child $sub]
            set l "$inst $nets $sub"
        }
        lappend own $l
    }
    return [concat $children $own]
}

# Write the copies of one seed
proc fcpll::mismatch_write {srcs seed out insts} {
    fcpll::draw_start $seed
    set text [list "* mismatch copies, seed $seed (written by benches/lib/mismatch.tcl)"]
    set names [dict create]
    foreach {inst cell} $insts {
        set copy ${cell}__$inst
        dict set names $inst $copy
        lappend text {*}[mismatch_copy $srcs $seed $cell $copy]
    }
    set f [open $out w]; puts $f [join $text \n]; close $f
    return $names
}

# Same draws as alter lines
proc fcpll::mismatch_alters {srcs seed insts} {
    fcpll::draw_start $seed
    set out {}
    foreach {inst cell} $insts {
        lappend out {*}[mismatch_alter_cell $srcs $seed $cell $inst]
    }
    return $out
}

# Alter lines of one instance
proc fcpll::mismatch_alter_cell {srcs seed cell path} {
    variable sigvt
    set out {}
    foreach l [subckt_body $srcs $cell] {
        if {[regexp -nocase "^\\.subckt\\s" $l]} { continue }
        if {[regexp -nocase {^\s*(N\S+)\s.*nfin=([0-9.]+)} $l -> dev nfin]} {
            set g [fcpll::gauss]
            set v [expr {$seed != 0 ? $sigvt / sqrt($nfin) * $g : 0.0}]
            lappend out "alter @n.[string tolower $path.$dev]\[delvtrand\]=[format %.6g $v]"
        } elseif {[regexp -nocase {^\s*(x\S+)\s+(.*\S)\s+(\S+)\s*$} $l -> inst nets child]
                  && ![catch {subckt_body $srcs $child}]} {
            lappend out {*}[mismatch_alter_cell $srcs $seed $child $path.$inst]
        }
    }
    return $out
}
