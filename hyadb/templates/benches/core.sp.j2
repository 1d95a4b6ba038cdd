{% import "devices.j2" as d %}
VDD vdd 0 {vdd}

* vc from one WTA input device at the winner current, as the WTA drives it
IEXP vdd vc {{ c.exp.low }}
{{ d.fet("MU", "vc", "vc", "0", "0", "nfet_01v8_lvt", c.unit_w, c.unit_l) }}
VREF vref 0 {{ c.vref }}
ICM vdd icm {{ c.icm }}
VCM cm 0 {{ b.common_mode }}
VD d 0 dc 0 ac 1
EP inp cm d 0 0.5
EN inn cm d 0 -0.5
CP outp 0 {{ b.load }}
CN outn 0 {{ b.load }}
XDUT vdd 0 inp inn outp outn vc vref icm vga_core

* HELD OUTPUTS
* A second core at the top of the span with both outputs held at vref. Its
* resistors then carry nothing and its CMFB sits at balance, so each holding
* source takes what the trim must take from that output in the core above.
IEXPH vdd vch {{ c.exp.high }}
{{ d.fet("MUH", "vch", "vch", "0", "0", "nfet_01v8_lvt", c.unit_w, c.unit_l) }}
ICMH vdd icmh {{ c.icm }}
VHP outph 0 {{ c.vref }}
VHN outnh 0 {{ c.vref }}
XHELD vdd 0 cm cm outph outnh vch vref icmh vga_core

.control
{% for end in ("low", "high") %}
* {{ end | upper }} END OF THE SPAN
alter iexp dc = {{ c.exp[end] }}
op
let output_cm = (v(outp) + v(outn)) / 2
let offset = (v(outp) - v(outn)) * 1e3
echo "vocm_v = $&output_cm"
echo "offset_{{ end }}_mv = $&offset"
ac dec 20 1 10meg
let response = db(v(outp) - v(outn))
let flat = response[0]
let level = flat - 3
meas ac edge when response=$&level fall=1
let bandwidth = edge / 1e3
echo "gain_{{ end }}_db = $&flat"
echo "bw_{{ end }}_khz = $&bandwidth"
destroy all

{% endfor %}
* TRIM NEED
* positive where the loads push more than the pair sinks, in percent of the
* trim range of one output
op
let need = (i(vhp) + i(vhn)) / 2
let trim = 100 * need / {{ c.trim_range }}
echo "trim_pct = $&trim"
.endc
.end
