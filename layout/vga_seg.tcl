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
foreach key {native_w native_l native_nf res_w res_l res_sections shunt_w shunt_l shift_w shift_l
        source_w source_l source_count sink_w sink_l p_w p_l diode_count out_count} {
    if {![info exists seg($key)]} {
        error "$top: params.tcl gives no seg${segment}($key)"
    }
}
foreach key {native_nf res_sections source_count diode_count out_count} {
    if {![string is integer -strict $seg($key)] || $seg($key) < 1} {
        error "$top: $key must be a whole number, not $seg($key)"
    }
}

# FA and FB are drawn in units of two fingers that share a drain, so that the units of the
# two can alternate along the row.
if {$seg(native_nf) % 2} {
    error "$top: native_nf must be even, not $seg(native_nf)"
}
set native_finger [expr {double($seg(native_w)) / $seg(native_nf)}]
if {abs([on_grid $native_finger] - $native_finger) > 1e-6} {
    error "$top: native_w / native_nf = $native_finger um is off the grid"
}
set native_units [expr {$seg(native_nf) / 2}]

# Both ends of the line must come out on the left of the folded resistor.
if {$seg(res_sections) % 2} {
    error "$top: res_sections must be even, not $seg(res_sections)"
}

# RULES
set npc_surround 0.1
set device_gap 0.6           ;# between thin-oxide devices in the nfet row
set native_gap 0.6           ;# between native units

# The natives' thick oxide grows 0.185 um past their diffusion and the resistor's implants
# reach past its poly, so both keep a wide berth from thin-oxide shapes.
set clearance 1.0
set riser_clearance 0.45     ;# riser centre to a JB terminal column

# DEVICE SHAPES
cell_open $top
set native [list w $native_finger l $seg(native_l) guard 0 viagate 0]
set nfet [list nf 1 guard 0 topc 1 botc 0 viagate $gate_via]
foreach {cell kind parameters} [list \
        seg_native_top    nfet_03v3_nvt [dict merge $native {nf 2 topc 1 botc 0}] \
        seg_native_bottom nfet_03v3_nvt [dict merge $native {nf 2 topc 0 botc 1}] \
        seg_native_dummy  nfet_03v3_nvt [dict merge $native {nf 1 topc 0 botc 1}] \
        seg_shunt  nfet_01v8_lvt [dict merge $nfet [list w $seg(shunt_w) l $seg(shunt_l)]] \
        seg_shift  nfet_01v8_lvt [dict merge $nfet [list w $seg(shift_w) l $seg(shift_l)]] \
        seg_sink   nfet_01v8_lvt [dict merge $nfet [list w $seg(sink_w) l $seg(sink_l)]] \
        seg_source pfet_01v8_lvt [list w $seg(source_w) l $seg(source_l) nf $seg(source_count) \
            guard 0 topc 0 botc 1 viagate 0] \
        seg_mirror pfet_01v8_lvt [list w $seg(p_w) l $seg(p_l) nf 1 guard 0 topc 1 botc 0 viagate $gate_via]] {
    device_draw $cell $kind $parameters
}
resistor_draw seg_line [resistor_kind $seg(res_w)] $seg(res_l) $seg(res_sections)

# A riser that passes beside a gate contact or over a channel needs the room of a via pad.
foreach cell {seg_shunt seg_shift seg_mirror} {
    if {[on_grid [expr {$device($cell,terminal) - $pad / 2.0 - $device($cell,gate_half)}]] < [on_grid $metal_space]} {
        error "$top: $cell is too short for a riser beside its gate contact"
    }
}

# NATIVE ROW
# FA and FB units stand in a common centroid between two dummies on one diffusion baseline
# above the vss rail. FA takes its gate contacts above the row and FB below, so that each
# gate strap runs along the whole row. The line's two ends drop at x_b and x_a on the left.
set ground_y $implant_surround
set ground_top [expr {$ground_y + $rail}]
set base [expr {$ground_top + $clearance}]
set b_x 0.45
set a_x [expr {$b_x + 0.6}]
set native_left 1.8

set order(native) [centroid_order [list FA $native_units FB $native_units]]
set unit_cell [dict create FA seg_native_top FB seg_native_bottom dummy seg_native_dummy]
set native_y [expr {$base + $device(seg_native_top,half_height)}]
set edge $native_left
set units {}
foreach name $order(native) {
    set cell [dict get $unit_cell $name]
    set x [expr {$edge + $device($cell,width) / 2.0}]
    device_place $cell $x $native_y
    lappend units $name $x
    set edge [expr {$edge + $device($cell,width) + $native_gap}]
}
set native_right [expr {$edge - $native_gap}]

