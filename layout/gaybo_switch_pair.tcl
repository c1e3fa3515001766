# gaybo_switch_pair: S1+ and S1-, drawn from the kit's generators (sky130A.tcl).
# From the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gaybo_switch_pair.tcl
# writes build/layout/gaybo_switch_pair.gds (and .mag). S1+ lies left of the axis x = 0, S1- is
# its mirror image, the clock doubler sits on the axis. Within a half, u is the distance from
# the axis. Rows, bottom to top: the isolated wells and the doubler's resistors; the lower
# channel (m2 tracks of the source/drain nets); the device row; the upper channel (gate nets);
# the capacitors. m1 runs vertical, m2 horizontal, m3 and m4 reach the capacitors.

set OUT build/layout
file mkdir $OUT
units microns
drc off
load gaybo_switch_pair -quiet
catch {cellname delete (UNNAMED)}

# ---------------------------------------------------------------- DEVICE SIZES
# W (um) as in spice/gaybo_switch_pair.spice; every length is 0.15 um
set L 0.15
array set W {
    m1 20   mt 2   mh 1   m9 2   m9s 0.6   mcn 4   mcp 2   m8 3   mkq 0.42   mk 1   mf 0.42
    mgf 4   m7 4    m10 4  mq2 0.5  mcl2 2  mq2dn 0.42  mq2dp 0.42
}
set NF1 4          ;# main switch fingers (5 um each)
set CB 22          ;# boost cap side
set CQ2 7          ;# doubler pump cap side
set CD2 3          ;# doubler divider cap side
set CK 2.5         ;# kick cap side
set RNX 10         ;# driver resistor 0.35 x 100 um: 10 segments of 10.3 um, extracts as l = 100.01
set RL 10.3

