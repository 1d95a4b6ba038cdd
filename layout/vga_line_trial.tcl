source layout/lib.tcl

# TRIAL SIZES (um)
set native {w 4 l 0.905 nf 8}      ;# FA and FB, W = 32 in eight fingers
set line_length 55                 ;# R, one of four sections in series
set line_sections 4
set shunt {w 2 l 4 nf 1}           ;# MS
set shift {w 1 l 8 nf 1}           ;# ML, and JL at the same size
set source {w 1 l 8 nf 8}          ;# JB, eight fingers in series
set mirror {w 4 l 8 nf 1}          ;# PD and PO fingers
set diode_count 2
set out_count 3

set top vga_line_trial
cell_open $top

# RULES
set contact [rule contact_size]
set diff_space [rule diff_spacing]
set diff_poly_space [rule diff_poly_space]
set well_surround [rule sub_surround]
set metal_space [rule mmetal_spacing]
set implant_surround 0.125
set npc_surround 0.1
set pad 0.32                 ;# metal1 and metal2 around via1
set stub 0.26                ;# metal1 riser width
set rail 0.48                ;# tap rail height
set rail_inset 0.2
set track_pitch [expr {$pad + $metal_space}]
set gate_via 50              ;# gate mcon as a share of the poly contact, so risers pass beside it
set device_gap 0.6           ;# between thin-oxide devices in the nfet row

# The natives' thick oxide grows 0.185 um past their diffusion and the resistor's implants
# reach past its poly, so both keep a wide berth from thin-oxide shapes.
set clearance 1.0
set riser_clearance 0.45     ;# riser centre to a JB terminal column

# DEVICE SHAPES
set nfet [list guard 0 topc 1 botc 0 viagate $gate_via]
device_draw line_native nfet_03v3_nvt [dict merge $native {guard 0 topc 1 botc 0 viagate 0}]
device_draw line_shunt nfet_01v8_lvt [dict merge $shunt $nfet]
device_draw line_shift nfet_01v8_lvt [dict merge $shift $nfet]
device_draw line_source pfet_01v8_lvt [dict merge $source {guard 0 topc 0 botc 1 viagate 0}]
device_draw line_mirror pfet_01v8_lvt [dict merge $mirror [list guard 0 topc 1 botc 0 viagate $gate_via]]

foreach cell {line_shift line_mirror} {
    if {[on_grid [expr {$device($cell,terminal) - $pad / 2.0 - $device($cell,gate_half)}]] < [on_grid $metal_space]} {
        error "$top: $cell is too short for a riser beside its gate contact"
    }
}

# NFET ROW
# FA, FB, MS, ML and JL sit on one diffusion baseline above the vss rail. The line's two ends
# drop at x_b and x_a on the left of FA.
set ground_y $implant_surround
set ground_top [expr {$ground_y + $rail}]
set base [expr {$ground_top + $clearance}]
set b_x 0.45
set a_x [expr {$b_x + 0.6}]
set native_left 1.8

set at_x(FA) [expr {$native_left + $device(line_native,width) / 2.0}]
set at_x(FB) [expr {$at_x(FA) + $device(line_native,width) + $clearance}]
set at_x(MS) [expr {$at_x(FB) + ($device(line_native,width) + $device(line_shunt,width)) / 2.0 + $clearance}]
set at_x(ML) [expr {$at_x(MS) + ($device(line_shunt,width) + $device(line_shift,width)) / 2.0 + $device_gap}]
set at_x(JL) [expr {$at_x(ML) + $device(line_shift,width) + $device_gap}]
foreach {name cell} {FA line_native FB line_native MS line_shunt ML line_shift JL line_shift} {
    set at_y($name) [expr {$base + $device($cell,half_height)}]
    set gate($name) [expr {$at_y($name) + $device($cell,gate)}]
    device_place $cell $at_x($name) $at_y($name)
}
set row_top [expr {$at_y(FA) + $device(line_native,high,poly)}]

# tracks over the row
set track(a) [expr {$base + 0.45}]
set track(b) [expr {$track(a) + 0.6}]
set track(x) [expr {$track(b) + 0.6}]
set track(g) $gate(MS)
set track(y) [expr {$track(g) + 0.6}]
if {$track(y) + $pad / 2.0 > $at_y(FB) + $device(line_native,half_height) - 0.06} {
    error "$top: the y track runs off FB's terminals"
}

