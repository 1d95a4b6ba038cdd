source layout/params.tcl
source layout/lib.tcl

# PARAMETERS
set top vga_core
foreach key {k unit_w unit_l pair_w pair_l pair_count replica_count load_w load_l diode_count load_count
        res_w res_l res_segments cm_bias_w cm_bias_l cm_tail_count cm_pair_w cm_pair_l cm_mirror_w
        cm_mirror_l cm_sink_w cm_sink_l trim_count} {
    if {![info exists core($key)]} {
        error "$top: params.tcl gives no core($key)"
    }
    if {![string is double -strict $core($key)] || $core($key) <= 0} {
        error "$top: core($key) must be a positive number, not $core($key)"
    }
}
foreach key {k pair_count replica_count diode_count load_count res_segments cm_tail_count trim_count} {
    if {![string is integer -strict $core($key)]} {
        error "$top: core($key) must be a whole number, not $core($key)"
    }
}
foreach key [array names core *_\[wl\]] {
    if {abs([on_grid $core($key)] - $core($key)) > 1e-6} {
        error "$top: core($key) = $core($key) um is off the grid"
    }
}

# Each load string takes res_segments strips of one block, where the two interleave in pairs.
if {$core(res_segments) % 2} {
    error "$top: res_segments must be even, not $core(res_segments)"
}

# RULES
set level_pitch 0.5
set level_gap 0.3            ;# between tracks on one level
set reach 0.2                ;# track past its outermost via
set rail_clear 0.4           ;# rail to the first track
set row_clear 0.3            ;# via pad to the diffusion above it
set gate_clear 0.35          ;# gate contact metal to the first gate track, last track to the band's top
set slot_gap 0.3             ;# between diffusions in a row
set spine_pitch 0.8
set spine_offset 1.0         ;# spine beside the centre of the device it serves
set edge 1.0                 ;# left of the rows, for the supply straps
set strap 0.4
set label_offset 0.6         ;# port label left of a track's first via

# The resistor block keeps 0.525 um from N+ diffusion (rpm.3 + rpm.6 + nsd.5a) and 0.48 um
# from other diffusion.
set clearance 0.6

# DEVICE SHAPES
cell_open $top
set finger [list nf 1 guard 0 topc 1 botc 0 viagate 100 viadrn 100 viasrc 100]
foreach {cell kind size} {
        core_unit      nfet_01v8_lvt unit
        core_pair      nfet_01v8_lvt pair
        core_load      pfet_01v8_lvt load
        core_cm_bias   nfet_01v8_lvt cm_bias
        core_cm_pair   nfet_01v8_lvt cm_pair
        core_cm_mirror pfet_01v8_lvt cm_mirror
        core_cm_sink   nfet_01v8_lvt cm_sink} {
    device_draw $cell $kind [dict merge $finger [list w $core(${size}_w) l $core(${size}_l)]]
}
resistor_draw core_load_res [resistor_kind $core(res_w)] $core(res_l) [expr {2 * $core(res_segments)}]

# Drain, gate and source of each group
set group {
    MT  {core_unit      tail   vc     vss}
    MR  {core_unit      rtail  vc     vss}
    MIP {core_pair      outn   inp    tail}
    MIN {core_pair      outp   inn    tail}
    MX  {core_pair      pb     vref   rtail}
    MD  {core_load      pb     pb     vdd}
    MLP {core_load      outp   pb     vdd}
    MLN {core_load      outn   pb     vdd}
    MCB {core_cm_bias   icm    icm    vss}
    MCT {core_cm_bias   ctail  icm    vss}
    MCM {core_cm_pair   sink   mid    ctail}
    MCR {core_cm_pair   source vref   ctail}
    MPS {core_cm_mirror sink   sink   vdd}
    MPR {core_cm_mirror source source vdd}
    MPF {core_cm_mirror nsink  sink   vdd}
    MTP {core_cm_mirror outp   source vdd}
    MTN {core_cm_mirror outn   source vdd}
    MNF {core_cm_sink   nsink  nsink  vss}
    MSP {core_cm_sink   outp   nsink  vss}
    MSN {core_cm_sink   outn   nsink  vss}
}

