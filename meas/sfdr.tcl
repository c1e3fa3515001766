#!/usr/bin/env tclsh
# sfdr.tcl DIR/NAME: SFDR, HD2 and HD3 of a bench's 64 held samples (NAME.rec, NAME.spec in DIR).
# Prints sfdr_db, hd2_db, hd3_db; exits 1 with no figure on any fault of the record.
source [file join [file dirname [info script]] gaybo_meas.tcl]
if {[llength $argv] != 1} { puts stderr "usage: sfdr.tcl DIR/NAME"; exit 2 }
set base [lindex $argv 0]
if {[catch {gaybo::sfdr $base.rec $base.spec} r]} { puts stderr "sfdr: $r"; exit 1 }
lassign $r sfdr hd2 hd3 fund
puts [format "fund_v = %.6f" $fund]
puts [format "sfdr_db = %.2f" $sfdr]
puts [format "hd2_db = %.2f" $hd2]
puts [format "hd3_db = %.2f" $hd3]
