# =============================================================================
# core.tcl  Layout of the MUDEX core in Magic with the kit generators
# =============================================================================

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------

# W, L and nf as in the schematic. Every finger is drawn W / nf wide, so that
# the extracted devices keep the schematic's narrow-width behaviour.
#            name          model             W       L      nf
set sizes {
             xref_n        nfet_01v8         2       4      1
             xmirror_p     nfet_01v8         2       4      1
             xmirror_cp    nfet_01v8         1       4      1
             xref_p        pfet_01v8         8       2      2
             xmirror_cn    pfet_01v8         4.4     2      1
             xdiode_cn     nfet_01v8         0.5     8      1
             xdiode_cp     pfet_01v8         1       3.5    1
             xtrickle_n    nfet_01v8         0.5     20     1
             xreplica_n    pfet_01v8_lvt     20      0.5    4
             xfilter_n1    pfet_01v8_lvt     0.5     20     1
             xfilter_n2    pfet_01v8_lvt     0.5     20     1
             xbypass_nn    nfet_01v8         0.42    0.5    1
             xbypass_np    pfet_01v8         0.42    0.5    1
             xcap_n        nfet_01v8         20      20     1
             xtrickle_p    pfet_01v8         0.5     20     1
             xreplica_p    nfet_01v8_lvt     10      0.5    2
             xfilter_p1    nfet_01v8_lvt     0.5     20     1
             xfilter_p2    nfet_01v8_lvt     0.5     20     1
             xbypass_pn    nfet_01v8         0.42    0.5    1
             xbypass_pp    pfet_01v8         0.42    0.5    1
             xcap_p1       pfet_01v8         20      20     1
             xcap_p2       pfet_01v8         20      20     1
             xtrickle_c    nfet_01v8         0.5     20     1
             xreplica_c    pfet_01v8_lvt     20      0.5    4
             xfilter_c1    pfet_01v8_lvt     0.5     20     1
             xfilter_c2    pfet_01v8_lvt     0.5     20     1
             xbypass_cn    nfet_01v8         0.42    0.5    1
             xbypass_cp    pfet_01v8         0.42    0.5    1
             xcap_c        nfet_01v8         20      20     1
             xsleep_n      nfet_01v8         0.42    1      1
             xsleep_p      pfet_01v8         0.42    1      1
             xinput        pfet_01v8         1000    0.5    100
             xsink         nfet_01v8         404     8      202
             xcasc_n       nfet_01v8         40      1      8
             xcasc_p       pfet_01v8         40      0.5    8
             xload         pfet_01v8         88      2      22
             xhold_n1      nfet_01v8         0.5     20     1
             xhold_n2      nfet_01v8         0.5     20     1
             xhold_p1      pfet_01v8         0.42    20     1
             xhold_p2      pfet_01v8         0.42    20     1
             xhold_dummy   nfet_01v8         0.5     13     1
             xclamp        pfet_01v8         1       1      1
             reset_unit    pfet_01v8_lvt     6       20     1
             XSi           nfet_01v8         2       0.15   1
             XMb1          nfet_01v8         2       8      1
             XMb2          nfet_01v8         2       8      1
             XMb3          pfet_01v8         4       1      1
             XMs1          nfet_01v8         0.42    0.15   1
             XMs2          pfet_01v8         0.42    0.15   1
             XMs3          nfet_01v8         0.42    0.15   1
             XMt           pfet_01v8         20      1      5
             XMi1          pfet_01v8_lvt     40      1      8
             XMi2          pfet_01v8_lvt     40      1      8
             XMl1          nfet_01v8         12      8      2
             XMl2          nfet_01v8         12      8      2
             XMo           nfet_01v8         12      1      3
             XMp           pfet_01v8         12      1      3
}

# Capacitors (W = L in um) and resistors (total L in um, straight pieces)
#            name          W/L     pieces
set passives {
             cap_unit      12.1    1
             XCc           22.2    1
             XRi0          873.6   10
             XRi1          91.1    1
             XRi2          183.2   2
             XRi3          367.3   4
             XRz           8       1
}

# Antenna diodes (W = L in um) and the sidewall ratio that Magic's antenna
# check gives their tracks with the diode left unconnected. Magic passes any
# diode, but the kit's rule with one allows 2600 + 400 A (A in um2), so each
# is sized for 1.25 times its ratio, which the drawing checks.
#            name              W/L     ratio
set diodes {
             xantenna_hold     0.45    1122
             xantenna_hold_n   0.45    1140
             XDbias_en_n       4       6231
             XDbias_en         6       12372
             XDcode0_n         1.5     2646
             XDcode1_n         1.5     2689
             XDcode2_n         1.5     2732
}

# -----------------------------------------------------------------------------
# Drawing rules and pitches (um)
# -----------------------------------------------------------------------------

set gap         1.4      ;# between footprints, above the 1.27 um well spacing
set track_pitch 1.0
set track_width 0.4
set riser_width 0.26
set gate_pitch  0.8
set spine_pitch 1.2
set spine_width 0.5
set margin      0.8

