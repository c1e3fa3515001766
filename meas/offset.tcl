#!/usr/bin/env tclsh
# offset.tcl FILE N NAME: largest |held value| over the N holds of FILE (a held-value record),
# printed in mV as NAME (a signed offset of either sign counts by its magnitude).
source [file join [file dirname [info script]] gaybo_meas.tcl]
if {[llength $argv] != 3} { puts stderr "usage: offset.tcl FILE N NAME"; exit 2 }
lassign $argv file n name
if {[catch {
    set vals [gaybo::read_record $file $n]
    set pairs {}
    set i 0
    foreach v $vals { lappend pairs hold$i $v; incr i }
    gaybo::worst $pairs -abs
} r]} { puts stderr "offset: $r"; exit 1 }
lassign $r which v
puts [format "%s = %.4f" $name [expr {abs($v) * 1e3}]]
puts "# $name set by $which ([format %.4f [expr {$v * 1e3}]] mV signed)"
