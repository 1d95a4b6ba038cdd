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
.subckt vga_bias vdd vss {% for i in range(1, taps + 1) %}t{{ i }} {% endfor %}vref vcas ibn ibp icm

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
{{ unit("PK", "vcas", "pref", "vdd", mirror, units.vcas) -}}
{{ d.fet("NK", "vcas", "vcas", "vss", "vss", cascode.model, cascode.width, cascode.drawn_length, cascode.fingers) }}

* SUNK COPY
{{ unit("PP", "nref", "pref", "vdd", mirror, units.ibp) -}}
{{ unit("ND", "nref", "nref", "vss", sink, sink_fingers[0]) -}}
{{ unit("NP", "ibp", "nref", "vss", sink, sink_fingers[1]) -}}
.ends
