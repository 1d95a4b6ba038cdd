{% import "benches/common.j2" as common %}
{{ common.fixture(b) }}
.control
* AMPLITUDE FOR 100 mVpp DIFFERENTIAL OUTPUT
* the gain at 1 kHz, mid span, sets the input amplitude
alter vd ac = 1
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
let amplitude = {{ b.thd_output / 2 }} / gain
alter vd ac = 0
alter @vd[sin] = [ 0 $&amplitude 1k 0 0 0 ]

* FIVE SETTLING CYCLES, THEN FOUR ANALYSED
* {{ b.thd_samples }} samples per cycle, rectangular window over whole cycles
tran {{ b.thd_step }} 9m 5m {{ b.thd_step }}
linearize v(outp) v(outn)
let output = v(outp) - v(outn)
let samples = length(output) - 1
let phase = 2 * pi * 1e3 * (time - time[0])
let cosine = cos(phase)
let sine = sin(phase)
let in_phase = 0
let quadrature = 0
let fundamental = 0
let harmonics = 0
let order = 1
while order <= {{ b.thd_orders }}
  let in_phase = 2 * mean(output[0,samples - 1] * cos(order * phase[0,samples - 1]))
  let quadrature = 2 * mean(output[0,samples - 1] * sin(order * phase[0,samples - 1]))
  let power = in_phase * in_phase + quadrature * quadrature
  if order = 1
    let fundamental = power
  else
    let harmonics = harmonics + power
  end
  let order = order + 1
end
let thd = 100 * sqrt(harmonics / fundamental)
let swing_mv = 2e3 * sqrt(fundamental)
echo "thd_pct = $&thd"
echo "swing_mvpp = $&swing_mv"

* CROSS-CHECK, one period of the same waveform
fourier 1k output
.endc
.end
