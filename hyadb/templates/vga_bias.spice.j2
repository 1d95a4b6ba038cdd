{% import "devices.j2" as d %}
{% macro chain(name, plus, minus, r) %}
{% for k in range(r.sections) %}
{{ d.res(name ~ "_" ~ (k + 1), plus if loop.first else name | lower ~ "_" ~ k, minus if loop.last else name | lower ~ "_" ~ (k + 1), "vss", r.width, r.length) }}
{% endfor %}
{% endmacro %}
{% macro unit(name, drain, gate, rail, device, count) -%}
{% for k in range(1, count + 1) %}
{{ d.fet(name ~ "_" ~ k, drain, gate, rail, rail, device.model, device.width, device.drawn_length, device.fingers) }}
{% endfor %}
{%- endmacro %}
{% macro stack(name, drain, gate, rail, model, w, l, count) -%}
{% for k in range(1, count + 1) %}
{{ d.fet(name ~ "_" ~ k, drain if loop.last else name | lower ~ "_" ~ k, gate, rail if loop.first else name | lower ~ "_" ~ (k - 1), rail, model, w, l) }}
{% endfor %}
{%- endmacro %}
.subckt vga_bias vdd vss {% for i in range(1, taps + 1) %}t{{ i }} {% endfor %}vref ibn ibp icm jbg jlg nref

* REFERENCE STRING
{% for upper, lower, r in string %}
{{ chain("RS" ~ loop.index, upper, lower, r) -}}
{% endfor %}

* REFERENCE CURRENT
{{ d.fet("FR", "pref", "tref", "sref", "vss", follower.model, follower.width, follower.drawn_length, follower.fingers) }}
{{ chain("RR", "sref", "vss", resistor) -}}
{{ unit("PR", "pref", "pref", "vdd", diode, 1) -}}

* SOURCED COPIES
{{ unit("PN", "ibn", "pref", "vdd", mirror, units.ibn) -}}
{{ unit("PM", "icm", "pref", "vdd", mirror, units.icm) -}}

* SUNK COPIES
{{ unit("PP", "nref", "pref", "vdd", mirror, units.ibp) -}}
{{ unit("ND", "nref", "nref", "vss", sink, sink_fingers[0]) -}}
{{ unit("NP", "ibp", "nref", "vss", sink, sink_fingers[1]) -}}
{{ unit("NJ", "jbg", "nref", "vss", sink, units.jb) -}}

* LINE FOLLOWER BIAS
{{ stack("PBD", "jbg", "jbg", "vdd", "pfet_01v8_lvt", line.source_w, line.source_l, line.source_count) -}}
{{ stack("PBC", "jlg", "jbg", "vdd", "pfet_01v8_lvt", line.source_w, line.source_l, line.source_count) -}}
{% for k in range(1, sink_diodes + 1) %}
{{ d.fet("NLD_" ~ k, "jlg", "jlg", "vss", "vss", "nfet_01v8_lvt", line.sink_w, line.sink_l) }}
{% endfor %}
.ends
