{% import "benches/common.j2" as common %}
{% set first = b.middles[0] %}
{{ common.fixture(b, 'dc %g pwl(0 %g %s %g %s %g %s %g)' % (first, first, b.step_at, first, b.step_edge, first, b.step_stop, first)) }}
.control
* CONTROL STEP ACROSS EVERY HAND-OVER, UP AND DOWN
* imon must stay within 1% of its final value. A step that ends near a tie of
* two segments at a corner resolves slowly, so the run is long.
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
    alter @vctrl[pwl] = [ 0 $from {{ b.step_at }} $from {{ b.step_edge }} $to {{ b.step_stop }} $to ]
    tran 1u {{ b.step_stop }}
    let current = -i(vmon)
    meas tran final find current at={{ b.step_stop }}
    let outside = abs(current - final) gt 0.01 * abs(final)
    let last_out = vecmax(outside * time)
    let settle = (last_out - {{ b.step_at }} + abs(last_out - {{ b.step_at }})) / 2 * 1e6
    echo "settle_us = $&settle"
  end
  let k = k + 1
end
.endc
.end
