source layout/params.tcl

# SETUP
set cell vga_wta
set nfet nfet_01v8_lvt
set pfet pfet_01v8_lvt
file mkdir build/layout
drc off
load $cell -force
set device_count 0

# RULES
set rules $sky130::ruleset
set contact_offset [dict get $rules gate_to_diffcont]
set diff_reach [dict get $rules diff_extension]
set poly_head [expr {[dict get $rules contact_size] / 2.0 + [dict get $rules poly_surround]}]
set poly_space [dict get $rules poly_spacing]
set gate_tail [dict get $rules gate_extension]
set well_surround [dict get $rules sub_surround]

# Every poly contact is centred 0.325 um beyond its gate, 5 nm more than the pfet default,
# so that the generator's centring shift of a device with one contact stays on the 5 nm grid.
set reach 0.325

set diff_gap 0.3           ;# between diffusions in a row
set run 0.3                ;# width of met1 signal runs
set rail 0.4               ;# width of met2 rails
set tap_height 0.6

# HELPERS
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer left bottom right top} {
    box values [grid $left]um [grid $bottom]um [grid $right]um [grid $top]um
    paint $layer
}

proc strip {length} {
    global contact_offset
    return [expr {$length / 2.0 + $contact_offset}]
}

proc half {length} {
    global diff_reach
    return [expr {$length / 2.0 + $diff_reach}]
}

# One nf=1 device with its gate centred on (x, y) and its poly contact on the top side.
# The generator always draws at the origin, so each device is drawn in a cell of its own,
# placed and flattened in place.
proc mosfet {kind x y w l options} {
    global cell reach poly_head gate_tail device_count
    incr device_count
    set name ${cell}_device$device_count
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf 1 guard 0 topc 1 botc 0 gate_to_polycont $reach] $options]
    cellname create $name
    load $name
    sky130::sky130_fd_pr__${kind}_draw $parameters
    load $cell
    set shift [expr {($reach + $poly_head - $gate_tail) / 2.0}]
    box values [grid $x]um [grid [expr {$y + $shift}]]um [grid $x]um [grid [expr {$y + $shift}]]um
    getcell $name child 0 0
    flatten -doinplace ${name}_0
}

proc mcon_pad {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
}

# Magic's via1 area takes in the 55 nm border around the cut
proc via_pad {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
}

proc li_run {x bottom top} {
    rect li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
}

proc m1_run {x bottom top width} {
    rect m1 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] $top
}

proc port_label {name index layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make $index
}

# ROWS
# Row A devices are aligned at the top, so that every gate contact lies under the vc strap.
set row_a_top [expr {max($wta(in_w), $wta(out_w))}]
set tail_top [expr {max($wta(fn_w), $wta(tail_w))}]
set bias_top [expr {max($wta(fp_w), $wta(cb_w), $wta(bp_w))}]

set row_a [expr {$tap_height + 0.4}]
set strap_y [expr {$row_a + $row_a_top + $reach}]
set gate_a [expr {$strap_y - $reach - $wta(in_w) / 2.0}]
set row_b [expr {$strap_y + $poly_head + $poly_space + $gate_tail}]
set gate_b [expr {$row_b + $wta(fn_w) / 2.0}]
set row_c [expr {$row_b + $tail_top + $reach + $poly_head + $poly_space + $gate_tail}]
set well_bottom [expr {$row_c - $gate_tail - $well_surround}]    ;# the generator's own well covers the gate end
set ntap_bottom [expr {$row_c + $bias_top + $reach + $poly_head + 0.3}]
set ntap_top [expr {$ntap_bottom + $tap_height}]
set well_top [expr {$ntap_top + $well_surround}]

set vss_y [expr {$row_c + $rail / 2.0}]
set ibp_y [expr {$row_c + $wta(cb_w) + $reach}]
set vdd_y [expr {$ntap_bottom + $tap_height / 2.0}]

