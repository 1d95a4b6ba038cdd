{% import "benches/common.j2" as common %}
{{ common.fixture(b) }}
.control
* INPUT-REFERRED NOISE AT THE TOP OF THE SPAN
alter vctrl dc = {{ b.stop }}
noise v(outp, outn) vd dec 20 20 20k
setplot noise2
let noise_uv = inoise_total * 1e6
echo "vn_in_uvrms = $&noise_uv"
.endc
.end
