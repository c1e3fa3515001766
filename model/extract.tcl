#!/usr/bin/env tclsh
# extract.tcl ROOT HEADER NETLIST: the model's parameters at one corner, from block simulations
# in the current folder. Writes params.svh (SystemVerilog localparams for gaybo_th_model) and
# prints each parameter as `name = value`. Exits 1, writing nothing, when a simulation or a fit
# fails.

if {[llength $argv] != 3} { puts stderr "usage: extract.tcl ROOT HEADER NETLIST"; exit 2 }
lassign $argv root header netlist
set vdd [expr {double($::env(SIGNOFF_VDD))}]
set corner $::env(SIGNOFF_CORNER)

proc fail {msg} { puts stderr "extract: $msg"; exit 1 }

# DECKS
# Each deck's title line, then the corner's header and the cells, then the rest.
proc run_deck {name includes {params {}}} {
    global root header netlist
    set fh [open $root/model/$name.spice r]; set text [read $fh]; close $fh
    set lines [split $text \n]
    set out [open $name.spice w]
    puts $out [lindex $lines 0]
    puts $out ".include $header"
    puts $out ".include $netlist"
    foreach inc $includes { puts $out ".include $root/$inc" }
    foreach {k v} $params { puts $out ".param $k=$v" }
    puts $out [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    close $out
    if {[catch {exec ngspice -b $name.spice > $name.log 2>@1} err]} { fail "$name: ngspice failed ($err)" }
    set fh [open $name.log r]; set log [read $fh]; close $fh
    if {[regexp -line {^(Error|ERROR).*|.*[Tt]imestep too small.*|.*aborted.*} $log bad]} {
        fail "$name: $bad"
    }
    return $log
}

proc figure {log key} {
    if {![regexp -line "^$key = (\\S+)\\s*$" $log -> v] || ![string is double -strict $v]} {
        fail "no figure $key"
    }
    return [expr {double($v)}]
}

# wrdata columns: rows of {x y1 y2 ...}, the repeated sweep columns dropped
proc read_rec {file} {
    if {![file exists $file]} { fail "$file is missing" }
    set fh [open $file r]; set text [read $fh]; close $fh
    set rows {}
    foreach line [split [string trim $text] \n] {
        set f [regexp -all -inline {\S+} $line]
        set row [list [lindex $f 0]]
        foreach {x y} $f { lappend row $y }
        foreach v $row { if {![string is double -strict $v]} { fail "$file: $line" } }
        lappend rows $row
    }
    return $rows
}

# LEAST SQUARES
# Polynomial c0 + c1 x + ... + cn x^n through points {x y}, by the normal equations.
proc polyfit {pts n} {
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
        if {$a($piv,$k) == 0} { fail "singular fit" }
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

proc polyval {c x} {
    set y 0.0
    foreach ci [lreverse $c] { set y [expr {$y * $x + $ci}] }
    return $y
}

# SWITCH: g(v) of each side about 0.9 V
# level k at 0.6 + 0.05 k V from period k + 2; +50 uA read at 24 ns into track, -50 uA at 45 ns
run_deck extract_switch {}
set rows [read_rec extract_switch.rec]
proc at_time {rows t col} {
    set best ""; set dbest 1.0
    foreach r $rows {
        set d [expr {abs([lindex $r 0] - $t)}]
        if {$d < $dbest} { set dbest $d; set best [lindex $r $col] }
    }
    if {$dbest > 0.6e-9} { fail "a record has no point near $t s" }
    return $best
}
set gp {}; set gn {}
for {set k 0} {$k <= 12} {incr k} {
    set t0 [expr {($k + 3) * 100e-9}]
    set v [expr {0.6 + 0.05 * $k}]
    set rp [expr {([at_time $rows [expr {$t0 + 24e-9}] 1] - [at_time $rows [expr {$t0 + 45e-9}] 1]) / 100e-6}]
    set rn [expr {([at_time $rows [expr {$t0 + 24e-9}] 2] - [at_time $rows [expr {$t0 + 45e-9}] 2]) / 100e-6}]
    if {$rp <= 0 || $rn <= 0} { fail "switch: Ron not positive at level $k" }
    lappend gp [list [expr {$v - 0.9}] [expr {1.0 / $rp}]]
    lappend gn [list [expr {0.9 - $v}] [expr {1.0 / $rn}]]
}
lassign [polyfit $gp 3] G0P G1P G2P G3P
lassign [polyfit $gn 3] G0N G1N G2N G3N
set g0 [expr {0.5 * ($G0P + $G0N)}]

# MAIN SWITCH DEVICE: k at the gate voltage that gives g0, channel and overlap capacitance
set log [run_deck extract_device {}]
set rows [read_rec extract_device_dc.rec]
set vgs_op ""
for {set i 1} {$i < [llength $rows]} {incr i} {
    lassign [lindex $rows [expr {$i - 1}]] v0 y0
    lassign [lindex $rows $i] v1 y1
    if {$y0 <= $g0 && $y1 > $g0} {
        set vgs_op [expr {$v0 + ($g0 - $y0) / ($y1 - $y0) * ($v1 - $v0) - 0.9}]
        set K [expr {($y1 - $y0) / ($v1 - $v0)}]
    }
}
if {$vgs_op eq ""} { fail "device: g0 = $g0 S lies outside the gate sweep" }
set VTH0 [expr {$vgs_op - $g0 / $K}]
set cgg_on [figure $log "device cgg_on"]
set cgg_off [figure $log "device cgg_off"]
set CGD [figure $log "device cgd_off"]
set CCH [expr {$cgg_on - $cgg_off}]

# OTA: open-loop gain and offset at zero output, top-plate and B capacitance, Cs, S2
set log [run_deck extract_ota {spice/gaybo_th.spice}]
set pts {}
foreach r [read_rec extract_ota_dc.rec] {
    lassign $r vo vin
    if {abs($vo) <= 0.1 + 1e-9} { lappend pts [list $vo [expr {-$vin}]] }
}
if {[llength $pts] < 15} { fail "ota: [llength $pts] points of the open-loop curve near zero" }
lassign [polyfit $pts 3] a0 A1
set VOS [expr {-$a0}]
set ct [figure $log "ota ct_f"]
set cs [figure $log "ota cs_f"]
set CL [figure $log "ota cb_f"]
set ron_s2 [figure $log "ota ron_s2_ohm"]
set BETA [expr {$cs / ($cs + $ct)}]

# HOLD: closed-loop static curve in place, slew and time constant; S2's gate edge
# held error e(vs) = vs - vo, read 1 ns before each hold ends, holds 30 .. 37
set log [run_deck extract_hold {}]
if {[figure $log "hold ready_min"] < 0.9} { fail "hold: ready was not high through the sweep" }
set rows [read_rec extract_hold.rec]
set pts {}
foreach k {30 31 32 33 34 35 36 37} lev {0.15 -0.15 0.3 -0.3 0.45 -0.45 0.6 -0.6} {
    set t [expr {$k * 100e-9 + 97e-9}]
    set vo [at_time $rows $t 1]
    if {[at_time $rows $t 2] < 0.99} { fail "hold: level $lev was not read in hold" }
    lappend pts [list $lev [expr {$lev - $vo}]]
}
lassign [polyfit $pts 5] E0 E1 E2 E3 E4 E5
set SLEW [figure $log "hold slew_v_ns"]
set TAU [figure $log "hold tau_ns"]
set p1e_rate [figure $log "hold p1e_fall_v_ns"]
# The top plate sits Ron_S2 Cs dV/dt above vcmi in track, so S2 opens that over the gate's fall
# rate earlier: each side's sample moves by -Ron_S2 Cs / rate (dV/dt)^2; DT2 in ns^2/V.
set DT2 [expr {$ron_s2 * $cs * 1e9 / $p1e_rate}]

# OUTPUT
set names {G0P G1P G2P G3P G0N G1N G2N G3N K CL CCH CGD BETA A1 E0 E1 E2 E3 E4 E5 VOS TAU SLEW DT2}
set VOCM [expr {20.0 / 36.0 * $vdd}]
lappend names VOCM
set fh [open params.svh w]
puts $fh "// gaybo_th_model's parameters at $corner, written by model/extract.tcl"
foreach n $names { puts $fh [format "localparam real %s = %.9g;" $n [set $n]] }
close $fh
foreach n $names { puts [format "%s = %.6g" $n [set $n]] }
# threshold by linear extrapolation from the operating point, for information
puts [format "vth0_extrapolated = %.4f" $VTH0]
puts [format "vgs_op = %.4f" $vgs_op]
puts [format "ct = %.4g" $ct]
puts [format "cs = %.4g" $cs]
puts [format "ron_s2 = %.1f" $ron_s2]
