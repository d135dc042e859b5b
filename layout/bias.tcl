source [file join [file dirname [file normalize [info script]]] common.tcl]

# Magic extracts a snake of n runs of r um (res_xhigh_po, 0.35 um wide) as
# n r + 0.13 (n - 1) + 1.2 um long, measured with this Magic on 2 to 30 runs
# of 5 to 80 um. place_resistor counts each bend as one square instead, which
# puts the short snakes drawn here 1.0 to 3.4 % off the design, so their runs
# are drawn to Magic's count. A run on an odd multiple of 0.005 um comes out
# about 0.09 um longer, so runs are kept on the 0.01 um grid.
set snake_width 0.35
set snake_bend 0.13
set snake_ends 1.2

proc snake_run {key runs} {
    global param snake_width snake_bend snake_ends
    if {abs($param($key.w) - $snake_width) > 1e-6} {
        error "$key is $param($key.w) um wide, where snakes are counted for $snake_width um"
    }
    return [expr {($param($key.l) - $snake_ends - ($runs - 1) * $snake_bend) / $runs}]
}

# runs of a snake of key whose run would be as long as run, not rounded
proc snake_runs {key run} {
    global param snake_bend snake_ends
    return [expr {($param($key.l) - $snake_ends + $snake_bend) / ($run + $snake_bend)}]
}

# An entry of param() for place_resistor that draws key as a snake of runs.
# Its l is the run plus the share of the bends that place_resistor takes off.
proc snake_entry {key runs} {
    global param
    set run [format %.2f [snake_run $key $runs]]
    set entry $key.snake
    set param($entry.device) $param($key.device)
    set param($entry.w) $param($key.w)
    set param($entry.l) [expr {$run + ($runs - 1) * $param($key.w) / double($runs)}]
    set param($entry.segments) $runs
    set param($entry.snake) 1
    return $entry
}

# Draw a matched set as one device of the generator whose fingers each have
# their own diffusion (doverlap 0), all inside one guard ring. Each finger is
# one device of the design's w and l, which need nf 1.
proc place_set {name key count x y options} {
    global param
    if {$param($key.nf) != 1} {
        error "$key has nf $param($key.nf), where a set is drawn one finger a device"
    }
    return [place_device $name $key $x $y [concat $options [list w $param($key.w) nf $count doverlap 0]]]
}

# The fingers of a set, left to right, each as a device of its own with the
# set's ring and bounding box.
proc set_fingers {device key count} {
    global param
    set spacing [dict get $::sky130::ruleset diff_spacing]
    set inset [expr {[dict get $::sky130::ruleset diff_surround] + [dict get $::sky130::ruleset contact_size] / 2.0}]
    lassign [dict get $device diff] x0 y0 x1 y1
    lassign [dict get $device bbox] bx0 by0 bx1 by1
    set pitch [expr {($x1 - $x0 + $spacing) / $count}]
    set width [expr {$pitch - $spacing}]
    set diffusion [expr {[string match *pfet* $param($key.device)] ? "pdiff" : "ndiff"}]
    set fingers {}
    for {set k 0} {$k < $count} {incr k} {
        set left [expr {$x0 + $k * $pitch}]
        set window [list [expr {$left - 0.1}] $by0 [expr {$left + $width + 0.1}] $by1]
        set diff [layer_bbox $window $diffusion]
        set gate [layer_bbox $window pc]
        if {$diff eq {} || $gate eq {}} {
            error "finger $k of [dict get $device name] has no diffusion or gate contact"
        }
        if {abs([lindex $diff 2] - [lindex $diff 0] - $width) > 0.01} {
            error "finger $k of [dict get $device name] is [expr {[lindex $diff 2] - [lindex $diff 0]}] um wide, not $width"
        }
        set columns [list [grid [expr {[lindex $diff 0] + $inset}]] [grid [expr {[lindex $diff 2] - $inset}]]]
        lappend fingers [dict merge $device [dict create diff $diff gate $gate columns $columns]]
    }
    return $fingers
}

