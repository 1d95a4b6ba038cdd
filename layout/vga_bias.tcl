source layout/params.tcl
source layout/lib.tcl

# SIZES
set top vga_bias
set ports {vdd vss t1 t2 t3 t4 t5 t6 vref ibn ibp icm jbg jlg nref}
foreach key {res_w string ref_l ref_sections native_w native_l native_nf diode_w diode_l mirror_w mirror_l
        sink_w sink_l ibn_count icm_count ibp_count nref_count np_count jb_count source_w source_l
        source_count line_sink_w line_sink_l line_sink_count} {
    if {![info exists bias($key)]} {
        error "$top: params.tcl gives no bias($key)"
    }
}
foreach key {res_w ref_l native_w native_l diode_w diode_l mirror_w mirror_l sink_w sink_l source_w source_l
        line_sink_w line_sink_l} {
    if {![string is double -strict $bias($key)] || $bias($key) <= 0} {
        error "$top: $key must be a length in um, not $bias($key)"
    }
}
foreach key {ref_sections native_nf ibn_count icm_count ibp_count nref_count np_count jb_count source_count
        line_sink_count} {
    if {![string is integer -strict $bias($key)] || $bias($key) < 1} {
        error "$top: $key must be a whole number, not $bias($key)"
    }
}
if {$bias(native_nf) != 1} {
    error "$top: FR is drawn as one finger, not $bias(native_nf)"
}

# The string runs from vdd down to vss, each group's lower net being the next one's upper net.
set nodes {}
set below vdd
foreach group $bias(string) {
    if {[llength $group] != 4} {
        error "$top: string group \"$group\" is not {upper lower length sections}"
    }
    lassign $group upper lower length sections
    if {$upper ne $below} {
        error "$top: string group $upper-$lower does not follow on from $below"
    }
    if {![string is double -strict $length] || $length <= 0 || ![string is integer -strict $sections] || $sections < 1} {
        error "$top: string group $upper-$lower has length $length and sections $sections"
    }
    if {$lower in $nodes || $lower eq "vdd"} {
        error "$top: string net $lower appears twice"
    }
    lappend nodes $lower
    set below $lower
}
if {$below ne "vss"} {
    error "$top: the string ends on $below, not vss"
}
if {"tref" ni $nodes} {
    error "$top: the string has no tref tap for FR's gate"
}
foreach node $nodes {
    if {$node ni $ports && $node ni {tref vss}} {
        error "$top: string tap $node is no port of $top"
    }
}

# RULES
set tap_well_space 0.5       ;# p tap to n-well
set well_space 0.34          ;# n diffusion to n-well
set spine_inset 0.18         ;# vss spine from the outer end of the resistor pads
set clearance 1.0            ;# FR's thick oxide and the resistors' implants to thin-oxide shapes
set column_gap 1.0           ;# between the two resistor columns
set strip_max 50             ;# longest xhigh_po strip before a section is folded

# DEVICE SHAPES
cell_open $top
set mirror [list nf 1 guard 0 topc 0 botc 1 viagate $gate_via]
set stack [list w $bias(source_w) l $bias(source_l) nf $bias(source_count) guard 0 viagate 0]
foreach {cell kind parameters} [list \
        bias_mirror pfet_01v8_lvt [dict merge $mirror [list w $bias(mirror_w) l $bias(mirror_l)]] \
        bias_diode  pfet_01v8_lvt [dict merge $mirror [list w $bias(diode_w) l $bias(diode_l)]] \
        bias_sink   nfet_01v8_lvt [list w $bias(sink_w) l $bias(sink_l) nf 1 guard 0 topc 1 botc 0 viagate $gate_via] \
        bias_line   nfet_01v8_lvt [list w $bias(line_sink_w) l $bias(line_sink_l) nf 1 guard 0 topc 0 botc 1 \
            viagate $gate_via] \
        bias_native nfet_03v3_nvt [list w $bias(native_w) l $bias(native_l) nf 1 guard 0 topc 1 botc 0 viagate 100] \
        bias_stack_low  pfet_01v8_lvt [dict merge $stack {topc 1 botc 0}] \
        bias_stack_high pfet_01v8_lvt [dict merge $stack {topc 0 botc 1}]] {
    device_draw $cell $kind $parameters
}
foreach cell {bias_mirror bias_diode bias_sink bias_line} {
    if {[on_grid [expr {$device($cell,terminal) - $pad / 2.0 - $device($cell,gate_half)}]] < [on_grid $metal_space]} {
        error "$top: $cell is too short for a riser beside its gate contact"
    }
}
if {$device(bias_mirror,width) != $device(bias_diode,width) || $device(bias_mirror,width) != $device(bias_sink,width)} {
    error "$top: the pfet and nfet units must share one pitch"
}

