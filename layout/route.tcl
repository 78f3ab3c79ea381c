# GRID AND DEVICES
set grid_y 0                  ;# bottom of the next row
set straps {}                 ;# net y x0 x1
set cap_rows {}

set strap_pitch 0.6
set trunk_pitch 0.8
set track_pitch 0.8
set row_gap 1.5
set strip_gap 1.2

array set device_name {
    nfet sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8_lvt
    pfet18 sky130_fd_pr__pfet_01v8
    nfet5 sky130_fd_pr__nfet_g5v0d10v5
    pfet5 sky130_fd_pr__pfet_g5v0d10v5
}
# With only a top gate contact the generators centre the diffusion this far below the origin, and the
# contact this far above the diffusion's top edge.
array set diff_shift {nfet 0.155 pfet 0.18 pfet18 0.18 nfet5 0.155 pfet5 0.18}
array set gate_contact {nfet 0.275 pfet 0.32 pfet18 0.32 nfet5 0.275 pfet5 0.32}

# Tap layers by type (contact, diffusion). A ring's n-well reaches past its tap centre lines by x and y, and
# the next row starts the given gap above the ring. Thick-oxide n-taps need 0.33 um of well around them, and a
# thick-oxide n-well 2 um of space to any other n-well.
array set tap_layers {n {nsc nsd} p {psc psd} mvn {mvnsc mvnsd} mvp {mvpsc mvpsd}}
array set ring_well {n {0.3 0.5 2.5} mvn {0.45 0.6 2.9}}

proc snap5 {v} { expr {round($v * 200.0) / 200.0} }

proc at {x0 y0 x1 y1} {
    box values [snap5 $x0]um [snap5 $y0]um [snap5 $x1]um [snap5 $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc square {x y half} {
    set x [snap5 $x]
    set y [snap5 $y]
    at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { square $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.16; sky130::via3_draw }

# Repeat a pattern of nets to the given length.
proc chain {pattern count} {
    set out {}
    for {set k 0} {$k < $count} {incr k} { lappend out [lindex $pattern [expr {$k % [llength $pattern]}]] }
    return $out
}

# Generators draw at the origin of the edit cell, so each device gets its own cell, placed by its origin.
proc device_cell {generator params} {
    set name [string map {. p} [join [list $generator {*}[dict values $params]] _]]
    set name [string map {sky130_fd_pr__ ""} $name]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set parent [cellname list window]
        load $name
        box values 0 0 0 0
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
        load $parent
    }
    return $name
}

proc place {cell x y} {
    at $x $y $x $y
    getcell $cell child 0 0
}

proc pitch_of {l} { expr {max($l, 0.185) + 0.29} }

# Horizontal tap bar of a type in tap_layers, centred on y, with metal1 and vias up to a metal2 strap.
proc tap_bar {type x0 x1 y net} {
    global straps tap_layers
    lassign $tap_layers($type) contact diff
    rect $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.14}] [expr {$y - 0.145}] [expr {$x1 - 0.14}] [expr {$y + 0.145}]
    if {$net ne ""} {
        for {set x [expr {$x0 + 0.6}]} {$x < $x1 - 0.5} {set x [expr {$x + 4.0}]} { via1 $x $y }
        lappend straps [list $net $y [expr {$x0 + 0.3}] [expr {$x1 - 0.3}]]
    }
}

# Vertical tap bar, for the sides of a ring.
proc tap_column {type x y0 y1} {
    global tap_layers
    lassign $tap_layers($type) contact diff
    rect $diff [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.6}] [expr {$x + 0.085}] [expr {$y1 - 0.6}]
    rect li [expr {$x - 0.085}] [expr {$y0 + 0.04}] [expr {$x + 0.085}] [expr {$y1 - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.6}] [expr {$x + 0.085}] [expr {$y1 - 0.6}]
    rect m1 [expr {$x - 0.145}] [expr {$y0 + 0.14}] [expr {$x + 0.145}] [expr {$y1 - 0.14}]
}

proc ordered_union {lists} {
    set out {}
    foreach list $lists { foreach item $list { if {[lsearch -exact $out $item] < 0} { lappend out $item } } }
    return $out
}

