source [file join [file dirname [file normalize [info script]]] common.tcl]

set track_width 0.4
set channel_pitch 0.7
# at 0.6 um the channels' outer tracks shorted nets of the pair in LVS
set channel_margin 0.8
set plate_margin 2.0
set device_gap 0.6
set lane_pitch 0.8

# matched rows

proc finger_sides {singles pairs} {
    set sides [list [lindex $singles 0]]
    foreach side $pairs {
        lappend sides $side $side
    }
    if {[llength $singles] > 1} {
        lappend sides [lindex $singles 1]
    }
    return $sides
}

proc centroid_gap {sides} {
    set sum(A) 0.0
    set sum(B) 0.0
    set count(A) 0
    set count(B) 0
    set k 0
    foreach side $sides {
        set sum($side) [expr {$sum($side) + $k}]
        incr count($side)
        incr k
    }
    return [expr {abs($sum(A) / $count(A) - $sum(B) / $count(B))}]
}

# Sides of the live fingers of a row holding a fingers of A and b of B on
# one diffusion. Neighbours that share a drain are of one side, so the
# fingers come in pairs between source columns, with a single finger at
# each end that has a drain column outside. The pairs start alternating and
# swaps that bring the two centroids closer are kept.
proc interleave {a b} {
    if {($a + $b) % 2} {
        set singles [list [expr {$a % 2 ? "A" : "B"}]]
    } elseif {$a % 2} {
        set singles {A B}
    } else {
        set singles {A A}
    }
    array set left [list A $a B $b]
    foreach side $singles {
        incr left($side) -1
    }
    set pairs {}
    set count(A) [expr {$left(A) / 2}]
    set count(B) [expr {$left(B) / 2}]
    set next [expr {[lindex $singles 0] eq "A" ? "B" : "A"}]
    while {$count(A) + $count(B) > 0} {
        if {$count($next) == 0} {
            set next [expr {$next eq "A" ? "B" : "A"}]
        }
        lappend pairs $next
        incr count($next) -1
        set next [expr {$next eq "A" ? "B" : "A"}]
    }

    set best [centroid_gap [finger_sides $singles $pairs]]
    set improved 1
    while {$improved} {
        set improved 0
        for {set i 0} {$i < [llength $pairs]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $pairs]} {incr j} {
                if {[lindex $pairs $i] eq [lindex $pairs $j]} {
                    continue
                }
                set trial $pairs
                lset trial $i [lindex $pairs $j]
                lset trial $j [lindex $pairs $i]
                set gap [centroid_gap [finger_sides $singles $trial]]
                if {$gap < $best - 1e-9} {
                    set pairs $trial
                    set best $gap
                    set improved 1
                }
            }
        }
    }
    return [finger_sides $singles $pairs]
}

# Nets of the columns of a matched row with one dummy finger at each end.
# Live finger j lies between columns j + 1 and j + 2; odd columns are
# drains and even ones the shared source. The dummies' outer columns take
# the net of their inner ones, so each dummy is shorted.
proc matched_columns {sides drains source} {
    set count [llength $sides]
    set nets {}
    for {set k 1} {$k <= $count + 1} {incr k} {
        if {$k % 2 == 0} {
            lappend nets $source
        } else {
            set finger [expr {min($k - 1, $count - 1)}]
            lappend nets [dict get $drains [lindex $sides $finger]]
        }
    }
    return [concat [lindex $nets 0] $nets [lindex $nets end]]
}

# terminals

# A terminal is {net direction x y layer}: a riser from y up to the channel
# above or a stub from y down to the channel below, in the given layer.
proc column_terminals {device nets} {
    set top [expr {[lindex [dict get $device diff] 3] - 0.2}]
    set terminals {}
    foreach x [dict get $device columns] net $nets {
        lappend terminals [list $net up $x $top m1]
    }
    return $terminals
}