# Rows of the mirror units
set unit_pitch [expr {$device(bias_mirror,width) + $diff_space}]
set unit_first [expr {$well_surround + $device(bias_mirror,width) / 2.0}]
set order(pfet) [centroid_order [list PN $bias(ibn_count) PM $bias(icm_count) PP $bias(ibp_count) PR 1]]
set order(nfet) [centroid_order [list ND $bias(nref_count) NP $bias(np_count) NJ $bias(jb_count)]]
set pfet_right [expr {$unit_first + ([llength $order(pfet)] - 1) * $unit_pitch + $device(bias_mirror,width) / 2.0}]
set cell_width [expr {$pfet_right + $well_surround}]

# NFET ROW
set ground_y $implant_surround
set ground_top [expr {$ground_y + $rail}]
set rail_gap(sink) [expr {max($diff_space, -$device(bias_sink,low,poly) - $device(bias_sink,half_height) + $diff_poly_space)}]
set sink_y [expr {$ground_top + $rail_gap(sink) + $device(bias_sink,half_height)}]
set gate(sink) [expr {$sink_y + $device(bias_sink,gate)}]

# tracks between the rows, each row's gate track next to it
set level $gate(sink)
foreach net {nref_n ibp jbg nref_p icm ibn pref} {
    set track($net) $level
    set level [expr {$level + $track_pitch}]
}
set drain_track [dict create ND nref_n NP ibp NJ jbg PR pref PN ibn PM icm PP nref_p]

# The metal2 link between the two nref tracks and pref's riser up to FR cross the first slot,
# where only the dummies' metal1 lies.
set link_x [expr {$unit_first + $device(bias_mirror,terminal) / 4.0}]
foreach net {nref_n ibp jbg nref_p icm ibn pref} {
    set span($net) {}
}
lappend span(nref_n) $link_x
lappend span(nref_p) $link_x
lappend span(pref) $link_x

# pfet_finger draws any unit whose source and dummy ties run to one rail, nfets included.
set slot 0
foreach name $order(nfet) {
    set x [expr {$unit_first + $slot * $unit_pitch}]
    set drain_x [pfet_finger bias_sink $x $sink_y $gate(sink) $ground_top $stub $pad [expr {$name eq "dummy"}]]
    incr slot
    if {$name eq "dummy"} continue
    set net [dict get $drain_track $name]
    riser $drain_x $sink_y $track($net) $stub
    via_pad $drain_x $track($net) $pad $pad
    lappend span(nref_n) $x
    lappend span($net) $drain_x
}

# PFET ROW
set mirror_y [expr {$track(pref) - $device(bias_mirror,gate)}]
set rail_gap(mirror) [expr {max($diff_space, $device(bias_mirror,high,poly) - $device(bias_mirror,half_height) + $diff_poly_space)}]
set supply_y [expr {$mirror_y + $device(bias_mirror,half_height) + $rail_gap(mirror)}]
set supply_top [expr {$supply_y + $rail}]
set well_bottom [expr {$mirror_y + $device(bias_mirror,low,nwell)}]

