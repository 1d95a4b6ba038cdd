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

# RULES AND SPACINGS
set contact [rule contact_size]
set diff_space [rule diff_spacing]
set diff_poly_space [rule diff_poly_space]
set well_surround [rule sub_surround]
set metal_space [rule mmetal_spacing]
set implant_surround 0.125
set pad 0.32                 ;# metal1 and metal2 around via1
set stub 0.26                ;# metal1 riser width
set rail 0.48                ;# tap rail height
set rail_inset 0.2
set track_pitch 0.6
set gate_via 50              ;# gate mcon as a share of the poly contact, so risers pass beside it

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

proc diffusion_layer {kind} {
    switch -glob -- $kind {
        pfet* {return pdiff}
        *_03v3_* - *_05v0_* {return mvndiff}
        default {return ndiff}
    }
}

# The generators centre every gate on its finger, so a length that is an odd number of grid
# steps (0.905 um) comes out one step long. The step is taken off the right edge of each gate
# over the channel and the least overhang, and what is left must be exactly that one step.
proc gate_trim {name length bottom top} {
    global device grid
    if {round($length / $grid) % 2 == 0} return
    set fingers $device($name,fingers)
    set pitch $device($name,pitch)
    lassign $device($name,centre) x
    lassign [extent poly] left _ right
    set drawn [expr {$right - $left - ($fingers - 1) * $pitch}]
    if {round(($drawn - $length) / $grid) != 1} {
        error "$name: gate drawn $drawn um long for $length um"
    }
    set overhang [rule gate_extension]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set edge [expr {$x + ($finger - ($fingers - 1) / 2.0) * $pitch + $drawn / 2.0}]
        box values [um [expr {$edge - $grid}]] [um [expr {$bottom - $overhang}]] [um $edge] [um [expr {$top + $overhang}]]
        erase poly
    }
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
    set diff [diffusion_layer $kind]
    lassign [extent $diff] left bottom right top
    set x [expr {($left + $right) / 2.0}]
    set y [expr {($bottom + $top) / 2.0}]
    set device($name,centre) [list $x $y]
    set device($name,width) [expr {$right - $left}]
    set device($name,half_height) [expr {($top - $bottom) / 2.0}]
    set device($name,terminal) [expr {[lindex [extent ${diff}c] 2] - [rule contact_size] / 2.0 - $x}]
    set device($name,fingers) [dict get $parameters nf]
    set device($name,pitch) [expr {2.0 * $device($name,terminal) / $device($name,fingers)}]
    gate_trim $name [dict get $parameters l] $bottom $top

    set shapes [list poly [extent poly]]
    if {[dict get $parameters topc] || [dict get $parameters botc]} {
        set contact [extent polycont]
        lappend shapes polycont $contact
        set device($name,strap) [list [expr {[lindex $contact 0] - $x}] [expr {[lindex $contact 1] - $y}] \
            [expr {[lindex $contact 2] - $x}] [expr {[lindex $contact 3] - $y}]]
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
# An orientation is one of Magic's (90 turns the device clockwise).
proc device_place {name x y {orientation {}}} {
    global device
    lassign $device($name,centre) centre_x centre_y
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name {*}$orientation child [um $centre_x] [um $centre_y] parent [um $x] [um $y]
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

# Terminal columns of a device of several fingers, from left to right
proc device_columns {name x} {
    global device
    set columns {}
    for {set index 0} {$index <= $device($name,fingers)} {incr index} {
        lappend columns [expr {$x - $device($name,terminal) + $index * $device($name,pitch)}]
    }
    return $columns
}

# The generators leave the gate contacts of each finger apart, so one bar joins the row.
proc gate_strap {name x y {layer locali}} {
    global device
    lassign $device($name,strap) left bottom right top
    rect $layer [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]
}

# RESISTORS
# The kit draws the xhigh_po resistor in five widths only, named by the width in um.
proc resistor_kind {width} {
    set name [string map {. p} [format %.2f $width]]
    if {$name ni {0p35 0p69 1p41 2p85 5p73}} {
        error "no res_xhigh_po of width $width um in the kit"
    }
    return res_xhigh_po_$name
}

# Equal sections of a poly resistor are drawn side by side with a dummy strip on each side, in a
# scratch cell measured for a block that runs along x: its span along x and depth along y, and
# the end pads' half height and inner and outer offsets from the block's centre.
proc resistor_draw {name kind length sections} {
    global device
    set parent [cellname list self]
    set strips [expr {$sections + 2}]
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] [list l $length nx $strips guard 0]]
    set width [dict get $parameters w]
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw $parameters

    lassign [extent xpc] left bottom right top
    set centre_x [expr {($left + $right) / 2.0}]
    set centre_y [expr {($bottom + $top) / 2.0}]
    set pitch [expr {($right - $left - $width) / ($strips - 1)}]
    set strip_x [expr {$left + $width / 2.0}]
    lassign [extent metal1 [list [expr {$strip_x - $pitch / 2.0}] $centre_y [expr {$strip_x + $pitch / 2.0}] [expr {$top + 1}]]] \
        pad_left pad_low pad_right pad_high
    set device($name,centre) [list $centre_x $centre_y]
    set device($name,sections) $sections
    set device($name,pitch) $pitch
    set device($name,span) [expr {$top - $bottom}]
    set device($name,depth) [expr {$right - $left}]
    set device($name,pad_half) [expr {($pad_right - $pad_left) / 2.0}]
    set device($name,inner) [expr {$pad_low - $centre_y}]
    set device($name,outer) [expr {$pad_high - $centre_y}]
    lappend device(names) $name
    load $parent
}

