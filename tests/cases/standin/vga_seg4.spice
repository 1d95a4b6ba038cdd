* Stand-in for vga_seg4: a kit input copy with its cascode, drain held at the
* master's own drain voltage so that it copies exactly, then
* out = 1.36 * max(0, I_IN - 0.95 * I_OFF) + 2 nA
.subckt vga_seg4 vdd vss vgin vcas ioff out
XNIN xn vgin vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=8 nf=1
XNCAS x vcas xn vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1
EIN x vss vgin vss 1
VOFF vdd ioff 0.5
BOUT vdd out I = 1.36 * max(0, -i(ein) - 0.95 * i(voff)) + 2n
.ends
