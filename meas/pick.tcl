#!/usr/bin/env tclsh
# pick.tcl FILE NAME: worst pick over lines "label value" in FILE; prints NAME = the largest
# value and, as a comment, the label that set it. Fails on an empty or unparsed file.
source [file join [file dirname [info script]] gaybo_meas.tcl]
if {[llength $argv] != 2} { puts stderr "usage: pick.tcl FILE NAME"; exit 2 }
lassign $argv file name
if {[catch {
    if {![file exists $file]} { error "$file is missing" }
    set fh [open $file r]; set text [read $fh]; close $fh
    set pairs {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2} { error "$file: unparsed line: $line" }
        lappend pairs {*}$f
    }
    gaybo::worst $pairs
} r]} { puts stderr "pick: $r"; exit 1 }
lassign $r which v
puts [format "%s = %.4f" $name $v]
puts "# $name set by $which"