# riser from the top of the ring's left side, which carries metal 1
proc ring_terminal {device net} {
    lassign [dict get $device ring] x0 y0 x1 y1
    set side [layer_bbox [list $x0 $y0 [expr {$x0 + 0.3}] $y1] m1]
    if {$side eq {}} {
        error "ring of [dict get $device name] has no metal 1 on its left side"
    }
    set x [expr {([lindex $side 0] + [lindex $side 2]) / 2.0}]
    return [list $net up $x [expr {[lindex $side 3] - 0.3}] m1]
}

proc gate_centre {device} {
    lassign [dict get $device gate] x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# All fingers on one gate net: one stub down, with a bar over the contacts
# that is drawn with the stub.
proc gate_terminal {device net} {
    global mcon_overhang
    lassign [dict get $device gate] x0 y0 x1 y1
    set y [gate_centre $device]
    set bar [expr {[dict get $device contact] / 2.0 + $mcon_overhang}]
    return [list $net down [grid [expr {($x0 + $x1) / 2.0}]] $y m1 \
                [list $x0 [expr {$y - $bar}] $x1 [expr {$y + $bar}]]]
}

# one stub from each finger's contact, to the net of its side
proc finger_terminals {device gates} {
    set columns [dict get $device columns]
    set y [gate_centre $device]
    set terminals {}
    set k 0
    foreach net $gates {
        set x [grid [expr {([lindex $columns $k] + [lindex $columns [expr {$k + 1}]]) / 2.0}]]
        lappend terminals [list $net down $x $y m1]
        incr k
    }
    return $terminals
}

# rows

set mos_options {topc 0 botc 1 viagb 0 viagt 0 viagl 100 viagr 100}

proc supply_of {key} {
    global param
    return [expr {[string match *pfet* $param($key.device)] ? "VDD" : "VSS"}]
}

# Device entries of a row:
#   mos NAME KEY GATE EVEN ODD
#   matched NAME KEY A B GATE_A GATE_B DRAIN_A DRAIN_B SOURCE BULK
# Each is placed with its ring top at y, left to right from x. Returns the
# devices and their terminals.
proc place_row {entries x y} {
    global mos_options device_gap
    set devices {}
    set terminals {}
    foreach entry $entries {
        set kind [lindex $entry 0]
        if {$kind eq "mos"} {
            lassign $entry kind name key gate even odd
            set device [place_device $name $key $x 0 $mos_options]
            set nets {}
            for {set k 0} {$k < [llength [dict get $device columns]]} {incr k} {
                lappend nets [expr {$k % 2 ? $odd : $even}]
            }
            set bulk [supply_of $key]
        } elseif {$kind eq "matched"} {
            lassign $entry kind name key a b gate_a gate_b drain_a drain_b source bulk width
            set sides [interleave $a $b]
            set nets [matched_columns $sides [dict create A $drain_a B $drain_b] $source]
            set gates [list [lindex $nets 0]]
            foreach side $sides {
                lappend gates [expr {$side eq "A" ? $gate_a : $gate_b}]
            }
            lappend gates [lindex $nets end]
            set options [concat $mos_options [list nf [llength $gates]]]
            if {$width ne ""} {
                lappend options w $width
            }
            set device [place_device $name $key $x 0 $options]
            puts "$name fingers: D [join $sides {}] D, centroid gap [format %.3f [centroid_gap $sides]] fingers"
        } else {
            error "unknown row entry $kind"
        }
        set device [move_device $device 0 [expr {$y - [lindex [dict get $device ring] 3]}]]
        lappend devices $device
        set terminals [concat $terminals [column_terminals $device $nets] \
                           [list [ring_terminal $device $bulk]]]
        if {$kind eq "mos"} {
            lappend terminals [gate_terminal $device $gate]
        } else {
            set terminals [concat $terminals [finger_terminals $device $gates]]
        }
        set x [expr {[lindex [dict get $device bbox] 2] + $device_gap}]
    }
    return [list $devices $terminals]
}

proc move_terminal {terminal dy} {
    lset terminal 3 [expr {[lindex $terminal 3] + $dy}]
    if {[llength $terminal] > 5} {
        lassign [lindex $terminal 5] x0 y0 x1 y1
        lset terminal 5 [list $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]]
    }
    return $terminal
}

