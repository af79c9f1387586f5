# rkz_gm: layout of the source-degenerated NMOS transconductor (cells/rkz_gm.sp).
#
# Drawn with the kit's Magic device generators and hand-placed straight wires.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rkz_gm.tcl
# It writes rkz_gm.mag (with its generated device cells) and rkz_gm.gds into
# $RKZ_LAYOUT_OUT (default build/layout). A script that sets ::rkz_gm_sourced
# before sourcing this file gets the procs rkz_gm::draw (builds the cell rkz_gm in
# memory) and rkz_gm::write OUTDIR, and nothing runs; ::rkz_gm_sizes (a dict, for
# example {pair_w 40 rdeg_l 11}) overrides the sizes below.
#
# Floorplan (cell origin on the core's symmetry axis x = 0, y = 0 at the bottom edge):
#   top    : input pair row   D  M1a M2a | M2b M1b  D   (ABBA, one dummy at each end)
#   middle : R_DEG row        D  RDa | RDb  D           (two equal series units + dummies)
#   bottom : sink row         D  M3a M4a | M4b M3b  D   (ABBA, one dummy at each end)
#   rail   : VSS (met1) along the bottom edge
# Every matched device has the same orientation; each row is mirror symmetric.
# Wiring: horizontal wires on met2 (tracks over the devices), vertical wires on
# met1 (columns beside the rows), li1 straps tie the rows' guard rings together.
# SP and SN take mirror-image paths, so their wires have equal length.
# Ports: INP/SP left edge, INN/SN right edge (met2); IDP/IDN top edge (met2);
# NB bottom edge at x = 0 (met2); VSS rail (met1) along the bottom edge.

namespace eval rkz_gm {
    # ---- sizes, from cells/rkz_gm.sp (each may move by about +/-30 %) ----
    variable pair_w   48      ;# XM1, XM2 total W (um)
    variable pair_l   0.5     ;# XM1, XM2 L (um)
    variable pair_nf  4       ;# fingers per half (each device drawn as two halves)
    variable sink_w   60      ;# XM3, XM4 total W (um)
    variable sink_l   1.0     ;# XM3, XM4 L (um)
    variable sink_nf  4       ;# fingers per half
    variable rdeg_l   9.8     ;# XRD1 + XRD2 total length (um), res_high_po_1p41
    variable rdeg_res sky130_fd_pr__res_high_po_1p41
    variable rdeg_nseg 2      ;# equal series units (even: half each side of the axis)
    variable dummy_nf 1       ;# fingers of each end dummy

    # ---- routing constants (um) ----
    variable tp      1.1      ;# pitch of the met2 tracks over a device row
    variable trk_w   0.3      ;# met2 track width
    variable col_w   0.3      ;# met1 column width
    variable col_gap 0.6      ;# ring tap edge to the first column
    variable col_p   0.8      ;# column pitch
    variable edge_m  0.8      ;# outermost column to the block edge
    variable row_gap 1.0      ;# gap between guard ring centre lines of two rows
    variable rail_y  0.5      ;# sink ring bottom centre line above the bottom edge
    variable top_m   1.2      ;# pair ring top centre line to the top edge
    variable tab_w   0.5      ;# port tab width
    variable tab_l   1.0      ;# port tab length

    # generator constants (sky130A.tcl): resistor unit spacing, end geometry
    variable res_spacing   0.48   ;# res_spacing in sky130_fd_pr__res_high_po_*_draw
    variable res_l_delta  -0.08   ;# l_delta
    variable res_to_endc   1.985  ;# res_to_endcont

    # a caller may override any of the above: set ::rkz_gm_sizes {pair_w 40 rdeg_l 11}
    if {[info exists ::rkz_gm_sizes]} {
        foreach {k v} $::rkz_gm_sizes {
            if {![info exists $k]} {error "rkz_gm: unknown size $k"}
            set $k $v
        }
    }
}

# ---------------------------------------------------------------- helpers
proc rkz_gm::I {um} {
    # microns to internal units (0.005 um grid)
    return [expr {int(round($um / [magic::i2u 1]))}]
}

