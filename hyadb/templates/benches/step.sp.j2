{% import "benches/common.j2" as common %}
{% set first = b.middles[0] %}
{{ common.fixture(b, 'dc %g pwl(0 %g 10u %g 10.01u %g %s %g)' % (first, first, first, first, b.step_stop, first)) }}
.control
* CONTROL STEP ACROSS EVERY HAND-OVER, UP AND DOWN
* imon must stay within 1% of its final value. The new winner's input node
* slews up from near vss with its compensation capacitor, so the run is long.
set middles = ( {% for v in b.middles %}{{ v }} {% endfor %})
let count = {{ b.middles | length }}
let k = 1
while k < count
  let next = k + 1
  foreach down 0 1
    if $down = 0
      set from = "$middles[$&k]"
      set to = "$middles[$&next]"
    else
      set from = "$middles[$&next]"
      set to = "$middles[$&k]"
    end
    alter @vctrl[pwl] = [ 0 $from 10u $from 10.01u $to {{ b.step_stop }} $to ]
    tran 1u {{ b.step_stop }}
    let current = -i(vmon)
    meas tran final find current at={{ b.step_stop }}
    let outside = abs(current - final) gt 0.01 * abs(final)
    let last_out = vecmax(outside * time)
    let settle = (last_out - 10u + abs(last_out - 10u)) / 2 * 1e6
    echo "settle_us = $&settle"
  end
  let k = k + 1
end
.endc
.end
