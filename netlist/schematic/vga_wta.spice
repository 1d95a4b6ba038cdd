.subckt vga_wta vdd vss in1 in2 in3 in4 in5 in6 out ibn ibp
XMBN ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1
XMT vc ibn vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1
XMBP ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1
XMO out vc vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=4 nf=1
XM1_1 in1 vc vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=4 nf=1
XM2_1 vss in1 vb1 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1
XM3_1a vdd vb1 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XM3_1b vdd vb1 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XMB_1 vb1 ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1
XM1_2 in2 vc vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=4 nf=1
XM2_2 vss in2 vb2 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1
XM3_2a vdd vb2 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XM3_2b vdd vb2 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XMB_2 vb2 ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1
XM1_3 in3 vc vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=4 nf=1
XM2_3 vss in3 vb3 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1
XM3_3a vdd vb3 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XM3_3b vdd vb3 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XMB_3 vb3 ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1
XM1_4 in4 vc vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=4 nf=1
XM2_4 vss in4 vb4 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1
XM3_4a vdd vb4 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XM3_4b vdd vb4 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XMB_4 vb4 ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1
XM1_5 in5 vc vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=4 nf=1
XM2_5 vss in5 vb5 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1
XM3_5a vdd vb5 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XM3_5b vdd vb5 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XMB_5 vb5 ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1
XM1_6 in6 vc vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=4 nf=1
XM2_6 vss in6 vb6 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1
XM3_6a vdd vb6 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XM3_6b vdd vb6 vc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XMB_6 vb6 ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1
.ends
