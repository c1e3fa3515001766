# gaybo_hold_network: Cs+ and Cs-, S2+/S2-/S2x, S3+/S3-, S4, drawn from the kit's generators
# (sky130A.tcl). From the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gaybo_hold_network.tcl
# writes build/layout/gaybo_hold_network.gds (and .mag). The + side lies left of the axis x = 0,
# the - side right of it; u is the distance from the axis. Rows, bottom to top: the clock and
# supply tracks; S3+, S4, S3-; the output and B tracks; the capacitor array; S2+, S2x, S2-; the
# p1e and vcmi tracks. T runs on m4 in the array's gaps and its central channel, up to m2 straps
# at S2; B runs on m2 under the plates, out to m3 trunks at the sides and down to its tracks
# below the array. No T route crosses a B route or a clock line.
#
# The array: 4 rows x 8 columns of unit MIMs in a ring of dummies. Columns, left to right,
# + - - + - + + - (Thue-Morse: both sides' centroids on the array's centre, first and second
# moments equal along x; every column spans all rows). Each plate's B contact strip faces
# away from the axis. Top plates of + units rise to the lower track of the gap above them,
# those of - units drop to the upper track of the gap below, so no two T tracks cross, and the
# two sides' tracks are each other's image turned through 180 degrees. The T+ and T- trunks run
# side by side up the central channel, both from the lowest T- track (equal lengths); where a
# track meets the other side's trunk it passes under it on m3.

set OUT build/layout
file mkdir $OUT
units microns
drc off
load gaybo_hold_network -quiet
catch {cellname delete (UNNAMED)}

# ---------------------------------------------------------------- SIZES
# W/L as in spice/gaybo_hold_network.spice; fingers: S3 7.5 um, S4 5 um, S2 one finger
set CU 7.75        ;# unit MIM side: 16 a side give 2.00 pF at tt
array set F {
    s2  {sky130_fd_pr__nfet_01v8     4   0.15 1}
    s3n {sky130_fd_pr__nfet_01v8_lvt 7.5 0.15 4}
    s3p {sky130_fd_pr__pfet_01v8_lvt 7.5 0.35 8}
    s4n {sky130_fd_pr__nfet_01v8_lvt 5   0.15 2}
    s4p {sky130_fd_pr__pfet_01v8_lvt 5   0.35 4}
}
set PX 10.81       ;# unit pitch along x: plate 9.61 + 1.2 (capm.11: 1.34 from a capm to other m3)
set GY 3.6         ;# gap between rows: two T tracks
set CH 3.7         ;# half width of the central channel (the m3 bridges stay 1.34 from every capm)
set DT 1.4         ;# T trunks at x = -DT (T+) and +DT (T-)

