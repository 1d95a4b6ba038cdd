source layout/params.tcl
source layout/lib.tcl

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
set contact [rule contact_size]
set diff_space [rule diff_spacing]
set diff_poly_space [rule diff_poly_space]
set well_surround [rule sub_surround]
set metal_space [rule mmetal_spacing]
set li_space 0.17
set contact_tap_space 0.235  ;# poly contact to a p tap
set well_ndiff_space 0.34
set implant_surround 0.125
set npc_space 0.27
set npc_surround 0.1         ;# npc around a poly contact
set pad 0.32                 ;# metal1 and metal2 around via1
set stub 0.26                ;# metal1 riser width
set rail 0.48                ;# tap rail height
set rail_inset 0.2           ;# contact row end to rail end
set track_pitch [expr {$pad + $metal_space}]
set gate_via 50              ;# gate mcon as a share of the poly contact, so risers pass beside it

# DEVICE SHAPES
cell_open $top
set pfet [list w $seg(p_w) l $seg(p_l) nf 1 guard 0 viagate $gate_via]
set nfet [list nf 1 guard 0 topc 1 botc 0]
foreach {cell kind parameters} [list \
        vga_seg_top     pfet [dict merge $pfet {topc 1 botc 0}] \
        vga_seg_bottom  pfet [dict merge $pfet {topc 0 botc 1}] \
        vga_seg_input   nfet [dict merge $nfet [list w $seg(in_w) l $seg(in_l)]] \
        vga_seg_cascode nfet [dict merge $nfet [list w $seg(cas_w) l $seg(cas_l) topc 0 botc 1 viasrc 0]]] {
    device_draw $cell ${kind}_01v8_lvt $parameters
}

