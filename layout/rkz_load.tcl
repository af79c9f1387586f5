# rkz_load: resistor loads, PMOS bleeds and CM sense of rkz_core, drawn with the
# kit's Magic generators (schematic: cells/rkz_load.sp).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/rkz_load.tcl
#
# writes rkz_load.mag (and the generated device cells) and rkz_load.gds into
# $rkz_load_outdir (default build/layout, relative to where magic runs).
# Set rkz_load_keep 1 before sourcing to keep magic open (e.g. from the core's script).
#
# Floorplan (x = 0 is the core's symmetry axis, y = 0 the block's bottom edge), top down:
#   VDD rail (met1) along the top edge, over the bleeds' top tap rings
#   bleed row   dummy | A B B A | dummy   (A = XMBP halves, B = XMBN halves, pfet_01v8_lvt,
#               each half in its own n-well tap ring; sources up to the rail in met2,
#               drains down in met2, gates joined by a met1 bar under the fingers)
#   channel     met1 tracks PG, OP, ON (top down); PG runs out to the left edge
#   VDD bar     met1 over R_L's top tap ring, fed by two met2 straps from the rail
#   R_L array   res_high_po_1p41, unit stripes D | A1 B1 B2 A2 | D, k stripes a group,
#               joined in met1 (A1 to A2 over B in met2); VDD ends up to the VDD bar,
#               OP and ON ends up to their tracks in met2
#   R_CM array  res_high_po_0p35, same pattern (abutting R_L: one n-well, rings joined
#               in met1); OP and ON ends out to the spines in met2, VCMS ends down in met1
#               C_F caps (cap_mim_m3_1, same orientation) at each side of R_CM,
#               outside the spines: top plate (met4) = OP / ON, bottom plate (met3) = VCMS
#   VCMS track  met1 under the R_CM / C_F row, out to the right edge
#   OP and ON spines: met2 verticals at x = -xs / +xs from their tracks to the bottom edge
# The resistors sit over the n-well of their tap ring (ring tied to VDD), so the body
# terminal is VDD as in the schematic.  Layers: li1, met1, met2; met3/met4 only at
# the MIM caps and their via stacks.

# Sizes and helpers live in namespace rkz_load, placement and wiring in the proc
# rkz_load::build, so the script can share a Magic session with the other blocks'
# scripts.

if {![info exists ::rkz_load_outdir]} {set ::rkz_load_outdir build/layout}
if {![info exists ::rkz_load_keep]} {set ::rkz_load_keep 0}

namespace eval ::rkz_load {
    # S name value: a size or dimension, unless already set in this namespace (so a
    # caller may set e.g. ::rkz_load::bl_W before sourcing this script)
    proc S {name value} {
        variable $name
        if {![info exists $name]} {set $name $value}
    }
    # ---- sizes, from cells/rkz_load.sp -----------------------------------------------
    # R_L (XRLP1..10, XRLN1..10): res_high_po_1p41, 10 stripes of 36.11 = 361.1, as 2 groups of rl_k unit stripes (odd)
    S rl_dev  sky130_fd_pr__res_high_po_1p41
    S rl_w    1.41
    S rl_l    361.1
    S rl_k    5
    # R_CM (XRCP, XRCN): res_high_po_0p35 l = 1000, 2 groups of rc_k unit stripes (odd)
    S rc_dev  sky130_fd_pr__res_high_po_0p35
    S rc_w    0.35
    S rc_l    1000.0
    S rc_k    19
    # bleeds (XMBP, XMBN): pfet_01v8_lvt W = 600, L = 4, each as two halves of bl_nf fingers
    S bl_dev  sky130_fd_pr__pfet_01v8_lvt
    S bl_W    600.0
    S bl_L    4.0
    S bl_nf   6
    # C_F (XCFP, XCFN): cap_mim_m3_1 W = 20 (x), L = 25 (y)
    S cf_dev  sky130_fd_pr__cap_mim_m3_1
    S cf_w    20.0
    S cf_l    25.0

    # ---- wiring dimensions (um) ---------------------------------------------------------
    S tw   0.8      ;# met1 track width
    S tp   1.4      ;# met1 track pitch
    S sw   1.0      ;# spine and VDD strap width (met2)
    S bw   0.5      ;# met2 stub width
    S railh 2.0     ;# VDD rail height (met1)
    S barh  1.0     ;# VDD bar height (met1, over R_L's top ring)
    S cgap 1.5      ;# R_CM n-well to spine centre
    S fgap 1.5      ;# spine centre to a cap's met3 edge
    S egap 1.0      ;# outermost shape to the block's side edge

}

