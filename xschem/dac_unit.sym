v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -20 -50 20 -50 {}
L 4 -20 50 20 50 {}
L 4 -20 -50 -20 50 {}
L 4 20 -50 20 50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -40 0 -20 0 {}
L 4 20 -30 40 -30 {}
L 4 20 -10 40 -10 {}
L 4 20 10 40 10 {}
L 4 20 30 40 30 {}
L 4 0 -12 0 12 {}
L 4 -4 6 0 12 {}
L 4 4 6 0 12 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=out dir=inout}
B 5 37.5 -32.5 42.5 -27.5 {name=mid1 dir=inout}
B 5 37.5 -12.5 42.5 -7.5 {name=mid2 dir=inout}
B 5 37.5 7.5 42.5 12.5 {name=mid3 dir=inout}
B 5 37.5 27.5 42.5 32.5 {name=mid4 dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=nbias dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@name} -25 -65 0 1 0.2 0.2 {}
T {@symname} -25 50 0 1 0.2 0.2 {}
T {out} 5 -65 0 0 0.15 0.15 {}
T {vss} 5 55 0 0 0.15 0.15 {}
T {1} 24 -40 0 0 0.12 0.12 {}
T {2} 24 -20 0 0 0.12 0.12 {}
T {3} 24 0 0 0 0.12 0.12 {}
T {4} 24 20 0 0 0.12 0.12 {}