# Tie the outer column on one side to the ring's top contacts, for a device
# drawn with topc 1 and viagt. This is column_tie turned upside down.
proc column_tie_top {device side} {
    global mcon_overhang gate_overhang
    lassign [dict get $device gate] gx0 gy0 gx1 gy1
    lassign [dict get $device diff] dx0 dy0 dx1 dy1
    lassign [ring_metal $device top] ry0 ry1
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
    rect m1 [expr {min($inner, $outer)}] [expr {$dy1 - 0.2}] [expr {max($inner, $outer)}] $ry1
}

# Metal 1 between the ties of two neighbouring fingers that face each other,
# which would otherwise stand closer than the metal spacing.
proc tie_between {left right side} {
    lassign [dict get $left diff] a y0 b y1
    lassign [ring_metal $left $side] ry0 ry1
    set x0 [lindex [dict get $left columns] end]
    set x1 [lindex [dict get $right columns] 0]
    if {$side eq "top"} {
        rect m1 $x0 [expr {$y1 - 0.2}] $x1 $ry1
    } else {
        rect m1 $x0 $ry0 $x1 [expr {$y0 + 0.2}]
    }
}

# gate contacts onto the ring's metal on the same side
proc gate_tie {device side} {
    lassign [dict get $device gate] x0 y0 x1 y1
    set middle [expr {($x0 + $x1) / 2.0}]
    lassign [ring_metal $device $side] ry0 ry1
    set centre [expr {($y0 + $y1) / 2.0}]
    if {$side eq "top"} {
        rect m1 [expr {$middle - 0.15}] $centre [expr {$middle + 0.15}] $ry1
    } else {
        rect m1 [expr {$middle - 0.15}] $ry0 [expr {$middle + 0.15}] $centre
    }
}

# Vertical wires through the channel as {layer x low high net}. Wires of two
# nets on one layer that are closer than wire_pitch in x must not overlap in
# height, counting their vias.
set verticals {}
set wire_pitch {m1 0.55 m3 0.6}

proc register {layer x y0 y1 net} {
    global verticals
    lappend verticals [list $layer $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $net]
}

proc check_verticals {} {
    global verticals wire_pitch
    foreach a $verticals {
        lassign $a layer x low high net
        foreach b $verticals {
            lassign $b other_layer other_x other_low other_high other_net
            if {$layer ne $other_layer || $net eq $other_net} {
                continue
            }
            if {abs($x - $other_x) < [dict get $wire_pitch $layer] && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
                error "$layer wires of $net and $other_net clash at x = $x and $other_x"
            }
        }
    }
}

# One channel terminal on its track at y: a column or gate of a device, or
# a stack of vias at a point carried in metal 3.
proc connect {terminal net y} {
    lassign $terminal kind
    switch $kind {
        column {
            lassign $terminal kind device index
            set x [lindex [dict get $device columns] $index]
            lassign [dict get $device diff] a b c d
            column_riser $device $index $y
            register m1 $x [expr {min($b, $y)}] [expr {max($d, $y)}] $net
        }
        gate {
            lassign $terminal kind device
            lassign [dict get $device gate] a b c d
            set x [grid [expr {($a + $c) / 2.0}]]
            gate_riser $device $y
            register m3 $x [expr {($b + $d) / 2.0}] $y $net
        }
        stack {
            lassign $terminal kind x start
            via1 $x $start
            via2 $x $start
            rect m3 [expr {$x - 0.15}] $start [expr {$x + 0.15}] $y
            via2 $x $y
            register m3 $x $start $y $net
        }
    }
}

proc terminal_x {terminal} {
    lassign $terminal kind first second
    switch $kind {
        column {
            return [lindex [dict get $first columns] $second]
        }
        gate {
            lassign [dict get $first gate] a b c d
            return [grid [expr {($a + $c) / 2.0}]]
        }
        default {
            return $first
        }
    }
}