namespace eval ::rkz_load {

# ---- helpers ----------------------------------------------------------------------
proc I {v} {return [expr {int(round($v * 200.0))}]}
proc q {v} {return [expr {round($v * 200.0) / 200.0}]}
proc B {x1 y1 x2 y2} {
    box values [I [expr {min($x1,$x2)}]] [I [expr {min($y1,$y2)}]] \
               [I [expr {max($x1,$x2)}]] [I [expr {max($y1,$y2)}]]
}
proc R {layer x1 y1 x2 y2} {B $x1 $y1 $x2 $y2; paint $layer}
# via area (the kit's via procs add the metal enclosures)
# (size rounded on its own, so a via placed off the grid keeps its size)
proc V {n x1 y1 x2 y2} {
    set xa [I [expr {min($x1,$x2)}]]; set ya [I [expr {min($y1,$y2)}]]
    box values $xa $ya [expr {$xa + [I [expr {abs($x2 - $x1)}]]}] \
                       [expr {$ya + [I [expr {abs($y2 - $y1)}]]}]
    set wmin [dict get {1 0.26 2 0.28 3 0.32} $n]
    if {abs($x2 - $x1) < $wmin - 0.001 || abs($y2 - $y1) < $wmin - 0.001} {
        error "rkz_load: via$n at $x1 $y1 smaller than $wmin"
    }
    ::sky130::via${n}_draw
}
# one via1 centred at x y
proc V1 {x y} {V 1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]}
proc PORT {name layer idx x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name FreeSans 1 0 0 0 c $layer
    port make $idx
}
# place cell g with its origin at x y; return the instance name
proc PLACE {g x y} {
    box values 0 0 0 0
    return [getcell $g child 0 0 parent [I $x] [I $y]]
}
proc BBOX {inst} {
    select cell $inst
    set b [box values]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}
proc CHECK {what got want} {
    if {abs($got - $want) > 0.006} {
        error "rkz_load: $what is $got, the script expects $want (generator changed?)"
    }
}

