#!/usr/bin/env tclsh
# pedestal.tcl FILE: the hold network's held error against its input level, from lines
#   level error      (differential, V; bench/hold_pedestal.spice writes 13 of them)
# A least-squares straight line gives offset_mv (at level 0) and gain_err_pct (its slope).
# nl_dbc is the largest distance of the error from that line in dB of the 0.6 V full-scale
# peak; hd3_dbc is the third harmonic that the least-squares cubic gives a 0.6 V peak sine,
# c3 A^3 / 4 against A. A reading of 99 V is a measure that failed; it and any unparsed line,
# fewer than 7 levels or repeated levels end the run with an error.
if {[llength $argv] != 1} { puts stderr "usage: pedestal.tcl FILE"; exit 2 }
set file [lindex $argv 0]
source [file join [file dirname [info script]] gaybo_meas.tcl]
set A 0.6
# a distance under 1 fV is printed as 1 fV (-295.6 dB), where the record's digits end anyway
set floor 1e-15

if {[catch {
    if {![file exists $file]} { error "$file is missing" }
    set fh [open $file r]; set text [read $fh]; close $fh
    set xs {}; set ys {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2 || ![string is double -strict [lindex $f 0]]
            || ![string is double -strict [lindex $f 1]]} { error "$file: unparsed line: $line" }
        lassign $f x y
        if {abs($x) >= 99 || abs($y) >= 99} { error "$file: a measure failed: $line" }
        if {$x != $x || $y != $y} { error "$file: not a number: $line" }
        lappend xs $x; lappend ys $y
    }
    if {[llength $xs] < 7} { error "$file: [llength $xs] levels, need at least 7" }
    if {[llength [lsort -real -unique $xs]] != [llength $xs]} { error "$file: a level repeats" }
    set pts {}
    foreach x $xs y $ys { lappend pts [list $x $y] }
    lassign [gaybo::polyfit $pts 1] b0 b1
    set worst 0.0
    foreach x $xs y $ys {
        set r [expr {abs($y - $b0 - $b1 * $x)}]
        if {$r > $worst} { set worst $r }
    }
    set c3 [lindex [gaybo::polyfit $pts 3] 3]
    list $b0 $b1 $worst $c3
} r]} { puts stderr "pedestal: $r"; exit 1 }
lassign $r b0 b1 worst c3
puts [format "offset_mv = %.4f" [expr {$b0 * 1e3}]]
puts [format "gain_err_pct = %.5f" [expr {$b1 * 100}]]
puts [format "nl_dbc = %.1f" [expr {20 * log10(max($worst, $floor) / $A)}]]
puts [format "hd3_dbc = %.1f" [expr {20 * log10(max(abs($c3) * $A * $A / 4, $floor / $A))}]]
