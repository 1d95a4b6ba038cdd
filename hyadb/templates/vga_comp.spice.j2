{% import "devices.j2" as dev %}
{% set inputs %}{% for k in range(1, units | length + 1) %}in{{ k }} {% endfor %}{% endset %}
.subckt vga_comp vdd {{ inputs | trim }}
*.PININFO vdd:B{% for k in range(1, units | length + 1) %} in{{ k }}:B{% endfor %}

{% for count in units %}
{% set k = loop.index %}
{% for finger in range(1, count + 1) %}
{{ dev.fet("C%d_%d" % (k, finger), "vdd", "in%d" % k, "vdd", "vdd", "pfet_01v8_lvt", unit.w, unit.l, unit.nf) }}
{% endfor %}
{% endfor %}
.ends
