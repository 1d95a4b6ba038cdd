v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 -840 260 -770 {lab=vdd}
N 260 -740 280 -740 {lab=vdd}
N 260 -710 260 -680 {lab=ibp}
N 180 -740 220 -740 {lab=ibp}
N 180 -740 180 -680 {lab=ibp}
N 100 -680 180 -680 {lab=ibp}
N 180 -680 260 -680 {lab=ibp}
N 220 -260 220 -230 {lab=ibn}
N 100 -260 220 -260 {lab=ibn}
N 220 -260 300 -260 {lab=ibn}
N 300 -260 300 -200 {lab=ibn}
N 260 -200 300 -200 {lab=ibn}
N 300 -200 380 -200 {lab=ibn}
N 200 -200 220 -200 {lab=vss}
N 420 -200 440 -200 {lab=vss}
N 420 -300 420 -230 {lab=vc}
N 220 -170 220 -100 {lab=vss}
N 420 -170 420 -100 {lab=vss}
N 40 -100 220 -100 {lab=vss}
N 220 -100 420 -100 {lab=vss}
N 560 -600 620 -600 {lab=in1}
N 620 -600 660 -600 {lab=in1}
N 620 -600 620 -480 {lab=in1}
N 540 -450 580 -450 {lab=vc}
N 540 -450 540 -300 {lab=vc}
N 620 -420 620 -400 {lab=vss}
N 620 -450 640 -450 {lab=vss}
N 700 -840 700 -770 {lab=vdd}
N 640 -740 660 -740 {lab=ibp}
N 700 -740 720 -740 {lab=vdd}
N 700 -710 700 -660 {lab=vb1}
N 700 -660 700 -630 {lab=vb1}
N 700 -660 780 -660 {lab=vb1}
N 700 -600 720 -600 {lab=vdd}
N 700 -570 700 -540 {lab=vss}
N 820 -840 820 -690 {lab=vdd}
N 820 -630 820 -300 {lab=vc}
N 820 -660 840 -660 {lab=vss}
N 1020 -840 1020 -690 {lab=vdd}
N 1020 -630 1020 -300 {lab=vc}
N 1020 -660 1040 -660 {lab=vss}
N 940 -660 980 -660 {lab=vb1}
N 1200 -600 1260 -600 {lab=in2}
N 1260 -600 1300 -600 {lab=in2}
N 1260 -600 1260 -480 {lab=in2}
N 1180 -450 1220 -450 {lab=vc}
N 1180 -450 1180 -300 {lab=vc}
N 1260 -420 1260 -400 {lab=vss}
N 1260 -450 1280 -450 {lab=vss}
N 1340 -840 1340 -770 {lab=vdd}
N 1280 -740 1300 -740 {lab=ibp}
N 1340 -740 1360 -740 {lab=vdd}
N 1340 -710 1340 -660 {lab=vb2}
N 1340 -660 1340 -630 {lab=vb2}
N 1340 -660 1420 -660 {lab=vb2}
N 1340 -600 1360 -600 {lab=vdd}
N 1340 -570 1340 -540 {lab=vss}
N 1460 -840 1460 -690 {lab=vdd}
N 1460 -630 1460 -300 {lab=vc}
N 1460 -660 1480 -660 {lab=vss}
N 1660 -840 1660 -690 {lab=vdd}
N 1660 -630 1660 -300 {lab=vc}
N 1660 -660 1680 -660 {lab=vss}
N 1580 -660 1620 -660 {lab=vb2}
N 1840 -600 1900 -600 {lab=in3}
N 1900 -600 1940 -600 {lab=in3}
N 1900 -600 1900 -480 {lab=in3}
N 1820 -450 1860 -450 {lab=vc}
N 1820 -450 1820 -300 {lab=vc}
N 1900 -420 1900 -400 {lab=vss}
N 1900 -450 1920 -450 {lab=vss}
N 1980 -840 1980 -770 {lab=vdd}
N 1920 -740 1940 -740 {lab=ibp}
N 1980 -740 2000 -740 {lab=vdd}
N 1980 -710 1980 -660 {lab=vb3}
N 1980 -660 1980 -630 {lab=vb3}
N 1980 -660 2060 -660 {lab=vb3}
N 1980 -600 2000 -600 {lab=vdd}
N 1980 -570 1980 -540 {lab=vss}
N 2100 -840 2100 -690 {lab=vdd}
N 2100 -630 2100 -300 {lab=vc}
N 2100 -660 2120 -660 {lab=vss}
N 2300 -840 2300 -690 {lab=vdd}
N 2300 -630 2300 -300 {lab=vc}
N 2300 -660 2320 -660 {lab=vss}
N 2220 -660 2260 -660 {lab=vb3}
N 2480 -600 2540 -600 {lab=in4}
N 2540 -600 2580 -600 {lab=in4}
N 2540 -600 2540 -480 {lab=in4}
N 2460 -450 2500 -450 {lab=vc}
N 2460 -450 2460 -300 {lab=vc}
N 2540 -420 2540 -400 {lab=vss}
N 2540 -450 2560 -450 {lab=vss}
N 2620 -840 2620 -770 {lab=vdd}
N 2560 -740 2580 -740 {lab=ibp}
N 2620 -740 2640 -740 {lab=vdd}
N 2620 -710 2620 -660 {lab=vb4}
N 2620 -660 2620 -630 {lab=vb4}
N 2620 -660 2700 -660 {lab=vb4}
N 2620 -600 2640 -600 {lab=vdd}
N 2620 -570 2620 -540 {lab=vss}
N 2740 -840 2740 -690 {lab=vdd}
N 2740 -630 2740 -300 {lab=vc}
N 2740 -660 2760 -660 {lab=vss}
N 2940 -840 2940 -690 {lab=vdd}
N 2940 -630 2940 -300 {lab=vc}
N 2940 -660 2960 -660 {lab=vss}
N 2860 -660 2900 -660 {lab=vb4}
N 3120 -600 3180 -600 {lab=in5}
N 3180 -600 3220 -600 {lab=in5}
N 3180 -600 3180 -480 {lab=in5}
N 3100 -450 3140 -450 {lab=vc}
N 3100 -450 3100 -300 {lab=vc}
N 3180 -420 3180 -400 {lab=vss}
N 3180 -450 3200 -450 {lab=vss}
N 3260 -840 3260 -770 {lab=vdd}
N 3200 -740 3220 -740 {lab=ibp}
N 3260 -740 3280 -740 {lab=vdd}
N 3260 -710 3260 -660 {lab=vb5}
N 3260 -660 3260 -630 {lab=vb5}
N 3260 -660 3340 -660 {lab=vb5}
N 3260 -600 3280 -600 {lab=vdd}
N 3260 -570 3260 -540 {lab=vss}
N 3380 -840 3380 -690 {lab=vdd}
N 3380 -630 3380 -300 {lab=vc}
N 3380 -660 3400 -660 {lab=vss}
N 3580 -840 3580 -690 {lab=vdd}
N 3580 -630 3580 -300 {lab=vc}
N 3580 -660 3600 -660 {lab=vss}
N 3500 -660 3540 -660 {lab=vb5}
N 3760 -600 3820 -600 {lab=in6}
N 3820 -600 3860 -600 {lab=in6}
N 3820 -600 3820 -480 {lab=in6}
N 3740 -450 3780 -450 {lab=vc}
N 3740 -450 3740 -300 {lab=vc}
N 3820 -420 3820 -400 {lab=vss}
N 3820 -450 3840 -450 {lab=vss}
N 3900 -840 3900 -770 {lab=vdd}
N 3840 -740 3860 -740 {lab=ibp}
N 3900 -740 3920 -740 {lab=vdd}
N 3900 -710 3900 -660 {lab=vb6}
N 3900 -660 3900 -630 {lab=vb6}
N 3900 -660 3980 -660 {lab=vb6}
N 3900 -600 3920 -600 {lab=vdd}
N 3900 -570 3900 -540 {lab=vss}
N 4020 -840 4020 -690 {lab=vdd}
N 4020 -630 4020 -300 {lab=vc}
N 4020 -660 4040 -660 {lab=vss}
N 4220 -840 4220 -690 {lab=vdd}
N 4220 -630 4220 -300 {lab=vc}
N 4220 -660 4240 -660 {lab=vss}
N 4140 -660 4180 -660 {lab=vb6}
N 4380 -300 4380 -200 {lab=vc}
N 4380 -200 4420 -200 {lab=vc}
N 4460 -260 4460 -230 {lab=out}
N 4460 -260 4560 -260 {lab=out}
N 4460 -170 4460 -140 {lab=vss}
N 4460 -200 4480 -200 {lab=vss}
N 40 -840 260 -840 {lab=vdd}
N 260 -840 700 -840 {lab=vdd}
N 700 -840 820 -840 {lab=vdd}
N 820 -840 1020 -840 {lab=vdd}
N 1020 -840 1340 -840 {lab=vdd}
N 1340 -840 1460 -840 {lab=vdd}
N 1460 -840 1660 -840 {lab=vdd}
N 1660 -840 1980 -840 {lab=vdd}
N 1980 -840 2100 -840 {lab=vdd}
N 2100 -840 2300 -840 {lab=vdd}
N 2300 -840 2620 -840 {lab=vdd}
N 2620 -840 2740 -840 {lab=vdd}
N 2740 -840 2940 -840 {lab=vdd}
N 2940 -840 3260 -840 {lab=vdd}
N 3260 -840 3380 -840 {lab=vdd}
N 3380 -840 3580 -840 {lab=vdd}
N 3580 -840 3900 -840 {lab=vdd}
N 3900 -840 4020 -840 {lab=vdd}
N 4020 -840 4220 -840 {lab=vdd}
N 420 -300 540 -300 {lab=vc}
N 540 -300 820 -300 {lab=vc}
N 820 -300 1020 -300 {lab=vc}
N 1020 -300 1180 -300 {lab=vc}
N 1180 -300 1460 -300 {lab=vc}
N 1460 -300 1660 -300 {lab=vc}
N 1660 -300 1820 -300 {lab=vc}
N 1820 -300 2100 -300 {lab=vc}
N 2100 -300 2300 -300 {lab=vc}
N 2300 -300 2460 -300 {lab=vc}
N 2460 -300 2740 -300 {lab=vc}
N 2740 -300 2940 -300 {lab=vc}
N 2940 -300 3100 -300 {lab=vc}
N 3100 -300 3380 -300 {lab=vc}
N 3380 -300 3580 -300 {lab=vc}
N 3580 -300 3740 -300 {lab=vc}
N 3740 -300 4020 -300 {lab=vc}
N 4020 -300 4220 -300 {lab=vc}
N 4220 -300 4380 -300 {lab=vc}
C {iopin.sym} 40 -840 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 -100 0 1 {name=p2 lab=vss}
C {ipin.sym} 560 -600 0 0 {name=p3 lab=in1}
C {ipin.sym} 1200 -600 0 0 {name=p4 lab=in2}
C {ipin.sym} 1840 -600 0 0 {name=p5 lab=in3}
C {ipin.sym} 2480 -600 0 0 {name=p6 lab=in4}
C {ipin.sym} 3120 -600 0 0 {name=p7 lab=in5}
C {ipin.sym} 3760 -600 0 0 {name=p8 lab=in6}
C {opin.sym} 4560 -260 0 0 {name=p9 lab=out}
C {ipin.sym} 100 -260 0 0 {name=p10 lab=ibn}
C {ipin.sym} 100 -680 0 0 {name=p11 lab=ibp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -200 0 1 {name=MBN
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MT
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -740 0 0 {name=MBP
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4440 -200 0 0 {name=MO
W=4
L=8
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
C {lab_pin.sym} 280 -740 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -200 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 440 -200 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 480 -300 0 0 {name=l4 lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -450 0 0 {name=M1_1
W=4
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -600 0 0 {name=M2_1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -660 0 0 {name=M3_1a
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -660 0 0 {name=M3_1b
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -740 0 0 {name=MB_1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -400 3 0 {name=l5 lab=vss}
C {lab_pin.sym} 640 -450 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 640 -740 0 0 {name=l7 lab=ibp}
C {lab_pin.sym} 720 -740 0 1 {name=l8 lab=vdd}
C {lab_wire.sym} 740 -660 0 0 {name=l9 lab=vb1}
C {lab_pin.sym} 720 -600 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 700 -540 3 0 {name=l11 lab=vss}
C {lab_pin.sym} 840 -660 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1040 -660 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 940 -660 0 0 {name=l14 lab=vb1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -450 0 0 {name=M1_2
W=4
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -600 0 0 {name=M2_2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -660 0 0 {name=M3_2a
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -660 0 0 {name=M3_2b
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -740 0 0 {name=MB_2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 -400 3 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 -450 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1280 -740 0 0 {name=l17 lab=ibp}
C {lab_pin.sym} 1360 -740 0 1 {name=l18 lab=vdd}
C {lab_wire.sym} 1380 -660 0 0 {name=l19 lab=vb2}
C {lab_pin.sym} 1360 -600 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1340 -540 3 0 {name=l21 lab=vss}
C {lab_pin.sym} 1480 -660 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1680 -660 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1580 -660 0 0 {name=l24 lab=vb2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -450 0 0 {name=M1_3
W=4
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -600 0 0 {name=M2_3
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -660 0 0 {name=M3_3a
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 -660 0 0 {name=M3_3b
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -740 0 0 {name=MB_3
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1900 -400 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 1920 -450 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1920 -740 0 0 {name=l27 lab=ibp}
C {lab_pin.sym} 2000 -740 0 1 {name=l28 lab=vdd}
C {lab_wire.sym} 2020 -660 0 0 {name=l29 lab=vb3}
C {lab_pin.sym} 2000 -600 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1980 -540 3 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 -660 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 2320 -660 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2220 -660 0 0 {name=l34 lab=vb3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 -450 0 0 {name=M1_4
W=4
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -600 0 0 {name=M2_4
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -660 0 0 {name=M3_4a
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -660 0 0 {name=M3_4b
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -740 0 0 {name=MB_4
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2540 -400 3 0 {name=l35 lab=vss}
C {lab_pin.sym} 2560 -450 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2560 -740 0 0 {name=l37 lab=ibp}
C {lab_pin.sym} 2640 -740 0 1 {name=l38 lab=vdd}
C {lab_wire.sym} 2660 -660 0 0 {name=l39 lab=vb4}
C {lab_pin.sym} 2640 -600 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2620 -540 3 0 {name=l41 lab=vss}
C {lab_pin.sym} 2760 -660 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2960 -660 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2860 -660 0 0 {name=l44 lab=vb4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3160 -450 0 0 {name=M1_5
W=4
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 -600 0 0 {name=M2_5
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 -660 0 0 {name=M3_5a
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3560 -660 0 0 {name=M3_5b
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 -740 0 0 {name=MB_5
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3180 -400 3 0 {name=l45 lab=vss}
C {lab_pin.sym} 3200 -450 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 3200 -740 0 0 {name=l47 lab=ibp}
C {lab_pin.sym} 3280 -740 0 1 {name=l48 lab=vdd}
C {lab_wire.sym} 3300 -660 0 0 {name=l49 lab=vb5}
C {lab_pin.sym} 3280 -600 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 3260 -540 3 0 {name=l51 lab=vss}
C {lab_pin.sym} 3400 -660 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 3600 -660 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 3500 -660 0 0 {name=l54 lab=vb5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -450 0 0 {name=M1_6
W=4
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3880 -600 0 0 {name=M2_6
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 -660 0 0 {name=M3_6a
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 -660 0 0 {name=M3_6b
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3880 -740 0 0 {name=MB_6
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3820 -400 3 0 {name=l55 lab=vss}
C {lab_pin.sym} 3840 -450 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 3840 -740 0 0 {name=l57 lab=ibp}
C {lab_pin.sym} 3920 -740 0 1 {name=l58 lab=vdd}
C {lab_wire.sym} 3940 -660 0 0 {name=l59 lab=vb6}
C {lab_pin.sym} 3920 -600 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 3900 -540 3 0 {name=l61 lab=vss}
C {lab_pin.sym} 4040 -660 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 4240 -660 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 4140 -660 0 0 {name=l64 lab=vb6}
C {lab_pin.sym} 4460 -140 3 0 {name=l65 lab=vss}
C {lab_pin.sym} 4480 -200 0 1 {name=l66 lab=vss}
