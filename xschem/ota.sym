v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname lz=@lz wm=@wm"
template="name=x1 lz=2.09 wm=38.5"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
L 4 -100 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
L 4 -100 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
L 4 80 -20 100 -20 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=senp dir=in}
L 4 80 60 100 60 {}
T {senp} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=senn dir=in}
L 4 80 80 100 80 {}
T {senn} 75 74 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
L 4 -100 20 -80 20 {}
T {vcm} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ibias dir=in}
L 4 -100 60 -80 60 {}
T {ibias} -75 54 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -100 0 -120 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {@symname} -30 -140 0 0 0.3 0.3 {}
T {@name} 85 -125 0 0 0.2 0.2 {}
T {lz=@lz wm=@wm} -75 85 0 0 0.15 0.15 {}