proc rkz_gm::rect {layer x1 y1 x2 y2} {
    # internal units
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc rkz_gm::via1 {x y} {
    # one via1 (0.26 um tile) centred at x y (internal units)
    set h [I 0.13]
    rect via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

proc rkz_gm::hwire {y x1 x2 {w {}}} {
    # horizontal met2 wire, ends 0.2 um past the end points (via landing)
    variable trk_w
    if {$w eq {}} {set w $trk_w}
    set hw [expr {[I $w] / 2}]
    set e [I 0.2]
    rect m2 [expr {min($x1,$x2)-$e}] [expr {$y-$hw}] [expr {max($x1,$x2)+$e}] [expr {$y+$hw}]
}

proc rkz_gm::vwire {x y1 y2 {w {}}} {
    # vertical met1 wire, ends 0.2 um past the end points (via landing)
    variable col_w
    if {$w eq {}} {set w $col_w}
    set hw [expr {[I $w] / 2}]
    set e [I 0.2]
    rect m1 [expr {$x-$hw}] [expr {min($y1,$y2)-$e}] [expr {$x+$hw}] [expr {max($y1,$y2)+$e}]
}

proc rkz_gm::gen {name device args} {
    # generate at a parking spot of its own (identical cells may not sit on each other)
    variable ngen
    if {![info exists ngen]} {set ngen 0}
    incr ngen
    box values [I [expr {-100.0 * $ngen}]] [I -200] [I [expr {-100.0 * $ngen}]] [I -200]
    magic::gencell sky130::$device $name {*}$args
    select clear
}

proc rkz_gm::ring {name} {
    # guard-ring centre-line box of an instance (its FIXED_BBOX), width and height
    set ab [instance list abutment $name]
    return [list [expr {[lindex $ab 2]-[lindex $ab 0]}] [expr {[lindex $ab 3]-[lindex $ab 1]}]]
}

proc rkz_gm::place {name x y} {
    # move instance so that its cell origin (the device centre) lands on x y
    set def [instance list celldef $name]
    set fb  [cellname property $def FIXED_BBOX]
    set ab  [instance list abutment $name]
    set ox [expr {[lindex $ab 0] - [lindex $fb 0]}]
    set oy [expr {[lindex $ab 1] - [lindex $fb 1]}]
    set dx [expr {$x - $ox}]
    set dy [expr {$y - $oy}]
    select cell $name
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

proc rkz_gm::mos_geom {w l nf} {
    # terminal positions of a generated MOS, relative to its centre (internal units):
    # strip x (k = 0..nf, even k are the outer strips), gate x, gate pad y, pad width
    set g2d [dict get $sky130::ruleset gate_to_diffcont]
    set g2p [dict get $sky130::ruleset gate_to_polycont]
    set p [I [expr {$l + 2.0*$g2d}]]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {(2*$k - $nf) * $p / 2}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {(2*$k - $nf + 1) * $p / 2}]
    }
    return [dict create strips $strips gates $gates pady [I [expr {$w/2.0 + $g2p}]] \
                hw [I [expr {$w/2.0}]] padw [I [expr {$l - 0.04}]]]
}

proc rkz_gm::row_x {widths} {
    # centres of a mirror-symmetric row of abutting rings, listed left to right;
    # widths is the left half, outermost first; the right half mirrors it
    set half {}
    set x 0
    foreach gw [lreverse $widths] {
        if {$gw % 2} {error "rkz_gm: ring width $gw (internal units) is odd; pick another size"}
        set x [expr {$x - $gw/2}]
        lappend half $x
        set x [expr {$x - $gw/2}]
    }
    set left [lreverse $half]
    set right {}
    foreach c $half {lappend right [expr {-$c}]}
    return [concat $left $right]
}

proc rkz_gm::gate_bar {cx cy geom side} {
    # met1 bar over the gate contacts on one side (n or s) and a via1 per finger
    set pady [dict get $geom pady]
    set y [expr {$side eq "n" ? $cy + $pady : $cy - $pady}]
    set gs [dict get $geom gates]
    set hp [expr {[dict get $geom padw] / 2}]
    set hb [I 0.13]
    rect m1 [expr {$cx + [lindex $gs 0] - $hp}] [expr {$y - $hb}] \
            [expr {$cx + [lindex $gs end] + $hp}] [expr {$y + $hb}]
    foreach g $gs {via1 [expr {$cx + $g}] $y}
    return $y
}

proc rkz_gm::strip_vias {cx y geom parity} {
    # via1 on the S/D strips of one parity (0 = even/outer, 1 = odd/inner) at height y
    set xs {}
    set k 0
    foreach s [dict get $geom strips] {
        if {$k % 2 == $parity} {
            # the strip is narrower than the via: widen it, 0.05 um past the via along it
            rect m1 [expr {$cx + $s - [I 0.13]}] [expr {$y - [I 0.18]}] \
                    [expr {$cx + $s + [I 0.13]}] [expr {$y + [I 0.18]}]
            via1 [expr {$cx + $s}] $y
            lappend xs [expr {$cx + $s}]
        }
        incr k
    }
    return $xs
}

proc rkz_gm::tie_dummy {name} {
    # li1 over a dummy's whole ring: gate, source, drain and body on VSS
    set ab [instance list abutment $name]
    set e [I 0.085]
    rect li [expr {[lindex $ab 0]-$e}] [expr {[lindex $ab 1]-$e}] \
            [expr {[lindex $ab 2]+$e}] [expr {[lindex $ab 3]+$e}]
}

proc rkz_gm::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    # label and port make run at the global level (called inside a namespace
    # proc, label failed here with an empty error)
    uplevel #0 [list label $name c $layer]
    uplevel #0 [list port make]
    variable ports
    lappend ports [list $name $layer [magic::i2u [expr {($x1+$x2)/2.0}]] [magic::i2u [expr {($y1+$y2)/2.0}]]]
}

