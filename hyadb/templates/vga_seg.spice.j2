{% import "devices.j2" as dev %}
.subckt {{ name }} vdd vss vgin vcas ioff out
*.PININFO vdd:B vss:B vgin:I vcas:I ioff:I out:O
{{ dev.fet("NCAS", "x", "vcas", "xn", "vss", "nfet_01v8_lvt", seg.cas_w, seg.cas_l) }}
{{ dev.fet("NIN", "xn", "vgin", "vss", "vss", "nfet_01v8_lvt", seg.in_w, seg.in_l) }}
{% for finger in range(1, seg.off_count + 1) %}
{{ dev.fet("POM%d" % finger, "ioff", "ioff", "vdd", "vdd", "pfet_01v8_lvt", seg.p_w, seg.p_l) }}
{% endfor %}
{% for finger in range(1, seg.off_count + 1) %}
{{ dev.fet("POFF%d" % finger, "x", "ioff", "vdd", "vdd", "pfet_01v8_lvt", seg.p_w, seg.p_l) }}
{% endfor %}
{% for finger in range(1, seg.diode_count + 1) %}
{{ dev.fet("PD%d" % finger, "x", "x", "vdd", "vdd", "pfet_01v8_lvt", seg.p_w, seg.p_l) }}
{% endfor %}
{% for finger in range(1, seg.out_count + 1) %}
{{ dev.fet("PO%d" % finger, "out", "x", "vdd", "vdd", "pfet_01v8_lvt", seg.p_w, seg.p_l) }}
{% endfor %}
.ends
