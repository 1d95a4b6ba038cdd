* vga_wta testbench: output copy against the largest input

VDD vdd 0 {vdd}
IBN vdd ibn 400n
IBP ibp 0 40n
I1 vdd in1 0
I2 vdd in2 0
I3 vdd in3 0
I4 vdd in4 0
I5 vdd in5 0
I6 vdd in6 0
VOUT out 0 0.6
XDUT vdd 0 in1 in2 in3 in4 in5 in6 out ibn ibp vc vga_wta

.control
* INPUT PATTERNS
* wide spread, narrow spread near the bottom, a winner with its rival at half,
* and the same winner with its rival 4% below it
set inputs = ( 300n 150n 60n 30n 15n 10n 30n 20n 12n 8n 5n 3n 100n 50n 40n 20n 10n 5n 100n 96n 40n 20n 10n 5n )

foreach reverse 0 1
  let pattern = 0
  while pattern < 4
    let largest = 0
    let k = 1
    while k <= 6
      let slot = 6 * pattern + k + $reverse * (7 - 2 * k)
      set slot = "$&slot"
      let value = $inputs[$slot]
      alter i$&k dc = $&value
      if value > largest
        let largest = value
      end
      let k = k + 1
    end
    set pattern = "$&pattern"
    op
    let output = -i(vout)
    let error = 100 * (output / largest - 1)

    * the hand-over error compares the close pair with the same winner alone
    if $pattern < 2
      echo "wta_err_pct = $&error"
    end

    * the mismatch rows take one value a run, from the winner in cell 1
    if $reverse = 0
      if $pattern = 0
        echo "wta_err_cell1_pct = $&error"
      end
    end
    if $pattern = 2
      set alone = "$&output"
    end
    if $pattern = 3
      let handover = 100 * (output / $alone - 1)
      echo "handover_err_pct = $&handover"
      if $reverse = 0
        echo "handover_err_cell1_pct = $&handover"
      end
    end
    let pattern = $pattern + 1
  end
end

* COPY AT THE ENDS OF THE SPAN
* smallest and largest winner of the design, with the rivals of the wide pattern,
* and the copy's drain at the core's tail node at each end of the span (tt), where
* it sits in the block
set winners = ( 3.830n 300n )
set tails = ( 0.361 0.229 )
set shares = ( 1 0.5 0.2 0.1 0.05 0.0333 )

set index = 1
foreach place small large
  alter vout dc = $tails[$index]
  let k = 1
  while k <= 6
    set slot = "$&k"
    let value = $winners[$index] * $shares[$slot]
    alter i$&k dc = $&value
    let k = k + 1
  end
  op
  let error = 100 * (-i(vout) / $winners[$index] - 1)
  echo copy_{$place}_err_pct = $&error
  set copy_$place = "$&error"
  set index = 2
end
let spread = $copy_small - $copy_large
echo "copy_spread_pct = $&spread"
.endc
.end