# A drawn block is turned to run along x with its lower left corner on (x, y). Returns the
# block's centre x and the y of every strip, from the bottom.
proc resistor_place {name edge_x edge_y} {
    global device
    set strips [expr {$device($name,sections) + 2}]
    set x [expr {$edge_x + $device($name,span) / 2.0}]
    set y [expr {$edge_y + $device($name,depth) / 2.0}]
    device_place $name $x $y 90

    set rows {}
    for {set row 0} {$row < $strips} {incr row} {
        lappend rows [expr {$y + ($row - ($strips - 1) / 2.0) * $device($name,pitch)}]
    }
    return [list $x $rows]
}

# The block is placed with its lower left corner on (x, y). Rows count from the bottom, the
# dummies being the first and the last. Sections are joined in metal1 at alternate ends, so an
# even count leaves both ends of the chain on the left. The dummies are shorted end to end in
# li. The result gives each row's y, the x span and half height of the end pads, and the
# block's top.
proc resistor_fold {name edge_x edge_y} {
    global device
    set sections $device($name,sections)
    set strips [expr {$sections + 2}]
    set pad_half $device($name,pad_half)
    set inner $device($name,inner)
    set outer $device($name,outer)
    lassign [resistor_place $name $edge_x $edge_y] x rows
    set result [dict create rows $rows pad_half $pad_half top [expr {$edge_y + $device($name,depth)}] \
        left [list [expr {$x - $outer}] [expr {$x - $inner}]] right [list [expr {$x + $inner}] [expr {$x + $outer}]]]

    # section links
    for {set row 1} {$row < $sections} {incr row} {
        set side [expr {$row % 2 ? "right" : "left"}]
        lassign [dict get $result $side] from to
        rect metal1 $from [expr {[lindex $rows $row] - $pad_half}] $to [expr {[lindex $rows [expr {$row + 1}]] + $pad_half}]
    }

    # dummies
    set li_half [expr {[rule contact_size] / 2.0}]
    foreach row [list 0 [expr {$strips - 1}]] {
        set row_y [lindex $rows $row]
        rect locali [expr {$x - $outer}] [expr {$row_y - $li_half}] [expr {$x + $outer}] [expr {$row_y + $li_half}]
    }
    return $result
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

# A pfet finger whose source rises to the supply edge; a dummy ties its drain and gate there too.
# Returns the drain's x, or nothing for a dummy.
proc pfet_finger {cell x y gate_y edge stub pad dummy} {
    global device
    set drain_x [expr {$x - $device($cell,terminal)}]
    device_place $cell $x $y
    riser [expr {$x + $device($cell,terminal)}] $y $edge $stub

    # Dummies tie their gate to vdd with a riser across the channel.
    if {$dummy} {
        riser $drain_x $y $edge $stub
        riser $x $gate_y $edge $stub
        return {}
    }
    via_pad $x $gate_y $pad $pad
    return $drain_x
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

# FINGER ROWS AND SPINES
# A row of single fingers takes its drains and sources down to metal2 tracks below it and its
# gates up to tracks above it. Nets that share a track level keep apart along x, and tracks of
# one net at different heights are joined by metal3 spines.

# A row is a list of slots {name cell x}, its devices laid side by side from left with gap
# between their diffusions.
proc row_slots {names cells left gap} {
    global device
    set slots {}
    set edge $left
    foreach name $names cell $cells {
        lappend slots [list $name $cell [expr {$edge + $device($cell,width) / 2.0}]]
        set edge [expr {$edge + $device($cell,width) + $gap}]
    }
    return $slots
}

proc row_end {slots} {
    global device
    lassign [lindex $slots end] name cell x
    return [expr {$x + $device($cell,width) / 2.0}]
}

# Centre of the index-th slot of a name
proc slot_x {slots name {index 0}} {
    set found [lsearch -all -inline -index 0 $slots $name]
    if {$index >= [llength $found]} {error "no slot $index of $name in the row"}
    return [lindex $found $index 2]
}

# Nets given as {net {x ...}} are packed onto levels, counted from 0, first fit by left end. A
# track runs reach past its outermost columns, and two tracks on a level keep gap apart. Each
# net gets {level left right}.
proc track_levels {columns reach gap} {
    set spans {}
    dict for {net xs} $columns {
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - $reach}] [expr {[tcl::mathfunc::max {*}$xs] + $reach}]]
    }
    set ends {}
    set levels {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + $gap > $left} {incr level}
        if {$level == [llength $ends]} {lappend ends $right} else {lset ends $level $right}
        dict set levels $net [list $level $left $right]
    }
    return $levels
}

