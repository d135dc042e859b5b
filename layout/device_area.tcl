source [file join [file dirname [file normalize [info script]]] common.tcl]

# Sum of the bounding boxes of a cell's devices, each drawn alone by the
# kit's generator as the project draws it: MOS with a guard ring, resistors
# over 40 um folded into a snake of 40 um runs, capacitors as single units.
# Prints one line per cell of build/netlist for the floorplan.

set run_um 40.0

proc device_parameters {tokens} {
    set parameters {}
    foreach token $tokens {
        if {[regexp {^(\w+)=([-0-9.eE]+)$} $token -> key value]} {
            dict set parameters $key $value
        }
    }
    return $parameters
}

proc device_area {line} {
    global run_um
    set tokens [regexp -all -inline {\S+} $line]
    set index [lsearch -glob $tokens sky130_fd_pr__*]
    if {$index < 0} {
        error "no kit device in: $line"
    }
    set model [lindex $tokens $index]
    set values [device_parameters [lrange $tokens [expr {$index + 1}] end]]
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "no $key in: $line"
        }
    }
    set w [dict get $values w]
    set l [dict get $values l]

    if {[string match *fet* $model]} {
        set nf [expr {[dict exists $values nf] ? [dict get $values nf] : 1}]
        set parameters [dict merge [sky130::${model}_defaults] \
                            [list w [grid [expr {$w / $nf}]] l $l nf $nf guard 1]]
        set generator $model
    } elseif {[string match *res_* $model]} {
        set generator [resistor_generator $model $w]
        set runs [expr {max(1, int(ceil($l / $run_um)))}]
        set parameters [dict merge [sky130::${generator}_defaults] \
                            [list w $w l [grid [expr {$l / $runs}]] nx $runs snake [expr {$runs > 1}] guard 1]]
    } elseif {[string match *cap_mim* $model]} {
        set parameters [dict merge [sky130::${model}_defaults] [list w $w l $l]]
        set generator $model
    } else {
        error "no generator for $model"
    }

    load device_area_scratch
    select top cell
    catch {delete}
    box values 0 0 0 0
    magic::gencell sky130::$generator probe {*}$parameters
    select cell probe
    lassign [box values] x0 y0 x1 y1
    delete
    return [list [lindex [split $generator _] 4] [expr {($x1 - $x0) * ($y1 - $y0)}]]
}

set netlists [lsort [glob [file join $project_dir build netlist *.spice]]]
if {[catch {
    load device_area_scratch
    units microns
    snap internal
    foreach path $netlists {
        set cell [file rootname [file tail $path]]
        set count 0
        set total 0.0
        set kinds [dict create nfet 0.0 pfet 0.0 res 0.0 cap 0.0]
        set file [open $path]
        foreach line [split [read $file] \n] {
            if {![string match X* $line] || ![string match *sky130_fd_pr__* $line]} {
                continue
            }
            lassign [device_area $line] kind area
            set total [expr {$total + $area}]
            dict set kinds $kind [expr {[dict get $kinds $kind] + $area}]
            incr count
        }
        close $file
        puts [format "device area: %s %d devices %.0f um2 (MOS %.0f, resistors %.0f, MIM %.0f)" $cell $count $total \
                  [expr {[dict get $kinds nfet] + [dict get $kinds pfet]}] [dict get $kinds res] [dict get $kinds cap]]
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
