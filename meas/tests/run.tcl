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

# COHERENT RECORDS OF ANY LENGTH
# A held-value record as the decks write it: amp at bin of n, harmonics 2 and 3 at h2 and h3
# of it (dBc), read at 97 ns of each period from 1.097 us; swap = 1 reads in track.
proc synth_record {file n bin h2 h3 {swap 0} {amp 0.6}} {
    set pi [expr {acos(-1)}]
    set a2 [expr {$amp * 10 ** ($h2 / 20.0)}]
    set a3 [expr {$amp * 10 ** ($h3 / 20.0)}]
    set text ""
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {1.097e-6 + $i * 100e-9}]
        set x [expr {2 * $pi * $bin * $i / $n + 0.3}]
        set v [expr {$amp * sin($x) + $a2 * sin(2 * $x + 1.1) + $a3 * sin(3 * $x - 0.7)}]
        append text [format "%.9e %.12e %.9e %.1f %.9e %.1f\n" $t $v $t [expr {$swap ? 1.0 : 0.0}] \
                         $t [expr {$swap ? 0.0 : 1.0}]]
    }
    write $file $text
}
proc expect_figures {out want} {
    foreach {name value tol} $want {
        set v [figure $out $name]
        if {$v eq "" || abs($v - $value) > $tol} { error "$name = '$v', expected $value +/- $tol: $out" }
    }
}
# 4096 samples (FFT): HD3 at -60 dBc and HD2 at -66 dBc, folded to bins 1853 and 130
case hd3_long {
    synth_record long.rec 4096 1983 -66 -60
    lassign [measure sfdr.tcl -record -n 4096 -bin 1983 long] rc out
    if {$rc} { error "sfdr.tcl failed on a clean 4096-sample record: $out" }
    expect_figures $out {hd3_db -60 0.5 hd2_db -66 0.5 sfdr_db 60 0.5 fund_v 0.6 0.001}
}
# 100 samples (direct sum), bin 49: HD2 folds to bin 2 and HD3 to bin 47; unequal levels
# either way round, so a swapped harmonic shows
case hd3_grid {
    synth_record grid.rec 100 49 -60 -70
    lassign [measure sfdr.tcl -record -n 100 -bin 49 grid] rc out
    if {$rc} { error "sfdr.tcl failed on a clean 100-sample record: $out" }
    expect_figures $out {hd2_db -60 0.5 hd3_db -70 0.5 sfdr_db 60 0.5}
    synth_record grid.rec 100 49 -70 -60
    lassign [measure sfdr.tcl -record -n 100 -bin 49 grid] rc out
    expect_figures $out {hd2_db -70 0.5 hd3_db -60 0.5 sfdr_db 60 0.5}
}
# the whole circuit at bin 11 of 64, with its spectrum as ngspice writes it (2/N at N/2 too)
case hd3_bin {
    synth_record pt.rec 64 11 -75 -60
    set mags [gaybo::dft_mag [gaybo::read_record pt.rec 64]]
    lset mags end [expr {2 * [lindex $mags end]}]
    set text ""
    set k 0
    foreach m $mags { append text [format "%.6e %.12e\n" [expr {$k * 156250.0}] $m]; incr k }
    write pt.spec $text
    lassign [measure sfdr.tcl -bin 11 pt] rc out
    if {$rc} { error "sfdr.tcl -bin 11 failed on a clean record: $out" }
    expect_figures $out {hd3_db -60 0.5 hd2_db -75 0.5 sfdr_db 60 0.5}
    lassign [measure sfdr.tcl pt] rc out
    if {$rc == 0} { error "bin 11 record read as bin 31: $out" }
    synth_record pt.rec 64 11 -75 -50
    lassign [measure sfdr.tcl -bin 11 pt] rc out
    if {$rc == 0} { error "stale spectrum read at bin 11: $out" }
}
case garbled_long {
    synth_record long.rec 4096 1983 -66 -60
    set lines [split [string trimright [slurp long.rec] \n] \n]
    write long.rec [join [lrange $lines 0 end-1] \n]\n
    lassign [measure sfdr.tcl -record -n 4096 -bin 1983 long] rc out
    if {$rc == 0} { error "short record read: $out" }
    write long.rec [join [lreplace $lines 2000 2000 "garbage here"] \n]\n
    lassign [measure sfdr.tcl -record -n 4096 -bin 1983 long] rc out
    if {$rc == 0} { error "garbled record read: $out" }
    write long.rec [join $lines \n]\n
    foreach {bin why} {1981 "the wrong bin" 1984 "a bin sharing a factor with N" 2048 "bin N/2" 0 "bin 0"} {
        lassign [measure sfdr.tcl -record -n 4096 -bin $bin long] rc out
        if {$rc == 0} { error "record read at $why: $out" }
    }
    synth_record long.rec 4096 1983 -66 -60 1
    lassign [measure sfdr.tcl -record -n 4096 -bin 1983 long] rc out
    if {$rc == 0 || [figure $out sfdr_db] ne ""} { error "swapped phases not caught: $out" }
    synth_record odd.rec 1000 333 -66 -60
    lassign [measure sfdr.tcl -record -n 1000 -bin 333 odd] rc out
    if {$rc == 0} { error "1000-sample record read past the direct sum: $out" }
}

