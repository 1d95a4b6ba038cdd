# DEVICE SIZES (um)

# vga_wta
set wta(cells) {{ wta.cells }}
set wta(in_w) {{ wta.in_w | um }}          ;# M1, input device of each cell
set wta(in_l) {{ wta.in_l | um }}
set wta(out_w) {{ wta.out_w | um }}         ;# MO, output copy into imon
set wta(out_l) {{ wta.out_l | um }}
set wta(fp_w) {{ wta.fp_w | um }}          ;# M2, pfet follower
set wta(fp_l) {{ wta.fp_l | um }}
set wta(fn_w) {{ wta.fn_w | um }}          ;# M3, nfet follower
set wta(fn_l) {{ wta.fn_l | um }}
set wta(fn_count) {{ wta.fn_count }}
set wta(cb_w) {{ wta.cb_w | um }}          ;# MB, cell bias source
set wta(cb_l) {{ wta.cb_l | um }}
set wta(tail_w) {{ wta.tail_w | um }}        ;# MT and its diode MBN
set wta(tail_l) {{ wta.tail_l | um }}
set wta(bp_w) {{ wta.bp_w | um }}          ;# MBP, cell bias diode
set wta(bp_l) {{ wta.bp_l | um }}

# vga_seg1 to vga_seg{{ segments | length }}, slope = out_count / diode_count
set seg(count) {{ segments | length }}
{% for seg in segments %}
{% set k = loop.index %}
set seg{{ k }}(native_w) {{ seg.native_w | um }}      ;# FA and FB, all fingers
set seg{{ k }}(native_l) {{ seg.native_l | um }}
set seg{{ k }}(native_nf) {{ seg.native_nf }}
set seg{{ k }}(res_w) {{ seg.res_w | um }}          ;# R, res_sections in series
set seg{{ k }}(res_l) {{ seg.res_l | um }}
set seg{{ k }}(res_sections) {{ seg.res_sections }}
set seg{{ k }}(shunt_w) {{ seg.shunt_w | um }}        ;# MS
set seg{{ k }}(shunt_l) {{ seg.shunt_l | um }}
set seg{{ k }}(shift_w) {{ seg.shift_w | um }}        ;# ML
set seg{{ k }}(shift_l) {{ seg.shift_l | um }}
set seg{{ k }}(source_w) {{ seg.source_w | um }}       ;# JB, source_count in series
set seg{{ k }}(source_l) {{ seg.source_l | um }}
set seg{{ k }}(source_count) {{ seg.source_count }}
set seg{{ k }}(sink_w) {{ seg.sink_w | um }}         ;# JL
set seg{{ k }}(sink_l) {{ seg.sink_l | um }}
set seg{{ k }}(p_w) {{ seg.p_w | um }}            ;# PD and PO fingers
set seg{{ k }}(p_l) {{ seg.p_l | um }}
set seg{{ k }}(diode_count) {{ seg.diode_count }}
set seg{{ k }}(out_count) {{ seg.out_count }}
{% endfor %}

# vga_core, each device drawn as count fingers of the unit size
{% for key in core_keys %}
set core({{ key }}) {{ core[key] | um if core[key] is float else core[key] }}
{% endfor %}

# vga_bias
# string: one group per line of upper net, lower net, section length (um) and sections
set bias(res_w) {{ bias.resistor.width | um }}
set bias(string) {
{% for upper, lower, r in bias.string %}
    {{ '{' }}{{ upper }} {{ lower }} {{ r.length | um }} {{ r.sections }}{{ '}' }}
{% endfor %}
}
set bias(ref_l) {{ bias.resistor.length | um }}         ;# RR, ref_sections in series from sref to vss
set bias(ref_sections) {{ bias.resistor.sections }}
set bias(native_w) {{ bias.follower.width | um }}      ;# FR, {{ bias.follower.model }}
set bias(native_l) {{ bias.follower.drawn_length | um }}
set bias(native_nf) {{ bias.follower.fingers }}
set bias(diode_w) {{ bias.diode.width | um }}       ;# PR
set bias(diode_l) {{ bias.diode.drawn_length | um }}
set bias(mirror_w) {{ bias.mirror.width | um }}      ;# PN, PM and PP units
set bias(mirror_l) {{ bias.mirror.drawn_length | um }}
set bias(sink_w) {{ bias.sink.width | um }}        ;# ND, NP and NJ units
set bias(sink_l) {{ bias.sink.drawn_length | um }}
set bias(ibn_count) {{ bias.units.ibn }}       ;# PN
set bias(icm_count) {{ bias.units.icm }}       ;# PM
set bias(ibp_count) {{ bias.units.ibp }}       ;# PP
set bias(nref_count) {{ bias.sink_fingers[0] }}      ;# ND
set bias(np_count) {{ bias.sink_fingers[1] }}        ;# NP
set bias(jb_count) {{ bias.units.jb }}        ;# NJ
set bias(source_w) {{ bias.line.source_w | um }}      ;# PBD and PBC, source_count in series each
set bias(source_l) {{ bias.line.source_l | um }}
set bias(source_count) {{ bias.line.source_count }}
set bias(line_sink_w) {{ bias.line.sink_w | um }}   ;# NLD
set bias(line_sink_l) {{ bias.line.sink_l | um }}
set bias(line_sink_count) {{ sink_diodes }}
