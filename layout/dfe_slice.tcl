file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain *.mag] {file delete $stale}
load dfe_slice -force
catch {cellname delete (UNNAMED)}
units internal
snap internal
set devices [dict create]

# DRAWING HELPERS
# Coordinates are in um. Magic's internal grid here is 5 nm.
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# The metal1 of a via is drawn long in y, or in x on a gate contact where the
# diffusion contacts leave no room above or below.
proc via1 {x y {along y}} {
    set dx [expr {$along eq "x" ? 0.16 : 0.13}]
    set dy [expr {$along eq "x" ? 0.13 : 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# One transistor from the generator, with its gate contact on the side given
# (top or bottom) and that contact centred on the line gate_y.
proc device {name type w l x gate_y side} {
    global devices
    set shift [expr {$type eq "nfet" ? 0.12 : 0.14}]
    set edge [expr {$type eq "nfet" ? 0.275 : 0.32}]
    if {$side eq "top"} {
        set y [expr {$gate_y - $w / 2.0 - $shift}]
        set top 1
        set diff_high [expr {$gate_y - $edge}]
        set diff_low [expr {$diff_high - $w}]
    } else {
        set y [expr {$gate_y + $w / 2.0 + $shift}]
        set top 0
        set diff_low [expr {$gate_y + $edge}]
        set diff_high [expr {$diff_low + $w}]
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 m 1 \
        guard 0 topc $top botc [expr {1 - $top}] full_metal 1
    set cell [instance list celldef $name]
    select cell $name
    delete
    box position [grid $x] [grid $y]
    getcell $cell child 0 0
    identify $name
    select clear
    dict set devices $name [dict create x $x l $l gate_y $gate_y side $side \
        low $diff_low high $diff_high]
}

proc stripe_x {name end} {
    global devices
    set x [dict get $devices $name x]
    set offset [expr {[dict get $devices $name l] / 2.0 + 0.145}]
    return [expr {$end eq "L" ? $x - $offset : $x + $offset}]
}

# Source or drain stripe drawn out to y, away from the gate contact only
proc extend {name end y} {
    global devices
    set x [stripe_x $name $end]
    set low [dict get $devices $name low]
    set high [dict get $devices $name high]
    set side [dict get $devices $name side]
    if {($side eq "top" && $y > $high + 0.001) || ($side eq "bottom" && $y < $low - 0.001)} {
        error "$name $end: $y is on the gate side"
    }
    if {$y < $low} {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $low
    } elseif {$y > $high} {
        rect metal1 [expr {$x - 0.13}] $high [expr {$x + 0.13}] $y
    }
}

# A pin is NAME.L, NAME.R (stripes) or NAME.G (gate); a bare number only widens the wire
proc pin_x {pin} {
    global devices
    if {[string is double $pin]} {return $pin}
    lassign [split $pin .] name end
    if {$end eq "G"} {return [dict get $devices $name x]}
    return [stripe_x $name $end]
}

proc connect {pin y} {
    global devices
    if {[string is double $pin]} {return}
    lassign [split $pin .] name end
    set x [pin_x $pin]
    if {$end eq "G"} {
        set gate_y [dict get $devices $name gate_y]
        if {abs($y - $gate_y) < 0.001} {
            via1 $x $y x
            return
        }
        rect metal1 [expr {$x - 0.13}] $gate_y [expr {$x + 0.13}] $y
    } else {
        set low [expr {min([dict get $devices $name low], $y - 0.16)}]
        set high [expr {max([dict get $devices $name high], $y + 0.16)}]
        extend $name $end $low
        extend $name $end $high
        rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }
    via1 $x $y
}

# Metal2 track at y through every pin listed
proc track {y args} {
    set xs {}
    foreach pin $args {
        connect $pin $y
        lappend xs [pin_x $pin]
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.13}]
}

# Metal3 column at x joining the tracks at the heights listed
proc column {x args} {
    foreach y $args {via2 $x $y}
    rect metal3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$args] - 0.17}] \
        [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$args] + 0.17}]
}

# Metal1 strap between the facing stripes of two neighbours
proc bridge {left right y} {
    rect metal1 [stripe_x $left R] [expr {$y - 0.13}] [stripe_x $right L] [expr {$y + 0.13}]
}

