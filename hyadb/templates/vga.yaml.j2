{% macro entries(mapping, indent) %}
{% for key, value in mapping.items() if value is not none and value != "" %}
{{ " " * indent }}{{ key }}: {{ value | yaml }}
{% endfor %}
{% endmacro %}
{% macro block(item) %}
  {{ item.name }}:
    description: {{ item.description | yaml }}
    unit: {{ item.unit | yaml }}
    spec:
      {{ item.result }}:
{% for key, limit in item.limits.items() %}
        {{ key }}:
          value: {{ limit.value | yaml }}
          fail: {{ limit.fail | yaml }}
{% endfor %}
    tool:
{% for name, settings in item.tool.items() %}
{% if settings %}
      {{ name }}:
{{ entries(settings, 8) }}
{%- else %}
      {{ name }}: {}
{% endif %}
{% endfor %}
{% if item.conditions %}
    conditions:
{% for name, values in item.conditions.items() %}
      {{ name }}:
{{ entries(values, 8) }}
{%- endfor %}
{% endif %}
{% endmacro %}
name: {{ name }}
description: {{ description | yaml }}
PDK: {{ pdk }}
cace_format: {{ cace_format | yaml }}

authorship: {}

paths:
  root: ..
  netlist: netlist
  magic: build/layout
  layout: build/layout
  templates: benches
  runs: build/cace

pins:
{% for pin, values in pins.items() %}
  {{ pin }}:
{{ entries(values, 4) }}
{%- endfor %}

default_conditions:
{% for name, values in defaults.items() %}
  {{ name }}:
{{ entries(values, 4) }}
{%- endfor %}

parameters:
  # SPECIFICATION ROWS
{% for item in parameters if not item.own %}
{{ block(item) }}
{%- endfor %}

  # OWN ROWS
{% for item in parameters if item.own %}
{{ block(item) }}
{%- endfor %}