# nfet row
set at_x(MS) [expr {$native_right + $clearance + $device(seg_shunt,width) / 2.0}]
set at_x(ML) [expr {$at_x(MS) + ($device(seg_shunt,width) + $device(seg_shift,width)) / 2.0 + $device_gap}]
set at_x(JL) [expr {$at_x(ML) + ($device(seg_shift,width) + $device(seg_sink,width)) / 2.0 + $device_gap}]
set row_top [expr {$native_y + $device(seg_native_top,high,poly)}]
foreach {name cell} {MS seg_shunt ML seg_shift JL seg_sink} {
    set at_y($name) [expr {$base + $device($cell,half_height)}]
    set gate($name) [expr {$at_y($name) + $device($cell,gate)}]
    set row_top [expr {max($row_top, $at_y($name) + $device($cell,high,poly))}]
    device_place $cell $at_x($name) $at_y($name)
}
set nfet_right [expr {$at_x(JL) + $device(seg_sink,width) / 2.0}]

# tracks over the row, x on top so that it can rise from the row
set level 0.45
foreach net {a b g y x} {
    set track($net) [expr {$base + $level}]
    set level [expr {$level + $track_pitch}]
}
if {$track(x) + $pad / 2.0 > $base + $native_finger - 0.06} {
    error "$top: the x track runs off the natives' terminals"
}

# FA and FB
# Each unit's outer columns are its sources and the middle one its drain.
set source_net [dict create FA a FB b]
set drain_net [dict create FA x FB y]
foreach {name x} $units {
    set cell [dict get $unit_cell $name]
    set unit_columns [device_columns $cell $x]
    if {$name eq "dummy"} {
        foreach column $unit_columns {riser $column $native_y $ground_top $stub}
        set strap_x [expr {$x + ([lindex $device($cell,strap) 0] + [lindex $device($cell,strap) 2]) / 2.0}]
        riser $strap_x [expr {$native_y + $device($cell,gate)}] $ground_top $contact locali
        continue
    }
    lappend column_list($name,source) [lindex $unit_columns 0] [lindex $unit_columns 2]
    lappend column_list($name,drain) [lindex $unit_columns 1]
    lappend unit_list($name) $x
    foreach column $unit_columns net [list [dict get $source_net $name] [dict get $drain_net $name] [dict get $source_net $name]] {
        via_pad $column $track($net) $pad $pad
    }
}

# One li strap joins the gate contacts of every unit of a device.
foreach {name cell} {FA seg_native_top FB seg_native_bottom} {
    lassign $device($cell,strap) left bottom right top_edge
    set strap_y($name) [expr {$native_y + ($bottom + $top_edge) / 2.0}]
    rect locali [expr {[lindex $unit_list($name) 0] + $left}] [expr {$native_y + $bottom}] \
        [expr {[lindex $unit_list($name) end] + $right}] [expr {$native_y + $top_edge}]
}

# x leaves at FA's first drain in metal2, y at FB's last drain in metal1.
set x_column [lindex $column_list(FA,drain) 0]
set y_column [lindex $column_list(FB,drain) end]

# MS, ML and JL
set ms_drain [expr {$at_x(MS) - $device(seg_shunt,terminal)}]
set ms_source [expr {$at_x(MS) + $device(seg_shunt,terminal)}]
set ml_drain [expr {$at_x(ML) - $device(seg_shift,terminal)}]
set ml_source [expr {$at_x(ML) + $device(seg_shift,terminal)}]
set jl_drain [expr {$at_x(JL) - $device(seg_sink,terminal)}]
set jl_source [expr {$at_x(JL) + $device(seg_sink,terminal)}]

riser $ms_drain $at_y(MS) $track(b) $stub
via_pad $ms_drain $track(b) $pad $pad
riser $at_x(MS) $gate(MS) $track(g) $pad
via_pad $at_x(MS) $track(g) $pad $pad
riser $ms_source $at_y(MS) $ground_top $stub
riser $jl_source $at_y(JL) $ground_top $stub

# ML's source and JL's drain meet where both diffusions are.
set link_y [expr {$base + min($device(seg_shift,half_height), $device(seg_sink,half_height))}]
riser $ml_source $at_y(ML) $track(g) $stub
via_pad $ml_source $track(g) $pad $pad
rect metal1 $ml_source [expr {$link_y - 0.25}] $jl_drain [expr {$link_y + 0.25}]
riser $at_x(ML) $gate(ML) $track(y) $pad
via_pad $at_x(ML) $track(y) $pad $pad