# Magic's via2 takes in the 40 nm border around the 0.2 um cut. Metal2 reaches 45 nm further
# along x, and metal3 25 nm on every side.
proc via2_pad {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A spine runs 0.2 um past its outer vias.
proc spine {x heights {width 0.4}} {
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    riser $x [expr {$low - 0.2}] [expr {$high + 0.2}] $width metal3
    foreach y $heights {via2_pad $x $y}
}

# One finger centred on (x, y), drain on the left column and source on the right. below and
# above give the track height of each net, and rail is the net and height of the tap rail. A
# terminal on the rail net runs to the rail. A gate on the rail net is tied in li to the drain,
# which must be on the rail too (a dummy).
proc finger_route {cell x y nets below above rail {stub 0.26}} {
    global device
    lassign $nets drain gate source
    lassign $rail rail_net rail_y
    device_place $cell $x $y
    set offset $device($cell,terminal)
    foreach net [list $drain $source] column [list [expr {$x - $offset}] [expr {$x + $offset}]] {
        if {$net eq $rail_net} {
            riser $column $y $rail_y $stub
            continue
        }
        set level [dict get $below $net]
        riser $column $y $level $stub
        via_pad $column $level
    }

    lassign $device($cell,strap) strap_left strap_bottom strap_right strap_top
    if {$gate eq $rail_net} {
        if {$drain ne $rail_net} {error "$cell at $x: a gate on $rail_net needs its drain there too"}
        set column [expr {$x - $offset}]
        set half [expr {[rule contact_size] / 2.0}]
        rect locali [expr {$column - $half}] $y [expr {$column + $half}] [expr {$y + $strap_top}]
        rect locali [expr {$column - $half}] [expr {$y + $strap_bottom}] [expr {$x + $strap_left + $half}] [expr {$y + $strap_top}]
        return
    }
    set gate_y [expr {$y + ($device($cell,low,gate_metal) + $device($cell,high,gate_metal)) / 2.0}]
    set level [dict get $above $gate]
    riser $x $gate_y $level $stub
    via_pad $x $level
}

# Two chains of equal strips share one block between its dummies. Rows count from the bottom,
# the dummies being the first and the last, and row r belongs to chain a when r % 4 is 0 or 1
# and to chain b otherwise, so that both chains have one centroid. Both chains start and end on
# the left. Chain a jumps over b's pairs in metal2 on the right and turns in metal1 on the left,
# and b the other way about. The dummies are shorted in li and joined in metal2 on the right.
# The result gives each row's y, each chain's rows in order, the x span of the pads and of the
# outer via column on either side, the pads' half height and the block's top and right edge.
proc resistor_interleave {name edge_x edge_y} {
    global device
    set sections $device($name,sections)
    if {$sections % 4} {
        error "$name: two interleaved chains need a multiple of four strips, not $sections"
    }
    set strips [expr {$sections + 2}]
    set pad_half $device($name,pad_half)
    set inner $device($name,inner)
    set outer $device($name,outer)
    lassign [resistor_place $name $edge_x $edge_y] x rows
    set chains [dict create a {} b {}]
    for {set row 1} {$row <= $sections} {incr row} {
        dict lappend chains [expr {$row % 4 < 2 ? "a" : "b"}] $row
    }

    # Vias keep 0.26 um inside either end of a pad, the inner column for jumps.
    set reach 0.26
    set pad [dict create left [list [expr {$x - $outer}] [expr {$x - $inner}]] \
        right [list [expr {$x + $inner}] [expr {$x + $outer}]]]
    set via_inner [dict create left [expr {$x - $inner - $reach}] right [expr {$x + $inner + $reach}]]
    set via_outer [dict create left [expr {$x - $outer + $reach}] right [expr {$x + $outer - $reach}]]

    # turns and jumps
    foreach chain {a b} turn_side {left right} jump_side {right left} {
        set chain_rows [dict get $chains $chain]
        foreach from [lrange $chain_rows 0 end-1] to [lrange $chain_rows 1 end] {
            set from_y [lindex $rows $from]
            set to_y [lindex $rows $to]
            if {$to - $from == 1} {
                lassign [dict get $pad $turn_side] left right
                rect metal1 $left [expr {$from_y - $pad_half}] $right [expr {$to_y + $pad_half}]
                continue
            }
            set via_x [dict get $via_inner $jump_side]
            via_pad $via_x $from_y
            via_pad $via_x $to_y
            riser $via_x $from_y $to_y 0.32 metal2
        }
    }

    # dummies
    set li_half [expr {[rule contact_size] / 2.0}]
    set tie_x [dict get $via_outer right]
    foreach row [list 0 [expr {$strips - 1}]] {
        set row_y [lindex $rows $row]
        rect locali [expr {$x - $outer}] [expr {$row_y - $li_half}] [expr {$x + $outer}] [expr {$row_y + $li_half}]
        via_pad $tie_x $row_y
    }
    riser $tie_x [lindex $rows 0] [lindex $rows end] 0.32 metal2

    return [dict create rows $rows chains $chains pad_half $pad_half pads $pad vias $via_outer \
        top [expr {$edge_y + $device($name,depth)}] edge [expr {$edge_x + $device($name,span)}]]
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

# RESISTOR COLUMNS
# Strips of one column may differ in length, so each length is drawn by the kit as a single strip
# in a scratch cell of its own and measured for a strip that runs along x: half span, and the end
# pads' half height and inner and outer offsets from the strip's centre.
proc resistor_strip {kind length} {
    global device
    set key [list $kind $length]
    if {[dict exists $device(drawn) $key]} {
        return [dict get $device(drawn) $key]
    }
    set parent [cellname list self]
    set name ${parent}_strip[expr {[dict size $device(drawn)] + 1}]
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] [list l $length nx 1 guard 0]]

    lassign [extent xpc] left bottom right top
    set centre_x [expr {($left + $right) / 2.0}]
    set centre_y [expr {($bottom + $top) / 2.0}]
    lassign [extent metal1 [list $left $centre_y $right [expr {$top + 1}]]] pad_left pad_low pad_right pad_high
    set device($name,centre) [list $centre_x $centre_y]
    set device($name,half_span) [expr {($top - $bottom) / 2.0}]
    set device($name,pad_half) [expr {($pad_right - $pad_left) / 2.0}]
    set device($name,inner) [expr {$pad_low - $centre_y}]
    set device($name,outer) [expr {$pad_high - $centre_y}]
    dict set device(drawn) $key $name
    lappend device(names) $name
    load $parent
    return $name
}