# FA and FB
# Even columns are sources, odd ones drains. x leaves FA at its last drain in metal2, y leaves
# FB at its last drain in metal1.
set columns(FA) [device_columns line_native $at_x(FA)]
set columns(FB) [device_columns line_native $at_x(FB)]
foreach {name source_net drain_net} {FA a x FB b y} {
    set index 0
    foreach column $columns($name) {
        set net [expr {$index % 2 ? $drain_net : $source_net}]
        via_pad $column $track($net) $pad $pad
        incr index
    }
    gate_strap line_native $at_x($name) $at_y($name)
}
set x_column [lindex $columns(FA) 7]
set y_column [lindex $columns(FB) 7]

# MS, ML and JL
set half_terminal(MS) $device(line_shunt,terminal)
set half_terminal(ML) $device(line_shift,terminal)
set ms_drain [expr {$at_x(MS) - $half_terminal(MS)}]
set ms_source [expr {$at_x(MS) + $half_terminal(MS)}]
set ml_drain [expr {$at_x(ML) - $half_terminal(ML)}]
set ml_source [expr {$at_x(ML) + $half_terminal(ML)}]
set jl_drain [expr {$at_x(JL) - $half_terminal(ML)}]
set jl_source [expr {$at_x(JL) + $half_terminal(ML)}]

via_pad $ms_drain $track(b) $pad $pad
via_pad $at_x(MS) $track(g) $pad $pad
riser $ms_source $at_y(MS) $ground_top $stub
riser $jl_source $at_y(JL) $ground_top $stub

riser $ml_source $at_y(ML) $track(g) $stub
via_pad $ml_source $track(g) $pad $pad
rect metal1 $ml_source [expr {$at_y(ML) - 0.25}] $jl_drain [expr {$at_y(ML) + 0.25}]
riser $at_x(ML) $gate(ML) $track(y) $stub
via_pad $at_x(ML) $track(y) $pad $pad

track $a_x [lindex $columns(FA) end] $track(a) $pad
track $b_x $ms_drain $track(b) $pad
track [lindex $columns(FA) 1] $x_column $track(x) $pad
track $at_x(MS) $ml_source $track(g) $pad
track [lindex $columns(FB) 1] $at_x(ML) $track(y) $pad

# LINE RESISTOR
set line [resistor_fold line_resistor res_xhigh_po_0p35 $line_length $line_sections $native_left \
    [expr {$row_top + $clearance}]]
set rows [dict get $line rows]
set pad_half [dict get $line pad_half]
set line_top [dict get $line top]
lassign [dict get $line left] left_outer left_inner
lassign [dict get $line right] right_inner right_outer