# ---------------------------------------------------------------- DRAWING HELPERS
# S: +1 for S1- (right), -1 for S1+ (left); ux maps u to x
set S 1
proc ux {u} { global S; return [expr {$S * $u}] }
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}
proc urect {layer u0 y0 u1 y1} { rect $layer [ux $u0] $y0 [ux $u1] $y1 }
# wires: horizontal at y from u0 to u1, vertical at u from y0 to y1
proc hw {layer y u0 u1 {w 0.32}} { set h [expr {$w/2.0}]; urect $layer $u0 [expr {$y-$h}] $u1 [expr {$y+$h}] }
proc vw {layer u y0 y1 {w 0.23}} { set h [expr {$w/2.0}]; urect $layer [expr {$u-$h}] $y0 [expr {$u+$h}] $y1 }
# contacts with their metal pads, centred at (u, y); h stretches them vertically
proc via {kind u y {h 0}} {
    switch $kind {
        mcon { set c 0.17; set p 0.29; set lo li;  set hi m1 }
        via1 { set c 0.26; set p 0.32; set lo m1;  set hi m2 }
        via2 { set c 0.28; set p 0.40; set lo m2;  set hi m3 }
        via3 { set c 0.32; set p 0.40; set lo m3;  set hi m4 }
    }
    foreach {layer s} [list $lo $p $hi $p $kind $c] {
        set a [expr {$s/2.0}]; set b [expr {($s+$h)/2.0}]
        urect $layer [expr {$u-$a}] [expr {$y-$b}] [expr {$u+$a}] [expr {$y+$b}]
    }
}
# the kit's ring generators read the box in internal units
proc kit {cmd} { units default; $cmd; units microns }
proc pin {name layer u y} {
    box values [ux $u] $y [ux $u] $y
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- KIT DEVICES
# dev: one device from the kit's generator (magic::gencell), its channel centred at (u, y).
# Each parameter set is generated once; its gate, contacts and pads are read from the cell.
# Records D(name,...): u y w nf pitch (source/drain strip pitch) pad (gate pad centre above
# the channel's top edge).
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
proc dev {name gen u y {orient 0} args} {
    global D S
    set def [gendef $gen $args]
    load $def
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
        set D($name,pad) [expr {$py1 - 0.085 - $gy1}]
    } elseif {[string match *res* $gen]} {
        # snake resistor: both end contacts at the bottom of the cell (top once flipped);
        # placed by its inner end contact
        lassign [bbox xpolycontact] x0 y0 x1 y1
        set cx [expr {$x0 + 0.175}]; set cy 0
        set D($name,span) [expr {$x1 - $x0 - 0.35}]
        set D($name,ct) [expr {-($y0 + $y1)/2.0}]
    } else {
        set cx 0; set cy 0
    }
    load gaybo_switch_pair
    if {$S < 0} { set orient [dict get {0 h v 180} $orient] }
    select clear
    getcell $def $orient child $cx $cy parent [ux $u] $y
    identify $name
    select clear
    set D($name,u) $u
    set D($name,y) $y
}
proc nfet {name u y args} { global W L; dev $name sky130_fd_pr__nfet_01v8 $u $y 0 w $W([base $name]) l $L nf 1 guard 0 topc 1 botc 0 {*}$args }
proc pfet {name u y args} { global W L; dev $name sky130_fd_pr__pfet_01v8 $u $y 0 w $W([base $name]) l $L nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100 {*}$args }
proc base {name} { return [string range $name 0 end-1] }
# strip k of a device (0 = nearest the axis): its u, its bottom and top
proc su {name k} { global D; return [expr {$D($name,u) + ($k - $D($name,nf)/2.0) * $D($name,pitch)}] }
proc dbot {name} { global D; return [expr {$D($name,y) - $D($name,w)/2.0}] }
proc dtop {name} { global D; return [expr {$D($name,y) + $D($name,w)/2.0}] }
proc gpad {name} { global D; return [expr {[dtop $name] + $D($name,pad)}] }
# strip k down to the m2 track at y; gate pad up to the m2 track at y
proc sdown {name k y} { set u [su $name $k]; vw m1 $u $y [dbot $name]; via via1 $u $y }
proc gup {name y} { global D; set u $D($name,u); vw m1 $u [gpad $name] $y; via via1 $u $y }

# ---------------------------------------------------------------- FLOORPLAN (y, um)
set fw [expr {double($W(m1))/$NF1}]
# isolated well: DNW, n-well ring, p-tap ring, main switch and body tie
set yD0 1.6
set yM1 [expr {$yD0 + 1.55 + 0.75 + 0.39 + $fw/2}]
set yPb [expr {$yM1 - $fw/2 - 0.39 - 0.75}]     ;# p-tap ring, bottom and top centre lines
set yPt [expr {$yM1 + $fw/2 + 0.39 + 0.75}]
set yD1 [expr {$yPt + 1.55}]
# doubler resistors beside the wells
set yR0 1.4
set yR1 [expr {$yR0 + $RL}]
# lower channel: tracks A (vdd) B (vss) C (gp, ck2) D (kp, cbb, dp, q2d) E (cbt, kp, in, q2dm)
set yA [expr {max($yD1, $yR1) + 0.8}]
foreach t {B C D E} i {1 2 3 4} { set y$t [expr {$yA + 0.6*$i}] }
# device row: channels' bottom edges on yB0
set yB0 [expr {$yE + 1.0}]
set wmax 0
foreach n [array names W] { if {$n ne "m1" && $W($n) > $wmax} { set wmax $W($n) } }
# upper channel, from the device row up: s1, vdd, s1b, vss, bhold, vdd, ck2 (kp beyond mcp), and
# a local track (ck2b, gp). A supply lies between any two clocks: a clock edge kicks no other clock.
set yU [expr {$yB0 + $wmax + 1.0}]
foreach t {s1 vdd s1b vss bhold vdd2 ck2 loc} { set y$t $yU; set yU [expr {$yU + 0.6}] }
set ykp $yck2
# p-tap bar, capacitors, top ring
set yT [expr {$yloc + 0.8}]
set yC0 [expr {$yT + 0.8}]
set yC1 [expr {$yC0 + $CB + 0.4}]
set yTop [expr {$yC1 + 0.8}]

