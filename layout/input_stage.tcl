# Hoist input stage core, drawn from the kit's device generators

# unit sizes (um): finger width is the schematic's w over nf, units a side
set pair        {w 16 l 0.5 nf 25 units 8}  ;# in two rows of four a side
set cascode     {w 16 l 0.5 nf 5 units 5}
set sink        {w 20 l 0.5 nf 25 units 4}
set sink_casc   {w 20 l 0.5 nf 25 units 2}
set inject      {w 16 l 1 nf 25 units 4}
set inject_casc {w 12 l 0.5 nf 10 units 5}
set load        {w 5.73 l 16.8 units 4}
set sink_res    {w 5.73 l 2.25 units 6}
set inject_res  {w 2.85 l 3.13 units 2}

# unit order in each row, dummies at both ends added below
set patterns {
    2  ABBA
    4  ABBAABBA
    5  ABBAABBAAB
    6  ABBAABBAABBA
    8  ABBAABBAABBAABBA
}

set out build/layout
file mkdir $out
cd $out
# start clean, because load would read the previous run's cell
foreach old [glob -nocomplain *.mag] {file delete $old}
load input_stage
snap internal
set row_gap 3.0

# Column of each net on metal4. The rows all begin at the left, so the supplies and
# the nets that join rows outside the deep n-well have their columns there, on short
# straps. Run out to the right, the sink_source straps added 9 ohm to the sinks'
# 50 ohm of degeneration. The nets of the rows in the deep n-well go right, clear of
# the gate joins at its left edge. A left slot holds one net below the deep n-well
# and one above it.
set left_slots {vdd vss {sink_p_source inject_p_source} {sink_n_source inject_n_source}
    {sink_p_mid inject_p_mid} {sink_n_mid inject_n_mid}}
set left_width 8.0
set left_pitch 10.0
set left_x -10.0
set column_nets {vss vdd inp inn drain_p drain_n x y sink_p_mid sink_n_mid \
    sink_p_source sink_n_source inject_p_mid inject_n_mid inject_p_source inject_n_source}
