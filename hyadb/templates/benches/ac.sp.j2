{% import "benches/common.j2" as common %}
{{ common.fixture(b) }}
.control
* BANDWIDTH AT FIVE CONTROL POINTS
alter vd ac = 1
foreach control {% for v in b.points %}{{ v }} {% endfor %}

  alter vctrl dc = $control
  ac dec 20 10 10meg
  let response = db(v(outp) - v(outn))
  let flat = response[0]
  let corner_level = flat - 3
  meas ac corner when response=$&corner_level fall=1
  let bandwidth = corner / 1e3
  echo "gain_db = $&flat"
  echo "bw_khz = $&bandwidth"
end

* COMMON-MODE STEP AT BOTH SPAN ENDS
* 50 mV on the input common mode at 50 us, settling band 1% of the step
alter vd ac = 0
alter @vcm[pulse] = [ {{ b.common_mode }} {{ b.common_mode + b.cm_step }} 50u 100n 100n 1 2 ]
foreach control {{ b.start }} {{ b.stop }}
  alter vctrl dc = $control
  tran 0.5u 450u
  let output_cm = (v(outp) + v(outn)) / 2
  meas tran settled find output_cm at=450u
  let outside = abs(output_cm - settled) gt {{ 0.01 * b.cm_step }}
  let last_out = vecmax(outside * time)
  let settle = (last_out - 50u + abs(last_out - 50u)) / 2 * 1e6
  meas tran ripple pp output_cm from=350u to=450u
  let ripple_mv = ripple * 1e3
  echo "cm_settle_us = $&settle"
  echo "cm_ripple_mv = $&ripple_mv"
end
.endc
.end
