# Prints PASS or MISS a case; a miss fails the run unless meas/tests/misses lists it.
# Last line: "N passed, N failed".
set here [file normalize [file dirname [info script]]]
set meas [file dirname $here]
set cases [file join [file dirname $meas] tests cases]
source [file join $meas gaybo_meas.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gaybo_meas_tests_[pid]]
file delete -force $work
file mkdir $work
cd $work

# known record: swap = 1 exchanges the clock phases, half = amplitude of a tone at fs/2
proc run_deck {swap {half 0}} {
    global cases
    file delete -force sine.rec sine.spec
    set deck [file join $cases sine_record.spice]
    if {[catch {exec ngspice -b -D swap=$swap -D halftone=$half $deck 2>@1} out]} {
        if {![file exists sine.rec]} { error "ngspice failed: [string range $out end-400 end]" }
    }
    if {![file exists sine.rec] || ![file exists sine.spec]} { error "ngspice wrote no record" }
}
# Runs a measurement script; returns {exit-code output}.
proc measure {script args} {
    global meas
    set rc [catch {exec tclsh [file join $meas $script] {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [lindex [dict get $opts -errorcode] 0]
        if {$ec ne "CHILDSTATUS"} { error "could not run $script: $out" }
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    return [list $rc $out]
}
proc figure {out name} {
    if {[regexp -line "^$name = (\\S+)\$" $out -> v]} { return $v }
    return ""
}
proc write {file text} { set fh [open $file w]; puts -nonewline $fh $text; close $fh }
proc slurp {file} { set fh [open $file r]; set t [read $fh]; close $fh; return $t }

set results {}
proc case {name body} {
    global results
    if {[catch {uplevel 1 $body} msg]} {
        lappend results [list $name 0 $msg]
    } else {
        lappend results [list $name 1 ""]
    }
}

case hd3 {
    run_deck 0
    lassign [measure sfdr.tcl sine] rc out
    if {$rc} { error "sfdr.tcl failed on a clean record: $out" }
    set hd3 [figure $out hd3_db]
    if {$hd3 eq "" || abs($hd3 + 60) > 0.5} { error "hd3_db = '$hd3', expected -60 +/- 0.5" }
    set sfdr [figure $out sfdr_db]
    if {$sfdr eq "" || abs($sfdr - 60) > 0.5} { error "sfdr_db = '$sfdr', expected 60 +/- 0.5" }
}
# 1.2 mV at fs/2 beside 0.6 V: a scale of 2/N on bin N/2 would read 2.4 mV and 47.96 dB
case half {
    run_deck 0 1.2e-3
    set spur [lindex [gaybo::read_spectrum sine.spec] end]
    if {abs($spur / 1.2e-3 - 1) > 0.01} { error "fs/2 tone reads [format %.4g $spur] V, expected 1.2 mV" }
    lassign [measure sfdr.tcl sine] rc out
    if {$rc} { error "sfdr.tcl failed on a record with a tone at fs/2: $out" }
    set sfdr [figure $out sfdr_db]
    if {$sfdr eq "" || abs($sfdr - 53.98) > 0.1} { error "sfdr_db = '$sfdr', expected 53.98 +/- 0.1" }
    set hd3 [figure $out hd3_db]
    if {$hd3 eq "" || abs($hd3 + 60) > 0.5} { error "hd3_db = '$hd3' beside the fs/2 tone, expected -60 +/- 0.5" }
}
case swapped {
    run_deck 1
    lassign [measure sfdr.tcl sine] rc out
    if {$rc == 0 || [figure $out sfdr_db] ne ""} { error "swapped phases not caught: $out" }
}
case pick {
    foreach {pairs mode want} {
        {a 1.2 b 1.9 c 0.4} -value {b 1.9}
        {c 0.4 b 1.9 a 1.2} -value {b 1.9}
        {a -3e-3 b 1e-3} -abs {a -3e-3}
        {b 1e-3 a -3e-3} -abs {a -3e-3}
        {x 1.97 y 1.99} -value {y 1.99}
        {y 1.99 x 1.97} -value {y 1.99}
    } {
        set got [gaybo::worst $pairs $mode]
        if {$got ne $want} { error "worst of $pairs ($mode) = $got, expected $want" }
    }
    write picks.txt "m1 1.71\nm2 1.93\nm3 1.88\n"
    lassign [measure pick.tcl picks.txt vgs_max_v] rc out
    if {$rc || [figure $out vgs_max_v] ne "1.9300" || ![string match "*set by m2*" $out]} {
        error "pick.tcl: $out"
    }
    write picks.txt "m3 1.88\nm2 1.93\nm1 1.71\n"
    lassign [measure pick.tcl picks.txt vgs_max_v] rc out
    if {$rc || [figure $out vgs_max_v] ne "1.9300"} { error "pick.tcl reversed: $out" }
}
case garbled {
    run_deck 0
    set rec [slurp sine.rec]
    set lines [split [string trimright $rec \n] \n]
    # missing record
    file rename -force sine.rec saved.rec
    lassign [measure sfdr.tcl sine] rc out
    if {$rc == 0} { error "missing record read: $out" }
    # short record (63 samples)
    write sine.rec [join [lrange $lines 0 end-1] \n]\n
    lassign [measure sfdr.tcl sine] rc out
    if {$rc == 0} { error "short record read: $out" }
    # a text line in the record
    write sine.rec [join [lreplace $lines 10 10 "garbage here"] \n]\n
    lassign [measure sfdr.tcl sine] rc out
    if {$rc == 0} { error "garbled record read: $out" }
    # a non-finite value
    set l [regexp -all -inline {\S+} [lindex $lines 20]]
    write sine.rec [join [lreplace $lines 20 20 [join [lreplace $l 1 1 nan]]] \n]\n
    lassign [measure sfdr.tcl sine] rc out
    if {$rc == 0} { error "nan in record read: $out" }
    # a spectrum that is not the record's (one sample changed)
    set l [regexp -all -inline {\S+} [lindex $lines 5]]
    write sine.rec [join [lreplace $lines 5 5 [join [lreplace $l 1 1 0.1]]] \n]\n
    lassign [measure sfdr.tcl sine] rc out
    if {$rc == 0} { error "stale spectrum read: $out" }
    # the clean record still reads
    file rename -force saved.rec sine.rec
    lassign [measure sfdr.tcl sine] rc out
    if {$rc} { error "clean record refused: $out" }
}
# the model's record, read alone: the same figures, and the same refusals
case hd3_record {
    run_deck 0
    file delete sine.spec
    lassign [measure sfdr.tcl -record sine] rc out
    if {$rc} { error "sfdr.tcl -record failed on a clean record: $out" }
    set hd3 [figure $out hd3_db]
    if {$hd3 eq "" || abs($hd3 + 60) > 0.5} { error "hd3_db = '$hd3', expected -60 +/- 0.5" }
    set sfdr [figure $out sfdr_db]
    if {$sfdr eq "" || abs($sfdr - 60) > 0.5} { error "sfdr_db = '$sfdr', expected 60 +/- 0.5" }
}
case garbled_record {
    run_deck 1
    lassign [measure sfdr.tcl -record sine] rc out
    if {$rc == 0 || [figure $out sfdr_db] ne ""} { error "swapped phases not caught: $out" }
    run_deck 0
    set lines [split [string trimright [slurp sine.rec] \n] \n]
    write sine.rec [join [lrange $lines 0 end-1] \n]\n
    lassign [measure sfdr.tcl -record sine] rc out
    if {$rc == 0} { error "short record read: $out" }
    file delete sine.rec
    lassign [measure sfdr.tcl -record sine] rc out
    if {$rc == 0} { error "missing record read: $out" }
}
case offset {
    set text ""
    for {set i 0} {$i < 4} {incr i} {
        set t [expr {8.097e-6 + $i * 100e-9}]
        append text "$t -3.0e-3 $t 0 $t 1\n"
    }
    write off.rec $text
    lassign [measure offset.tcl off.rec 4 offset_mv] rc out
    set v [figure $out offset_mv]
    if {$rc || $v eq "" || $v <= 1.5} { error "a -3 mV record reads '$v' mV: $out" }
    set lines [split [string trimright $text \n] \n]
    write off.rec [join [lreplace $lines 3 3 "8.397e-6 abc 8.397e-6 0 8.397e-6 1"] \n]\n
    lassign [measure offset.tcl off.rec 4 offset_mv] rc out
    if {$rc == 0} { error "garbled offset record read: $out" }
}

# first valid samples: a sine on a 5 mV offset, 20 mV off before ready, known errors after it
proc run_first {args} {
    global cases
    file delete -force first_valid.rec
    set defs {}
    foreach {k v} $args { lappend defs -D $k=$v }
    set deck [file join $cases first_valid_record.spice]
    if {[catch {exec ngspice -b {*}$defs $deck 2>@1} out]} {
        if {![file exists first_valid.rec]} { error "ngspice failed: [string range $out end-400 end]" }
    }
    if {![file exists first_valid.rec]} { error "ngspice wrote no record" }
}
proc first_err {} {
    lassign [measure first_valid.tcl first_valid.rec] rc out
    if {$rc} { error "first_valid.tcl failed on a clean record: $out" }
    return [figure $out first_err_mv]
}
case first_valid {
    run_first erra 2.5m ka 3
    set v [first_err]
    if {$v eq "" || abs($v - 2.5) > 0.01} { error "first_err_mv = '$v', expected 2.5 +/- 0.01" }
}
# -3 mV on the first valid sample, +2 mV on the eighth: a signed pick reads 2, a slip by one
# sample at ready reads 20 or 2, a fit without its offset term reads about 5
case first_valid_sign {
    run_first erra -3m ka 1 errb 2m kb 8
    set v [first_err]
    if {$v eq "" || abs($v - 3.0) > 0.01} { error "first_err_mv = '$v', expected 3.0 +/- 0.01" }
    run_first erra 2m ka 1 errb -3m kb 8
    set v [first_err]
    if {$v eq "" || abs($v - 3.0) > 0.01} { error "first_err_mv = '$v' in the other order, expected 3.0 +/- 0.01" }
}
case first_valid_swapped {
    run_first swap 1
    lassign [measure first_valid.tcl first_valid.rec] rc out
    if {$rc == 0 || [figure $out first_err_mv] ne ""} { error "swapped phases not caught: $out" }
}
case first_valid_garbled {
    run_first erra 2.5m ka 3
    set lines [split [string trimright [slurp first_valid.rec] \n] \n]
    set n [llength $lines]
    file rename -force first_valid.rec saved.rec
    lassign [measure first_valid.tcl first_valid.rec] rc out
    if {$rc == 0} { error "missing record read: $out" }
    # 39 valid samples
    write first_valid.rec [join [lrange $lines 0 [expr {30 + 39 - 1}]] \n]\n
    lassign [measure first_valid.tcl first_valid.rec] rc out
    if {$rc == 0} { error "record with 39 valid samples read: $out" }
    # the record starts after ready rose
    write first_valid.rec [join [lrange $lines 31 end] \n]\n
    lassign [measure first_valid.tcl first_valid.rec] rc out
    if {$rc == 0} { error "record without its first valid sample read: $out" }
    # a text line
    write first_valid.rec [join [lreplace $lines 40 40 "garbage here"] \n]\n
    lassign [measure first_valid.tcl first_valid.rec] rc out
    if {$rc == 0} { error "garbled record read: $out" }
    # a non-finite held value
    set l [regexp -all -inline {\S+} [lindex $lines 33]]
    write first_valid.rec [join [lreplace $lines 33 33 [join [lreplace $l 1 1 nan]]] \n]\n
    lassign [measure first_valid.tcl first_valid.rec] rc out
    if {$rc == 0} { error "nan in record read: $out" }
    # a dead output: every held value 0
    set dead {}
    foreach line $lines {
        set l [regexp -all -inline {\S+} $line]
        lappend dead [join [lreplace $l 1 1 0]]
    }
    write first_valid.rec [join $dead \n]\n
    lassign [measure first_valid.tcl first_valid.rec] rc out
    if {$rc == 0} { error "record with no sine read: $out" }
    # the clean record still reads
    file rename -force saved.rec first_valid.rec
    lassign [measure first_valid.tcl first_valid.rec] rc out
    if {$rc} { error "clean record refused: $out" }
}

set known {}
set mf [file join $here misses]
if {[file exists $mf]} {
    foreach line [split [slurp $mf] \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s} "$line " -> n]} { lappend known $n }
    }
}
set pass 0; set fail 0; set unlisted 0
foreach r $results {
    lassign $r name ok msg
    if {$ok} {
        incr pass
        puts "PASS $name"
    } else {
        incr fail
        if {$name in $known} {
            puts "MISS $name (listed in meas/tests/misses): $msg"
        } else {
            incr unlisted
            puts "MISS $name (not listed): $msg"
        }
    }
}
cd /
file delete -force $work
puts "$pass passed, $fail failed"
exit [expr {$unlisted ? 1 : 0}]
