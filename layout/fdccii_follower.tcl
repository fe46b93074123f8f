# fdccii_follower layout, drawn with the kit's device generators
drc off
snap internal
load fdccii_follower
set stubs {}; set tracks {}; set taps {}; set y 0

# ---- drawing helpers (um, 5 nm grid) ----
proc grid {v} {return [expr {round($v*200)}]i}
proc rect {layer x1 y1 x2 y2} {box [grid $x1] [grid $y1] [grid $x2] [grid $y2]; paint $layer}
proc square {layer x y w {h ""}} {
    if {$h eq ""} {set h $w}
    rect $layer [expr {$x-$w/2.}] [expr {$y-$h/2.}] [expr {$x+$w/2.}] [expr {$y+$h/2.}]
}
proc cut1 {x y {across 0}} {
    if {$across} {square m1 $x $y 0.32 0.26} else {square m1 $x $y 0.26 0.32}
    square m2 $x $y 0.32; square via1 $x $y 0.26
}
proc cut2 {x y} {square m2 $x $y 0.38 0.32; square m3 $x $y 0.34; square via2 $x $y 0.28}
proc stub {net x y} {lappend ::stubs [list $net $x $y]}
proc grow {x1 y1 x2 y2} {
    set ::gx1 [expr {min($::gx1,$x1)}]; set ::gy1 [expr {min($::gy1,$y1)}]
    set ::gx2 [expr {max($::gx2,$x2)}]; set ::gy2 [expr {max($::gy2,$y2)}]
}
proc place {cell name args} {
    box [grid $::x] [grid $::y] [grid $::x] [grid $::y]
    magic::gencell sky130::sky130_fd_pr__$cell $name {*}$args
    select cell $name
    set b [lmap v [box values] {expr {$v*0.005}}]
    select clear
    grow {*}$b
    set ::rowtop [expr {max($::rowtop,[lindex $b 3])}]
    return $b
}

# device NAME CELL W L NF D G S: W per finger; drain straps on the upper, source on the lower
# metal2, gates joined on the top contacts
proc device {name cell w l nf d g s} {
    lassign [place $cell $name w $w l $l nf $nf guard 0] x1 y1 x2 y2
    set cx [expr {($x1+$x2)/2.}]; set cy [expr {($y1+$y2)/2.}]
    set p [expr {$l+0.29}]
    set gp [expr {$w/2.+([string match pfet* $cell] ? 0.32 : 0.275)}]
    set yg [expr {$cy+$gp}]; set yb [expr {$cy-$gp}]
    set e [expr {max($w/2.-0.3,0.25)}]
    if {$nf == 1 && $l >= 0.6} {set e 0}
    set yd [expr {$cy+$e}]; set ys [expr {$cy-$e}]
    set xd {}; set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {lappend xs [expr {$cx+($k-$nf/2.)*$p}]} else {lappend xd [expr {$cx+($k-$nf/2.)*$p}]}
    }
    foreach xk $xd {cut1 $xk $yd}
    rect m2 [expr {[lindex $xd 0]-0.16}] [expr {$yd-0.16}] [expr {[lindex $xd end]+0.16}] [expr {$yd+0.16}]
    cut2 [lindex $xd 0] $yd; stub $d [lindex $xd 0] $yd
    set sx [expr {max([lindex $xs end],[lindex $xd 0]+0.8)}]
    foreach xk $xs {cut1 $xk $ys}
    rect m2 [expr {[lindex $xs 0]-0.16}] [expr {$ys-0.16}] [expr {$sx+0.2}] [expr {$ys+0.16}]
    cut2 $sx $ys; stub $s $sx $ys
    set gx [expr {$x1-0.6}]
    rect m1 [expr {$gx-0.16}] [expr {$yg-0.115}] [expr {$cx+($nf/2.-0.5)*$p+0.1}] [expr {$yg+0.115}]
    cut1 $gx $yg 1; cut2 $gx $yg; stub $g $gx $yg
    # the bottom contacts joined too: alone, a short finger's pad is under metal1's least area
    rect m1 [expr {$cx-($nf/2.-0.5)*$p-0.3}] [expr {$yb-0.115}] [expr {$cx+($nf/2.-0.5)*$p+0.3}] [expr {$yb+0.115}]
    grow [expr {$gx-0.2}] $y1 [expr {$sx+0.2}] $y2
    set ::x [expr {max($x2,$sx+0.2)+2.0}]
}

