v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vgin dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcas dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=ioff dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {vgin} -75 -34 0 0 0.2 0.2 {}
T {vcas} -75 -4 0 0 0.2 0.2 {}
T {ioff} -75 26 0 0 0.2 0.2 {}
T {out} 75 -4 0 1 0.2 0.2 {}
