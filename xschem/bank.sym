v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wu=@wu lu=@lu nl=@nl nfix=@nfix wsw=@wsw"
template="name=x1 wu=7.2 lu=7.2 nl=3 nfix=86 wsw=6"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
L 4 -140 -20 -10 -20 {}
L 4 -10 -40 -10 0 {}
L 4 10 -40 10 0 {}
L 4 10 -20 140 -20 {}
L 4 -20 10 20 -50 {}
L 4 20 -50 12 -44 {}
L 4 20 -50 19 -41 {}
L 4 -80 60 -80 100 {}
L 4 -40 60 -40 100 {}
L 4 0 60 0 100 {}
L 4 40 60 40 100 {}
L 4 80 60 80 100 {}
L 4 0 -100 0 -60 {}
L 4 -100 40 -60 40 {}
L 4 100 40 140 40 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=bottom dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=top dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=code0 dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=code1 dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=code2 dir=in}
B 5 37.5 97.5 42.5 102.5 {name=code3 dir=in}
B 5 77.5 97.5 82.5 102.5 {name=code4 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=vss dir=inout}
T {bottom} -135 -35 0 0 0.2 0.2 {}
T {top} 135 -35 0 1 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 115 25 0 0 0.2 0.2 {}
T {@symname} -95 15 0 0 0.25 0.25 {}
T {@name} 105 -80 0 0 0.25 0.25 {}
T {wu=@wu lu=@lu nl=@nl nfix=@nfix wsw=@wsw} -95 -80 0 0 0.15 0.15 {}
T {0} -77 65 0 0 0.15 0.15 {}
T {1} -37 65 0 0 0.15 0.15 {}
T {2} 3 65 0 0 0.15 0.15 {}
T {3} 43 65 0 0 0.15 0.15 {}
T {4} 83 65 0 0 0.15 0.15 {}
T {code} -95 45 0 0 0.15 0.15 {}