# BANDS
# Four bands are stacked from the bottom, each a tap rail, its drain and source tracks, one row
# of fingers and its gate tracks: A holds the tail units, the CMFB nfets and the load resistors,
# B the input pair with the replicas, C the load mirror row and D the CMFB and trim pfets. C and
# D share one n-well.
set rail_net [dict create A vss B vss C vdd D vdd]
set trim [spread [list MTP $core(trim_count) MTN $core(trim_count)]]
set sink_trim [spread [list MSP $core(trim_count) MSN $core(trim_count)]]
set order(tail) [centroid_order [list MT $core(k) MR 1]]
set order(cmfb) [concat MCB [lrepeat $core(cm_tail_count) MCT] MCM MCR MNF $sink_trim]
set order(B) [centroid_order [list MIP $core(pair_count) MIN $core(pair_count) MX $core(replica_count)]]
set order(C) [centroid_order [list MD $core(diode_count) MLP $core(load_count) MLN $core(load_count)]]
set order(D) [concat MPS MPF MPR $trim]
set dummy_cell [dict create tail core_unit cmfb {} B core_pair C core_load D {}]
foreach row {tail cmfb B C D} {
    set cells($row) [lmap name $order($row) {
        expr {$name eq "dummy" ? [dict get $dummy_cell $row] : [lindex [dict get $group $name] 0]}
    }]
}

set slots(tail) [row_slots $order(tail) $cells(tail) $edge $slot_gap]
set slots(cmfb) [row_slots $order(cmfb) $cells(cmfb) [expr {[row_end $slots(tail)] + 2 * $slot_gap}] $slot_gap]
set slots(A) [concat $slots(tail) $slots(cmfb)]
foreach band {B C} {
    set slots($band) [row_slots $order($band) $cells($band) $edge $slot_gap]
}

# channel between the CMFB nfets and the resistor block
set spine_x(mid) [expr {[row_end $slots(cmfb)] + $spine_pitch}]
set spine_x(outn) [expr {$spine_x(mid) + $spine_pitch}]
set spine_x(outp) [expr {$spine_x(outn) + $spine_pitch}]
set block_left [expr {$spine_x(outp) + $clearance}]

# D ends over the channel, so that the trim pfets sit by the outputs.
set width_d [row_end [row_slots $order(D) $cells(D) 0 $slot_gap]]
set slots(D) [row_slots $order(D) $cells(D) [expr {$block_left - $width_d}] $slot_gap]

# SPINE POSITIONS
# Each is {net x landings}, a landing being a band and its bank, or the resistor's ends.
set spines [list \
    [list tail [expr {[slot_x $slots(A) MT] + $spine_offset}] {A below B below}] \
    [list rtail [expr {[slot_x $slots(A) MR] + $spine_offset}] {A below B below}] \
    [list icm [expr {[slot_x $slots(A) MCB] + $spine_offset}] {A below A above}] \
    [list sink [expr {[slot_x $slots(A) MCM] + $spine_offset}] {A below D below D above}] \
    [list source [expr {[slot_x $slots(A) MCR] + $spine_offset}] {A below D below D above}] \
    [list vref [expr {[slot_x $slots(A) MCR] - $spine_offset}] {A above B above}] \
    [list nsink [expr {[slot_x $slots(A) MNF] + $spine_offset}] {A below A above D below}] \
    [list outp [expr {[slot_x $slots(A) MSP] + $spine_offset}] {A below B below}] \
    [list outn [expr {[slot_x $slots(A) MSN] + $spine_offset}] {A below B below}] \
    [list mid $spine_x(mid) {res ends A above}] \
    [list outn $spine_x(outn) {res ends B below C below D below}] \
    [list outp $spine_x(outp) {res ends B below C below D below}]]

# pb rises beside the first diode finger that is clear of the spines through B.
foreach x [lmap slot [lsearch -all -inline -index 0 $slots(C) MD] {lindex $slot 2}] {
    set taken [lmap item $spines {expr {abs([lindex $item 1] - $x - $spine_offset) < 2 * $spine_pitch}}]
    if {1 ni $taken} break
}
lappend spines [list pb [expr {$x + $spine_offset}] {B below C below C above}]