# ends of the chain, out to the left
foreach {net row riser_x} [list a 1 $a_x b $line_sections $b_x] {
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
set source_y [expr {$well_bottom - $device(line_source,low,nwell)}]
set hop_y [expr {$line_top + ($well_bottom - $line_top) / 2.0}]

# JB is shifted along x until the vdd riser from ML passes between its terminals.
set vdd_column $ml_drain
set source_left 0.6
while 1 {
    set source_x [expr {$source_left + $device(line_source,width) / 2.0}]
    set columns(JB) [device_columns line_source $source_x]
    set nearest [tcl::mathfunc::min {*}[lmap column $columns(JB) {expr {abs($column - $vdd_column)}}]]
    if {$nearest >= $riser_clearance} break
    set source_left [expr {$source_left + 0.2}]
}
device_place line_source $source_x $source_y
gate_strap line_source $source_x $source_y
set source_gate [expr {$source_y + $device(line_source,gate)}]

set rail_gap(source) [expr {max($diff_space, \
    $device(line_source,high,poly) - $device(line_source,half_height) + $diff_poly_space)}]
set supply_y [expr {$source_y + $device(line_source,half_height) + $rail_gap(source)}]
set supply_top [expr {$supply_y + $rail}]
set rail_gap(mirror) [expr {max($diff_space, \
    -$device(line_mirror,low,poly) - $device(line_mirror,half_height) + $diff_poly_space)}]
set mirror_y [expr {$supply_top + $rail_gap(mirror) + $device(line_mirror,half_height)}]

# JB ends: vdd on the left, y on the right
riser [lindex $columns(JB) 0] $source_y $supply_y $stub
set jb_end [lindex $columns(JB) end]
riser $y_column $at_y(FB) $hop_y $stub
via_pad $y_column $hop_y $pad $pad
track $y_column $jb_end $hop_y $pad
via_pad $jb_end $hop_y $pad $pad
riser $jb_end $hop_y $source_y $stub

# ML drain to vdd
riser $vdd_column $at_y(ML) $supply_y $stub

# slope mirror
set order [interleaved_order [list diode $diode_count out $out_count]]
set gate_net [dict create out x diode x]
set drain_net [dict create out out diode x]
set mirror_pitch [expr {$device(line_mirror,width) + $diff_space}]
set mirror_first [expr {$well_surround + $device(line_mirror,width) / 2.0}]
set mirror_gate [expr {$mirror_y + $device(line_mirror,gate)}]
set track(mirror_x) $mirror_gate
set track(out) [expr {$mirror_gate + $track_pitch}]
set x_span [list $x_column]
for {set index 0} {$index < [llength $order]} {incr index} {
    set name [lindex $order $index]
    set finger_x [expr {$mirror_first + $index * $mirror_pitch}]
    set drain_x [pfet_finger line_mirror $finger_x $mirror_y $mirror_gate $supply_top $stub $pad \
        [expr {$name eq "dummy"}]]
    if {$name eq "dummy"} continue

    lappend x_span $finger_x
    set net [dict get $drain_net $name]
    set track_y [expr {$net eq "x" ? $track(mirror_x) : $track(out)}]
    riser $drain_x $mirror_y $track_y $stub
    via_pad $drain_x $track_y $pad $pad
    if {$net eq "x"} {lappend x_span $drain_x}
}
set mirror_right [expr {$mirror_first + ([llength $order] - 1) * $mirror_pitch + $device(line_mirror,width) / 2.0}]

# x from FA up to the mirror
riser $x_column $track(x) $track(mirror_x) $pad metal2

# CELL OUTLINE
set cell_width [expr {max($mirror_right + $well_surround, [lindex $columns(JB) end] + 0.6, \
    $right_outer + 0.5, $jl_source + 0.6)}]
set mirror_top [expr {$mirror_y + $device(line_mirror,high,nwell)}]
set cell_top [expr {max($mirror_top, $track(out) + $pad / 2.0, \
    $mirror_y + $device(line_mirror,high,polycont) + $npc_surround)}]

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
set label_x [expr {$rail_inset + $pad}]
set strap_y [expr {$at_y(FA) + ([lindex $device(line_native,strap) 1] + [lindex $device(line_native,strap) 3]) / 2.0}]
set source_strap_y [expr {$source_y + ([lindex $device(line_source,strap) 1] + [lindex $device(line_source,strap) 3]) / 2.0}]
set vctrl_x [expr {([lindex $columns(FA) 3] + [lindex $columns(FA) 4]) / 2.0}]
set tap_x [expr {([lindex $columns(FB) 1] + [lindex $columns(FB) 2]) / 2.0}]
set jbg_x [expr {([lindex $columns(JB) 0] + [lindex $columns(JB) 1]) / 2.0}]
mcon_pad $vctrl_x $strap_y
mcon_pad $tap_x $strap_y
mcon_pad $jbg_x $source_strap_y
port_label vdd 1 metal1 $label_x [expr {$supply_y + $rail / 2.0}] $contact
port_label vss 2 metal1 $label_x [expr {$ground_y + $rail / 2.0}] $contact
port_label vctrl 3 metal1 $vctrl_x $strap_y $contact
port_label tap 4 metal1 $tap_x $strap_y $contact
port_label jbg 5 metal1 $jbg_x $source_strap_y $contact
port_label jlg 6 metal1 $at_x(JL) $gate(JL) $contact
port_label out 7 metal2 $label_x $track(out) $contact

# SAVE
puts [format "%s: %.3f x %.3f um" $top $cell_width $cell_top]
cell_save $top
