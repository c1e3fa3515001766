#!/usr/bin/env tclsh
# order.tcl FILE: the switch pair's turn-off order from a wrdata record of
#   s1 bhold gp cbbp inp cbtp gn cbbn inn cbtn
# (bench/switch_order.spice). For every fall of s1 after the first two, each side's bottom-plate
# tie m9 counts as open from the first instant at which its gate is within 0.3 V of both the
# bottom plate and the input, and mcn as on from bhold's rise through 0.3 V. Prints
# mcn_after_m9_ns (the smallest margin), m9_off_ns (the latest opening after s1's fall),
# plate_min_v (the lowest bottom plate) and m8_vds_max_v (the largest top plate to gate).
source [file join [file dirname [info script]] gaybo_meas.tcl]
if {[llength $argv] != 1} { puts stderr "usage: order.tcl FILE"; exit 2 }
set file [lindex $argv 0]

# 0.3 V is below the threshold of either device at every corner
set gap 0.3
set lead 2

if {[catch {
    lassign [gaybo::read_wrdata $file 10 0] times rows
    set n [llength $rows]
    set vdd 0.0
    foreach r $rows { if {[lindex $r 0] > $vdd} { set vdd [lindex $r 0] } }
    if {$vdd < 1.0} { error "$file: s1 never reaches a logic high ($vdd V)" }
    set vh [expr {$vdd / 2.0}]

    # s1's falling and rising crossings
    set falls {}
    set rises {}
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex $rows [expr {$i - 1}] 0]
        set b [lindex $rows $i 0]
        if {$a >= $vh && $b < $vh} { lappend falls $i }
        if {$a < $vh && $b >= $vh} { lappend rises $i }
    }
    if {[llength $falls] <= $lead} { error "$file: [llength $falls] falls of s1, need more than $lead" }
    set falls [lrange $falls $lead end]
    set first [lindex $falls 0]

    set margin ""
    set latest ""
    foreach i0 $falls {
        set ts [lindex $times $i0]
        # the window ends at s1's next rise
        set iend $n
        foreach j $rises { if {$j > $i0} { set iend $j; break } }
        set tm ""
        foreach side {0 1} {
            set g [expr {2 + 4 * $side}]
            set t9 ""
            for {set i $i0} {$i < $iend} {incr i} {
                set r [lindex $rows $i]
                set vg [lindex $r $g]
                if {$vg - [lindex $r [expr {$g + 1}]] < $gap && $vg - [lindex $r [expr {$g + 2}]] < $gap} {
                    set t9 [lindex $times $i]
                    break
                }
            }
            if {$t9 eq ""} { error "$file: m9 of side $side still closed when s1 rose after [format %.4g $ts] s" }
            if {$tm eq ""} {
                for {set i $i0} {$i < $iend} {incr i} {
                    if {[lindex $rows $i 1] >= $gap} { set tm [lindex $times $i]; break }
                }
                if {$tm eq ""} { error "$file: bhold never rose after s1 fell at [format %.4g $ts] s" }
            }
            set m [expr {($tm - $t9) * 1e9}]
            set o [expr {($t9 - $ts) * 1e9}]
            if {$margin eq "" || $m < $margin} { set margin $m }
            if {$latest eq "" || $o > $latest} { set latest $o }
        }
    }

    # plate and top plate over the same stretch of the record
    set pmin ""
    set vmax ""
    for {set i $first} {$i < $n} {incr i} {
        set r [lindex $rows $i]
        foreach side {0 1} {
            set g [expr {2 + 4 * $side}]
            set p [lindex $r [expr {$g + 1}]]
            set d [expr {[lindex $r [expr {$g + 3}]] - [lindex $r $g]}]
            if {$pmin eq "" || $p < $pmin} { set pmin $p }
            if {$vmax eq "" || $d > $vmax} { set vmax $d }
        }
    }
} msg]} { puts stderr "order: $msg"; exit 1 }

puts [format "mcn_after_m9_ns = %.4f" $margin]
puts [format "m9_off_ns = %.4f" $latest]
puts [format "plate_min_v = %.4f" $pmin]
puts [format "m8_vds_max_v = %.4f" $vmax]
puts "# order: [llength $falls] falls of s1 read"