# COLUMNS
# Row A holds a dummy, the input devices, the output copy and a second dummy. The pitch is
# set by the widest of the three rows of a cell.
set follower_l $wta(fn_l)
set follower_w $wta(fn_w)
set finger_pitch [expr {2.0 * [half $follower_l] + $diff_gap}]
set row_a_length [expr {max($wta(in_l), $wta(out_l))}]
set pitch_a [expr {2.0 * [half $row_a_length] + 0.6}]
set pitch_b [expr {$run + 0.4 + 2.0 * [strip $follower_l] + ($wta(fn_count) - 1) * $finger_pitch + 0.5}]
set pitch_c [expr {2.0 * [half $wta(fp_l)] + $diff_gap + 2.0 * [half $wta(cb_l)] + 0.6}]
set pitch [expr {max($pitch_a, $pitch_b, $pitch_c)}]
set first [expr {[half $row_a_length] + 0.3}]
set slots [expr {$wta(cells) + 3}]
set output_slot [expr {$wta(cells) + 1}]
for {set slot 0} {$slot < $slots} {incr slot} {
    set center($slot) [expr {$first + $slot * $pitch}]
    set length($slot) $wta(in_l)
    set width($slot) $wta(in_w)
    if {$slot == $output_slot} {
        set length($slot) $wta(out_l)
        set width($slot) $wta(out_w)
    }
    set drain($slot) [expr {$center($slot) - [strip $length($slot)]}]
}
set cell_right [expr {$center([expr {$slots - 1}]) + [half $row_a_length] + 0.3}]

# SUBSTRATE TAP
rect psd 0 0 $cell_right $tap_height
rect psc 0.25 0.215 [expr {$cell_right - 0.25}] 0.385
rect li 0.17 0.135 [expr {$cell_right - 0.17}] 0.465
rect mcon 0.3 0.215 [expr {$cell_right - 0.3}] 0.385
rect m1 0.15 0.1 [expr {$cell_right - 0.15}] 0.5

# N-WELL AND TAP
rect nwell 0 $well_bottom $cell_right $well_top
rect nsd 0.3 $ntap_bottom [expr {$cell_right - 0.3}] $ntap_top
rect nsc 0.55 [expr {$vdd_y - 0.085}] [expr {$cell_right - 0.55}] [expr {$vdd_y + 0.085}]
rect li 0.47 [expr {$vdd_y - 0.165}] [expr {$cell_right - 0.47}] [expr {$vdd_y + 0.165}]
rect mcon 0.6 [expr {$vdd_y - 0.085}] [expr {$cell_right - 0.6}] [expr {$vdd_y + 0.085}]
rect m1 0.45 [expr {$vdd_y - 0.2}] [expr {$cell_right - 0.45}] [expr {$vdd_y + 0.2}]

# ROW A
set vc_left {}
set vc_right {}
for {set slot 0} {$slot < $slots} {incr slot} {
    set x $center($slot)
    set y [expr {$strap_y - $reach - $width($slot) / 2.0}]
    set source [expr {$x + [strip $length($slot)]}]
    if {$slot == 0 || $slot == $slots - 1} {
        # Dummies have gate, drain and source on vss
        mosfet $nfet $x $y $width($slot) $length($slot) {viadrn 0 viasrc 0 viagate 0}
        li_run $drain($slot) 0.3 [expr {$strap_y + 0.085}]
        rect li [expr {$drain($slot) - 0.085}] [expr {$strap_y - 0.085}] \
            [expr {$x - $length($slot) / 2.0 + 0.1}] [expr {$strap_y + 0.085}]
        li_run $source 0.3 $y
        continue
    }
    mosfet $nfet $x $y $width($slot) $length($slot) {viadrn 100 viasrc 0 viagate 0}
    li_run $source 0.3 $y
}

