source layout/params.tcl
source layout/lib.tcl

# SETUP
set cell vga_wta
set nfet nfet_01v8_lvt
set pfet pfet_01v8_lvt
cell_open $cell

# RULES
set poly_head [expr {[rule contact_size] / 2.0 + [rule poly_surround]}]
set poly_space [rule poly_spacing]
set gate_tail [rule gate_extension]
set well_surround [rule sub_surround]

# Every poly contact is centred 0.325 um beyond its gate, 5 nm more than the pfet default,
# so that the generator's centring shift of a device with one contact stays on the 5 nm grid.
set reach 0.325
set finger_options [list nf 1 guard 0 topc 1 botc 0 gate_to_polycont $reach]

set diff_gap 0.3           ;# between diffusions in a row
set run 0.3                ;# width of met1 signal runs
set rail 0.4               ;# width of met2 rails
set tap_height 0.6
set tap_inset {0.25 0.3}   ;# tap and mcon rows from the diffusion ends
set li_width [rule contact_size]
set pad_width 0.4          ;# via1 pads, 0.32 um high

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
set groups {}
for {set index 1} {$index <= $wta(cells)} {incr index} {lappend groups in$index 1}
set order [interleaved_order [concat $groups out 1]]
set follower_l $wta(fn_l)
set follower_w $wta(fn_w)
set finger_pitch [expr {2.0 * [diffusion_half $follower_l] + $diff_gap}]
set row_a_length [expr {max($wta(in_l), $wta(out_l))}]
set pitch_a [expr {2.0 * [diffusion_half $row_a_length] + 0.6}]
set pitch_b [expr {$run + 0.4 + 2.0 * [terminal_offset $follower_l] + ($wta(fn_count) - 1) * $finger_pitch + 0.5}]
set pitch_c [expr {2.0 * [diffusion_half $wta(fp_l)] + $diff_gap + 2.0 * [diffusion_half $wta(cb_l)] + 0.6}]
set pitch [expr {max($pitch_a, $pitch_b, $pitch_c)}]
set first [expr {[diffusion_half $row_a_length] + 0.3}]
set slots [llength $order]
set output_slot [lsearch -exact $order out]
for {set slot 0} {$slot < $slots} {incr slot} {
    set center($slot) [expr {$first + $slot * $pitch}]
    set length($slot) $wta(in_l)
    set width($slot) $wta(in_w)
    if {$slot == $output_slot} {
        set length($slot) $wta(out_l)
        set width($slot) $wta(out_w)
    }
    set drain($slot) [expr {$center($slot) - [terminal_offset $length($slot)]}]
}
set cell_right [expr {$center([expr {$slots - 1}]) + [diffusion_half $row_a_length] + 0.3}]

# SUBSTRATE TAP
set box [list 0 0 $cell_right $tap_height]
tap_rail psd psc $box {*}$tap_inset [shrink $box 0.15 0.1] [shrink $box 0.17 0.135]

# N-WELL AND TAP
rect nwell 0 $well_bottom $cell_right $well_top
set box [list 0.3 $ntap_bottom [expr {$cell_right - 0.3}] $ntap_top]
tap_rail nsd nsc $box {*}$tap_inset [shrink $box 0.15 0.1] [shrink $box 0.17 0.135]

# ROW A
set vc_left {}
set vc_right {}
for {set slot 0} {$slot < $slots} {incr slot} {
    set x $center($slot)
    set y [expr {$strap_y - $reach - $width($slot) / 2.0}]
    set source [expr {$x + [terminal_offset $length($slot)]}]
    if {[lindex $order $slot] eq "dummy"} {
        # Dummies have gate, drain and source on vss
        device_at $nfet $x $y [list {*}$finger_options w $width($slot) l $length($slot) viadrn 0 viasrc 0 viagate 0]
        riser $drain($slot) 0.3 [expr {$strap_y + 0.085}] $li_width locali
        track [expr {$drain($slot) - 0.085}] [expr {$x - $length($slot) / 2.0 + 0.1}] $strap_y \
            $li_width locali
        riser $source 0.3 $y $li_width locali
        continue
    }
    device_at $nfet $x $y [list {*}$finger_options w $width($slot) l $length($slot) viadrn 100 viasrc 0 viagate 0]
    riser $source 0.3 $y $li_width locali
}

