* Stand-in for vga_seg4 of the line form:
* out = 1.36 * 0.367421 uA/V * max(0, vctrl - tap + 10 mV) + 0.5 nA
.subckt vga_seg4 vdd vss vctrl tap jbg jlg out
BOUT vdd out I = 1.36 * 367.421n * max(0, v(vctrl) - v(tap) + 0.010) + 0.5n
.ends