# resistor NAME CELL L N A B: N segments of length L in series, joined on metal1 at alternate ends
proc resistor {name cell l n a b} {
    set xs {}
    for {set k 0} {$k < $n} {incr k} {
        lassign [place $cell ${name}_$k l $l guard 0] x1 y1 x2 y2
        lappend xs [expr {($x1+$x2)/2.}]
        set ::x [expr {$x2+1.0}]
    }
    set yb [expr {$y1+1.08}]; set yt [expr {$y2-1.08}]
    for {set k 0} {$k < $n-1} {incr k} {
        set yl [expr {$k % 2 ? $yb : $yt}]
        rect m1 [expr {[lindex $xs $k]-0.125}] [expr {$yl-0.3}] [expr {[lindex $xs $k+1]+0.125}] [expr {$yl+0.3}]
    }
    set dx [expr {$n == 1 ? ($x2-$x1)/2.-0.25 : 0}]
    set xa [expr {[lindex $xs 0]-$dx}]; set xb [expr {[lindex $xs end]+$dx}]
    set yend [expr {$n % 2 ? $yt : $yb}]
    cut1 $xa $yb; cut2 $xa $yb; stub $a $xa $yb
    cut1 $xb $yend; cut2 $xb $yend; stub $b $xb $yend
    set ::x [expr {$x2+2.0}]
}

# capacitor NAME W L TOP BOTTOM: MIM on metal3; the top plate leaves on metal4 and drops to metal3
proc capacitor {name w l top bot} {
    lassign [place cap_mim_m3_1 $name w $w l $l] x1 y1 x2 y2
    # metal3 keeps 1.34 um from the MIM plate (capm.11)
    set xt [expr {$x1+3.0}]; set yt [expr {$y2+1.8}]
    rect m4 [expr {$xt-0.5}] [expr {$y2-2.0}] [expr {$xt+0.5}] [expr {$yt+0.25}]
    square m3 $xt $yt 0.4; square via3 $xt $yt 0.32
    stub $top $xt $yt
    stub $bot [expr {$x2-0.5}] [expr {$y2-0.3}]
    set ::rowtop [expr {max($::rowtop,$yt+0.2)}]
    set ::x [expr {$x2+3.0}]
}

