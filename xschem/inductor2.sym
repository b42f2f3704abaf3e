v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=inductor
format="@spiceprefix@name @pinlist inductor2 w=@w s=@s d=@d nr_r=@nr_r"
template="name=L1
spiceprefix=X
w=8e-6
s=2.1e-6
d=100e-6
nr_r=4"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
L 4 -20 0 -10 0 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=LA dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=LB dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=SUB dir=inout}
T {@name} 10 -15 0 0 0.2 0.2 {}
T {d=@d n=@nr_r} 10 0 0 0 0.15 0.15 {}
