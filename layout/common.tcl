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

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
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
    # an empty selection reads as one internal unit at the origin
    if {$found eq "" || [lindex $found 2] - [lindex $found 0] < 0.01} {
        return {}
    }
    return $found
}

# Generate one device, flipped left to right where asked, with the lower
# left corner of its bounding box at x y. Returns the bounding box.
proc generate_at {name generator parameters x y flip} {
    select clear
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$generator $name {*}$parameters
    if {[instance list celldef $name] eq ""} {
        error "device $name ($generator) was not generated"
    }
    select cell $name
    if {$flip} {sideways}
    set bbox [box values]
    set dx [grid [expr {$x - [lindex $bbox 0]}]]
    set dy [grid [expr {$y - [lindex $bbox 1]}]]
    if {$dx != 0} {move e ${dx}um}
    if {$dy != 0} {move n ${dy}um}
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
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
    set nf [dict get $parameters nf]

    set bbox [generate_at $name $model $parameters $x $y 0]

    if {[string match *pfet* $model]} {
        set diffusion pdiff
        set tap nsc
    } else {
        set diffusion ndiff
        set tap psc
    }

    # diffusion centred on y
    set diff [layer_bbox $bbox $diffusion]
    if {$diff eq {}} {
        error "device $name has no $diffusion"
    }
    set dy [grid [expr {$y - ([lindex $diff 1] + [lindex $diff 3]) / 2.0}]]
    select cell $name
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

# poly resistors

# spacing of resistor bodies in one array, as the kit's generator draws runs
set resistor_spacing 0.48

proc resistor_generator {model width} {
    set generator ${model}_[string map {. p} [format %.2f $width]]
    if {[info commands sky130::${generator}_defaults] eq ""} {
        error "no generator $generator for $model of width $width"
    }
    return $generator
}

# Draw one resistor of param() with the lower left corner of its bounding
# box at x y. A snake has segments runs of l, and any other resistor is one
# straight segment. The generator leaves a snake's ends without metal 1, so
# each end is given an mcon row here as the generator gives a straight one.
proc place_resistor {name key x y} {
    global param
    set width $param($key.w)
    set runs $param($key.segments)
    set snake [expr {[info exists param($key.snake)] && $param($key.snake)}]
    if {!$snake && $runs != 1} {
        error "$key is a chain of $runs segments, which is not drawn"
    }
    # The kit's generator counts each bend of a snake as one square, so the
    # runs are drawn shorter by that much to keep the design's length.
    set length [grid [expr {$param($key.l) - ($runs - 1) * $width / double($runs)}]]
    set generator [resistor_generator $param($key.device) $width]
    set parameters [dict merge [sky130::${generator}_defaults] \
                        [list w $width l $length nx $runs snake $snake guard 0]]

    set bbox [generate_at $name $generator $parameters $x $y 0]
    lassign $bbox x0 y0 x1 y1

    # ends: the first run's bottom, and the last run's bottom or top
    set first [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + 3.0}]]
    set last_bottom [expr {$snake && $runs % 2 == 0}]
    set last [list [expr {$x1 - $width}] [expr {$last_bottom ? $y0 : $y1 - 3.0}] \
                  $x1 [expr {$last_bottom ? $y0 + 3.0 : $y1}]]
    set terminals {}
    foreach window [list $first $last] {
        set contact [layer_bbox $window xpc]
        if {$contact eq {}} {
            error "resistor $name has no end contact in $window"
        }
        if {[layer_bbox $contact m1] eq {}} {
            lassign $contact a b c d
            set centre [expr {($a + $c) / 2.0}]
            set half [expr {max(0.17, $width - 0.16) / 2.0}]
            rect mcon [expr {$centre - $half}] [expr {$b + 0.085}] [expr {$centre + $half}] [expr {$d - 0.085}]
            rect m1 [expr {$centre - $half - 0.03}] [expr {$b + 0.025}] \
                [expr {$centre + $half + 0.03}] [expr {$d - 0.025}]
        }
        set metal [layer_bbox $contact m1]
        if {$metal eq {}} {
            error "resistor $name has no metal 1 on its end at $contact"
        }
        lappend terminals [dict create contact $contact metal $metal]
    }
    return [dict create name $name bbox $bbox terminals $terminals]
}

