v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -120 -100 100 {}
L 4 0 -140 0 -120 {}
L 4 0 100 0 120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 -50 120 -50 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=in1 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=in2 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=in3 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=in4 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=in5 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=in6 dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=out dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=ibn dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=ibp dir=in}
T {@symname} 0 20 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -135 0 0 0.2 0.2 {}
T {vdd} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 84 0 0 0.2 0.2 {hcenter=true}
T {in1} -95 -104 0 0 0.2 0.2 {}
T {in2} -95 -84 0 0 0.2 0.2 {}
T {in3} -95 -64 0 0 0.2 0.2 {}
T {in4} -95 -44 0 0 0.2 0.2 {}
T {in5} -95 -24 0 0 0.2 0.2 {}
T {in6} -95 -4 0 0 0.2 0.2 {}
T {ibn} -95 56 0 0 0.2 0.2 {}
T {ibp} -95 76 0 0 0.2 0.2 {}
T {out} 95 -54 0 1 0.2 0.2 {}