# ---------------------------------------------------------------- FLOORPLAN (u, um)
# device row, from the axis out; the gp line climbs from the main switch's gate at uGP; the
# pull-down (m7, m10) lies beyond it, nearest the gate it pulls down
array set U {
    mq2 1.0  mcl2 2.3  mq2dn 3.6  mq2dp 5.6
    mcp 10.8  m8 12.8  mkq 14.85  mgf 16.9  mk 19.85  mf 21.15  mcn 22.45
    m9s 23.75  m9 25.05  mh 27.05  m7 29.45  m10 30.75
}
set uKP 16.05                            ;# kp line, lower to upper channel
set uGP 26.0                             ;# gp line, main switch to upper channel
set uM1 [expr {$uGP + 1.45}]             ;# main switch
set uMT [expr {$uM1 + 2.0}]              ;# body tie
set uPi [expr {$uGP - 0.5}]              ;# p-tap ring, inner and outer centre lines
set uPo [expr {$uMT + 0.95}]
set uDi [expr {$uPi - 1.55}]             ;# DNW
set uDo [expr {$uPo + 1.55}]
set uBP [expr {$uDi + 0.95}]             ;# B riser (m3, down to the port)
set uIN [expr {$uDo + 0.65}]             ;# input riser (m3, up to track E)
set uR 4.6                               ;# doubler resistor's inner end, between driver strips
set uCB [expr {10.8 + $CB/2.0 + 0.93}]   ;# boost cap
set uCQ [expr {0.6 + $CQ2/2.0 + 0.93}]   ;# pump cap
set uCD [expr {0.6 + $CD2/2.0 + 0.93}]   ;# divider cap
set uCK [expr {$U(m8) + 1.5 + $CK/2.0 + 0.93}]   ;# kick cap, 1.2 um clear of kp's m3 at m8
set UMAX [expr {max($uCB + $CB/2.0 + 0.93, $uIN + 0.2) + 0.8}]