track $a_x [lindex $column_list(FA,source) end] $track(a) $pad
track $b_x $ms_drain $track(b) $pad
track $x_column [lindex $column_list(FA,drain) end] $track(x) $pad
track $at_x(MS) $ml_source $track(g) $pad
track [lindex $column_list(FB,drain) 0] $at_x(ML) $track(y) $pad

# LINE RESISTOR
# The block's right end, where the dummies drop to vss, lies beyond the nfet row.
set tie_offset [expr {$device(seg_line,span) / 2.0 + ($device(seg_line,inner) + $device(seg_line,outer)) / 2.0}]
set line_left [expr {max($native_left, $nfet_right + $clearance - $tie_offset)}]
set line [resistor_fold seg_line $line_left [expr {$row_top + $clearance}]]
set rows [dict get $line rows]
set pad_half [dict get $line pad_half]
set line_top [dict get $line top]
lassign [dict get $line left] left_outer left_inner
lassign [dict get $line right] right_inner right_outer

# ends of the chain, out to the left
foreach {net row riser_x} [list a 1 $a_x b $seg(res_sections) $b_x] {
    set row_y [lindex $rows $row]
    rect metal1 [expr {$riser_x - $stub / 2.0}] [expr {$row_y - $pad_half}] $left_inner [expr {$row_y + $pad_half}]
    riser $riser_x $row_y $track($net) $stub
    via_pad $riser_x $track($net) $pad $pad
}

# dummies to vss
set dummy_x [expr {($right_inner + $right_outer) / 2.0}]
set bottom_dummy [lindex $rows 0]
set top_dummy [lindex $rows end]
riser $dummy_x $bottom_dummy $ground_top $stub
via_pad $dummy_x $bottom_dummy $pad $pad
via_pad $dummy_x $top_dummy $pad $pad
riser $dummy_x $bottom_dummy $top_dummy $pad metal2

# PFET ROWS
set well_bottom [expr {$line_top + $clearance}]
set source_y [expr {$well_bottom - $device(seg_source,low,nwell)}]
set hop_y [expr {$line_top + ($well_bottom - $line_top) / 2.0}]

# JB is shifted along x until the vdd riser from ML passes between its terminals.
set vdd_column $ml_drain
set source_left 0.6
while 1 {
    set source_x [expr {$source_left + $device(seg_source,width) / 2.0}]
    set columns(JB) [device_columns seg_source $source_x]
    set nearest [tcl::mathfunc::min {*}[lmap column $columns(JB) {expr {abs($column - $vdd_column)}}]]
    if {$nearest >= $riser_clearance} break
    set source_left [expr {$source_left + 0.2}]
}
device_place seg_source $source_x $source_y
gate_strap seg_source $source_x $source_y
set jb_end [lindex $columns(JB) end]

# Risers in metal1 cross the resistor band between its end pads, and x in metal2 must stay
# left of y's hop to JB.
foreach {net column} [list y $y_column vdd $vdd_column] {
    if {$column - $stub / 2.0 < $left_inner + $metal_space || $column + $stub / 2.0 > $right_inner - $metal_space} {
        error "$top: the $net riser at $column um meets the resistor's end pads"
    }
}
if {$x_column + $pad / 2.0 + $metal_space > min($y_column, $jb_end) - $pad / 2.0} {
    error "$top: the x riser crosses y's hop to JB"
}

set rail_gap(source) [expr {max($diff_space, \
    $device(seg_source,high,poly) - $device(seg_source,half_height) + $diff_poly_space)}]
set supply_y [expr {$source_y + $device(seg_source,half_height) + $rail_gap(source)}]
set supply_top [expr {$supply_y + $rail}]
set rail_gap(mirror) [expr {max($diff_space, \
    -$device(seg_mirror,low,poly) - $device(seg_mirror,half_height) + $diff_poly_space)}]
set mirror_y [expr {$supply_top + $rail_gap(mirror) + $device(seg_mirror,half_height)}]

# JB ends: vdd on the left, y on the right
riser [lindex $columns(JB) 0] $source_y $supply_y $stub

# y rises from its track pad. The stub is wider than the natives' column metal, and one that
# starts just above the pad (5 um fingers) leaves a metal1 notch below the spacing rule.
riser $y_column $track(y) $hop_y $stub
via_pad $y_column $hop_y $pad $pad
track $y_column $jb_end $hop_y $pad
via_pad $jb_end $hop_y $pad $pad
riser $jb_end $hop_y $source_y $stub

