#!/usr/bin/env tclsh
# cal_stats.tcl FILE N LIMIT_MV: the held offsets after trim of N calibrations (FILE, one draw a
# line: draw vos_mv lsb_mv code residual_lsb held_mv wraps ready_cycles; '#' lines skipped).
# Prints draws, offset_max_mv (largest |held offset|, with its draw), offset_rms_mv,
# over_limit (draws above LIMIT_MV), residual_max_lsb, code_min, code_max, code_ends (draws
# ending at code 0 or 63), wraps and ready_missed; exits 1 with no figure on a short, garbled
# or non-finite table.
source [file join [file dirname [info script]] gaybo_meas.tcl]
if {[llength $argv] != 3} { puts stderr "usage: cal_stats.tcl FILE N LIMIT_MV"; exit 2 }
lassign $argv file n limit

if {[catch {
    if {![file exists $file]} { error "$file is missing" }
    set fh [open $file r]; set text [read $fh]; close $fh
    set pairs {}
    set sum2 0.0
    set over 0
    set rmax 0.0
    set cmin 64
    set cmax -1
    set ends 0
    set wraps 0
    set missed 0
    set ln 0
    set draws 0
    foreach line [split $text \n] {
        incr ln
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 8} { error "$file line $ln: [llength $f] columns, expected 8" }
        lassign $f draw vos lsb code res held wrap cycles
        foreach v [list $vos $lsb $res $held] {
            if {![gaybo::finite $v]} { error "$file line $ln: not a finite number: $line" }
        }
        foreach v [list $draw $code $wrap $cycles] {
            if {![string is integer -strict $v]} { error "$file line $ln: not a whole number: $line" }
        }
        if {$code < 0 || $code > 63} { error "$file line $ln: code $code outside 0 .. 63" }
        incr draws
        lappend pairs "draw $draw (code $code)" $held
        set sum2 [expr {$sum2 + $held * $held}]
        if {abs($held) > $limit} { incr over }
        set rmax [expr {max($rmax, abs($res))}]
        set cmin [expr {min($cmin, $code)}]
        set cmax [expr {max($cmax, $code)}]
        if {$code == 0 || $code == 63} { incr ends }
        incr wraps $wrap
        if {$cycles < 0} { incr missed }
    }
    if {$draws != $n} { error "$file holds $draws draws, expected $n" }
    lassign [gaybo::worst $pairs -abs] which worst
    list $worst $which [expr {sqrt($sum2 / $draws)}] $over $rmax $cmin $cmax $ends $wraps $missed
} r]} { puts stderr "cal_stats: $r"; exit 1 }
lassign $r worst which rms over rmax cmin cmax ends wraps missed
puts "draws = $n"
puts [format "offset_max_mv = %.4f" [expr {abs($worst)}]]
puts "# offset_max_mv set by $which ([format %.4f $worst] mV signed)"
puts [format "offset_rms_mv = %.4f" $rms]
puts "over_limit = $over"
puts [format "residual_max_lsb = %.4f" $rmax]
puts "code_min = $cmin"
puts "code_max = $cmax"
puts "code_ends = $ends"
puts "wraps = $wraps"
puts "ready_missed = $missed"
