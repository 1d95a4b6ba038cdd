* Stand-in for the reference line of the segment bench:
* out = 0.8 * 367.421 nA/V * max(0, vctrl - tap + 4 mV) + 0.1 nA
.subckt vga_line_reference vdd vss vctrl tap jbg jlg out
BOUT vdd out I = 0.8 * 367.421n * max(0, v(vctrl) - v(tap) + 0.004) + 0.1n
.ends