# Track of each net in a channel, 0 at the top, by the left-edge rule with
# vertical constraints: the first net of each pair in above takes a higher
# track than the second. Nets on one track keep gap between their spans.
proc channel_tracks {spans above gap} {
    set order {}
    dict for {net span} $spans {
        lappend order [list $net [lindex $span 0]]
    }
    set order [lmap item [lsort -real -index 1 $order] {lindex $item 0}]
    set tracks {}
    set index 0
    while {[dict size $tracks] < [llength $order]} {
        set end -Inf
        set progress 0
        foreach net $order {
            if {[dict exists $tracks $net]} {
                continue
            }
            lassign [dict get $spans $net] start stop
            if {$start < $end + $gap} {
                continue
            }
            set ready 1
            foreach pair $above {
                lassign $pair upper lower
                if {$lower eq $net && !([dict exists $tracks $upper] && [dict get $tracks $upper] < $index)} {
                    set ready 0
                }
            }
            if {$ready} {
                dict set tracks $net $index
                set end $stop
                set progress 1
            }
        }
        if {!$progress} {
            error "the channel's vertical constraints form a cycle"
        }
        incr index
    }
    return $tracks
}

# Pairs of nets whose terminals above and below the channel meet in x on one
# layer, the upper net first.
proc vertical_constraints {upper lower} {
    global wire_pitch
    set above {}
    dict for {net terminals} $upper {
        foreach terminal $terminals {
            set layer [terminal_layer $terminal]
            set x [terminal_x $terminal]
            dict for {other others} $lower {
                if {$other eq $net} {
                    continue
                }
                foreach candidate $others {
                    if {[terminal_layer $candidate] eq $layer
                        && abs([terminal_x $candidate] - $x) < [dict get $wire_pitch $layer]} {
                        lappend above [list $net $other]
                    }
                }
            }
        }
    }
    return [lsort -unique $above]
}

proc terminal_layer {terminal} {
    return [expr {[lindex $terminal 0] eq "column" ? "m1" : "m3"}]
}

proc column_stack {device index} {
    lassign [dict get $device diff] a b c d
    return [list stack [lindex [dict get $device columns] $index] [grid [expr {($b + $d) / 2.0}]]]
}

# channel terminals of the reference set's copies and the reference itself
proc reference_terminals {fingers} {
    lassign $fingers dummy1 copy1 ref copy2 dummy2
    set terminals {}
    foreach {device net} [list $copy1 VBP $ref IREF $copy2 VBPC] {
        dict lappend terminals $net [list column $device 1]
        dict lappend terminals IREF [list gate $device]
    }
    return $terminals
}

proc end_metal {resistors name index} {
    return [dict get [lindex [dict get $resistors $name terminals] $index] metal]
}

# Devices are drawn away from the rest and then moved into place, because
# place_device measures its layers over its whole bounding box.
set clear_y 1000

# Small devices in a row, left to right from x, with the tops of their
# bounding boxes in line and the tallest one's bottom at y.
proc small_row {entries x y options} {
    global clear_y
    set devices {}
    set height 0
    set right $x
    foreach {name key} $entries {
        set device [place_device $name $key $right $clear_y $options]
        lassign [dict get $device bbox] a b c d
        set height [expr {max($height, $d - $b)}]
        set right $c
        lappend devices $device
    }
    set placed {}
    foreach device $devices {
        lassign [dict get $device bbox] a b c d
        lappend placed [move_device $device 0 [expr {$y + $height - $d}]]
    }
    return $placed
}

# A box of the resistors' cell in the bias cell, where the cell is turned a
# quarter clockwise with the lower left corner of its ring at x y.
proc turned {ring x y box} {
    lassign $ring rx0 ry0 rx1 ry1
    lassign $box a b c d
    return [list [expr {$b - $ry0 + $x}] [expr {$rx1 - $c + $y}] [expr {$d - $ry0 + $x}] [expr {$rx1 - $a + $y}]]
}

# Channel terminals of the turned resistors' ends, each a stack of vias on
# the end's own metal 1, from which metal 3 rises to the channel. The nc, pc
# and VDD stacks stand a stack pitch apart along their ends.
set stack_pitch 0.8

proc resistor_ends {ring x y ends} {
    global stack_pitch
    set terminals {}
    set k 0
    foreach net {nc pc VDD} {
        lassign [turned $ring $x $y [dict get $ends $net]] a b c d
        set column [grid [expr {$a + 0.18 + $k * $stack_pitch}]]
        if {$column + 0.18 > $c} {
            error "the end of $net has no room for its via"
        }
        dict lappend terminals $net [list stack $column [grid [expr {($b + $d) / 2.0}]]]
        incr k
    }
    lassign [turned $ring $x $y [dict get $ends VCMREF]] a b c d
    dict lappend terminals VCMREF [list stack [grid [expr {$c - 0.18}]] [grid [expr {($b + $d) / 2.0}]]]
    return $terminals
}

