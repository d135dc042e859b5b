source [file join [file dirname [file normalize [info script]]] common.tcl]

build_cell gain_resistors {
    read_params

    # One array, mirrored about its centre: each pair has the same
    # orientation, and R2's snakes sit side by side between the dummies.
    set array {
        r1a gain_resistors.r1
        dummy1 gain_resistors.dummy
        r2a gain_resistors.r2
        r2b gain_resistors.r2
        dummy2 gain_resistors.dummy
        r1b gain_resistors.r1
    }
    lassign [resistor_array $array 0 $resistor_spacing] resistors ring
    lassign $ring rx0 ry0 rx1 ry1

    # dummies tied to the ring at both ends in local interconnect
    foreach name {dummy1 dummy2} {
        lassign [dict get $resistors $name terminals] bottom top
        lassign [dict get $bottom contact] a b c d
        rect li $a $ry0 $c $d
        lassign [dict get $top contact] a b c d
        rect li $a $b $c $ry1
    }

    # ends below the ring, on metal 2 rows: the summing nodes nearest, then each output
    set ends {
        r1a 0 SUMA 0
        r2a 0 SUMA 0
        r2a 1 OUTA 1
        r2b 0 OUTB 2
        r2b 1 SUMB 0
        r1b 0 SUMB 0
    }
    foreach {name index net row} $ends {
        set y [expr {$ry0 - 0.6 - $track_width / 2.0 - $row * ($track_width + 0.3)}]
        lassign [dict get [lindex [dict get $resistors $name terminals] $index] metal] a b c d
        set centre [grid [expr {($a + $c) / 2.0}]]
        rect m1 [expr {$centre - 0.125}] $y [expr {$centre + 0.125}] $d
        via1 $centre $y
        dict lappend spans $net $centre
        dict set rows $net $y
    }
    dict for {net xs} $spans {
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        track m2 [dict get $rows $net] $left $right
        port_label $net m2 [expr {$left + 0.15}] [dict get $rows $net]
    }

    # clamps above the ring, each drain on its R1's upper end
    set top [expr {$ry1 + 1.5}]
    foreach {clamp resistor net} {clampa r1a INA clampb r1b INB} {
        lassign [dict get [lindex [dict get $resistors $resistor terminals] 1] metal] a b c d
        set centre [expr {($a + $c) / 2.0}]
        set device [place_device $clamp gain_resistors.clampp 0 0 {topc 1 botc 0 viagt 100}]
        set lift [expr {$top - [lindex [dict get $device bbox] 1]}]
        set device [move_device $device [expr {$centre - [lindex [dict get $device columns] 0]}] $lift]
        lassign [dict get $device diff] da db dc dd
        set drain [lindex [dict get $device columns] 0]
        rect m1 [expr {$drain - 0.125}] $b [expr {$drain + 0.125}] [expr {($db + $dd) / 2.0}]
        port_label $net m1 $drain [expr {$ry1 + 0.75}]

        # gate and source to the ring's top metal, the source in metal 2 past the gate's metal 1
        lassign [ring_metal $device top] metal_bottom metal_top
        lassign [dict get $device gate] ga gb gc gd
        set source [lindex [dict get $device columns] 1]
        set middle [expr {($ga + $gc) / 2.0}]
        rect m1 [expr {$middle - 0.15}] [expr {($gb + $gd) / 2.0}] [expr {$middle + 0.15}] $metal_top
        set source_y [expr {($db + $dd) / 2.0}]
        set rail_y [expr {($metal_bottom + $metal_top) / 2.0}]
        via1 $source $source_y
        via1 $source $rail_y
        rect m2 [expr {$source - 0.13}] $source_y [expr {$source + 0.13}] $rail_y
        dict set clamps $clamp $device
    }

    # supply along the clamps' rings
    lassign [ring_metal [dict get $clamps clampa] top] metal_bottom metal_top
    rect m1 [lindex [dict get $clamps clampa bbox] 0] [expr {$metal_top - $rail_width}] \
        [lindex [dict get $clamps clampb bbox] 2] $metal_top
    port_label VDD m1 [expr {[lindex [dict get $clamps clampa bbox] 0] + 0.3}] \
        [expr {$metal_top - $rail_width / 2.0}]
}
