# RECORD FILES
# A deck writes them with ngspice's linearize and wrdata, one (time value) pair a vector:
#   NAME.rec   held value, track clock / vdd, hold clock / vdd
#   NAME.spec  mag(fft(held value)), specwindow=none

namespace eval gaybo {
    variable period 100e-9          ;# one sample per 10 MHz period
    variable nsamp 64               ;# coherent record: 31 input periods in 64 samples
    variable fbin 31                ;# input 31/64 x 10 MHz = 4.84375 MHz
}

# Numbers only: Tcl's double() accepts "inf" and "nan" spellings; refuse them.
proc gaybo::finite {x} {
    if {![string is double -strict $x]} { return 0 }
    set x [expr {double($x)}]
    if {$x != $x} { return 0 }
    if {abs($x) > 1e300} { return 0 }
    return 1
}

# Read a wrdata file into a list of rows, each a list of the data columns (times dropped).
# ncol: data vectors expected; nrow: rows expected (0: any).
proc gaybo::read_wrdata {file ncol nrow} {
    if {![file exists $file]} { error "record $file is missing" }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set rows {}
    set times {}
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set line [string trim $line]
        if {$line eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2 * $ncol} {
            error "$file line $ln: [llength $f] columns, expected [expr {2 * $ncol}]"
        }
        set row {}
        foreach {t v} $f {
            if {![finite $t] || ![finite $v]} { error "$file line $ln: not a finite number: $line" }
            lappend row [expr {double($v)}]
        }
        lappend times [expr {double([lindex $f 0])}]
        lappend rows $row
    }
    if {$nrow > 0 && [llength $rows] != $nrow} {
        error "$file holds [llength $rows] samples, expected $nrow"
    }
    if {[llength $rows] == 0} { error "$file holds no samples" }
    return [list $times $rows]
}

# Held-value record: checks the count, the spacing (one period) and the phase of every
# sample (read in hold: hold clock high, track clock low). Returns the held values.
proc gaybo::read_record {file nrow} {
    variable period
    lassign [read_wrdata $file 3 $nrow] times rows
    set t0 [lindex $times 0]
    set i 0
    foreach t $times row $rows {
        if {$i > 0 && abs(($t - $t0) - $i * $period) > 1e-12} {
            error "$file sample $i at $t s: not one period after the last (record misphased)"
        }
        lassign $row v track hold
        if {$hold < 0.9 || $track > 0.1} {
            error "$file sample $i at $t s read outside hold (track [format %.2f $track],\
                   hold [format %.2f $hold] of vdd): clock phases swapped or misphased"
        }
        incr i
    }
    set vals {}
    foreach row $rows { lappend vals [lindex $row 0] }
    return $vals
}

# Spectrum of an N-point record (64 unless given), N/2 + 1 bins from 0 to N/2, each the
# amplitude of its tone. ngspice's fft scales bin N/2 by 2/N like the others, so a real tone at
# fs/2 reads twice its amplitude there: that bin is halved.
proc gaybo::read_spectrum {file {n ""}} {
    variable nsamp
    if {$n eq ""} { set n $nsamp }
    lassign [read_wrdata $file 1 [expr {$n / 2 + 1}]] times rows
    set mags {}
    foreach row $rows { lappend mags [lindex $row 0] }
    lset mags end [expr {[lindex $mags end] / 2.0}]
    return $mags
}

# |DFT| of a record as tone amplitudes: 2/N a bin, 1/N at DC and at N/2.
proc gaybo::dft_mag {vals} {
    set n [llength $vals]
    set pi [expr {acos(-1)}]
    set out {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set re 0.0; set im 0.0; set i 0
        foreach v $vals {
            set a [expr {2 * $pi * $k * $i / $n}]
            set re [expr {$re + $v * cos($a)}]
            set im [expr {$im - $v * sin($a)}]
            incr i
        }
        set s [expr {$k == 0 || 2 * $k == $n ? 1.0 / $n : 2.0 / $n}]
        lappend out [expr {$s * hypot($re, $im)}]
    }
    return $out
}

# |DFT| of a power-of-two record by radix-2 decimation in time, scaled as dft_mag.
proc gaybo::fft_mag {vals} {
    set n [llength $vals]
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    if {$n < 2 || (1 << $bits) != $n} { error "FFT of $n samples: not a power of two" }

    # BIT-REVERSED ORDER
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set r 0
        set x $i
        for {set b 0} {$b < $bits} {incr b} {
            set r [expr {($r << 1) | ($x & 1)}]
            set x [expr {$x >> 1}]
        }
        lset re $r [expr {double([lindex $vals $i])}]
    }

    # BUTTERFLIES
    set pi [expr {acos(-1)}]
    for {set len 2} {$len <= $n} {set len [expr {2 * $len}]} {
        set half [expr {$len / 2}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos(2 * $pi * $j / $len)}]
            set wi [expr {-sin(2 * $pi * $j / $len)}]
            for {set p $j} {$p < $n} {incr p $len} {
                set q [expr {$p + $half}]
                set vr [lindex $re $q]
                set vi [lindex $im $q]
                set tr [expr {$wr * $vr - $wi * $vi}]
                set ti [expr {$wr * $vi + $wi * $vr}]
                set ur [lindex $re $p]
                set ui [lindex $im $p]
                lset re $q [expr {$ur - $tr}]
                lset im $q [expr {$ui - $ti}]
                lset re $p [expr {$ur + $tr}]
                lset im $p [expr {$ui + $ti}]
            }
        }
    }

    set out {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set s [expr {$k == 0 || 2 * $k == $n ? 1.0 / $n : 2.0 / $n}]
        lappend out [expr {$s * hypot([lindex $re $k], [lindex $im $k])}]
    }
    return $out
}