# nets that the gates of a row take down to the channel below
proc row_gate_nets {entries} {
    set nets {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "mos"} {
            lappend nets [lindex $entry 3]
        } else {
            lassign $entry kind name key a b gate_a gate_b drain_a drain_b source bulk
            set columns [matched_columns [interleave $a $b] [dict create A $drain_a B $drain_b] $source]
            lappend nets $gate_a $gate_b [lindex $columns 0] [lindex $columns end]
        }
    }
    return [lsort -unique $nets]
}

proc row_nets {entries} {
    set nets {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "mos"} {
            lassign $entry kind name key gate even odd
            lappend nets $even $odd [supply_of $key]
        } else {
            lassign $entry kind name key a b gate_a gate_b drain_a drain_b source bulk
            lappend nets $drain_a $drain_b $source $bulk
        }
    }
    return [lsort -unique $nets]
}

# channels

proc section_nets {terminals direction} {
    set nets {}
    foreach terminal $terminals {
        if {[lindex $terminal 1] eq $direction} {
            lappend nets [lindex $terminal 0]
        }
    }
    return [lsort -unique $nets]
}

set bias_nets {VBN VBNC VBP VBPC VCMREF}

# Order of a section's tracks from the bottom: the bias nets between VSS
# and VDD, then the signals. Coupling from the outputs onto the bias nets,
# which gate the sinks and the sources, took 5 degrees off the common-mode
# loop, so where no supply separates them an empty track ({}) does.
proc track_order {nets} {
    global bias_nets
    set groups [list [lsearch -all -inline $nets VSS] \
                    [lsort [lmap net $nets {expr {$net in $bias_nets ? $net : [continue]}}]] \
                    [lsearch -all -inline $nets VDD] \
                    [lsort [lmap net $nets {expr {$net in [concat $bias_nets VDD VSS] ? [continue] : $net}}]]]
    set order {}
    set previous {}
    foreach group $groups {
        if {$group eq {}} {
            continue
        }
        if {$previous ne {} && $previous ni {VDD VSS} && [lindex $group 0] ni {VDD VSS}} {
            lappend order {}
        }
        set order [concat $order $group]
        set previous [lindex $group end]
    }
    return $order
}

