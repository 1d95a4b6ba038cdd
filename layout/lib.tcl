# UNITS AND GRID
set grid [magic::i2u 1]
array set device {names {} drawn {}}

proc rule {name} {
    return [dict get $sky130::ruleset $name]
}

proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# Coordinates go to Magic with their unit, because the kit's generators leave Magic's input
# units at internal and a plain number means lambda before the first device is drawn.
proc um {value} {
    return [format %.3fum [on_grid $value]]
}

proc shrink {box x y} {
    lassign $box left bottom right top
    return [list [expr {$left + $x}] [expr {$bottom + $y}] [expr {$right - $x}] [expr {$top - $y}]]
}

proc rect {layer left bottom right top} {
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

# Magic clips a selection to the box, so a region is given where only part of a layer counts.
proc extent {layer {region {}}} {
    global grid
    select top cell
    if {$region ne {}} {box values {*}[lmap value $region {um $value}]}
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    return [lmap value $bounds {expr {$value * $grid}}]
}

# CELLS
proc cell_open {name} {
    file mkdir build/layout
    load $name -force
}

proc cell_save {name} {
    global device
    foreach scratch $device(names) {cellname delete $scratch}
    save build/layout/$name.mag
    quit -noprompt
}

# DEVICES
# Offsets along the length of an nf=1 device, from the rules, for a floor plan that is laid
# out before any device is drawn
proc terminal_offset {length} {
    return [expr {$length / 2.0 + [rule gate_to_diffcont]}]
}

proc diffusion_half {length} {
    return [expr {$length / 2.0 + [rule diff_extension]}]
}

# The kit's generators always draw at the origin, so each device is drawn once in a scratch
# cell of its own and measured there. Offsets are taken from the diffusion centre.
proc device_draw {name kind parameters} {
    global device
    set parent [cellname list self]
    cellname create $name
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
    sky130::sky130_fd_pr__${kind}_draw $parameters

    set pfet [string match pfet* $kind]
    set diff [expr {$pfet ? "pdiff" : "ndiff"}]
    lassign [extent $diff] left bottom right top
    set x [expr {($left + $right) / 2.0}]
    set y [expr {($bottom + $top) / 2.0}]
    set device($name,centre) [list $x $y]
    set device($name,width) [expr {$right - $left}]
    set device($name,half_height) [expr {($top - $bottom) / 2.0}]
    set device($name,terminal) [expr {[lindex [extent ${diff}c] 2] - [rule contact_size] / 2.0 - $x}]

    set shapes [list poly [extent poly]]
    if {[dict get $parameters topc] || [dict get $parameters botc]} {
        set contact [extent polycont]
        lappend shapes polycont $contact
        if {[dict get $parameters viagate] > 0} {
            set surround [rule metal_surround]
            lappend shapes gate_metal [extent metal1 [list $left \
                [expr {[lindex $contact 1] - $surround}] $right [expr {[lindex $contact 3] + $surround}]]]
        }
    }
    if {$pfet} {lappend shapes nwell [extent nwell]}
    foreach {layer bounds} $shapes {
        set device($name,low,$layer) [expr {[lindex $bounds 1] - $y}]
        set device($name,high,$layer) [expr {[lindex $bounds 3] - $y}]
    }
    if {[info exists device($name,low,polycont)]} {
        set device($name,gate) [expr {($device($name,low,polycont) + $device($name,high,polycont)) / 2.0}]
    }
    if {[dict exists $shapes gate_metal]} {
        lassign [dict get $shapes gate_metal] gate_left gate_bottom gate_right gate_top
        set device($name,gate_half) [expr {($gate_right - $gate_left) / 2.0}]
    }

    lappend device(names) $name
    load $parent
}

# The device's diffusion centre is placed on (x, y), and the instance is flattened into the cell.
proc device_place {name x y} {
    global device
    lassign $device($name,centre) centre_x centre_y
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child [um $centre_x] [um $centre_y] parent [um $x] [um $y]
    flatten -doinplace
}

# Devices of equal kind and parameters share one scratch cell.
proc device_at {kind x y parameters} {
    global device
    set key [list $kind $parameters]
    if {![dict exists $device(drawn) $key]} {
        set name [cellname list self]_device[expr {[dict size $device(drawn)] + 1}]
        device_draw $name $kind $parameters
        dict set device(drawn) $key $name
    }
    device_place [dict get $device(drawn) $key] $x $y
}

# FINGER ORDERS
# Fingers of each group are spread over the slots by their deficit against an even share.
proc spread {groups} {
    set slots 0
    foreach {name count} $groups {
        set placed($name) 0
        incr slots $count
    }
    set order {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        set best {}
        foreach {name count} $groups {
            if {$placed($name) >= $count} continue
            set deficit [expr {$count * ($slot + 1) - $placed($name) * $slots}]
            if {$best eq {} || $deficit > $best_deficit} {
                set best $name
                set best_deficit $deficit
            }
        }
        lappend order $best
        incr placed($best)
    }
    return $order
}

proc interleaved_order {groups} {
    return [concat dummy [spread $groups] dummy]
}

# Pairs of each group are spread over the left half, the right half mirrors it and odd fingers
# sit in the centre.
proc centroid_order {groups} {
    set pairs {}
    set middle {}
    foreach {name count} $groups {
        lappend pairs $name [expr {$count / 2}]
        if {$count % 2} {lappend middle $name}
    }
    set left [spread $pairs]
    return [concat dummy $left $middle [lreverse $left] dummy]
}

# RAILS AND TAPS
# One row of tap contacts and one of mcon are centred in the box, each inset from its ends.
# The li and metal1 boxes default to the tap box.
proc tap_rail {diff tap box tap_inset mcon_inset {metal {}} {li {}}} {
    lassign $box left bottom right top
    if {$metal eq {}} {set metal $box}
    if {$li eq {}} {set li $box}
    set cut_bottom [expr {$bottom + ($top - $bottom - [rule contact_size]) / 2.0}]
    set cut_top [expr {$cut_bottom + [rule contact_size]}]
    rect $diff {*}$box
    rect $tap [expr {$left + $tap_inset}] $cut_bottom [expr {$right - $tap_inset}] $cut_top
    rect locali {*}$li
    rect mcon [expr {$left + $mcon_inset}] $cut_bottom [expr {$right - $mcon_inset}] $cut_top
    rect metal1 {*}$metal
}

# TRACKS AND VIAS
proc riser {x y1 y2 width {layer metal1}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc track {x1 x2 y width {layer metal2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc mcon_pad {x y {width 0.4} {height 0.3}} {
    set half [expr {[rule contact_size] / 2.0}]
    rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal1 [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Magic's via1 area takes in the 55 nm border around the cut. The default pad is the cut with
# its 85 nm end enclosure on every side.
proc via_pad {x y {width 0.32} {height 0.32}} {
    set left [expr {$x - $width / 2.0}]
    set bottom [expr {$y - $height / 2.0}]
    set right [expr {$x + $width / 2.0}]
    set top [expr {$y + $height / 2.0}]
    rect metal1 $left $bottom $right $top
    rect metal2 $left $bottom $right $top
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# PORTS
# A label with a size is drawn over a square of its layer.
proc port_label {name index layer x y {size 0}} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    if {$size > 0} {paint $layer}
    label $name c $layer
    port make $index
}