# A drain via on a gate track sits beside the gate contact of its finger, so a short p_l is refused.
if {[on_grid [expr {$device(vga_seg_top,terminal) - $pad / 2.0 - $device(vga_seg_top,gate_half)}]] < [on_grid $metal_space]} {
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
set pitch [expr {$device(vga_seg_top,width) + $diff_space}]
set slots [expr {max([llength $order(slope)], [llength $order(offset)])}]
set cell_width [expr {($slots - 1) * $pitch + $device(vga_seg_top,width) + 2 * $well_surround}]

# NCAS drain is placed under the drain of the PD finger nearest the centre, so x is one riser.
set centre [expr {([llength $order(slope)] - 1) / 2.0}]
set column {}
for {set index 0} {$index < [llength $order(slope)]} {incr index} {
    if {[lindex $order(slope) $index] ne "diode"} continue
    if {$column eq {} || abs($index - $centre) < abs($column - $centre)} {set column $index}
}

# NIN sits right of NCAS. Where short pfets leave it no room, the cell is widened on both
# sides, because the rows stay centred.
set input_reach [expr {$column * $pitch - $device(vga_seg_bottom,terminal) + $device(vga_seg_cascode,terminal) \
    + $device(vga_seg_cascode,width) / 2.0 + $diff_space + $device(vga_seg_input,width)}]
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
set input_y [expr {$ground_top + $diff_space + $device(vga_seg_input,half_height)}]

# NCAS takes its gate contact below and no metal on its source, so that only the well
# spacing holds it off the lower row.
set cascode_y [expr {$ground_top + max($diff_space + $device(vga_seg_cascode,half_height), \
    $diff_poly_space - $device(vga_seg_cascode,low,poly), \
    max($li_space, $contact_tap_space) - $device(vga_seg_cascode,low,polycont), \
    $metal_space - $device(vga_seg_cascode,low,gate_metal))}]
set diff_top 0
set contact_top 0
set metal_top 0
foreach {cell y} [list vga_seg_input $input_y vga_seg_cascode $cascode_y] {
    set diff_top [expr {max($diff_top, $y + $device($cell,half_height))}]
    set contact_top [expr {max($contact_top, $y + $device($cell,high,polycont))}]
    set metal_top [expr {max($metal_top, $y + $device($cell,high,gate_metal))}]
}

# rows and rail
# The NCAS drain riser is x and meets no out pad, so it is left out of the metal clearance.
set row_y(slope) [expr {max($diff_top + $well_ndiff_space - $device(vga_seg_bottom,low,nwell), \
    $contact_top + $npc_space + 2 * $npc_surround - $device(vga_seg_bottom,low,polycont), \
    $metal_top + $metal_space + $pad / 2.0 + $track_pitch - $device(vga_seg_bottom,gate))}]
set rail_gap [expr {max($diff_space, \
    $device(vga_seg_bottom,high,poly) - $device(vga_seg_bottom,half_height) + $diff_poly_space)}]
set supply_y [expr {$row_y(slope) + $device(vga_seg_bottom,half_height) + $rail_gap}]
set row_y(offset) [expr {$supply_y + $rail + $rail_gap + $device(vga_seg_top,half_height)}]
set row_cell(slope) vga_seg_bottom
set row_cell(offset) vga_seg_top
set supply_edge(slope) $supply_y
set supply_edge(offset) [expr {$supply_y + $rail}]

# tracks
set x_y [expr {$row_y(slope) + $device(vga_seg_bottom,gate)}]
set track_y(slope,x) $x_y
set track_y(slope,out) [expr {$x_y - $track_pitch}]
set track_y(offset,ioff) [expr {$row_y(offset) + $device(vga_seg_top,gate)}]
set cell_top [expr {max($row_y(offset) + $device(vga_seg_top,high,nwell), $track_y(offset,ioff) + $pad / 2.0, \
    $row_y(offset) + $device(vga_seg_top,high,polycont) + $npc_surround)}]

# PFET ROWS
# Drains on x in the upper row drop to the x track in metal2 across the rail and the lower row.
set x_span {}
foreach row {slope offset} {
    set y $row_y($row)
    set cell $row_cell($row)
    set gate_y [expr {$y + $device($cell,gate)}]
    set edge $supply_edge($row)
    for {set index 0} {$index < [llength $order($row)]} {incr index} {
        set name [lindex $order($row) $index]
        set x [expr {$first($row) + $index * $pitch}]
        set drain_x [pfet_finger $cell $x $y $gate_y $edge $stub $pad [expr {$name eq "dummy"}]]
        if {$name eq "dummy"} continue

        if {[dict get $gate_net $name] eq "x"} {lappend x_span $x}
        set net [dict get $drain_net $name]
        if {[info exists track_y($row,$net)]} {
            riser $drain_x $y $track_y($row,$net) $stub
            via_pad $drain_x $track_y($row,$net) $pad $pad
        } else {
            via_pad $drain_x $y $pad $pad
            rect metal2 [expr {$drain_x - $pad / 2.0}] $x_y [expr {$drain_x + $pad / 2.0}] $y
        }
        if {$net eq "x"} {lappend x_span $drain_x}
    }
}

# INPUT COPY AND CASCODE
set column_x [expr {$first(slope) + $column * $pitch - $device(vga_seg_bottom,terminal)}]
set cascode_x [expr {$column_x + $device(vga_seg_cascode,terminal)}]
set input_x [expr {$cascode_x + ($device(vga_seg_cascode,width) + $device(vga_seg_input,width)) / 2.0 + $diff_space}]
if {[on_grid [expr {$input_x + $device(vga_seg_input,width) / 2.0}]] > [on_grid [expr {$cell_width - $implant_surround}]]} {
    error "$top: NIN does not fit under the pfet rows"
}

device_place vga_seg_cascode $cascode_x $cascode_y
device_place vga_seg_input $input_x $input_y
riser $column_x $cascode_y $x_y $stub

# xn bar and vss riser
set bar_y [expr {(max($input_y - $device(vga_seg_input,half_height), $cascode_y - $device(vga_seg_cascode,half_height)) \
    + min($input_y + $device(vga_seg_input,half_height), $cascode_y + $device(vga_seg_cascode,half_height))) / 2.0}]
set half [expr {$contact / 2.0}]
rect locali [expr {$cascode_x + $device(vga_seg_cascode,terminal) - $half}] [expr {$bar_y - $half}] \
    [expr {$input_x - $device(vga_seg_input,terminal) + $half}] [expr {$bar_y + $half}]
riser [expr {$input_x + $device(vga_seg_input,terminal)}] $input_y $ground_top $stub

# Widen the vgin strip so that a short NIN still meets the metal1 area rule.
set y [expr {$input_y + $device(vga_seg_input,gate)}]
set half [expr {($device(vga_seg_input,high,gate_metal) - $device(vga_seg_input,low,gate_metal)) / 2.0}]
rect metal1 [expr {$input_x - $pad}] [expr {$y - $half}] [expr {$input_x + $pad}] [expr {$y + $half}]

# TRACKS
track 0 $cell_width $track_y(slope,out) $pad
track 0 $cell_width $track_y(offset,ioff) $pad
set half [expr {$pad / 2.0}]
track [expr {[tcl::mathfunc::min {*}$x_span] - $half}] [expr {[tcl::mathfunc::max {*}$x_span] + $half}] $x_y $pad

# TAPS AND WELL
foreach {diff tap inset y} [list psd psc $implant_surround $ground_y nsd nsc $well_surround $supply_y] {
    set top_y [expr {$y + $rail}]
    tap_rail $diff $tap [list $inset $y [expr {$cell_width - $inset}] $top_y] $rail_inset $rail_inset \
        [list 0 $y $cell_width $top_y]
}
rect nwell 0 [expr {$row_y(slope) + $device(vga_seg_bottom,low,nwell)}] $cell_width \
    [expr {$row_y(offset) + $device(vga_seg_top,high,nwell)}]

# PORTS
set label_x [expr {$rail_inset + $pad}]
port_label vdd 1 metal1 $label_x [expr {$supply_y + $rail / 2.0}] $contact
port_label vss 2 metal1 $label_x [expr {$ground_y + $rail / 2.0}] $contact
port_label vgin 3 metal1 $input_x [expr {$input_y + $device(vga_seg_input,gate)}] $contact
port_label vcas 4 metal1 $cascode_x [expr {$cascode_y + $device(vga_seg_cascode,gate)}] $contact
port_label ioff 5 metal2 $label_x $track_y(offset,ioff) $contact
port_label out 6 metal2 $label_x $track_y(slope,out) $contact

# SAVE
puts [format "%s: %.3f x %.3f um" $top $cell_width $cell_top]
cell_save $top
