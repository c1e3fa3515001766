#!/usr/bin/env tclsh
# first_valid.tcl FILE: error of the first samples flagged valid against a sine fitted to the
# later ones. FILE holds one row a hold: held value, track clock / vdd, hold clock / vdd and
# ready / vdd. Prints first_err_mv; exits 1 with no figure on any fault of the record.
source [file join [file dirname [info script]] gaybo_meas.tcl]
if {[llength $argv] != 1} { puts stderr "usage: first_valid.tcl FILE"; exit 2 }
set file [lindex $argv 0]

namespace eval first {
    variable nfirst 8               ;# samples judged
    variable nfit 32                ;# samples fitted, right after the judged ones
    variable fit_tol 0.01           ;# residual rms of the fit, relative to its amplitude
}

# Held values and times of the samples flagged valid, from the first one on.
proc first::valid_samples {file} {
    variable nfirst
    variable nfit
    set period $gaybo::period
    lassign [gaybo::read_wrdata $file 4 0] times rows
    set t0 [lindex $times 0]
    set vals {}
    set tvals {}
    set i 0
    foreach t $times row $rows {
        if {abs(($t - $t0) - $i * $period) > 1e-12} {
            error "$file sample $i at $t s: not one period after the last (record misphased)"
        }
        lassign $row v track hold ready
        if {$hold < 0.9 || $track > 0.1} {
            error "$file sample $i at $t s read outside hold (track [format %.2f $track],\
                   hold [format %.2f $hold] of vdd): clock phases swapped or misphased"
        }
        if {$ready > 0.1 && $ready < 0.9} {
            error "$file sample $i at $t s: ready at [format %.2f $ready] of vdd, neither low nor high"
        }
        if {$ready >= 0.9} {
            if {$i == 0} { error "$file: ready is high at the first sample, so the first valid one is not in the record" }
            lappend vals $v
            lappend tvals $t
        } elseif {[llength $vals] > 0} {
            error "$file sample $i at $t s: ready falls after it rose"
        }
        incr i
    }
    set need [expr {$nfirst + $nfit}]
    if {[llength $vals] < $need} {
        error "$file: [llength $vals] samples flagged valid, $need needed"
    }
    return [list [lrange $tvals 0 $need-1] [lrange $vals 0 $need-1]]
}

# Least squares of v = a sin(wt) + b cos(wt) + c over the pairs; returns {a b c}.
proc first::fit {tvals vals w} {
    set m {{0 0 0} {0 0 0} {0 0 0}}
    set r {0 0 0}
    foreach t $tvals v $vals {
        set x [list [expr {sin($w * $t)}] [expr {cos($w * $t)}] 1.0]
        for {set j 0} {$j < 3} {incr j} {
            lset r $j [expr {[lindex $r $j] + [lindex $x $j] * $v}]
            for {set k 0} {$k < 3} {incr k} {
                lset m $j $k [expr {[lindex $m $j $k] + [lindex $x $j] * [lindex $x $k]}]
            }
        }
    }
    # Gaussian elimination with partial pivoting
    for {set j 0} {$j < 3} {incr j} {
        set p $j
        for {set k [expr {$j + 1}]} {$k < 3} {incr k} {
            if {abs([lindex $m $k $j]) > abs([lindex $m $p $j])} { set p $k }
        }
        if {abs([lindex $m $p $j]) < 1e-12} { error "fit: singular normal equations" }
        if {$p != $j} {
            set row [lindex $m $j]; lset m $j [lindex $m $p]; lset m $p $row
            set x [lindex $r $j]; lset r $j [lindex $r $p]; lset r $p $x
        }
        for {set k [expr {$j + 1}]} {$k < 3} {incr k} {
            set f [expr {[lindex $m $k $j] / [lindex $m $j $j]}]
            for {set c $j} {$c < 3} {incr c} {
                lset m $k $c [expr {[lindex $m $k $c] - $f * [lindex $m $j $c]}]
            }
            lset r $k [expr {[lindex $r $k] - $f * [lindex $r $j]}]
        }
    }
    set s {0 0 0}
    for {set j 2} {$j >= 0} {incr j -1} {
        set acc [lindex $r $j]
        for {set k [expr {$j + 1}]} {$k < 3} {incr k} {
            set acc [expr {$acc - [lindex $m $j $k] * [lindex $s $k]}]
        }
        lset s $j [expr {$acc / [lindex $m $j $j]}]
    }
    return $s
}

proc first::measure {file} {
    variable nfirst
    variable nfit
    variable fit_tol
    lassign [valid_samples $file] tvals vals
    set w [expr {2 * acos(-1) * $gaybo::fbin / ($gaybo::nsamp * $gaybo::period)}]

    # fit over the samples after the judged ones
    set tfit [lrange $tvals $nfirst end]
    set vfit [lrange $vals $nfirst end]
    lassign [fit $tfit $vfit $w] a b c
    set amp [expr {hypot($a, $b)}]
    set ss 0.0
    foreach t $tfit v $vfit {
        set ss [expr {$ss + ($v - $a * sin($w * $t) - $b * cos($w * $t) - $c) ** 2}]
    }
    set rms [expr {sqrt($ss / $nfit)}]
    if {!($amp > 0) || $rms > $fit_tol * $amp} {
        error "$file: the later valid samples are no sine at the input frequency\
               (amplitude [format %.4g $amp] V, residual rms [format %.4g $rms] V)"
    }

    # judged samples against the fit
    set errs {}
    set pairs {}
    set i 1
    foreach t [lrange $tvals 0 $nfirst-1] v [lrange $vals 0 $nfirst-1] {
        set e [expr {$v - $a * sin($w * $t) - $b * cos($w * $t) - $c}]
        lappend errs $e
        lappend pairs valid$i $e
        incr i
    }
    lassign [gaybo::worst $pairs -abs] which e
    return [list $e $which $errs $amp $c $rms [lindex $tvals 0]]
}

if {[catch {first::measure $file} r]} { puts stderr "first_valid: $r"; exit 1 }
lassign $r e which errs amp offset rms t1
puts [format "first_err_mv = %.4f" [expr {abs($e) * 1e3}]]
puts "# first_err_mv set by $which ([format %.4f [expr {$e * 1e3}]] mV signed), first valid sample at [format %.4f [expr {$t1 * 1e6}]] us"
set ms {}
foreach x $errs { lappend ms [format %.4f [expr {$x * 1e3}]] }
puts "# errors of valid samples 1..8, mV: $ms"
puts [format "# fit of valid samples 9..40: amplitude %.4f V, offset %.4f mV, residual rms %.4f mV" \
          $amp [expr {$offset * 1e3}] [expr {$rms * 1e3}]]
