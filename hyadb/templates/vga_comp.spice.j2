{% import "devices.j2" as dev %}
{% set inputs %}{% for k in range(1, units | length + 1) %}in{{ k }} {% endfor %}{% endset %}
.subckt vga_comp vdd {{ inputs | trim }}
*.PININFO vdd:B{% for k in range(1, units | length + 1) %} in{{ k }}:B{% endfor %}

{% for count in units %}
{% set k = loop.index %}
{% for number in range(1, count + 1) %}
{{ dev.mim("C%d_%d" % (k, number), "in%d" % k, "vdd", unit.w, unit.l) }}
{% endfor %}
{% endfor %}
.ends