# ---------------------------------------------------------------- ONE SWITCH (S1+ or S1-)
proc switch_half {s} {
    global S W D U L NF1 CB CK fw yD0 yD1 yM1 yPb yPt yA yB yC yD yE yB0 ys1 yvdd ys1b yvss ybhold yvdd2 yck2
    global ykp yloc yC0 yC1 uKP uGP uM1 uMT uPi uPo uDi uDo uBP uIN uCB uCK UMAX
    # ---- WELL: DNW with its n-well ring (vdd), p-tap ring (the isolated well)
    box values [ux $uDi] $yD0 [ux $uDo] $yD1
    kit sky130::deep_nwell_draw
    box values [ux $uPi] $yPb [ux $uPo] $yPt
    kit sky130::subconn_guard_draw
    # ---- MAIN SWITCH and BODY TIE in the well
    dev m1$s sky130_fd_pr__nfet_01v8 $uM1 $yM1 0 w $fw l $L nf $NF1 guard 0
    set ymt [expr {$yM1 + $fw/2 - $W(mt)/2.0}]
    nfet mt$s $uMT $ymt
    # gate: pad rows above and below the fingers, joined at uGP, up to the device row
    set ypt [gpad m1$s]
    set ypb [expr {[dbot m1$s] - $D(m1$s,pad)}]
    hw m1 $ypt $uGP [expr {$uMT + 0.145}] 0.23
    hw m1 $ypb $uGP [su m1$s $NF1] 0.23
    vw m1 $uGP [expr {$ypb - 0.115}] $yloc 0.3
    via via1 $uGP $yC
    via via1 $uGP $yloc
    # input on the three sources (strap at the body tie's mid-height), B on the two inner drains
    set yi $ymt
    set yb [expr {$yM1 - $fw/4}]
    foreach k {0 2 4} { via via1 [su m1$s $k] $yi 0.48 }
    via via1 [su mt$s 0] $yi 0.48
    foreach k {1 3} { via via1 [su m1$s $k] $yb 0.48 }
    hw m2 $yi [expr {[su m1$s 0] - 0.16}] [expr {$UMAX - 0.6}] 0.8
    hw m2 $yb [expr {$uBP - 0.2}] [expr {[su m1$s 3] + 0.16}] 0.8
    via via2 $uIN $yi
    vw m3 $uIN $yi $yE 0.4
    via via2 $uIN $yE
    via via2 $uBP $yb
    vw m3 $uBP -0.3 $yb 0.4
    # well tap: m1 on the outer side, the body tie's drain and the hold device's drain to it
    vw m1 $uPo [expr {$yPb + 0.3}] [expr {$yPt - 0.3}] 0.29
    vw mcon $uPo [expr {$yPb + 0.4}] [expr {$yPt - 0.4}] 0.17
    hw m1 $ymt [su mt$s 1] $uPo 0.23
    # n-well ring to vdd
    via mcon $uBP [expr {$yD1 + 0.03}]
    vw m1 $uBP [expr {$yD1 + 0.03}] $yA 0.29
    via via1 $uBP $yA

    # ---- DEVICE ROW: channels' bottom edges on yB0; gates up, sources and drains down
    foreach n {mcp m8 mkq mgf mk mf mcn m9s m9 mh m7 m10} {
        set y [expr {$yB0 + $W($n)/2.0}]
        if {$n in {m8 mkq}} {
            pfet $n$s $U($n) $y
        } elseif {$n eq "m7"} {
            dev $n$s sky130_fd_pr__nfet_01v8_lvt $U($n) $y 0 w $W($n) l $L nf 1 guard 0 topc 1 botc 0
        } else {
            nfet $n$s $U($n) $y
        }
    }
    # top plate charger mcp: vdd | cbt, gate ck2
    sdown mcp$s 0 $yA;  sdown mcp$s 1 $yE;  gup mcp$s $yck2
    # top plate to gate m8 (pfet, well on cbt): cbt | gp, gate kp
    sdown m8$s 0 $yE;   sdown m8$s 1 $yC;   gup m8$s $ykp
    hw m1 [expr {$D(m8$s,y)}] [su m8$s 0] [expr {$U(m8) - 0.7}] 0.23
    # kp to the top plate mkq (pfet, well on cbt): cbt | kp, gate gp
    sdown mkq$s 0 $yE;  sdown mkq$s 1 $yD;  gup mkq$s $yloc
    hw m1 [expr {$D(mkq$s,y)}] [su mkq$s 0] [expr {$U(mkq) - 0.7}] 0.23
    # gate onto the bottom plate mgf: gp | cbb, gate kp
    sdown mgf$s 0 $yC;  sdown mgf$s 1 $yD;  gup mgf$s $ykp
    # kick mk: kp | cbb, gate s1; follower mf: cbb | kp, gate gp
    sdown mk$s 0 $yE;   sdown mk$s 1 $yD;   gup mk$s $ys1
    sdown mf$s 0 $yD;   sdown mf$s 1 $yE;   gup mf$s $yloc
    # bottom plate to vss mcn: vss | cbb, gate bhold
    sdown mcn$s 0 $yB;  sdown mcn$s 1 $yD;  gup mcn$s $ybhold
    # bottom plate to input m9s (gate s1), m9 (gate gp): cbb | in | cbb
    sdown m9s$s 0 $yD;  sdown m9s$s 1 $yE;  gup m9s$s $ys1
    sdown m9$s 0 $yE;   sdown m9$s 1 $yD;   gup m9$s $yloc
    # body to vss in hold mh: vss | well, gate bhold
    sdown mh$s 0 $yB;   gup mh$s $ybhold
    set u [su mh$s 1]
    vw m1 $u $yPt [dbot mh$s]
    via mcon $u $yPt
    # cascoded pull-down m7 (lvt), m10: gp | dp | vss, gates vdd and s1b
    sdown m7$s 0 $yC;   sdown m7$s 1 $yD;   gup m7$s $yvdd
    sdown m10$s 0 $yD;  sdown m10$s 1 $yB;  gup m10$s $ys1b

    # ---- LOWER CHANNEL, local tracks
    hw m2 $yE [expr {[su mcp$s 1] - 0.16}] [expr {[su mkq$s 0] + 0.16}]     ;# cbt
    hw m2 $yC [expr {[su m8$s 1] - 0.16}] [expr {[su m7$s 0] + 0.16}]      ;# gp
    hw m2 $yD [expr {[su mkq$s 1] - 0.16}] [expr {$uKP + 0.16}]             ;# kp (cbt holds E at mkq)
    hw m2 $yE [expr {$uKP - 0.16}] [expr {[su mf$s 1] + 0.16}]              ;# kp
    hw m2 $yD [expr {[su mgf$s 1] - 0.16}] [expr {[su m9$s 1] + 0.16}]      ;# cbb
    hw m2 $yD [expr {[su m7$s 1] - 0.16}] [expr {[su m10$s 0] + 0.16}]      ;# dp
    hw m2 $yE [expr {[su m9s$s 1] - 0.16}] [expr {$uIN + 0.2}]              ;# in
    # kp, lower to upper channel
    vw m1 $uKP $yD $ykp 0.2
    foreach y [list $yD $yE $ykp] { via via1 $uKP $y }
    # ---- UPPER CHANNEL, local tracks
    hw m2 $ykp [expr {$U(m8) - 0.16}] [expr {$U(mgf) + 0.16}]               ;# kp
    hw m2 $yloc [expr {$U(mkq) - 0.16}] [expr {$uGP + 0.16}]                ;# gp

    # ---- KICK CAPACITOR over the upper channel: bottom plate (m3) on s1b, top plate (m4) on kp
    set yck [expr {$yvss + 1.0}]
    dev ck$s sky130_fd_pr__cap_mim_m3_1 $uCK $yck 0 w $CK l $CK
    # bottom plate down to s1b below the capm; top plate from kp's track beside the cap
    set u [expr {$uCK - 0.73}]
    urect m3 [expr {$u - 0.2}] $ys1b [expr {$u + 0.2}] $yck
    via via2 $u $ys1b
    via via2 $U(m8) $ykp
    via via3 $U(m8) $ykp
    vw m3 $U(m8) [expr {$ykp - 0.32}] [expr {$ykp + 0.32}] 0.4      ;# m3's 0.24 um2 least area
    hw m4 $ykp $U(m8) [expr {$uCK - 1.5}] 0.4

    # ---- BOOST CAPACITOR: bottom plate (m3) on cbb, top plate (m4) on cbt
    set yc [expr {($yC0 + $yC1)/2.0}]
    dev cb$s sky130_fd_pr__cap_mim_m3_1 $uCB $yc 0 w $CB l $CB
    set ucbb [expr {$U(mf) + 0.55}]
    vw m3 $ucbb $yD [expr {$yC0 + 0.5}] 0.4
    via via2 $ucbb $yD
    set ucbt [expr {([su mcp$s 1] + [su m8$s 0])/2.0}]
    vw m4 $ucbt [expr {$yC0 - 1.7}] [expr {$yC0 + 1.5}] 0.6
    via via3 $ucbt [expr {$yC0 - 1.5}]
    vw m3 $ucbt $yE [expr {$yC0 - 1.5}] 0.4
    via via2 $ucbt $yE
}

