v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 7.5 -97.5 12.5 {name=inp dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=inn dir=in}
B 5 97.5 7.5 102.5 12.5 {name=outp dir=out}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=out}
B 5 -102.5 47.5 -97.5 52.5 {name=ibias dir=in}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
B 4 -80 -10 80 150 {}
T {@symname} -60 160 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
T {inp} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
T {inn} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
T {ibias} -75 44 0 0 0.2 0.2 {}
L 7 100 10 80 10 {}
T {outp} 75 4 0 1 0.2 0.2 {}
L 7 100 30 80 30 {}
T {outn} 75 24 0 1 0.2 0.2 {}
L 7 100 50 80 50 {}
T {vdd} 75 44 0 1 0.2 0.2 {}
L 7 100 70 80 70 {}
T {vss} 75 64 0 1 0.2 0.2 {}