# Ports on tracks take a free end left of their first column. outp and outn are labelled on their
# spines beside the resistor block.
set ports {
    inp  {B above 3}
    inn  {B above 4}
    vc   {A above 7}
    vref {B above 8}
    icm  {A above 9}
}

# COLUMNS AND LEVELS
foreach band {A B C D} {
    set columns($band,below) {}
    set columns($band,above) {}
    set rail_of [dict get $rail_net $band]
    foreach slot $slots($band) {
        lassign $slot name cell x
        if {$name eq "dummy"} continue
        lassign [lrange [dict get $group $name] 1 end] drain gate source
        set offset $device($cell,terminal)
        foreach net [list $drain $source] column [list [expr {$x - $offset}] [expr {$x + $offset}]] {
            if {$net ne $rail_of} {dict lappend columns($band,below) $net $column}
        }
        if {$gate ne $rail_of} {dict lappend columns($band,above) $gate $x}
    }
}
foreach item $spines {
    lassign $item net x landings
    foreach {band bank} $landings {
        if {$band ne "res"} {dict lappend columns($band,$bank) $net $x}
    }
}
dict for {net port} $ports {
    lassign $port band bank
    set first [tcl::mathfunc::min {*}[dict get $columns($band,$bank) $net]]
    set label_x($net) [expr {$first - $label_offset}]
    dict lappend columns($band,$bank) $net $label_x($net)
}
foreach band {A B C D} {
    foreach bank {below above} {
        set levels($band,$bank) [track_levels $columns($band,$bank) $reach $level_gap]
        set count($band,$bank) 0
        dict for {net level} $levels($band,$bank) {
            set count($band,$bank) [expr {max($count($band,$bank), [lindex $level 0] + 1)}]
        }
    }
}

# HEIGHTS
set bottom $implant_surround
foreach band {A B C D} {
    set rail_y($band) $bottom
    set first [expr {$bottom + $rail + $rail_clear}]
    set height($band,below) {}
    dict for {net level} $levels($band,below) {
        dict set height($band,below) $net [expr {$first + [lindex $level 0] * $level_pitch}]
    }
    set diffusion [expr {$first + ($count($band,below) - 1) * $level_pitch + $pad / 2.0 + $row_clear}]
    set gate_top $diffusion
    foreach slot $slots($band) {
        lassign $slot name cell x
        set gate_top [expr {max($gate_top, $diffusion + $device($cell,half_height) + $device($cell,high,gate_metal))}]
    }
    set row_bottom($band) $diffusion
    set first [expr {$gate_top + $gate_clear}]
    set height($band,above) {}
    dict for {net level} $levels($band,above) {
        dict set height($band,above) $net [expr {$first + [lindex $level 0] * $level_pitch}]
    }
    set bottom [expr {$first + ($count($band,above) - 1) * $level_pitch + $pad / 2.0 + $gate_clear}]
    if {$band eq "A"} {
        set block_bottom [expr {$rail_y(A) + $rail + $clearance}]
        set bottom [expr {max($bottom, $block_bottom + $device(core_load_res,depth) + $clearance)}]
    }
    if {$band eq "B"} {set bottom [expr {$bottom + $well_surround}]}
    set band_top($band) $bottom
}
set cell_top $band_top(D)
set cell_width [expr {max($block_left + $device(core_load_res,span), [row_end $slots(B)], [row_end $slots(C)]) + 0.5}]

# TAPS AND WELL
foreach band {A B C D} {
    set y $rail_y($band)
    if {[dict get $rail_net $band] eq "vdd"} {
        lassign {nsd nsc} diff tap
        set inset $well_surround
    } else {
        lassign {psd psc} diff tap
        set inset $implant_surround
    }
    tap_rail $diff $tap [list $inset $y [expr {$cell_width - $inset}] [expr {$y + $rail}]] $rail_inset $rail_inset \
        [list 0 $y $cell_width [expr {$y + $rail}]]
}
rect nwell 0 [expr {$rail_y(C) - $well_surround}] $cell_width $cell_top

