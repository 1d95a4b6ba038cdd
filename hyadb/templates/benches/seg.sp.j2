{% import "devices.j2" as d %}
{% macro stack(name, drain, gate) -%}
{% for k in range(1, s.cell.source_count + 1) %}
{{ d.fet(name ~ "_" ~ k, drain if loop.last else name | lower ~ "_" ~ k, gate, "vdd" if loop.first else name | lower ~ "_" ~ (k - 1), "vdd", "pfet_01v8_lvt", s.cell.source_w, s.cell.source_l) }}
{% endfor %}
{%- endmacro %}
VDD vdd 0 {vdd}
VT tap 0 {{ s.tap }}
VC vctrl 0 pwl(0 {{ s.bottom }} {{ s.hold }} {{ s.bottom }} {{ s.end }} {{ s.top }})
* out is held at the input node of a winning WTA cell
VOUT out 0 {{ s.node }}
XDUT vdd 0 vctrl tap jbg jlg out vga_seg{{ s.number }}

* REFERENCE LINE
* A unit line of the same cell at the same tap, bias and output node. The
* segment is judged against it, so that the corner's shift of S and of the
* knee, which every line shares, drops out of the segment's figures.
VLINE line_out 0 {{ s.node }}
XLINE vdd 0 vctrl tap jbg jlg line_out {{ s.line_name }}
{{ s.line }}

* LINE FOLLOWER BIAS
* The bias cell's JB diode and JL feed, on an ideal reference.
IREF jbg 0 {{ "%g" | format(s.reference) }}
{{ stack("PBD", "jbg", "jbg") -}}
{{ stack("PBC", "jlg", "jbg") -}}
{% for k in range(1, s.sink_diodes + 1) %}
{{ d.fet("NLD_" ~ k, "jlg", "jlg", "0", "0", "nfet_01v8_lvt", s.cell.sink_w, s.cell.sink_l) }}
{% endfor %}

* The idle output falls to about 100 pA at the cold corners, so abstol is
* tightened to read it within a fraction of a percent.
.option abstol=1e-15
.control
* SEGMENT DESIGN
* segment {{ s.number }} of hyadb size designs/vga.toml: its tap, its slope as
* {{ s.out_count }} output fingers on {{ s.diode_count }} diode fingers, the line slope S and the knee of a
* line against its tap at tt, and vctrl at the segment's first point and right end.
let tap_voltage = {{ s.tap }}
let fingers = {{ s.out_count }} / {{ s.diode_count }}
let line_slope = {{ "%.5e" | format(s.slope) }}
let knee = {{ "%.5e" | format(s.knee) }}
let first = {{ s.first }}
let last = {{ s.last }}

* RAMP
* Under the kit's start-up a dc sweep solves every point afresh and can land
* on a false solution, so vctrl is held at the bottom of the span, where the
* segment is idle, and then ramped at 10 V/s, slow enough for the slope diode
* to follow.
tran 20u {{ s.end }}
let current = i(vout)
let line_current = i(vline)
meas tran idle find current at={{ s.hold }}
meas tran low find current when v(vctrl)=$&first
meas tran high find current when v(vctrl)=$&last
meas tran line_low find line_current when v(vctrl)=$&first
meas tran line_high find line_current when v(vctrl)=$&last

* FIGURES
* The segment's slope and knee are read against the reference line. The
* line's own figures against the sizing's tt values show the corner's shift.
let measured = (high - low) / (last - first)
let line_measured = (line_high - line_low) / (last - first)
let slope_error = 100 * (measured / (fingers * line_measured) - 1)
let knee_error = 1000 * (line_low / line_measured - low / measured)
let line_slope_error = 100 * (line_measured / line_slope - 1)
let line_knee_error = 1000 * (first - line_low / line_measured - tap_voltage - knee)
let idle_current = idle * 1e9
echo "slope_err_pct = $&slope_error"
echo "knee_err_mv = $&knee_error"
echo "idle_na = $&idle_current"
echo "line_slope_err_pct = $&line_slope_error"
echo "line_knee_err_mv = $&line_knee_error"
.endc
.end