# Spine order from left to right, which is also the order of the tracks in
# every channel. The charge input sits between vss and vdd, far from the
# first output and the control lines.
set spine_order {
    vss in in_amp vdd test vgf ib_csa ib_int vref sum sum_amp out2 out1
    bias_en bias_en_n hold hold_n code0_n code1_n code2_n code0 code1 code2
}
set ports {
    in in_amp test sum sum_amp out2 vref vgf ib_csa ib_int hold hold_n
    bias_en bias_en_n code0 code1 code2 code0_n code1_n code2_n vdd vss
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc iu {value} { return [expr {int(round($value * 200.0))}] }
proc snapped {value} { return [expr {round($value * 200.0) / 200.0}] }

# box of the device just placed, in um, and its centre on the grid
proc placed {} {
    lassign [box values] x1 y1 x2 y2
    set x1 [expr {$x1 / 200.0}]; set y1 [expr {$y1 / 200.0}]
    set x2 [expr {$x2 / 200.0}]; set y2 [expr {$y2 / 200.0}]
    return [list $x1 $y1 $x2 $y2 [snapped [expr {($x1 + $x2) / 2.0}]] [snapped [expr {($y1 + $y2) / 2.0}]]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc square {layer x y size} {
    set x [snapped $x]
    set y [snapped $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias are drawn with their metal enclosures. A via on a vertical strip
# (orient v) takes its wider enclosure above and below, on a horizontal one
# (orient h) left and right.
proc via1_at {x y {orient v}} {
    set x [snapped $x]
    set y [snapped $y]
    if {$orient eq "v"} { set dx 0.13; set dy 0.16 } else { set dx 0.16; set dy 0.13 }
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    square via1 $x $y 0.26
}

proc mcon_at {x y} {
    set x [snapped $x]
    set y [snapped $y]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square mcon $x $y 0.17
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square via2 $x $y 0.28
    square metal3 $x $y 0.4
}

proc via3_at {x y} {
    square metal3 $x $y 0.5
    square via3 $x $y 0.32
    square metal4 $x $y 0.5
}

proc via4_at {x y} {
    square metal4 $x $y 1.6
    square via4 $x $y 1.18
    square metal5 $x $y 1.6
}

proc lookup {name} {
    global sizes
    foreach {key model width length fingers} $sizes {
        if {$key eq $name} { return [list $model $width $length $fingers] }
    }
    error "no size for $name"
}

proc passive {name} {
    global passives
    foreach {key value pieces} $passives {
        if {$key eq $name} { return [list $value $pieces] }
    }
    error "no size for $name"
}

# An item is a dict with its footprint (x1 y1 x2 y2) and its terminals, each
# {x y net layer ?direction?}, from which a riser runs to the channel below
# the row, or above it where the direction is up.

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------

# One generator instance with its own guard ring. columns holds the net of
# each source or drain column from left to right, gates the net of each
# finger. Every column drops a metal 2 riser from its middle. Gate net k is
# gathered on a metal 2 line 0.8 k um above the top poly contacts and leaves
# on the left. The ring is tied on its right side.
proc fet {instance model width length fingers columns gates body x y {straps 0}} {
    global gate_pitch
    if {[llength $columns] != $fingers + 1 || [llength $gates] != $fingers} {
        error "$instance: $fingers fingers need [expr {$fingers + 1}] columns and $fingers gates"
    }
    set finger [snapped [expr {double($width) / $fingers}]]
    set gate_nets [lsort -unique $gates]
    set left [expr {0.6 + $gate_pitch * ([llength $gate_nets] - 1) + 0.4}]
    box values [iu [expr {$x + $left + 0.265}]] [iu [expr {$y + 0.265}]] \
        [iu [expr {$x + $left + 0.265}]] [iu [expr {$y + 0.265}]]
    magic::gencell sky130::sky130_fd_pr__$model $instance w $finger l $length nf $fingers
    lassign [placed] bx1 by1 bx2 by2 cx cy
    set pitch [expr {$length + 0.29}]
    set half [expr {$finger / 2.0}]

    # centre of the kit's upper poly contact pads
    if {[string match p* $model]} { set pad [expr {$cy + $half + 0.32}] } \
        else { set pad [expr {$cy + $half + 0.275}] }
    set terms {}

    # source and drain columns
    for {set i 0} {$i <= $fingers} {incr i} {
        set cxi [expr {$cx + ($i - $fingers / 2.0) * $pitch}]
        via1_at $cxi $cy
        lappend terms [list $cxi $cy [lindex $columns $i] metal2]
    }

    # gates
    set ring_left [expr {$bx1 + 0.18}]
    set top $by2
    set k 0
    if {$straps} {
        # Metal 1 straps on both rows of poly contacts, joined on the left,
        # leave metal 2 free for the risers of a device stacked above.
        set riser_x [expr {$ring_left - 0.4}]
        set last [expr {$cx + ($fingers - 0.5 - $fingers / 2.0) * $pitch}]
        foreach row [list $pad [expr {2 * $cy - $pad}]] {
            rect metal1 [expr {$riser_x - 0.13}] [expr {$row - 0.115}] [expr {$last + 0.13}] [expr {$row + 0.115}]
        }
        rect metal1 [expr {$riser_x - 0.13}] [expr {2 * $cy - $pad - 0.115}] [expr {$riser_x + 0.13}] [expr {$pad + 0.115}]
        lappend terms [list $riser_x $pad [lindex $gates 0] metal1]
        set gate_nets {}
        set k 1
    }
    foreach net $gate_nets {
        set line_y [expr {$pad + $gate_pitch * $k}]
        set riser_x [expr {$ring_left - 0.4 - $gate_pitch * $k}]
        set last $riser_x
        for {set i 0} {$i < $fingers} {incr i} {
            if {[lindex $gates $i] ne $net} continue
            set gx [expr {$cx + ($i + 0.5 - $fingers / 2.0) * $pitch}]
            if {$k > 0} {
                rect metal1 [expr {$gx - 0.13}] [expr {$pad - 0.1}] [expr {$gx + 0.13}] [expr {$line_y + 0.13}]
            }
            via1_at $gx $line_y h
            if {$length < 0.3} {
                # the kit's lower contact pad of a short gate is below the
                # minimum metal 1 area, so it is lengthened away from the diffusion
                set low [expr {2 * $cy - $pad - 0.185}]
                rect metal1 [expr {$gx - 0.145}] $low [expr {$gx + 0.145}] [expr {$low + 0.3}]
            }
            set last $gx
        }
        rect metal2 [expr {$riser_x - 0.13}] [expr {$line_y - 0.15}] [expr {$last + 0.13}] [expr {$line_y + 0.15}]
        lappend terms [list $riser_x $line_y $net metal2]
        set top [expr {max($top, $line_y + 0.3)}]
        incr k
    }

    # body tie on the ring's right side
    set body_x [expr {$bx2 - 0.18 - 0.085}]
    mcon_at $body_x $cy
    via1_at $body_x $cy
    lappend terms [list $body_x $cy $body metal2]

    set x1 [expr {$ring_left - 0.4 - $gate_pitch * ($k - 1) - 0.3}]
    return [dict create x1 [expr {min($x1, $bx1)}] y1 $by1 x2 $bx2 y2 $top terms $terms]
}

# A transistor of the size table with alternating source and drain columns
proc mos {name instance d g s b x y} {
    foreach {model width length fingers} [lookup $name] {}
    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [expr {$i % 2 ? $d : $s}]
    }
    set gates [lrepeat $fingers $g]
    return [fet $instance $model $width $length $fingers $columns $gates $b $x $y]
}

# Sizes of the devices of a group, which must share model, length and finger
# width. Returns {model length finger}.
proc shared_size {instance names sequence} {
    set shared {}
    foreach name $names {
        foreach {model width length fingers} [lookup $name] {}
        set count [llength [lsearch -all -exact $sequence $name]]
        if {$count != $fingers} { error "$instance: $name has $fingers fingers, the sequence $count" }
        set size [list $model $length [snapped [expr {double($width) / $fingers}]]]
        if {$shared eq ""} { set shared $size }
        if {$size ne $shared} { error "$instance: $name differs from the group in model, length or finger width" }
    }
    return $shared
}

# Devices sharing one diffusion, with the owner of each finger in sequence.
# Sources and drains alternate, and a drain column between two fingers must
# serve one owner, which decides whether the first column is a drain.
proc group {instance names drains gate_of source body sequence x y} {
    foreach {model length finger} [shared_size $instance $names $sequence] {}
    set fingers [llength $sequence]
    foreach first {0 1} {
        set columns {}
        set fits 1
        for {set i 0} {$i <= $fingers} {incr i} {
            if {$i % 2 == $first} { lappend columns $source; continue }
            set owners [lsort -unique [lrange $sequence [expr {max($i - 1, 0)}] [expr {min($i, $fingers - 1)}]]]
            if {[llength $owners] > 1} { set fits 0; break }
            lappend columns [dict get $drains $owners]
        }
        if {$fits} break
    }
    if {!$fits} { error "$instance: the sequence puts two devices on one drain column" }
    set gates {}
    foreach owner $sequence { lappend gates [dict get $gate_of $owner] }
    return [fet $instance $model [expr {$finger * $fingers}] $length $fingers $columns $gates $body $x $y]
}

# Devices of unequal finger counts interleaved as one-finger transistors, each
# in its own ring, with the owner of each finger in sequence
proc interleave {instance names drains gate_of source body sequence x y} {
    global gap
    foreach {model length finger} [shared_size $instance $names $sequence] {}
    set items {}
    set index 0
    foreach owner $sequence {
        set item [fet ${instance}_$index $model $finger $length 1 \
            [list $source [dict get $drains $owner]] [list [dict get $gate_of $owner]] $body $x $y]
        lappend items $item
        set x [expr {[dict get $item x2] + $gap}]
        incr index
    }
    return [joined $items]
}

# One of several pieces of a long device, each with its share of the fingers
proc piece {name part parts d g s b x y} {
    foreach {model width length fingers} [lookup $name] {}
    set share [expr {$fingers / $parts + ($part < $fingers % $parts ? 1 : 0)}]
    set columns {}
    for {set i 0} {$i <= $share} {incr i} {
        lappend columns [expr {$i % 2 ? $d : $s}]
    }
    set finger [expr {double($width) / $fingers}]
    return [fet ${name}_$part $model [expr {$finger * $share}] $length $share $columns [lrepeat $share $g] $b $x $y 1]
}

# A long device as pieces stacked with their columns aligned, the widest at
# the bottom. A riser from an upper piece passes over the vias of the same
# column below, which carry the same net, and the gate straps are joined on
# the left.
proc stack {name parts d g s b x y} {
    set items {}
    for {set part 0} {$part < $parts} {incr part} {
        set item [piece $name $part $parts $d $g $s $b $x $y]
        lappend items $item
        set y [expr {[dict get $item y2] + 0.3}]
    }
    set gate_x [lindex [lsearch -inline -index 3 [dict get [lindex $items 0] terms] metal1] 0]
    set gate_low [lindex [lsearch -inline -index 3 [dict get [lindex $items 0] terms] metal1] 1]
    set gate_high [lindex [lsearch -inline -index 3 [dict get [lindex $items end] terms] metal1] 1]
    rect metal1 [expr {$gate_x - 0.13}] $gate_low [expr {$gate_x + 0.13}] $gate_high
    via1_at $gate_x $gate_high h
    set terms {}
    foreach item $items {
        foreach term [dict get $item terms] {
            if {[lindex $term 3] ne "metal1"} { lappend terms $term }
        }
    }
    lappend terms [list $gate_x $gate_high $g metal2]
    set joined [joined $items]
    dict set joined terms $terms
    return $joined
}

# Footprint and terminals of several items side by side
proc joined {items} {
    set terms {}
    foreach item $items { set terms [concat $terms [dict get $item terms]] }
    set first [lindex $items 0]
    set x2 [tcl::mathfunc::max {*}[lmap item $items { dict get $item x2 }]]
    set y2 [tcl::mathfunc::max {*}[lmap item $items { dict get $item y2 }]]
    return [dict create x1 [dict get $first x1] y1 [dict get $first y1] x2 $x2 y2 $y2 terms $terms]
}

# -----------------------------------------------------------------------------
# Passives
# -----------------------------------------------------------------------------

# Resistor of equal straight pieces in series, joined at alternate ends
proc resistor {name instance a b body x y} {
    foreach {total pieces} [passive $name] {}
    set piece [snapped [expr {double($total) / $pieces}]]
    if {$pieces == 1} { set x [expr {$x + 0.8}] }
    box values [iu [expr {$x + 0.265}]] [iu [expr {$y + 0.265}]] [iu [expr {$x + 0.265}]] [iu [expr {$y + 0.265}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $instance l $piece nx $pieces
    lassign [placed] bx1 by1 bx2 by2 cx cy
    set end [snapped [expr {$piece / 2.0 + 1.0}]]
    set terms {}
    for {set i 0} {$i < $pieces - 1} {incr i} {
        set xa [expr {$cx + ($i - ($pieces - 1) / 2.0) * 0.83}]
        set side [expr {$i % 2 ? 1 : -1}]
        rect metal1 [expr {$xa - 0.125}] [expr {$cy + $side * $end - 0.8}] \
            [expr {$xa + 0.83 + 0.125}] [expr {$cy + $side * $end + 0.8}]
    }
    set first [expr {$cx - ($pieces - 1) / 2.0 * 0.83}]
    set last [expr {$cx + ($pieces - 1) / 2.0 * 0.83}]
    set last_side [expr {($pieces - 1) % 2 ? -1 : 1}]
    via1_at $first [expr {$cy + $end}]
    via1_at $last [expr {$cy - $last_side * $end}]
    set x1 $bx1
    if {$pieces == 1} {
        # A single piece has both ends on one line, so the top end leaves to
        # the left before it turns down.
        set x1 [expr {$bx1 - 0.4}]
        rect metal2 $x1 [expr {$cy + $end - 0.15}] $first [expr {$cy + $end + 0.15}]
        lappend terms [list [expr {$x1 + 0.13}] [expr {$cy + $end}] $a metal2]
        set x1 [expr {$x1 - 0.2}]
    } else {
        lappend terms [list $first [expr {$cy + $end}] $a metal2]
    }
    lappend terms [list $last [expr {$cy - $last_side * $end}] $b metal2]
    set body_x [expr {$bx2 - 0.18 - 0.085}]
    mcon_at $body_x $cy
    via1_at $body_x $cy
    lappend terms [list $body_x $cy $body metal2]
    return [dict create x1 $x1 y1 $by1 x2 $bx2 y2 $by2 terms $terms]
}

# MIM capacitor cell with its lower left corner at x y. Returns its centre.
proc mim {instance size x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $size l $size
    foreach {bx1 by1 bx2 by2} [box values] {}
    return [list [expr {($bx1 + $bx2) / 400.0}] [expr {($by1 + $by2) / 400.0}]]
}

# No via2 may sit under the MIM layer, so the bottom plate is reached
# through a metal 3 tab below the cell. Returns the height of the via.
proc bottom_tab {x cy size} {
    set edge [expr {$cy - $size / 2.0 - 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$edge - 0.75}] [expr {$x + 0.2}] [expr {$edge + 0.1}]
    via2_at $x [expr {$edge - 0.45}]
    return [expr {$edge - 0.45}]
}

# Common-centroid array of unit MIMs in a ring of dummies. Each cell of the
# plan names its top and bottom nets and how its top plate leaves:
#   down  on a metal 5 lane over the cells below it, to the channel below
#   up    on a metal 5 lane over the cells above it, to the channel above
#   gap   on a metal 4 lane in the gap to its left, to the channel below
# A metal 5 lane couples several fF into every plate that it crosses, so
# the lanes are chosen never to cross Cf. A dummy has its plates shorted
# to vss.
proc mim_array {plan_name x y} {
    upvar #0 $plan_name plan
    foreach {size pieces} [passive cap_unit] {}
    set pitch_x [expr {$size + 3.4}]
    set pitch_y [expr {$size + 2.9}]
    set rows [llength $plan]
    set half [expr {$size / 2.0}]
    set terms {}
    set x2 $x
    set top_y $y
    for {set r 0} {$r < $rows} {incr r} {
        set row [lindex $plan [expr {$rows - 1 - $r}]]
        for {set c 0} {$c < [llength $row]} {incr c} {
            set cell [lindex $row $c]
            foreach {top bottom route} $cell {}
            set cell_x [expr {$x + $c * $pitch_x}]
            set cell_y [expr {$y + $r * $pitch_y}]
            foreach {cx cy} [mim "cap_${r}_${c}" $size $cell_x $cell_y] {}
            set lane [lsearch [column_nets $plan $c 1] $bottom]
            set bottom_x [expr {$cx - 4.5 + 3.0 * $lane}]
            set bottom_y [bottom_tab $bottom_x $cy $size]
            lappend terms [list $bottom_x $bottom_y $bottom metal2 down]
            # the top plate's centre sits 0.73 um left of the cell's centre
            set plate [expr {$cx - 0.73}]
            switch $route {
                dummy {
                    rect metal4 [expr {$cx + 4.9}] [expr {$cy - 1.0}] [expr {$cx + 6.7}] [expr {$cy + 1.0}]
                }
                gap {
                    set edge [expr {$plate - $half + 0.3}]
                    set lane_x [expr {$cx - $pitch_x / 2.0 + 0.09}]
                    rect metal4 [expr {$lane_x - 0.2}] [expr {$cy - 0.5}] $edge [expr {$cy + 0.5}]
                    lappend terms [list $lane_x $cy $top metal4 down]
                }
                default {
                    set lane [lsearch [column_nets $plan $c 0] $top]
                    set top_x [expr {$plate - 4.8 + 3.2 * $lane}]
                    via4_at $top_x $cy
                    lappend terms [list $top_x $cy $top metal5 $route]
                }
            }
            set x2 [expr {max($x2, $cx + $half + 1.2)}]
            set top_y [expr {max($top_y, $cy + $half + 0.5)}]
        }
    }

    # Cells of one net in one column share a lane, so the riser is kept only
    # for the cell farthest from its channel, and it passes the others' vias.
    set seen {}
    foreach term [lsort -real -decreasing -index 1 $terms] {
        lassign $term tx ty net layer direction
        set key "$tx/$layer/$direction"
        if {$direction eq "down" && [dict exists $seen $key]} continue
        dict set seen $key $term
    }
    return [dict create x1 [expr {$x - 0.5}] y1 [expr {$y - 0.5}] x2 $x2 y2 $top_y terms [dict values $seen]]
}

# Nets of one column's top plates that take metal 5 lanes (side 0), or of
# its bottom plates (side 1), in a fixed order
proc column_nets {plan column side} {
    set nets {}
    foreach row $plan {
        set cell [lindex $row $column]
        if {$side == 0 && [lindex $cell 2] ni {down up}} continue
        lappend nets [lindex $cell $side]
    }
    return [lsort -unique $nets]
}

proc single_mim {name top bottom x y} {
    foreach {size pieces} [passive $name] {}
    foreach {cx cy} [mim $name $size $x $y] {}
    set half [expr {$size / 2.0}]
    set plate [expr {$cx - 0.73}]
    via4_at [expr {$plate - 2.0}] $cy
    set bottom_y [bottom_tab [expr {$cx - 2.0}] $cy $size]
    set terms [list [list [expr {$plate - 2.0}] $cy $top metal5] [list [expr {$cx - 2.0}] $bottom_y $bottom metal2]]
    return [dict create x1 [expr {$x - 0.5}] y1 [expr {$y - 0.5}] x2 [expr {$cx + $half + 1.2}] y2 [expr {$cy + $half + 0.5}] terms $terms]
}

# -----------------------------------------------------------------------------
# Antenna diodes
# -----------------------------------------------------------------------------

# The control lines reach their small gates on metal 3 tracks of up to
# 490 um and on metal 4 spines. A diode on the track ties both down from the
# metal 3 step on. A jump to metal 4 beside the gate would clear metal 3, but
# the gate would still meet the spine, which alone breaks the rule for the
# tap switches and XMs1, so every fix here is a diode. Each stands just left
# of the gate that it guards, and its ring is tied to the body net.
proc antenna_diode {instance net body x y} {
    global diodes
    set size ""
    foreach {key value ratio} $diodes {
        if {$key eq $instance} { set size $value; break }
    }
    if {$size eq ""} { error "no size for $instance" }
    if {2600 + 400 * $size * $size < 1.25 * $ratio} { error "$instance: $size um is too small for ratio $ratio" }
    box values [iu [expr {$x + 0.265}]] [iu [expr {$y + 0.265}]] [iu [expr {$x + 0.265}]] [iu [expr {$y + 0.265}]]
    magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 $instance w $size l $size
    lassign [placed] bx1 by1 bx2 by2 cx cy

    # cathode from the kit's metal 1, ring tied on its right side
    via1_at $cx $cy
    set body_x [expr {$bx2 - 0.18 - 0.085}]
    mcon_at $body_x $cy
    via1_at $body_x $cy
    set terms [list [list $cx $cy $net metal2] [list $body_x $cy $body metal2]]
    return [dict create x1 $bx1 y1 $by1 x2 $bx2 y2 $by2 terms $terms]
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

# Rows are listed from the bottom up. Each item is a builder and its arguments,
# and every row drops its terminals into a channel of metal 3 tracks below it.
# The hold switches and the integrator share the top row with the capacitors
# and resistors that they join, which keeps the charge input out of the
# lower channels.

proc input_device {x y} {
    foreach {model width length fingers} [lookup xinput] {}
    set finger [expr {double($width) / $fingers}]
    # two dummy fingers at each end, gate and both sides at vdd
    set total [expr {$fingers + 4}]
    set columns {}
    for {set i 0} {$i <= $total} {incr i} {
        if {$i <= 2 || $i >= $total - 2 || $i % 2 == 0} { lappend columns vdd } else { lappend columns fold }
    }
    set gates {}
    for {set i 0} {$i < $total} {incr i} {
        if {$i < 2 || $i >= $total - 2} { lappend gates vdd } else { lappend gates in_amp }
    }
    return [fet xinput $model [expr {$finger * $total}] $length $total $columns $gates vdd $x $y]
}

proc reset_array {x y} {
    global gap
    set units [list {xdummy_left out1 out1}]
    for {set i 1} {$i <= 10} {incr i} { lappend units [list xcopy$i sum vgf] }
    lappend units {xfeedback in vgf}
    for {set i 11} {$i <= 20} {incr i} { lappend units [list xcopy$i sum vgf] }
    lappend units {xdummy_right out1 out1}
    set items {}
    foreach unit $units {
        foreach {name drain gate} $unit {}
        set item [mos reset_unit $name $drain $gate out1 out1 $x $y]
        lappend items $item
        set x [expr {[dict get $item x2] + $gap}]
    }
    return [joined $items]
}

# Interior of the capacitor array, top row first. Cf sits at the centre with
# Ct below it, and the three Ci units have their centroid on Cf. The twenty
# pole-zero units fill the remaining places, and those above Cf leave upwards.
set cf   {in out1 gap}
set ct   {in test gap}
set ci   {out2 sum down}
set cn   {out1 sum down}
set cu   {out1 sum up}
set dm   {dummy vss dummy}
set capacitor_plan [list \
    [list $dm $dm $dm $dm $dm $dm $dm] \
    [list $dm $cn $cn $cu $cn $cn $dm] \
    [list $dm $cn $ci $cu $ci $cn $dm] \
    [list $dm $cn $cn $cf $cn $cn $dm] \
    [list $dm $cn $cn $ct $cn $cn $dm] \
    [list $dm $cn $cn $ci $cn $cn $dm] \
    [list $dm $dm $dm $dm $dm $dm $dm] ]

set rows {
    {
        {interleave xmirror {xref_n xmirror_p} {xref_n ib_csa xmirror_p bias_p} {xref_n ib_csa xmirror_p ib_csa} vss vss {xmirror_p xref_n}}
        {mos xmirror_cp xmirror_cp casc_p ib_csa vss vss}
        {mos xsleep_n xsleep_n ib_csa bias_en_n vss vss}
        {mos xmirror_cn xmirror_cn casc_bias bias_p vdd vdd}
        {mos xsleep_p xsleep_p bias_p bias_en vdd vdd}
        {mos xdiode_cp xdiode_cp casc_p casc_p vdd vdd}
        {mos xdiode_cn xdiode_cn casc_bias casc_bias vss vss}
        {mos xtrickle_n xtrickle_n filter_n ib_csa vss vss}
        {mos xtrickle_c xtrickle_c filter_c ib_csa vss vss}
        {mos xtrickle_p xtrickle_p filter_p bias_p vdd vdd}
        {mos xreplica_n xreplica_n filter_n filter_n ib_csa ib_csa}
        {mos xfilter_n1 xfilter_n1 sink_mid filter_n ib_csa ib_csa}
        {mos xfilter_n2 xfilter_n2 sink_gate filter_n sink_mid ib_csa}
        {mos xbypass_nn xbypass_nn sink_gate hold ib_csa vss}
        {mos xbypass_np xbypass_np sink_gate hold_n ib_csa vdd}
        {mos xcap_n xcap_n vss sink_gate vss vss}
        {mos xreplica_p xreplica_p filter_p filter_p bias_p vss}
        {mos xfilter_p1 xfilter_p1 load_mid filter_p bias_p vss}
        {mos xfilter_p2 xfilter_p2 load_gate filter_p load_mid vss}
        {mos xbypass_pn xbypass_pn load_gate hold bias_p vss}
        {mos xbypass_pp xbypass_pp load_gate hold_n bias_p vdd}
        {mos xcap_p1 xcap_p1 vdd load_gate vdd vdd}
        {mos xcap_p2 xcap_p2 vdd load_gate vdd vdd}
        {mos xreplica_c xreplica_c filter_c filter_c casc_bias casc_bias}
        {mos xfilter_c1 xfilter_c1 casc_mid filter_c casc_bias casc_bias}
        {mos xfilter_c2 xfilter_c2 casc_n filter_c casc_mid casc_bias}
        {antenna_diode xantenna_hold hold vss}
        {mos xbypass_cn xbypass_cn casc_n hold casc_bias vss}
        {antenna_diode xantenna_hold_n hold_n vss}
        {mos xbypass_cp xbypass_cp casc_n hold_n casc_bias vdd}
        {mos xcap_c xcap_c vss casc_n vss vss}
    }
    {
        {stack xsink 4 fold sink_gate vss vss}
    }
    {
        {input_device}
        {mos xcasc_n xcasc_n out1 casc_n fold vss}
        {mos xcasc_p xcasc_p out1 casc_p load vdd}
        {group xload {xload xref_p} {xload load xref_p bias_p} {xload load_gate xref_p bias_p} vdd vdd {xload xload xload xload xload xload xload xload xload xload xload xref_p xref_p xload xload xload xload xload xload xload xload xload xload xload}}
        {mos xclamp xclamp out1 bias_en vdd vdd}
    }
    {
        {reset_array}
    }
    {
        {mos xhold_n1 xhold_n1 in hold hold_mid vss}
        {mos xhold_n2 xhold_n2 hold_mid hold out1 vss}
        {mos xhold_p1 xhold_p1 in hold_n hold_mid vdd}
        {mos xhold_p2 xhold_p2 hold_mid hold_n out1 vdd}
        {mos xhold_dummy xhold_dummy in hold_n in vss}
        {mim_array capacitor_plan}
        {single_mim XCc stage1 comp}
        {resistor XRi0 XRi0 sum ri1 vss}
        {resistor XRi1 XRi1 ri1 ri2 vss}
        {resistor XRi2 XRi2 ri2 ri3 vss}
        {resistor XRi3 XRi3 ri3 out2 vss}
        {resistor XRz XRz comp out2 vss}
        {group XMb {XMb1 XMb2} {XMb1 ib_int XMb2 pbias} {XMb1 ib_int XMb2 ib_int} vss vss {XMb1 XMb2}}
        {interleave XMbias {XMb3 XMt XMp} {XMb3 pbias XMt tail XMp out2} {XMb3 pbias XMt pbias XMp pbias} vdd vdd {XMp XMt XMt XMt XMb3 XMp XMt XMp XMt}}
        {group XMi {XMi1 XMi2} {XMi1 mirror XMi2 stage1} {XMi1 sum_amp XMi2 vref} tail tail {XMi1 XMi2 XMi2 XMi1 XMi1 XMi2 XMi2 XMi1 XMi1 XMi2 XMi2 XMi1 XMi1 XMi2 XMi2 XMi1}}
        {group XMl {XMl1 XMl2} {XMl1 mirror XMl2 stage1} {XMl1 mirror XMl2 mirror} vss vss {XMl1 XMl2 XMl2 XMl1}}
        {mos XMo XMo out2 stage1 vss vss}
        {antenna_diode XDbias_en_n bias_en_n vss}
        {mos XMs1 XMs1 ib_int bias_en_n vss vss}
        {antenna_diode XDbias_en bias_en vss}
        {mos XMs2 XMs2 pbias bias_en vdd vdd}
        {mos XMs3 XMs3 stage1 bias_en_n vss vss}
        {antenna_diode XDcode0_n code0_n vss}
        {mos XSi XSi0 ri1 code0_n ri2 vss}
        {antenna_diode XDcode1_n code1_n vss}
        {mos XSi XSi1 ri2 code1_n ri3 vss}
        {antenna_diode XDcode2_n code2_n vss}
        {mos XSi XSi2 ri3 code2_n out2 vss}
    }
}

# Nets that an item drops into its channel, read from its arguments
proc item_nets {item} {
    global capacitor_plan
    set kind [lindex $item 0]
    switch $kind {
        mos           { return [lrange $item 3 6] }
        group         -
        interleave    { return [concat [dict values [lindex $item 3]] [dict values [lindex $item 4]] [lrange $item 5 6]] }
        stack         { return [lrange $item 3 6] }
        resistor      { return [lrange $item 3 5] }
        single_mim    { return [lrange $item 2 3] }
        antenna_diode { return [lrange $item 2 3] }
        input_device  { return {vdd fold in_amp} }
        reset_array   { return {out1 sum in vgf} }
        mim_array     {
            set nets {}
            foreach row $capacitor_plan {
                foreach cell $row {
                    if {[lindex $cell 2] ne "up"} { lappend nets [lindex $cell 0] }
                    lappend nets [lindex $cell 1]
                }
            }
            return [lsearch -all -inline -not -exact $nets dummy]
        }
    }
    error "unknown item $kind"
}

proc net_rank {net} {
    global spine_order
    set index [lsearch $spine_order $net]
    if {$index < 0} { return [list 1 $net] }
    return [list 0 [format %03d $index]]
}

proc by_rank {a b} {
    return [string compare [join [net_rank $a]] [join [net_rank $b]]]
}

# Riser from a terminal {x y net layer ...} to its track, ending on a via
proc riser {term track} {
    global riser_width
    lassign $term tx ty net layer
    set half [expr {$riser_width / 2}]
    set low [expr {min($ty, $track)}]
    set high [expr {max($ty, $track)}]
    switch $layer {
        metal5 {
            rect metal5 [expr {$tx - 0.8}] [expr {$low - 0.8}] [expr {$tx + 0.8}] [expr {$high + 0.8}]
            via4_at $tx $track
            via3_at $tx $track
        }
        metal4 {
            rect metal4 [expr {$tx - 0.2}] [expr {$low - 0.25}] [expr {$tx + 0.2}] $high
            via3_at $tx $track
        }
        default {
            rect metal2 [expr {$tx - $half}] [expr {$low - 0.16}] [expr {$tx + $half}] $high
            via2_at $tx $track
        }
    }
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

drc off
snap internal
load core -silent
box values 0 0 0 0

# channels first in the plan, so that the spines are known before drawing
set channel_nets {}
foreach row $rows {
    set nets {}
    foreach item $row { lappend nets {*}[item_nets $item] }
    # supply tracks on both sides shield the charge input
    if {"in" in $nets} { lappend nets vss vdd }
    lappend channel_nets [lsort -unique -command by_rank [lsort -unique $nets]]
}

# nets that leave the top row upwards, into a channel above it
set top_nets {}
foreach row $capacitor_plan {
    foreach cell $row { if {[lindex $cell 2] eq "up"} { lappend top_nets [lindex $cell 0] } }
}
set top_nets [lsort -unique -command by_rank [lsort -unique $top_nets]]

set count {}
foreach nets [concat $channel_nets [list $top_nets]] { foreach net $nets { dict incr count $net } }
set spined {}
foreach net $spine_order { if {[dict exists $count $net] || $net in $ports} { lappend spined $net } }
foreach net [lsort [dict keys $count]] {
    if {[dict get $count $net] > 1 && $net ni $spined} { lappend spined $net }
}
set spine_x {}
set index 0
foreach net $spined {
    dict set spine_x $net [expr {-2.0 - $spine_pitch * ([llength $spined] - $index)}]
    incr index
}

set y 0.0
set rising {}
set spine_low {}
set spine_high {}
set right 0.0
foreach row $rows nets $channel_nets {
    # channel
    set track_y {}
    set k 0
    foreach net $nets {
        dict set track_y $net [expr {$y + $margin + $track_pitch * $k}]
        incr k
    }
    set channel_top [expr {$y + 2 * $margin + $track_pitch * ([llength $nets] - 1)}]

    # items
    set x 0.0
    set row_y [expr {$channel_top + $margin}]
    set top $row_y
    set reach {}
    foreach item $row {
        set placed [{*}$item $x $row_y]
        foreach term [dict get $placed terms] {
            if {[lindex $term 4] eq "up"} { lappend rising $term; continue }
            riser $term [dict get $track_y [lindex $term 2]]
            dict lappend reach [lindex $term 2] [lindex $term 0]
        }
        set x [expr {[dict get $placed x2] + $gap}]
        set top [expr {max($top, [dict get $placed y2])}]
    }
    set right [expr {max($right, $x)}]

    # tracks, joined to their spines
    foreach net $nets {
        set xs [expr {[dict exists $reach $net] ? [dict get $reach $net] : [dict get $reach in]}]
        set ty [dict get $track_y $net]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            lappend xs $sx
            via3_at $sx $ty
            if {![dict exists $spine_low $net]} { dict set spine_low $net $ty }
            dict set spine_high $net $ty
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        rect metal3 [expr {$x1 - 0.2}] [expr {$ty - $track_width / 2}] [expr {$x2 + 0.2}] [expr {$ty + $track_width / 2}]
    }
    set y [expr {$top + $margin}]
}

# channel above the top row
set track_y {}
set reach {}
set k 0
foreach net $top_nets {
    dict set track_y $net [expr {$y + $margin + $track_pitch * $k}]
    incr k
}
foreach term $rising {
    riser $term [dict get $track_y [lindex $term 2]]
    dict lappend reach [lindex $term 2] [lindex $term 0]
}
foreach net $top_nets {
    set xs [dict get $reach $net]
    set ty [dict get $track_y $net]
    set sx [dict get $spine_x $net]
    lappend xs $sx
    via3_at $sx $ty
    dict set spine_high $net $ty
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - $track_width / 2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + $track_width / 2}]
}
if {[llength $top_nets] > 0} {
    set y [expr {$y + 2 * $margin + $track_pitch * ([llength $top_nets] - 1) + $margin}]
}

# spines, with the ports labelled at their top ends
set label_y [expr {$y + 2.0}]
foreach net $spined {
    set sx [dict get $spine_x $net]
    set low [expr {[dict exists $spine_low $net] ? [dict get $spine_low $net] - 0.25 : $label_y - 3.0}]
    set high [expr {$net in $ports ? $label_y + 1.0 : [dict get $spine_high $net] + 0.25}]
    rect metal4 [expr {$sx - $spine_width / 2}] $low [expr {$sx + $spine_width / 2}] $high
}
set index 1
foreach net $ports {
    set sx [dict get $spine_x $net]
    box values [iu [expr {$sx - $spine_width / 2}]] [iu $label_y] [iu [expr {$sx + $spine_width / 2}]] [iu [expr {$label_y + 1.0}]]
    label $net c metal4
    port make $index
    incr index
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/core.gds
puts "core: [format %.1f [expr {$right - [dict get $spine_x [lindex $spined 0]] + 2}]] um by [format %.1f $label_y] um"
quit -noprompt