set slot 0
foreach name $order(pfet) {
    set x [expr {$unit_first + $slot * $unit_pitch}]
    set cell [expr {$name eq "PR" ? "bias_diode" : "bias_mirror"}]
    set drain_x [pfet_finger $cell $x $mirror_y $track(pref) $supply_y $stub $pad [expr {$name eq "dummy"}]]
    incr slot
    if {$name eq "dummy"} continue
    set net [dict get $drain_track $name]
    riser $drain_x $mirror_y $track($net) $stub
    via_pad $drain_x $track($net) $pad $pad
    lappend span(pref) $x
    lappend span($net) $drain_x
}

# LINE FOLLOWER STACKS
# PBD sits on the vdd rail with its gate contacts on top, and PBC is placed so that its lower
# gate contacts fall on PBD's, which makes one jbg strap of both. Their vdd ends are on the
# right, where one riser ties both to the rails.
set rail_gap(low) [expr {max($diff_space, -$device(bias_stack_low,low,poly) - $device(bias_stack_low,half_height) + $diff_poly_space)}]
set low_y [expr {$supply_top + $rail_gap(low) + $device(bias_stack_low,half_height)}]
set high_y [expr {$low_y + $device(bias_stack_low,low,polycont) - $device(bias_stack_high,low,polycont)}]
set strap_y [expr {$low_y + ($device(bias_stack_low,low,polycont) + $device(bias_stack_low,high,polycont)) / 2.0}]
set rail_gap(high) [expr {max($diff_space, $device(bias_stack_high,high,poly) - $device(bias_stack_high,half_height) + $diff_poly_space)}]
set upper_supply_y [expr {$high_y + $device(bias_stack_high,half_height) + $rail_gap(high)}]
set upper_supply_top [expr {$upper_supply_y + $rail}]

set stack_x [expr {$pfet_right - $device(bias_stack_low,width) / 2.0}]
set stack_left [expr {$stack_x - $device(bias_stack_low,width) / 2.0}]
set columns(stack) [device_columns bias_stack_low $stack_x]
device_place bias_stack_low $stack_x $low_y
device_place bias_stack_high $stack_x $high_y
gate_strap bias_stack_low $stack_x $low_y
set stack_vdd [lindex $columns(stack) end]
set stack_out [lindex $columns(stack) 0]
riser $stack_vdd $supply_y $upper_supply_top $stub

# jbg comes up past the pfet row's last dummy and lands on the strap at the last gate.
set jbg_x [expr {$stack_vdd - $device(bias_stack_low,pitch) / 2.0}]
set pfet_tracks_end [tcl::mathfunc::max {*}[concat $span(pref) $span(ibn) $span(icm) $span(nref_p)]]
if {$jbg_x - $pad / 2.0 < $pfet_tracks_end + $pad / 2.0 + $metal_space} {
    error "$top: the jbg riser at $jbg_x um meets the pfet row's tracks"
}
lappend span(jbg) $jbg_x
riser $jbg_x $track(jbg) $strap_y $pad metal2
mcon_pad $jbg_x $strap_y
via_pad $jbg_x $strap_y $pad $pad

# PBD's far end closes the diode, and PBC's far end is jlg.
via_pad $stack_out $low_y $pad $pad
track $stack_out $jbg_x $low_y $pad
via_pad $stack_out $high_y $pad $pad

# MIRROR TRACKS
foreach net {nref_n ibp jbg nref_p icm ibn pref} {
    set left [expr {[tcl::mathfunc::min {*}$span($net)] - $pad / 2.0}]
    set right [expr {[tcl::mathfunc::max {*}$span($net)] + $pad / 2.0}]
    track $left $right $track($net) $pad
    set track_span($net) [list $left $right]
}
riser $link_x $track(nref_n) $track(nref_p) $pad metal2

