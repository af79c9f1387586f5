# rkz_core: the drawn core of rakzdemod (cells/rkz_core.sp): rkz_gm, rkz_quad and
# rkz_load stacked on one symmetry axis, wired by hand-placed straight met2 and
# met1, every port and every inner net that the benches read labelled here, in the
# top cell.
#
#   make layout   (the three block scripts, then this one, all in build/layout)
#
# Each block script draws its own common-centroid cell (layout/rkz_gm.tcl,
# layout/rkz_quad.tcl, layout/rkz_load.tcl) with its origin on the axis x = 0 and
# its bottom edge at y = 0. This script reads their port labels, stacks them
# bottom to top (gm, quad, load) with a routing gap between, and joins
#   IDP / IDN  gm top edge -> quad bottom corners   (met2, mirror images)
#   OP / ON    quad top corners -> load bottom      (met2, mirror images)
#   VSS        gm rail -> quad tap ring             (met1 straps, both sides)
# Every wire of the P half has its mirror image in the N half (equal length).
# Writes build/layout/rkz_core.mag and rkz_core.gds.

set here [file dirname [file normalize [info script]]]
set out  [file normalize [file join $here .. build layout]]
cd $out

set gap   6.0     ;# routing gap between blocks (um)
set ww    0.5     ;# width of the joining wires (um)
set vss_w 0.8     ;# width of the VSS straps (um)
set vss_x 2.5     ;# VSS strap: distance outside the gm block's edge (um)

# ---- helpers: Magic internal units are 5 nm; everything below is in um
proc q {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
# a label (port or inner net) on a small rectangle of the given layer at x y
proc L {name layer x y {port 0}} {
    box values [q [expr {$x - 0.2}]]um [q [expr {$y - 0.2}]]um [q [expr {$x + 0.2}]]um [q [expr {$y + 0.2}]]um
    paint $layer
    label $name c $layer
    if {$port} {port make}
}

# ---- read each block's size and port centres (um, block coordinates)
array set P {}
foreach b {rkz_gm rkz_quad rkz_load} {
    load $b
    select top cell
    set bb [box values]
    set H($b) [expr {[lindex $bb 3] * 0.005}]
    set W($b) [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}]
    set names(rkz_gm)   {INP INN IDP IDN SP SN NB VSS}
    set names(rkz_quad) {IDP IDN LOIP LOIN LOQP LOQN OP ON X Y VSS}
    set names(rkz_load) {OP ON VDD PG VCMS}
    foreach n $names($b) {
        findlabel $n
        set r [box values]
        set P($b,$n) [list [expr {([lindex $r 0] + [lindex $r 2]) * 0.0025}] \
                           [expr {([lindex $r 1] + [lindex $r 3]) * 0.0025}] \
                           [expr {[lindex $r 1] * 0.005}] [expr {[lindex $r 3] * 0.005}]]
    }
}

# ---- place: gm at the bottom, quad above it, load on top
set y(rkz_gm)   0.0
set y(rkz_quad) [expr {$H(rkz_gm) + $gap}]
set y(rkz_load) [expr {$y(rkz_quad) + $H(rkz_quad) + $gap}]
load rkz_core -force
foreach {b inst} {rkz_gm xgm rkz_quad xquad rkz_load xload} {
    box values 0 0 0 0
    getcell $b child 0 0 parent 0um [q $y($b)]um
    identify $inst
}
# absolute port centre x, y and the port rectangle's bottom and top
proc at {b n} {
    global P y
    lassign $P($b,$n) px py pb pt
    return [list $px [expr {$py + $y($b)}] [expr {$pb + $y($b)}] [expr {$pt + $y($b)}]]
}

# a met2 wire from the port n of the lower block up to the gap's middle (ym),
# across, and up to the port n of the upper block; returns the middle point
proc wire {n lower upper ym} {
    global ww
    lassign [at $lower $n] ax ay ab at
    lassign [at $upper $n] bx by bb bt
    R m2 [expr {$ax - $ww/2}] $ab [expr {$ax + $ww/2}] [expr {$ym + $ww/2}]
    R m2 $ax [expr {$ym - $ww/2}] $bx [expr {$ym + $ww/2}]
    R m2 [expr {$bx - $ww/2}] [expr {$ym - $ww/2}] [expr {$bx + $ww/2}] $bt
    return [list [expr {($ax + $bx) / 2}] $ym]
}

# ---- IDP/IDN: from the gm block's top edge to the quad's bottom corners
set ym1 [expr {$H(rkz_gm) + $gap / 2}]
foreach n {IDP IDN} {
    L $n m2 {*}[wire $n rkz_gm rkz_quad $ym1]
}

# ---- OP/ON: from the quad's top corners to the load's bottom edge
set ym2 [expr {$y(rkz_quad) + $H(rkz_quad) + $gap / 2}]
foreach n {OP ON} {
    set mid($n) [wire $n rkz_quad rkz_load $ym2]
}
# the output ports on the middle of each wire (the quad's polarity makes OP the
# side that rises for a positive in-phase input)
L OP m2 {*}$mid(OP) 1
L ON m2 {*}$mid(ON) 1

# ---- VSS: the gm rail out to both sides, up to the quad's tap ring (met1)
lassign [at rkz_gm VSS] vx vy vb vt
lassign [at rkz_quad VSS] wx wy wb wt
set xe [expr {$W(rkz_gm) / 2 + $vss_x}]
foreach s {-1 1} {
    set x0 [expr {$s * $W(rkz_gm) / 2 - $s * 0.5}]
    set x1 [expr {$s * $xe}]
    R m1 $x0 $vb $x1 $vt
    R m1 [expr {$x1 - $vss_w/2}] $vb [expr {$x1 + $vss_w/2}] $wt
}

# ---- labels in the top cell: the ports on the blocks' port shapes, then the
# inner nets that the benches read
foreach {b n lay} {rkz_gm INP m2 rkz_gm INN m2 rkz_gm NB m2 rkz_gm VSS m1
                   rkz_quad LOIP m2 rkz_quad LOIN m2 rkz_quad LOQP m2 rkz_quad LOQN m2
                   rkz_load VDD m1 rkz_load PG m2 rkz_load VCMS m2} {
    lassign [at $b $n] px py
    L $n $lay $px $py 1
}
foreach {b n} {rkz_gm SP rkz_gm SN rkz_quad X rkz_quad Y} {
    lassign [at $b $n] px py
    L $n m2 $px $py
}

select top cell
set bb [box values]
puts [format "rkz_core: %.2f x %.2f um" [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}] \
          [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]]
save rkz_core
gds write rkz_core.gds
quit -noprompt