# CELLS
for {set index 1} {$index <= $wta(cells)} {incr index} {
    set input $drain($index)

    # Follower fingers
    set left [expr {$input + $run / 2.0 + 0.4 + [terminal_offset $follower_l]}]
    for {set finger 0} {$finger < $wta(fn_count)} {incr finger} {
        set x [expr {$left + $finger * $finger_pitch}]
        set right $x
        device_at $nfet $x $gate_b [list {*}$finger_options w $follower_w l $follower_l \
            viadrn 100 viasrc 100 viagate 0]
        set side [expr {$finger % 2 == 0 ? 1 : -1}]    ;# neighbours share a vdd or a vc side
        set supply [expr {$x - $side * [terminal_offset $follower_l]}]
        set common [expr {$x + $side * [terminal_offset $follower_l]}]
        via_pad $supply $gate_b $pad_width
        riser $common [expr {$strap_y - 0.15}] [expr {$row_b + 0.1}] 0.23
        via_pad $common $strap_y $pad_width
        if {$index <= $wta(cells) / 2} {lappend vc_left $common} else {lappend vc_right $common}
        set last_supply [expr {max($supply, $common)}]
        # The input gate's poly contact runs under the first vc via and lands on it
        if {$finger == 0} {mcon_pad $common $strap_y}
    }

    # Pfet follower and bias source
    set bias_x [expr {$input + [diffusion_half $wta(fp_l)] + $diff_gap + [diffusion_half $wta(cb_l)]}]
    device_at $pfet $input [expr {$row_c + $wta(fp_w) / 2.0}] \
        [list {*}$finger_options w $wta(fp_w) l $wta(fp_l) viadrn 100 viasrc 0 viagate 0]
    device_at $pfet $bias_x [expr {$row_c + $wta(cb_w) / 2.0}] \
        [list {*}$finger_options w $wta(cb_w) l $wta(cb_l) viadrn 0 viasrc 100 viagate 0]

    # Input run to the pfet follower gate
    set gate_contact [expr {$row_c + $wta(fp_w) + $reach}]
    riser $input $gate_a [expr {$gate_contact + 0.15}] $run
    mcon_pad $input $gate_contact
    port_label in$index [expr {$index + 2}] metal1 $input $gate_b

    # Follower gate node
    set contact_b [expr {$row_b + $follower_w + $reach}]
    set node_left [expr {$input + [terminal_offset $wta(fp_l)] - 0.085}]
    set node_right [expr {$bias_x - [terminal_offset $wta(cb_l)] + 0.085}]
    set bar_left [expr {min($left - $follower_l / 2.0, $node_left)}]
    set bar_right [expr {max($right + $follower_l / 2.0, $node_right)}]
    track $bar_left $bar_right $contact_b $li_width locali
    rect locali $node_left [expr {$contact_b - 0.085}] $node_right [expr {$row_c + 0.1}]

    # Bias source gate and supply
    mcon_pad $bias_x $ibp_y
    via_pad $bias_x $ibp_y $pad_width
    riser [expr {$bias_x + [terminal_offset $wta(cb_l)]}] $row_c $vdd_y 0.23

    # Follower drain to vss
    via_pad [expr {$input - [terminal_offset $wta(fp_l)]}] $vss_y $pad_width
    if {$index == 1} {
        set vss_left [expr {$input - [terminal_offset $wta(fp_l)] - 0.2}]
        set ibp_left [expr {$bias_x - 0.2}]
        set vdd_left [expr {$vss_left - 0.3 - 0.4}]
    }
}

# TAIL AND OUTPUT
set output $drain($output_slot)
set tail_l $wta(tail_l)
set tail_w $wta(tail_w)
set gate_t [expr {$row_b + $tail_w / 2.0}]
set contact_t [expr {$row_b + $tail_w + $reach}]
set tail [expr {$output + $run / 2.0 + 0.4 + [terminal_offset $tail_l]}]
set diode [expr {$tail + 2.0 * [diffusion_half $tail_l] + $diff_gap}]
device_at $nfet $tail $gate_t [list {*}$finger_options w $tail_w l $tail_l viadrn 100 viasrc 100 viagate 0]
device_at $nfet $diode $gate_t [list {*}$finger_options w $tail_w l $tail_l viadrn 100 viasrc 0 viagate 0]
riser $output [expr {$strap_y - $reach - $wta(out_w) / 2.0}] $strap_y $run
port_label out [expr {$wta(cells) + 3}] metal1 $output [expr {$strap_y - 0.1}]

