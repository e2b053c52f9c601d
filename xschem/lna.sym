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
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
L 4 -100 30 -80 30 {}
L 4 -100 0 -80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rfin dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=outp dir=out}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=ibias dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -25 -10 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {rfin} -75 -37 0 0 0.2 0.2 {}
T {ibias} -75 23 0 0 0.2 0.2 {}
T {en} -75 -7 0 0 0.2 0.2 {}
T {outp} 75 -37 0 1 0.2 0.2 {}
T {outn} 75 23 0 1 0.2 0.2 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {vss} 5 43 0 0 0.2 0.2 {}
