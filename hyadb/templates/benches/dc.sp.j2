{% import "benches/common.j2" as common %}
{% set count = b.sweep | length %}
{{ common.fixture(b, 'pwl(' ~ b.staircase ~ ')', 'pwl(' ~ b.alternation ~ ')') }}
* Under the kit's start-up a dc sweep solves every point afresh from its
* junction guesses, which takes gmin stepping at each point of this block,
* so the sweep is a staircase in one transient: vctrl steps every {{ b.dc_period }}
* and the differential input takes +{{ b.dc_input }} V and -{{ b.dc_input }} V for
* half a step each. Each half is sampled at its end, long after the slowest
* hand-over has settled. Gear integration, because the trapezoidal rule rings
* on the long steps that the flat halves allow.
.option method=gear
.control
* GAIN FROM THE STAIRCASE
* span {{ "%.3f"|format(b.start) }} V to {{ "%.3f"|format(b.stop) }} V in {{ count }} steps, mid span at {{ "%.3f"|format(b.middle) }} V
tran {{ b.dc_half }} {{ b.dc_end }}
let output = v(outp) - v(outn)
let common_mode = (v(outp) + v(outn)) / 2
let supply = -i(vdd)
linearize output common_mode supply
let control = vector({{ count }}) * {{ b.dc_step }} + {{ b.start }}
let gain_db = vector({{ count }})
let k = 0
while k < {{ count }}
  let gain_db[k] = 20 * log10((output[2 * k + 1] - output[2 * k + 2]) / {{ 2 * b.dc_input }})
  let k = k + 1
end

* LEAST-SQUARES LINE
let dx = control - mean(control)
let slope = mean(dx * (gain_db - mean(gain_db))) / mean(dx * dx)
let deviation = abs(gain_db - mean(gain_db) - slope * dx)

* FIGURES
* only the settled ends of the halves count, never the edges between them
let range = vecmax(gain_db) - vecmin(gain_db)
let error = vecmax(deviation)
let mid_gain = gain_db[{{ b.mid_index }}] + {{ b.mid_fraction }} * (gain_db[{{ b.mid_index + 1 }}] - gain_db[{{ b.mid_index }}])
let supply_ua = 1e6 * vecmax(supply[1, {{ 2 * count }}])
let vocm_low = vecmin(common_mode[1, {{ 2 * count }}])
let vocm_high = vecmax(common_mode[1, {{ 2 * count }}])
echo "range_db = $&range"
echo "lin_err_db = $&error"
echo "idd_max_ua = $&supply_ua"
echo "gain_mid_db = $&mid_gain"
echo "vocm_min_v = $&vocm_low"
echo "vocm_max_v = $&vocm_high"
.endc
.end