# RAILS AND WELL
set well_top [expr {$upper_supply_top + $well_surround}]
set upper_ground_y [expr {$well_top + $tap_well_space}]
tap_rail psd psc [list $implant_surround $ground_y [expr {$cell_width - $implant_surround}] $ground_top] \
    $rail_inset $rail_inset [list 0 $ground_y $cell_width $ground_top]
tap_rail nsd nsc [list $well_surround $supply_y [expr {$cell_width - $well_surround}] $supply_top] \
    $rail_inset $rail_inset [list 0 $supply_y $cell_width $supply_top]
tap_rail nsd nsc [list $stack_left $upper_supply_y [expr {$cell_width - $well_surround}] $upper_supply_top] \
    $rail_inset $rail_inset [list $stack_left $upper_supply_y $cell_width $upper_supply_top]
rect nwell 0 $well_bottom $cell_width [expr {$supply_top + $well_surround}]
rect nwell [expr {$stack_left - $well_surround}] $supply_y $cell_width $well_top

# NLD AND FR
# NLD stands left of the stacks with its gates on the jlg track at PBC's height, and FR left
# of NLD, clear of every thin-oxide shape.
set line_gate $high_y
set line_y [expr {$line_gate - $device(bias_line,gate)}]
set native_x [expr {$link_x - $device(bias_native,terminal)}]
set line_first [expr {$native_x + $device(bias_native,width) / 2.0 + $clearance + $device(bias_line,width) / 2.0}]
set line_pitch [expr {$device(bias_line,width) + $diff_space}]
set line_top [expr {$line_y + $device(bias_line,half_height)}]
set native_y $line_gate
set native_gate [expr {$native_y + $device(bias_native,gate)}]
set upper_ground_y [expr {max($upper_ground_y, $line_top + $rail_gap(sink), $native_y + $device(bias_native,half_height) + $clearance)}]
set upper_ground_top [expr {$upper_ground_y + $rail}]
if {$native_y - $device(bias_native,half_height) - $clearance < $supply_top + $well_surround} {
    error "$top: FR comes within $clearance um of the vdd rail"
}

set line_gates {}
for {set index 0} {$index < $bias(line_sink_count)} {incr index} {
    set x [expr {$line_first + $index * $line_pitch}]
    set drain_x [pfet_finger bias_line $x $line_y $line_gate $upper_ground_y $stub $pad 0]
    riser $drain_x $line_y $line_gate $stub
    rect metal1 [expr {$drain_x - $stub / 2.0}] [expr {$line_gate - $pad / 2.0}] $x [expr {$line_gate + $pad / 2.0}]
    lappend line_gates $x
}
set line_right [expr {[lindex $line_gates end] + $device(bias_line,width) / 2.0}]
if {$line_right + $well_space > $stack_left - $well_surround} {
    error "$top: NLD runs into the stacks' well"
}
track [expr {[lindex $line_gates 0] - $pad / 2.0}] $stack_out $line_gate $pad

device_place bias_native $native_x $native_y
set native_source [expr {$native_x - $device(bias_native,terminal)}]
set native_drain [expr {$native_x + $device(bias_native,terminal)}]
via_pad $native_source $native_y $pad $pad
via_pad $native_drain $native_y $pad $pad
via_pad $native_x $native_gate $pad $pad
riser $native_drain $track(pref) $native_y $pad metal2

tap_rail psd psc [list $implant_surround $upper_ground_y [expr {$cell_width - $implant_surround}] $upper_ground_top] \
    $rail_inset $rail_inset [list 0 $upper_ground_y $cell_width $upper_ground_top]

