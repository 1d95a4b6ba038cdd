{% set taps %}{% for k in segments %}t{{ k }} {% endfor %}{% endset %}
{% set inputs %}{% for k in segments %}in{{ k }} {% endfor %}{% endset %}
.subckt vga vdd vss inp inn outp outn vctrl imon
*.PININFO vdd:B vss:B inp:I inn:I outp:O outn:O vctrl:I imon:O
Xbias vdd vss {{ taps }}vref ibn ibp icm jbg jlg nref vga_bias
{% for k in segments %}
Xseg{{ k }} vdd vss vctrl t{{ k }} jbg jlg in{{ k }} vga_seg{{ k }}
{% endfor %}
Xwta vdd vss {{ inputs }}imon ibn ibp vc vga_wta
Xcomp vdd vss {{ inputs }}nref vga_comp
Xcore vdd vss inp inn outp outn vc vref icm vga_core
.ends
