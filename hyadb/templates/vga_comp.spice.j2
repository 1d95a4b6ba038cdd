{% import "devices.j2" as dev %}
{% set inputs %}{% for k in range(1, units | length + 1) %}in{{ k }} {% endfor %}{% endset %}
.subckt vga_comp vdd vss {{ inputs }}nref
*.PININFO vdd:B vss:B{% for k in range(1, units | length + 1) %} in{{ k }}:B{% endfor %} nref:I

* BANKS
{% for count in units %}
{% set k = loop.index %}
{% for number in range(1, count + 1) %}
{{ dev.mim("C%d_%d" % (k, number), "in%d" % k, "vdd", unit.w, unit.l) }}
{% endfor %}
{% endfor %}

* IDLE SINKS
{% for count in sinks %}
{% set k = loop.index %}
{% for number in range(1, count + 1) %}
{% for level in range(1, stack + 1) %}
{% set upper = "in%d" % k if level == 1 else "jk%d_%d%s" % (k, number, "abcdefgh"[level - 2]) %}
{% set lower = "vss" if level == stack else "jk%d_%d%s" % (k, number, "abcdefgh"[level - 1]) %}
{{ dev.fet("JK%d_%d%s" % (k, number, "abcdefgh"[level - 1]), upper, "nref", lower, "vss", sink.model, sink.width, sink.drawn_length, sink.fingers) }}
{% endfor %}
{% endfor %}
{% endfor %}
.ends