# REFERENCE STRING AND RR
# RR and the string make one chain from sref through vss to vdd, cut into strips of at most
# strip_max. The chain climbs the left column and comes down the right one, and the fold
# between them is tref.
set kind [resistor_kind $bias(res_w)]
set chain {}
set ref_strips [expr {int(ceil($bias(ref_l) / $strip_max))}]
set strip [on_grid [expr {double($bias(ref_l)) / $ref_strips}]]
for {set index 1} {$index <= $bias(ref_sections) * $ref_strips} {incr index} {
    lappend chain $strip [expr {$index == $bias(ref_sections) * $ref_strips ? "vss" : ""}]
}
foreach group [lreverse $bias(string)] {
    lassign $group upper lower length sections
    set total [expr {$length * $sections}]
    set count [expr {int(ceil($total / $strip_max))}]
    set strip [on_grid [expr {$total / $count}]]
    for {set index 1} {$index <= $count} {incr index} {
        lappend chain $strip [expr {$index == $count ? $upper : ""}]
    }
}
set fold [expr {[lsearch -exact $chain tref] / 2 + 1}]
if {$fold % 2 == 0} {
    error "$top: tref falls after strip $fold, which leaves the left column on its left end"
}
set lengths(left) {}
set lengths(right) {}
foreach {length node} $chain {
    lappend lengths([expr {[llength $lengths(left)] < $fold ? "left" : "right"}]) $length
}
set right_count [llength $lengths(right)]

set pitch [resistor_pitch $kind]
foreach side {left right} {
    set width($side) [expr {2.0 * $device([resistor_strip $kind [tcl::mathfunc::max {*}$lengths($side)]],half_span)}]
}
set block_right [expr {$width(left) + $column_gap + $width(right)}]
set cell_width [expr {max($cell_width, $block_right)}]
set block_y [expr {$upper_ground_top + $clearance}]
set shift [expr {($fold - $right_count) * $pitch}]
set left_y [expr {$block_y + max(0, -$shift)}]
set right_y [expr {$left_y + $shift}]

# The right column is listed from its bottom row, and its lowest link is on the right when it
# holds an even count.
set column(left) [resistor_column $kind $lengths(left) 0 $left_y left left]
set column(right) [resistor_column $kind [lreverse $lengths(right)] $block_right $right_y right \
    [expr {$right_count % 2 ? "right" : "left"}]]
set pad_half [dict get $column(left) pad_half]

# Each named node is found at the pad where its strip ends, from the chain's order.
proc node_pad {chain_index} {
    global fold right_count column
    if {$chain_index <= $fold} {
        set side [expr {$chain_index % 2 ? "right" : "left"}]
        set row $chain_index
        set block left
        set next [expr {$row + 1}]
    } else {
        set strip [expr {$chain_index - $fold}]
        set side [expr {$strip % 2 ? "right" : "left"}]
        set row [expr {$right_count - $strip + 1}]
        set block right
        set next [expr {$row - 1}]
    }
    set rows [dict get $column($block) rows]
    lassign [lindex [dict get $column($block) $side] $row] outer inner
    lassign [lindex [dict get $column($block) $side] $next] next_outer next_inner
    return [list [expr {($outer + $inner) / 2.0}] [lindex $rows $row] $side $block [lindex $rows $next] \
        [expr {($next_outer + $next_inner) / 2.0}]]
}

# tref across the fold
lassign [node_pad $fold] tref_x tref_y
set right_left [lindex [dict get $column(right) left] $right_count]
rect metal1 [lindex [dict get $column(left) right] $fold 0] [expr {$tref_y - $pad_half}] \
    [lindex $right_left 1] [expr {$tref_y + $pad_half}]

# vss spines
# The left spine runs in metal2 over the left pads from the bottom rail to the top dummy. The
# right spine joins the right column's dummies and drops to the upper vss rail.
set spine_left [expr {[lindex [dict get $column(left) left] 0 0] + $pad / 2.0 + $spine_inset}]
set left_rows [dict get $column(left) rows]
riser $spine_left [expr {$ground_y + $rail / 2.0}] [lindex $left_rows end] $pad metal2
via_pad $spine_left [expr {$ground_y + $rail / 2.0}] $pad $pad
via_pad $spine_left [expr {$upper_ground_y + $rail / 2.0}] $pad $pad
via_pad $spine_left [lindex $left_rows 0] $pad $pad
via_pad $spine_left [lindex $left_rows end] $pad $pad
set right_rows [dict get $column(right) rows]
set spine_right [expr {[lindex [dict get $column(right) right] 0 1] - $pad / 2.0 - $spine_inset}]
riser $spine_right [lindex $right_rows 0] [lindex $right_rows end] $pad metal2
via_pad $spine_right [lindex $right_rows 0] $pad $pad
via_pad $spine_right [lindex $right_rows end] $pad $pad
riser $spine_right $upper_ground_top [lindex $right_rows 0] $stub