# CELLS
for {set index 1} {$index <= $wta(cells)} {incr index} {
    set input $drain($index)

    # Follower fingers
    set left [expr {$input + $run / 2.0 + 0.4 + [strip $follower_l]}]
    for {set finger 0} {$finger < $wta(fn_count)} {incr finger} {
        set x [expr {$left + $finger * $finger_pitch}]
        set right $x
        mosfet $nfet $x $gate_b $follower_w $follower_l {viadrn 100 viasrc 100 viagate 0}
        set side [expr {$finger % 2 == 0 ? 1 : -1}]    ;# neighbours share a vdd or a vc side
        set supply [expr {$x - $side * [strip $follower_l]}]
        set common [expr {$x + $side * [strip $follower_l]}]
        via_pad $supply $gate_b
        m1_run $common [expr {$strap_y - 0.15}] [expr {$row_b + 0.1}] 0.23
        via_pad $common $strap_y
        if {$index <= $wta(cells) / 2} {lappend vc_left $common} else {lappend vc_right $common}
        set last_supply [expr {max($supply, $common)}]
        # The input gate's poly contact runs under the first vc via and lands on it
        if {$finger == 0} {mcon_pad $common $strap_y}
    }

    # Pfet follower and bias source
    set bias [expr {$input + [half $wta(fp_l)] + $diff_gap + [half $wta(cb_l)]}]
    mosfet $pfet $input [expr {$row_c + $wta(fp_w) / 2.0}] $wta(fp_w) $wta(fp_l) \
        {viadrn 100 viasrc 0 viagate 0}
    mosfet $pfet $bias [expr {$row_c + $wta(cb_w) / 2.0}] $wta(cb_w) $wta(cb_l) \
        {viadrn 0 viasrc 100 viagate 0}

    # Input run to the pfet follower gate
    set gate_contact [expr {$row_c + $wta(fp_w) + $reach}]
    m1_run $input $gate_a [expr {$gate_contact + 0.15}] $run
    mcon_pad $input $gate_contact
    port_label in$index [expr {$index + 2}] metal1 $input $gate_b

    # Follower gate node
    set contact_b [expr {$row_b + $follower_w + $reach}]
    set node_left [expr {$input + [strip $wta(fp_l)] - 0.085}]
    set node_right [expr {$bias - [strip $wta(cb_l)] + 0.085}]
    set bar_left [expr {min($left - $follower_l / 2.0, $node_left)}]
    set bar_right [expr {max($right + $follower_l / 2.0, $node_right)}]
    rect li $bar_left [expr {$contact_b - 0.085}] $bar_right [expr {$contact_b + 0.085}]
    rect li $node_left [expr {$contact_b - 0.085}] $node_right [expr {$row_c + 0.1}]

    # Bias source gate and supply
    mcon_pad $bias $ibp_y
    via_pad $bias $ibp_y
    m1_run [expr {$bias + [strip $wta(cb_l)]}] $row_c $vdd_y 0.23

    # Follower drain to vss
    via_pad [expr {$input - [strip $wta(fp_l)]}] $vss_y
    if {$index == 1} {
        set vss_left [expr {$input - [strip $wta(fp_l)] - 0.2}]
        set ibp_left [expr {$bias - 0.2}]
        set vdd_left [expr {$vss_left - 0.3 - 0.4}]
    }
}

# TAIL AND OUTPUT
set output $drain($output_slot)
set tail_l $wta(tail_l)
set tail_w $wta(tail_w)
set gate_t [expr {$row_b + $tail_w / 2.0}]
set contact_t [expr {$row_b + $tail_w + $reach}]
set tail [expr {$output + $run / 2.0 + 0.4 + [strip $tail_l]}]
set diode [expr {$tail + 2.0 * [half $tail_l] + $diff_gap}]
mosfet $nfet $tail $gate_t $tail_w $tail_l {viadrn 100 viasrc 100 viagate 0}
mosfet $nfet $diode $gate_t $tail_w $tail_l {viadrn 100 viasrc 0 viagate 0}
m1_run $output [expr {$strap_y - $reach - $wta(out_w) / 2.0}] $strap_y $run
port_label out [expr {$wta(cells) + 3}] metal1 $output [expr {$strap_y - 0.1}]

# Tail drain, which also takes the output copy's gate
set tail_drain [expr {$tail - [strip $tail_l]}]
m1_run $tail_drain [expr {$strap_y - 0.15}] [expr {$row_b + 0.1}] 0.23
via_pad $tail_drain $strap_y
mcon_pad $tail_drain $strap_y
lappend vc_right $tail_drain

# Gates and diode drain on ibn
set diode_drain [expr {$diode + [strip $tail_l]}]
rect li [expr {$tail - $tail_l / 2.0}] [expr {$contact_t - 0.085}] \
    [expr {$diode_drain + 0.085}] [expr {$contact_t + 0.085}]
