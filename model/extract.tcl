#!/usr/bin/env tclsh
# extract.tcl ROOT HEADER NETLIST: the model's parameters at one corner, from block simulations
# in the current folder. Writes params.svh (SystemVerilog localparams for gaybo_th_model) and
# prints each parameter as `name = value`. Exits 1, writing nothing, when a simulation or a fit
# fails.
# extract.tcl -inplace ROOT HEADER NETLIST: the hold curve taken in place in the whole circuit
# instead, the check of the block run's; prints its fit and HD3 and writes nothing.

set inplace 0
if {[lindex $argv 0] eq "-inplace"} { set inplace 1; set argv [lrange $argv 1 end] }
if {[llength $argv] != 3} { puts stderr "usage: extract.tcl ?-inplace? ROOT HEADER NETLIST"; exit 2 }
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
# gaybo::polyfit (meas/gaybo_meas.tcl); a singular fit ends the extraction
source [file join $root meas gaybo_meas.tcl]
proc polyfit {pts n} {
    if {[catch {gaybo::polyfit $pts $n} c]} { fail $c }
    return $c
}

proc polyval {c x} {
    set y 0.0
    foreach ci [lreverse $c] { set y [expr {$y * $x + $ci}] }
    return $y
}

# the value of column col nearest time t
proc at_time {rows t col} {
    set best ""; set dbest 1.0
    foreach r $rows {
        set d [expr {abs([lindex $r 0] - $t)}]
        if {$d < $dbest} { set dbest $d; set best [lindex $r $col] }
    }
    if {$dbest > 0.6e-9} { fail "a record has no point near $t s" }
    return $best
}

# HOLD CURVE
# held error e = level - vo at the eight differential levels of the hold decks, read 1 ns
# before each hold ends (holds 30 .. 37), and the HD3 that a 5th-order fit of it gives at full
# scale (0.6 V peak): -(E3 A^3 / 4 + 5 E5 A^5 / 16) at the third harmonic
set hold_levels {0.15 -0.15 0.3 -0.3 0.45 -0.45 0.6 -0.6}
proc hold_errors {rec} {
    global hold_levels
    set rows [read_rec $rec]
    set pts {}
    foreach k {30 31 32 33 34 35 36 37} lev $hold_levels {
        set t [expr {$k * 100e-9 + 97e-9}]
        set vo [at_time $rows $t 1]
        if {[at_time $rows $t 2] < 0.99} { fail "$rec: level $lev was not read in hold" }
        lappend pts [list $lev [expr {$lev - $vo}]]
    }
    return $pts
}
proc hd3_db {e3 e5} {
    set a 0.6
    set h [expr {abs($e3 * $a ** 3 / 4.0 + 5.0 * $e5 * $a ** 5 / 16.0) / $a}]
    if {$h <= 0} { fail "hold curve: no third harmonic" }
    return [expr {20.0 * log10($h)}]
}

if {$inplace} {
    set log [run_deck extract_hold {}]
    if {[figure $log "hold ready_min"] < 0.9} { fail "hold: ready was not high through the sweep" }
    lassign [polyfit [hold_errors extract_hold.rec] 5] e0 e1 e2 e3 e4 e5
    puts [format "inplace_e3 = %.6g" $e3]
    puts [format "inplace_e5 = %.6g" $e5]
    puts [format "inplace_hd3_db = %.2f" [hd3_db $e3 $e5]]
    exit 0
}