# TRIM STEP
# null at code 0, 63 and 32 of trim_span's log
proc trim_log {file n0 n63 n32} {
    write $file "span_mv = 24.6\nnull32_mv = $n32\ntrim_span info: null0_mv $n0 null63_mv $n63 cal_shift_lsb -0.5\n"
}
case trim_step {
    trim_log nom.log -25.2 25.2 0.0
    trim_log s1.log -26.0 24.4 1.0
    trim_log s2.log -24.4 26.0 -1.0
    trim_log s3.log -25.2 25.2 0.0
    lassign [measure trim_step.tcl nom.log s1.log s2.log s3.log] rc out
    if {$rc} { error "trim_step.tcl failed on clean logs: $out" }
    expect_figures $out {lsb_mv 0.8 1e-6 lsb_sigma_pct 0 1e-6 null32_sigma_mv 1.0 1e-6 samples 3 0}
    trim_log s3.log -27.72 27.72 0.0
    lassign [measure trim_step.tcl nom.log s1.log s2.log s3.log] rc out
    if {$rc} { error "trim_step.tcl failed on clean logs: $out" }
    # steps 0.8, 0.8, 0.88: mean 0.82667, sigma 0.046188
    expect_figures $out {lsb_mv 0.8 1e-6 lsb_sigma_pct 5.5873 1e-3}
    trim_log s3.log 25.2 -25.2 0.0
    lassign [measure trim_step.tcl nom.log s1.log s2.log s3.log] rc out
    if {$rc == 0} { error "a falling trim step read: $out" }
    lassign [measure trim_step.tcl nom.log s1.log missing.log] rc out
    if {$rc == 0} { error "a missing sample log read: $out" }
    write s2.log "span_mv = 24.6\n"
    lassign [measure trim_step.tcl nom.log s1.log s2.log] rc out
    if {$rc == 0} { error "a log with no nulls read: $out" }
}

# CALIBRATION DRAWS
case cal_stats {
    set rows {
        "1 -1.10 0.786 33 -0.398 -0.437 0 76"
        "2 1.58 0.790 30 0.003 1.604 0 76"
        "3 -1.19 0.796 33 -0.495 -1.650 0 76"
        "4 0.00 0.793 63 0.004 0.004 1 76"
    }
    foreach order {0 1} {
        set r [expr {$order ? [lreverse $rows] : $rows}]
        write cal.txt "# draw vos_mv lsb_mv code residual_lsb held_mv wraps ready_cycles\n[join $r \n]\n"
        lassign [measure cal_stats.tcl cal.txt 4 1.5] rc out
        if {$rc} { error "cal_stats.tcl failed on a clean table: $out" }
        expect_figures $out {offset_max_mv 1.65 1e-6 over_limit 2 0 code_min 30 0 code_max 63 0 code_ends 1 0 wraps 1 0 residual_max_lsb 0.495 1e-6}
        if {![string match "*draw 3 (code 33)*" $out]} { error "worst draw not named: $out" }
    }
    lassign [measure cal_stats.tcl cal.txt 5 1.5] rc out
    if {$rc == 0} { error "a short table read: $out" }
    write cal.txt "[join [lreplace $rows 1 1 "2 1.58 0.790 30 0.003 nan 0 76"] \n]\n"
    lassign [measure cal_stats.tcl cal.txt 4 1.5] rc out
    if {$rc == 0} { error "nan in the table read: $out" }
    write cal.txt "[join [lreplace $rows 2 2 "garbage here"] \n]\n"
    lassign [measure cal_stats.tcl cal.txt 4 1.5] rc out
    if {$rc == 0} { error "garbled table read: $out" }
}

