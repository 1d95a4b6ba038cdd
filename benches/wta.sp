* vga_wta testbench: output copy against the largest input

VDD vdd 0 {vdd}
IBN vdd ibn 100n
IBP ibp 0 20n
I1 vdd in1 0
I2 vdd in2 0
I3 vdd in3 0
I4 vdd in4 0
I5 vdd in5 0
I6 vdd in6 0
VOUT out 0 0.6
XDUT vdd 0 in1 in2 in3 in4 in5 in6 out ibn ibp vga_wta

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
    if $pattern = 2
      set alone = "$&output"
    end
    if $pattern = 3
      let handover = 100 * (output / $alone - 1)
      echo "handover_err_pct = $&handover"
    end
    let pattern = $pattern + 1
  end
end
.endc
.end