# ---------------------------------------------------------------- CLOCK DOUBLER, ONE HALF
# left half: own node ck2, driven by s1; right half: own node ck2b, driven by s1b
proc doubler_half {s} {
    global S W D U L RNX RL CQ2 CD2 yR0 yA yB yC yD yE yB0 ys1 yvdd ys1b ybhold yvdd2 yck2 yloc yC1 uR uCQ uCD
    set own  [expr {$S < 0 ? $yck2 : $yloc}]     ;# track of the own node (ck2 or ck2b)
    set oth  [expr {$S < 0 ? $yloc : $yck2}]     ;# track of the other node
    set clk  [expr {$S < 0 ? $ys1 : $ys1b}]      ;# s1 or s1b
    foreach n {mq2 mcl2 mq2dn mq2dp} {
        set y [expr {$yB0 + $W($n)/2.0}]
        if {$n eq "mq2dp"} { pfet $n$s $U($n) $y } else { nfet $n$s $U($n) $y }
    }
    # cross-coupled recharge mq2: own | vdd, gate other; clamp mcl2: vdd | own, gate vdd
    sdown mq2$s 0 $yC;  sdown mq2$s 1 $yA;  gup mq2$s $oth
    sdown mcl2$s 0 $yA; sdown mcl2$s 1 $yC; gup mcl2$s $yvdd
    # cap driver: mq2dn vss | q2d, mq2dp q2dm | vdd (pfet, well on vdd), gates s1 (s1b)
    sdown mq2dn$s 0 $yB; sdown mq2dn$s 1 $yD; gup mq2dn$s $clk
    sdown mq2dp$s 0 $yE; sdown mq2dp$s 1 $yA; gup mq2dp$s $clk
    hw m1 [expr {$D(mq2dp$s,y)}] [su mq2dp$s 1] [expr {$U(mq2dp) + 0.7}] 0.23
    # driver resistor, contacts at its top: inner end q2dm, outer end q2d
    set yr [expr {$yR0 + $RL/2.0}]
    dev rq2d$s sky130_fd_pr__res_high_po_0p35 $uR $yr v w 0.35 l $RL nx $RNX snake 1 guard 0
    set uRo [expr {$uR + $D(rq2d$s,span)}]
    set yt [expr {$yr + $D(rq2d$s,ct)}]
    foreach {u y} [list $uR $yE $uRo $yD] {
        vw mcon $u [expr {$yt - 0.8}] [expr {$yt + 0.8}] 0.17
        vw m1 $u [expr {$yt - 0.9}] $y 0.26
        via via1 $u $y
    }
    hw m2 $yE [expr {$uR - 0.16}] [expr {[su mq2dp$s 0] + 0.16}]         ;# q2dm
    hw m2 $yD [expr {[su mq2dn$s 1] - 0.16}] [expr {$uRo + 0.16}]        ;# q2d
    hw m2 $yC [expr {[su mq2$s 0] - 0.16}] [expr {[su mcl2$s 1] + 0.16}] ;# own node
    # pump cap (own | q2d) at the top, divider cap (own | vss) below it
    set ycq [expr {$yC1 - ($CQ2 + 0.4)/2.0}]
    set ycd [expr {$yC1 - ($CQ2 + 0.4) - 1.5 - ($CD2 + 0.4)/2.0}]
    dev cq2$s sky130_fd_pr__cap_mim_m3_1 $uCQ $ycq 0 w $CQ2 l $CQ2
    dev cd2$s sky130_fd_pr__cap_mim_m3_1 $uCD $ycd 0 w $CD2 l $CD2
    set ycdb [expr {$ycd - ($CD2 + 0.4)/2.0}]
    # top plates joined on m4, down to the own node's tracks
    set uo 2.0
    vw m4 $uo [expr {$ycdb - 1.7}] [expr {$ycq}] 0.6
    via via3 $uo [expr {$ycdb - 1.5}]
    vw m3 $uo $yC [expr {$ycdb - 1.5}] 0.4
    via via2 $uo $own
    via via2 $uo $yC
    # pump cap bottom plate to q2d, divider cap bottom plate to vss
    set uq [expr {$uCQ + $CQ2/2.0 - 0.5}]
    vw m3 $uq $yD [expr {$ycq - ($CQ2 + 0.4)/2.0 + 0.5}] 0.4
    via via2 $uq $yD
    set uv [expr {$uCD + $CD2/2.0 + 0.3}]
    vw m3 $uv $yB [expr {$ycdb + 0.5}] 0.4
    via via2 $uv $yB
}