# ---- resistor array ------------------------------------------------------------------
# Unit stripes 0 .. 4k+1 of one generated device (nx = 4k+2), centred at cx cy, inside
# the generator's n-well tap ring.  Stripes 0 and 4k+1 are dummies (both ends to the
# ring in li).  Groups of k stripes in the pattern A B B A; each resistor enters its
# first group at side T, snakes through it in met1 jumpers, crosses to its second group
# at the other side (met1 jumper if adjacent, else met2 over the other groups) and leaves
# at side T.  Returns a dict: stripe x, pad rows, ring, terminal stripes.
# Generator geometry (sky130A.tcl, res_high_po n_guard): stripe pitch w + 0.48; body
# l - 0.16 long; end heads 2.16 (li/xpoly contact) with a met1 pad 0.05 inside the
# stripe from 0.025 to 2.13 beyond the body; ring centre 0.525 + 0.085 beyond the head
# (ends) and res_diff_spacing + 0.085 beyond the outer stripes (sides).
proc res_array {dev w lu k cx cy T vt vb vl vr} {
    set rds [dict create 0.35 0.785 0.69 0.615 1.41 0.525]
    if {![dict exists $rds $w]} {error "rkz_load: no ring spacing for w = $w"}
    set nx [expr {4 * $k + 2}]
    set g [::magic::gencell_makecell ::sky130::$dev w $w l $lu nx $nx guard 1 n_guard 1 \
               viagt $vt viagb $vb viagl $vl viagr $vr]
    set inst [PLACE $g $cx $cy]
    set p  [expr {$w + 0.48}]
    set ld [expr {$lu - 0.16}]
    set corex [expr {($nx - 1) * $p + $w}]
    set rx [expr {$corex / 2.0 + [dict get $rds $w] + 0.085}]
    set ry [expr {$ld / 2.0 + 2.16 + 0.525 + 0.085}]
    set bb [BBOX $inst]
    CHECK "$dev array left edge"   [lindex $bb 0] [expr {$cx - $rx - 0.265}]
    CHECK "$dev array right edge"  [lindex $bb 2] [expr {$cx + $rx + 0.265}]
    CHECK "$dev array bottom edge" [lindex $bb 1] [expr {$cy - $ry - 0.265}]
    CHECK "$dev array top edge"    [lindex $bb 3] [expr {$cy + $ry + 0.265}]
    set hp [expr {$w / 2.0 - 0.05}]
    set xs {}
    for {set i 0} {$i < $nx} {incr i} {lappend xs [expr {$cx + ($i - ($nx - 1) / 2.0) * $p}]}
    # pad rows: inner end, outer end, sign (outwards)
    foreach s {t b} sg {1 -1} {
        set in($s)  [expr {$cy + $sg * ($ld / 2.0 + 0.025)}]
        set out($s) [expr {$cy + $sg * ($ld / 2.0 + 2.13)}]
        set head($s) [expr {$cy + $sg * ($ld / 2.0 + 2.16)}]
        set ring($s) [expr {$cy + $sg * $ry}]
        set sgn($s) $sg
    }
    set O [expr {$T eq "t" ? "b" : "t"}]
    # dummies: both ends to the ring in li
    foreach i [list 0 [expr {$nx - 1}]] {
        set x [lindex $xs $i]
        foreach s {t b} {
            R li [expr {$x - $w / 2.0}] [expr {$head($s) - $sgn($s) * 0.1}] \
                 [expr {$x + $w / 2.0}] [expr {$ring($s) + $sgn($s) * 0.085}]
        }
    }
    set pat {A B B A}
    set res [dict create xs $xs hp $hp cell $g rx $rx ry $ry]
    foreach s {t b} {
        dict set res in$s $in($s)
        dict set res out$s $out($s)
        dict set res pc$s [expr {($in($s) + $out($s)) / 2.0}]
        dict set res ring$s $ring($s)
    }
    foreach X {A B} {
        set gl [lsearch -all $pat $X]
        set f1 [expr {1 + [lindex $gl 0] * $k}]
        set f2 [expr {1 + [lindex $gl 1] * $k}]
        # jumpers inside the groups: first group enters at T, second at O
        for {set j 0} {$j < $k - 1} {incr j} {
            foreach f [list $f1 $f2] first [list 1 0] {
                if {($j % 2 == 0) == $first} {set s $O} else {set s $T}
                set a [expr {$f + $j}]
                R m1 [expr {[lindex $xs $a] - $hp}] [expr {$out($s) - $sgn($s) * 0.5}] \
                     [expr {[lindex $xs [expr {$a + 1}]] + $hp}] $out($s)
            }
        }
        # the link between the groups, at side O
        set a [expr {$f1 + $k - 1}]
        if {$f2 == $a + 1} {
            R m1 [expr {[lindex $xs $a] - $hp}] [expr {$out($O) - $sgn($O) * 0.5}] \
                 [expr {[lindex $xs $f2] + $hp}] $out($O)
        } else {
            set y [dict get $res pc$O]
            V1 [lindex $xs $a] $y
            V1 [lindex $xs $f2] $y
            R m2 [expr {[lindex $xs $a] - 0.13}] [expr {$y - 0.25}] \
                 [expr {[lindex $xs $f2] + 0.13}] [expr {$y + 0.25}]
        }
        dict set res ${X}start $f1
        dict set res ${X}end [expr {$f2 + $k - 1}]
    }
    return $res
}

# ---- bleed device geometry ------------------------------------------------------------
# pfet generator (mos_draw): finger pitch L + 0.29, diffusion contact columns j = 0..nf at
# (j - nf/2) pitch, each a met1 strip 0.23 wide over the full finger width; gate contact
# bars (met1, 0.23 high) at +-(w/2 + 0.32), L - 0.04 wide per finger; tap ring centre
# w/2 + 0.83 above/below the centre and (core width)/2 + 0.425 to the sides.
proc bl_geom {xc yc w l nf} {
    set dx [expr {$l + 0.29}]
    set cols {}
    for {set j 0} {$j <= $nf} {incr j} {lappend cols [expr {$xc + ($j - $nf / 2.0) * $dx}]}
    set fing {}
    for {set i 0} {$i < $nf} {incr i} {lappend fing [expr {$xc + ($i - ($nf - 1) / 2.0) * $dx}]}
    set corex [expr {($nf - 1) * $dx + $l + 0.58}]
    return [dict create cols $cols fing $fing \
                gbar [expr {$w / 2.0 + 0.32}] rx [expr {$corex / 2.0 + 0.425}] \
                ry [expr {$w / 2.0 + 0.83}]]
}

}