# ---- rows, channels and groups ----
proc row {} {set ::x 0; set ::rowtop $::y}
# one metal2 track for each net that the row's stubs name; each stub rises to it on metal3
proc channel {} {
    lappend ::taps [expr {$::rowtop+0.7}]
    set y0 [expr {$::rowtop+1.2}]
    set nets {}
    foreach s $::stubs {if {[lindex $s 0] ni $nets} {lappend nets [lindex $s 0]}}
    set k 0
    foreach net $nets {
        set yt [expr {$y0+0.8*$k}]; incr k
        set xs [lmap s $::stubs {if {[lindex $s 0] ne $net} continue; lindex $s 1}]
        set xa [expr {[tcl::mathfunc::min {*}$xs]-0.2}]; set xb [expr {[tcl::mathfunc::max {*}$xs]+0.2}]
        rect m2 $xa [expr {$yt-0.16}] $xb [expr {$yt+0.16}]
        foreach s $::stubs {
            lassign $s n x ys
            if {$n ne $net} continue
            rect m3 [expr {$x-0.17}] [expr {$ys-0.17}] [expr {$x+0.17}] [expr {$yt+0.17}]
            cut2 $x $yt
        }
        lappend ::tracks [list $net $yt $xa $xb]
        grow $xa $yt $xb [expr {$yt+0.2}]
    }
    set ::stubs {}
    set ::y [expr {$y0+0.8*$k+0.4}]
}
proc group {} {
    set ::gx1 1e9; set ::gy1 1e9; set ::gx2 -1e9; set ::gy2 -1e9
    set ::y [expr {$::y+1.2}]; set ::gtracks [llength $::tracks]; set ::taps {}
}
proc bar {con diff a b c d {inset 0.3}} {
    set v [expr {$a == $c}]
    rect li [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
    rect $diff [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
    foreach l [list $con mcon] {
        rect $l [expr {$a-0.085+($v?0:$inset)}] [expr {$b-0.085+($v?$inset:0)}] [expr {$c+0.085-($v?0:$inset)}] [expr {$d+0.085-($v?$inset:0)}]
    }
    rect m1 [expr {$a-0.15}] [expr {$b-0.15}] [expr {$c+0.15}] [expr {$d+0.15}]
}
# tap ring around the group (psc: substrate at VSS; nsc: n-well at VDD) with a bar under each
# channel (no device 15 um from a tap, LU.2 and LU.3), its net's tracks joined to it
proc ring {con diff net} {
    set x1 [expr {$::gx1-1.5}]; set y1 [expr {$::gy1-1.2}]
    set x2 [expr {$::gx2+1.2}]; set y2 [expr {$::gy2+0.2}]
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        bar $con $diff $a $b $c $d
    }
    foreach yt $::taps {bar $con $diff $x1 $yt $x2 $yt 0.6}
    if {$con eq "nsc"} {rect nwell [expr {$x1-0.6}] [expr {$y1-0.6}] [expr {$x2+0.6}] [expr {$y2+0.6}]}
    foreach t [lrange $::tracks $::gtracks end] {
        lassign $t n yt xa
        if {$n ne $net} continue
        rect m2 [expr {$x1-0.16}] [expr {$yt-0.16}] $xa [expr {$yt+0.16}]
        cut1 $x1 $yt
    }
    set ::ringx [expr {max($::ringx,$x2)}]
    set ::y [expr {$y2+2.0}]
}
set ringx 0

# ---- tail units: 16 pieces of two W=2 L=8 fingers, common centroid in eight rows of two ----
# Each net's pieces sit at points symmetric about the array's centre; dummies end each row.
group
set k 0
foreach r {{TY TX} {TA1 TB1} {TX TY} {TA2 TB2} {TB2 TA2} {TY TX} {TB1 TA1} {TX TY}} {
    row
    device MTD[incr k] nfet_01v8 2 8 1 VSS VSS VSS
    foreach n $r {device MT$n[incr k] nfet_01v8 2 8 2 $n VBN VSS}
    device MTD[incr k] nfet_01v8 2 8 1 VSS VSS VSS
    channel
}
ring psc psd VSS

# ---- CMFF pairs: halves in ABCDDCBA, dummies at the ends; above them their degeneration
# resistors and the Miller networks, mirrored (CC1 RC1 RDA RDB RC2 CC2) ----
group
row
device MCDL nfet_01v8_lvt 5 1 1 VSS VSS VSS
foreach {n d g s} {MC1A PL XSP TA1 MC2A PC YP TA2 MC3A PL XSN TB1 MC4A PC YN TB2
                   MC4B PC YN TB2 MC3B PL XSN TB1 MC2B PC YP TA2 MC1B PL XSP TA1} {
    device $n nfet_01v8_lvt 5 1 2 $d $g $s
}
device MCDR nfet_01v8_lvt 5 1 1 VSS VSS VSS
channel
row
capacitor CC1 12 12 GXP RCP
resistor RC1 res_high_po_1p41 40 1 XN RCP
resistor RDA res_high_po_0p35 36 5 TA2 TA1
resistor RDB res_high_po_0p35 36 5 TB2 TB1
resistor RC2 res_high_po_1p41 40 1 XP RCN
capacitor CC2 12 12 GXN RCN
channel
ring psc psd VSS

# ---- Y and X pairs: halves in ABCDDCBA, dummies at the ends; cascodes above their pairs;
# the input TGs (n side, each as two halves) ----
group
row
device MPDL nfet_01v8_lvt 5 1 1 VSS VSS VSS
foreach {n d g s} {M1A DYP YP TY M2A DYN YN TY M3A DXN XSP TX M4A DXP XSN TX
                   M4B DXP XSN TX M3B DXN XSP TX M2B DYN YN TY M1B DYP YP TY} {
    device $n nfet_01v8_lvt 5 1 2 $d $g $s
}
device MPDR nfet_01v8_lvt 5 1 1 VSS VSS VSS
channel
row
device MB1 nfet_01v8_lvt 0.5 4 1 VCY VCY TY
foreach {n d g s} {MK1 GXP VCY DYP MK2 GXN VCY DYN MK3 GXN VCX DXN MK4 GXP VCX DXP} {
    device $n nfet_01v8_lvt 5 0.5 2 $d $g $s
}
device MB2 nfet_01v8_lvt 0.5 4 1 VCX VCX TX
channel
row
foreach {n d g s} {MTN1A YP VDD INP MTN2A YN CALB INN MTN3A YN CAL INP
                   MTN3B YN CAL INP MTN2B YN CALB INN MTN1B YP VDD INP} {
    device $n nfet_01v8_lvt 5 0.15 1 $d $g $s
}
channel
ring psc psd VSS

# ---- PMOS: biases, TG p sides and pull-ups; cascodes; loads, with ML1/ML2 about MD1 ----
group
row
device MPB1 pfet_01v8_lvt 4 8 1 DB1 PC VDD
device MPBC1 pfet_01v8_lvt 10 2 1 VCY PC DB1
device MPC pfet_01v8_lvt 4 1 1 PC PC VDD
foreach {n d g s} {MTP1 YP VSS INP MTP2 YN CAL INN MTP3 YN CALB INP} {
    device $n pfet_01v8_lvt 5 0.35 4 $d $g $s
}
device MPU1 pfet_01v8 1 0.15 1 GXP EN VDD
device MPU2 pfet_01v8 1 0.15 1 GXN EN VDD
device MPBC2 pfet_01v8_lvt 10 2 1 VCX PC DB2
device MPB2 pfet_01v8_lvt 4 8 1 DB2 PC VDD
channel
row
device MCCDL pfet_01v8_lvt 10 2 1 VDD VDD VDD
device MLC1 pfet_01v8_lvt 10 2 8 GXP PC DL1
device MDC1 pfet_01v8_lvt 10 2 8 PL PC DD1
device MLC2 pfet_01v8_lvt 10 2 8 GXN PC DL2
device MCCDR pfet_01v8_lvt 10 2 1 VDD VDD VDD
channel
row
device MLDL pfet_01v8_lvt 4 1 1 VDD VDD VDD
device ML1 pfet_01v8_lvt 4 1 9 DL1 PL VDD
device MD1 pfet_01v8_lvt 4 1 10 DD1 PL VDD
device ML2 pfet_01v8_lvt 4 1 9 DL2 PL VDD
device MLDR pfet_01v8_lvt 4 1 1 VDD VDD VDD
channel
ring nsc nsd VDD

# ---- trunks: a metal3 column for each net with tracks in two channels or more ----
set xt [expr {$ringx+1.5}]
set nets {}
foreach t $tracks {if {[lindex $t 0] ni $nets} {lappend nets [lindex $t 0]}}
foreach net $nets {
    set ts [lmap t $tracks {if {[lindex $t 0] ne $net} continue; set t}]
    if {[llength $ts] < 2} continue
    set ys [lmap t $ts {lindex $t 1}]
    foreach t $ts {
        lassign $t n yt xa xb
        rect m2 $xb [expr {$yt-0.16}] [expr {$xt+0.2}] [expr {$yt+0.16}]
        cut2 $xt $yt
    }
    rect m3 [expr {$xt-0.17}] [expr {[tcl::mathfunc::min {*}$ys]-0.17}] [expr {$xt+0.17}] [expr {[tcl::mathfunc::max {*}$ys]+0.17}]
    set xt [expr {$xt+1.0}]
}

# ---- labels: the ports and the probed Y nodes, on a track of each ----
foreach net {VDD VSS INP INN CAL CALB XP XN XSP XSN GXP GXN VBN VBNC VBPC EN YP YN} {
    set t [lsearch -inline -index 0 $tracks $net]
    if {$t eq ""} {
        # no device uses it (VBNC, VBPC): a labelled pad keeps the port
        rect m2 $xt 0 [expr {$xt+0.4}] 0.4
        box [grid [expr {$xt+0.2}]] [grid 0.2] [grid [expr {$xt+0.2}]] [grid 0.2]
        set xt [expr {$xt+1.0}]
    } else {
        box [grid [expr {[lindex $t 2]+0.1}]] [grid [lindex $t 1]] [grid [expr {[lindex $t 2]+0.1}]] [grid [lindex $t 1]]
    }
    label $net c metal2
}

select top cell
file mkdir build/layout
gds write build/layout/fdccii_follower.gds
quit -noprompt