# ---------------------------------------------------------------- THE TWO HALVES
foreach s {p n} sign {-1 1} {
    set S $sign
    switch_half $s
    doubler_half $s
}
set S 1

# ---------------------------------------------------------------- SHARED TRACKS
set ue [expr {$UMAX - 0.6}]
hw m2 $yA -$ue $ue                          ;# vdd
hw m2 $yB -$UMAX $UMAX                      ;# vss, onto the ring
foreach y [list $ys1 $yvdd $ys1b $ybhold $yvdd2] { hw m2 $y -$ue $ue }
hw m2 $yvss -$UMAX $UMAX                    ;# vss, onto the ring
hw m2 $yck2 -[expr {$U(mcp) + 0.2}] [expr {$U(mcp) + 0.2}]
hw m2 $yloc -[expr {$U(mq2) + 0.2}] 2.2                    ;# ck2b
# vdd, lower to upper channel, beyond the device row on both sides
foreach sign {-1 1} {
    set S $sign
    set uv [expr {$U(mh) + 1.5}]
    vw m1 $uv $yA $yvdd2 0.29
    via via1 $uv $yA
    via via1 $uv $yvdd
    via via1 $uv $yvdd2
}
set S 1

# ---------------------------------------------------------------- P-TAP RING (vss)
box values -$UMAX 0 $UMAX $yT
kit sky130::subconn_guard_draw
box values -$UMAX $yT $UMAX $yTop
kit sky130::subconn_guard_draw
foreach sign {-1 1} {
    set S $sign
    vw m1 $UMAX 0.3 [expr {$yT - 0.3}] 0.29
    vw mcon $UMAX 0.4 [expr {$yT - 0.4}] 0.17
    via via1 $UMAX $yB
    via via1 $UMAX $yvss
}
set S 1