# Tracks of a channel, from the bottom, as net and slot. A stub coming
# down from the row above must end above any riser of another net coming up
# under it from the row below, so its net's slot is higher. Nets that run to
# the lanes take a slot each in track_order's order; a local net shares the
# lowest slot that it fits, with 1 um to its neighbours. Returns the slots
# and their count.
proc channel_tracks {upper lower lane_nets} {
    global bias_nets
    set terminals [concat $upper $lower]
    set nets [lsort -unique [lmap t $terminals {lindex $t 0}]]
    foreach net $nets {
        set below($net) {}
        set xs [lmap t $terminals {expr {[lindex $t 0] eq $net ? [lindex $t 2] : [continue]}}]
        set span($net) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] \
                            [expr {$net in $lane_nets ? Inf : [tcl::mathfunc::max {*}$xs] + 0.5}]]
    }
    foreach stub $upper {
        lassign $stub high - x0 - layer0
        foreach riser $lower {
            lassign $riser low - x1 - layer1
            if {$high ne $low && $layer0 eq "m1" && $layer1 eq "m1" && abs($x0 - $x1) < 0.6} {
                lappend below($high) $low
            }
        }
    }

    set remaining [lsearch -all -inline -not -exact [track_order $nets] {}]
    set slots {}
    set occupants {}
    set last_lane {}
    while {[llength $remaining]} {
        set next {}
        foreach net $remaining {
            if {[llength [lmap low $below($net) {expr {[dict exists $slots $low] ? [continue] : $low}}]] == 0} {
                set next $net
                break
            }
        }
        if {$next eq {}} {
            error "vertical constraints of a channel form a cycle among $remaining"
        }
        set remaining [lsearch -all -inline -not -exact $remaining $next]
        set floor 0
        foreach low $below($next) {
            set floor [expr {max($floor, [dict get $slots $low] + 1)}]
        }
        lassign $span($next) a b
        set chosen {}
        if {$next ni $lane_nets} {
            for {set k $floor} {$k < [llength $occupants]} {incr k} {
                set free [expr {[lindex $occupants $k] ne "reserved"}]
                foreach other [lindex $occupants $k] {
                    if {$other eq "reserved"} {
                        continue
                    }
                    lassign $span($other) c d
                    if {$a < $d && $c < $b} {
                        set free 0
                    }
                }
                if {$free} {
                    set chosen $k
                    break
                }
            }
        } elseif {$last_lane ne {} && ($last_lane in $bias_nets) != ($next in $bias_nets)
                  && $last_lane ni {VDD VSS} && $next ni {VDD VSS}} {
            lappend occupants reserved
        }
        if {$chosen eq {}} {
            set chosen [expr {max($floor, [llength $occupants])}]
            while {[llength $occupants] <= $chosen} {
                lappend occupants {}
            }
        }
        lset occupants $chosen [concat [lindex $occupants $chosen] [list $next]]
        dict set slots $next $chosen
        if {$next in $lane_nets} {
            set last_lane $next
        }
    }
    return [list $slots [llength $occupants]]
}

# Draw a terminal's riser or stub to its track and drop the vias there.
proc connect_terminal {terminal track} {
    lassign $terminal net direction x y layer bar
    if {$bar ne {}} {
        rect m1 {*}$bar
    }
    set low [expr {min($y, $track)}]
    set high [expr {max($y, $track)}]
    switch $layer {
        m1 {
            rect m1 [expr {$x - 0.145}] $low [expr {$x + 0.145}] $high
            via1 $x $track
        }
        m3 {
            rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
            via2 $x $track
        }
        m4 {
            rect m4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
            via3 $x $track
            via2 $x $track
        }
    }
}

# resistors with their end nets, and capacitors with their columns of
# units and their plates' nets, top first
set resistor_entries {
    sense1 ota.sense_run SENSEP cms
    divide ota.divide_run cms VSS
    sense2 ota.sense_run SENSEN cms
}
set capacitor_entries {
    miller1 ota.miller 1 xp OUTP
    miller2 ota.miller 1 xn OUTN
    trimcap ota.trimcap 2 sint VSS
    dividecap ota.dividecap 1 cms VSS
    sensecap1 ota.sensecap 1 cms SENSEP
    sensecap2 ota.sensecap 1 cms SENSEN
}

