source layout/params.tcl
file mkdir build/layout

# SEGMENT
if {![info exists ::env(SEGMENT)]} {
    error "vga_seg: SEGMENT is not set"
}
set segment $::env(SEGMENT)
if {![string is integer -strict $segment] || $segment < 1 || $segment > $seg(count)} {
    error "vga_seg: SEGMENT $segment is not one of 1 to $seg(count)"
}
set top vga_seg$segment
array set seg [array get seg$segment]
foreach key {off_count diode_count out_count} {
    if {![string is integer -strict $seg($key)] || $seg($key) < 1} {
        error "$top: $key must be a whole number of fingers, not $seg($key)"
    }
}

# RULES
set grid [magic::i2u 1]
set rule $sky130::ruleset
set contact [dict get $rule contact_size]
set diff_space [dict get $rule diff_spacing]
set diff_poly_space [dict get $rule diff_poly_space]
set well_surround [dict get $rule sub_surround]
set metal_space [dict get $rule mmetal_spacing]
set metal_surround [dict get $rule metal_surround]
set li_space 0.17
set contact_tap_space 0.235  ;# poly contact to a p tap
set well_ndiff_space 0.34
set implant_surround 0.125
set npc_space 0.27
set npc_surround 0.1         ;# npc around a poly contact
set via 0.26                 ;# via1 as Magic draws it
set pad 0.32                 ;# metal1 and metal2 around via1
set stub 0.26                ;# metal1 riser width
set rail 0.48                ;# tap rail height
set rail_inset 0.2           ;# contact row end to rail end
set track_pitch [expr {$pad + $metal_space}]
set gate_via 50              ;# gate mcon as a share of the poly contact, so risers pass beside it