# ---------------------------------------------------------------- PORTS
set S -1
set yi [expr {$yM1 + $fw/2 - $W(mt)/2.0}]
pin inp m2 [expr {$UMAX - 1.0}] $yi
set S 1
pin inn m2 [expr {$UMAX - 1.0}] $yi
set S -1
pin bp m3 $uBP -0.1
pin wellp m1 $uPo $yM1
set S 1
pin bn m3 $uBP -0.1
pin welln m1 $uPo $yM1
pin s1 m2 0 $ys1
pin s1b m2 0 $ys1b
pin bhold m2 0 $ybhold
pin vdd m2 0 $yvdd
pin vss m1 $UMAX [expr {$yT/2.0}]

# ---------------------------------------------------------------- WELL AREA
# the isolated p-well: the DNW less its n-well ring (1.03 um inside the DNW edge)
set pw_w [expr {$uDo - $uDi - 2*1.03}]
set pw_h [expr {$yD1 - $yD0 - 2*1.03}]
puts [format "pwell area_um2 = %.2f perimeter_um = %.2f (each)" [expr {$pw_w*$pw_h}] [expr {2*($pw_w+$pw_h)}]]

# ---------------------------------------------------------------- WRITE
select top cell
puts [format "cell %.2f x %.2f um" [expr {2*$UMAX}] $yTop]
cd $OUT
writeall force
gds write gaybo_switch_pair.gds
quit -noprompt
