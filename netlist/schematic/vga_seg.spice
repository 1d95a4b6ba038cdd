.subckt vga_seg vdd vss vgin vcas ioff out
XNIN xn vgin vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1
XNCAS x vcas xn vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XPOM1 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1
XPOM2 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1
XPOFF1 x ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1
XPOFF2 x ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1
XPD1 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1
XPD2 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1
XPO1 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1
XPO2 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1
XPO3 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1
.ends