# Sense resistors as snakes whose runs are each one divide resistor long,
# with the divide resistor between them, in one substrate ring whose lower
# left corner is at x y. Returns the ring and the terminals, which go down.
proc place_resistors {x y} {
    global param resistor_entries
    set run $param(ota.divide.l)
    set runs [expr {round($param(ota.sense.l) / $run)}]
    if {abs($runs * $run - $param(ota.sense.l)) > 0.01 || $runs % 2} {
        error "ota.sense of $param(ota.sense.l) um is no even number of $run um runs"
    }
    foreach {key count} [list sense $runs divide 1] {
        foreach field {device w} {
            set param(ota.${key}_run.$field) $param(ota.$key.$field)
        }
        set param(ota.${key}_run.l) $run
        set param(ota.${key}_run.segments) $count
        set param(ota.${key}_run.snake) [expr {$count > 1}]
    }

    set terminals {}
    set x [expr {$x + 0.6 + 0.17}]
    set y [expr {$y + 0.6 + 0.17}]
    foreach {name key first second} $resistor_entries {
        set resistor [place_resistor $name $key $x $y]
        dict set resistors $name $resistor
        lassign [dict get $resistor bbox] x0 y0 x1 y1
        foreach end [dict get $resistor terminals] net [list $first $second] {
            lassign [dict get $end metal] a b c d
            set centre [grid [expr {($a + $c) / 2.0}]]
            if {$b > ($y0 + $y1) / 2.0} {
                # the top end of a straight resistor comes down beside its body
                set centre [grid [expr {$x1 + 0.75}]]
                rect m1 [expr {($a + $c) / 2.0}] [expr {$d - 0.3}] [expr {$centre + 0.145}] $d
                rect m1 [expr {$centre - 0.145}] [expr {$y0 - 0.2}] [expr {$centre + 0.145}] $d
                set b [expr {$y0 - 0.3}]
            }
            lappend terminals [list $net down $centre [expr {$b + 0.1}] m1]
        }
        set x [expr {$x1 + 1.5}]
    }
    set ring [substrate_ring [row_extent [dict values $resistors]] 0.6 {l r}]
    lassign $ring rx0 ry0 rx1 ry1
    set side [layer_bbox [list $rx0 $ry0 [expr {$rx0 + 0.3}] $ry1] m1]
    lappend terminals [list VSS down [expr {([lindex $side 0] + [lindex $side 2]) / 2.0}] \
                           [expr {[lindex $side 1] + 0.3}] m1]
    return [list $ring $terminals]
}

# Capacitors left to right, ending at x1 or starting at x0 if they would
# reach left of it, with their bottoms at y; the trim capacitor is four
# units. Returns their boxes and their terminals, which go down, the bottom
# plate's in metal 3 and the top plate's in metal 4.
proc place_capacitors {x0 x1 y} {
    global param capacitor_entries
    foreach key {miller sensecap dividecap} {
        set param(ota.$key.count) 1
    }
    set param(ota.trimcap.count) 4
    set entries $capacitor_entries

    # the generator's box is each column's side and 1.86 um, with 1.2 um between columns
    set gap 3.0
    set width [expr {-$gap}]
    foreach {name key columns top bottom} $entries {
        set width [expr {$width + $columns * ($param($key.w) + 1.86) + ($columns - 1) * 1.2 + $gap}]
    }
    set x [expr {max($x0, $x1 - $width)}]
    set x1 [expr {$x + $width}]

    set boxes {}
    set terminals {}
    foreach {name key columns top bottom} $entries {
        set capacitor [place_capacitor $name $key $x $y $columns 0]
        lassign [dict get $capacitor bottom] bx0 by0 bx1 by1
        lappend terminals [list $bottom down [grid [expr {$bx0 + 1.0}]] [expr {$by0 + 0.5}] m3]
        lassign [lindex [dict get $capacitor contacts] 0] tx0 ty0 tx1 ty1
        lappend terminals [list $top down [grid [expr {($tx0 + $tx1) / 2.0}]] [expr {$ty0 + 0.5}] m4]
        lappend boxes [dict get $capacitor bbox]
        set x [expr {[lindex [dict get $capacitor bbox] 2] + $gap}]
    }
    if {abs($x - $gap - $x1) > 0.5} {
        error "capacitors end at [expr {$x - $gap}] rather than $x1"
    }
    return [list $boxes $terminals]
}

# ota

