#!/usr/bin/env tclsh
# trim_step.tcl NOMINAL.log SAMPLE.log...: the trim DAC's mean step from trim_span's run logs,
# (null at code 63 - null at code 0) / 63, input-referred, of the nominal run and its spread over
# the mismatch samples. Prints lsb_mv, lsb_sigma_pct (sample standard deviation over the mean),
# samples and null32_sigma_mv (the spread of the null at code 32: the OTA's offset); exits 1
# with no figure when a log is missing or holds no nulls, or a step is not positive.
source [file join [file dirname [info script]] gaybo_meas.tcl]
if {[llength $argv] < 3} { puts stderr "usage: trim_step.tcl NOMINAL.log SAMPLE.log SAMPLE.log..."; exit 2 }

proc trim_nulls {file} {
    if {![file exists $file]} { error "$file is missing" }
    set fh [open $file r]; set text [read $fh]; close $fh
    if {![regexp -line {^trim_span info: null0_mv (\S+) null63_mv (\S+) } $text -> n0 n63]} {
        error "$file: no nulls at codes 0 and 63"
    }
    if {![regexp -line {^null32_mv = (\S+)\s*$} $text -> n32]} { error "$file: no null at code 32" }
    foreach v [list $n0 $n63 $n32] {
        if {![gaybo::finite $v]} { error "$file: null '$v' is not a finite number" }
    }
    set step [expr {($n63 - $n0) / 63.0}]
    if {$step <= 0} { error "$file: trim step [format %.4f $step] mV is not positive" }
    return [list $step $n32]
}

proc spread {vals} {
    set n [llength $vals]
    set mean 0.0
    foreach v $vals { set mean [expr {$mean + $v / $n}] }
    set ss 0.0
    foreach v $vals { set ss [expr {$ss + ($v - $mean) ** 2}] }
    return [list $mean [expr {sqrt($ss / ($n - 1))}]]
}

if {[catch {
    lassign [trim_nulls [lindex $argv 0]] lsb
    set steps {}
    set nulls {}
    foreach f [lrange $argv 1 end] {
        lassign [trim_nulls $f] s n32
        lappend steps $s
        lappend nulls $n32
    }
    lassign [spread $steps] mean sigma
    lassign [spread $nulls] null_mean null_sigma
    list $lsb [expr {100.0 * $sigma / $mean}] [llength $steps] $null_sigma
} r]} { puts stderr "trim_step: $r"; exit 1 }
lassign $r lsb pct samples null_sigma
puts [format "lsb_mv = %.5f" $lsb]
puts [format "lsb_sigma_pct = %.4f" $pct]
puts "samples = $samples"
puts [format "null32_sigma_mv = %.4f" $null_sigma]