# TURN-OFF ORDER
# A record as bench/switch_order.spice writes it, 4 periods at 50 ps steps: s1 falls at 48 ns of
# each period, bhold reaches 1.8 V 1.5 ns later. Side p: gate to vss 0.2 ns after s1 falls, so m9
# opens there (margin 1.3 ns). Side n: the gate waits lateside ns in period lateperiod, else
# 0.2 ns. cbbn dips to -0.05 V and cbtn - gn reaches 1.9 V once, both in period 3.
proc order_record {file {lateside n} {late 0.6} {lateperiod 3} {drop ""}} {
    set text ""
    for {set i 0} {$i < 8000} {incr i} {
        set t [expr {$i * 50e-12}]
        set k [expr {$i / 2000}]
        set ph [expr {($i % 2000) * 0.05}]
        set trk [expr {$ph < 48.0}]
        set s1 [expr {$trk ? 1.8 : 0.0}]
        set bh [expr {($ph >= 49.5 && $ph < 99.5) ? 1.8 : 0.0}]
        set row [list $s1 $bh]
        foreach side {p n} {
            set d 0.2
            if {$side eq $lateside && $k == $lateperiod} { set d $late }
            set on [expr {$ph < 48.0 + $d}]
            set g [expr {$on ? 2.4 : 0.0}]
            set b [expr {$on ? 0.6 : 0.0}]
            set ct [expr {$trk ? 2.4 : 1.8}]
            if {$side eq "n" && $k == 3 && $i % 2000 == 1200} { set b -0.05; set ct 1.9 }
            lappend row $g $b 0.6 $ct
        }
        if {$drop ne "" && $i == 5000} { set row [lreplace $row $drop $drop nan] }
        set line {}
        foreach v $row { append line "$t $v " }
        append text "[string trim $line]\n"
    }
    write $file $text
}
case order {
    foreach {side} {n p} {
        order_record order.rec $side
        lassign [measure order.tcl order.rec] rc out
        if {$rc} { error "order.tcl failed on a clean record: $out" }
        foreach {name want tol} {mcn_after_m9_ns 0.9 0.06 m9_off_ns 0.6 0.06 plate_min_v -0.05 0.001 m8_vds_max_v 1.9 0.001} {
            set v [figure $out $name]
            if {$v eq "" || abs($v - $want) > $tol} { error "late side $side: $name = '$v', expected $want" }
        }
    }
    # the late gate in the other order of periods reads the same smallest margin
    order_record order.rec n 0.6 2
    lassign [measure order.tcl order.rec] rc out
    if {$rc || abs([figure $out mcn_after_m9_ns] - 0.9) > 0.06} { error "late gate in period 2: $out" }
    # mcn before m9 opens: a negative margin, printed, not refused
    order_record order.rec p 2.0
    lassign [measure order.tcl order.rec] rc out
    if {$rc || abs([figure $out mcn_after_m9_ns] + 0.5) > 0.06} { error "mcn first: $out" }
}
case order_garbled {
    file delete order.rec
    lassign [measure order.tcl order.rec] rc out
    if {$rc == 0} { error "missing record read: $out" }
    order_record order.rec n 0.6 3 4
    lassign [measure order.tcl order.rec] rc out
    if {$rc == 0} { error "nan in record read: $out" }
    # m9 never opens before s1 rises again
    order_record order.rec n 60.0
    lassign [measure order.tcl order.rec] rc out
    if {$rc == 0} { error "a tie that never opens read: $out" }
    # too short: two falls of s1 only
    set lines [split [string trimright [slurp order.rec] \n] \n]
    write order.rec [join [lrange $lines 0 3999] \n]\n
    lassign [measure order.tcl order.rec] rc out
    if {$rc == 0} { error "a record with two falls read: $out" }
    # nine columns a row
    order_record order.rec
    set lines [split [string trimright [slurp order.rec] \n] \n]
    set l [regexp -all -inline {\S+} [lindex $lines 10]]
    write order.rec [join [lreplace $lines 10 10 [join [lrange $l 0 end-2]]] \n]\n
    lassign [measure order.tcl order.rec] rc out
    if {$rc == 0} { error "a short row read: $out" }
}