build_cell ota {
    read_params
    set ports {INP INN OUTP OUTN SENSEP SENSEN VBP VBPC VBN VBNC VCMREF VDD VSS}
    set bulk [expr {$param(ota.pair_bulk) eq "vdd" ? "VDD" : "tail"}]

    # the common-mode loop's devices at the right ends of the rows, next
    # to the lanes, to keep its high-impedance nets short
    set pmos_row {
        {mos clampinpp ota.clampp VDD INP VDD}
        {mos clampinnp ota.clampp VDD INN VDD}
        {mos source1 ota.source VBP VDD OUTP}
        {mos casp1 ota.casp VBPC yp xp}
        {matched load ota.load 2 2 VBP VBP yp yn VDD VDD}
        {mos casp2 ota.casp VBPC yn xn}
        {mos source2 ota.source VBP VDD OUTN}
        {mos tail ota.tail VBP VDD tail}
        {mos steer ota.steer vtc VDD tail}
        {mos steerdiode ota.steerdiode vtc VDD vtc}
        {mos cmtail ota.cmtail VBP VDD etail}
        {mos trimtail ota.trimtail VBP VDD stail}
        {mos cmpair2 ota.cmpair VCMREF etail eb}
        {mos cmpair1 ota.cmpair cms etail ea}
        {mos clampcmsp ota.clampp VDD cms VDD}
    }
    # The pair's fingers are drawn in halves on two rows, so that no point
    # of its diffusion lies 15 um or more from a tap (LU.3).
    set half [grid [expr {double($param(ota.pair.w)) / $param(ota.pair.nf) / 2.0}]]
    if {$half > 26.0} {
        error "the pair's half fingers of $half um reach 15 um from the rings"
    }
    set pair_row [list [list matched pair ota.pair $param(ota.pair.nf) $param(ota.pair.nf) \
                            INP INN fp fn tail $bulk $half]]
    # the lower row swaps the sides, which cancels what is left of the
    # centroids' gap in one row
    set pair_lower [list [list matched pairb ota.pair $param(ota.pair.nf) $param(ota.pair.nf) \
                              INN INP fn fp tail $bulk $half]]
    set sink_a [expr {($param(ota.sink.nf) + 1) / 2}]
    set sink_b [expr {$param(ota.sink.nf) - $sink_a}]
    set nmos_upper [list \
        [list matched sinka ota.sink $sink_a $sink_b VBN VBN fp fn VSS VSS] \
        {mos casn1 ota.casn VBNC fp xp} \
        {mos casn2 ota.casn VBNC fn xn} \
        {mos drive1 ota.drive xp VSS OUTP} \
        {mos drive2 ota.drive xn VSS OUTN} \
        {mos clampinpn ota.clampn VSS INP VSS} \
        {mos clampinnn ota.clampn VSS INN VSS} \
        {mos cmcas ota.cmcas VBNC xc vtc} \
        {mos clampcmsn ota.clampn VSS cms VSS}]
    set nmos_lower [list \
        [list matched sinkb ota.sink $sink_b $sink_a VBN VBN fp fn VSS VSS] \
        {mos trim ota.trim sint VSS xc} \
        {mos cmmirror ota.cmmirror eb VSS xc} \
        {mos cmload2 ota.cmload eb VSS eb} \
        {mos cmload1 ota.cmload ea VSS ea}]
    # The trim pair and its loads are matched in common centroid, each side
    # split into an even number of fingers, in a row of their own under the
    # pair. Side A takes the outer fingers, so the dummies sit on sint, which
    # holds the trim capacitor, and not on the diode node sd.
    foreach key {trimpair trimload} {
        set split($key) [expr {$param(ota.$key.nf) + $param(ota.$key.nf) % 2}]
        set finger($key) [grid [expr {double($param(ota.$key.w)) / $split($key)}]]
    }
    set trim_row [list \
        [list matched trimload ota.trimload $split(trimload) $split(trimload) \
             sd sd sint sd VSS VSS $finger(trimload)] \
        [list matched trimpair ota.trimpair $split(trimpair) $split(trimpair) \
             VCMREF cms sint sd stail VDD $finger(trimpair)]]
    set rows [list $pmos_row $pair_row $pair_lower $trim_row $nmos_upper $nmos_lower]
    # The capacitors lie over the pair's rows. Over the sinks, their bottom
    # plates coupled the outputs onto VBN and took 6 degrees off the
    # common-mode loop after extraction.
    set capacitor_row 3

    # Rows downwards, each under a channel that holds the stubs of the row
    # above in its upper part and the risers of its own row in its lower
    # part. The resistors stand right of the pair's rows and the capacitors
    # over both, all with their terminals going down.
    # nets of each channel, and those met in more than one, with the
    # ports, which run to the lanes
    set passive_nets {}
    foreach {name key first second} $resistor_entries {
        lappend passive_nets $first $second
    }
    foreach {name key columns top bottom} $capacitor_entries {
        lappend passive_nets $top $bottom
    }
    set count [dict create]
    set above {}
    set index 0
    foreach entries [concat $rows [list {}]] {
        set channel [lsort -unique [concat $above [row_nets $entries]]]
        foreach net $channel {
            dict incr count $net
        }
        incr index
        set above [row_gate_nets $entries]
        if {$index == $capacitor_row} {
            set above [concat $above $passive_nets]
        }
    }
    set lane_nets [lsort -unique [concat $ports [dict keys [dict filter $count script {net times} {expr {$times > 1}}]]]]

    # Each row is drawn clear of everything, its channel's tracks are
    # assigned from the terminals, and then it is moved under the channel.
    set sections {}
    set terminals {}
    set y 0
    set all_devices {}
    set passives {}
    set index 0
    foreach entries $rows {
        set upper [lsearch -all -inline -index 1 $terminals down]
        set clear 1000.0
        lassign [place_row $entries 0 $clear] devices terminals
        set lower [lsearch -all -inline -index 1 $terminals up]
        lassign [channel_tracks $upper [lmap t $lower {move_terminal $t -$clear}] $lane_nets] slots count
        set bottom [expr {$y - $channel_margin - $count * $channel_pitch}]
        puts "channel above row [expr {$index + 1}]: [dict size $slots] nets on $count tracks, [llength [lmap n [dict keys $slots] {expr {$n in $lane_nets ? $n : [continue]}}]] to lanes"
        set row_top [expr {$bottom - $channel_margin}]
        set dy [expr {$row_top - $clear}]
        set devices [lmap device $devices {move_device $device 0 $dy}]
        set terminals [lmap t $terminals {move_terminal $t $dy}]
        set lower [lsearch -all -inline -index 1 $terminals up]
        set tracks [dict map {net slot} $slots {grid [expr {$bottom + ($slot + 0.5) * $channel_pitch}]}]
        lappend sections [list $tracks [concat $upper $lower]]
        set all_devices [concat $all_devices $devices]
        lassign [row_extent $devices] dx0 dy0 dx1 dy1
        lappend row_boxes [list $dx0 $dy0 $dx1 $dy1]
        lappend row_devices $devices

        # one well over each run of PMOS in the row
        set group {}
        foreach entry $entries device $devices {
            if {[string match *pfet* $param([lindex $entry 2].device)]} {
                lappend group $device
                continue
            }
            if {[llength $group]} {
                rect nwell {*}[row_extent $group]
            }
            set group {}
        }
        if {[llength $group]} {
            rect nwell {*}[row_extent $group]
        }

        incr index
        if {$index == 3} {
            # The resistors reach up beside the PMOS row, so they stand right
            # of its devices as well as of the pair.
            set x [expr {max($dx1, [lindex [row_extent [lindex $row_devices 0]] 2]) + 2.0}]
            lassign [place_resistors $x $dy0] ring resistor_terminals
            lappend passives $ring
            set terminals [concat $terminals $resistor_terminals]
        }
        if {$index == $capacitor_row} {
            # the capacitors may also lie over the resistors, which no rule forbids
            set right [expr {max([lindex $row_boxes end 2], [lindex $row_boxes end-1 2], [lindex $ring 2])}]
            lassign [place_capacitors [lindex $row_boxes end 0] $right $dy0] boxes capacitor_terminals
            set passives [concat $passives $boxes]
            set terminals [concat $terminals $capacitor_terminals]
        }
        set low [tcl::mathfunc::min {*}[lmap t [lsearch -all -inline -index 1 $terminals down] {lindex $t 3}]]
        foreach box $passives {
            set low [expr {min($low, [lindex $box 1])}]
        }
        set y [expr {min($low - 0.3, $dy0)}]
        if {$index == $capacitor_row} {
            set y [expr {$y - $plate_margin}]
        }
    }
    set upper [lsearch -all -inline -index 1 $terminals down]
    lassign [channel_tracks $upper {} $lane_nets] slots count
    set bottom [expr {$y - $channel_margin - $count * $channel_pitch}]
    set tracks [dict map {net slot} $slots {grid [expr {$bottom + ($slot + 0.5) * $channel_pitch}]}]
    lappend sections [list $tracks $upper]

    # lanes of metal 3 right of everything, shared where their spans do not overlap
    set right [lindex [row_extent [concat $all_devices [lmap box $passives {dict create bbox $box}]]] 2]
    set spans {}
    foreach section $sections {
        dict for {net y} [lindex $section 0] {
            if {$net ni $lane_nets} {
                continue
            }
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
            } else {
                dict set spans $net [list $y $y]
            }
        }
    }
    # signal lanes left, then VDD, the bias lanes and VSS
    set signal_spans [dict filter $spans script {net span} {expr {$net ni [concat $bias_nets VDD VSS]}}]
    set bias_spans [dict filter $spans script {net span} {expr {$net in $bias_nets}}]
    set lanes [pack_tracks $signal_spans 1.0]
    set next [expr {[tcl::mathfunc::max -1 {*}[dict values $lanes]] + 2}]
    dict set lanes VDD $next
    dict for {net index} [pack_tracks $bias_spans 1.0] {
        dict set lanes $net [expr {$next + 1 + $index}]
    }
    dict set lanes VSS [expr {[tcl::mathfunc::max {*}[dict values $lanes]] + 1}]
    set lane_left [expr {$right + 2.5}]

    foreach section $sections {
        lassign $section tracks members
        dict for {net y} $tracks {
            set xs {}
            set pads {}
            foreach terminal $members {
                if {[lindex $terminal 0] eq $net} {
                    connect_terminal $terminal $y
                    lappend xs [lindex $terminal 2]
                    if {[lindex $terminal 4] eq "m1"} {
                        lappend pads [lindex $terminal 2]
                    }
                }
            }
            # A stub and a riser of one net that meet the track side by side
            # share one pad of metal 1. Plate stubs have no such pad, and one
            # drawn to them can reach a neighbour's metal 1.
            set sorted [lsort -real $pads]
            foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
                if {$right - $left < 0.8} {
                    rect m1 [expr {$left - 0.18}] [expr {$y - 0.13}] [expr {$right + 0.18}] [expr {$y + 0.13}]
                }
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            if {[dict exists $lanes $net]} {
                set lane [grid [expr {$lane_left + [dict get $lanes $net] * $lane_pitch}]]
                track m2 $y $x0 [expr {$lane + 0.3}]
                via2 $lane $y
            } else {
                if {[llength $xs] < 2} {
                    error "net $net has one terminal only"
                }
                track m2 $y $x0 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            }
        }
    }
    dict for {net span} $spans {
        lassign $span y0 y1
        set lane [grid [expr {$lane_left + [dict get $lanes $net] * $lane_pitch}]]
        rect m3 [expr {$lane - 0.2}] [expr {$y0 - 0.3}] [expr {$lane + 0.2}] [expr {$y1 + 0.3}]
        if {$net in $ports} {
            port_label $net m3 $lane $y1
        }
    }
    foreach port $ports {
        if {![dict exists $spans $port]} {
            error "port $port reaches no lane"
        }
    }
}
