# rkz_quad: the two-layer stacked switching quad of rkz_core, drawn with the
# kit's Magic generators (schematic: cells/rkz_quad.sp).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/rkz_quad.tcl
#
# writes rkz_quad.mag (and the generated device cells) and rkz_quad.gds into
# $rkz_quad_outdir (default build/layout, relative to where magic runs).
# It is meant to run as its own magic process (it sets plain global variables);
# the core's script then reads the .mag or .gds.  rkz_quad_keep 1 keeps magic open.
#
# Floorplan (x = 0 is the core's symmetry axis, y = 0 the block's bottom edge),
# bottom to top; S0..S4, Sb, St are met2 VSS shields, so that the two buses of
# each pair (IDP/IDN, X/Y, OP/ON) have the same neighbours:
#   VSS ring (p+ tap, li, met1) round the block
#   band B1   S0 (over the ring), IDP, IDN, S1, LOIN, LOIP
#   row MB    bottom layer: dummy | A B C D D C B A | dummy (A..D = XMB1..XMB4)
#   band B2   Sb, X_b, Y_b, S2 over a VSS tap rail, Y_t, X_t, St; X_b-X_t joined
#             at the left, Y_b-Y_t at the right, each brought out as a tab
#   row MT    top layer: dummy | A B C D D C B A | dummy (A..D = XMT1..XMT4)
#   band B3   LOQP, LOQN, S3, ON, OP, S4 (over the ring)
# li tap bars run along both edges of each row (latch-up rule LU.2).
# Every unit is the same generated device in the same orientation; each device is
# nu units (interleaved as ABCD DCBA ...), so its centroid lies on x = 0.
# Bottom row: gate contacts below the fingers, sources (IDP/IDN) run down in met1,
# drains (X/Y) up; top row: gate contacts above, sources (X/Y) down, drains up.
# The gate contacts of a unit are joined in li, and one met1 jumper in the gap on
# the unit's left takes them to their gate bus (met1 crosses the li, met2 buses
# cross the met1 strips).  Dummies: one finger at each row end, all terminals on VSS.

if {![info exists rkz_quad_outdir]} {set rkz_quad_outdir build/layout}
if {![info exists rkz_quad_keep]} {set rkz_quad_keep 0}

# ---- sizes, from cells/rkz_quad.sp -------------------------------------------
# bottom layer XMB1..4: nfet_01v8_lvt W = 160, L = 0.5 each = wb * nfb * nub
set devb  sky130_fd_pr__nfet_01v8_lvt
set wb    10.0     ;# finger width (um)
set lb    0.5      ;# gate length (um)
set nfb   8        ;# fingers per unit
set nub   2        ;# units per device (even: ABCD DCBA keeps each centroid on the axis)
# top layer XMT1..4: nfet_01v8 W = 112, L = 1 each = wt * nft * nut
set devt  sky130_fd_pr__nfet_01v8
set wt    14.0
set lt    1.0
set nft   4
set nut   2

# ---- drawing rules used for the placement (um) -------------------------------
set gap   1.0      ;# between units of a row (holds one gate jumper)
set rw    0.6      ;# VSS ring / rail width
set bw    0.5      ;# met2 bus width (ports are bus ends, >= 0.5 wide)
set bp    1.0      ;# met2 bus pitch
set cl    0.6      ;# clearance between a row or rail and the next bus
set sw    0.23     ;# met1 strip width (the generator's contact column width)
set dm    0.3      ;# row end to a vertical met2 drop (edge to edge)

# Generated-device geometry (sky130A.tcl ruleset: diffusion contact 0.17 with
# 0.06 surround, gate to poly contact 0.275, poly surround 0.08, gate extension
# 0.13).  Checked against each instance's bounding box below.
set cs    0.145    ;# outer contact column centre to the diffusion edge
set pofs  0.29     ;# finger pitch = l + pofs
set yend  0.44     ;# bbox edge to the diffusion on the gate-contact side
set yext  0.13     ;# bbox edge to the diffusion on the other side