# hold network's pedestal: a known cubic over 13 levels
proc pedestal_record {file {k0 1e-3} {k1 2e-5} {k3 1e-4}} {
    set text ""
    for {set k 0} {$k <= 12} {incr k} {
        set x [expr {-0.6 + 0.1 * $k}]
        append text [format "%.6f %.12e\n" $x [expr {$k0 + $k1 * $x + $k3 * $x * $x * $x}]]
    }
    write $file $text
}
case pedestal {
    pedestal_record ped.rec
    lassign [measure pedestal.tcl ped.rec] rc out
    if {$rc} { error "pedestal.tcl failed on a clean record: $out" }
    # odd cubic on symmetric levels: the line's intercept is k0, its slope k1 + k3 S4 / S2
    set s2 0.0; set s4 0.0
    for {set k 0} {$k <= 12} {incr k} {
        set x [expr {-0.6 + 0.1 * $k}]
        set s2 [expr {$s2 + $x * $x}]; set s4 [expr {$s4 + pow($x, 4)}]
    }
    set b1 [expr {2e-5 + 1e-4 * $s4 / $s2}]
    set worst 0.0
    for {set k 0} {$k <= 12} {incr k} {
        set x [expr {-0.6 + 0.1 * $k}]
        set r [expr {abs(2e-5 * $x + 1e-4 * pow($x, 3) - $b1 * $x)}]
        if {$r > $worst} { set worst $r }
    }
    foreach {name want tol} [list offset_mv 1.0 1e-4 gain_err_pct [expr {$b1 * 100}] 1e-5 \
            nl_dbc [expr {20 * log10($worst / 0.6)}] 0.1 hd3_dbc [expr {20 * log10(1e-4 * 0.36 / 4)}] 0.1] {
        set v [figure $out $name]
        if {$v eq "" || abs($v - $want) > $tol} { error "$name = '$v', expected $want" }
    }
    # a straight line has no nonlinear part: the printed floor
    pedestal_record ped.rec 1e-3 2e-5 0
    lassign [measure pedestal.tcl ped.rec] rc out
    if {$rc || [figure $out nl_dbc] > -200} { error "a straight line read: $out" }
}
case pedestal_garbled {
    file delete ped.rec
    lassign [measure pedestal.tcl ped.rec] rc out
    if {$rc == 0} { error "missing record read: $out" }
    # a failed measure's 99
    pedestal_record ped.rec
    set lines [split [string trimright [slurp ped.rec] \n] \n]
    write ped.rec [join [lreplace $lines 4 4 "-0.2 99"] \n]\n
    lassign [measure pedestal.tcl ped.rec] rc out
    if {$rc == 0} { error "a failed measure read: $out" }
    # six levels
    write ped.rec [join [lrange $lines 0 5] \n]\n
    lassign [measure pedestal.tcl ped.rec] rc out
    if {$rc == 0} { error "six levels read: $out" }
    # a word in place of a number
    write ped.rec [join [lreplace $lines 2 2 "-0.4 nan"] \n]\n
    lassign [measure pedestal.tcl ped.rec] rc out
    if {$rc == 0} { error "nan read: $out" }
    write ped.rec [join [lreplace $lines 2 2 "-0.4 1e-5 3"] \n]\n
    lassign [measure pedestal.tcl ped.rec] rc out
    if {$rc == 0} { error "three columns read: $out" }
}

# bench/fold_units.tcl on a small netlist
case fold_units {
    write fold_in.spice [join {
        ".subckt cell a b g vdd vss"
        "* three units, one drawn reversed, with inner and outer areas"
        "x1 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1 as=2 pd=3 ps=4"
        "x2 b g a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2 as=3 pd=4 ps=5"
        "x3 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=3 as=1 pd=5 ps=3"
        "* another length: not folded"
        "x4 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1 as=1 pd=3 ps=3"
        "xc1 a b sky130_fd_pr__cap_mim_m3_1 w=4 l=4"
        "xc2 a b sky130_fd_pr__cap_mim_m3_1 w=4 l=4"
        "+ "
        "c9 a vss 1f"
        ".ends cell"
    } \n]\n
    set rc [catch {exec tclsh [file join $meas .. bench fold_units.tcl] fold_in.spice fold_out.spice 2>@1} out]
    if {$rc} { error "fold_units.tcl failed: $out" }
    set t [slurp fold_out.spice]
    # x2 drawn from b to a: its areas exchanged (ad 3, as 2), then averaged with x1 and x3
    set want1 "x1 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.33333 as=1.66667 pd=4.33333 ps=3.66667 mult=3 m=3"
    if {[string first $want1 $t] < 0} { error "three units not folded as expected:\n$t" }
    if {[string first "x4 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1 as=1 pd=3 ps=3" $t] < 0} { error "lone device changed:\n$t" }
    if {[string first "xc1 a b sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=2 m=2" $t] < 0} { error "MIM units not folded:\n$t" }
    if {[string first "c9 a vss 1f" $t] < 0 || [regexp {\mx2\M|\mx3\M|\mxc2\M} $t]} { error "lines lost or kept twice:\n$t" }
    # a parameter it cannot read
    write fold_in.spice "x1 a g b vss sky130_fd_pr__nfet_01v8 w=5 l\n"
    if {![catch {exec tclsh [file join $meas .. bench fold_units.tcl] fold_in.spice fold_out.spice 2>@1} out]} {
        error "an unparsed parameter was folded: $out"
    }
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