# ---------------------------------------------------------------- drawing
proc rkz_gm::draw {} {
    variable pair_w; variable pair_l; variable pair_nf
    variable sink_w; variable sink_l; variable sink_nf
    variable rdeg_l; variable rdeg_res; variable rdeg_nseg; variable dummy_nf
    variable tp; variable col_gap; variable col_p; variable edge_m; variable row_gap
    variable rail_y; variable top_m; variable tab_w; variable tab_l
    variable res_spacing; variable res_l_delta; variable res_to_endc
    variable ports {}
    variable ngen 0

    if {$pair_nf % 2 || $sink_nf % 2} {error "rkz_gm: fingers per half must be even"}
    if {$rdeg_nseg % 2} {error "rkz_gm: rdeg_nseg must be even"}
    set pwf [expr {$pair_w / (2.0 * $pair_nf)}]
    set swf [expr {$sink_w / (2.0 * $sink_nf)}]
    set rls [expr {double($rdeg_l) / $rdeg_nseg}]
    foreach {v n} [list $pwf "pair finger width" $swf "sink finger width" $rls "R_DEG unit length"] {
        if {abs($v*200 - round($v*200)) > 1e-6} {error "rkz_gm: $n $v is off the 0.005 um grid"}
    }

    units internal
    snap internal
    load rkz_gm -force
    box values 0 0 0 0

    # ---- generate the devices (each at a parking spot; placed below) ----
    set nfet sky130_fd_pr__nfet_01v8
    set pd [list w $pwf l $pair_l guard 1 topc 1 botc 1]
    set sd [list w $swf l $sink_l guard 1 topc 1 botc 1 viagb 100]
    # pair row, left to right: dummy, M1 half, M2 half | M2 half, M1 half, dummy
    set prow {xdp1 xm1a xm2a xm2b xm1b xdp2}
    set srow {xds1 xm3a xm4a xm4b xm3b xds2}
    foreach n $prow {
        gen $n $nfet {*}$pd nf [expr {[string match xd* $n] ? $dummy_nf : $pair_nf}]
    }
    foreach n $srow {
        gen $n $nfet {*}$sd nf [expr {[string match xd* $n] ? $dummy_nf : $sink_nf}]
    }
    # R_DEG: rdeg_nseg equal units side by side plus a dummy unit at each end
    set rnx [expr {$rdeg_nseg + 2}]
    gen xrd $rdeg_res l $rls nx $rnx guard 1

    # ---- ring sizes from the generated cells ----
    lassign [ring xdp1] gx_pd gy_p
    lassign [ring xm1a] gx_pa gy_pa
    lassign [ring xds1] gx_sd gy_s
    lassign [ring xm3a] gx_sa gy_sa
    lassign [ring xrd]  gx_r gy_r
    if {$gy_p != $gy_pa || $gy_s != $gy_sa} {error "rkz_gm: dummy and device rings differ in height"}
    foreach g [list $gy_p $gy_s $gy_r $gx_r] {
        if {$g % 2} {error "rkz_gm: ring size $g (internal units) is odd; pick another size"}
    }

    # ---- rows, bottom to top (y = 0 is the bottom edge) ----
    set y_sb [I $rail_y]
    set y_s  [expr {$y_sb + $gy_s/2}]
    set y_st [expr {$y_sb + $gy_s}]
    set y_rb [expr {$y_st + [I $row_gap]}]
    set y_r  [expr {$y_rb + $gy_r/2}]
    set y_rt [expr {$y_rb + $gy_r}]
    set y_pb [expr {$y_rt + [I $row_gap]}]
    set y_p  [expr {$y_pb + $gy_p/2}]
    set y_pt [expr {$y_pb + $gy_p}]
    set y_top [expr {$y_pt + [I $top_m]}]

    set px [row_x [list $gx_pd $gx_pa $gx_pa]]
    set sx [row_x [list $gx_sd $gx_sa $gx_sa]]
    foreach n $prow x $px {place $n $x $y_p}
    foreach n $srow x $sx {place $n $x $y_s}
    place xrd 0 $y_r
    foreach n [concat $prow $srow] x [concat $px $sx] {set cx($n) $x}

    set gp [mos_geom $pwf $pair_l $pair_nf]
    set gs [mos_geom $swf $sink_l $sink_nf]
    set t05 [I [expr {0.5*$tp}]]
    set t15 [I [expr {1.5*$tp}]]
    foreach g [list $gp $gs] {
        if {$t15 + [I 0.13] > [dict get $g hw]} {error "rkz_gm: finger width too small for four tracks"}
    }

    # ---- columns (met1) and block edges ----
    set e085 [I 0.085]
    set x_pe [expr {-[lindex $px 0] + $gx_pd/2 + $e085}]
    set x_se [expr {-[lindex $sx 0] + $gx_sd/2 + $e085}]
    set x_re [expr {$gx_r/2 + $e085}]
    set col_a [expr {-($x_pe + [I $col_gap])}]
    set col_b [expr {$col_a - [I $col_p]}]
    set col_c [expr {-max($x_se + [I $col_gap], $x_re + [I $col_gap], -$col_b + [I $col_p])}]
    set col_d [expr {$col_c - [I $col_p]}]
    set x_edge [expr {$col_d - [I $edge_m]}]

    # ---- input pair row ----
    set yIDP [expr {$y_p + $t15}]
    set yIDN [expr {$y_p + $t05}]
    set ySP  [expr {$y_p - $t05}]
    set ySN  [expr {$y_p - $t15}]
    set xs_idp {}; set xs_sp {}; set xs_ga {}
    foreach n {xm1a xm1b} {
        lappend xs_idp {*}[strip_vias $cx($n) $yIDP $gp 1]
        lappend xs_sp  {*}[strip_vias $cx($n) $ySP  $gp 0]
        set yGA [gate_bar $cx($n) $y_p $gp s]
        foreach g [dict get $gp gates] {lappend xs_ga [expr {$cx($n) + $g}]}
    }
    foreach n {xm2a xm2b} {
        strip_vias $cx($n) $yIDN $gp 1
        strip_vias $cx($n) $ySN  $gp 0
        set yGB [gate_bar $cx($n) $y_p $gp n]
    }
    set m_idp [tcl::mathfunc::max {*}$xs_idp]
    set m_sp  [tcl::mathfunc::max {*}$xs_sp]
    set m_ga  [tcl::mathfunc::max {*}$xs_ga]
    # P-side tracks reach the left columns; N-side tracks are their mirror images
    hwire $yIDP $col_b $m_idp
    hwire $yIDN [expr {-$m_idp}] [expr {-$col_b}]
    hwire $ySP  $col_c $m_sp
    hwire $ySN  [expr {-$m_sp}] [expr {-$col_c}]
    hwire $yGA  $col_a $m_ga
    hwire $yGB  [expr {-$m_ga}] [expr {-$col_a}]

    # gates out to the side edges at the row's centre height
    vwire $col_a $yGA $y_p
    via1 $col_a $yGA; via1 $col_a $y_p
    hwire $y_p $x_edge $col_a
    vwire [expr {-$col_a}] $yGB $y_p
    via1 [expr {-$col_a}] $yGB; via1 [expr {-$col_a}] $y_p
    hwire $y_p [expr {-$col_a}] [expr {-$x_edge}]
    set htw [expr {[I $tab_w]/2}]
    pin INP m2 $x_edge [expr {$y_p-$htw}] [expr {$x_edge+[I $tab_l]}] [expr {$y_p+$htw}]
    pin INN m2 [expr {-$x_edge}] [expr {$y_p-$htw}] [expr {-$x_edge-[I $tab_l]}] [expr {$y_p+$htw}]

    # drains up to the top edge
    set yTV [expr {$y_top - [I [expr {$tab_l/2.0}]]}]
    vwire $col_b $yIDP $yTV
    via1 $col_b $yIDP; via1 $col_b $yTV
    vwire [expr {-$col_b}] $yIDN $yTV
    via1 [expr {-$col_b}] $yIDN; via1 [expr {-$col_b}] $yTV
    pin IDP m2 [expr {$col_b-$htw}] [expr {$y_top-[I $tab_l]}] [expr {$col_b+$htw}] $y_top
    pin IDN m2 [expr {-$col_b-$htw}] [expr {$y_top-[I $tab_l]}] [expr {-$col_b+$htw}] $y_top

    # ---- R_DEG row ----
    set rw   [dict get [sky130::${rdeg_res}_defaults] w]
    set dxr  [I [expr {$rw + $res_spacing}]]
    set rpad [I [expr {$rls/2.0 + $res_l_delta + ($res_to_endc + 0.17)/2.0}]]
    set ux {}
    for {set k 0} {$k < $rnx} {incr k} {lappend ux [expr {(2*$k - $rnx + 1) * $dxr / 2}]}
    set yRT [expr {$y_r + $rpad}]
    set yRB [expr {$y_r - $rpad}]
    # series chain u1 .. u_nseg: links alternate bottom, top, ...; u1 top = SP, last top = SN
    set hb [I 0.3]
    set hx [I 0.4]
    for {set k 1} {$k < $rdeg_nseg} {incr k} {
        set y [expr {$k % 2 ? $yRB : $yRT}]
        rect m1 [expr {[lindex $ux $k] - $hx}] [expr {$y - $hb}] \
                [expr {[lindex $ux [expr {$k+1}]] + $hx}] [expr {$y + $hb}]
    }
    set xu1 [lindex $ux 1]
    set xun [lindex $ux $rdeg_nseg]
    hwire $yRT $x_edge $xu1
    via1 $xu1 $yRT; via1 $col_c $yRT
    hwire $yRT $xun [expr {-$x_edge}]
    via1 $xun $yRT; via1 [expr {-$col_c}] $yRT
    pin SP m2 $x_edge [expr {$yRT-$htw}] [expr {$x_edge+[I $tab_l]}] [expr {$yRT+$htw}]
    pin SN m2 [expr {-$x_edge}] [expr {$yRT-$htw}] [expr {-$x_edge-[I $tab_l]}] [expr {$yRT+$htw}]
    # dummy units: both ends tied to the ring by li1
    set hl [I 0.4]
    set xd0 [lindex $ux 0]
    set rr  [expr {$gx_r/2 + $e085}]
    foreach y [list $yRT $yRB] {
        rect li [expr {-$rr}] [expr {$y - $hl}] [expr {$xd0 + [I 0.3]}] [expr {$y + $hl}]
        rect li $rr [expr {$y - $hl}] [expr {-$xd0 - [I 0.3]}] [expr {$y + $hl}]
    }

    # ---- sink row ----
    set yVSS [expr {$y_s + $t15}]
    set ySPs [expr {$y_s + $t05}]
    set ySNs [expr {$y_s - $t05}]
    set xs_sps {}; set xs_nb {}
    foreach n {xm3a xm3b} {
        lappend xs_sps {*}[strip_vias $cx($n) $ySPs $gs 1]
        strip_vias $cx($n) $yVSS $gs 0
    }
    foreach n {xm4a xm4b} {
        strip_vias $cx($n) $ySNs $gs 1
        strip_vias $cx($n) $yVSS $gs 0
    }
    foreach n {xm3a xm4a xm4b xm3b} {
        set yNB [gate_bar $cx($n) $y_s $gs s]
        foreach g [dict get $gs gates] {lappend xs_nb [expr {$cx($n) + $g}]}
    }
    set m_sps [tcl::mathfunc::max {*}$xs_sps]
    hwire $ySPs $col_c $m_sps
    hwire $ySNs [expr {-$m_sps}] [expr {-$col_c}]
    hwire $yVSS $col_d [expr {-$col_d}]
    hwire $yNB [tcl::mathfunc::min {*}$xs_nb] [tcl::mathfunc::max {*}$xs_nb]

    # SP and SN columns: pair sources, R_DEG ends, sink drains (mirror images)
    vwire $col_c $ySP $ySPs
    via1 $col_c $ySP; via1 $col_c $ySPs
    vwire [expr {-$col_c}] $ySN $ySNs
    via1 [expr {-$col_c}] $ySN; via1 [expr {-$col_c}] $ySNs

    # VSS: sink sources down the outer columns to the rail
    set y_rail [expr {$y_sb + [I 0.115]}]
    foreach c [list $col_d [expr {-$col_d}]] {
        vwire $c $yVSS [I 0.2]
        via1 $c $yVSS
    }
    pin VSS m1 $x_edge 0 [expr {-$x_edge}] $y_rail

    # NB: down the axis to the bottom edge
    rect m2 [expr {-$htw}] 0 $htw [expr {$yNB + [I 0.15]}]
    pin NB m2 [expr {-$htw}] 0 $htw [I $tab_l]

    # ---- dummies and rings on VSS ----
    foreach n {xdp1 xdp2 xds1 xds2} {tie_dummy $n}
    set hs [I 0.25]
    rect li [expr {-$hs}] $y_rt $hs $y_pb
    rect li [expr {-$hs}] $y_st $hs $y_rb

    select clear
    box values $x_edge 0 [expr {-$x_edge}] $y_top
    variable bbox [list [magic::i2u $x_edge] 0 [magic::i2u [expr {-$x_edge}]] [magic::i2u $y_top]]
    return $bbox
}

# ---------------------------------------------------------------- output
proc rkz_gm::write {out} {
    # draw, then write rkz_gm.mag, its device cells and rkz_gm.gds into out
    file mkdir $out
    cd $out
    set bb [draw]
    puts "rkz_gm: block box (um) $bb"
    variable ports
    foreach p $ports {puts "rkz_gm: port [lindex $p 0] [lindex $p 1] centre [lindex $p 2] [lindex $p 3]"}
    load rkz_gm
    catch {cellname delete (UNNAMED)}
    writeall force
    gds write [file join $out rkz_gm.gds]
}

# ---------------------------------------------------------------- main
if {![info exists ::rkz_gm_sourced]} {
    if {[info exists ::env(RKZ_LAYOUT_OUT)]} {
        set out [file normalize $::env(RKZ_LAYOUT_OUT)]
    } else {
        set out [file normalize [file join [file dirname [info script]] .. build layout]]
    }
    rkz_gm::write $out
    quit -noprompt
}
