source [file join [file dirname [file normalize [info script]]] common.tcl]

build_cell output_filter {
    read_params

    # Capacitors over the snakes, in two columns with the buses between
    # them. Each entry is name, key, columns of units and plate nets (top
    # first, as the schematic has them). A differential block takes the
    # largest count of columns up to five that its units fill.
    foreach key {c1d c2d} {
        set count $param(output_filter.$key.count)
        set block_columns($key) 1
        for {set k 2} {$k <= 5} {incr k} {
            if {$count % $k == 0} {
                set block_columns($key) $k
            }
        }
    }
    set first_column [list \
        c2dn output_filter.c2d $block_columns(c2d) OUTN OUTP \
        c2dp output_filter.c2d $block_columns(c2d) OUTP OUTN \
        c1dn output_filter.c1d $block_columns(c1d) MIDN MIDP \
        c1dp output_filter.c1d $block_columns(c1d) MIDP MIDN]
    set second_column {
        c2p output_filter.c2 1 OUTP VSS
        c2n output_filter.c2 1 OUTN VSS
        c1p output_filter.c1 1 MIDP VSS
        c1n output_filter.c1 1 MIDN VSS
    }
    set buses {VSS MIDP MIDN OUTP OUTN}
    set block_gap 1.5

    # Metal 3 of another net must keep 1.34 um from a MIM and 1.2 um from
    # its bottom plate (capm.11, capm.2b), which sets the channel's margins
    # and keeps the tabs of different blocks apart in height.
    set plate_clearance 1.7
    set bus_pitch 0.9
    set base 3.0

    set y $base
    foreach {name key columns top bottom} $first_column {
        set capacitor [place_capacitor $name $key 0 $y $columns 1]
        dict set capacitors $name [dict merge $capacitor [dict create side right nets [list $top $bottom]]]
        set y [expr {[lindex [dict get $capacitor bbox] 3] + $block_gap}]
    }
    set column_right [lindex [row_extent [dict values $capacitors]] 2]
    set x [expr {$column_right + $plate_clearance}]
    foreach net $buses {
        dict set bus_x $net [grid $x]
        set x [expr {$x + $bus_pitch}]
    }
    set second_left [expr {$x - $bus_pitch + $plate_clearance}]
    set y $base
    foreach {name key columns top bottom} $second_column {
        set capacitor [place_capacitor $name $key $second_left $y $columns 0]
        dict set capacitors $name [dict merge $capacitor [dict create side left nets [list $top $bottom]]]
        set y [expr {[lindex [dict get $capacitor bbox] 3] + $block_gap}]
    }
    lassign [row_extent [dict values $capacitors]] cx0 cy0 cx1 cy1

    # plate tabs to the buses: bottom plates in metal 3 near the foot of a
    # block, top plates in metal 4 near its head
    set offsets {right 1.5 left 4.5}
    dict for {name capacitor} $capacitors {
        lassign [dict get $capacitor nets] top bottom
        set side [dict get $capacitor side]
        set offset [dict get $offsets $side]
        lassign [dict get $capacitor bottom] bx0 by0 bx1 by1
        set edge [expr {$side eq "right" ? $bx1 : $bx0}]
        set tab [grid [expr {$by0 + $offset}]]
        set bus [dict get $bus_x $bottom]
        rect m3 [expr {min($edge, $bus)}] [expr {$tab - 0.3}] [expr {max($edge, $bus) + 0.2}] [expr {$tab + 0.3}]
        via2 $bus $tab
        dict lappend bus_y $bottom $tab

        lassign [dict get $capacitor top] tx0 ty0 tx1 ty1
        set edge [expr {$side eq "right" ? $tx1 : $tx0}]
        set tab [grid [expr {$ty1 - $offset}]]
        set bus [dict get $bus_x $top]
        rect m4 [expr {min($edge, $bus) - 0.2}] [expr {$tab - 0.3}] [expr {max($edge, $bus) + 0.2}] [expr {$tab + 0.3}]
        via3 $bus $tab
        via2 $bus $tab
        dict lappend bus_y $top $tab
    }

    # snakes spread under the capacitors, ends at the bottom
    set snakes {
        r1p output_filter.r1 INP MIDP
        r2p output_filter.r2 MIDP OUTP
        r2n output_filter.r2 MIDN OUTN
        r1n output_filter.r1 MIDN INN
    }
    set widths 0
    set row {}
    foreach {name key a b} $snakes {
        set runs $param($key.segments)
        set widths [expr {$widths + $runs * $param($key.w) + ($runs - 1) * $resistor_spacing}]
        lappend row $name $key
    }
    set gap [expr {max($resistor_spacing, ($cx1 - $cx0 - $widths) / 3.0)}]
    lassign [resistor_array $row $cx0 $gap] resistors ring
    lassign $ring rx0 ry0 rx1 ry1

    # metal 3 rows below the ring: snake ends, buses and the ground row
    set ends {}
    foreach {name key a b} $snakes {
        foreach terminal [dict get $resistors $name terminals] net [list $a $b] {
            lassign [dict get $terminal metal] a0 b0 c0 d0
            set centre [grid [expr {($a0 + $c0) / 2.0}]]
            lappend ends [list $net $centre $d0]
            dict lappend points $net $centre
        }
    }
    foreach net $buses {
        dict lappend points $net [dict get $bus_x $net]
    }
    dict lappend points VSS [expr {$rx0 + 0.085}]
    dict for {net xs} $points {
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]]
    }
    set rows [pack_tracks $spans 0.5]
    dict for {net span} $spans {
        lassign $span left right
        set y [expr {$ry0 - 0.9 - [dict get $rows $net] * 0.9}]
        dict set row_y $net $y
        rect m3 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
        port_label $net m3 [expr {$left + 0.15}] $y
    }

    # snake ends down to their rows
    foreach end $ends {
        lassign $end net x top
        set y [dict get $row_y $net]
        rect m1 [expr {$x - 0.125}] $y [expr {$x + 0.125}] $top
        via1 $x $y
        via2 $x $y
    }

    # buses from their rows up to their highest tab
    foreach net $buses {
        set x [dict get $bus_x $net]
        set y [dict get $row_y $net]
        set high [tcl::mathfunc::max {*}[dict get $bus_y $net]]
        rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $high
        via2 $x $y
    }

    # ground row onto the ring's left side
    set x [expr {$rx0 + 0.085}]
    set y [dict get $row_y VSS]
    rect m1 [expr {$x - 0.125}] $y [expr {$x + 0.125}] [expr {$ry0 + 1.0}]
    via1 $x $y
    via2 $x $y
}