# supply straps on the left edge
rect metal1 0 $rail_y(A) $strap [expr {$rail_y(B) + $rail}]
rect metal1 0 $rail_y(C) $strap [expr {$rail_y(D) + $rail}]

# ROWS
foreach band {A B C D} {
    set rail_of [dict get $rail_net $band]
    set rail_centre [expr {$rail_y($band) + $rail / 2.0}]
    foreach slot $slots($band) {
        lassign $slot name cell x
        if {$name eq "dummy"} {
            set nets [list $rail_of $rail_of $rail_of]
        } else {
            set nets [lrange [dict get $group $name] 1 end]
        }
        set y [expr {$row_bottom($band) + $device($cell,half_height)}]
        finger_route $cell $x $y $nets $height($band,below) $height($band,above) [list $rail_of $rail_centre] $stub
    }
}

# TRACKS
foreach band {A B C D} {
    foreach bank {below above} {
        dict for {net level} $levels($band,$bank) {
            lassign $level index left right
            track $left $right [dict get $height($band,$bank) $net] $pad
        }
    }
}

# LOAD RESISTORS
# RLP takes chain a and RLN chain b. Both chains end on mid at their last rows, which are
# neighbours.
set block [resistor_interleave core_load_res $block_left $block_bottom]
set res_rows [dict get $block rows]
set pad_half [dict get $block pad_half]
set exit_x [dict get $block vias left]
lassign [dict get $block pads left] pad_left pad_right
lassign [dict get $block chains] - chain_a - chain_b
set mid_y [lindex $res_rows [lindex $chain_a end]]
set join_y [lindex $res_rows [lindex $chain_b end]]
rect metal1 $pad_left [expr {$join_y - $pad_half}] $pad_right [expr {$mid_y + $pad_half}]

set height(res,ends) {}
foreach net {outp outn mid} row [list [lindex $chain_a 0] [lindex $chain_b 0] [lindex $chain_a end]] {
    set row_y [lindex $res_rows $row]
    via_pad $exit_x $row_y
    track [expr {$spine_x($net) - $reach}] $exit_x $row_y $pad
    dict set height(res,ends) $net $row_y
}

# dummies to vss
set tie_x [dict get $block vias right]
riser $tie_x [lindex $res_rows 0] [expr {$rail_y(A) + $rail / 2.0}] $stub

# SPINES
# No two spines of different nets may meet.
set drawn {}
foreach item $spines {
    lassign $item net x landings
    set heights {}
    foreach {band bank} $landings {lappend heights [dict get $height($band,$bank) $net]}
    set low [expr {[tcl::mathfunc::min {*}$heights] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
    foreach other $drawn {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < $spine_pitch - 0.1 && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
            error "$top: the $net spine at $x um meets the $other_net spine"
        }
    }
    lappend drawn [list $net $x $low $high]
    if {$net eq "tail"} {
        set bridge [list $x {*}$heights]
        continue
    }
    spine $x $heights
}

# TAIL BRIDGE
# The tail units' drains meet the pair's common source through this one piece of metal3.
lassign $bridge bridge_x bridge_low bridge_high
via2_pad $bridge_x $bridge_low
via2_pad $bridge_x $bridge_high
riser $bridge_x [expr {$bridge_low - 0.2}] [expr {$bridge_high + 0.2}] 0.4 metal3

# PORTS
port_label vdd 1 metal1 [expr {$strap / 2.0}] [expr {($rail_y(C) + $rail_y(D) + $rail) / 2.0}] $contact
port_label vss 2 metal1 [expr {$strap / 2.0}] [expr {($rail_y(A) + $rail_y(B) + $rail) / 2.0}] $contact
foreach net {outp outn} index {5 6} {
    port_label $net $index metal3 $spine_x($net) [expr {$band_top(A) - 0.4}] $contact
}
dict for {net port} $ports {
    lassign $port band bank index
    port_label $net $index metal2 $label_x($net) [dict get $height($band,$bank) $net] $contact
}

# SAVE
puts [format "%s: %.3f x %.3f um, %.0f um2" $top $cell_width $cell_top [expr {$cell_width * $cell_top}]]
cell_save $top
