source [file join [file dirname [file normalize [info script]]] common.tcl]

build_cell output_chopper {
    read_params

    # transmission gates left to right, with the nets on their even and odd columns
    set gates {
        tg1 {INP OUTP}
        tg3 {INP OUTN}
        tg4 {INN OUTP}
        tg2 {INN OUTN}
    }

    # Transmission gates closed by each clock. The NMOS gate takes the
    # clock and the PMOS gate its complement, named with a trailing B.
    set clocks {
        PHI1 {tg1 tg2}
        PHI2 {tg3 tg4}
    }

    set signals {OUTP INP INN OUTN}

    # Each gate has its PMOS above its NMOS, centred on one slot. The NMOS
    # row is drawn well clear of the PMOS row until its height is known.
    set x 0
    foreach {name nets} $gates {
        set p [place_device ${name}p output_chopper.$name.p $x 0 {topc 1 botc 0 viagb 100}]
        set n [place_device ${name}n output_chopper.$name.n $x -100 {topc 0 botc 1 viagt 100}]
        set pwidth [expr {[lindex [dict get $p bbox] 2] - [lindex [dict get $p bbox] 0]}]
        set nwidth [expr {[lindex [dict get $n bbox] 2] - [lindex [dict get $n bbox] 0]}]
        if {$pwidth > $nwidth} {
            set n [move_device $n [expr {($pwidth - $nwidth) / 2.0}] 0]
        } else {
            set p [move_device $p [expr {($nwidth - $pwidth) / 2.0}] 0]
        }
        dict set pmos $name $p
        dict set nmos $name $n
        set x [expr {$x + max($pwidth, $nwidth) + 1.0}]
    }

    # NMOS row under the PMOS row
    lassign [row_extent [dict values $pmos]] px0 py0 px1 py1
    lassign [row_extent [dict values $nmos]] nx0 ny0 nx1 ny1
    set lift [expr {$py0 - 1.5 - $ny1}]
    dict for {name n} $nmos {
        dict set nmos $name [move_device $n 0 $lift]
    }
    lassign [row_extent [dict values $nmos]] nx0 ny0 nx1 ny1
    set x0 [expr {min($px0, $nx0)}]
    set x1 [expr {max($px1, $nx1)}]
    set pin [expr {$x0 + 0.3}]

    # one well for the PMOS row
    rect nwell $px0 $py0 $px1 $py1

    # signal tracks over each row, joined in metal 3 at every gate
    set ptracks [diffusion_tracks [dict values $pmos] $signals]
    set ntracks [diffusion_tracks [dict values $nmos] $signals]
    foreach net $signals {
        track m2 [dict get $ptracks $net] $x0 $x1
        track m2 [dict get $ntracks $net] $x0 $x1
        port_label $net m2 $pin [dict get $ntracks $net]
    }
    foreach {name nets} $gates {
        wire_columns [dict get $pmos $name] $nets $ptracks
        wire_columns [dict get $nmos $name] $nets $ntracks
        lassign [dict get $nmos $name bbox] a b c d
        set centre [expr {($a + $c) / 2.0}]
        foreach net $nets side {-1 1} {
            set strap [grid [expr {$centre + $side * 1.0}]]
            set low [dict get $ntracks $net]
            set high [dict get $ptracks $net]
            via2 $strap $low
            via2 $strap $high
            rect m3 [expr {$strap - 0.2}] [expr {$low - 0.165}] \
                [expr {$strap + 0.2}] [expr {$high + 0.165}]
        }
    }

    # clock tracks above the PMOS row and below the NMOS row
    set ptop [expr {$py1 + 0.6}]
    set nbottom [expr {$ny0 - 0.6}]
    foreach clock [lsort [dict keys $clocks]] {
        track m2 $ptop $x0 $x1
        track m2 $nbottom $x0 $x1
        port_label ${clock}B m2 $pin $ptop
        port_label $clock m2 $pin $nbottom
        foreach name [dict get $clocks $clock] {
            wire_gate [dict get $pmos $name] $ptop
            wire_gate [dict get $nmos $name] $nbottom
        }
        set ptop [expr {$ptop + 1.0}]
        set nbottom [expr {$nbottom - 1.0}]
    }

    # supply rails along the guard rings between the rows
    lassign [ring_metal [lindex [dict values $pmos] 0] bottom] rail_bottom rail_top
    rect m1 $x0 [expr {$rail_top - $rail_width}] $x1 $rail_top
    port_label VDD m1 $pin [expr {$rail_top - $rail_width / 2.0}]
    lassign [ring_metal [lindex [dict values $nmos] 0] top] rail_bottom rail_top
    rect m1 $x0 $rail_bottom $x1 [expr {$rail_bottom + $rail_width}]
    port_label VSS m1 $pin [expr {$rail_bottom + $rail_width / 2.0}]
}
