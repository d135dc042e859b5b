source [file join [file dirname [file normalize [info script]]] common.tcl]

# Devices of the right half, from the middle outwards, as name, size group,
# type, gate and the nets of the even and odd columns. The left half is its
# mirror image, with the names and nets of phase 1.
set clock_half {
    nand@pa       nand       p  <clock>  VDD    b@
    nand@pb       nand       p  <cross>  b@     VDD
    nand@na       nand       n  <clock>  b@     t@
    nand@nb       nand       n  <cross>  t@     VSS
    buffer@n      buffer     n  b@       VSS    c@
    buffer@p      buffer     p  b@       c@     VDD
    driver@p      driver     p  b@       VDD    PHI@
    hold@p        hold       p  f@       PHI@   VDD
    driver@na     driver     n  f@       PHI@   m@
    driver@nb     driver     n  b@       m@     VSS
    delay@dn      delay      n  f@b      VSS    f@
    delay@dp      delay      p  f@b      f@     VDD
    delay@cp      delay      p  PHI@B    VDD    f@b
    delay@cn      delay      n  PHI@B    f@b    VSS
    complement@nb complement n  c@       VSS    n@
    complement@na complement n  e@       n@     PHI@B
    complement@p  complement p  c@       PHI@B  VDD
    hold@bp       hold       p  e@       VDD    PHI@B
    delay@bp      delay      p  e@b      VDD    e@
    delay@bn      delay      n  e@b      e@     VSS
    delay@an      delay      n  PHI@     VSS    e@b
    delay@ap      delay      p  PHI@     e@b    VDD
}

set clock_middle {
    inputn        input      n  CLK      VSS    clkb
    inputp        input      p  CLK      clkb   VDD
}

proc supply {net} {
    return [expr {$net in {VDD VSS}}]
}

# Row of devices, left to right, as {name key gate mirrored first second}.
proc clock_row {} {
    global clock_half clock_middle
    set right [string map {@ 2 <clock> clkb <cross> e1b} $clock_half]
    set left [string map {@ 1 <clock> CLK <cross> e2b} $clock_half]
    set entries {}
    foreach {name group type gate first second} $left {
        lappend entries [list $name clock_phases.$group.$type $gate 1 $first $second]
    }
    set row [lreverse $entries]
    foreach {name group type gate first second} [concat $clock_middle $right] {
        lappend row [list $name clock_phases.$group.$type $gate 0 $first $second]
    }
    return $row
}

build_cell clock_phases {
    read_params
    set ports {CLK PHI1 PHI1B PHI2 PHI2B}
    set options {topc 0 botc 1 viagb 100}
    set pitch 0.7

    # devices with their ring tops at y = 0
    set x 0
    set devices {}
    foreach entry [clock_row] {
        lassign $entry name key gate mirrored first second
        set device [place_device $name $key $x 0 $options]
        set device [move_device $device 0 [expr {-[lindex [dict get $device ring] 3]}]]
        set nets {}
        for {set k 0} {$k < [llength [dict get $device columns]]} {incr k} {
            lappend nets [expr {$k % 2 ? $second : $first}]
        }
        if {$mirrored} {
            set nets [lreverse $nets]
        }
        dict set device nets $nets
        dict set device input $gate
        dict set device pmos [string match *pfet* $param($key.device)]
        lappend devices $device
        set x [lindex [dict get $device bbox] 2]
    }
    lassign [row_extent $devices] x0 y0 x1 y1

    # one well for each run of neighbouring PMOS
    set run {}
    foreach device [concat $devices [list {}]] {
        if {$device ne {} && [dict get $device pmos]} {
            lappend run $device
            continue
        }
        if {[llength $run] > 1} {
            rect nwell {*}[row_extent $run]
        }
        set run {}
    }

    # supply columns tied to their own rings
    foreach device $devices {
        set nets [dict get $device nets]
        set last [expr {[llength $nets] - 1}]
        for {set k 0} {$k <= $last} {incr k} {
            if {![supply [lindex $nets $k]]} {
                continue
            }
            if {$k == 0} {
                column_tie $device left
            } elseif {$k == $last} {
                column_tie $device right
            } else {
                error "[dict get $device name] has a supply column between its gates"
            }
        }
    }

    # Facing columns on one net are joined across the rings, and only the
    # left one of such a pair goes up to the channel.
    set joined {}
    foreach left [lrange $devices 0 end-1] right [lrange $devices 1 end] {
        set net [lindex [dict get $left nets] end]
        if {![supply $net] && $net eq [lindex [dict get $right nets] 0]} {
            column_jumper $left $right
            lappend joined [dict get $right name]
        }
    }

    # terminals of each signal net in the channel
    set terminals {}
    foreach device $devices {
        set name [dict get $device name]
        set k 0
        foreach net [dict get $device nets] column [dict get $device columns] {
            if {![supply $net] && !($k == 0 && $name in $joined)} {
                dict lappend terminals $net [list column $device $k $column]
            }
            incr k
        }
        lassign [dict get $device gate] a b c d
        dict lappend terminals [dict get $device input] \
            [list gate $device 0 [grid [expr {($a + $c) / 2.0}]]]
    }
    set spans {}
    dict for {net members} $terminals {
        if {[llength $members] < 2 && $net ni $ports} {
            continue
        }
        set xs [lmap terminal $members {lindex $terminal 3}]
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
                                 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set tracks [pack_tracks $spans 0.4]

    # channel above the row
    set base [expr {$y1 + 0.6}]
    dict for {net index} $tracks {
        set y [expr {$base + $index * $pitch}]
        lassign [dict get $spans $net] a b
        track m2 $y $a $b
        if {$net in $ports} {
            port_label $net m2 [expr {$a + 0.3}] $y
        }
        foreach terminal [dict get $terminals $net] {
            lassign $terminal kind device k
            if {$kind eq "gate"} {
                gate_riser $device $y
            } else {
                column_riser $device $k $y
            }
        }
    }

    # supply rails under the row
    set low Inf
    foreach device $devices {
        set low [expr {min($low, [lindex [ring_metal $device bottom] 0])}]
    }
    set vss [expr {$low - 0.4 - $rail_width / 2.0}]
    set vdd [expr {$vss - $rail_width - 0.3}]
    foreach y [list $vss $vdd] {
        rect m2 $x0 [expr {$y - $rail_width / 2.0}] $x1 [expr {$y + $rail_width / 2.0}]
    }
    port_label VSS m2 [expr {$x0 + 0.3}] $vss
    port_label VDD m2 [expr {$x0 + 0.3}] $vdd
    foreach device $devices {
        lassign [dict get $device bbox] a b c d
        set x [grid [expr {($a + $c) / 2.0}]]
        set y [expr {[dict get $device pmos] ? $vdd : $vss}]
        lassign [ring_metal $device bottom] bottom top
        rect m1 [expr {$x - $jumper_width / 2.0}] $y [expr {$x + $jumper_width / 2.0}] $top
        via1 $x $y
    }
}