# One row of strips. A strip is {type w l column_nets finger_gate_nets}: a generator device with one
# finger per gate net, whose source and drain columns are wired by net rather than by the generator.
# Columns drop on metal1 to metal2 straps below the row, gates rise to straps above it.
# body is the net of the row's tap bar, or "ring" when a ring is drawn around the row. An n-well row with body
# "tight NET" gets a well close around its diffusion and a tap column at its right end instead of a tap bar,
# which keeps the well capacitance of a boosted net low.
proc row {strips well body} {
    global grid_y straps strap_pitch row_gap strip_gap device_name diff_shift gate_contact

    set sd_nets [ordered_union [lmap s $strips {lindex $s 3}]]
    set gate_nets [ordered_union [lmap s $strips {lindex $s 4}]]
    set y_bottom $grid_y
    set tap_y [expr {$y_bottom + 0.5}]
    set sd_y0 [expr {$y_bottom + 1.2}]
    set base [expr {$sd_y0 + ([llength $sd_nets] - 1) * $strap_pitch + 0.75}]

    # STRIPS
    # Rows end at x = 0, beside the trunks, which keeps the straps of short rows short.
    set width 1.0
    foreach strip $strips {
        set width [expr {$width + [llength [lindex $strip 4]] * [pitch_of [lindex $strip 2]] + 1.0 + $strip_gap}]
    }
    set x_left [expr {-$width}]
    set x [expr {$x_left + 1.0}]
    set columns {}
    set fingers {}
    set gate_top 0
    set w_max 0
    foreach strip $strips {
        lassign $strip type w l cols gates
        set nf [llength $gates]
        set pitch [pitch_of $l]
        set first [expr {$x + 0.5}]
        set centre [expr {$first + $nf * $pitch / 2.0}]
        set cell [device_cell $device_name($type) [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]]
        place $cell $centre [expr {$base + $w / 2.0 + $diff_shift($type)}]
        set gate_y [expr {$base + $w + $gate_contact($type)}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend columns [list [expr {$first + $k * $pitch}] [lindex $cols $k]]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend fingers [list [expr {$first + ($k + 0.5) * $pitch}] $gate_y [lindex $gates $k]]
        }
        set gate_top [expr {max($gate_top, $gate_y + 0.115)}]
        set w_max [expr {max($w_max, $w)}]
        set x [expr {$first + $nf * $pitch + 0.5 + $strip_gap}]
    }
    set x_right $x

    # SOURCE AND DRAIN STRAPS
    foreach net $sd_nets {
        set y [expr {$sd_y0 + [lsearch -exact $sd_nets $net] * $strap_pitch}]
        set xs {}
        foreach column $columns {
            lassign $column cx cnet
            if {$cnet ne $net} continue
            rect m1 [expr {$cx - 0.115}] [expr {$y - 0.13}] [expr {$cx + 0.115}] [expr {$base + 0.1}]
            via1 $cx $y
            lappend xs $cx
        }
        lappend straps [list $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }

    # GATE STRAPS
    set g_y0 [expr {$gate_top + 0.6}]
    foreach net $gate_nets {
        set y [expr {$g_y0 + [lsearch -exact $gate_nets $net] * $strap_pitch}]
        set xs {}
        foreach finger $fingers {
            lassign $finger fx fy fnet
            if {$fnet ne $net} continue
            rect m1 [expr {$fx - 0.115}] [expr {$fy - 0.1}] [expr {$fx + 0.115}] [expr {$y + 0.13}]
            via1 $fx $y
            lappend xs $fx
        }
        lappend straps [list $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }
    set y_top [expr {$g_y0 + ([llength $gate_nets] - 1) * $strap_pitch + 0.5}]

    # BODY
    set tap [expr {$well eq "nwell" ? "n" : "p"}]
    set column_xs [lmap column $columns {lindex $column 0}]
    set dx0 [expr {[tcl::mathfunc::min {*}$column_xs] - 0.145}]
    set dx1 [expr {[tcl::mathfunc::max {*}$column_xs] + 0.145}]
    set dy1 [expr {$base + $w_max}]
    if {[lindex $body 0] eq "tight"} {
        set net [lindex $body 1]
        set x_tap [expr {$dx1 + 0.605}]
        set tap_top [expr {$base + max($w_max, 1.4)}]
        tap_column n $x_tap $base $tap_top
        set y_mid [expr {($base + $tap_top) / 2.0}]
        via1 $x_tap $y_mid
        lappend straps [list $net $y_mid [expr {$x_tap - 0.2}] [expr {$x_tap + 0.2}]]
        rect nwell [expr {$dx0 - 0.3}] [expr {$base - 0.35}] [expr {$x_tap + 0.5}] [expr {max($dy1 + 0.55, $tap_top + 0.3)}]
    } elseif {$body ne "ring"} {
        tap_bar $tap [expr {$x_left + 0.5}] [expr {$x_right - 0.5}] $tap_y $body
        if {$well eq "nwell"} {
            rect nwell [expr {$x_left + 0.2}] [expr {$y_bottom - 0.1}] [expr {$x_right - 0.2}] [expr {$base + $w_max + 0.6}]
        }
    }

    set grid_y [expr {$y_top + $row_gap}]
    return [list x0 [expr {$x_left + 0.5}] x1 [expr {$x_right - 0.5}] y0 $y_bottom y1 $y_top tap_y $tap_y \
        dx0 $dx0 dx1 $dx1 dy0 $base dy1 $dy1 gate_top $gate_top]
}

# Tap ring close around the diffusion of one row drawn with body "ring", for a well that must stay small. Its
# bars are local interconnect only, so the row's metal1 risers cross them, and it ties to its net from the
# right side.
proc tight_ring {type row net} {
    global grid_y straps tap_layers ring_well
    lassign $tap_layers($type) contact diff
    set x0 [expr {[dict get $row dx0] - 0.81}]
    set x1 [expr {[dict get $row dx1] + 0.81}]
    set y0 [expr {[dict get $row dy0] - 0.605}]
    set y1 [expr {[dict get $row gate_top] + 0.55}]
    foreach y [list $y0 $y1] {
        rect $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
        rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
        rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    }
    tap_column $type [expr {$x0 + 0.205}] [expr {$y0 - 0.205}] [expr {$y1 + 0.205}]
    tap_column $type [expr {$x1 - 0.205}] [expr {$y0 - 0.205}] [expr {$y1 + 0.205}]
    set y_mid [expr {($y0 + $y1) / 2.0}]
    via1 [expr {$x1 - 0.205}] $y_mid
    lappend straps [list $net $y_mid [expr {$x1 - 0.405}] [expr {$x1 - 0.005}]]
    set gap 2.5
    set top [expr {$y1 + 0.205}]
    if {[info exists ring_well($type)]} {
        lassign $ring_well($type) reach_x reach_y gap
        rect nwell [expr {$x0 - $reach_x}] [expr {$y0 - 0.205 - $reach_x}] [expr {$x1 + $reach_x}] [expr {$y1 + 0.205 + $reach_x}]
        set top [expr {$y1 + 0.205 + $reach_x}]
    }
    set grid_y [expr {max($grid_y, $top + $gap - 0.5)}]
}

# Tap ring around rows that were drawn without their own tap bars.
proc ring {type first last net} {
    global grid_y ring_well
    set x0 [expr {min([dict get $first x0], [dict get $last x0]) - 0.5}]
    set x1 [expr {[dict get $first x1] + 1.0}]
    foreach r [list $first $last] { set x1 [expr {max($x1, [dict get $r x1] + 1.0)}] }
    set y0 [dict get $first tap_y]
    set y1 [expr {[dict get $last y1] + 0.5}]
    tap_bar $type $x0 $x1 $y0 $net
    tap_bar $type $x0 $x1 $y1 ""
    tap_column $type [expr {$x0 + 0.205}] [expr {$y0 - 0.205}] [expr {$y1 + 0.205}]
    tap_column $type [expr {$x1 - 0.205}] [expr {$y0 - 0.205}] [expr {$y1 + 0.205}]
    set gap 2.5
    if {[info exists ring_well($type)]} {
        lassign $ring_well($type) reach_x reach_y gap
        rect nwell [expr {$x0 - $reach_x}] [expr {$y0 - $reach_y}] [expr {$x1 + $reach_x}] [expr {$y1 + $reach_y}]
    }
    set grid_y [expr {max($grid_y, $y1 + $gap)}]
}

# A row of MIM capacitors, each {side units top bottom}: a column of square units.
proc capacitors {caps} {
    global cap_rows
    lappend cap_rows $caps
}

# The metal3 trunks stand right of the rows, one for each net that has more than one strap or is a port,
# and the capacitors beyond them. Every strap and capacitor track runs to the trunk of its net. The nets in
# near get the trunks closest to the rows.
proc finish {ports {near {}}} {
    global straps cap_rows trunk_pitch track_pitch

    # CAPACITOR PLACES AND TRACKS
    set taps {}
    set y 0
    foreach caps $cap_rows {
        set height 0
        foreach cap $caps {
            lassign $cap side units
            set height [expr {max($height, $units * ($side + 1.6))}]
        }
        set placed {}
        set x 0
        foreach cap $caps {
            lassign $cap side units top bottom
            set centre_x [expr {$x + $side / 2.0 + 0.93}]
            set centre_y [expr {$y + $height / 2.0}]
            lappend placed [list $centre_x $centre_y $side $units $top $bottom]
            set x [expr {$x + $side + 1.86 + 2.0}]
        }
        # Each riser goes to a track above those of the risers on its left, so no riser crosses another
        # net's track on metal4.
        set track [expr {$y + $height + 1.2}]
        foreach cap $placed {
            lassign $cap centre_x centre_y side units top bottom
            set top_unit [expr {$centre_y + ($units - 1) * ($side + 1.6) / 2.0}]
            lappend taps [list $top [expr {$centre_x - 0.73}] $top_unit $track $cap]
            set track [expr {$track + $track_pitch}]
            lappend taps [list $bottom [expr {$centre_x + $side / 2.0 + 0.67}] $centre_y $track {}]
            set track [expr {$track + $track_pitch}]
        }
        set y [expr {$track + 1.5}]
    }

    # TRUNKS
    set count [dict create]
    foreach strap $straps { dict incr count [lindex $strap 0] }
    foreach tap $taps { dict incr count [lindex $tap 0] }
    set trunk_nets {}
    foreach net [concat $near [dict keys $count]] {
        if {[lsearch -exact $trunk_nets $net] >= 0} continue
        if {[dict get $count $net] > 1 || [lsearch -exact $ports $net] >= 0} { lappend trunk_nets $net }
    }
    set x0 3.0
    set trunk_x [dict create]
    set k 0
    foreach net $trunk_nets {
        dict set trunk_x $net [expr {$x0 + $k * $trunk_pitch}]
        incr k
    }
    set cap_x [expr {$x0 + $k * $trunk_pitch + 3.0}]
    set span [dict create]

    # CAPACITORS
    foreach tap $taps {
        lassign $tap net x y track cap
        set x [expr {$x + $cap_x}]
        if {$cap ne ""} {
            lassign $cap centre_x centre_y side units
            set cell [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $side l $side nx 1 ny $units]]
            place $cell [expr {$centre_x + $cap_x}] $centre_y
        }
        rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$track + 0.2}]
        set tx [dict get $trunk_x $net]
        rect m4 [expr {$tx - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
        via3 $tx $track
        dict lappend span $net $track
    }

    # STRAPS
    foreach strap $straps {
        lassign $strap net y sx0 sx1
        if {[dict exists $trunk_x $net]} {
            set tx [dict get $trunk_x $net]
            rect m2 $sx0 [expr {$y - 0.15}] [expr {$tx + 0.2}] [expr {$y + 0.15}]
            via2 $tx $y
            dict lappend span $net $y
        } else {
            rect m2 $sx0 [expr {$y - 0.15}] $sx1 [expr {$y + 0.15}]
        }
    }

    # TRUNKS AND PORT LABELS
    foreach net $trunk_nets {
        set tx [dict get $trunk_x $net]
        set ys [dict get $span $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.5, $y0 + 1.0)}]
        # As wide as the via pads, which leaves no notch between pads that fall close together.
        rect m3 [expr {$tx - 0.21}] $y0 [expr {$tx + 0.21}] $y1
        if {[lsearch -exact $ports $net] >= 0} {
            set ym [expr {($y0 + $y1) / 2.0}]
            at [expr {$tx - 0.15}] $ym [expr {$tx + 0.15}] [expr {$ym + 0.3}]
            label $net c m3
            port make
        }
    }
}
