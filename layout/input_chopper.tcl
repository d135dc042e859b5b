source [file join [file dirname [file normalize [info script]]] common.tcl]

build_cell input_chopper {
    read_params

    # switches left to right, with the nets on their even and odd columns
    set switches {
        sw1 {INP OUTP}
        sw3 {INP OUTN}
        sw4 {INN OUTP}
        sw2 {INN OUTN}
    }

    # switches closed by each clock
    set clocks {
        PHI1 {sw1 sw2}
        PHI2 {sw3 sw4}
    }

    # switches
    set x 0
    set row {}
    foreach {name nets} $switches {
        set device [place_device $name input_chopper.$name $x 0 {topc 1 botc 0 viagb 100}]
        dict set devices $name $device
        lappend row $device
        set x [expr {[lindex [dict get $device bbox] 2] + 1.0}]
    }
    lassign [row_extent $row] x0 y0 x1 y1
    set pin [expr {$x0 + 0.3}]

    # signal tracks over the diffusion
    set tracks [diffusion_tracks $row {OUTP INP INN OUTN}]
    dict for {net y} $tracks {
        track m2 $y $x0 $x1
        port_label $net m2 $pin $y
    }
    foreach {name nets} $switches {
        wire_columns [dict get $devices $name] $nets $tracks
    }

    # clock tracks above the row
    set y [expr {$y1 + 0.6}]
    foreach clock [lsort [dict keys $clocks]] {
        track m2 $y $x0 $x1
        port_label $clock m2 $pin $y
        foreach name [dict get $clocks $clock] {
            wire_gate [dict get $devices $name] $y
        }
        set y [expr {$y + 1.0}]
    }

    # ground rail along the guard rings
    lassign [ring_metal [lindex $row 0] bottom] rail_bottom rail_top
    rect m1 $x0 [expr {$rail_top - $rail_width}] $x1 $rail_top
    port_label VSS m1 $pin [expr {$rail_top - $rail_width / 2.0}]
}