build_cell bias {
    read_params
    set ports {IREF VBP VBPC VBN VBNC VCMREF}

    # devices over the channel face down, the reference set under it faces up
    set up {topc 0 botc 1 viagb 100}
    set down {topc 1 botc 0 viagt 100}
    set pitch 0.7
    set tap_gap 0.2

    # The divider's lower part is one straight run of its own length, and its
    # upper part the odd count of runs that comes nearest to it, which puts
    # both VCMREF ends at the top. The cascode resistors take the least even
    # count of runs that are no longer.
    set run $param(bias.refbottom.l)
    set count [snake_runs bias.reftop $run]
    set runs [dict create reftop [expr {2 * round(($count - 1) / 2.0) + 1}]]
    foreach name {ncasres pcasres} {
        dict set runs $name [expr {2 * int(ceil([snake_runs bias.$name $run] / 2.0))}]
    }
    set entries {}
    foreach name {ncasres pcasres reftop} {
        dict set entries $name [snake_entry bias.$name [dict get $runs $name]]
    }
    set param(bias.refbottom.segments) 1
    dict set entries refbottom bias.refbottom

    # The resistors are drawn upright in a cell of their own, in one substrate
    # ring, and the cell is placed turned a quarter clockwise under the
    # reference set, so that the runs lie along the bias cell.
    load bias_resistors
    set x 0
    foreach name {ncasres pcasres reftop refbottom} {
        set resistor [place_resistor $name [dict get $entries $name] $x 0]
        dict set resistors $name $resistor
        set x [expr {[lindex [dict get $resistor bbox] 2] + $resistor_spacing}]
    }
    set ring [substrate_ring [row_extent [dict values $resistors]] 0.6 {l r}]
    lassign $ring rx0 ry0 rx1 ry1

    # VSS ends onto the ring in local interconnect, VDD ends joined at the
    # bottom and VCMREF ends at the top
    foreach {name index} {ncasres 1 refbottom 0} {
        lassign [dict get [lindex [dict get $resistors $name terminals] $index] contact] a b c d
        rect li $a $ry0 $c $d
    }
    foreach {left first right second} {pcasres 1 reftop 0 reftop 1 refbottom 1} {
        lassign [end_metal $resistors $left $first] a b c d
        lassign [end_metal $resistors $right $second] e f g h
        rect m1 $c [expr {max($b, $f)}] $e [expr {min($d, $h)}]
    }
    set ends [dict create nc [end_metal $resistors ncasres 0] pc [end_metal $resistors pcasres 0] \
                  VDD [end_metal $resistors pcasres 1] VCMREF [end_metal $resistors refbottom 1]]
    load bias

    # PMOS set on the left: dummies outside, the diode between its copies
    set pset [place_set pset bias.pdiode 5 0 $clear_y $down]
    lassign [dict get $pset bbox] a b c d
    set pset [move_device $pset [expr {-$a}] [expr {-$b}]]
    lassign [set_fingers $pset bias.pdiode 5] pdummy1 pcopy1 pdiode pcopy2 pdummy2
    set terminals {}
    foreach device [list $pdummy1 $pdummy2] {
        column_tie_top $device left
        column_tie_top $device right
        gate_tie $device top
    }
    foreach {device net} [list $pcopy1 VBNC $pdiode VBP $pcopy2 VBN] {
        column_tie_top $device left
        dict lappend terminals $net [list column $device 1]
        dict lappend terminals VBP [list gate $device]
    }
    tie_between $pdummy1 $pcopy1 top
    dict lappend terminals VDD [list column $pdummy2 1]
    lassign [dict get $pset bbox] px0 py0 px1 py1

    # Right of it the NMOS stand with their tops in line, and over them the
    # PMOS cascode diode and clamps with their tops in line with the set's.
    set lower [small_row {ncas bias.ncasdiode sink bias.sinkdiode clamppcn bias.clampn clamprefn bias.clampn} \
                   [expr {$px1 + $tap_gap}] 0 $down]
    lassign $lower ncas sink clamppcn clamprefn
    set upper [small_row {pcas bias.pcasdiode clampncp bias.clampp clamprefp bias.clampp} \
                   [expr {$px1 + $tap_gap}] 0 $down]
    set upper [lmap device $upper {move_device $device 0 [expr {$py1 - [lindex [row_extent $upper] 3]}]}]
    lassign $upper pcas clampncp clamprefp
    if {[lindex [row_extent $upper] 1] - [lindex [row_extent $lower] 3] < $rail_width + 1.0} {
        error "the PMOS over the NMOS leave no room for the NMOS rail"
    }

    # The upper row's metal 3 risers must keep clear of the gate risers of
    # the NMOS under them, so the row moves right in steps until they do.
    set below [lmap device [list $ncas $sink] {
        lassign [dict get $device gate] a b c d
        expr {($a + $c) / 2.0}
    }]
    for {set step 0} {$step <= 40} {incr step} {
        set risers [list [lindex [dict get $pcas columns] 0] [lindex [dict get $pcas columns] 1] \
                        [lindex [dict get $clampncp columns] 0] [lindex [dict get $clamprefp columns] 0]]
        lassign [dict get $pcas gate] a b c d
        lappend risers [expr {($a + $c) / 2.0}]
        set clash 0
        foreach x $risers {
            foreach other $below {
                if {abs($x - $other) < 0.8} {
                    set clash 1
                }
            }
        }
        if {!$clash} {
            break
        }
        if {$step == 40} {
            error "the cascode diode and the clamps find no place clear of the NMOS gates"
        }
        set upper [lmap device $upper {move_device $device 0.5 0}]
        lassign $upper pcas clampncp clamprefp
    }

    # their ties, drains and gates
    dict lappend terminals VBNC [list column $ncas 0] [list gate $ncas]
    dict lappend terminals nc [list column $ncas 1]
    column_tie_top $sink left
    dict lappend terminals VBN [list column $sink 1] [list gate $sink]
    foreach {device side index net} [list $clamppcn right 0 pc $clamprefn left 1 VCMREF] {
        column_tie_top $device $side
        gate_tie $device top
        dict lappend terminals $net [list column $device $index]
    }
    foreach {device net} [list $clampncp nc $clamprefp VCMREF] {
        column_tie_top $device right
        gate_tie $device top
        dict lappend terminals $net [column_stack $device 0]
    }
    dict lappend terminals VBPC [column_stack $pcas 0] [list gate $pcas]
    dict lappend terminals pc [column_stack $pcas 1]

    # VDD: one rail over the set and the PMOS beside it
    lassign [ring_metal $pset top] prail
    foreach device $upper {
        if {abs([lindex [ring_metal $device top] 0] - $prail) > 0.01} {
            error "[dict get $device name] has its ring's top out of line with the PMOS set's"
        }
    }
    rect m1 [lindex [dict get $pset ring] 0] $prail [lindex [dict get $clamprefp ring] 2] [expr {$prail + $rail_width}]
    port_label VDD m1 [expr {[lindex [dict get $pset ring] 0] + 0.5}] [expr {$prail + $rail_width / 2.0}]
    rect nwell {*}[dict get $pset bbox]
    set well [row_extent $upper]
    rect nwell {*}$well
    # one well under the set and the PMOS beside it, which would stand under 1.27 um apart
    rect nwell $px1 [lindex $well 1] [lindex $well 0] [lindex $well 3]

    # VSS: the NMOS rail runs to a strap down the right side
    set vss_strap [grid [expr {[lindex [row_extent $lower] 2] + 0.3 + 0.145}]]
    lassign [ring_metal $clamprefn top] nrail
    rect m1 [lindex [dict get $ncas ring] 0] $nrail [expr {$vss_strap + 0.145}] [expr {$nrail + $rail_width}]

    # Reference set under the channel, its ring's right side under the
    # strap. It is lowered once the channel's depth is known.
    set nset [place_set nset bias.ref 5 0 $clear_y $up]
    set nset [move_device $nset [expr {$vss_strap - ([lindex [dict get $nset ring] 2] - 0.085)}] 0]
    set bottom_terminals [reference_terminals [set_fingers $nset bias.ref 5]]

    # The resistors lie under the set, their VCMREF riser 1 um right of its
    # ring so that it passes clear of the set.
    lassign [turned $ring 0 0 [dict get $ends VCMREF]] a b c d
    set resistors_x [expr {[lindex [dict get $nset ring] 2] + 1.0 - [grid [expr {$c - 0.18}]]}]
    dict for {net items} [resistor_ends $ring $resistors_x 0 $ends] {
        dict lappend bottom_terminals $net {*}$items
    }

    # channel tracks, from the top row down
    set spans {}
    foreach net [lsort -unique [concat [dict keys $terminals] [dict keys $bottom_terminals]]] {
        set xs {}
        foreach source [list $terminals $bottom_terminals] {
            if {[dict exists $source $net]} {
                foreach terminal [dict get $source $net] {
                    lappend xs [terminal_x $terminal]
                }
            }
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - ($net in $ports ? 0.9 : 0.3)}]
        dict set spans $net [list $left [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set tracks [channel_tracks $spans [vertical_constraints $terminals $bottom_terminals] 0.4]
    set count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
    set top [expr {$py0 - 0.6 - $track_width / 2.0}]
    set lowest [expr {$top - ($count - 1) * $pitch}]

    # reference set under the lowest track, sources and dummies tied
    set nset [move_device $nset 0 [expr {$lowest - $track_width / 2.0 - 0.6 - [lindex [dict get $nset bbox] 3]}]]
    set fingers [set_fingers $nset bias.ref 5]
    lassign $fingers ndummy1 refcopy1 ref refcopy2 ndummy2
    set bottom_terminals [reference_terminals $fingers]
    foreach device [list $refcopy1 $ref $refcopy2] {
        column_tie $device left
    }
    foreach device [list $ndummy1 $ndummy2] {
        column_tie $device left
        column_tie $device right
        gate_tie $device bottom
    }
    tie_between $ndummy1 $refcopy1 bottom
    lassign [ring_metal $nset bottom] rail_bottom rail_top
    lassign [dict get $nset bbox] nx0 ny0 nx1 ny1
    rect m1 $nx0 [expr {$rail_top - $rail_width}] $nx1 $rail_top
    port_label VSS m1 [expr {$nx0 + 0.5}] [expr {$rail_top - $rail_width / 2.0}]

    # VSS strap from the NMOS rail to the reference set's rail
    rect m1 [expr {$vss_strap - 0.145}] [expr {$rail_top - $rail_width}] [expr {$vss_strap + 0.145}] \
        [expr {$nrail + $rail_width}]
    register m1 $vss_strap $rail_top $nrail VSS

    # Resistors under the set, their ring 0.4 um from its ring and joined to
    # its rail in metal 1. The cell is placed clear of everything first and
    # then moved by its ring, since its box reaches past the ring.
    set resistors_y [expr {[lindex [dict get $nset ring] 1] - 0.4 - ($rx1 - $rx0)}]
    box values $resistors_x [expr {$resistors_y - 100}] $resistors_x [expr {$resistors_y - 100}]
    getcell bias_resistors 90
    identify resistors
    select cell resistors
    set area [box values]
    expand
    lassign [layer_bbox $area psd] a b c d
    select cell resistors
    move e [grid [expr {$resistors_x - $a}]]um
    move n [grid [expr {$resistors_y - $b}]]um
    select clear
    lassign [turned $ring $resistors_x $resistors_y $ring] a b c d
    rect m1 [expr {max($a, $nx0)}] [expr {$d - 0.3}] [expr {min($c, $nx1)}] [expr {$rail_top - $rail_width}]
    dict for {net items} [resistor_ends $ring $resistors_x $resistors_y $ends] {
        dict lappend bottom_terminals $net {*}$items
    }

    dict for {net index} $tracks {
        set y [expr {$top - $index * $pitch}]
        lassign [dict get $spans $net] a b
        track m2 $y $a $b
        if {$net in $ports} {
            port_label $net m2 [expr {$a + 0.3}] $y
        }
        foreach source [list $terminals $bottom_terminals] {
            if {[dict exists $source $net]} {
                foreach terminal [dict get $source $net] {
                    connect $terminal $net $y
                }
            }
        }
    }
    check_verticals
}
