{% import "devices.j2" as dev %}
{% set cells = range(1, wta.cells + 1) %}
.subckt vga_wta vdd vss {% for k in cells %}in{{ k }} {% endfor %}out ibn ibp vc
*.PININFO vdd:B vss:B {% for k in cells %}in{{ k }}:I {% endfor %}out:O ibn:I ibp:I vc:O
{{ dev.fet("MBN", "ibn", "ibn", "vss", "vss", "nfet_01v8_lvt", wta.tail_w, wta.tail_l) }}
{{ dev.fet("MT", "vc", "ibn", "vss", "vss", "nfet_01v8_lvt", wta.tail_w, wta.tail_l) }}
{{ dev.fet("MBP", "ibp", "ibp", "vdd", "vdd", "pfet_01v8_lvt", wta.bp_w, wta.bp_l) }}
{{ dev.fet("MO", "out", "vc", "vss", "vss", "nfet_01v8_lvt", wta.out_w, wta.out_l) }}
{% for k in cells %}
{{ dev.fet("M1_%d" % k, "in%d" % k, "vc", "vss", "vss", "nfet_01v8_lvt", wta.in_w, wta.in_l) }}
{{ dev.fet("M2_%d" % k, "vss", "in%d" % k, "vb%d" % k, "vdd", "pfet_01v8_lvt", wta.fp_w, wta.fp_l) }}
{% for finger in range(wta.fn_count) %}
{{ dev.fet("M3_%d%s" % (k, "abcdefgh"[finger]), "vdd", "vb%d" % k, "vc", "vss", "nfet_01v8_lvt", wta.fn_w, wta.fn_l) }}
{% endfor %}
{{ dev.fet("MB_%d" % k, "vb%d" % k, "ibp", "vdd", "vdd", "pfet_01v8_lvt", wta.cb_w, wta.cb_l) }}
{% endfor %}
.ends
