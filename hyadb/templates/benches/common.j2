{% macro fixture(b, control=None, differential=None) %}
VDD vdd 0 {vdd}
VCM cm 0 dc {{ b.common_mode }} pulse({{ b.common_mode }} {{ b.common_mode }} 0 100n 100n 1 2)
* the differential input is split evenly about the common mode
VD d 0 {{ differential or 'dc 0 ac 0 sin(0 0 1k)' }}
EP inp cm d 0 0.5
EN inn cm d 0 -0.5
VCTRL vctrl 0 {{ control or b.middle }}
VMON imon 0 {{ b.imon }}
CP outp 0 {{ b.load }}
CN outn 0 {{ b.load }}
XDUT vdd 0 inp inn outp outn vctrl imon vga
{% endmacro %}