# NODES
set labels {}
set index 0
foreach {length node} $chain {
    incr index
    if {$node eq ""} continue
    lassign [node_pad $index] x y side block next_y next_x
    switch -- $node {
        vss {
            if {$block ne "left" || $side ne "left"} {
                error "$top: the vss node falls on the $side of the $block column, away from the vss spine"
            }
            via_pad $spine_left $y $pad $pad
        }
        vdd {
            # down over the stacks to their upper rail, beside the right spine if on that side
            set vdd_x [expr {$side eq "right" ? $spine_right - $pad - $metal_space : $x}]
            if {$vdd_x < $stack_left + 0.5} {
                error "$top: the string's vdd end at $vdd_x um lies off the stacks"
            }
            via_pad $vdd_x $y $pad $pad
            riser $vdd_x [expr {$upper_supply_y + $rail / 2.0}] $y $pad metal2
            via_pad $vdd_x [expr {$upper_supply_y + $rail / 2.0}] $pad $pad
        }
        tref {}
        default {
            # labelled on the link to the next strip, clear of the contacts
            set outer_x [expr {$side eq "left" ? min($x, $next_x) : max($x, $next_x)}]
            lappend labels $node $outer_x [expr {($y + $next_y) / 2.0}]
        }
    }
}

# sref from the chain's first pad down to FR's source
set sref_y [lindex $left_rows 1]
via_pad $native_source $sref_y $pad $pad
riser $native_source $native_y $sref_y $pad metal2
lassign [lindex [dict get $column(left) left] 1] sref_outer sref_inner
if {$native_source - $pad / 2.0 < $spine_left + $pad / 2.0 + $metal_space || $native_source + $pad / 2.0 > $sref_inner} {
    error "$top: FR's source at $native_source um misses the sref pad beside the vss spine"
}

# tref down the fold and across to FR's gate
via_pad $tref_x $tref_y $pad $pad
riser $tref_x $native_gate $tref_y $pad metal2
track $native_x $tref_x $native_gate $pad

# PORTS
port_label vdd [expr {[lsearch -exact $ports vdd] + 1}] metal1 [expr {$cell_width / 2.0}] [expr {$supply_y + $rail / 2.0}] $contact
port_label vss [expr {[lsearch -exact $ports vss] + 1}] metal1 [expr {$cell_width / 2.0}] [expr {$ground_y + $rail / 2.0}] $contact
foreach {node x y} $labels {
    port_label $node [expr {[lsearch -exact $ports $node] + 1}] metal1 $x $y
}
foreach {net track_net} {ibn ibn ibp ibp icm icm jbg jbg nref nref_n} {
    set x [expr {([lindex $track_span($track_net) 0] + [lindex $track_span($track_net) 1]) / 2.0 + $unit_pitch / 4.0}]
    port_label $net [expr {[lsearch -exact $ports $net] + 1}] metal2 $x $track($track_net)
}
port_label jlg [expr {[lsearch -exact $ports jlg] + 1}] metal2 \
    [expr {([lindex $line_gates end] + $stack_out) / 2.0}] $line_gate

# SAVE
lassign [extent *] left bottom right top_edge
set cell_width [expr {$right - $left}]
set cell_height [expr {$top_edge - $bottom}]
puts [format "%s: %.3f x %.3f um, %.0f um2" $top $cell_width $cell_height [expr {$cell_width * $cell_height}]]
cell_save $top
