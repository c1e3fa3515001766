#!/usr/bin/env tclsh
# sfdr.tcl DIR/NAME: SFDR, HD2 and HD3 of a bench's 64 held samples (NAME.rec, NAME.spec in DIR).
# Prints sfdr_db, hd2_db, hd3_db; exits 1 with no figure on any fault of the record.
source [file join [file dirname [info script]] gaybo_meas.tcl]
# sfdr.tcl -record DIR/NAME: the same from NAME.rec alone, its spectrum its own DFT (the model).
# -n N and -bin K: a coherent record of N samples with its input in bin K (64 and 31 unless given).
set args $argv
set own 0
set n ""
set bin ""
while {[llength $args] > 1} {
    switch -- [lindex $args 0] {
        -record { set own 1; set args [lrange $args 1 end] }
        -n      { set n [lindex $args 1]; set args [lrange $args 2 end] }
        -bin    { set bin [lindex $args 1]; set args [lrange $args 2 end] }
        default { break }
    }
}
if {[llength $args] != 1} { puts stderr "usage: sfdr.tcl ?-record? ?-n N? ?-bin K? DIR/NAME"; exit 2 }
set base [lindex $args 0]
if {[catch {gaybo::sfdr $base.rec [expr {$own ? "" : "$base.spec"}] $n $bin} r]} { puts stderr "sfdr: $r"; exit 1 }
lassign $r sfdr hd2 hd3 fund
puts [format "fund_v = %.6f" $fund]
puts [format "sfdr_db = %.2f" $sfdr]
puts [format "hd2_db = %.2f" $hd2]
puts [format "hd3_db = %.2f" $hd3]