# Tail drain, which also takes the output copy's gate
set tail_drain [expr {$tail - [terminal_offset $tail_l]}]
riser $tail_drain [expr {$strap_y - 0.15}] [expr {$row_b + 0.1}] 0.23
via_pad $tail_drain $strap_y $pad_width
mcon_pad $tail_drain $strap_y
lappend vc_right $tail_drain

# Gates and diode drain on ibn
set diode_drain [expr {$diode + [terminal_offset $tail_l]}]
track [expr {$tail - $tail_l / 2.0}] [expr {$diode_drain + 0.085}] $contact_t $li_width locali
riser $diode_drain $gate_t $contact_t $li_width locali
mcon_pad $diode $contact_t
port_label ibn [expr {$wta(cells) + 4}] metal1 [expr {$diode + 0.15}] $contact_t

# Sources to the vss run on the right edge
set vss_right [expr {$diode + [diffusion_half $tail_l] + 0.3 + 0.4}]
track [expr {$tail + [terminal_offset $tail_l] - 0.115}] $vss_right $gate_t 0.3 metal1
rect metal1 [expr {$vss_right - 0.4}] 0.1 $vss_right [expr {$vss_y + 0.15}]
via_pad [expr {$vss_right - 0.2}] $vss_y $pad_width

# Bias diode
set mirror [expr {$center($output_slot) - [diffusion_half $wta(out_l)] + [diffusion_half $wta(bp_l)]}]
set mirror_drain [expr {$mirror - [terminal_offset $wta(bp_l)]}]
set contact_p [expr {$row_c + $wta(bp_w) + $reach}]
device_at $pfet $mirror [expr {$row_c + $wta(bp_w) / 2.0}] \
    [list {*}$finger_options w $wta(bp_w) l $wta(bp_l) viadrn 0 viasrc 100 viagate 0]
riser $mirror_drain [expr {$row_c + $wta(bp_w) / 2.0}] $contact_p $li_width locali
track [expr {$mirror_drain - 0.085}] [expr {$mirror - $wta(bp_l) / 2.0 + 0.1}] $contact_p $li_width locali
mcon_pad $mirror $contact_p
riser $mirror [expr {min($contact_p, $ibp_y) - 0.15}] [expr {max($contact_p, $ibp_y) + 0.15}] 0.4
via_pad $mirror $ibp_y $pad_width
riser [expr {$mirror + [terminal_offset $wta(bp_l)]}] $row_c $vdd_y 0.23

# RAILS
track $vss_left $vss_right $vss_y $rail
track $ibp_left [expr {$mirror + 0.2}] $ibp_y $rail
track $vdd_left [expr {$last_supply + 0.2}] $gate_b $rail
rect metal1 $vdd_left [expr {$gate_b - 0.15}] [expr {$vdd_left + 0.4}] $vdd_y
via_pad [expr {$vdd_left + 0.2}] $gate_b $pad_width

# VC STRAP
# The strap is drawn as two halves and a separate bridge between them, so that a fault test
# can open the common node by removing the bridge alone.
set left_end [expr {[tcl::mathfunc::max {*}$vc_left] + 0.3}]
set right_start [expr {[tcl::mathfunc::min {*}$vc_right] - 0.3}]
track [expr {[tcl::mathfunc::min {*}$vc_left] - 0.3}] $left_end $strap_y $rail
track $right_start [expr {[tcl::mathfunc::max {*}$vc_right] + 0.3}] $strap_y $rail

# strap bridge
track [expr {$left_end - 0.4}] [expr {$right_start + 0.4}] $strap_y $rail

# PORTS
port_label vdd 1 metal1 [expr {$cell_right / 2.0}] [expr {$vdd_y + 0.15}]
port_label vss 2 metal1 [expr {$cell_right / 2.0}] 0.15
port_label ibp [expr {$wta(cells) + 5}] metal2 [expr {$mirror - 0.5}] $ibp_y

# The vc port is placed on the right half of the strap between its last two vias, away from the
# via1 cuts that would take the label off metal2.
set last_two [lrange [lsort -real $vc_right] end-1 end]
port_label vc [expr {$wta(cells) + 6}] metal2 [expr {([lindex $last_two 0] + [lindex $last_two 1]) / 2.0}] $strap_y

# SAVE
cell_save $cell