# ML drain to vdd
riser $vdd_column $at_y(ML) $supply_y $stub

# slope mirror
set order(mirror) [interleaved_order [list diode $seg(diode_count) out $seg(out_count)]]
set mirror_pitch [expr {$device(seg_mirror,width) + $diff_space}]
set mirror_first [expr {$well_surround + $device(seg_mirror,width) / 2.0}]
set mirror_gate [expr {$mirror_y + $device(seg_mirror,gate)}]
set track(mirror_x) $mirror_gate
set track(out) [expr {$mirror_gate + $pad + $metal_space}]
set x_span [list $x_column]
for {set index 0} {$index < [llength $order(mirror)]} {incr index} {
    set name [lindex $order(mirror) $index]
    set finger_x [expr {$mirror_first + $index * $mirror_pitch}]
    set drain_x [pfet_finger seg_mirror $finger_x $mirror_y $mirror_gate $supply_top $stub $pad \
        [expr {$name eq "dummy"}]]
    if {$name eq "dummy"} continue

    lappend x_span $finger_x
    set track_y [expr {$name eq "diode" ? $track(mirror_x) : $track(out)}]
    riser $drain_x $mirror_y $track_y $stub
    via_pad $drain_x $track_y $pad $pad
    if {$name eq "diode"} {lappend x_span $drain_x}
}
set mirror_right [expr {$mirror_first + ([llength $order(mirror)] - 1) * $mirror_pitch + $device(seg_mirror,width) / 2.0}]

# x from FA up to the mirror
riser $x_column $track(x) $track(mirror_x) $pad metal2

# CELL OUTLINE
set cell_width [expr {max($mirror_right + $well_surround, $jb_end + 0.6, $right_outer + 0.5, $nfet_right + 0.6)}]
set mirror_top [expr {$mirror_y + $device(seg_mirror,high,nwell)}]
set cell_top [expr {max($mirror_top, $track(out) + $pad / 2.0, \
    $mirror_y + $device(seg_mirror,high,polycont) + $npc_surround)}]

# TRACKS, TAPS AND WELL
set half [expr {$pad / 2.0}]
track [expr {[tcl::mathfunc::min {*}$x_span] - $half}] [expr {[tcl::mathfunc::max {*}$x_span] + $half}] $track(mirror_x) $pad
track 0 $cell_width $track(out) $pad
foreach {diff tap inset y} [list psd psc $implant_surround $ground_y nsd nsc $well_surround $supply_y] {
    set rail_top [expr {$y + $rail}]
    tap_rail $diff $tap [list $inset $y [expr {$cell_width - $inset}] $rail_top] $rail_inset $rail_inset \
        [list 0 $y $cell_width $rail_top]
}
rect nwell 0 $well_bottom $cell_width $cell_top

# PORTS
# vctrl and tap sit between the first two columns of the first FA and FB units.
set label_x [expr {$rail_inset + $pad}]
set source_strap_y [expr {$source_y + ([lindex $device(seg_source,strap) 1] + [lindex $device(seg_source,strap) 3]) / 2.0}]
set vctrl_x [expr {[lindex $unit_list(FA) 0] - $device(seg_native_top,pitch) / 2.0}]
set tap_x [expr {[lindex $unit_list(FB) 0] - $device(seg_native_bottom,pitch) / 2.0}]
set jbg_x [expr {([lindex $columns(JB) 0] + [lindex $columns(JB) 1]) / 2.0}]
mcon_pad $vctrl_x $strap_y(FA)
mcon_pad $tap_x $strap_y(FB)
mcon_pad $jbg_x $source_strap_y
port_label vdd 1 metal1 $label_x [expr {$supply_y + $rail / 2.0}] $contact
port_label vss 2 metal1 $label_x [expr {$ground_y + $rail / 2.0}] $contact
port_label vctrl 3 metal1 $vctrl_x $strap_y(FA) $contact
port_label tap 4 metal1 $tap_x $strap_y(FB) $contact
port_label jbg 5 metal1 $jbg_x $source_strap_y $contact
port_label jlg 6 metal1 $at_x(JL) $gate(JL) $contact
port_label out 7 metal2 $label_x $track(out) $contact

# SAVE
puts [format "%s: %.3f x %.3f um, %.0f um2" $top $cell_width $cell_top [expr {$cell_width * $cell_top}]]
cell_save $top
