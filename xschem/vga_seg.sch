v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -440 220 -350 {lab=vdd}
N 220 -320 240 -320 {lab=vdd}
N 240 -440 240 -320 {lab=vdd}
N 180 -320 180 -240 {lab=ioff}
N 220 -290 220 -240 {lab=ioff}
N 380 -440 380 -350 {lab=vdd}
N 380 -320 400 -320 {lab=vdd}
N 400 -440 400 -320 {lab=vdd}
N 340 -320 340 -240 {lab=ioff}
N 380 -290 380 -240 {lab=ioff}
N 540 -440 540 -350 {lab=vdd}
N 540 -320 560 -320 {lab=vdd}
N 560 -440 560 -320 {lab=vdd}
N 500 -320 500 -240 {lab=ioff}
N 540 -290 540 -160 {lab=x}
N 700 -440 700 -350 {lab=vdd}
N 700 -320 720 -320 {lab=vdd}
N 720 -440 720 -320 {lab=vdd}
N 660 -320 660 -240 {lab=ioff}
N 700 -290 700 -160 {lab=x}
N 900 -440 900 -350 {lab=vdd}
N 900 -320 920 -320 {lab=vdd}
N 920 -440 920 -320 {lab=vdd}
N 860 -320 860 -240 {lab=x}
N 860 -240 860 -160 {lab=x}
N 900 -290 900 -240 {lab=x}
N 1060 -440 1060 -350 {lab=vdd}
N 1060 -320 1080 -320 {lab=vdd}
N 1080 -440 1080 -320 {lab=vdd}
N 1020 -320 1020 -240 {lab=x}
N 1060 -290 1060 -240 {lab=x}
N 1220 -440 1220 -350 {lab=vdd}
N 1220 -320 1240 -320 {lab=vdd}
N 1240 -440 1240 -320 {lab=vdd}
N 1180 -320 1180 -240 {lab=x}
N 1220 -290 1220 -160 {lab=out}
N 1380 -440 1380 -350 {lab=vdd}
N 1380 -320 1400 -320 {lab=vdd}
N 1400 -440 1400 -320 {lab=vdd}
N 1340 -320 1340 -240 {lab=x}
N 1380 -290 1380 -160 {lab=out}
N 1540 -440 1540 -350 {lab=vdd}
N 1540 -320 1560 -320 {lab=vdd}
N 1560 -440 1560 -320 {lab=vdd}
N 1500 -320 1500 -240 {lab=x}
N 1540 -290 1540 -160 {lab=out}
N 100 -80 740 -80 {lab=vgin}
N 780 -50 780 0 {lab=vss}
N 780 -80 800 -80 {lab=vss}
N 800 -80 800 0 {lab=vss}
N 40 0 780 0 {lab=vss}
N 780 0 800 0 {lab=vss}
N 40 -440 220 -440 {lab=vdd}
N 220 -440 240 -440 {lab=vdd}
N 240 -440 380 -440 {lab=vdd}
N 380 -440 400 -440 {lab=vdd}
N 400 -440 540 -440 {lab=vdd}
N 540 -440 560 -440 {lab=vdd}
N 560 -440 700 -440 {lab=vdd}
N 700 -440 720 -440 {lab=vdd}
N 720 -440 900 -440 {lab=vdd}
N 900 -440 920 -440 {lab=vdd}
N 920 -440 1060 -440 {lab=vdd}
N 1060 -440 1080 -440 {lab=vdd}
N 1080 -440 1220 -440 {lab=vdd}
N 1220 -440 1240 -440 {lab=vdd}
N 1240 -440 1380 -440 {lab=vdd}
N 1380 -440 1400 -440 {lab=vdd}
N 1400 -440 1540 -440 {lab=vdd}
N 1540 -440 1560 -440 {lab=vdd}
N 100 -240 180 -240 {lab=ioff}
N 180 -240 220 -240 {lab=ioff}
N 220 -240 340 -240 {lab=ioff}
N 340 -240 380 -240 {lab=ioff}
N 380 -240 500 -240 {lab=ioff}
N 500 -240 660 -240 {lab=ioff}
N 860 -240 900 -240 {lab=x}
N 900 -240 1020 -240 {lab=x}
N 1020 -240 1060 -240 {lab=x}
N 1060 -240 1180 -240 {lab=x}
N 1180 -240 1340 -240 {lab=x}
N 1340 -240 1500 -240 {lab=x}
N 540 -160 700 -160 {lab=x}
N 700 -160 780 -160 {lab=x}
N 780 -160 860 -160 {lab=x}
N 1220 -160 1380 -160 {lab=out}
N 1380 -160 1540 -160 {lab=out}
N 1540 -160 1640 -160 {lab=out}
C {iopin.sym} 40 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 0 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 -80 0 0 {name=p3 lab=vgin}
C {ipin.sym} 100 -240 0 0 {name=p4 lab=ioff}
C {ipin.sym} 100 -120 0 0 {name=p6 lab=vcas}
C {lab_pin.sym} 780 -110 0 1 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} 980 -110 0 1 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} 940 -80 0 0 {name=l3 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 980 -50 0 1 {name=l4 sig_type=std_logic lab=xn}
C {lab_pin.sym} 980 -80 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -120 0 1 {name=l6 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 780 -160 0 0 {name=l7 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -80 0 0 {name=NCAS
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {opin.sym} 1640 -160 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -80 0 0 {name=NIN
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -320 0 0 {name=POM1
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -320 0 0 {name=POM2
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -320 0 0 {name=POFF1
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -320 0 0 {name=POFF2
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -320 0 0 {name=PD1
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -320 0 0 {name=PD2
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -320 0 0 {name=PO1
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -320 0 0 {name=PO2
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -320 0 0 {name=PO3
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_wire.sym} 620 -160 0 0 {name=l1 lab=x}
