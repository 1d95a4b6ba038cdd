{% import "benches/common.j2" as common %}
{{ common.fixture(b) }}
.control
* GAIN FROM TWO SWEEPS
* span {{ "%.3f"|format(b.start) }} V to {{ "%.3f"|format(b.stop) }} V, mid span at {{ "%.3f"|format(b.middle) }} V
alter vd dc = {{ b.dc_input }}
dc vctrl {{ b.start }} {{ b.stop }} {{ b.dc_step }}
let positive = v(outp) - v(outn)
let common_mode = (v(outp) + v(outn)) / 2
let supply = -i(vdd)
alter vd dc = -{{ b.dc_input }}
dc vctrl {{ b.start }} {{ b.stop }} {{ b.dc_step }}
let control = v(vctrl)
let gain = (dc1.positive - v(outp) + v(outn)) / {{ 2 * b.dc_input }}
let gain_db = 20 * log10(gain)

* LEAST-SQUARES LINE
let dx = control - mean(control)
let slope = mean(dx * (gain_db - mean(gain_db))) / mean(dx * dx)
let deviation = abs(gain_db - mean(gain_db) - slope * dx)

* FIGURES
let range = vecmax(gain_db) - vecmin(gain_db)
let error = vecmax(deviation)
meas dc mid_gain find gain_db at={{ b.middle }}
* ngspice has no scalar max or min, so (a + b +- |a - b|) / 2 stands in
let first = vecmax(dc1.supply)
let second = vecmax(-i(vdd))
let supply_ua = 1e6 * (first + second + abs(first - second)) / 2
let first = vecmin(dc1.common_mode)
let second = vecmin((v(outp) + v(outn)) / 2)
let vocm_low = (first + second - abs(first - second)) / 2
let first = vecmax(dc1.common_mode)
let second = vecmax((v(outp) + v(outn)) / 2)
let vocm_high = (first + second + abs(first - second)) / 2
echo "range_db = $&range"
echo "lin_err_db = $&error"
echo "idd_max_ua = $&supply_ua"
echo "gain_mid_db = $&mid_gain"
echo "vocm_min_v = $&vocm_low"
echo "vocm_max_v = $&vocm_high"
.endc
.end
