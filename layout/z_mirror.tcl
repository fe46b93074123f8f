# z_mirror layout: X stages and their two Z copies a side in one common-centroid row, the x20
# switches and remover share beside them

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

# kit device centred at x y: gencell puts the cell's corner at the box, so it is placed again by its
# origin. The switches take their gate contact at the bottom only (topc 0), so that their stripes
# take vias at any height.
proc device {name model x y width length fingers {topc 1}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $width l $length nf $fingers guard 0 topc $topc botc 1
    set cell [instance list celldef $name]
    select cell $name
    delete
    area $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

# finger pitch: the gate plus a contact's spacing, 0.48 at the least length
proc pitch {length} { expr {max($length + 0.29, 0.48)} }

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
# Returns, per gate net, the u extent of its gate pads; each device's first and last gate
# extents are kept in placed(NAME).
set dummies 0
proc row {side bottom entries tracks dummy_side} {
    global dummies placed
    set sign [expr {$side eq "P" ? -1 : 1}]
    set edge 0.5
    set extents [dict create]
    set reach [dict create]
    set local_tracks [dict create]
    dict for {net offset} $tracks { dict set local_tracks [side_name $net $side] $offset }
    foreach entry $entries {
        lassign $entry name model width length fingers inner outer gate
        set pitch [pitch $length]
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
            set u [expr {$centre + ($k - $fingers / 2.0) * $pitch}]
            # a via only where the stripe reaches the track, clear of the gate's upper pad
            if {[dict exists $local_tracks $net] && [dict get $local_tracks $net] <= $width - 0.21} {
                via via1 [expr {$sign * $u}] [expr {$bottom + [dict get $local_tracks $net]}] 0.26
                dict set reach $net $u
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
        set placed([side_name $name $side]) [list $low $high [expr {$bottom + $width}]]
        if {[dict exists $extents $gate]} {
            lassign [dict get $extents $gate] old_low old_high
            set low [expr {min($low, $old_low)}]
            set high [expr {max($high, $old_high)}]
        }
        dict set extents $gate [list $low $high]
    }
    # tracks of this side's own nets, from the centre to the row's end; a net in short_tracks
    # only to its outermost via, so that another net can take the same height beyond
    global short_tracks
    dict for {net offset} $tracks {
        if {[string match *%* $net]} {
            set y [expr {$bottom + $offset}]
            set end [expr {$edge - 1.0}]
            if {[lsearch $short_tracks $net] >= 0} { set end [expr {[dict get $reach [side_name $net $side]] + 0.2}] }
            paint_area metal2 [expr {$sign * 0.3}] [expr {$y - 0.2}] [expr {$sign * $end}] [expr {$y + 0.2}]
        }
    }
    return [list $extents [expr {$edge - 1.0}]]
}

# vertical metal3 trunk joining a net's tracks
proc trunk {x ys} {
    set ys [lsort -real $ys]
    paint_area metal3 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
    foreach y $ys { via via2 $x $y 0.3 }
}

# a metal2 stub from a via1 at (x1, y) to a via2 on the metal3 at x2
proc stub {x1 x2 y} {
    via via1 $x1 $y 0.26
    set sign [expr {$x2 > $x1 ? 1 : -1}]
    paint_area metal2 [expr {$x1 - $sign * 0.2}] [expr {$y - 0.2}] [expr {$x2 + $sign * 0.3}] [expr {$y + 0.2}]
    via via2 $x2 $y 0.3
}

# a switch's inner stripe (0), gate (1) or outer stripe (2), in u
proc at {ps name k} { lindex [dict get $ps $name] $k }

proc label_at {name layer x y} {
    area $x $y $x $y
    label $name c $layer
}

# ---- floorplan (um) ----
# NMOS: sink row, cascode row, in a substrate ring; PMOS: cascode row, then the X stages and their
# copies, in an n-well ring. Bands under each row hold its gate plates.
set sink_bottom 5.6
set ncas_bottom 16.2
set pcas_bottom 25.6
set main_bottom 32.6
set main_width 4.25
set substrate_ring {-44.6 0.0 44.6 22.4}
set well_ring {-45.0 23.4 45.0 38.6}
# lines under the sink row, upward: G20 and G20B across both sides; each side's Q2 and R2; VCTL
# (across the centre at the R2 level, to each side's column a level up); VBN to each side's column
set g20_y [expr {$sink_bottom - 3.8}]
set g20b_y [expr {$sink_bottom - 3.1}]

# track offsets from each row's bottom
set main_tracks {VDD 3.6 SZ2% 2.3 SZ% 1.4 SX% 0.5}
set pcas_tracks {VDD 4.5 SX% 3.6 SZ% 2.8 SZ2% 2.0 X% 1.2 Z% 0.4}
set ncas_tracks {VSS 0.4 NZ% 1.2 NX% 2.0 Z% 2.8 X% 3.6 NZ2% 4.4}
set sink_tracks {VSS 0.38 NZ% 1.28 NZ2% 2.2 NX% 3.0}
# NZ% ends at the control sink MQ%; beyond it NZ2% takes its height too, for the x20 share's
# narrow MR%6 and MQ%2 (the W 8 MR%4 and MR%5 join its two heights)
set short_tracks {NZ%}

# The X stage and both Z copies in one row, each as two halves of four fingers, symmetric about
# the row's middle (Z2 Z X X Z Z2): the three centroids coincide, so the 2:1 ratio matches.
set main_row {
    {DUMMY pfet_01v8_lvt 4.25 0.9 1 VDD}
    {MZ%2_1 pfet_01v8_lvt 4.25 0.9 4 VDD SZ2% G2%}
    {MZ%_1 pfet_01v8_lvt 4.25 0.9 4 VDD SZ% GX%}
    {MX%_1 pfet_01v8_lvt 4.25 0.9 4 VDD SX% GX%}
    {MX%_2 pfet_01v8_lvt 4.25 0.9 4 VDD SX% GX%}
    {MZ%_2 pfet_01v8_lvt 4.25 0.9 4 VDD SZ% GX%}
    {MZ%2_2 pfet_01v8_lvt 4.25 0.9 4 VDD SZ2% G2%}
    {DUMMY pfet_01v8_lvt 4.25 0.9 1 VDD}
}
# their cascodes in the same order
set pcas_row {
    {DUMMY pfet_01v8 5 0.5 1 VDD}
    {MZ%C2_1 pfet_01v8 5 0.5 4 SZ2% Z% VBPC}
    {MZ%C_1 pfet_01v8 5 0.5 4 SZ% Z% VBPC}
    {MX%C_1 pfet_01v8 5 0.5 4 SX% X% VBPC}
    {MX%C_2 pfet_01v8 5 0.5 4 SX% X% VBPC}
    {MZ%C_2 pfet_01v8 5 0.5 4 SZ% Z% VBPC}
    {MZ%C2_2 pfet_01v8 5 0.5 4 SZ2% Z% VBPC}
    {DUMMY pfet_01v8 5 0.5 1 VDD}
}
set ncas_row {
    {DUMMY nfet_01v8 5 1 1 VSS}
    {MR%C nfet_01v8 5 1 8 NZ% Z% VBNC}
    {MR%C2 nfet_01v8 5 1 8 NZ2% Z% VBNC}
    {MS%C nfet_01v8 4 0.5 4 NX% X% VBNC}
    {DUMMY nfet_01v8 4 0.5 1 VSS}
}
# Each X sink beside its Z remover, S R R S; the odd-sized MR%3 and MQ% at the ends; the x20 share
# (MR%4..6, gates R2%, and its control sink MQ%2, gate Q2%) beyond the control sink.
set sink_row {
    {DUMMY nfet_01v8 8 2 1 VSS}
    {MR%3 nfet_01v8 1.66 2 1 VSS NZ% VBN}
    {MS%1 nfet_01v8 8 2 1 VSS NX% VBN}
    {MR%1 nfet_01v8 8 2 1 VSS NZ% VBN}
    {MR%2 nfet_01v8 8 2 1 VSS NZ% VBN}
    {MS%2 nfet_01v8 8 2 1 VSS NX% VBN}
    {MQ% nfet_01v8 2 2 1 VSS NZ% VCTL}
    {MR%4 nfet_01v8 8 2 1 VSS NZ2% R2%}
    {MR%6 nfet_01v8 1.66 2 1 VSS NZ2% R2%}
    {MR%5 nfet_01v8 8 2 1 VSS NZ2% R2%}
    {MQ%2 nfet_01v8 2 2 1 VSS NZ2% Q2%}
    {DUMMY nfet_01v8 8 2 1 VSS}
}

# trunk places (u) and the tracks that they join
set trunks {
    X%   2.0 {pcas X% ncas X%}
    Z%   3.5 {pcas Z% ncas Z%}
    SX%  5.0 {main SX% pcas SX%}
    SZ%  6.5 {main SZ% pcas SZ%}
    SZ2% 8.0 {main SZ2% pcas SZ2%}
    NX%  9.5 {ncas NX% sink NX%}
    NZ% 11.0 {ncas NZ% sink NZ%}
    NZ2% 12.5 {ncas NZ2% sink NZ2%}
}
set bottoms [dict create main $main_bottom pcas $pcas_bottom ncas $ncas_bottom sink $sink_bottom]
set track_sets [dict create main $main_tracks pcas $pcas_tracks ncas $ncas_tracks sink $sink_tracks]

# the switches a side, beyond the rows' ends (u, centre): PMOS in the cascode row's band, NMOS in
# the NMOS cascode row's band beyond the X clamp; then each side's metal3 columns (u)
set pmos_switches {MOF% pfet_01v8 2 0.25 33.0  MTP% pfet_01v8 4 0.25 35.0  MRTP% pfet_01v8 2 0.15 37.0
                   MQTP% pfet_01v8 4 0.15 38.6}
set nmos_switches {MTN% nfet_01v8_lvt 4 0.15 37.4  MRTN% nfet_01v8 3 0.15 38.9  MQTN% nfet_01v8 4 0.15 40.4
                   MROF% nfet_01v8 3 0.15 41.9  MQOF% nfet_01v8 4 0.15 43.4}
set column {G20 46.2 G20B 47.4 GX 48.6 G2 49.8 VBN 51.0 R2 52.2 Q2 53.4 VCTL 54.6}

# ---- both sides ----
foreach side {P N} {
    set sign [expr {$side eq "P" ? -1 : 1}]
    lassign [row $side $main_bottom $main_row $main_tracks top] mains main_end
    lassign [row $side $pcas_bottom $pcas_row $pcas_tracks top] pcas pcas_end
    lassign [row $side $ncas_bottom $ncas_row $ncas_tracks top] ncas ncas_end
    lassign [row $side $sink_bottom $sink_row $sink_tracks top] sinks sink_end

    set y [expr {$sink_bottom + [dict get $sink_tracks NZ%]}]
    lassign $placed(MR${side}4) u1
    lassign $placed(MQ${side}2) u2 u3
    foreach name [list MR${side}4 MR${side}6 MR${side}5 MQ${side}2] {
        lassign $placed($name) low high
        via via1 [expr {$sign * ($high + 1.145 - 0.98)}] $y 0.26
    }
    paint_area metal2 [expr {$sign * ($u1 + 0.8)}] [expr {$y - 0.2}] [expr {$sign * ($u3 + 0.4)}] [expr {$y + 0.2}]

    # X-stage and Z gates (GX%): one metal1 plate over the main row's lower pads
    lassign [dict get $mains GX$side] gx_low gx_high
    paint_area metal1 [expr {$sign * $gx_low}] [expr {$main_bottom - 1.2}] [expr {$sign * $gx_high}] [expr {$main_bottom - 0.205}]
    label_at GX$side metal1 [expr {$sign * ($gx_low + 1.0)}] [expr {$main_bottom - 0.7}]
    # second copy's gates (G2%): a plate over each half's upper pads, a via1 a half onto a metal2 bus
    set g2_y [expr {$main_bottom + $main_width + 0.6}]
    foreach half {1 2} {
        lassign $placed(MZ${side}2_$half) low high
        paint_area metal1 [expr {$sign * $low}] [expr {$main_bottom + $main_width + 0.205}] [expr {$sign * $high}] [expr {$main_bottom + $main_width + 0.8}]
        via via1 [expr {$sign * ($low + $high) / 2.0}] $g2_y 0.26
    }
    lassign $placed(MZ${side}2_1) g2_low
    paint_area metal2 [expr {$sign * ($g2_low + 1.0)}] [expr {$g2_y - 0.2}] [expr {$sign * ([dict get $column G2] + 0.3)}] [expr {$g2_y + 0.2}]
    via via2 [expr {$sign * [dict get $column G2]}] $g2_y 0.3
    # GX% from the plate's outer end along the channel to its column
    stub [expr {$sign * ($gx_high - 0.3)}] [expr {$sign * [dict get $column GX]}] [expr {$main_bottom - 0.7}]

    # PMOS cascode gates (VBPC): a plate under the row
    lassign [dict get $pcas VBPC] low high
    paint_area metal1 [expr {$sign * $low}] [expr {$pcas_bottom - 1.5}] [expr {$sign * $high}] [expr {$pcas_bottom - 0.205}]

    # NMOS gates: a plate from each row's lower pads down to its band; VCTL, R2% and Q2% further
    # down to their metal2 lines under the sink row
    foreach {extents bottom} [list $ncas $ncas_bottom $sinks $sink_bottom] {
        dict for {net extent} $extents {
            lassign $extent low high
            set y1 [expr {$bottom - 1.09}]
            if {$net eq "VCTL" || $net eq "R2$side"} { set y1 [expr {$sink_bottom - 2.1}] }
            if {$net eq "Q2$side"} { set y1 [expr {$sink_bottom - 2.7}] }
            paint_area metal1 [expr {$sign * $low}] $y1 [expr {$sign * $high}] [expr {$bottom - 0.16}]
        }
    }
    set line_y [expr {$sink_bottom - 1.8}]
    lassign [dict get $sinks VCTL] low high
    via via1 [expr {$sign * ($low + $high) / 2.0}] $line_y 0.26
    set vctl_end [expr {($low + $high) / 2.0 + 0.3}]
    set vctl_y [expr {$sink_bottom - 1.2}]
    stub [expr {$sign * ($low + $high) / 2.0}] [expr {$sign * [dict get $column VCTL]}] $vctl_y
    lassign [dict get $sinks R2$side] low high
    stub [expr {$sign * ($low + 0.5)}] [expr {$sign * [dict get $column R2]}] $line_y
    set q2_y [expr {$sink_bottom - 2.4}]
    lassign [dict get $sinks Q2$side] low high
    stub [expr {$sign * ($low + $high) / 2.0}] [expr {$sign * [dict get $column Q2]}] $q2_y

    foreach {net place joins} $trunks {
        set ys {}
        foreach {which track} $joins {
            lappend ys [expr {[dict get $bottoms $which] + [dict get $track_sets $which $track]}]
        }
        trunk [expr {$sign * $place}] $ys
    }
    label_at X$side metal3 [expr {$sign * 2.0}] [expr {$pcas_bottom - 2.0}]
    label_at Z$side metal3 [expr {$sign * 3.5}] [expr {$pcas_bottom - 2.0}]
    # the inner nets that bench z_mirror probes, named as in the schematic
    foreach {net u y} [list SZ$side 6.5 [expr {$main_bottom - 0.7}] SZ${side}2 8.0 [expr {$main_bottom - 0.7}] \
                           NZ$side 11.0 [expr {$sink_bottom + 8.8}] NZ${side}2 12.5 [expr {$sink_bottom + 8.8}]] {
        label_at $net metal3 [expr {$sign * $u}] $y
    }
    label_at G2$side metal2 [expr {$sign * ($g2_low + 2.0)}] $g2_y

    # X start-up clamp beyond the NMOS cascode row: X on the inner stripe from the X track, VDD on
    # the outer one up to the well ring, its gate by metal3 from the sink row's VBN plate; stripes
    # half a pitch (L 2 + 0.29) either side of the gate
    set clamp_u [expr {$ncas_end + 2.38}]
    lassign [dict get $sinks VBN] vbn_low vbn_high
    set clamp_vbn_u [expr {$vbn_high - 0.37}]
    set inner [expr {$clamp_u - 1.145}]
    set outer [expr {$clamp_u + 1.145}]
    set x_track [expr {$ncas_bottom + [dict get $ncas_tracks X%]}]
    set gate_y [expr {$ncas_bottom - 0.6}]
    set vbn_y [expr {$sink_bottom - 0.6}]
    device MCL$side nfet_01v8 [expr {$sign * $clamp_u}] [expr {$ncas_bottom + 2.0}] 4 2 1
    # the X track, which ends at the dummy, carried on to the inner stripe
    paint_area metal2 [expr {$sign * ($ncas_end - 0.5)}] [expr {$x_track - 0.2}] [expr {$sign * ($inner + 0.2)}] [expr {$x_track + 0.2}]
    via via1 [expr {$sign * $inner}] $x_track 0.26
    paint_area metal2 [expr {$sign * ($outer - 0.2)}] [expr {$x_track - 0.2}] [expr {$sign * ($outer + 0.2)}] [expr {[lindex $well_ring 1] + 0.2}]
    via via1 [expr {$sign * $outer}] $x_track 0.26
    via via1 [expr {$sign * $outer}] [lindex $well_ring 1] 0.26
    paint_area metal1 [expr {$sign * ($clamp_u - 0.98)}] [expr {$ncas_bottom - 1.09}] [expr {$sign * ($clamp_u + 0.98)}] [expr {$ncas_bottom - 0.16}]
    foreach {u y} [list $clamp_u $gate_y $clamp_vbn_u $vbn_y] {
        paint_area metal2 [expr {$sign * $u - 0.3}] [expr {$y - 0.3}] [expr {$sign * $u + 0.3}] [expr {$y + 0.3}]
        via via1 [expr {$sign * $u}] $y 0.26
    }
    paint_area metal3 [expr {$sign * ($clamp_vbn_u - 0.3)}] [expr {$vbn_y - 0.3}] [expr {$sign * ($clamp_vbn_u + 0.3)}] [expr {$gate_y + 0.3}]
    paint_area metal3 [expr {$sign * ($clamp_vbn_u - 0.3)}] [expr {$gate_y - 0.3}] [expr {$sign * ($clamp_u + 0.3)}] [expr {$gate_y + 0.3}]
    via via2 [expr {$sign * $clamp_vbn_u}] $vbn_y 0.3
    via via2 [expr {$sign * $clamp_u}] $gate_y 0.3
    # VBN on to its column, from the same via along the band under the sink row
    paint_area metal2 [expr {$sign * $clamp_vbn_u}] [expr {$vbn_y - 0.2}] [expr {$sign * ([dict get $column VBN] + 0.3)}] [expr {$vbn_y + 0.2}]
    via via2 [expr {$sign * [dict get $column VBN]}] $vbn_y 0.3

    # ---- the x20 switches ----
    # stripes half a pitch either side of each gate; gates by a plate under their pads
    foreach {name model width length u} $pmos_switches {
        device [side_name $name $side] $model [expr {$sign * $u}] [expr {$pcas_bottom + $width / 2.0}] $width $length 1 0
    }
    foreach {name model width length u} $nmos_switches {
        device [side_name $name $side] $model [expr {$sign * $u}] [expr {$ncas_bottom + $width / 2.0}] $width $length 1 0
    }
    set ps [dict create]
    foreach {name model width length u} [concat $pmos_switches $nmos_switches] {
        set h [expr {[pitch $length] / 2.0}]
        dict set ps $name [list [expr {$u - $h}] $u [expr {$u + $h}]]
    }
    # Each switch row: gate plates under the pads (first and last switch, net, stub height), stripe
    # stubs (switch, stripe, net, height) and bridges between two stripes of one net (switch,
    # stripe, switch, stripe, height; the second has its stub). PMOS: MOF% (G20), MTP%, MRTP%
    # and MQTP% (G20B); G2% (MOF% outer, MTP% inner), VBN and R2% (MRTP%), GX% (MTP% outer),
    # VCTL and Q2% (MQTP%). NMOS: MTN%, MRTN% and MQTN% (G20), MROF% and MQOF% (G20B); GX% and G2%
    # (MTN%), VBN and R2% (MRTN%), VCTL and Q2% (MQTN%), R2% and VSS (MROF%), Q2% and VSS (MQOF%).
    foreach {bottom y1 y2 plates stubs bridges} [list \
        $pcas_bottom -1.5 -0.205 {MOF% MOF% G20 -1.25 MTP% MQTP% G20B -0.6} \
            {MTP% 0 G2 0.5 MRTP% 0 VBN 1.1 MRTP% 2 R2 1.7 MQTP% 0 VCTL 2.3 MTP% 2 GX 3.0 MQTP% 2 Q2 3.6} \
            {MOF% 2 MTP% 0 0.5} \
        $ncas_bottom -1.7 -0.16 {MTN% MQTN% G20 -1.4 MROF% MQOF% G20B -0.65} \
            {MTN% 0 GX 1.0 MRTN% 0 VBN 1.6 MROF% 0 R2 2.2 MQTN% 0 VCTL 2.8 MQOF% 0 Q2 3.4 MTN% 2 G2 4.0} \
            {MRTN% 2 MROF% 0 2.2 MQTN% 2 MQOF% 0 3.4}] {
        foreach {first last net dy} $plates {
            paint_area metal1 [expr {$sign * ([at $ps $first 1] - 0.145)}] [expr {$bottom + $y1}] \
                [expr {$sign * ([at $ps $last 1] + 0.145)}] [expr {$bottom + $y2}]
            stub [expr {$sign * [at $ps $first 1]}] [expr {$sign * [dict get $column $net]}] [expr {$bottom + $dy}]
        }
        foreach {name k net dy} $stubs {
            stub [expr {$sign * [at $ps $name $k]}] [expr {$sign * [dict get $column $net]}] [expr {$bottom + $dy}]
        }
        foreach {from k to k2 dy} $bridges {
            set y [expr {$bottom + $dy}]
            via via1 [expr {$sign * [at $ps $from $k]}] $y 0.26
            paint_area metal2 [expr {$sign * ([at $ps $from $k] - 0.2)}] [expr {$y - 0.2}] [expr {$sign * [at $ps $to $k2]}] [expr {$y + 0.2}]
        }
    }
    # MOF%'s source: inward, then up to the cascode row's VDD line; MROF%'s on the NMOS VSS line
    set y [expr {$pcas_bottom + 1.5}]
    set vdd_u [expr {$pcas_end + 1.4}]
    via via1 [expr {$sign * [at $ps MOF% 0]}] $y 0.26
    paint_area metal2 [expr {$sign * ([at $ps MOF% 0] + 0.2)}] [expr {$y - 0.2}] [expr {$sign * ($vdd_u - 0.2)}] [expr {$y + 0.2}]
    paint_area metal2 [expr {$sign * ($vdd_u - 0.2)}] [expr {$y - 0.2}] [expr {$sign * ($vdd_u + 0.2)}] [expr {$pcas_bottom + [dict get $pcas_tracks VDD]}]
    foreach name {MROF% MQOF%} {
        via via1 [expr {$sign * [at $ps $name 2]}] [expr {$ncas_bottom + [dict get $ncas_tracks VSS]}] 0.26
    }

    # the side's metal3 columns, from their lowest via to their highest
    set spans [dict create \
        G20 [list $g20_y [expr {$pcas_bottom - 1.25}]] \
        G20B [list $g20b_y [expr {$pcas_bottom - 0.6}]] \
        GX [list [expr {$ncas_bottom + 1.0}] [expr {$main_bottom - 0.7}]] \
        G2 [list [expr {$ncas_bottom + 4.0}] $g2_y] \
        VBN [list $vbn_y [expr {$pcas_bottom + 1.1}]] \
        R2 [list $line_y [expr {$pcas_bottom + 1.7}]] \
        Q2 [list $q2_y [expr {$pcas_bottom + 3.6}]] \
        VCTL [list $vctl_y [expr {$pcas_bottom + 2.3}]]]
    dict for {net u} $column {
        lassign [dict get $spans $net] y1 y2
        paint_area metal3 [expr {$sign * ($u - 0.3)}] [expr {$y1 - 0.3}] [expr {$sign * ($u + 0.3)}] [expr {$y2 + 0.3}]
    }
    foreach net {G20 G20B} y [list $g20_y $g20b_y] { via via2 [expr {$sign * [dict get $column $net]}] $y 0.3 }
}

# ---- nets shared by both sides ----
# bias bands across the centre, between the centre dummies' idle pads
lassign [dict get $pcas VBPC] low high
paint_area metal1 [expr {-$low}] [expr {$pcas_bottom - 1.165}] $low [expr {$pcas_bottom - 0.635}]
label_at VBPC metal1 0 [expr {$pcas_bottom - 0.9}]
lassign [dict get $ncas VBNC] low high
paint_area metal1 [expr {-$low}] [expr {$ncas_bottom - 1.09}] $low [expr {$ncas_bottom - 0.59}]
label_at VBNC metal1 0 [expr {$ncas_bottom - 0.84}]
lassign [dict get $sinks VBN] low high
paint_area metal1 [expr {-$low}] [expr {$sink_bottom - 1.09}] $low [expr {$sink_bottom - 0.59}]
label_at VBN metal1 0 [expr {$sink_bottom - 0.84}]
paint_area metal2 [expr {-$vctl_end}] [expr {$sink_bottom - 2.0}] $vctl_end [expr {$sink_bottom - 1.6}]
label_at VCTL metal2 0 [expr {$sink_bottom - 1.8}]
# G20 and G20B from one side's column to the other's
foreach net {G20 G20B} y [list $g20_y $g20b_y] {
    set u [dict get $column $net]
    paint_area metal2 [expr {-$u - 0.3}] [expr {$y - 0.2}] [expr {$u + 0.3}] [expr {$y + 0.2}]
    label_at $net metal2 0 $y
}

# supply tracks from ring to ring, with via1 on each ring side
lassign $well_ring well_x1 well_y1 well_x2 well_y2
foreach {bottom offset} [list $main_bottom [dict get $main_tracks VDD] $pcas_bottom [dict get $pcas_tracks VDD]] {
    set y [expr {$bottom + $offset}]
    paint_area metal2 [expr {$well_x1 - 0.2}] [expr {$y - 0.25}] [expr {$well_x2 + 0.2}] [expr {$y + 0.25}]
    via via1 $well_x1 $y 0.26
    via via1 $well_x2 $y 0.26
}
lassign $substrate_ring substrate_x1 substrate_y1 substrate_x2 substrate_y2
foreach {bottom offset} [list $ncas_bottom [dict get $ncas_tracks VSS] $sink_bottom [dict get $sink_tracks VSS]] {
    set y [expr {$bottom + $offset}]
    paint_area metal2 [expr {$substrate_x1 - 0.2}] [expr {$y - 0.2}] [expr {$substrate_x2 + 0.2}] [expr {$y + 0.2}]
    via via1 $substrate_x1 $y 0.26
    via via1 $substrate_x2 $y 0.26
}

# guard rings: n-well ring to VDD round the PMOS, substrate ring to VSS round the NMOS
paint_area nwell [expr {$well_x1 - 0.4}] [expr {$well_y1 - 0.4}] [expr {$well_x2 + 0.4}] [expr {$well_y2 + 0.4}]
ring nsd nsc {*}$well_ring
ring psd psc {*}$substrate_ring
label_at VDD metal2 0 [expr {$main_bottom + [dict get $main_tracks VDD]}]
label_at VSS metal2 0 [expr {$sink_bottom + [dict get $sink_tracks VSS]}]

select clear
file mkdir build/layout
gds write build/layout/z_mirror.gds
quit -noprompt