# HELPERS
proc um {value} {
    global grid
    return [expr {round($value / $grid)}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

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

proc via_pad {x y} {
    global via pad
    set half [expr {$pad / 2.0}]
    paint_box metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_box metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$via / 2.0}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc riser {x y1 y2} {
    global stub
    set half [expr {$stub / 2.0}]
    paint_box metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc track {x1 x2 y} {
    global pad
    set half [expr {$pad / 2.0}]
    paint_box metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc tap_rail {diff tap inset y} {
    global rail rail_inset contact cell_width
    set y2 [expr {$y + $rail}]
    set x1 $inset
    set x2 [expr {$cell_width - $inset}]
    set cut1 [expr {$y + ($rail - $contact) / 2.0}]
    set cut2 [expr {$cut1 + $contact}]
    set cx1 [expr {$x1 + $rail_inset}]
    set cx2 [expr {$x2 - $rail_inset}]
    paint_box $diff $x1 $y $x2 $y2
    paint_box $tap $cx1 $cut1 $cx2 $cut2
    paint_box locali $x1 $y $x2 $y2
    paint_box mcon $cx1 $cut1 $cx2 $cut2
    paint_box metal1 0 $y $cell_width $y2
}

proc port_label {name layer x y} {
    global contact ports
    set half [expr {$contact / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# The kit's generators always draw at the origin, so each device is drawn once in a scratch
# cell, then placed by its diffusion centre and flattened into the cell.
proc place {cell x y} {
    global shape
    lassign $shape($cell,diff) dx1 dy1 dx2 dy2
    set cx [expr {($dx1 + $dx2) / 2.0}]
    set cy [expr {($dy1 + $dy2) / 2.0}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child [um $cx] [um $cy] parent [um $x] [um $y]
    flatten -doinplace
}

# Centroid order of one row between its dummies. Pairs of each group are spread over the
# left half by their deficit against an even share, the right half mirrors it and odd
# fingers sit in the centre.
proc centroid_order {groups} {
    set slots 0
    foreach {name count} $groups {
        set placed($name) 0
        incr slots [expr {$count / 2}]
    }
    set left {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        set best {}
        foreach {name count} $groups {
            set pairs [expr {$count / 2}]
            if {$placed($name) >= $pairs} continue
            set deficit [expr {$pairs * ($slot + 1) - $placed($name) * $slots}]
            if {$best eq {} || $deficit > $best_deficit} {
                set best $name
                set best_deficit $deficit
            }
        }
        lappend left $best
        incr placed($best)
    }
    set middle {}
    foreach {name count} $groups {
        if {$count % 2} {lappend middle $name}
    }
    return [concat dummy $left $middle [lreverse $left] dummy]
}

# DEVICE SHAPES
set pfet [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] \
    [list w $seg(p_w) l $seg(p_l) nf 1 guard 0 viagate $gate_via]]
set nfet [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
    [list nf 1 guard 0 topc 1 botc 0]]

foreach {cell kind params} [list \
        vga_seg_top     pfet [dict merge $pfet {topc 1 botc 0}] \
        vga_seg_bottom  pfet [dict merge $pfet {topc 0 botc 1}] \
        vga_seg_input   nfet [dict merge $nfet [list w $seg(in_w) l $seg(in_l)]] \
        vga_seg_cascode nfet [dict merge $nfet [list w $seg(cas_w) l $seg(cas_l) topc 0 botc 1 viasrc 0]]] {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_01v8_lvt_draw $params
    set diff [expr {$kind eq "pfet" ? "pdiff" : "ndiff"}]
    set layers [list $diff ${diff}c polycont poly]
    if {$kind eq "pfet"} {lappend layers nwell}
    foreach layer $layers {
        set shape($cell,[string map [list $diff diff] $layer]) [extent $layer]
    }

    # Magic clips a selection to the box, so the box is taken a little beyond the gate strip.
    lassign $shape($cell,diff) dx1 dy1 dx2 dy2
    lassign $shape($cell,polycont) px1 py1 px2 py2
    set shape($cell,gate_metal) [extent metal1 \
        [list $dx1 [expr {$py1 - $metal_surround}] $dx2 [expr {$py2 + $metal_surround}]]]
}

# offsets from the diffusion centre
foreach cell {vga_seg_top vga_seg_bottom vga_seg_input vga_seg_cascode} {
    lassign $shape($cell,diff) dx1 dy1 dx2 dy2
    set cx [expr {($dx1 + $dx2) / 2.0}]
    set cy [expr {($dy1 + $dy2) / 2.0}]
    set width($cell) [expr {$dx2 - $dx1}]
    set half_height($cell) [expr {($dy2 - $dy1) / 2.0}]
    set terminal($cell) [expr {[lindex $shape($cell,diffc) 2] - $contact / 2.0 - $cx}]
    foreach layer {poly polycont nwell gate_metal} {
        if {![info exists shape($cell,$layer)]} continue
        lassign $shape($cell,$layer) x1 y1 x2 y2
        set low($cell,$layer) [expr {$y1 - $cy}]
        set high($cell,$layer) [expr {$y2 - $cy}]
    }
    set gate($cell) [expr {($low($cell,polycont) + $high($cell,polycont)) / 2.0}]
    lassign $shape($cell,gate_metal) gx1 gy1 gx2 gy2
    set gate_half($cell) [expr {($gx2 - $gx1) / 2.0}]
}

# A drain via on a gate track sits beside the gate contact of its finger, so a short p_l is refused.
if {[um [expr {$terminal(vga_seg_top) - $pad / 2.0 - $gate_half(vga_seg_top)}]] < [um $metal_space]} {
    error "$top: p_l is too short for a drain via beside the gate contact"
}

# FINGER ORDER
# The slope mirror (PO on PD) takes the lower row and the offset mirror (POFF on POM) the
# upper one, so each ratio is set by fingers of one row only.
set order(slope) [centroid_order [list out $seg(out_count) diode $seg(diode_count)]]
set order(offset) [centroid_order [list copy $seg(off_count) master $seg(off_count)]]
set gate_net [dict create out x diode x copy ioff master ioff]
set drain_net [dict create out out diode x copy x master ioff]

# FLOOR PLAN
set pitch [expr {$width(vga_seg_top) + $diff_space}]
set slots [expr {max([llength $order(slope)], [llength $order(offset)])}]
set cell_width [expr {($slots - 1) * $pitch + $width(vga_seg_top) + 2 * $well_surround}]

# NCAS drain is placed under the drain of the PD finger nearest the centre, so x is one riser.
set centre [expr {([llength $order(slope)] - 1) / 2.0}]
set column {}
for {set index 0} {$index < [llength $order(slope)]} {incr index} {
    if {[lindex $order(slope) $index] ne "diode"} continue
    if {$column eq {} || abs($index - $centre) < abs($column - $centre)} {set column $index}
}

# NIN sits right of NCAS. Where short pfets leave it no room, the cell is widened on both
# sides, because the rows stay centred.
set input_reach [expr {$column * $pitch - $terminal(vga_seg_bottom) + $terminal(vga_seg_cascode) \
    + $width(vga_seg_cascode) / 2.0 + $diff_space + $width(vga_seg_input)}]
set overflow [expr {($cell_width - ([llength $order(slope)] - 1) * $pitch) / 2.0 + $input_reach \
    - ($cell_width - $implant_surround)}]
if {$overflow > 0} {
    set cell_width [expr {$cell_width + 2 * $grid * ceil($overflow / $grid)}]
}
foreach row {slope offset} {
    set first($row) [expr {($cell_width - ([llength $order($row)] - 1) * $pitch) / 2.0}]
}

# nfet strip
set ground_y $implant_surround
set ground_top [expr {$ground_y + $rail}]
set input_y [expr {$ground_top + $diff_space + $half_height(vga_seg_input)}]

# NCAS takes its gate contact below and no metal on its source, so that only the well
# spacing holds it off the lower row.
set cascode_y [expr {$ground_top + max($diff_space + $half_height(vga_seg_cascode), \
    $diff_poly_space - $low(vga_seg_cascode,poly), \
    max($li_space, $contact_tap_space) - $low(vga_seg_cascode,polycont), \
    $metal_space - $low(vga_seg_cascode,gate_metal))}]
set diff_top 0
set contact_top 0
set metal_top 0
foreach {cell y} [list vga_seg_input $input_y vga_seg_cascode $cascode_y] {
    set diff_top [expr {max($diff_top, $y + $half_height($cell))}]
    set contact_top [expr {max($contact_top, $y + $high($cell,polycont))}]
    set metal_top [expr {max($metal_top, $y + $high($cell,gate_metal))}]
}

# rows and rail
# The NCAS drain riser is x and meets no out pad, so it is left out of the metal clearance.
set row_y(slope) [expr {max($diff_top + $well_ndiff_space - $low(vga_seg_bottom,nwell), \
    $contact_top + $npc_space + 2 * $npc_surround - $low(vga_seg_bottom,polycont), \
    $metal_top + $metal_space + $pad / 2.0 + $track_pitch - $gate(vga_seg_bottom))}]
set rail_gap [expr {max($diff_space, \
    $high(vga_seg_bottom,poly) - $half_height(vga_seg_bottom) + $diff_poly_space)}]
set supply_y [expr {$row_y(slope) + $half_height(vga_seg_bottom) + $rail_gap}]
set row_y(offset) [expr {$supply_y + $rail + $rail_gap + $half_height(vga_seg_top)}]
set row_cell(slope) vga_seg_bottom
set row_cell(offset) vga_seg_top
set supply_edge(slope) $supply_y
set supply_edge(offset) [expr {$supply_y + $rail}]

# tracks
set x_y [expr {$row_y(slope) + $gate(vga_seg_bottom)}]
set track_y(slope,x) $x_y
set track_y(slope,out) [expr {$x_y - $track_pitch}]
set track_y(offset,ioff) [expr {$row_y(offset) + $gate(vga_seg_top)}]
set cell_top [expr {max($row_y(offset) + $high(vga_seg_top,nwell), $track_y(offset,ioff) + $pad / 2.0, \
    $row_y(offset) + $high(vga_seg_top,polycont) + $npc_surround)}]

# PFET ROWS
# Drains on x in the upper row drop to the x track in metal2 across the rail and the lower row.
load $top
set x_span {}
foreach row {slope offset} {
    set y $row_y($row)
    set cell $row_cell($row)
    set gate_y [expr {$y + $gate($cell)}]
    set edge $supply_edge($row)
    for {set index 0} {$index < [llength $order($row)]} {incr index} {
        set name [lindex $order($row) $index]
        set x [expr {$first($row) + $index * $pitch}]
        set drain_x [expr {$x - $terminal($cell)}]
        set source_x [expr {$x + $terminal($cell)}]
        place $cell $x $y
        riser $source_x $y $edge

        # Dummies tie their gate to vdd with a riser across the channel.
        if {$name eq "dummy"} {
            riser $drain_x $y $edge
            riser $x $gate_y $edge
            continue
        }

        via_pad $x $gate_y
        if {[dict get $gate_net $name] eq "x"} {lappend x_span $x}
        set net [dict get $drain_net $name]
        if {[info exists track_y($row,$net)]} {
            riser $drain_x $y $track_y($row,$net)
            via_pad $drain_x $track_y($row,$net)
        } else {
            via_pad $drain_x $y
            paint_box metal2 [expr {$drain_x - $pad / 2.0}] $x_y [expr {$drain_x + $pad / 2.0}] $y
        }
        if {$net eq "x"} {lappend x_span $drain_x}
    }
}

# INPUT COPY AND CASCODE
set column_x [expr {$first(slope) + $column * $pitch - $terminal(vga_seg_bottom)}]
set cascode_x [expr {$column_x + $terminal(vga_seg_cascode)}]
set input_x [expr {$cascode_x + ($width(vga_seg_cascode) + $width(vga_seg_input)) / 2.0 + $diff_space}]
if {[um [expr {$input_x + $width(vga_seg_input) / 2.0}]] > [um [expr {$cell_width - $implant_surround}]]} {
    error "$top: NIN does not fit under the pfet rows"
}

place vga_seg_cascode $cascode_x $cascode_y
place vga_seg_input $input_x $input_y
riser $column_x $cascode_y $x_y

# xn bar and vss riser
set bar_y [expr {(max($input_y - $half_height(vga_seg_input), $cascode_y - $half_height(vga_seg_cascode)) \
    + min($input_y + $half_height(vga_seg_input), $cascode_y + $half_height(vga_seg_cascode))) / 2.0}]
set half [expr {$contact / 2.0}]
paint_box locali [expr {$cascode_x + $terminal(vga_seg_cascode) - $half}] [expr {$bar_y - $half}] \
    [expr {$input_x - $terminal(vga_seg_input) + $half}] [expr {$bar_y + $half}]
riser [expr {$input_x + $terminal(vga_seg_input)}] $input_y $ground_top

# Widen the vgin strip so that a short NIN still meets the metal1 area rule.
set y [expr {$input_y + $gate(vga_seg_input)}]
set half [expr {($high(vga_seg_input,gate_metal) - $low(vga_seg_input,gate_metal)) / 2.0}]
paint_box metal1 [expr {$input_x - $pad}] [expr {$y - $half}] [expr {$input_x + $pad}] [expr {$y + $half}]

# TRACKS
track 0 $cell_width $track_y(slope,out)
track 0 $cell_width $track_y(offset,ioff)
set half [expr {$pad / 2.0}]
track [expr {[tcl::mathfunc::min {*}$x_span] - $half}] [expr {[tcl::mathfunc::max {*}$x_span] + $half}] $x_y

# TAPS AND WELL
tap_rail psd psc $implant_surround $ground_y
tap_rail nsd nsc $well_surround $supply_y
paint_box nwell 0 [expr {$row_y(slope) + $low(vga_seg_bottom,nwell)}] $cell_width \
    [expr {$row_y(offset) + $high(vga_seg_top,nwell)}]

# PORTS
set ports {vdd vss vgin vcas ioff out}
set label_x [expr {$rail_inset + $pad}]
port_label vdd metal1 $label_x [expr {$supply_y + $rail / 2.0}]
port_label vss metal1 $label_x [expr {$ground_y + $rail / 2.0}]
port_label vgin metal1 $input_x [expr {$input_y + $gate(vga_seg_input)}]
port_label vcas metal1 $cascode_x [expr {$cascode_y + $gate(vga_seg_cascode)}]
port_label ioff metal2 $label_x $track_y(offset,ioff)
port_label out metal2 $label_x $track_y(slope,out)

# SAVE
foreach cell {vga_seg_top vga_seg_bottom vga_seg_input vga_seg_cascode} {cellname delete $cell}
puts [format "%s: %.3f x %.3f um" $top $cell_width $cell_top]
save build/layout/$top.mag
quit -noprompt
