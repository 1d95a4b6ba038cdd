{% import "devices.j2" as d %}
.subckt vga_core vdd vss inp inn outp outn vc vref icm
*.PININFO vdd:B vss:B inp:I inn:I outp:O outn:O vc:I vref:I icm:I
* TAIL
{% for i in range(1, k + 1) %}
{{ d.fet("MT" ~ i, "tail", "vc", "vss", "vss", "nfet_01v8_lvt", unit_w, unit_l) }}
{% endfor %}
* INPUT PAIR
{% for i in range(1, pair_count + 1) %}
{{ d.fet("MIP" ~ i, "outn", "inp", "tail", "vss", "nfet_01v8_lvt", pair_w, pair_l) }}
{% endfor %}
{% for i in range(1, pair_count + 1) %}
{{ d.fet("MIN" ~ i, "outp", "inn", "tail", "vss", "nfet_01v8_lvt", pair_w, pair_l) }}
{% endfor %}
* LOAD REFERENCE
* the replica, gated by vref, holds the reference unit's drain at the tail node voltage
{{ d.fet("MR", "rtail", "vc", "vss", "vss", "nfet_01v8_lvt", unit_w, unit_l) }}
{% for i in range(1, replica_count + 1) %}
{{ d.fet("MX" ~ i, "pb", "vref", "rtail", "vss", "nfet_01v8_lvt", pair_w, pair_l) }}
{% endfor %}
{% for i in range(1, diode_count + 1) %}
{{ d.fet("MD" ~ i, "pb", "pb", "vdd", "vdd", "pfet_01v8_lvt", load_w, load_l) }}
{% endfor %}
* LOAD SOURCES
{% for i in range(1, load_count + 1) %}
{{ d.fet("MLP" ~ i, "outp", "pb", "vdd", "vdd", "pfet_01v8_lvt", load_w, load_l) }}
{% endfor %}
{% for i in range(1, load_count + 1) %}
{{ d.fet("MLN" ~ i, "outn", "pb", "vdd", "vdd", "pfet_01v8_lvt", load_w, load_l) }}
{% endfor %}
* LOAD RESISTORS
{% for i in range(1, res_segments + 1) %}
{{ d.res("RLP" ~ i, "outp" if i == 1 else "rp" ~ (i - 1), "mid" if i == res_segments else "rp" ~ i, "vss", res_w, res_l) }}
{% endfor %}
{% for i in range(1, res_segments + 1) %}
{{ d.res("RLN" ~ i, "outn" if i == 1 else "rn" ~ (i - 1), "mid" if i == res_segments else "rn" ~ i, "vss", res_w, res_l) }}
{% endfor %}
* CMFB BIAS
{{ d.fet("MCB", "icm", "icm", "vss", "vss", "nfet_01v8_lvt", cm_bias_w, cm_bias_l) }}
{% for i in range(1, cm_tail_count + 1) %}
{{ d.fet("MCT" ~ i, "ctail", "icm", "vss", "vss", "nfet_01v8_lvt", cm_bias_w, cm_bias_l) }}
{% endfor %}
* CMFB AMPLIFIER
{{ d.fet("MCM", "sink", "mid", "ctail", "vss", "nfet_01v8_lvt", cm_pair_w, cm_pair_l) }}
{{ d.fet("MCR", "source", "vref", "ctail", "vss", "nfet_01v8_lvt", cm_pair_w, cm_pair_l) }}
{{ d.fet("MPS", "sink", "sink", "vdd", "vdd", "pfet_01v8_lvt", cm_mirror_w, cm_mirror_l) }}
{{ d.fet("MPR", "source", "source", "vdd", "vdd", "pfet_01v8_lvt", cm_mirror_w, cm_mirror_l) }}
{{ d.fet("MPF", "nsink", "sink", "vdd", "vdd", "pfet_01v8_lvt", cm_mirror_w, cm_mirror_l) }}
{{ d.fet("MNF", "nsink", "nsink", "vss", "vss", "nfet_01v8_lvt", cm_sink_w, cm_sink_l) }}
* TRIM
{% for i in range(1, trim_count + 1) %}
{{ d.fet("MTP" ~ i, "outp", "source", "vdd", "vdd", "pfet_01v8_lvt", cm_mirror_w, cm_mirror_l) }}
{{ d.fet("MTN" ~ i, "outn", "source", "vdd", "vdd", "pfet_01v8_lvt", cm_mirror_w, cm_mirror_l) }}
{{ d.fet("MSP" ~ i, "outp", "nsink", "vss", "vss", "nfet_01v8_lvt", cm_sink_w, cm_sink_l) }}
{{ d.fet("MSN" ~ i, "outn", "nsink", "vss", "vss", "nfet_01v8_lvt", cm_sink_w, cm_sink_l) }}
{% endfor %}
.ends
