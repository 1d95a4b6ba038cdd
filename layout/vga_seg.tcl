source layout/params.tcl
file mkdir build/layout

# RULES
set grid [magic::i2u 1]
set rule $sky130::ruleset
set contact [dict get $rule contact_size]
set diff_space [dict get $rule diff_spacing]
set diff_poly_space [dict get $rule diff_poly_space]
set well_surround [dict get $rule sub_surround]
set metal_space [dict get $rule mmetal_spacing]
set li_space 0.17
set contact_diff_space 0.19
set well_ndiff_space 0.34
set implant_surround 0.125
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
    global contact
    set half [expr {$contact / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
    port make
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

# DEVICE SHAPES
set pfet [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] \
    [list w $seg(p_w) l $seg(p_l) nf 1 guard 0 viagate $gate_via]]
set nfet [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
    [list w $seg(in_w) l $seg(in_l) nf 1 guard 0 topc 1 botc 0]]

foreach {cell kind params} [list \
        vga_seg_finger pfet [dict merge $pfet {topc 1 botc 0}] \
        vga_seg_dummy  pfet [dict merge $pfet {topc 0 botc 1}] \
        vga_seg_input  nfet $nfet] {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_01v8_lvt_draw $params
    set diff [expr {$kind eq "pfet" ? "pdiff" : "ndiff"}]
    foreach layer [list $diff ${diff}c polycont poly metal1 locali] {
        set shape($cell,[string map [list $diff diff] $layer]) [extent $layer]
    }
    lassign $shape($cell,diff) dx1 dy1 dx2 dy2
    lassign $shape($cell,polycont) px1 py1 px2 py2
    set shape($cell,gate_metal) [extent metal1 [list $dx1 $py1 $dx2 $py2]]
}

# offsets from the diffusion centre
foreach cell {vga_seg_finger vga_seg_dummy vga_seg_input} {
    lassign $shape($cell,diff) dx1 dy1 dx2 dy2
    set cx [expr {($dx1 + $dx2) / 2.0}]
    set cy [expr {($dy1 + $dy2) / 2.0}]
    set width($cell) [expr {$dx2 - $dx1}]
    set half_height($cell) [expr {($dy2 - $dy1) / 2.0}]
    set terminal($cell) [expr {[lindex $shape($cell,diffc) 2] - $contact / 2.0 - $cx}]
    lassign $shape($cell,polycont) px1 py1 px2 py2
    set gate($cell) [expr {($py1 + $py2) / 2.0 - $cy}]
    set poly_low($cell) [expr {$dy1 - [lindex $shape($cell,poly) 1]}]
    set metal_high($cell) [expr {[lindex $shape($cell,metal1) 3] - $cy}]
    set li_high($cell) [expr {[lindex $shape($cell,locali) 3] - $cy}]
    set contact_high($cell) [expr {$py2 - $cy}]
    lassign $shape($cell,gate_metal) gx1 gy1 gx2 gy2
    set gate_half($cell) [expr {($gx2 - $gx1) / 2.0}]
    set gate_strip($cell) [expr {($gy2 - $gy1) / 2.0}]
}

# A drain via on the x track sits beside the gate contact of its finger, so a short p_l is refused.
if {[um [expr {$terminal(vga_seg_finger) - $pad / 2.0 - $gate_half(vga_seg_finger)}]] < [um $metal_space]} {
    error "vga_seg: seg(p_l) is too short for a drain via beside the gate contact"
}

# FINGER ORDER
# Pairs of each mirror are spread over the left half by their deficit against an even share,
# the right half mirrors it and odd fingers sit in the centre.
set groups [list out $seg(out_count) diode $seg(diode_count) copy $seg(off_count) master $seg(off_count)]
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
set order [concat dummy $left $middle [lreverse $left] dummy]

set gate_net [dict create out x diode x copy ioff master ioff]
set drain_net [dict create out out diode x copy x master ioff]

# FLOOR PLAN
set pitch [expr {$width(vga_seg_finger) + $diff_space}]
set row_width [expr {([llength $order] - 1) * $pitch + $width(vga_seg_finger)}]
set cell_width [expr {$row_width + 2 * $well_surround}]
set first [expr {$well_surround + $width(vga_seg_finger) / 2.0}]

set ground_y $implant_surround
set input_y [expr {$ground_y + $rail + $diff_space + $half_height(vga_seg_input)}]
set input_top [expr {$input_y + $half_height(vga_seg_input)}]
set supply_y [expr {max($input_top + $well_ndiff_space + $well_surround, \
    $input_y + $metal_high(vga_seg_input) + $metal_space, \
    $input_y + $li_high(vga_seg_input) + $li_space, \
    $input_y + $contact_high(vga_seg_input) + $contact_diff_space)}]
set row_bottom [expr {$supply_y + $rail + $poly_low(vga_seg_dummy) + $diff_poly_space + $diff_space}]
set row_y [expr {$row_bottom + $half_height(vga_seg_finger)}]
set gate_y [expr {$row_y + $gate(vga_seg_finger)}]
set track_y [dict create x $gate_y ioff [expr {$gate_y + $track_pitch}] out [expr {$gate_y + 2 * $track_pitch}]]
set cell_top [expr {[dict get $track_y out] + $pad / 2.0}]

# The x drop to NIN is taken from the x-gated finger nearest the centre.
set centre [expr {([llength $order] - 1) / 2.0}]
set drop {}
for {set index 0} {$index < [llength $order]} {incr index} {
    set name [lindex $order $index]
    if {$name eq "dummy" || [dict get $gate_net $name] ne "x"} continue
    if {$drop eq {} || abs($index - $centre) < abs($drop - $centre)} {set drop $index}
}
set drop_x [expr {$first + $drop * $pitch}]
set input_x [expr {$drop_x + $terminal(vga_seg_input)}]
if {[um [expr {$input_x + $width(vga_seg_input) / 2.0}]] > [um [expr {$cell_width - $implant_surround}]]} {
    error "vga_seg: NIN does not fit under the pfet row"
}

# PFET ROW
load vga_seg
set supply_top [expr {$supply_y + $rail}]
set x_span {}
for {set index 0} {$index < [llength $order]} {incr index} {
    set name [lindex $order $index]
    set x [expr {$first + $index * $pitch}]
    set drain_x [expr {$x - $terminal(vga_seg_finger)}]
    set source_x [expr {$x + $terminal(vga_seg_finger)}]

    # Dummies take their gate contact below, so all three terminals drop to the vdd rail.
    if {$name eq "dummy"} {
        place vga_seg_dummy $x $row_y
        riser $drain_x $row_y $supply_top
        riser $source_x $row_y $supply_top
        riser $x [expr {$row_y + $gate(vga_seg_dummy)}] $supply_top
        continue
    }

    place vga_seg_finger $x $row_y
    riser $source_x $row_y $supply_top
    foreach {net_map terminal_x from_y} [list $gate_net $x $gate_y $drain_net $drain_x $row_y] {
        set net [dict get $net_map $name]
        set y [dict get $track_y $net]
        if {$y != $from_y} {riser $terminal_x $from_y $y}
        via_pad $terminal_x $y
        if {$net eq "x"} {lappend x_span $terminal_x}
    }
}

# INPUT DEVICE
place vga_seg_input $input_x $input_y
riser [expr {$input_x + $terminal(vga_seg_input)}] $input_y [expr {$ground_y + $rail}]
via_pad $drop_x $input_y
set y [expr {$input_y + $gate(vga_seg_input)}]
set half $gate_strip(vga_seg_input)
# Widen the vgin strip so that a short NIN still meets the metal1 area rule.
paint_box metal1 [expr {$input_x - $pad}] [expr {$y - $half}] [expr {$input_x + $pad}] [expr {$y + $half}]

# TRACKS
set half [expr {$pad / 2.0}]
foreach net {ioff out} {
    set y [dict get $track_y $net]
    paint_box metal2 0 [expr {$y - $half}] $cell_width [expr {$y + $half}]
}
set y [dict get $track_y x]
paint_box metal2 [expr {[tcl::mathfunc::min {*}$x_span] - $half}] [expr {$y - $half}] \
    [expr {[tcl::mathfunc::max {*}$x_span] + $half}] [expr {$y + $half}]
paint_box metal2 [expr {$drop_x - $half}] $input_y [expr {$drop_x + $half}] $y

# TAPS AND WELL
tap_rail psd psc $implant_surround $ground_y
tap_rail nsd nsc $well_surround $supply_y
paint_box nwell 0 [expr {$supply_y - $well_surround}] $cell_width \
    [expr {$row_y + $half_height(vga_seg_finger) + $well_surround}]

# PORTS
set label_x [expr {$rail_inset + $pad}]
port_label vdd metal1 $label_x [expr {$supply_y + $rail / 2.0}]
port_label vss metal1 $label_x [expr {$ground_y + $rail / 2.0}]
port_label vgin metal1 $input_x [expr {$input_y + $gate(vga_seg_input)}]
port_label ioff metal2 $label_x [dict get $track_y ioff]
port_label out metal2 $label_x [dict get $track_y out]

# SAVE
foreach cell {vga_seg_finger vga_seg_dummy vga_seg_input} {cellname delete $cell}
puts [format "vga_seg: %.3f x %.3f um" $cell_width $cell_top]
save build/layout/vga_seg.mag
quit -noprompt