# Gate contact tied to its own left stripe, for dummies
proc tie_gate {name} {
    global devices
    set x [dict get $devices $name x]
    set gate_y [dict get $devices $name gate_y]
    set stripe [stripe_x $name L]
    set edge [expr {[dict get $devices $name side] eq "top" ? [dict get $devices $name high] : [dict get $devices $name low]}]
    rect metal1 [expr {$stripe - 0.115}] [expr {$gate_y - 0.115}] [expr {$x + 0.145}] [expr {$gate_y + 0.115}]
    rect metal1 [expr {$stripe - 0.115}] $edge [expr {$stripe + 0.115}] $gate_y
}

proc tap_row {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc port {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# ROWS AND TRACKS
set pitch 0.42
set slot 1.2
set lift 0.84

set rail_low {0 0.48}
set row1_gate 2.775
set row1_tracks {1.14 1.98 1.56}
set row2_gate 6.575
set row2_tracks {4.875 5.295 5.715 6.135}
set row3_gate 7.415
set row3_tracks {7.895 8.315 8.735 9.155 9.575 9.995 10.415}
set zero_mid_route [lindex $row3_tracks 5]
set zero_route [lindex $row3_tracks 6]
set rail_vdd [list [expr {9.48 + $lift}] [expr {9.96 + $lift}]]
set logic_p_gate [expr {12.44 + $lift}]
set logic_p_tracks {}
foreach y {10.26 10.68 11.1 11.52 11.94} {lappend logic_p_tracks [expr {$y + $lift}]}
set logic_n_gate [expr {14.96 + $lift}]
set logic_n_tracks {}
foreach y {15.415 15.835 16.255 16.675} {lappend logic_n_tracks [expr {$y + $lift}]}
set rail_high [list [expr {16.98 + $lift}] [expr {17.46 + $lift}]]
set edge 15.38

for {set k 0} {$k < 7} {incr k} {
    set channel($k) [expr {$logic_p_gate + $k * $pitch}]
}

# Distance u along a slicer, outward from its own axis
proc ux {s u} {
    return [expr {$s * (7.5 + $u)}]
}

# Rows 2 and 3 leave room on the axis for the output equaliser.
proc uw {s u} {
    set spread 0.45
    return [ux $s [expr {$u + ($u > 0 ? $spread : -$spread)}]]
}

# SLICER
# Drawn once for each side, with slicer A (s = -1) the mirror image of slicer B (s = 1). Within a
# slicer everything of out_p lies at u > 0 and everything of out_n is its mirror image at u < 0.
proc slicer {s tail inp inn thp thn np nn pp pn r1 r2 r3 r4 eq dummy th_p th_n one_p one_n zero_p zero_n} {
    global row1_gate row1_tracks row2_gate row2_tracks row3_gate row3_tracks rail_low rail_vdd pitch slot
    set lo [expr {$s < 0 ? "R" : "L"}]
    set hi [expr {$s < 0 ? "L" : "R"}]
    lassign $row1_tracks r1_drain_p r1_drain_n r1_tail
    lassign $row2_tracks r2_drain r2_spare r2_vss r2_out
    lassign $row3_tracks r3_out r3_nor r3_mid r3_drain
    set vss_top [lindex $rail_low 1]
    set vss_middle [expr {$vss_top / 2.0}]
    set vdd_bottom [lindex $rail_vdd 0]

    # drain_n's input-row track runs on past the input pairs at both ends. The extra length
    # nulls what is left of the extracted slicer's offset.
    set drain_n_trim 1.12

    # input row: dummies, then the input and threshold pairs common-centroid about the tail
    # The drains of the n side face the other way, so that drain_p and drain_n each have one
    # neighbour of the other side and one of vss between the devices.
    set order [list ${dummy}_1 ${inp}_1 ${inn}_1 ${thp}_1 ${thn}_1 ${tail}_1 \
                   ${tail}_2 ${thn}_2 ${thp}_2 ${inn}_2 ${inp}_2 ${dummy}_2]
    for {set k 0} {$k < 12} {incr k} {
        set name [lindex $order $k]
        set length [expr {$k == 5 || $k == 6 ? 0.15 : 0.3}]
        device $name nfet 1.5 $length [expr {$s * (0.9 + $k * $slot)}] $row1_gate top
    }
    foreach name [list ${dummy}_1 ${dummy}_2] {
        tie_gate $name
        extend $name L $vss_top
        extend $name R $vss_top
    }
    extend ${tail}_1 $lo $vss_top
    extend ${tail}_2 $hi $vss_top

    # Both drain tracks run the full length of the input pairs.
    set drain_end [expr {5.645 + $drain_n_trim}]
    track $r1_drain_p ${inp}_1.$lo ${thp}_1.$lo ${thp}_2.$hi ${inp}_2.$hi
    track $r1_drain_n [ux $s -$drain_end] ${inn}_1.$hi ${thn}_1.$hi ${thn}_2.$lo ${inn}_2.$lo [ux $s $drain_end]
    track $r1_tail ${inp}_1.$hi ${inn}_1.$lo ${thp}_1.$hi ${thn}_1.$lo ${tail}_1.$hi \
        ${tail}_2.$lo ${thn}_2.$hi ${thp}_2.$lo ${inn}_2.$hi ${inp}_2.$lo

    track [expr {$row1_gate + $pitch}] ${thn}_1.G ${thn}_2.G
    track [expr {$row1_gate + 2 * $pitch}] ${thp}_1.G ${thp}_2.G
    port $th_p metal2 [ux $s 0] [expr {$row1_gate + $pitch}]
    port $th_n metal2 [ux $s 0] [expr {$row1_gate + 2 * $pitch}]

    # latch and mux NOR devices, one column of pmos over nmos for each
    foreach {name type w l u} [list \
            ${np}_1 nfet 1.5 0.2 0.6    ${np}_2 nfet 1.5 0.2 1.8    $one_n nfet 0.84 0.15 3.0 \
            ${nn}_1 nfet 1.5 0.2 -0.6   ${nn}_2 nfet 1.5 0.2 -1.8   $zero_n nfet 0.84 0.15 -3.0] {
        device $name $type $w $l [uw $s $u] $row2_gate top
    }
    foreach {name w u} [list \
            ${pp}_1 0.75 0.6    ${pp}_2 0.75 1.8    $one_p 2 3.0     $r1 0.84 4.2    $r3 0.84 5.4 \
            ${pn}_1 0.75 -0.6   ${pn}_2 0.75 -1.8   $zero_p 2 -3.0   $r2 0.84 -4.2   $r4 0.84 -5.4] {
        device $name pfet $w 0.15 [uw $s $u] $row3_gate bottom
    }
    foreach name [list ${np}_1 ${np}_2 $one_n ${nn}_1 ${nn}_2 $zero_n] {
        set x [pin_x $name.G]
        rect metal1 [expr {$x - 0.13}] $row2_gate [expr {$x + 0.13}] $row3_gate
    }
    foreach pin [list ${pp}_1.$lo ${pp}_2.$hi $r1.$hi $r3.$hi ${pn}_1.$hi ${pn}_2.$lo $r2.$lo $r4.$lo] {
        extend {*}[split $pin .] $vdd_bottom
    }

    # out_p: drains at u > 0, on the nmos gate line to the gates of the n side and the NOR
    track $r2_out ${np}_1.$hi ${np}_2.$lo
    rect metal2 [expr {[uw $s 1.2] - 0.13}] $r2_out [expr {[uw $s 1.2] + 0.13}] $row2_gate
    track $row2_gate ${nn}_2.G ${nn}_1.G [uw $s 1.2] $one_n.G
    track $r3_out ${pp}_1.$hi ${pp}_2.$lo $r1.$lo
    column [uw $s 1.2] $row2_gate $r3_out

    # out_n: the mirror image, on the pmos gate line
    track $r2_out ${nn}_1.$lo ${nn}_2.$hi
    column [uw $s -1.2] $r2_out $row3_gate
    track $row3_gate ${pp}_2.G ${pp}_1.G [uw $s -1.2] $zero_p.G
    track $r3_out ${pn}_1.$lo ${pn}_2.$hi $r2.$hi
    rect metal2 [expr {[uw $s -1.2] - 0.13}] $row3_gate [expr {[uw $s -1.2] + 0.13}] $r3_out

    # Output equaliser on the axis. Its gate contact is on top, so that its stripes reach down
    # to out_p's line and out_n's line.
    set eq_gate [expr {$row3_gate + 0.32 + 0.84 + 0.32}]
    device $eq pfet 0.84 0.15 [ux $s 0] $eq_gate top
    connect $eq.$hi $row2_gate
    connect $eq.$lo $row3_gate
    via1 [ux $s 0] $eq_gate x
    via2 [ux $s 0] $eq_gate

    # drains, from the input row to the cross-coupled pair and the resets
    track $r2_drain ${np}_1.$lo ${np}_2.$hi [uw $s 2.4]
    track $r2_drain [uw $s -2.4] ${nn}_2.$lo ${nn}_1.$hi
    track $r3_drain [uw $s 2.4] $r3.$lo
    track $r3_drain [uw $s -2.4] $r4.$hi
    column [uw $s 2.4] $r1_drain_p $r2_drain $r3_drain
    column [uw $s -2.4] $r1_drain_n $r2_drain $r3_drain
    set x [uw $s -2.4]
    rect metal3 [expr {$x - 0.17}] [expr {$r1_drain_p - 0.17}] [expr {$x + 0.17}] $r1_drain_n   ;# mirrors the crossing of drain_p

    # NOR outputs and stack nodes, up to the select logic
    connect $one_n.$lo $r2_vss
    connect $zero_n.$hi $r2_vss
    track $r2_out $one_n.$hi [uw $s 3.6]
    track $r2_out [uw $s -3.6] $zero_n.$lo
    track $r3_nor $one_p.$hi [uw $s 3.6]
    track $r3_nor [uw $s -3.6] $zero_p.$lo
    track $r3_mid $one_p.$lo [uw $s 4.5]
    track $r3_mid [uw $s -4.5] $zero_p.$hi

    # The clock reaches the tail gates and the equaliser up the slicer's own axis, and the resets
    # of each side up a column of its own, all from one metal3 line under the vss rail.
    set axis [ux $s 0]
    rect metal1 [expr {[pin_x ${tail}_1.G] - 0.13}] [expr {$row1_gate - 0.13}] \
        [expr {[pin_x ${tail}_2.G] + 0.13}] [expr {$row1_gate + 0.13}]
    via1 $axis $row1_gate x
    via2 $axis $row1_gate
    rect metal3 [expr {$axis - 0.17}] [expr {$vss_middle - 0.17}] [expr {$axis + 0.17}] $eq_gate
    rect metal3 0 [expr {$vss_middle - 0.17}] [expr {[uw $s 4.8] + $s * 0.17}] [expr {$vss_middle + 0.17}]
    foreach u {4.8 -4.8} {
        set x [uw $s $u]
        rect metal3 [expr {$x - 0.17}] [expr {$vss_middle - 0.17}] [expr {$x + 0.17}] $row3_gate
        via2 $x $row3_gate
    }
    track $row3_gate $r1.G $r3.G
    track $row3_gate $r2.G $r4.G
}

slicer -1 xta xiap xian xhap xhan xnap xnan xpap xpan xra1 xra2 xra3 xra4 xea xda thp_a thn_a xmb xmc xmf xmg
slicer 1 xtb xibp xibn xhbp xhbn xnbp xnbn xpbp xpbn xrb1 xrb2 xrb3 xrb4 xeb xdb thp_b thn_b xmj xmk xmn xmo

# CLOCK, INPUTS AND VSS TO BOTH SLICERS
track [expr {$row1_gate + 3 * $pitch}] xian_1.G xian_2.G xibn_1.G xibn_2.G
track [expr {$row1_gate + 4 * $pitch}] xiap_1.G xiap_2.G xibp_1.G xibp_2.G
set vss_track [lindex $row2_tracks 2]
track $vss_track [expr {0.24 - $edge}] [expr {$edge - 0.24}]
via1 [expr {0.24 - $edge}] $vss_track
via1 [expr {$edge - 0.24}] $vss_track
rect metal3 -0.17 [expr {[lindex $rail_low 1] / 2.0 - 0.17}] 0.17 $channel(0)

via2 0 $channel(0)

# SELECT OVERRIDE, MUX, SELECT LATCH AND KEEPER
# One column of logic a micron wide for each pmos over its nmos. The mux and
# latch of slicer A mirror those of slicer B about the middle.
set logic {
    xma 2 xmd 0.84    - 0 - 0           - 0 - 0           xme 2 xmh 0.84
    xva 2 xvb 1       xya 2 xyb 1       xyc 2 xyd 1       xwa_1 2 xwc_1 1
    xwa_2 2 xwc_2 1   xfa 0.84 xfb 0.42 xfc 1.68 xfg 0.84 xfe 1.68 xfi 0.84
    xff 1.68 xfj 0.84 xfd 1.68 xfh 0.84 xfk 1.68 xfl 0.84 xka 0.84 xkb 0.42
    xkd 0.42 xke 0.42 xkc 0.42 xkf 0.42 xwb_2 2 xwd_2 1   xwb_1 2 xwd_1 1
    xyg 2 xyh 1       xye 2 xyf 1       xvc 2 xvd 1       xmm 2 xmp 0.84
    - 0 - 0           - 0 - 0           xmi 2 xml 0.84
}
set split_gates {7 8 17 18 19}
set k 0
foreach {pmos pwidth nmos nwidth} $logic {
    set x [expr {$k - 13}]
    if {$pmos eq "-"} {
        incr k
        continue
    }
    device $pmos pfet $pwidth 0.15 $x $logic_p_gate top
    device $nmos nfet $nwidth 0.15 $x $logic_n_gate bottom
    if {$k ni $split_gates} {
        rect metal1 [expr {$x - 0.13}] $logic_p_gate [expr {$x + 0.13}] $logic_n_gate
    }
    incr k
}

foreach pin {xma.L xme.R xva.L xya.L xyc.L xwa_1.L xwa_2.R xfa.L xfc.L xfd.R xfk.L xka.L
             xkc.R xwb_2.L xwb_1.R xyg.R xye.R xvc.R xmm.L xmi.R} {
    extend {*}[split $pin .] [lindex $rail_vdd 1]
}
foreach pin {xmd.L xmh.R xvb.L xyb.L xyd.L xwc_1.L xwc_2.R xfb.L xfj.R xfh.L
             xfl.L xkb.L xkf.R xwd_2.L xwd_1.R xyh.R xyf.R xvd.R xmp.L xml.R} {
    extend {*}[split $pin .] [lindex $rail_high 0]
}

foreach {left right} {xwa_1 xwa_2 xfc xfe xfe xff xff xfd xkd xkc xwb_2 xwb_1} {
    bridge $left $right [expr {$logic_p_gate - 0.57}]
}
foreach {left right} {xwc_1 xwc_2 xfg xfi xfi xfj xke xkf xwd_2 xwd_1} {
    bridge $left $right [expr {$logic_n_gate + 0.49}]
}

# pmos drains
lassign $logic_p_tracks z0 z1 z2 z3 z4
track $z0 xma.R [uw -1 4.5]
track $z0 -5.5 xwa_1.R xkd.L xwb_2.R 5.5
track $z0 [uw 1 4.5] xmi.L
track $z1 xfc.R xfd.L
track $z2 -8.9 xva.R
track $z2 -8.2 xya.R
track $z2 xfa.R -3.5
track $z2 -2 xfe.R
track $z2 xfk.R 1.5
track $z2 xka.R 2.6
track $z2 xye.L 8.2
track $z2 xvc.L 8.9
track $z3 -7.5 xyc.R
track $z3 xyg.L 7.5

# nmos drains
lassign $logic_n_tracks y0 y1 y2 y3
track $y0 xmd.R -10.3
track $y0 -5.5 xwc_1.R xke.L xwd_2.R 5.5
track $y0 10.3 xml.L
track $y1 xmh.L -9.6
track $y1 xfg.L xfh.R
track $y1 9.6 xmp.R
track $y2 -8.9 xvb.R
track $y2 -8.2 xyb.R
track $y2 xfb.R -3.5
track $y2 xfi.L -2
track $y2 xfl.R 1.5
track $y2 xkb.R 2.6
track $y2 8.2 xyf.L
track $y2 8.9 xvd.L
track $y3 -7.5 xyd.R
track $y3 7.5 xyh.L

# gates
track $channel(0) -8.9 xwa_1.G xwa_2.G
track $channel(0) 0 xkc.G
track $channel(0) xwb_2.G xwb_1.G 8.9
track $channel(1) -10.3 xva.G
track $channel(1) -3.5 xfe.G
track $channel(1) 2.6 xkd.G
track $channel(1) xvc.G 10.3
track $channel(2) -9.6 xya.G
track $channel(2) xfa.G xfc.G
track $channel(2) xye.G 9.6
track $channel(3) xma.G xme.G -2 xfk.G
track $channel(4) 1.5 xmm.G xmi.G
track $channel(5) -8.2 xyc.G
track $channel(5) -5.5 xka.G 5.5
track $channel(5) xyg.G 8.2
track $channel(6) -7.5 xwc_1.G xwc_2.G
track $channel(6) xwd_2.G xwd_1.G 7.5

# columns through the logic
foreach {x p_track n_track gate_track} [list \
        10.3 $channel(1) $y0 $channel(1)   9.6 $zero_route $y1 $channel(2)   8.9 $z2 $y2 $channel(0) \
        8.2 $z2 $y2 $channel(5)    7.5 $z3 $y3 $channel(6)   5.5 $z0 $y0 $channel(5)] {
    column $x $p_track $gate_track $n_track
    column -$x $p_track $gate_track $n_track
}
foreach {x gate_track} [list -3.5 $channel(1) -2 $channel(3) 1.5 $channel(4) 2.6 $channel(1)] {
    column $x $z2 $gate_track $y2
}


# NOR LINKS
# The select halves of each NOR stay with the select logic. The NOR outputs and the stack nodes
# come up from the slicers, the inner NOR's on two tracks over the vdd rail.
foreach {s mid zero_mid} {-1 xma.R xme.L 1 xmi.L xmm.R} {
    column [uw $s 3.6] [lindex $row2_tracks 3] [lindex $row3_tracks 1] $y0
    column [uw $s 4.5] [lindex $row3_tracks 2] $z0
    column [uw $s -3.6] [lindex $row2_tracks 3] [lindex $row3_tracks 1] $zero_route
    column [uw $s -4.5] [lindex $row3_tracks 2] $zero_mid_route
    track $zero_route [uw $s -3.6] [expr {$s * 9.6}]
    set x [pin_x $zero_mid]
    track $zero_mid_route [uw $s -4.5] $x
    track $z0 $zero_mid
    rect metal2 [expr {$x - 0.13}] $zero_mid_route [expr {$x + 0.13}] $z0
}
# RAILS, TAPS AND WELL
lassign $rail_low vss_low vss_low_top
lassign $rail_high vss_high_bottom vss_high
lassign $rail_vdd vdd_bottom vdd_top
rect metal1 -$edge $vss_low $edge $vss_low_top
rect metal1 -$edge $vss_high_bottom $edge $vss_high
rect metal1 -$edge $vss_low [expr {0.48 - $edge}] $vss_high
rect metal1 [expr {$edge - 0.48}] $vss_low $edge $vss_high
rect metal1 -14.7 $vdd_bottom 14.7 $vdd_top
tap_row p -15.2 15.2 0.24
tap_row p -15.2 15.2 [expr {17.22 + $lift}]
tap_row n -14.4 14.4 [expr {9.7 + $lift}]
rect nwell -14.6 7.22 14.6 [expr {12.64 + $lift}]

# PORTS
port inp metal2 0 [expr {$row1_gate + 4 * $pitch}]
port inn metal2 0 [expr {$row1_gate + 3 * $pitch}]
port ck metal3 0 1
rect metal1 3.87 [expr {$logic_n_gate - 0.3}] 4.13 $logic_n_gate
port ckb metal1 4 [expr {$logic_n_gate - 0.15}]
port sel_in metal1 -1 $channel(3)
port force_val metal1 0 $channel(4)
port force_en metal2 -3.5 $channel(2)
port dout metal2 0 $channel(5)
port vdd metal1 0 [expr {[lindex $rail_vdd 1] - 0.06}]
port vss metal1 0 [expr {[lindex $rail_low 1] - 0.06}]

# OUTPUT
select top cell
writeall force
gds write dfe_slice.gds
quit -noprompt
