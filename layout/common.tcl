set layout_dir [file dirname [file normalize [info script]]]
set project_dir [file dirname $layout_dir]

# drawing widths (um)
set track_width 0.5
set rail_width 0.7
set jumper_width 0.3

# metal 1 overhang of the generators' mcon rows, beyond the contact
set mcon_overhang 0.03

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc port_label {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name center $layer
    port make
}

# contacts

proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# parameters

proc read_params {} {
    global env project_dir param
    if {[info exists env(TITRELLO_PARAMS)]} {
        set path $env(TITRELLO_PARAMS)
    } else {
        set path [file join $project_dir build params.tcl]
    }
    uplevel #0 [list source $path]
    puts "read device sizes from $path"
}

# bounding box (um) of one layer within the box, or {} when absent
proc layer_bbox {area layer} {
    select clear
    box values {*}$area
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq "" || [lindex $found 0] == [lindex $found 2]} {
        return {}
    }
    return $found
}

# Draw one MOSFET from its entry in param() with the left edge of its
# bounding box at x and the centre of its diffusion at y. The returned
# geometry is measured from the drawn cell, so placement follows any size.
proc place_device {name key x y options} {
    global param
    set ruleset $::sky130::ruleset
    set model $param($key.device)
    set nf $param($key.nf)
    set finger [grid [expr {double($param($key.w)) / $nf}]]

    set parameters [sky130::${model}_defaults]
    dict set parameters w $finger
    dict set parameters l $param($key.l)
    dict set parameters nf $nf
    dict set parameters guard 1
    foreach {option value} $options {
        dict set parameters $option $value
    }

    select clear
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$model $name {*}$parameters
    if {[instance list celldef $name] eq ""} {
        error "device $name ($model) was not generated"
    }

    if {[string match *pfet* $model]} {
        set diffusion pdiff
        set tap nsc
    } else {
        set diffusion ndiff
        set tap psc
    }

    # align with the requested position
    select cell $name
    set bbox [box values]
    set diff [layer_bbox $bbox $diffusion]
    if {$diff eq {}} {
        error "device $name has no $diffusion"
    }
    set dx [grid [expr {$x - [lindex $bbox 0]}]]
    set dy [grid [expr {$y - ([lindex $diff 1] + [lindex $diff 3]) / 2.0}]]
    select cell $name
    if {$dx != 0} {move e ${dx}um}
    if {$dy != 0} {move n ${dy}um}
    select cell $name
    set bbox [box values]
    select clear

    set diff [layer_bbox $bbox $diffusion]
    set gate [layer_bbox $bbox pc]
    set ring [layer_bbox $bbox $tap]
    if {$diff eq {} || $gate eq {} || $ring eq {}} {
        error "device $name is missing diffusion, gate contacts or guard ring"
    }

    # source and drain columns, alternating from the left
    set inset [expr {[dict get $ruleset diff_surround] + [dict get $ruleset contact_size] / 2.0}]
    set pitch [expr {([lindex $diff 2] - [lindex $diff 0] - 2 * $inset) / $nf}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [grid [expr {[lindex $diff 0] + $inset + $k * $pitch}]]
    }

    return [dict create name $name bbox $bbox diff $diff gate $gate ring $ring \
                columns $columns contact [dict get $ruleset contact_size]]
}

proc move_device {device dx dy} {
    set dx [grid $dx]
    set dy [grid $dy]
    select cell [dict get $device name]
    if {$dx != 0} {move e ${dx}um}
    if {$dy != 0} {move n ${dy}um}
    select clear
    foreach key {bbox diff gate ring} {
        lassign [dict get $device $key] x0 y0 x1 y1
        dict set device $key [list [grid [expr {$x0 + $dx}]] [grid [expr {$y0 + $dy}]] \
                                  [grid [expr {$x1 + $dx}]] [grid [expr {$y1 + $dy}]]]
    }
    dict set device columns [lmap x [dict get $device columns] {grid [expr {$x + $dx}]}]
    return $device
}

# row helpers

proc row_extent {devices} {
    set x0 Inf
    set y0 Inf
    set x1 -Inf
    set y1 -Inf
    foreach device $devices {
        lassign [dict get $device bbox] a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Centres of the source and drain tracks that run over the diffusion of a
# row, bottom to top. Every column holds a via at each track it meets.
proc diffusion_tracks {devices nets} {
    global track_width
    set y0 -Inf
    set y1 Inf
    foreach device $devices {
        lassign [dict get $device diff] a b c d
        set y0 [expr {max($y0, $b)}]
        set y1 [expr {min($y1, $d)}]
    }
    set count [llength $nets]
    set pitch [expr {($y1 - $y0) / $count}]
    if {$pitch < $track_width + 0.3} {
        error "diffusion too narrow for $count tracks"
    }
    set tracks {}
    set k 0
    foreach net $nets {
        dict set tracks $net [grid [expr {$y0 + ($k + 0.5) * $pitch}]]
        incr k
    }
    return $tracks
}

proc track {layer y x0 x1} {
    global track_width
    set half [expr {$track_width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Tie even columns to the first net and odd columns to the second.
proc wire_columns {device nets tracks} {
    set k 0
    foreach x [dict get $device columns] {
        via1 $x [dict get $tracks [lindex $nets [expr {$k % 2}]]]
        incr k
    }
}

# Join the gate contacts of every finger with metal 1 and run a jumper over
# the guard ring to the clock track at y, where it drops a via.
proc wire_gate {device y} {
    global jumper_width mcon_overhang
    lassign [dict get $device gate] x0 y0 x1 y1
    set centre [expr {($y0 + $y1) / 2.0}]
    set middle [grid [expr {($x0 + $x1) / 2.0}]]
    set half [expr {$jumper_width / 2.0}]
    set bar [expr {[dict get $device contact] / 2.0 + $mcon_overhang}]
    rect m1 $x0 [expr {$centre - $bar}] $x1 [expr {$centre + $bar}]
    rect m1 [expr {$middle - $half}] [expr {min($centre, $y)}] \
        [expr {$middle + $half}] [expr {max($centre, $y)}]
    via1 $middle $y
}

# Row of ring contacts facing the given side, as {y0 y1} of its metal 1.
proc ring_metal {device side} {
    global mcon_overhang
    lassign [dict get $device ring] x0 y0 x1 y1
    set contact [dict get $device contact]
    if {$side eq "bottom"} {
        set y1 [expr {$y0 + $contact}]
    } else {
        set y0 [expr {$y1 - $contact}]
    }
    return [list [expr {$y0 - $mcon_overhang}] [expr {$y1 + $mcon_overhang}]]
}

# Draw a new top cell and write it as GDS. On any error the old GDS is
# removed and Magic exits with status 1, so that make stops and no stale
# layout is signed off.
proc build_cell {cell body} {
    global project_dir
    set path [file join $project_dir build layout $cell.gds]
    if {[catch {
        load $cell
        units microns
        snap internal
        uplevel #0 $body
        file mkdir [file dirname $path]
        gds write $path
    } message]} {
        puts stderr "error: $cell: $message"
        file delete -force $path
        exit 1
    }
    puts "wrote $path"
    quit -noprompt
}