# Substrate ring of p+ tap around an area, with its inner diffusion edge a
# margin away. Sides listed in vias carry mcon and metal 1 all along; the
# others are local interconnect only, which metal 1 may cross.
proc substrate_ring {area margin vias} {
    lassign $area x0 y0 x1 y1
    set contact 0.17
    set width [expr {$x1 - $x0 + 2 * $margin + $contact}]
    set height [expr {$y1 - $y0 + 2 * $margin + $contact}]
    set parameters [dict merge $::sky130::ruleset \
                        {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0 \
                             viagb 0 viagt 0 viagl 0 viagr 0}]
    foreach side $vias {
        dict set parameters viag$side 100
    }
    set cx [grid [expr {($x0 + $x1) / 2.0}]]
    set cy [grid [expr {($y0 + $y1) / 2.0}]]
    box values $cx $cy $cx $cy
    # the kit's via drawing reads the box in internal units
    units internal
    sky130::guard_ring [grid $width] [grid $height] $parameters
    units microns
    set outer [list [expr {$x0 - $margin - $contact}] [expr {$y0 - $margin - $contact}] \
                   [expr {$x1 + $margin + $contact}] [expr {$y1 + $margin + $contact}]]
    set ring [layer_bbox $outer psd]
    if {$ring eq {}} {
        error "substrate ring around $area was not drawn"
    }
    return $ring
}

# Resistors of entries (name and key pairs) placed left to right from x,
# gap apart, inside one substrate ring with metal 1 on its sides and VSS
# labelled on its left. Returns the resistors by name and the ring's box.
proc resistor_array {entries x gap} {
    foreach {name key} $entries {
        set resistor [place_resistor $name $key $x 0]
        dict set resistors $name $resistor
        set x [expr {[lindex [dict get $resistor bbox] 2] + $gap}]
    }
    set ring [substrate_ring [row_extent [dict values $resistors]] 0.6 {l r}]
    lassign $ring rx0 ry0 rx1 ry1
    port_label VSS m1 [expr {$rx0 + 0.1}] [expr {($ry0 + $ry1) / 2.0}]
    return [list $resistors $ring]
}

# MIM capacitors

# Draw the units of one capacitor entry of param() as an array of columns
# by its count over columns rows, lower left corner at x y, flipped left to
# right where asked. The generator joins the plates of each column only, so
# the bottom plates are joined in metal 3 and the top plates by a metal 5
# strap. Returns the bounding box and the plates' metal.
proc place_capacitor {name key x y columns flip} {
    global param
    set count $param($key.count)
    if {$count % $columns != 0} {
        error "$key has $count units, which do not fill $columns columns"
    }
    set parameters [dict merge [sky130::$param($key.device)_defaults] \
                        [list w $param($key.w) l $param($key.l) nx $columns ny [expr {$count / $columns}]]]
    set bbox [generate_at $name $param($key.device) $parameters $x $y $flip]
    lassign $bbox x0 y0 x1 y1

    set bottom [layer_bbox $bbox m3]
    if {$bottom eq {}} {
        error "capacitor $name has no bottom plate"
    }
    set contacts {}
    set pitch [expr {($x1 - $x0) / double($columns)}]
    for {set k 0} {$k < $columns} {incr k} {
        set window [list [expr {$x0 + $k * $pitch}] $y0 [expr {$x0 + ($k + 1) * $pitch}] $y1]
        set contact [layer_bbox $window mimcc]
        if {$contact eq {}} {
            error "capacitor $name has no top contact in column $k"
        }
        lappend contacts $contact
    }
    rect m3 {*}$bottom
    if {$columns > 1} {
        set middle [grid [expr {($y0 + $y1) / 2.0}]]
        foreach contact $contacts {
            via4 [grid [expr {([lindex $contact 0] + [lindex $contact 2]) / 2.0}]] $middle
        }
        rect m5 [lindex $contacts 0 0] [expr {$middle - 0.8}] [lindex $contacts end 2] [expr {$middle + 0.8}]
    }
    return [dict create name $name bbox $bbox bottom $bottom top [layer_bbox $bbox mimcc] contacts $contacts]
}