# The kit's own pitch between the strips of one resistor, from a scratch pair
proc resistor_pitch {kind} {
    global device
    if {[info exists device($kind,pitch)]} {
        return $device($kind,pitch)
    }
    set parent [cellname list self]
    set name ${parent}_pitch
    cellname create $name
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] [list l 2 nx 2 guard 0]]
    sky130::sky130_fd_pr__${kind}_draw $parameters
    lassign [extent xpc] left _ right
    set device($kind,pitch) [expr {$right - $left - [dict get $parameters w]}]
    set device($kind,width) [dict get $parameters w]
    lappend device(names) $name
    load $parent
    return $device($kind,pitch)
}

# A column holds strips of the given lengths from the bottom row up, at the kit's pitch, with a
# dummy of its neighbour's length below and above. The strips line up on their left ends at
# edge_x, or on their right ends for align right. Neighbours in the list are joined at alternate
# ends, the first pair on the side away from start, and a link between strips of unequal length
# drops from the outer pad and runs along the other row. The dummies are shorted end to end in li.
# The result gives each row's y and the x spans of its left and right pads, dummies included.
proc resistor_column {kind lengths edge_x edge_y align start} {
    global device
    set pitch [resistor_pitch $kind]
    set rows_lengths [concat [lindex $lengths 0] $lengths [lindex $lengths end]]
    set ys {}
    set lefts {}
    set rights {}
    set row 0
    foreach length $rows_lengths {
        set name [resistor_strip $kind $length]
        set half $device($name,half_span)
        set x [expr {$align eq "right" ? $edge_x - $half : $edge_x + $half}]
        set y [expr {$edge_y + $device($kind,width) / 2.0 + $row * $pitch}]
        device_place $name $x $y 90
        lappend ys $y
        lappend lefts [list [expr {$x - $device($name,outer)}] [expr {$x - $device($name,inner)}]]
        lappend rights [list [expr {$x + $device($name,inner)}] [expr {$x + $device($name,outer)}]]
        set pad_half $device($name,pad_half)
        incr row
    }

    # links
    set side [expr {$start eq "left" ? "right" : "left"}]
    set count [llength $lengths]
    for {set row 1} {$row < $count} {incr row} {
        set spans [expr {$side eq "left" ? $lefts : $rights}]
        set here [lindex $spans $row]
        set next [lindex $spans [expr {$row + 1}]]
        set y_here [lindex $ys $row]
        set y_next [lindex $ys [expr {$row + 1}]]
        # the outer pad lies further from the column's centre on this side
        set here_outer [expr {$side eq "left" ? [lindex $here 0] <= [lindex $next 0] : [lindex $here 1] >= [lindex $next 1]}]
        if {$here_outer} {
            lassign [list $here $y_here $next $y_next] outer outer_y other other_y
        } else {
            lassign [list $next $y_next $here $y_here] outer outer_y other other_y
        }
        rect metal1 [lindex $outer 0] [expr {min($outer_y, $other_y) - $pad_half}] \
            [lindex $outer 1] [expr {max($outer_y, $other_y) + $pad_half}]
        rect metal1 [expr {min([lindex $outer 0], [lindex $other 0])}] [expr {$other_y - $pad_half}] \
            [expr {max([lindex $outer 1], [lindex $other 1])}] [expr {$other_y + $pad_half}]
        set side [expr {$side eq "left" ? "right" : "left"}]
    }

    # dummies
    set li_half [expr {[rule contact_size] / 2.0}]
    foreach row [list 0 [expr {$count + 1}]] {
        set y [lindex $ys $row]
        rect locali [lindex $lefts $row 0] [expr {$y - $li_half}] [lindex $rights $row 1] [expr {$y + $li_half}]
    }
    return [dict create rows $ys left $lefts right $rights pad_half $pad_half]
}
