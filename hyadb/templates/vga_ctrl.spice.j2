{% import "devices.j2" as d %}
{% macro chain(name, plus, minus, r) %}
{% for k in range(r.sections) %}
{{ d.res(name ~ "_" ~ (k + 1), plus if loop.first else name | lower ~ "_" ~ k, minus if loop.last else name | lower ~ "_" ~ (k + 1), "vss", r.width, r.length) }}
{% endfor %}
{% endmacro %}
{% set f = follower %}
.subckt vga_ctrl vdd vss vctrl {% for i in range(1, taps + 1) %}t{{ i }} {% endfor %}vcas vgin{% for i in range(1, taps + 1) %} ioff{{ i }}{% endfor %}

* CONTROL FOLLOWER
{{ d.fet("FA", "a", "vctrl", "sa", "vss", f.model, f.width, f.drawn_length, f.fingers) }}
{{ chain("RA", "sa", "vss", resistor) -}}
{{ d.fet("PA", "a", "a", "vdd", "vdd", diode.model, diode.width, diode.drawn_length, diode.fingers) }}
{{ d.fet("PC", "vgin", "a", "vdd", "vdd", diode.model, diode.width, diode.drawn_length, diode.fingers) }}

* I_A MASTER
{{ d.fet("MCAS", "vgin", "vcas", "master", "vss", cascode.model, cascode.width, cascode.drawn_length, cascode.fingers) }}
{{ d.fet("MASTER", "master", "vgin", "vss", "vss", master.model, master.width, master.drawn_length, master.fingers) }}

* OFFSET FOLLOWERS
{% for i in range(1, taps + 1) %}
{{ d.fet("F" ~ i, "ioff" ~ i, "t" ~ i, "s" ~ i, "vss", f.model, f.width, f.drawn_length, f.fingers) }}
{{ chain("R" ~ i, "s" ~ i, "vss", resistor) -}}
{% endfor %}
.ends