# SWITCH: g(v) of each side about 0.9 V
# level k at 0.6 + 0.05 k V from period k + 2; +50 uA read at 24 ns into track, -50 uA at 45 ns
run_deck extract_switch {}
set rows [read_rec extract_switch.rec]
set gp {}; set gn {}
for {set k 0} {$k <= 12} {incr k} {
    set t0 [expr {($k + 3) * 100e-9}]
    set v [expr {0.6 + 0.05 * $k}]
    set rp [expr {([at_time $rows [expr {$t0 + 24e-9}] 1] - [at_time $rows [expr {$t0 + 45e-9}] 1]) / 100e-6}]
    set rn [expr {([at_time $rows [expr {$t0 + 24e-9}] 2] - [at_time $rows [expr {$t0 + 45e-9}] 2]) / 100e-6}]
    if {$rp <= 0 || $rn <= 0} { fail "switch: Ron not positive at level $k" }
    lappend gp [list [expr {$v - 0.9}] [expr {1.0 / $rp}]]
    lappend gn [list [expr {$vdd - $v - 0.9}] [expr {1.0 / $rn}]]
}
lassign [polyfit $gp 3] G0P G1P G2P G3P
lassign [polyfit $gn 3] G0N G1N G2N G3N
set g0 [expr {0.5 * ($G0P + $G0N)}]

# S1 PEDESTAL: each side's held step on B against its input level, the pair alone onto 2 pF
# level k at 0.6 + 0.05 k V tracked from (k + 3) x 100 ns, B read 97 ns into that period
proc level_fit {rows col sign} {
    set pts {}
    for {set k 0} {$k <= 12} {incr k} {
        set v [expr {$sign * (0.05 * $k - 0.3)}]
        lappend pts [list $v [at_time $rows [expr {($k + 3) * 100e-9 + 97e-9}] $col]]
    }
    return [polyfit $pts 3]
}
set log [run_deck extract_pedestal {}]
set rows [read_rec extract_pedestal.rec]
lassign [level_fit $rows 1 1] PS0P PS1P PS2P PS3P
lassign [level_fit $rows 2 -1] PS0N PS1N PS2N PS3N
set CBS [figure $log "pedestal cb_f"]
set CLS [figure $log "pedestal cload_f"]

# TOP-PLATE PEDESTAL: each side's held error through an ideal flip-around stage, the pair
# driving B, against its input level
run_deck extract_top_pedestal {}
set rows [read_rec extract_top_pedestal.rec]
lassign [level_fit $rows 1 1] PT0P PT1P PT2P PT3P
lassign [level_fit $rows 2 -1] PT0N PT1N PT2N PT3N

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

# HOLD: the hold stage's static curve from its block run, slew and time constant; S2's gate edge
# The block run's outputs carry T's pedestal (the pair drives B there too), which the model
# applies at its sampling instant, so the hold stage's own curve is the block run's error plus
# the differential pedestal at each level.
set log [run_deck extract_hold_block {}]
set pts {}
foreach p [hold_errors extract_hold_block.rec] {
    lassign $p lev e
    set h [expr {$lev / 2.0}]
    set ptp [polyval [list $PT0P $PT1P $PT2P $PT3P] $h]
    set ptn [polyval [list $PT0N $PT1N $PT2N $PT3N] [expr {-$h}]]
    lappend pts [list $lev [expr {$e + $ptp - $ptn}]]
}
lassign [polyfit [hold_errors extract_hold_block.rec] 5] e0 e1 e2 e3 e4 e5
set block_hd3 [hd3_db $e3 $e5]
lassign [polyfit $pts 5] E0 E1 E2 E3 E4 E5
set SLEW [figure $log "hold slew_v_ns"]
set TAU [figure $log "hold tau_ns"]
set p1e_rate [figure $log "hold p1e_fall_v_ns"]
# The top plate sits Ron_S2 Cs dV/dt above vcmi in track, so S2 opens that over the gate's fall
# rate earlier: each side's sample moves by -Ron_S2 Cs / rate (dV/dt)^2; DT2 in ns^2/V.
set DT2 [expr {$ron_s2 * $cs * 1e9 / $p1e_rate}]

# OUTPUT
set names {G0P G1P G2P G3P G0N G1N G2N G3N K CL CCH CGD PS0P PS1P PS2P PS3P PS0N PS1N PS2N PS3N
    CBS CLS PT0P PT1P PT2P PT3P PT0N PT1N PT2N PT3N BETA A1 E0 E1 E2 E3 E4 E5 VOS TAU SLEW DT2}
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
# the block run's own curve, for the check against the curve in place
puts [format "block_hd3_db = %.2f" $block_hd3]