set column_width 5.0
set column_pitch 7.0

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um \
        [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc place {cell x y} {
    global last_use
    box values 0 0 0 0
    set last_use [getcell $cell child 0 0 parent ${x}um ${y}um]
    set b [box values]
    return [list [expr {[lindex $b 0] / 200.0}] [expr {[lindex $b 1] / 200.0}] \
        [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

# half width and height of a generated cell, which is centred on its origin
proc half_size {cell} {
    global last_use
    set b [place $cell 0 -1000]
    select cell $last_use
    delete
    return [list [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}] \
        [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]]
}

# via1 down to a metal1 stripe, inside a band
proc stripe_via {x y0 y1} {
    rect m1 [expr {$x - 0.16}] [expr {$y0 + 0.02}] [expr {$x + 0.16}] [expr {$y1 - 0.02}]
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
}

# band on metal2 and metal3 across a row; metal3 goes on to the net's column
proc band {net x0 x1 y0 y1 {m2 1}} {
    global straps right_edge
    if {$m2} {
        rect m2 $x0 $y0 $x1 $y1
        rect via2 [expr {$x0 + 0.3}] [expr {$y0 + 0.15}] [expr {$x1 - 0.3}] [expr {$y1 - 0.15}]
    }
    rect m3 $x0 $y0 $x1 $y1
    lappend straps [list band $net [list $x0 $x1] $y0 $y1]
    set right_edge [expr {max($right_edge, $x1)}]
}

# metal1 point tied up to a net's column through every via, running out on
# metal1 or, where it must cross a metal1 ring, on metal2
proc tie {net x y {layer m1}} {
    global straps
    lappend straps [list tie $net $x [expr {$y - 1.0}] [expr {$y + 1.0}] $layer]
}

proc left_slot {net} {
    global left_slots
    set index 0
    foreach slot $left_slots {
        if {$net in $slot} {return $index}
        incr index
    }
    return -1
}

proc column_left {net} {
    global column_nets column_x column_pitch left_x left_pitch
    set slot [left_slot $net]
    if {$slot >= 0} {return [expr {$left_x - $left_pitch * ($slot + 1)}]}
    set index [llength [lmap other [lrange $column_nets 0 [lsearch $column_nets $net]] {
        if {[left_slot $other] >= 0} continue; set other}]]
    return [expr {$column_x + $column_pitch * ($index - 1)}]
}

proc column_right {net} {
    global column_width left_width
    set width [expr {[left_slot $net] >= 0 ? $left_width : $column_width}]
    return [expr {[column_left $net] + $width}]
}

proc unit_order {units} {
    global patterns
    return D[dict get $patterns $units]D
}

# Row of MOS units with a dummy at each end. Bands run top to bottom in the
# order given; a side's dict names its drain, source, gate and body nets, and
# the gate side (top or bottom) where its gate trunk runs.
proc mos_row {device size bands sides dummy_nets y_bottom {gap 0.6} {well ""} {order ""}} {
    global pocket_boxes
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set params [list w $w l $l nf $nf viagl 100 viagr 100]
    if {$well eq "pocket"} {lappend params sub_type pwell}
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    set dummy [magic::gencell_makecell sky130::$device \
        {*}[lreplace $params 5 5 2]]

    set pitch [expr {$l + 0.29}]
    set gate_offset [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    if {$order eq ""} {set order [unit_order [dict get $size units]]}

    # units and dummies, left to right
    set x 0.0
    set y 0.0
    set placed {}
    foreach kind [split $order ""] {
        set name [expr {$kind eq "D" ? $dummy : $cell}]
        lassign [half_size $name] half_width half_height
        set cx [expr {$x + $half_width}]
        set y [expr {$y_bottom + $half_height}]
        set b [place $name $cx $y]
        lappend placed [list $kind $cx $b]
        if {$well eq "pocket"} {lappend pocket_boxes $b}
        set x [expr {$x + 2 * $half_width + $gap}]
    }
    set x_right [expr {$x - $gap}]
    set y_top [expr {$y + $half_height}]
    if {$well eq "nwell"} {rect nwell 0 [lindex $b 1] $x_right [lindex $b 3]}

    # bands over the fingers
    set count [llength $bands]
    set height [expr {($w - 0.4 - 0.4 * ($count - 1)) / $count}]
    set band_y {}
    for {set k 0} {$k < $count} {incr k} {
        set y1 [expr {$y + $w / 2.0 - 0.2 - $k * ($height + 0.4)}]
        set net [lindex $bands $k]
        dict set band_y $net [list [expr {$y1 - $height}] $y1]
        band $net 0 $x_right [expr {$y1 - $height}] $y1
    }

    # per unit: stripes to their bands, gates to their trunk, ring to its body
    set dummy_index 0
    foreach unit $placed {
        lassign $unit kind cx b
        if {$kind eq "D"} {
            set fingers 2
            set body [lindex $dummy_nets $dummy_index]
            incr dummy_index
        } else {
            set fingers $nf
            set body [dict get $sides $kind body]
        }
        set ring_x [expr {$fingers * $pitch / 2.0 + 0.67}]
        set ring_y [expr {$w / 2.0 + $gate_offset + 0.69}]
        lassign [dict get $band_y $body] by0 by1
        stripe_via [expr {$cx - $ring_x}] $by0 $by1
        stripe_via [expr {$cx + $ring_x}] $by0 $by1
        if {$kind eq "D"} {
            # gate, drain and source shorted to the ring
            rect li [expr {$cx - $ring_x}] [expr {$y - $ring_y}] \
                [expr {$cx + $ring_x}] [expr {$y + $ring_y}]
            continue
        }
        for {set i 0} {$i <= $fingers} {incr i} {
            set sx [expr {$cx + ($i - $fingers / 2.0) * $pitch}]
            set net [dict get $sides $kind [expr {$i % 2 ? "source" : "drain"}]]
            lassign [dict get $band_y $net] by0 by1
            stripe_via $sx $by0 $by1
        }
        set gx0 [expr {$cx - ($fingers / 2.0 - 0.5) * $pitch}]
        set gx1 [expr {$cx + ($fingers / 2.0 - 0.5) * $pitch}]
        foreach side {1 -1} {
            set yc [expr {$y + $side * ($w / 2.0 + $gate_offset)}]
            rect m1 [expr {$gx0 - 0.23}] [expr {$yc - 0.115 * $side}] \
                [expr {$gx1 + 0.23}] [expr {$yc + 0.33 * $side}]
        }
        set side [expr {[dict get $sides $kind gate_side] eq "top" ? 1 : -1}]
        set yc [expr {$y + $side * ($w / 2.0 + $gate_offset)}]
        rect via1 [expr {$gx0 - 0.1}] $yc [expr {$gx1 + 0.1}] [expr {$yc + 0.26 * $side}]
    }

    # gate trunks, labelled at the row's left end
    global gate_trunks
    foreach kind {A B} {
        set side [expr {[dict get $sides $kind gate_side] eq "top" ? 1 : -1}]
        set yc [expr {$y + $side * ($w / 2.0 + $gate_offset)}]
        set y0 [expr {$yc - 0.06 * $side}]
        set y1 [expr {$yc + 0.32 * $side}]
        rect m2 0 $y0 $x_right $y1
        lappend gate_trunks([dict get $sides $kind gate]) [list $y0 $y1]
        box values 0.2um [expr {min($y0, $y1)}]um 1.0um [expr {max($y0, $y1)}]um
        label [dict get $sides $kind gate] c m2
    }
    return [list $x_right $y_top]
}

# Row of resistor units in one generator cell, a dummy bar at each end. The
# common end is strapped where it lies; the other ends go on metal2 to one
# band a side, beyond the ring on that side (below or above).
proc res_row {device size common nets side y_bottom} {
    set w [dict get $size w]
    set l [dict get $size l]
    set order [unit_order [dict get $size units]]
    set count [string length $order]
    set cell [magic::gencell_makecell sky130::$device w $w l $l nx $count viagr 100 viagl 100]
    lassign [half_size $cell] half_width half_height

    # The strap on the common ends carries both sides' current, so it runs on
    # past the ring.
    set band_height 4.0
    set band_space 1.0
    set band_span [expr {2 * ($band_height + $band_space)}]
    set strap_extra 3.0
    set y [expr {$y_bottom + $half_height + ($side eq "below" ? $band_span : $strap_extra)}]
    set b [place $cell $half_width $y]
    set x_right [expr {2 * $half_width}]
    set ring_x [expr {$half_width - 0.325}]
    set ring_y [expr {$half_height - 0.325}]
    set pitch [expr {$w + 0.48}]

    # ends: the strapped side and the banded side
    set s [expr {$side eq "below" ? -1 : 1}]
    set pad_near [expr {$l / 2.0 - 0.025}]
    set pad_far [expr {$l / 2.0 + 2.02}]
    set common_y0 [expr {$y - $s * ($pad_far + $strap_extra)}]
    set common_y1 [expr {$y - $s * $pad_near}]
    set pad_y0 [expr {$y - $s * $pad_far}]
    set bands {}
    for {set k 0} {$k < 2} {incr k} {
        set edge [expr {$y + $s * ($ring_y + 0.5 + $band_space + $k * ($band_height + $band_space))}]
        lappend bands [list $edge [expr {$edge + $s * $band_height}]]
    }
    set lo [expr {min($common_y0, $common_y1)}]
    set hi [expr {max($common_y0, $common_y1)}]
    band $common 0 $x_right $lo $hi
    global common_bands
    dict lappend common_bands $common [expr {($lo + $hi) / 2.0}]
    set lo [expr {min($pad_y0, $common_y1)}]
    set hi [expr {max($pad_y0, $common_y1)}]

    set index 0
    foreach kind [split $order ""] {
        set cx [expr {$half_width + ($index - ($count - 1) / 2.0) * $pitch}]
        incr index
        set px0 [expr {$cx - $w / 2.0 + 0.02}]
        set px1 [expr {$cx + $w / 2.0 - 0.02}]
        if {$kind eq "D"} {
            foreach end {1 -1} {
                rect li $px0 [expr {$y + $end * ($l / 2.0 - 0.08)}] \
                    $px1 [expr {$y + $end * ($ring_y + 0.085)}]
            }
            continue
        }
        rect via1 [expr {$px0 + 0.1}] [expr {$lo + 0.15}] [expr {$px1 - 0.1}] [expr {$hi - 0.15}]

        # far end to its band on metal2, via2 only into its own band
        set k [expr {$kind eq "A" ? 1 : 0}]
        set net [lindex $nets [expr {$kind eq "A" ? 0 : 1}]]
        set e0 [expr {$y + $s * $pad_near}]
        set e1 [expr {$y + $s * $pad_far}]
        rect via1 [expr {$px0 + 0.1}] [expr {min($e0, $e1) + 0.15}] \
            [expr {$px1 - 0.1}] [expr {max($e0, $e1) - 0.15}]
        lassign [lindex $bands $k] b0 b1
        rect m2 $px0 [expr {min($e0, $b1)}] $px1 [expr {max($e0, $b1)}]
        rect via2 [expr {$px0 + 0.2}] [expr {min($b0, $b1) + 0.2}] \
            [expr {$px1 - 0.2}] [expr {max($b0, $b1) - 0.2}]
    }
    foreach k {0 1} net [list [lindex $nets 1] [lindex $nets 0]] {
        lassign [lindex $bands $k] b0 b1
        band $net 0 $x_right [expr {min($b0, $b1)}] [expr {max($b0, $b1)}] 0
    }

    # ring to vss, at mid height or on the common band when that is vss
    set tie_y [expr {$common eq "vss" ? ($lo + $hi) / 2.0 : $y}]
    tie vss [expr {$half_width - $ring_x + 0.115}] $tie_y
    set top [expr {$y + $half_height + ($side eq "above" ? $band_span : $strap_extra)}]
    return [list $x_right $top]
}

set pocket_boxes {}
set common_bands {}
set straps {}
set right_edge 0.0

# sink side, from the bottom
set y 0.0
lassign [res_row sky130_fd_pr__res_high_po_5p73 $sink_res vss \
    {sink_p_source sink_n_source} above $y] width y
set y [expr {$y + $row_gap}]
lassign [mos_row sky130_fd_pr__nfet_g5v0d10v5 $sink \
    {sink_p_mid sink_n_mid sink_p_source sink_n_source vss} \
    {A {drain sink_p_mid source sink_p_source gate sink_gate gate_side top body vss}
     B {drain sink_n_mid source sink_n_source gate sink_gate gate_side top body vss}} \
    {vss vss} $y] width y
set y [expr {$y + $row_gap}]
lassign [mos_row sky130_fd_pr__nfet_g5v0d10v5 $sink_casc \
    {inp inn sink_p_mid sink_n_mid vss} \
    {A {drain inp source sink_p_mid gate sink_casc_gate gate_side top body vss}
     B {drain inn source sink_n_mid gate sink_casc_gate gate_side top body vss}} \
    {vss vss} $y] width y

# pair and cascodes in isolated p-wells inside one deep n-well, which a vss
# p-tap ring surrounds
set dnwell_margin 5.0
set ptap_space 2.0
set y [expr {$y + $row_gap + $ptap_space + 0.6 + $dnwell_margin}]
set dnwell_y0 [expr {$y - $dnwell_margin}]
# two pair rows, the second mirrored, so each side is centred in both axes
set pair_top {}
foreach order {DABBAABBAD DBAABBAABD} {
    lassign [mos_row sky130_fd_pr__nfet_g5v0d10v5 $pair {drain_p drain_n inp inn} \
        {A {drain drain_p source inp gate g1 gate_side top body inp}
         B {drain drain_n source inn gate g2 gate_side bottom body inn}} \
        {inp inn} $y 4.5 pocket $order] width y
    lappend pair_top $y
    set y [expr {$y + 6.0}]
}
set y [expr {$y - 6.0}]

# gate trunks of the two pair rows joined at their left ends on metal3
foreach net {g1 g2} x0 {-3.0 -1.6} {
    set x1 [expr {$x0 + 1.0}]
    set ends {}
    foreach span [lsort -unique $gate_trunks($net)] {
        lassign $span y0 y1
        rect m2 $x0 [expr {min($y0, $y1)}] 0 [expr {max($y0, $y1)}]
        rect via2 [expr {$x0 + 0.1}] [expr {min($y0, $y1) + 0.04}] [expr {$x1 - 0.1}] [expr {max($y0, $y1) - 0.04}]
        lappend ends $y0 $y1
    }
    rect m3 $x0 [tcl::mathfunc::min {*}$ends] $x1 [tcl::mathfunc::max {*}$ends]
}
set y [expr {$y + 6.0}]
lassign [mos_row sky130_fd_pr__nfet_g5v0d10v5 $cascode {x y drain_p drain_n} \
    {A {drain x source drain_p gate pair_casc_gate_p gate_side top body drain_p}
     B {drain y source drain_n gate pair_casc_gate_n gate_side bottom body drain_n}} \
    {drain_p drain_n} $y 4.5 pocket] cascode_width y
set dnwell_y1 [expr {$y + $dnwell_margin}]
set dnwell_x0 [expr {-$dnwell_margin}]
set dnwell_x1 [expr {$width + $dnwell_margin}]

rect dnwell $dnwell_x0 $dnwell_y0 $dnwell_x1 $dnwell_y1
box values [expr {($dnwell_x0 + $dnwell_x1) / 2.0}]um [expr {($dnwell_y0 + $dnwell_y1) / 2.0}]um \
    [expr {($dnwell_x0 + $dnwell_x1) / 2.0}]um [expr {($dnwell_y0 + $dnwell_y1) / 2.0}]um
# Both rings are contacted on every side. Their top and bottom rows of
# vias stop short of the corners, where they would meet the side rows.
sky130::guard_ring [expr {$dnwell_x1 - $dnwell_x0 - 3.0}] [expr {$dnwell_y1 - $dnwell_y0 - 3.0}] \
    [dict merge $sky130::ruleset {plus_diff_type mvnsd plus_contact_type mvnsc \
        sub_type nwell guard_sub_surround 0.33 viagr 100 viagl 100 viagt 90 viagb 90}]
sky130::guard_ring [expr {$dnwell_x1 - $dnwell_x0 + 2 * (0.6 + $ptap_space)}] \
    [expr {$dnwell_y1 - $dnwell_y0 + 2 * (0.6 + $ptap_space)}] \
    [dict merge $sky130::ruleset {plus_diff_type mvpsd plus_contact_type mvpsc \
        viagr 100 viagl 100 viagt 90 viagb 90}]
property FIXED_BBOX {}
rect nwell [expr {$dnwell_x0 - 0.6}] [expr {$dnwell_y0 - 0.6}] \
    [expr {$dnwell_x1 + 0.6}] [expr {$dnwell_y1 + 0.6}]
rect dnwell $dnwell_x0 $dnwell_y0 $dnwell_x1 $dnwell_y1
foreach b $pocket_boxes {
    lassign $b x0 y0 x1 y1
    rect pwell [expr {$x0 - 1.0}] [expr {$y0 - 1.0}] [expr {$x1 + 1.0}] [expr {$y1 + 1.0}]
}
# The deep n-well's only tie to vdd is this strap, and a break in it leaves the well
# floating without any LVS error. The extraction must show no dw_ node.
tie vdd [expr {$dnwell_x0 + 1.5}] [expr {[lindex $pair_top 0] + 3.0}] m2
tie vss [expr {$dnwell_x0 - 0.6 - $ptap_space + 0.115}] [expr {[lindex $pair_top 1] + 3.0}]

# loads, injection and its resistors, upward
set y [expr {$dnwell_y1 + 0.6 + 4.5}]
lassign [res_row sky130_fd_pr__res_high_po_5p73 $load vdd {x y} below $y] width y
set y [expr {$y + 4.5 + 0.6}]
lassign [mos_row sky130_fd_pr__pfet_g5v0d10v5 $inject_casc \
    {drain_p drain_n inject_p_mid inject_n_mid vdd} \
    {A {drain drain_p source inject_p_mid gate inject_casc_gate gate_side top body vdd}
     B {drain drain_n source inject_n_mid gate inject_casc_gate gate_side top body vdd}} \
    {vdd vdd} $y 0.6 nwell] width y
set y [expr {$y + $row_gap}]
lassign [mos_row sky130_fd_pr__pfet_g5v0d10v5 $inject \
    {inject_p_mid inject_n_mid inject_p_source inject_n_source vdd} \
    {A {drain inject_p_mid source inject_p_source gate inject_gate gate_side top body vdd}
     B {drain inject_n_mid source inject_n_source gate inject_gate gate_side top body vdd}} \
    {vdd vdd} $y 0.6 nwell] width y
set y [expr {$y + 4.5}]
lassign [res_row sky130_fd_pr__res_high_po_2p85 $inject_res vdd \
    {inject_p_source inject_n_source} below $y] width y

# straps out to the columns, then the columns
set column_x [expr {$right_edge + 10.0}]
foreach strap $straps {
    lassign $strap kind net x y0 y1 layer
    set x0 [column_left $net]
    set x1 [column_right $net]
    set left [expr {$x0 < 0}]
    if {$kind eq "band"} {
        if {$left} {
            rect m3 $x0 $y0 [lindex $x 0] $y1
        } else {
            rect m3 [lindex $x 1] $y0 $x1 $y1
        }
    } else {
        set cx0 [expr {$x0 + 0.4}]
        set cx1 [expr {$x1 - 0.4}]
        set far [expr {$left ? $cx0 : $cx1}]
        if {$layer eq "m1"} {
            rect m1 $x $y0 [expr {$left ? $x0 : $x1}] $y1
            rect m2 $cx0 $y0 $cx1 $y1
            rect via1 [expr {$cx0 + 0.2}] [expr {$y0 + 0.2}] [expr {$cx1 - 0.2}] [expr {$y1 - 0.2}]
        } else {
            set pad [expr {$left ? -0.2 : 0.2}]
            rect m1 [expr {$x - 0.5 + $pad}] $y0 [expr {$x + 0.5 + $pad}] $y1
            rect via1 [expr {$x - 0.3 + $pad}] [expr {$y0 + 0.2}] [expr {$x + 0.3 + $pad}] [expr {$y1 - 0.2}]
            rect m2 [expr {$x - 0.5 + $pad}] $y0 [expr {$x + 0.5 + $pad}] $y1
            rect m2 $x $y0 $far $y1
        }
        rect via2 [expr {$cx0 + 0.2}] [expr {$y0 + 0.2}] [expr {$cx1 - 0.2}] [expr {$y1 - 0.2}]
        rect m3 $cx0 $y0 $cx1 $y1
    }
    lappend attach($net) [list $y0 $y1]
}
foreach net $column_nets {
    set x0 [column_left $net]
    set x1 [column_right $net]
    set low 1e9
    set high -1e9
    foreach span $attach($net) {
        lassign $span y0 y1
        set low [expr {min($low, $y0)}]
        set high [expr {max($high, $y1)}]
        rect via3 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    }
    rect m4 $x0 $low $x1 $high
}

# Ports on the columns. vdd is labelled halfway between the load band and the
# injection resistor band, so that the supply lands where its two 4 mA halves split.
foreach net {vdd vss inp inn x y} {
    set x0 [column_left $net]
    lassign [lindex $attach($net) 0] y0 y1
    if {$net eq "vdd"} {
        set middle [expr {[tcl::mathop::+ {*}[dict get $common_bands vdd]] / 2.0}]
        set y0 [expr {$middle - 1.0}]
        set y1 [expr {$middle + 1.0}]
    }
    box values ${x0}um ${y0}um [column_right $net]um ${y1}um
    label $net c m4
}

select top cell
writeall force
gds write input_stage.gds
quit -noprompt