# A record's own spectrum: the direct sum up to 512 samples, the FFT beyond, where the record
# must be a power of two long (the direct sum grows as N^2).
proc gaybo::own_spectrum {vals} {
    if {[llength $vals] <= 512} { return [dft_mag $vals] }
    return [fft_mag $vals]
}

proc gaybo::gcd {a b} {
    while {$b != 0} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

# Bin of harmonic h of the input bin, folded into 0 .. N/2 (N and the bin are the 64-sample
# record's unless given).
proc gaybo::alias {h {n ""} {bin ""}} {
    variable nsamp
    variable fbin
    if {$n eq ""} { set n $nsamp }
    if {$bin eq ""} { set bin $fbin }
    set b [expr {($h * $bin) % $n}]
    if {$b > $n / 2} { set b [expr {$n - $b}] }
    return $b
}

# SFDR, HD2, HD3 (dBc). The spectrum must agree with its own record (a garbled or stale file
# fails), and the input bin must hold the fundamental. With no spectrum file (the model's
# record), the spectrum is the record's own DFT. A coherent record of n samples (64 unless
# given) holds its input in bin (31 unless given), which shares no factor with n, so every
# sample falls on another phase of the input.
proc gaybo::sfdr {recfile specfile {n ""} {bin ""}} {
    variable nsamp
    variable fbin
    if {$n eq ""} { set n $nsamp }
    if {$bin eq ""} { set bin $fbin }
    if {![string is integer -strict $n] || $n < 8} { error "record length '$n': not a whole number of at least 8" }
    if {![string is integer -strict $bin] || $bin < 1 || 2 * $bin >= $n} {
        error "input bin '$bin': not a whole number between 0 and N/2 = [expr {$n / 2}]"
    }
    if {[gcd $n $bin] != 1} { error "input bin $bin shares a factor with $n samples: not a coherent record" }
    set vals [read_record $recfile $n]
    set ref [own_spectrum $vals]
    set mags [expr {$specfile eq "" ? $ref : [read_spectrum $specfile $n]}]
    set fund [lindex $mags $bin]
    if {$fund <= 0} { error "$recfile: no fundamental in bin $bin" }
    foreach m $mags r $ref {
        if {abs($m - $r) > 1e-8 * $fund + 1e-4 * abs($r)} {
            error "$specfile does not match the spectrum of $recfile (garbled or stale record)"
        }
    }
    set worst 0.0
    for {set k 1} {$k < [llength $mags]} {incr k} {
        if {$k == $bin} continue
        set worst [expr {max($worst, [lindex $mags $k])}]
    }
    if {$worst >= $fund} { error "$specfile: a spur is as large as the fundamental" }
    set db {x {expr {20 * log10($x)}}}
    set floor [expr {$fund * 1e-12}]
    set sfdr [apply $db [expr {$fund / max($worst, $floor)}]]
    set hd2 [apply $db [expr {max([lindex $mags [alias 2 $n $bin]], $floor) / $fund}]]
    set hd3 [apply $db [expr {max([lindex $mags [alias 3 $n $bin]], $floor) / $fund}]]
    return [list $sfdr $hd2 $hd3 $fund]
}

# Worst pick: the pair with the largest value (by magnitude with -abs). Ties keep the first.
proc gaybo::worst {pairs {mode -value}} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} { error "worst pick: no name-value pairs" }
    set best ""
    foreach {name v} $pairs {
        if {![finite $v]} { error "worst pick: $name = $v is not a finite number" }
        set key [expr {$mode eq "-abs" ? abs($v) : double($v)}]
        if {$best eq "" || $key > [lindex $best 2]} { set best [list $name $v $key] }
    }
    return [lrange $best 0 1]
}

# Least-squares polynomial c0 + c1 x + ... + cn x^n through points {x y}, by the normal
# equations; returns c0 .. cn. Errors on a singular fit.
proc gaybo::polyfit {pts n} {
    set m [expr {$n + 1}]
    for {set i 0} {$i < $m} {incr i} {
        for {set j 0} {$j <= $m} {incr j} { set a($i,$j) 0.0 }
    }
    foreach p $pts {
        lassign $p x y
        for {set i 0} {$i < $m} {incr i} {
            for {set j 0} {$j < $m} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + pow($x, $i + $j)}]
            }
            set a($i,$m) [expr {$a($i,$m) + $y * pow($x, $i)}]
        }
    }
    for {set k 0} {$k < $m} {incr k} {
        set piv $k
        for {set i $k} {$i < $m} {incr i} { if {abs($a($i,$k)) > abs($a($piv,$k))} { set piv $i } }
        if {$a($piv,$k) == 0} { error "singular fit" }
        for {set j 0} {$j <= $m} {incr j} {
            set t $a($k,$j); set a($k,$j) $a($piv,$j); set a($piv,$j) $t
        }
        for {set i 0} {$i < $m} {incr i} {
            if {$i == $k} continue
            set r [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $m} {incr j} { set a($i,$j) [expr {$a($i,$j) - $r * $a($k,$j)}] }
        }
    }
    set c {}
    for {set i 0} {$i < $m} {incr i} { lappend c [expr {$a($i,$m) / $a($i,$i)}] }
    return $c
}