proc ::rkz_load::build {} {
    foreach v {rl_dev rl_w rl_l rl_k rc_dev rc_w rc_l rc_k bl_dev bl_W bl_L bl_nf
               cf_dev cf_w cf_l tw tp sw bw railh barh cgap fgap egap} {variable $v}

    set cwd [pwd]
    file mkdir $::rkz_load_outdir
    cd $::rkz_load_outdir
    units internal
    snap internal
    file delete -force rkz_load.mag
    load rkz_load -force
    catch {cellname delete (UNNAMED)}

    # ---- generate the devices and measure them --------------------------------------------
    foreach {n k} [list rl_k $rl_k rc_k $rc_k] {
        if {$k < 1 || $k % 2 == 0} {error "rkz_load: $n must be odd (each group is entered and left on opposite ends)"}
    }
    set rl_lu [expr {round($rl_l / (2.0 * $rl_k) * 100.0) / 100.0}]
    set rc_lu [expr {round($rc_l / (2.0 * $rc_k) * 100.0) / 100.0}]
    foreach {n tot want} [list R_L [expr {2 * $rl_k * $rl_lu}] $rl_l R_CM [expr {2 * $rc_k * $rc_lu}] $rc_l] {
        if {abs($tot - $want) > 0.002 * $want} {error "rkz_load: $n units sum to $tot, not $want"}
        puts "rkz_load: $n drawn as units summing to $tot um (schematic $want)"
    }
    set bl_wf [expr {round($bl_W / 2.0 / $bl_nf * 100.0) / 100.0}]
    puts "rkz_load: bleed halves of $bl_nf fingers w = $bl_wf l = $bl_L"
    # latch-up (LU.3): every p+ diffusion column of a half within 15 um of its tap ring
    set ga [bl_geom 0 0 $bl_wf $bl_L $bl_nf]
    foreach c [dict get $ga cols] {
        set d [expr {min([dict get $ga rx] - abs($c), [dict get $ga ry]) - 0.2}]
        if {$d >= 14.8} {
            error "rkz_load: a bleed diffusion column lies $d um from its tap ring (LU.3 < 15): use fewer, wider fingers (bl_nf)"
        }
    }

    set g_bl [::magic::gencell_makecell ::sky130::$bl_dev w $bl_wf l $bl_L nf $bl_nf guard 1 \
                  topc 1 botc 1 viagt 100 viagb 0 viagl 0 viagr 0]
    set g_bd [::magic::gencell_makecell ::sky130::$bl_dev w $bl_wf l $bl_L nf 1 guard 1 \
                  topc 1 botc 1 viagt 100 viagb 100 viagl 0 viagr 0]
    set g_cf [::magic::gencell_makecell ::sky130::$cf_dev w $cf_w l $cf_l]
    set tmp [PLACE $g_bl 0 0]; set bb [BBOX $tmp]; select cell $tmp; delete
    set bl_hx [lindex $bb 2]; set bl_hy [lindex $bb 3]
    CHECK "bleed half-width" $bl_hx [expr {[dict get $ga rx] + 0.265}]
    CHECK "bleed half-height" $bl_hy [expr {[dict get $ga ry] + 0.265}]
    set tmp [PLACE $g_bd 0 0]; set bb [BBOX $tmp]; select cell $tmp; delete
    set bd_hx [lindex $bb 2]
    CHECK "bleed dummy half-width" $bd_hx [expr {[dict get [bl_geom 0 0 $bl_wf $bl_L 1] rx] + 0.265}]
    set tmp [PLACE $g_cf 0 0]; set bb [BBOX $tmp]; select cell $tmp; delete
    set cf_hx [lindex $bb 2]; set cf_hy [lindex $bb 3]
    CHECK "cap half-height" $cf_hy [expr {$cf_l / 2.0 + 0.2}]
    # MIM geometry (cap_draw): mimcap from the met3 plate's left edge + 0.2, w wide, l high;
    # top plate (met4 over the mimcap contact) 0.195 inside the mimcap.
    set mim_x0 [expr {-$cf_hx + 0.2}]
    set mim_x1 [expr {$mim_x0 + $cf_w}]
    set tp_x0  [expr {$mim_x0 + 0.195}]
    set tp_x1  [expr {$mim_x1 - 0.195}]
    set tp_y0  [expr {-$cf_l / 2.0 + 0.195}]

    # sizes of the arrays (computed as in res_array)
    set rl_nx [expr {4 * $rl_k + 2}]
    set rc_nx [expr {4 * $rc_k + 2}]
    set rl_hx [expr {(($rl_nx - 1) * ($rl_w + 0.48) + $rl_w) / 2.0 + 0.525 + 0.085 + 0.265}]
    set rc_hx [expr {(($rc_nx - 1) * ($rc_w + 0.48) + $rc_w) / 2.0 + 0.785 + 0.085 + 0.265}]
    set rl_hy [expr {($rl_lu - 0.16) / 2.0 + 2.16 + 0.525 + 0.085 + 0.265}]
    set rc_hy [expr {($rc_lu - 0.16) / 2.0 + 2.16 + 0.525 + 0.085 + 0.265}]

    # ---- x plan -----------------------------------------------------------------------------
    set xs  [q [expr {max($rc_hx, $rl_hx) + $cgap}]]         ;# spines
    set cfx [q [expr {$xs + $fgap + $cf_hx}]]                 ;# cap centres at -cfx, +cfx
    set rowhx [expr {4 * $bl_hx + 2 * $bd_hx}]               ;# half-width of the bleed row (4 halves, 2 dummies)
    set xv  [q [expr {max($rowhx, $xs) + 0.5 + $sw / 2.0 + 0.5}]] ;# VDD straps
    set X   [q [expr {max($cfx + $cf_hx, $xv + $sw / 2.0 + 1.0) + $egap}]] ;# block half-width

    # ---- y plan (bottom up) ----------------------------------------------------------------
    set vy0  1.0                                   ;# VCMS track
    set yc0  [q [expr {$vy0 + $tw + 2.5}]]         ;# bottom of caps' met3 and of R_CM's n-well
    set ys   [expr {$yc0 - 1.7}]                   ;# cap top-plate via stacks
    set rcy  [q [expr {$yc0 + $rc_hy}]]            ;# R_CM centre
    set rly  [q [expr {$yc0 + 2 * $rc_hy + $rl_hy}]]  ;# R_L centre (n-wells abut)
    set cfy  [q [expr {$yc0 + $cf_hy}]]            ;# cap centres
    set rl_ringt [expr {$rly + $rl_hy - 0.265}]
    set vb0  [expr {$rl_ringt - 0.115}]            ;# VDD bar
    set vb1  [expr {$vb0 + $barh}]
    set ony0 [q [expr {$vb1 + 0.6}]]               ;# channel tracks
    set opy0 [expr {$ony0 + $tp}]
    set pgy0 [expr {$opy0 + $tp}]
    set bly  [q [expr {$pgy0 + $tw + 0.6 + $bl_hy}]] ;# bleed row centre
    set bl_ringt [expr {$bly + [dict get $ga ry]}]
    set ry0  [expr {$bl_ringt - 0.115}]            ;# VDD rail
    set ry1  [expr {$ry0 + $railh}]
    foreach n {ON OP PG} y0 [list $ony0 $opy0 $pgy0] {
        set trk($n) [list $y0 [expr {$y0 + $tw}]]
        set tcy($n) [expr {$y0 + $tw / 2.0}]
    }

    # ---- resistor arrays ----------------------------------------------------------------------
    set RL [res_array $rl_dev $rl_w $rl_lu $rl_k 0 $rly t 100 100 0 0]
    set RC [res_array $rc_dev $rc_w $rc_lu $rc_k 0 $rcy b 100 0 0 0]
    # join R_L's bottom ring to R_CM's top ring (met1 strips of both, one n-well)
    set jx [expr {min([dict get $RL rx], [dict get $RC rx])}]
    R m1 [expr {-$jx}] [expr {[dict get $RC ringt] - 0.115}] $jx [expr {[dict get $RL ringb] + 0.115}]

    # ---- bleed row: dummy | A B B A | dummy ----------------------------------------------------
    set row {D A B B A D}
    set x [expr {-$rowhx}]
    set bl_pos {}
    foreach t $row {
        set h [expr {$t eq "D" ? $bd_hx : $bl_hx}]
        set x [expr {$x + $h}]
        lappend bl_pos [list $t [q $x]]
        set x [expr {$x + $h}]
    }
    # drain columns (odd columns of the halves): A halves on OP, B halves on ON
    set bl_drain(OP) {}; set bl_drain(ON) {}
    foreach tp_ $bl_pos {
        lassign $tp_ t xc
        if {$t eq "D"} continue
        set j 0
        foreach cx [dict get [bl_geom $xc 0 $bl_wf $bl_L $bl_nf] cols] {
            if {$j % 2} {lappend bl_drain([expr {$t eq "A" ? "OP" : "ON"}]) $cx}
            incr j
        }
    }

    # R_L: A = XRLP (VDD .. OP), B = XRLN (VDD .. ON); terminals on the top pad row.
    # A signal end rises in met2 to its track; where it would pass within a stub width
    # plus spacing of a bleed drain stub of the other net, it jogs sideways (in met2, at
    # the VDD bar's height) to clear it; next to one of its own net it is joined to it.
    set xsL [dict get $RL xs]; set hpL [dict get $RL hp]
    set clr [expr {$bw + 0.64}]
    set yj [expr {($vb0 + $vb1) / 2.0}]
    foreach {rX net oth} {A OP ON B ON OP} {
        set sig [expr {$rX eq "A" ? [dict get $RL Astart] : [dict get $RL Bend]}]
        set vdd [expr {$rX eq "A" ? [dict get $RL Aend] : [dict get $RL Bstart]}]
        set x [lindex $xsL $sig]
        set x2 $x
        for {set it 0} {$it < 4} {incr it} {
            set moved 0
            foreach d $bl_drain($oth) {
                if {abs($d - $x2) < $clr} {
                    set x2 [q [expr {$x2 < $d ? $d - $clr : $d + $clr}]]
                    set moved 1
                }
            }
            if {!$moved} break
        }
        foreach d $bl_drain($oth) {
            if {abs($d - $x2) < $clr} {error "rkz_load: R_L's $net stub finds no room next to the $oth drain stub at $d"}
        }
        set rl_term($net) $x2
        V1 $x [dict get $RL pct]
        R m2 [expr {$x - $bw / 2.0}] [expr {[dict get $RL pct] - 0.25}] [expr {$x + $bw / 2.0}] [expr {$yj + $bw / 2.0}]
        R m2 [expr {min($x, $x2) - $bw / 2.0}] [expr {$yj - $bw / 2.0}] [expr {max($x, $x2) + $bw / 2.0}] [expr {$yj + $bw / 2.0}]
        R m2 [expr {$x2 - $bw / 2.0}] [expr {$yj - $bw / 2.0}] [expr {$x2 + $bw / 2.0}] [lindex $trk($net) 1]
        V1 $x2 [expr {([lindex $trk($net) 0] + [lindex $trk($net) 1]) / 2.0}]
        foreach d $bl_drain($net) {
            if {abs($d - $x2) < $clr} {
                R m2 [expr {min($d, $x2) - $bw / 2.0}] [lindex $trk($net) 0] \
                     [expr {max($d, $x2) + $bw / 2.0}] [lindex $trk($net) 1]
            }
        }
        set x [lindex $xsL $vdd]
        R m1 [expr {$x - $hpL}] [expr {[dict get $RL outt] - 0.3}] [expr {$x + $hpL}] [expr {$vb0 + 0.1}]
    }

    # R_CM: A = XRCP (OP .. VCMS), B = XRCN (ON .. VCMS); terminals on the bottom pad row
    set xsC [dict get $RC xs]; set hpC [dict get $RC hp]
    set y [dict get $RC pcb]
    set x [lindex $xsC [dict get $RC Astart]]
    V1 $x $y
    R m2 [expr {-$xs}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    set x [lindex $xsC [dict get $RC Bend]]
    V1 $x $y
    R m2 [expr {$x - 0.13}] [expr {$y - 0.25}] $xs [expr {$y + 0.25}]
    set vcms_x {}
    foreach i [list [dict get $RC Aend] [dict get $RC Bstart]] {
        set x [lindex $xsC $i]
        R m1 [expr {$x - $hpC}] $vy0 [expr {$x + $hpC}] [expr {[dict get $RC outb] + 0.3}]
        lappend vcms_x $x
    }

    # ---- C_F: top plate (met4) to OP / ON via a stack under the cap, bottom plate to VCMS ------
    # XCFP at -cfx (top plate OP, stack on its right, VCMS tap on its left);
    # XCFN at +cfx (top plate ON, stack on its left, VCMS tap on its right); same orientation.
    foreach {cx net spine} [list [expr {-$cfx}] OP [expr {-$xs}] $cfx ON $xs] {
        PLACE $g_cf $cx $cfy
        if {$net eq "OP"} {
            set ex0 [expr {$cx + $tp_x1 - 2.5}]; set ex1 [expr {$cx + $tp_x1 - 0.5}]
            set vx0 [expr {$cx - $cf_hx + 0.5}];  set vx1 [expr {$vx0 + 1.2}]
        } else {
            set ex0 [expr {$cx + $tp_x0 + 0.5}]; set ex1 [expr {$cx + $tp_x0 + 2.5}]
            set vx1 [expr {$cx + $cf_hx - 0.5}];  set vx0 [expr {$vx1 - 1.2}]
        }
        set sx [expr {($ex0 + $ex1) / 2.0}]
        R m4 $ex0 [expr {$ys - 0.4}] $ex1 [expr {$cfy + $tp_y0 + 0.5}]
        R m3 [expr {$sx - 0.4}] [expr {$ys - 0.4}] [expr {$sx + 0.4}] [expr {$ys + 0.4}]
        V 3 [expr {$sx - 0.2}] [expr {$ys - 0.2}] [expr {$sx + 0.2}] [expr {$ys + 0.2}]
        V 2 [expr {$sx - 0.2}] [expr {$ys - 0.2}] [expr {$sx + 0.2}] [expr {$ys + 0.2}]
        R m2 [expr {$sx - 0.4}] [expr {$ys - 0.4}] [expr {$sx + 0.4}] [expr {$ys + 0.4}]
        R m2 $sx [expr {$ys - 0.4}] $spine [expr {$ys + 0.4}]
        # VCMS: bottom-plate met3 extended down, via2, met2 down to the VCMS track
        set vxc [expr {($vx0 + $vx1) / 2.0}]
        R m3 $vx0 [expr {$yc0 - 1.0}] $vx1 [expr {$yc0 + 0.1}]
        V 2 [expr {$vxc - 0.2}] [expr {$yc0 - 0.95}] [expr {$vxc + 0.2}] [expr {$yc0 - 0.55}]
        R m2 [expr {$vxc - $bw / 2.0}] $vy0 [expr {$vxc + $bw / 2.0}] [expr {$yc0 - 0.5}]
        V1 $vxc [expr {$vy0 + $tw / 2.0}]
        lappend vcms_x $vxc
    }

    # ---- VCMS track and port (right edge) ------------------------------------------------------
    set vmin [tcl::mathfunc::min {*}$vcms_x]
    R m1 [expr {$vmin - 0.5}] $vy0 $X [expr {$vy0 + $tw}]
    set vyc [expr {$vy0 + $tw / 2.0}]
    V 1 [expr {$X - 0.8}] [expr {$vyc - 0.13}] [expr {$X - 0.2}] [expr {$vyc + 0.13}]
    PORT VCMS metal2 5 [expr {$X - 1.0}] [expr {$vyc - 0.5}] $X [expr {$vyc + 0.5}]

    # ---- bleed row: dummy | A B B A | dummy (placed above) ---------------------------------
    set pg_x0 {}; set pg_x1 {}
    foreach tp_ $bl_pos {
        lassign $tp_ t xc
        if {$t eq "D"} {
            PLACE $g_bd $xc $bly
            set gd [bl_geom $xc $bly $bl_wf $bl_L 1]
            # all of the dummy on VDD: strips, gate bars and both ring sides joined in met1
            set c [dict get $gd cols]
            foreach sg {1 -1} {
                R m1 [expr {[lindex $c 0] - 0.115}] [expr {$bly + $sg * ($bl_wf / 2.0 - 0.5)}] \
                     [expr {[lindex $c 1] + 0.115}] [expr {$bly + $sg * ([dict get $gd ry] + 0.115)}]
            }
            continue
        }
        PLACE $g_bl $xc $bly
        set gd [bl_geom $xc $bly $bl_wf $bl_L $bl_nf]
        set net [expr {$t eq "A" ? "OP" : "ON"}]
        set vl [expr {min(2.0, $bl_wf / 2.0)}]
        set j 0
        foreach cx [dict get $gd cols] {
            if {$j % 2 == 0} {
                # source: up to the VDD rail
                set y1 [expr {$bly + $bl_wf / 2.0 - 0.1}]
                V 1 [expr {$cx - 0.13}] [expr {$y1 - $vl}] [expr {$cx + 0.13}] $y1
                R m2 [expr {$cx - $bw / 2.0}] [expr {$y1 - $vl - 0.05}] [expr {$cx + $bw / 2.0}] [expr {$ry1 - 0.2}]
                V 1 [expr {$cx - 0.13}] [expr {$ry0 + 0.3}] [expr {$cx + 0.13}] [expr {$ry1 - 0.3}]
            } else {
                # drain: down to its track
                set y0 [expr {$bly - $bl_wf / 2.0 + 0.1}]
                V 1 [expr {$cx - 0.13}] $y0 [expr {$cx + 0.13}] [expr {$y0 + $vl}]
                R m2 [expr {$cx - $bw / 2.0}] [lindex $trk($net) 0] [expr {$cx + $bw / 2.0}] [expr {$y0 + $vl + 0.05}]
                V1 $cx [expr {([lindex $trk($net) 0] + [lindex $trk($net) 1]) / 2.0}]
            }
            incr j
        }
        set f [dict get $gd fing]
        lappend pg_x0 [expr {[lindex $f 0] - $bl_L / 2.0 + 0.02}]
        lappend pg_x1 [expr {[lindex $f end] + $bl_L / 2.0 - 0.02}]
    }
    # PG: one met1 bar joining the bottom gate contacts of the four halves, down to the PG track
    set gy [expr {$bly - [dict get $ga gbar]}]
    R m1 [tcl::mathfunc::min {*}$pg_x0] [expr {$gy - 0.115}] [tcl::mathfunc::max {*}$pg_x1] [expr {$gy + 0.115}]
    V 1 -0.13 [expr {$gy - 0.13}] 0.13 [expr {$gy + 0.13}]
    R m2 [expr {-$bw / 2.0}] [lindex $trk(PG) 0] [expr {$bw / 2.0}] [expr {$gy + 0.18}]
    V1 0 $tcy(PG)

    # ---- channel tracks, spines, PG port ------------------------------------------------------
    set xt [expr {$xs + $sw / 2.0}]
    foreach n {OP ON} {
        foreach v [concat $bl_drain($n) $rl_term($n)] {set xt [expr {max($xt, abs($v) + 0.5)}]}
    }
    foreach n {OP ON} {R m1 [expr {-$xt}] [lindex $trk($n) 0] $xt [lindex $trk($n) 1]}
    foreach {n sx} [list OP [expr {-$xs}] ON $xs] {
        R m2 [expr {$sx - $sw / 2.0}] 0 [expr {$sx + $sw / 2.0}] [lindex $trk($n) 1]
        V 1 [expr {$sx - 0.3}] [expr {$tcy($n) - 0.13}] [expr {$sx + 0.3}] [expr {$tcy($n) + 0.13}]
    }
    R m1 [expr {-$X}] [lindex $trk(PG) 0] 0.4 [lindex $trk(PG) 1]
    V 1 [expr {-$X + 0.2}] [expr {$tcy(PG) - 0.13}] [expr {-$X + 0.8}] [expr {$tcy(PG) + 0.13}]
    PORT PG metal2 4 [expr {-$X}] [expr {$tcy(PG) - 0.5}] [expr {-$X + 1.0}] [expr {$tcy(PG) + 0.5}]

    # ---- VDD: rail, straps, bar over R_L's ring ---------------------------------------------------
    R m1 [expr {-($xv + $sw / 2.0 + 0.1)}] $vb0 [expr {$xv + $sw / 2.0 + 0.1}] $vb1
    foreach sx [list [expr {-$xv}] $xv] {
        R m2 [expr {$sx - $sw / 2.0}] [expr {$vb0 + 0.1}] [expr {$sx + $sw / 2.0}] [expr {$ry1 - 0.1}]
        V 1 [expr {$sx - 0.3}] [expr {$vb0 + 0.2}] [expr {$sx + 0.3}] [expr {$vb1 - 0.2}]
        V 1 [expr {$sx - 0.3}] [expr {$ry0 + 0.3}] [expr {$sx + 0.3}] [expr {$ry1 - 0.3}]
    }
    PORT VDD metal1 1 [expr {-$X}] $ry0 $X $ry1

    # ---- OP / ON ports: the spines' ends on the bottom edge -------------------------------------
    PORT OP metal2 2 [expr {-$xs - $sw / 2.0}] 0 [expr {-$xs + $sw / 2.0}] 1.0
    PORT ON metal2 3 [expr {$xs - $sw / 2.0}] 0 [expr {$xs + $sw / 2.0}] 1.0

    # ---- report the block's frame and ports --------------------------------------------------------
    puts [format "rkz_load: block x %.3f .. %.3f, y 0 .. %.3f (um)" [expr {-$X}] $X $ry1]
    puts [format "rkz_load: port VDD met1 rail y %.3f .. %.3f" $ry0 $ry1]
    puts [format "rkz_load: port OP met2 centre (%.3f, 0.5), ON (%.3f, 0.5)" [expr {-$xs}] $xs]
    puts [format "rkz_load: port PG met2 centre (%.3f, %.3f), VCMS met2 centre (%.3f, %.3f)" \
              [expr {-$X + 0.5}] $tcy(PG) [expr {$X - 0.5}] $vyc]

    select top cell
    writeall force rkz_load $g_bl $g_bd $g_cf [dict get $RL cell] [dict get $RC cell]
    gds write rkz_load.gds
    cd $cwd
}

set ::rkz_load::cwd0 [pwd]
if {[catch {::rkz_load::build} err opts]} {
    cd $::rkz_load::cwd0
    puts stderr "rkz_load: layout not written: $err"
    if {!$::rkz_load_keep} {exit 1}
    return -options $opts $err
}
if {!$::rkz_load_keep} {quit -noprompt}
