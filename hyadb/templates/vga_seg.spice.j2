{% import "devices.j2" as dev %}
.subckt {{ name }} vdd vss vctrl tap jbg jlg out
*.PININFO vdd:B vss:B vctrl:I tap:I jbg:I jlg:I out:O
* LINE
{{ dev.fet("FA", "x", "vctrl", "a", "vss", "nfet_03v3_nvt", seg.native_w, seg.native_l, seg.native_nf) }}
{% for k in range(1, seg.res_sections + 1) %}
{{ dev.res("R%d" % k, "a" if loop.first else "r%d" % (k - 1), "b" if loop.last else "r%d" % k, "vss", seg.res_w, seg.res_l) }}
{% endfor %}
{{ dev.fet("FB", "y", "tap", "b", "vss", "nfet_03v3_nvt", seg.native_w, seg.native_l, seg.native_nf) }}

* FLIPPED FOLLOWER
{{ dev.fet("MS", "b", "g", "vss", "vss", "nfet_01v8_lvt", seg.shunt_w, seg.shunt_l) }}
{{ dev.fet("ML", "vdd", "y", "g", "vss", "nfet_01v8_lvt", seg.shift_w, seg.shift_l) }}
{% for k in range(1, seg.source_count + 1) %}
{{ dev.fet("JB%d" % k, "y" if loop.last else "j%d" % k, "jbg", "vdd" if loop.first else "j%d" % (k - 1), "vdd", "pfet_01v8_lvt", seg.source_w, seg.source_l) }}
{% endfor %}
{{ dev.fet("JL", "g", "jlg", "vss", "vss", "nfet_01v8_lvt", seg.sink_w, seg.sink_l) }}

* SLOPE MIRROR
{% for k in range(1, seg.diode_count + 1) %}
{{ dev.fet("PD%d" % k, "x", "x", "vdd", "vdd", "pfet_01v8_lvt", seg.p_w, seg.p_l) }}
{% endfor %}
{% for k in range(1, seg.out_count + 1) %}
{{ dev.fet("PO%d" % k, "out", "x", "vdd", "vdd", "pfet_01v8_lvt", seg.p_w, seg.p_l) }}
{% endfor %}
.ends