# channel routing

# metal 1 overhang of the generators' gate contacts, beyond the poly contact
set gate_overhang 0.06

# Left-edge track assignment of spans {x0 x1} by net. Each net takes the
# lowest track whose last span ends at least gap before its own starts.
proc pack_tracks {spans gap} {
    set starts {}
    dict for {net span} $spans {
        lappend starts [list $net [lindex $span 0]]
    }
    set ends {}
    set tracks {}
    foreach item [lsort -real -index 1 $starts] {
        lassign $item net start
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $gap > $start} {
            incr index
        }
        set end [lindex [dict get $spans $net] 1]
        if {$index == [llength $ends]} {
            lappend ends $end
        } else {
            lset ends $index $end
        }
        dict set tracks $net $index
    }
    return $tracks
}

# metal 1 from a source or drain column up to its track
proc column_riser {device index y} {
    global mcon_overhang
    set x [lindex [dict get $device columns] $index]
    set half [expr {[dict get $device contact] / 2.0 + $mcon_overhang}]
    set top [lindex [dict get $device diff] 3]
    rect m1 [expr {$x - $half}] [expr {$top - 0.2}] [expr {$x + $half}] $y
    via1 $x $y
}

# Join the gate contacts at the bottom of a device and carry them up to the
# track at y in metal 3, which passes over the device's metal 1.
proc gate_riser {device y} {
    global mcon_overhang
    lassign [dict get $device gate] x0 y0 x1 y1
    set x [grid [expr {($x0 + $x1) / 2.0}]]
    set centre [grid [expr {($y0 + $y1) / 2.0}]]
    set bar [expr {[dict get $device contact] / 2.0 + $mcon_overhang}]
    rect m1 $x0 [expr {$centre - $bar}] $x1 [expr {$centre + $bar}]
    via1 $x $centre
    via2 $x $centre
    rect m3 [expr {$x - 0.15}] $centre [expr {$x + 0.15}] $y
    via2 $x $y
}

# Tie the outer column on one side (left or right) to the ring's bottom
# contacts, for a device drawn with botc 1 and viagb. The strap keeps 0.15 um
# from the gate contacts' metal 1 and from the via that gate_riser puts there.
proc column_tie {device side} {
    global mcon_overhang gate_overhang
    lassign [dict get $device gate] gx0 gy0 gx1 gy1
    lassign [dict get $device diff] dx0 dy0 dx1 dy1
    lassign [ring_metal $device bottom] ry0 ry1
    set columns [dict get $device columns]
    set centre [expr {($gx0 + $gx1) / 2.0}]
    if {$side eq "left"} {
        set x [lindex $columns 0]
        set inner [expr {min($gx0 - $gate_overhang, $centre - 0.18) - 0.15}]
        set outer [expr {$inner - 0.26}]
    } else {
        set x [lindex $columns end]
        set inner [expr {max($gx1 + $gate_overhang, $centre + 0.18) + 0.15}]
        set outer [expr {$inner + 0.26}]
    }
    set half [expr {[dict get $device contact] / 2.0 + $mcon_overhang}]
    set overlap [expr {min(max($inner, $outer), $x + $half) - max(min($inner, $outer), $x - $half)}]
    if {$overlap < 0.1} {
        error "tie of [dict get $device name] misses its column"
    }
    rect m1 [expr {min($inner, $outer)}] $ry0 [expr {max($inner, $outer)}] [expr {$dy0 + 0.2}]
}

# Metal 1 between the facing outer columns of two neighbours, across both
# guard rings' li sides.
proc column_jumper {left right} {
    global jumper_width
    lassign [dict get $left diff] a y0 b y1
    lassign [dict get $right diff] a v0 b v1
    set low [expr {max($y0, $v0)}]
    set high [expr {min($y1, $v1)}]
    if {$high - $low < $jumper_width} {
        error "[dict get $left name] and [dict get $right name] have no room for a jumper"
    }
    set y [expr {($low + $high) / 2.0}]
    set half [expr {$jumper_width / 2.0}]
    rect m1 [lindex [dict get $left columns] end] [expr {$y - $half}] \
        [lindex [dict get $right columns] 0] [expr {$y + $half}]
}