# ---------------------------------------------------------------- DRAWING HELPERS
# S: +1 for the - side (right), -1 for the + side (left); ux maps u to x
set S 1
proc ux {u} { global S; return [expr {$S * $u}] }
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}
proc urect {layer u0 y0 u1 y1} { rect $layer [ux $u0] $y0 [ux $u1] $y1 }
# wires: horizontal at y from u0 to u1, vertical at u from y0 to y1
proc hw {layer y u0 u1 {w 0.4}} { set h [expr {$w/2.0}]; urect $layer $u0 [expr {$y-$h}] $u1 [expr {$y+$h}] }
proc vw {layer u y0 y1 {w 0.26}} { set h [expr {$w/2.0}]; urect $layer [expr {$u-$h}] $y0 [expr {$u+$h}] $y1 }
# contacts with their metal pads, centred at (u, y)
proc via {kind u y} {
    switch $kind {
        mcon { set c 0.17; set p 0.29; set lo li;  set hi m1 }
        via1 { set c 0.26; set p 0.32; set lo m1;  set hi m2 }
        via2 { set c 0.28; set p 0.40; set lo m2;  set hi m3 }
        via3 { set c 0.32; set p 0.40; set lo m3;  set hi m4 }
    }
    foreach {layer s} [list $lo $p $hi $p $kind $c] {
        set a [expr {$s/2.0}]
        urect $layer [expr {$u-$a}] [expr {$y-$a}] [expr {$u+$a}] [expr {$y+$a}]
    }
}
# m2 (m1 with lo = via1) up to m4 at one spot, its m3 long enough for m3's least area
proc stack {u y {lo via2}} {
    if {$lo eq "via1"} { via via1 $u $y }
    via via2 $u $y; via via3 $u $y
    vw m3 $u [expr {$y - 0.35}] [expr {$y + 0.35}] 0.4
}
# the kit's ring generator reads the box in internal units
proc kit {cmd} { units default; $cmd; units microns }
proc pin {name layer u y} {
    box values [ux $u] $y [ux $u] $y
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- KIT DEVICES
# dev: one device from the kit's generator, its channel centred at (u, y) (a MIM by its m3
# plate's centre). Each parameter set is generated once. Records D(name,...): u y w nf pitch
# (source/drain strip pitch) gp (gate pad centre from the channel's centre).
proc gendef {gen params} {
    global GDEF
    set key "$gen $params"
    if {[info exists GDEF($key)]} { return $GDEF($key) }
    box values 0 0 0 0
    magic::gencell sky130::$gen gen_tmp {*}$params
    set def [instance list celldef gen_tmp]
    select cell gen_tmp
    delete
    set GDEF($key) $def
    return $def
}
proc bbox {layer} {
    select top cell
    select area $layer
    set b [select bbox]
    select clear
    return $b
}
proc dev {name gen u y args} {
    global D S
    set def [gendef $gen $args]
    load $def
    set cx 0; set cy 0
    if {[string match *fet* $gen]} {
        set gt [expr {[string match *pfet* $gen] ? "pmos" : "nmos"}]
        if {[string match *lvt* $gen]} { append gt lvt }
        set dc [expr {[string match *pfet* $gen] ? "pdiffc" : "ndiffc"}]
        lassign [bbox $gt] gx0 gy0 gx1 gy1
        lassign [bbox $dc] dx0 dy0 dx1 dy1
        lassign [bbox polycont] px0 py0 px1 py1
        set nf [dict get $args nf]
        set cx [expr {($gx0+$gx1)/2.0}]
        set cy [expr {($gy0+$gy1)/2.0}]
        set D($name,w) [expr {$gy1-$gy0}]
        set D($name,nf) $nf
        set D($name,pitch) [expr {($dx1-$dx0-0.17)/$nf}]
        set D($name,gt) [expr {$py1 - 0.085 - $cy}]
        set D($name,gb) [expr {$py0 + 0.085 - $cy}]
        # an nfet of L 0.15 with fingers gets its gate contacts alternately at top and bottom
        set D($name,alt) [expr {$nf > 1 && [string match *nfet* $gen]}]
    }
    load gaybo_hold_network
    select clear
    getcell $def [expr {$S < 0 ? "h" : "0"}] child $cx $cy parent [ux $u] $y
    identify $name
    select clear
    set D($name,u) $u
    set D($name,y) $y
}
# a switch device from F: gate contacts up (top) or down (bottom), guard ring with m1 on its +x
# side (outward in a half; both sides for a pfet); S2's ring has none (the p-tap ring is 3 um
# away)
proc fet {name kind u y gate} {
    global F
    lassign $F($kind) gen w l nf
    set t [expr {$gate eq "up"}]
    set gl [expr {[string match *pfet* $gen] ? 100 : 0}]
    set gr [expr {$kind eq "s2" ? 0 : 100}]
    dev $name $gen $u $y w $w l $l nf $nf guard 1 topc $t botc [expr {1-$t}] viagl $gl viagr $gr
    set ::D($name,p) $gl
}
# strip k of a device (0 = nearest the axis): its u, bottom and top; the gate pad's centre
proc su {name k} { global D; return [expr {$D($name,u) + ($k - $D($name,nf)/2.0) * $D($name,pitch)}] }
proc dbot {name} { global D; return [expr {$D($name,y) - $D($name,w)/2.0}] }
proc dtop {name} { global D; return [expr {$D($name,y) + $D($name,w)/2.0}] }
# guard ring's centre line, from the device's centre
proc gx {name} { global D; return [expr {($D($name,nf) * $D($name,pitch) + 0.17)/2.0 + 0.485}] }
# strip k onto the m2 strap at y
proc strap {name k y} { via via1 [su $name $k] $y }
# gates to the m2 track at y: m1 over the row of gate pads; an nfet's two rows (the kit
# alternates its contacts top and bottom below L = 0.26 um) joined on its -x side
proc gate {name y} {
    global D
    set u $D($name,u)
    set a [expr {($D($name,nf) - 1) * $D($name,pitch) / 2.0 + 0.155}]
    set yt [expr {$D($name,y) + $D($name,gt)}]
    set yb [expr {$D($name,y) + $D($name,gb)}]
    if {$D($name,alt)} {
        set uj [expr {$u - [gx $name]}]
        hw m1 $yt $uj [expr {$u + $a}] 0.23
        hw m1 $yb $uj [expr {$u + $a}] 0.23
        vw m1 $uj $yb $yt
    } else {
        set yp [expr {$y > $D($name,y) ? $yt : $yb}]
        hw m1 $yp [expr {$u - $a}] [expr {$u + $a}] 0.23
    }
    vw m1 $u [expr {$y > $D($name,y) ? $yt : $yb}] $y
    via via1 $u $y
}
# guard ring's m1 sides down to the m2 track at y
proc guard {name y} {
    global D
    set h [gx $name]
    set us [list [expr {$D($name,u) + $h}]]
    if {$D($name,p)} { lappend us [expr {$D($name,u) - $h}] }
    foreach u $us {
        vw m1 $u $y [expr {[dbot $name] - 0.5}] 0.26
        via via1 $u $y
    }
}

# ---------------------------------------------------------------- FLOORPLAN (y, um)
# bottom: p-tap ring's centre line at 0; tracks vss, vdd, s4b, s4, p2b, p2 (0.8 um pitch)
foreach t {vss vdd s4b s4 p2b p2} i {0 1 2 3 4 5} { set y$t [expr {1.2 + 0.8*$i}] }
set yB0 [expr {$yp2 + 1.9}]                  ;# channels' bottom edges
set yout [expr {$yB0 + 7.5 + 1.5}]            ;# outputs (outp left, outn right)
set ybp [expr {$yout + 0.8}]                  ;# B+ and B- across the cell
set ybn [expr {$ybp + 1.0}]
# array rows r = -1 (dummies), 0..3, 4 (dummies), top to bottom; plates 8.15 um high
set PY [expr {8.15 + $GY}]
set yR4 [expr {$ybn + 1.0 + 4.075}]
for {set r -1} {$r <= 4} {incr r} { set YR($r) [expr {$yR4 + (4 - $r) * $PY}] }
# T tracks: T+ lower in the gap above row r, T- upper in the gap below it
proc ytp {r} { global YR; return [expr {$YR($r) + 4.075 + 1.0}] }
proc ytn {r} { global YR; return [expr {$YR($r) - 4.075 - 1.0}] }
# top: T straps at S2 (1.6 um over the dummies' capm), S2's channels, p1e, vcmi, ring
set yT [expr {$YR(-1) + 3.875 + 1.6}]
set yS2 [expr {$yT + 1.0}]
set yp1e [expr {$yS2 + 3.6}]
set yvc [expr {$yp1e + 0.8}]
set yTop [expr {$yvc + 1.2}]

# ---------------------------------------------------------------- FLOORPLAN (u, um)
for {set k 0} {$k <= 4} {incr k} { set UK($k) [expr {$CH + 4.805 + $k * $PX}] }
set uB1 [expr {$UK(4) + 4.805 + 0.9}]         ;# B trunks beyond the dummies: own side, other side
set uB2 [expr {$uB1 + 1.2}]
set UMAX [expr {$uB2 + 1.35}]                 ;# p-tap ring
set uS2 2.4                                   ;# S2+, S2- (S2x on the axis)
set uVC [expr {$uS2 + 1.45}]                  ;# vcmi riser
set uS3n 6.8
set uS3p 12.45
set uRB [expr {$uS3p + 3.9}]                  ;# S3's risers: B, out
set uRO [expr {$uRB + 0.6}]
set xS4n -2.415                               ;# S4 (x, not u)
set xS4p 1.435
set xRp [expr {$xS4n - 1.75}]                 ;# S4's risers: outp, outn
set xRn [expr {$xS4p + 2.6}]
# top plate centre of column c (0..7, left to right)
proc xcol {c} { global UK; return [expr {$c < 4 ? -($UK([expr {3-$c}]) - 0.73) : $UK([expr {$c-4}]) - 0.73}] }

# ---------------------------------------------------------------- ONE HALF OF THE ARRAY
# own: the half's side (+ left, - right), at k = 0 and 3; the other side at k = 1 and 2
proc array_half {s} {
    global S CU UK YR
    for {set r -1} {$r <= 4} {incr r} {
        for {set k 0} {$k <= 4} {incr k} {
            set u $UK($k); set y $YR($r)
            if {$r < 0 || $r > 3 || $k == 4} {
                # dummy: both plates on one m4 sheet
                dev cd$s$r$k sky130_fd_pr__cap_mim_m3_1 $u $y w $CU l $CU
                urect m4 [expr {$u - 4.41}] [expr {$y - 3.68}] [expr {$u + 4.785}] [expr {$y + 3.68}]
                continue
            }
            set own [expr {$k == 0 || $k == 3}]
            set side [expr {$own ? $s : ($s eq "p" ? "n" : "p")}]
            dev cs${side}_$s$r$k sky130_fd_pr__cap_mim_m3_1 $u $y w $CU l $CU
            # T: + units up to the gap above, - units down to the gap below
            set ut [expr {$u - 0.73}]
            if {$side eq "p"} {
                vw m4 $ut [expr {$y + 3.6}] [expr {[ytp $r] + 0.3}] 1.0
            } else {
                vw m4 $ut [expr {[ytn $r] - 0.3}] [expr {$y - 3.6}] 1.0
            }
            # B: via2 beside the capm onto the m2 line under the row (own above the centre)
            via via2 [expr {$u + 3.7}] [expr {$y + ($own ? 2.0 : -2.0)}]
        }
    }
    # dummies' m4 joined round the ring: the outer column, then the top and bottom rows
    set ud [expr {$UK(4) - 0.73}]
    vw m4 $ud $YR(4) $YR(-1) 2.0
    foreach r {-1 4} {
        hw m4 $YR($r) [expr {$UK(0) - 4.4}] $UK(4) 2.0
    }
}

# ---------------------------------------------------------------- ONE HALF OF THE B ROUTES
# per row an m2 line for each side's units, out under the dummies to a trunk (m3) beyond them
proc b_half {s} {
    global S UK YR uB1 uB2 ybp ybn
    for {set r 0} {$r <= 3} {incr r} {
        hw m2 [expr {$YR($r) + 2.0}] [expr {$UK(0) + 3.5}] [expr {$uB1 + 0.2}]
        hw m2 [expr {$YR($r) - 2.0}] [expr {$UK(1) + 3.5}] [expr {$uB2 + 0.2}]
        via via2 $uB1 [expr {$YR($r) + 2.0}]
        via via2 $uB2 [expr {$YR($r) - 2.0}]
    }
    # own trunk down to the own B track, the other one down to the other track
    set yo [expr {$s eq "p" ? $ybp : $ybn}]
    set yx [expr {$s eq "p" ? $ybn : $ybp}]
    vw m3 $uB1 [expr {$yo - 0.2}] [expr {$YR(0) + 2.3}] 0.6
    vw m3 $uB2 [expr {$yx - 0.2}] [expr {$YR(0) - 1.7}] 0.6
    via via2 $uB1 $yo
    via via2 $uB2 $yx
}

# ---------------------------------------------------------------- ONE HALF OF THE SWITCHES
# S2: T (inner strip) and vcmi (outer strip) on m2 straps across the channel, gate up to p1e
# S3: n and p side by side, gates down (p2, p2b); two m2 straps across both channels, B on
# the inner strips, the output on the outer ones, each out to a riser beyond the p device
proc switch_half {s} {
    global S D uS2 uVC uS3n uS3p uRB uRO yT yS2 yp1e yvc yB0 yout ybp ybn yp2 yp2b yvss yvdd
    fet s2_$s s2 $uS2 $yS2 up
    via via1 [su s2_$s 0] $yT
    hw m2 $yT 0.1 [expr {[su s2_$s 0] + 0.16}]
    set yv [expr {$yS2 + 1.0}]
    via via1 [su s2_$s 1] $yv
    hw m2 $yv [expr {[su s2_$s 1] - 0.16}] [expr {$uVC + 0.16}]
    via via1 $uVC $yv
    vw m1 $uVC $yv $yvc
    via via1 $uVC $yvc
    gate s2_$s $yp1e

    set yb [expr {$s eq "p" ? $ybp : $ybn}]
    set yc [expr {$yB0 + 3.75}]
    set ysb [expr {$yc + 1.2}]
    set yso [expr {$yc - 1.2}]
    foreach kind {s3n s3p} u [list $uS3n $uS3p] yg [list $yp2 $yp2b] ys [list $yvss $yvdd] {
        set d ${kind}_$s
        fet $d $kind $u $yc down
        for {set k 0} {$k <= $D($d,nf)} {incr k} { strap $d $k [expr {$k % 2 ? $ysb : $yso}] }
        gate $d $yg
        guard $d $ys
    }
    set u0 [expr {[su s3n_$s 0] - 0.16}]
    hw m2 $ysb $u0 [expr {$uRB + 0.16}]
    hw m2 $yso $u0 [expr {$uRO + 0.16}]
    foreach u [list $uRB $uRO] y0 [list $ysb $yso] y1 [list $yb $yout] {
        via via1 $u $y0
        vw m1 $u $y0 $y1
        via via1 $u $y1
    }
}

# ---------------------------------------------------------------- THE TWO HALVES
foreach s {p n} sign {-1 1} {
    set S $sign
    array_half $s
    b_half $s
    switch_half $s
}
set S 1

# ---------------------------------------------------------------- T TRACKS AND TRUNKS
# a track that meets the other side's trunk at x = xj passes under it on m3
proc ttrack {y x0 x1 xj} {
    hw m4 $y $x0 [expr {$xj - 0.7}] 0.6
    hw m4 $y [expr {$xj + 0.7}] $x1 0.6
    hw m3 $y [expr {$xj - 1.1}] [expr {$xj + 1.1}]
    via via3 [expr {$xj - 0.9}] $y
    via via3 [expr {$xj + 0.9}] $y
}
for {set r 0} {$r <= 3} {incr r} {
    ttrack [ytp $r] [expr {[xcol 0] - 0.5}] [expr {[xcol 6] + 0.5}] $DT
    ttrack [ytn $r] [expr {[xcol 1] - 0.5}] [expr {[xcol 7] + 0.5}] -$DT
}
foreach x [list -$DT $DT] {
    vw m4 $x [expr {[ytn 3] - 0.3}] [expr {$yT + 0.2}] 0.8
    stack $x $yT
}

# ---------------------------------------------------------------- ON THE AXIS
# S2x: tp | tn, gate up to p1e; the strips' vias a little apart in y (0.44 um strip pitch)
fet s2x s2 0 $yS2 up
via via1 [su s2x 0] [expr {$yT + 0.25}]
via via1 [su s2x 1] [expr {$yT - 0.25}]
gate s2x $yp1e
# S4: n (strips outp outn outp) left, p (outn outp outn outp outn) right, gates down; an m2
# strap for each output across both channels, out to a riser each side
set yc4 [expr {$yB0 + 2.5}]
set y4p [expr {$yc4 + 1.0}]
set y4n [expr {$yc4 - 1.0}]
fet s4n s4n $xS4n $yc4 down
fet s4p s4p $xS4p $yc4 down
foreach k {0 1 2} { strap s4n $k [expr {$k == 1 ? $y4n : $y4p}] }
foreach k {0 1 2 3 4} { strap s4p $k [expr {$k % 2 ? $y4p : $y4n}] }
gate s4n $ys4
gate s4p $ys4b
guard s4n $yvss
guard s4p $yvdd
hw m2 $y4p [expr {$xRp - 0.16}] [expr {[su s4p 3] + 0.16}]
hw m2 $y4n [expr {[su s4n 1] - 0.16}] [expr {$xRn + 0.16}]
foreach x [list $xRp $xRn] y [list $y4p $y4n] {
    via via1 $x $y
    vw m1 $x $y $yout
    via via1 $x $yout
}

# ---------------------------------------------------------------- SHARED TRACKS
set x3 [expr {$uRO + 0.16}]
hw m2 $yout -$x3 [expr {$xRp + 0.16}]         ;# outp
hw m2 $yout [expr {$xRn - 0.16}] $x3          ;# outn
hw m2 $ybp -[expr {$uB1 + 0.3}] [expr {$uB2 + 0.3}]
hw m2 $ybn -[expr {$uB2 + 0.3}] [expr {$uB1 + 0.3}]
hw m2 $yp2 -[expr {$uS3n + 0.16}] [expr {$uS3n + 0.16}]
hw m2 $yp2b -[expr {$uS3p + 0.16}] [expr {$uS3p + 0.16}]
hw m2 $ys4 [expr {$xS4n - 0.16}] [expr {$xS4n + 1.0}]
hw m2 $ys4b [expr {$xS4p - 1.0}] [expr {$xS4p + 0.16}]
hw m2 $yvdd -[expr {$uS3p + 4.0}] [expr {$uS3p + 4.0}]
hw m2 $yvss -$UMAX $UMAX
hw m2 $yp1e -[expr {$uS2 + 0.16}] [expr {$uS2 + 0.16}]
hw m2 $yvc -[expr {$uVC + 0.16}] [expr {$uVC + 0.16}]

# ---------------------------------------------------------------- P-TAP RING (vss)
box values -$UMAX 0 $UMAX $yTop
kit sky130::subconn_guard_draw
foreach sign {-1 1} {
    set S $sign
    vw m1 $UMAX 0.3 [expr {$yTop - 0.3}] 0.29
    vw mcon $UMAX 0.4 [expr {$yTop - 0.4}] 0.17
    via via1 $UMAX $yvss
    # the dummies' m4 down to the ring at the four corners
    foreach r {-1 4} {
        hw m4 $YR($r) $UK(4) $UMAX 1.0
        stack $UMAX $YR($r) via1
    }
}
set S 1

# ---------------------------------------------------------------- PORTS
pin vdd m2 0 $yvdd
pin vss m1 $UMAX [expr {$yTop/2.0}]
pin tp m2 -$DT $yT
pin tn m2 $DT $yT
pin bp m2 -[expr {$uB1 + 0.1}] $ybp
pin bn m2 [expr {$uB1 + 0.1}] $ybn
pin outp m2 -$x3 $yout
pin outn m2 $x3 $yout
pin vcmi m2 0 $yvc
pin p1e m2 0 $yp1e
pin p2 m2 0 $yp2
pin p2b m2 0 $yp2b
pin s4 m2 $xS4n $ys4
pin s4b m2 $xS4p $ys4b

# ---------------------------------------------------------------- WRITE
select top cell
puts [format "cell %.2f x %.2f um" [expr {2*$UMAX}] $yTop]
cd $OUT
writeall force
gds write gaybo_hold_network.gds
quit -noprompt
