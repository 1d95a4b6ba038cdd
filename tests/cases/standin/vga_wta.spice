* Stand-in for vga_wta: out sinks 1.05 times the largest input plus 1% of the
* position-weighted input sum, so that the two orders of a pattern differ
.subckt vga_wta vdd vss in1 in2 in3 in4 in5 in6 out ibn ibp
V1 in1 vss 0.3
V2 in2 vss 0.3
V3 in3 vss 0.3
V4 in4 vss 0.3
V5 in5 vss 0.3
V6 in6 vss 0.3
RBN ibn vss 1meg
RBP ibp vdd 1meg
BOUT out vss I = 1.05 * max(max(max(i(v1), i(v2)), max(i(v3), i(v4))), max(i(v5), i(v6)))
+ + 0.01 * (i(v1) + 2 * i(v2) + 3 * i(v3) + 4 * i(v4) + 5 * i(v5) + 6 * i(v6))
.ends