# ---- helpers -------------------------------------------------------------------
proc q {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}
proc R {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
# via1 with its met1 and met2 pads (as sky130::via1_draw), centred at x y
proc V1 {x y} {
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    R m2   [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    R m1   [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
}
# mcon on li with its met1 pad, centred at x y
proc MC {x y} {
    R li   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R m1   [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}
# p+ substrate tap bar on VSS: tap, contacts, li, mcon, met1
proc TAP {x1 y1 x2 y2} {
    R psd $x1 $y1 $x2 $y2
    R psc [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    R li  $x1 $y1 $x2 $y2
    R mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    R m1  $x1 $y1 $x2 $y2
}
# p+ substrate tap bar in li only (metal strips cross it), joined to the ring's sides
proc LITAP {x1 y1 x2 y2} {
    R psd $x1 $y1 $x2 $y2
    R psc [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    R li  $x1 $y1 $x2 $y2
}
proc PORT {name layer x1 y1 x2 y2 {port 1}} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name center $layer
    if {$port} {port make}
}
# one generated device with its lower-left corner at x y; returns its bbox (um)
proc UNIT {name dev w l nf topc botc x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::$dev $name w $w l $l nf $nf m 1 guard 0 \
        topc $topc botc $botc viagate 0 viasrc 100 viadrn 100
    select cell $name
    set bb {}
    foreach v [box values] {lappend bb [magic::i2u $v]}
    select clear
    return $bb
}

# ---- start ------------------------------------------------------------------------
file mkdir $rkz_quad_outdir
set rkz_quad_cwd [pwd]
cd $rkz_quad_outdir
file delete -force rkz_quad.mag rkz_quad.gds
load rkz_quad -force
select top cell
box values 0 0 0 0

# ---- rows: unit sizes and x placement -----------------------------------------------
set pb [expr {$lb + $pofs}]
set pt [expr {$lt + $pofs}]
set uwb [expr {$nfb * $pb + 2*$cs}]   ;# unit width, bottom
set uwt [expr {$nft * $pt + 2*$cs}]
set dwb [expr {$pb + 2*$cs}]          ;# dummy (one finger) width
set dwt [expr {$pt + 2*$cs}]
set uhb [expr {$wb + $yend + $yext}]  ;# unit height
set uht [expr {$wt + $yend + $yext}]
set nsb [expr {4 * $nub}]
set nst [expr {4 * $nut}]
set rowb [expr {$nsb * $uwb + ($nsb - 1) * $gap + 2 * ($gap + $dwb)}]
set rowt [expr {$nst * $uwt + ($nst - 1) * $gap + 2 * ($gap + $dwt)}]
set rowmax [expr {max($rowb, $rowt) / 2.0}]
set xd [expr {$rowmax + $dm + $bw/2.0}]       ;# vertical met2 drops and joins
set xr [expr {$xd + $bw/2.0 + $dm}]           ;# ring inner edge
set xo [expr {$xr + $rw}]                     ;# block edge

# ---- y stack ---------------------------------------------------------------------------
set y(S0)   [expr {$rw / 2.0}]                ;# VSS met2 shield over the ring
set y(IDP)  [expr {$y(S0) + $bp}]
set y(IDN)  [expr {$y(IDP) + $bp}]
set y(S1)   [expr {$y(IDN) + $bp}]             ;# VSS met2 shield
set y(LOIN) [expr {$y(S1) + $bp}]
set y(LOIP) [expr {$y(LOIN) + $bp}]
set ybB     [expr {$y(LOIP) + $bw/2.0 + $cl}]
set ytB     [expr {$ybB + $uhb}]
set y(Sb)   [expr {$ytB + $cl + $bw/2.0}]      ;# VSS met2 shield (row edge to X_b)
set y(Xb)   [expr {$y(Sb) + $bp}]
set y(Yb)   [expr {$y(Xb) + $bp}]
set y(S2)   [expr {$y(Yb) + $bp}]              ;# VSS met2 shield over the VSS rail
set ym1     [expr {$y(S2) - $rw / 2.0}]
set ym2     [expr {$y(S2) + $rw / 2.0}]
set y(Yt)   [expr {$y(S2) + $bp}]
set y(Xt)   [expr {$y(Yt) + $bp}]
set y(St)   [expr {$y(Xt) + $bp}]              ;# VSS met2 shield (X_t to row edge)
set ybT     [expr {$y(St) + $bw/2.0 + $cl}]
set ytT     [expr {$ybT + $uht}]
set y(LOQP) [expr {$ytT + $cl + $bw/2.0}]
set y(LOQN) [expr {$y(LOQP) + $bp}]
set y(S3)   [expr {$y(LOQN) + $bp}]            ;# VSS met2 shield
set y(ON)   [expr {$y(S3) + $bp}]
set y(OP)   [expr {$y(ON) + $bp}]
set y(S4)   [expr {$y(OP) + $bp}]              ;# VSS met2 shield over the ring
set yo      [expr {$y(S4) + $rw / 2.0}]         ;# block top edge

# ---- devices: name {drain gate source} ---------------------------------------------------
array set net {
    MB1 {X  LOIP IDP}  MB2 {Y  LOIN IDP}  MB3 {Y  LOIP IDN}  MB4 {X  LOIN IDN}
    MT1 {ON LOQP X}    MT2 {OP LOQN X}    MT3 {OP LOQP Y}    MT4 {ON LOQN Y}
}
# interleaving: ABCD DCBA ABCD ...
proc pattern {pre nu} {
    set s {}
    for {set u 0} {$u < $nu} {incr u} {
        if {$u % 2 == 0} {set o {1 2 3 4}} else {set o {4 3 2 1}}
        foreach i $o {lappend s $pre$i}
    }
    return $s
}

# bus x extents, collected while drawing
proc busx {b x} {
    global bx
    if {![info exists bx($b)]} {set bx($b) [list $x $x]; return}
    lassign $bx($b) a c
    set bx($b) [list [expr {min($a,$x)}] [expr {max($c,$x)}]]
}

# draw one row.  side "B": gate contacts below, even columns (drains) up, odd
# columns (sources) down.  side "T": gate contacts above, even columns (sources)
# down, odd columns (drains) up.
proc ROW {side dev w l nf nu yb uw uh dw} {
    global gap cs pofs yend yext sw y net xr
    set p [expr {$l + $pofs}]
    set ns [expr {4 * $nu}]
    set row [expr {$ns * $uw + ($ns - 1) * $gap + 2 * ($gap + $dw)}]
    set x0 [expr {-$row / 2.0}]
    if {$side eq "B"} {
        set topc 0; set botc 1
        set yd1 [expr {$yb + $yend}]; set yd2 [expr {$yd1 + $w}]
        set yg [expr {$yb + 0.165}]               ;# gate li centre
        set pre MB; set suf b
    } else {
        set topc 1; set botc 0
        set yd1 [expr {$yb + $yext}]; set yd2 [expr {$yd1 + $w}]
        set yg [expr {$yb + $uh - 0.165}]
        set pre MT; set suf t
    }
    # units
    set x [expr {$x0 + $dw + $gap}]
    set k 0
    foreach d [pattern $pre $nu] {
        set bb [UNIT ${d}_$k $dev $w $l $nf $topc $botc $x $yb]
        lassign $bb bx1 by1 bx2 by2
        if {abs(($bx2-$bx1) - $uw) > 0.003 || abs(($by2-$by1) - $uh) > 0.003 \
                || abs($bx1 - $x) > 0.003 || abs($by1 - $yb) > 0.003} {
            error "unit $d: generated bbox $bb, expected $x $yb +$uw +$uh"
        }
        lassign $net($d) dn gn sn
        # S/D columns
        for {set c 0} {$c <= $nf} {incr c} {
            set xc [expr {$x + $cs + $c * $p}]
            if {$side eq "B"} {
                if {$c % 2 == 0} {set n $dn; set up 1} else {set n $sn; set up 0}
            } else {
                if {$c % 2 == 0} {set n $sn; set up 0} else {set n $dn; set up 1}
            }
            set bn $n
            if {$n eq "X" || $n eq "Y"} {set bn $n$suf}
            set yy $y($bn)
            if {$up} {
                R m1 [expr {$xc-$sw/2}] $yd1 [expr {$xc+$sw/2}] [expr {$yy+0.13}]
            } else {
                R m1 [expr {$xc-$sw/2}] [expr {$yy-0.13}] [expr {$xc+$sw/2}] $yd2
            }
            V1 $xc $yy
            busx $bn $xc
        }
        # gate contacts joined in li, jumper in the gap on the unit's left
        set xj [expr {$x - $gap / 2.0}]
        set xg2 [expr {$x + $cs + ($nf - 0.5) * $p + $l / 2.0}]
        R li [expr {$xj - 0.085}] [expr {$yg - 0.085}] $xg2 [expr {$yg + 0.085}]
        MC $xj $yg
        set yy $y($gn)
        if {$yy > $yg} {
            R m1 [expr {$xj-$sw/2}] $yg [expr {$xj+$sw/2}] [expr {$yy+0.13}]
        } else {
            R m1 [expr {$xj-$sw/2}] [expr {$yy-0.13}] [expr {$xj+$sw/2}] $yg
        }
        V1 $xj $yy
        busx $gn $xj
        set x [expr {$x + $uw + $gap}]
        incr k
    }
    # dummies: one finger at each end, gate, drain and source on VSS
    foreach {nm xl dir} [list D${suf}L $x0 -1 D${suf}R [expr {-$x0 - $dw}] 1] {
        set bb [UNIT $nm $dev $w $l 1 $topc $botc $xl $yb]
        lassign $bb bx1 by1 bx2 by2
        if {abs(($bx2-$bx1) - $dw) > 0.003 || abs(($by2-$by1) - $uh) > 0.003} {
            error "dummy $nm: generated bbox $bb, expected +$dw +$uh"
        }
        set xa [expr {$xl + $cs}]
        set xb [expr {$xl + $cs + $p}]
        set ymid [expr {($yd1 + $yd2) / 2.0}]
        # both columns joined over the finger, a strap to the ring's side
        R m1 [expr {$xa - $sw/2}] $yd1 [expr {$xb + $sw/2}] $yd2
        if {$dir < 0} {
            R m1 [expr {-$xr - 0.1}] [expr {$ymid - 0.5}] $xa [expr {$ymid + 0.5}]
            R li [expr {-$xr - 0.1}] [expr {$yg - 0.085}] [expr {$xb - $cs}] [expr {$yg + 0.085}]
        } else {
            R m1 $xb [expr {$ymid - 0.5}] [expr {$xr + 0.1}] [expr {$ymid + 0.5}]
            R li [expr {$xa + $cs}] [expr {$yg - 0.085}] [expr {$xr + 0.1}] [expr {$yg + 0.085}]
        }
    }
}

ROW B $devb $wb $lb $nfb $nub $ybB $uwb $uhb $dwb
ROW T $devt $wt $lt $nft $nut $ybT $uwt $uht $dwt

# ---- VSS: ring round the block and a rail between the rows -------------------------------
TAP [expr {-$xo}] 0 $xo $rw
TAP [expr {-$xo}] [expr {$yo - $rw}] $xo $yo
TAP [expr {-$xo}] 0 [expr {-$xr}] $yo
TAP $xr 0 $xo $yo
TAP [expr {-$xr}] $ym1 $xr $ym2
# li tap bars along both edges of each row (the latch-up rule LU.2 asks for a
# tap within 15 um of every n-diffusion; the worst point of a finger is
# (w + 0.64 + 0.33) / 2 from them), 0.2 from the poly (licon.9 on the gate side)
set tb 0.41
foreach {yl yh} [list [expr {$ybB - 0.2 - $tb}] [expr {$ybB - 0.2}] \
                     [expr {$ytB + 0.2}] [expr {$ytB + 0.2 + $tb}] \
                     [expr {$ybT - 0.2 - $tb}] [expr {$ybT - 0.2}] \
                     [expr {$ytT + 0.2}] [expr {$ytT + 0.2 + $tb}]] {
    LITAP [expr {-$xr - 0.1}] $yl [expr {$xr + 0.1}] $yh
}
foreach w [list $wb $wt] {
    if {($w + 0.2 + $yend + 0.2 + $yext) / 2.0 > 14.5} {
        error "finger width $w too large for the latch-up rule (taps at the row edges): raise nf instead"
    }
}

# ---- buses (met2) -----------------------------------------------------------------------------
proc BUS {b x1 x2} {
    global y bw
    R m2 $x1 [expr {$y($b) - $bw/2.0}] $x2 [expr {$y($b) + $bw/2.0}]
}
proc lo {b} {global bx bw; return [expr {[lindex $bx($b) 0] - $bw/2.0}]}
proc hi {b} {global bx bw; return [expr {[lindex $bx($b) 1] + $bw/2.0}]}
set hb [expr {$bw / 2.0}]

# The P and N buses of a pair are mirror images: the P bus runs from its drop
# at -xd to +e, the N bus from -e to its drop at +xd; each is flanked by the same
# neighbours (met2 VSS shield on one side, its partner on the other), so both
# halves see the same wiring.
set e [expr {$xd - $hb - $dm}]
foreach {pn nn} {IDP IDN OP ON Xb Yb Xt Yt} {
    if {[hi $pn] > $e || [lo $nn] < -$e} {error "bus $pn/$nn runs past +-$e"}
    BUS $pn [expr {-$xd - $hb}] $e
    BUS $nn [expr {-$e}] [expr {$xd + $hb}]
}
# IDP dropped to the bottom edge left of the axis, IDN the mirror
R m2 [expr {-$xd - $hb}] 0 [expr {-$xd + $hb}] $y(IDP)
R m2 [expr {$xd - $hb}] 0 [expr {$xd + $hb}] $y(IDN)
# OP raised to the top edge left of the axis, ON the mirror
R m2 [expr {-$xd - $hb}] $y(OP) [expr {-$xd + $hb}] $yo
R m2 [expr {$xd - $hb}] $y(ON) [expr {$xd + $hb}] $yo
# VSS shields, so that each bus of a pair has the same neighbours: S1, S3, Sb
# and St across the block, on the ring's sides at their ends; S0, S4 over the
# ring and S2 over the rail, between the drops and joins.  Sb and St also keep
# the rows' poly ends away from X_b and X_t.
foreach s {S1 S3 Sb St} {
    BUS $s [expr {-$xr - $rw/2.0 - 0.18}] [expr {$xr + $rw/2.0 + 0.18}]
    V1 [expr {-$xr - $rw/2.0}] $y($s)
    V1 [expr {$xr + $rw/2.0}] $y($s)
}
foreach s {S0 S4 S2} {
    BUS $s [expr {-$e}] $e
    foreach i {-2 -1 1 2} {V1 [expr {$i * ($e - 0.5) / 2.0}] $y($s)}
}
# gate buses: P phases to the left edge, N phases to the right edge
BUS LOIP [expr {-$xo}] [hi LOIP]
BUS LOIN [lo LOIN] $xo
BUS LOQP [expr {-$xo}] [hi LOQP]
BUS LOQN [lo LOQN] $xo
# X: the two buses joined at the left, tab to the left edge; Y the mirror
set ytab [expr {($ym1 + $ym2) / 2.0}]
R m2 [expr {-$xd - $hb}] [expr {$y(Xb) - $hb}] [expr {-$xd + $hb}] [expr {$y(Xt) + $hb}]
R m2 [expr {-$xo}] [expr {$ytab - $hb}] [expr {-$xd}] [expr {$ytab + $hb}]
R m2 [expr {$xd - $hb}] [expr {$y(Yb) - $hb}] [expr {$xd + $hb}] [expr {$y(Yt) + $hb}]
R m2 [expr {$xd}] [expr {$ytab - $hb}] $xo [expr {$ytab + $hb}]

# ---- ports (order of the subcircuit) ----------------------------------------------------------
PORT IDP  metal2 [expr {-$xd - $hb}] 0 [expr {-$xd + $hb}] $bw
PORT IDN  metal2 [expr {$xd - $hb}] 0 [expr {$xd + $hb}] $bw
PORT LOIP metal2 [expr {-$xo}] [expr {$y(LOIP) - $hb}] [expr {-$xo + $bw}] [expr {$y(LOIP) + $hb}]
PORT LOIN metal2 [expr {$xo - $bw}] [expr {$y(LOIN) - $hb}] $xo [expr {$y(LOIN) + $hb}]
PORT LOQP metal2 [expr {-$xo}] [expr {$y(LOQP) - $hb}] [expr {-$xo + $bw}] [expr {$y(LOQP) + $hb}]
PORT LOQN metal2 [expr {$xo - $bw}] [expr {$y(LOQN) - $hb}] $xo [expr {$y(LOQN) + $hb}]
PORT OP   metal2 [expr {-$xd - $hb}] [expr {$yo - $bw}] [expr {-$xd + $hb}] $yo
PORT ON   metal2 [expr {$xd - $hb}] [expr {$yo - $bw}] [expr {$xd + $hb}] $yo
PORT VSS  metal1 [expr {-$hb}] 0 $hb $rw
# X and Y (inner nets that the benches read): tabs on the left and right edges
PORT X    metal2 [expr {-$xo}] [expr {$ytab - $hb}] [expr {-$xo + $bw}] [expr {$ytab + $hb}]
PORT Y    metal2 [expr {$xo - $bw}] [expr {$ytab - $hb}] $xo [expr {$ytab + $hb}]

# ---- report and write ----------------------------------------------------------------------------
puts "rkz_quad: [q [expr {2*$xo}]] x [q $yo] um, x [q -$xo]..[q $xo], y 0..[q $yo]"
select top cell
writeall force rkz_quad {*}[cellname list children rkz_quad]
gds write rkz_quad.gds
cd $rkz_quad_cwd
if {!$rkz_quad_keep} {quit -noprompt}
