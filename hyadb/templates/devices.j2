{#- device lines in the form xschem writes for the kit's symbols, so that
    netgen sees the same properties in the emitted and the xschem netlists -#}
{%- macro fet(name, drain, gate, source, body, model, w, l, nf=1) -%}
{%- set diffusion = "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'" -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ model }} L={{ l | um }} W={{ w | um }} nf={{ nf }} {{ diffusion }}
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
{%- endmacro %}
{%- macro res(name, plus, minus, body, w, l) -%}
X{{ name }} {{ plus }} {{ minus }} {{ body }} sky130_fd_pr__res_xhigh_po_{{ w | res_width }} L={{ l | um }} mult=1 m=1
{%- endmacro %}
{%- macro mim(name, top, bottom, w, l) -%}
X{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 W={{ w | um }} L={{ l | um }} MF=1 m=1
{%- endmacro %}
