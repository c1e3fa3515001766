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