li_run $diode_drain $gate_t $contact_t
mcon_pad $diode $contact_t
port_label ibn [expr {$wta(cells) + 4}] metal1 [expr {$diode + 0.15}] $contact_t

# Sources to the vss run on the right edge
set vss_right [expr {$diode + [half $tail_l] + 0.3 + 0.4}]
rect m1 [expr {$tail + [strip $tail_l] - 0.115}] [expr {$gate_t - 0.15}] \
    $vss_right [expr {$gate_t + 0.15}]
rect m1 [expr {$vss_right - 0.4}] 0.1 $vss_right [expr {$vss_y + 0.15}]
via_pad [expr {$vss_right - 0.2}] $vss_y

# Bias diode
set mirror [expr {$center($output_slot) - [half $wta(out_l)] + [half $wta(bp_l)]}]
set mirror_drain [expr {$mirror - [strip $wta(bp_l)]}]
set contact_p [expr {$row_c + $wta(bp_w) + $reach}]
mosfet $pfet $mirror [expr {$row_c + $wta(bp_w) / 2.0}] $wta(bp_w) $wta(bp_l) \
    {viadrn 0 viasrc 100 viagate 0}
li_run $mirror_drain [expr {$row_c + $wta(bp_w) / 2.0}] $contact_p
rect li [expr {$mirror_drain - 0.085}] [expr {$contact_p - 0.085}] \
    [expr {$mirror - $wta(bp_l) / 2.0 + 0.1}] [expr {$contact_p + 0.085}]
mcon_pad $mirror $contact_p
m1_run $mirror [expr {min($contact_p, $ibp_y) - 0.15}] [expr {max($contact_p, $ibp_y) + 0.15}] 0.4
via_pad $mirror $ibp_y
m1_run [expr {$mirror + [strip $wta(bp_l)]}] $row_c $vdd_y 0.23

# RAILS
rect m2 $vss_left [expr {$vss_y - $rail / 2.0}] $vss_right [expr {$vss_y + $rail / 2.0}]
rect m2 $ibp_left [expr {$ibp_y - $rail / 2.0}] [expr {$mirror + 0.2}] [expr {$ibp_y + $rail / 2.0}]
rect m2 $vdd_left [expr {$gate_b - $rail / 2.0}] [expr {$last_supply + 0.2}] [expr {$gate_b + $rail / 2.0}]
rect m1 $vdd_left [expr {$gate_b - 0.15}] [expr {$vdd_left + 0.4}] $vdd_y
via_pad [expr {$vdd_left + 0.2}] $gate_b

# VC STRAP
# The strap is drawn as two halves and a separate bridge between them, so that a fault test
# can open the common node by removing the bridge alone.
set strap_bottom [expr {$strap_y - $rail / 2.0}]
set strap_top [expr {$strap_y + $rail / 2.0}]
set left_end [expr {[tcl::mathfunc::max {*}$vc_left] + 0.3}]
set right_start [expr {[tcl::mathfunc::min {*}$vc_right] - 0.3}]
rect m2 [expr {[tcl::mathfunc::min {*}$vc_left] - 0.3}] $strap_bottom $left_end $strap_top
rect m2 $right_start $strap_bottom [expr {[tcl::mathfunc::max {*}$vc_right] + 0.3}] $strap_top

# strap bridge
rect m2 [expr {$left_end - 0.4}] $strap_bottom [expr {$right_start + 0.4}] $strap_top

# PORTS
port_label vdd 1 metal1 [expr {$cell_right / 2.0}] [expr {$vdd_y + 0.15}]
port_label vss 2 metal1 [expr {$cell_right / 2.0}] 0.15
port_label ibp [expr {$wta(cells) + 5}] metal2 [expr {$mirror - 0.5}] $ibp_y

# The vc port is placed on the right half of the strap between its last two vias, away from the
# via1 cuts that would take the label off metal2.
set last_two [lrange [lsort -real $vc_right] end-1 end]
port_label vc [expr {$wta(cells) + 6}] metal2 [expr {([lindex $last_two 0] + [lindex $last_two 1]) / 2.0}] $strap_y

# SAVE
box values 0 0 0 0
save build/layout/$cell.mag
quit -noprompt
