v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vddd dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=ok dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vssa dir=inout}
T {vddd} -35 -5 0 0 0.2 0.2 {}
T {ok} 35 -5 0 1 0.2 0.2 {}
T {vdda} 5 -35 0 0 0.2 0.2 {}
T {vssa} 5 20 0 0 0.2 0.2 {}
T {@symname} -30 -25 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
