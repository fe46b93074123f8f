# z_mirror layout: X stages and Z copies, cross-quad matched

load z_mirror

# micron box
proc area {x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
}

proc paint_area {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# kit device centred at x y: gencell puts the cell's corner at the box, so it is placed again by its origin
proc device {name model x y width length fingers} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $width l $length nf $fingers guard 0 topc 1 botc 1
    set cell [instance list celldef $name]
    select cell $name
    delete
    area $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

# square via, centred. A via1 gets its own metal1: Magic checks its overlap within this cell only,
# and the stripes under it are in the device cells.
proc via {type x y size} {
    set half [expr {$size / 2.0}]
    if {$type eq "via1"} {
        paint_area metal1 [expr {$x - $half}] [expr {$y - $half - 0.1}] [expr {$x + $half}] [expr {$y + $half + 0.1}]
    }
    paint_area $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# guard ring on a centreline rectangle: tap, licon, li, mcon, 0.4 um of metal1
proc ring {diffusion contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        set vertical [expr {$a == $c}]
        paint_area li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        paint_area metal1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
        set inset_x [expr {$vertical ? 0.085 : -0.215}]
        set inset_y [expr {$vertical ? -0.215 : 0.085}]
        foreach layer [list $contact mcon] {
            paint_area $layer [expr {$a - $inset_x}] [expr {$b - $inset_y}] [expr {$c + $inset_x}] [expr {$d + $inset_y}]
        }
        paint_area $diffusion [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

# mirrored about x = 0, P side at x < 0; a "%" in a name is the side letter
proc side_name {name side} { string map [list % $side] $name }

# Rows hold their devices from the centre outward; u is the distance from the centre.
# One row on one side. Entry: name model w l nf inner_net outer_net gate_net.
# Stripe k of a device sits at u = centre + (k - nf/2) * pitch; even stripes (the inner one
# first) take inner_net, odd ones outer_net. A dummy (name DUMMY) has every terminal on
# inner_net and its gate tied to its stripes over the pads at dummy_side (top or bottom).
# Returns, per gate net, the u extent of its gate pads.
set dummies 0
proc row {side bottom entries tracks dummy_side} {
    global dummies
    set sign [expr {$side eq "P" ? -1 : 1}]
    set edge 0.5
    set extents [dict create]
    set local_tracks [dict create]
    dict for {net offset} $tracks { dict set local_tracks [side_name $net $side] $offset }
    foreach entry $entries {
        lassign $entry name model width length fingers inner outer gate
        set pitch [expr {$length + 0.29}]
        set half_width [expr {$fingers * $pitch / 2.0 + 0.145}]
        set centre [expr {$edge + $half_width}]
        set edge [expr {$centre + $half_width + 1.0}]
        set pad [expr {[string match p* $model] ? 0.32 : 0.275}]
        if {$name eq "DUMMY"} {
            set name DUMMY[incr dummies]
            set outer $inner
            set gate $inner
        }
        set y [expr {$bottom + $width / 2.0}]
        device [side_name $name $side] $model [expr {$sign * $centre}] $y $width $length $fingers
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [side_name [expr {$k % 2 ? $outer : $inner}] $side]
            set x [expr {$sign * ($centre + ($k - $fingers / 2.0) * $pitch)}]
            if {[dict exists $local_tracks $net]} {
                via via1 $x [expr {$bottom + [dict get $local_tracks $net]}] 0.26
            }
        }
        set first [expr {$centre - $fingers * $pitch / 2.0}]
        set last [expr {$centre + $fingers * $pitch / 2.0}]
        if {[string match DUMMY* $name]} {
            if {$dummy_side eq "top"} {
                set y1 [expr {$bottom + $width - 0.1}]
                set y2 [expr {$bottom + $width + $pad + 0.115}]
            } else {
                set y1 [expr {$bottom - $pad - 0.115}]
                set y2 [expr {$bottom + 0.1}]
            }
            paint_area metal1 [expr {$sign * ($first - 0.115)}] $y1 [expr {$sign * ($last + 0.115)}] $y2
            continue
        }
        set gate [side_name $gate $side]
        set low [expr {$first + $pitch / 2.0 - $length / 2.0 + 0.02}]
        set high [expr {$last - $pitch / 2.0 + $length / 2.0 - 0.02}]
        if {[dict exists $extents $gate]} {
            lassign [dict get $extents $gate] old_low old_high
            set low [expr {min($low, $old_low)}]
            set high [expr {max($high, $old_high)}]
        }
        dict set extents $gate [list $low $high]
    }
    # tracks of this side's own nets, from the centre to the row's end
    dict for {net offset} $tracks {
        if {[string match *%* $net]} {
            set y [expr {$bottom + $offset}]
            paint_area metal2 [expr {$sign * 0.3}] [expr {$y - 0.2}] [expr {$sign * ($edge - 1.0)}] [expr {$y + 0.2}]
        }
    }
    return $extents
}

# vertical metal3 trunk joining a net's tracks
proc trunk {x ys} {
    set ys [lsort -real $ys]
    paint_area metal3 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
    foreach y $ys { via via2 $x $y 0.3 }
}

proc label_at {name layer x y} {
    area $x $y $x $y
    label $name c $layer
}

# ---- floorplan (um) ----
set sink_bottom 3.0
set cascode_bottom 13.0
set row_b_bottom 22.0
set row_a_bottom 28.8
set substrate_ring {-29.34 0.0 29.34 19.6}
# start-up clamps beyond the cascode row's end dummy (u 20.22); a via1 in the VBN plate's end
set clamp_u 22.6
set clamp_vbn_u 20.3
set well_ring {-31.82 20.6 31.82 35.3}

# track offsets from each row's bottom
set pmos_tracks {VDD 4.5 SZ% 3.5 SX% 2.5 X% 1.5 Z% 0.5}
set cascode_tracks {VSS 0.4 NZ% 1.2 NX% 2.0 Z% 2.8 X% 3.6}
set sink_tracks {VSS 0.38 NZ% 1.28 NX% 3.0}

# Cross-quad: row A holds the Z copy nearer the centre, row B the X stage; cascodes the same.
set row_a {
    {DUMMY pfet_01v8 5 0.5 1 VDD}
    {MZ%C_1 pfet_01v8 5 0.5 4 SZ% Z% VBPC}
    {MX%C_1 pfet_01v8 5 0.5 4 SX% X% VBPC}
    {DUMMY pfet_01v8 5 0.5 1 VDD}
    {DUMMY pfet_01v8_lvt 5 1 1 VDD}
    {MZ%_1 pfet_01v8_lvt 5 1 4 VDD SZ% GX%}
    {MX%_1 pfet_01v8_lvt 5 1 4 VDD SX% GX%}
    {DUMMY pfet_01v8_lvt 5 1 1 VDD}
}
set row_b {
    {DUMMY pfet_01v8 5 0.5 1 VDD}
    {MX%C_2 pfet_01v8 5 0.5 4 SX% X% VBPC}
    {MZ%C_2 pfet_01v8 5 0.5 4 SZ% Z% VBPC}
    {DUMMY pfet_01v8 5 0.5 1 VDD}
    {DUMMY pfet_01v8_lvt 5 1 1 VDD}
    {MX%_2 pfet_01v8_lvt 5 1 4 VDD SX% GX%}
    {MZ%_2 pfet_01v8_lvt 5 1 4 VDD SZ% GX%}
    {DUMMY pfet_01v8_lvt 5 1 1 VDD}
}
set cascode_row {
    {DUMMY nfet_01v8 5 1 1 VSS}
    {MR%C nfet_01v8 5 1 8 NZ% Z% VBNC}
    {MS%C nfet_01v8 4 0.5 4 NX% X% VBNC}
    {DUMMY nfet_01v8 4 0.5 1 VSS}
}
# Each X sink beside its Z remover, S R R S; the odd-sized MR%3 and MQ% at the ends.
set sink_row {
    {DUMMY nfet_01v8 8 2 1 VSS}
    {MR%3 nfet_01v8 1.66 2 1 VSS NZ% VBN}
    {MS%1 nfet_01v8 8 2 1 VSS NX% VBN}
    {MR%1 nfet_01v8 8 2 1 VSS NZ% VBN}
    {MR%2 nfet_01v8 8 2 1 VSS NZ% VBN}
    {MS%2 nfet_01v8 8 2 1 VSS NX% VBN}
    {MQ% nfet_01v8 2 2 1 VSS NZ% VCTL}
    {DUMMY nfet_01v8 8 2 1 VSS}
}

# trunk places (u) and the tracks that they join
set trunks {
    X%  2.0 {row_a X% row_b X% cascode X%}
    Z%  3.5 {row_a Z% row_b Z% cascode Z%}
    SX% 5.0 {row_a SX% row_b SX%}
    SZ% 6.5 {row_a SZ% row_b SZ%}
    NX% 8.0 {cascode NX% sink NX%}
    NZ% 9.5 {cascode NZ% sink NZ%}
}
set bottoms [dict create row_a $row_a_bottom row_b $row_b_bottom cascode $cascode_bottom sink $sink_bottom]
set track_sets [dict create row_a $pmos_tracks row_b $pmos_tracks cascode $cascode_tracks sink $sink_tracks]

# ---- both sides ----
foreach side {P N} {
    set sign [expr {$side eq "P" ? -1 : 1}]
    set pmos [row $side $row_a_bottom $row_a $pmos_tracks top]
    row $side $row_b_bottom $row_b $pmos_tracks bottom
    set cascodes [row $side $cascode_bottom $cascode_row $cascode_tracks top]
    set sinks [row $side $sink_bottom $sink_row $sink_tracks top]

    # PMOS gates: one metal1 plate over the channel joins row A's lower and row B's upper pads
    set channel_low [expr {$row_a_bottom - 1.8 + 0.205}]
    set channel_high [expr {$row_a_bottom - 0.205}]
    dict for {net extent} $pmos {
        lassign $extent low high
        paint_area metal1 [expr {$sign * $low}] $channel_low [expr {$sign * $high}] $channel_high
    }
    label_at GX$side metal1 [expr {$sign * [lindex [dict get $pmos GX$side] 0]}] [expr {$row_a_bottom - 0.9}]

    # NMOS gates: a plate from each row's lower pads down to its band
    foreach {extents bottom} [list $cascodes $cascode_bottom $sinks $sink_bottom] {
        dict for {net extent} $extents {
            if {$net eq "VCTL"} continue
            lassign $extent low high
            paint_area metal1 [expr {$sign * $low}] [expr {$bottom - 1.09}] [expr {$sign * $high}] [expr {$bottom - 0.16}]
        }
    }

    # VCTL: MQ%'s lower pad down to the metal2 bus under the sink row
    lassign [dict get $sinks VCTL] low high
    paint_area metal1 [expr {$sign * $low}] [expr {$sink_bottom - 2.1}] [expr {$sign * $high}] [expr {$sink_bottom - 0.16}]
    via via1 [expr {$sign * ($low + $high) / 2.0}] [expr {$sink_bottom - 1.8}] 0.26
    set vctl_end [expr {($low + $high) / 2.0 + 0.3}]

    foreach {net place joins} $trunks {
        set ys {}
        foreach {which track} $joins {
            lappend ys [expr {[dict get $bottoms $which] + [dict get $track_sets $which $track]}]
        }
        trunk [expr {$sign * $place}] $ys
    }
    label_at X$side metal3 [expr {$sign * 2.0}] [expr {$row_b_bottom + 3.0}]
    label_at Z$side metal3 [expr {$sign * 3.5}] [expr {$row_b_bottom + 3.0}]

    # X start-up clamp: X on the inner stripe from the X track, VDD on the outer one up to the well
    # ring, its gate by metal3 from the sink row's VBN plate; stripes half a pitch (L 2 + 0.29)
    # either side of the gate
    set inner [expr {$clamp_u - 1.145}]
    set outer [expr {$clamp_u + 1.145}]
    set x_track [expr {$cascode_bottom + [dict get $cascode_tracks X%]}]
    set gate_y [expr {$cascode_bottom - 0.6}]
    set vbn_y [expr {$sink_bottom - 0.6}]
    device MCL$side nfet_01v8 [expr {$sign * $clamp_u}] [expr {$cascode_bottom + 2.0}] 4 2 1
    # the X track, which ends at the dummy, carried on to the inner stripe
    paint_area metal2 [expr {$sign * 19.5}] [expr {$x_track - 0.2}] [expr {$sign * ($inner + 0.2)}] [expr {$x_track + 0.2}]
    via via1 [expr {$sign * $inner}] $x_track 0.26
    paint_area metal2 [expr {$sign * ($outer - 0.2)}] [expr {$x_track - 0.2}] [expr {$sign * ($outer + 0.2)}] [expr {[lindex $well_ring 1] + 0.2}]
    via via1 [expr {$sign * $outer}] $x_track 0.26
    via via1 [expr {$sign * $outer}] [lindex $well_ring 1] 0.26
    paint_area metal1 [expr {$sign * ($clamp_u - 0.98)}] [expr {$cascode_bottom - 1.09}] [expr {$sign * ($clamp_u + 0.98)}] [expr {$cascode_bottom - 0.16}]
    foreach {u y} [list $clamp_u $gate_y $clamp_vbn_u $vbn_y] {
        paint_area metal2 [expr {$sign * $u - 0.3}] [expr {$y - 0.3}] [expr {$sign * $u + 0.3}] [expr {$y + 0.3}]
        via via1 [expr {$sign * $u}] $y 0.26
    }
    paint_area metal3 [expr {$sign * ($clamp_vbn_u - 0.3)}] [expr {$vbn_y - 0.3}] [expr {$sign * ($clamp_vbn_u + 0.3)}] [expr {$gate_y + 0.3}]
    paint_area metal3 [expr {$sign * ($clamp_vbn_u - 0.3)}] [expr {$gate_y - 0.3}] [expr {$sign * ($clamp_u + 0.3)}] [expr {$gate_y + 0.3}]
    via via2 [expr {$sign * $clamp_vbn_u}] $vbn_y 0.3
    via via2 [expr {$sign * $clamp_u}] $gate_y 0.3
}

# ---- nets shared by both sides ----
# bias bands across the centre, between the centre dummies' idle pads
lassign [dict get $pmos VBPC] low high
paint_area metal1 [expr {-$low}] [expr {$row_a_bottom - 1.165}] $low [expr {$row_a_bottom - 0.635}]
label_at VBPC metal1 0 [expr {$row_a_bottom - 0.9}]
lassign [dict get $cascodes VBNC] low high
paint_area metal1 [expr {-$low}] [expr {$cascode_bottom - 1.09}] $low [expr {$cascode_bottom - 0.59}]
label_at VBNC metal1 0 [expr {$cascode_bottom - 0.84}]
lassign [dict get $sinks VBN] low high
paint_area metal1 [expr {-$low}] [expr {$sink_bottom - 1.09}] $low [expr {$sink_bottom - 0.59}]
label_at VBN metal1 0 [expr {$sink_bottom - 0.84}]
paint_area metal2 [expr {-$vctl_end}] [expr {$sink_bottom - 2.0}] $vctl_end [expr {$sink_bottom - 1.6}]
label_at VCTL metal2 0 [expr {$sink_bottom - 1.8}]

# supply tracks from ring to ring, with via1 on each ring side
lassign $well_ring well_x1 well_y1 well_x2 well_y2
foreach bottom [list $row_a_bottom $row_b_bottom] {
    set y [expr {$bottom + [dict get $pmos_tracks VDD]}]
    paint_area metal2 [expr {$well_x1 - 0.2}] [expr {$y - 0.25}] [expr {$well_x2 + 0.2}] [expr {$y + 0.25}]
    via via1 $well_x1 $y 0.26
    via via1 $well_x2 $y 0.26
}
lassign $substrate_ring substrate_x1 substrate_y1 substrate_x2 substrate_y2
foreach {bottom offset} [list $cascode_bottom [dict get $cascode_tracks VSS] $sink_bottom [dict get $sink_tracks VSS]] {
    set y [expr {$bottom + $offset}]
    paint_area metal2 [expr {$substrate_x1 - 0.2}] [expr {$y - 0.2}] [expr {$substrate_x2 + 0.2}] [expr {$y + 0.2}]
    via via1 $substrate_x1 $y 0.26
    via via1 $substrate_x2 $y 0.26
}

# guard rings: n-well ring to VDD round the PMOS, substrate ring to VSS round the NMOS
paint_area nwell [expr {$well_x1 - 0.4}] [expr {$well_y1 - 0.4}] [expr {$well_x2 + 0.4}] [expr {$well_y2 + 0.4}]
ring nsd nsc {*}$well_ring
ring psd psc {*}$substrate_ring
label_at VDD metal2 0 [expr {$row_a_bottom + [dict get $pmos_tracks VDD]}]
label_at VSS metal2 0 [expr {$sink_bottom + [dict get $sink_tracks VSS]}]

select clear
file mkdir build/layout
gds write build/layout/z_mirror.gds
quit -noprompt
