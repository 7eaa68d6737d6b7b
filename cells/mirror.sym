v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 100 -60 100 -60 -20 {}
B 5 77.5 -2.5 82.5 2.5 {name=in dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=out dir=out}
B 5 77.5 37.5 82.5 42.5 {name=rep dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=pd dir=in}
B 5 77.5 57.5 82.5 62.5 {name=vdda dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=vssa dir=inout}
L 4 60 0 80 0 {}
T {in} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {out} 55 14 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {pd} -55 -6 0 0 0.2 0.2 {}
L 4 60 40 80 40 {}
T {rep} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
T {vdda} 55 54 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
T {vssa} 55 74 0 1 0.2 0.2 {}
T {@symname} -40 105 0 0 0.25 0.25 {}
T {@name} -40 -35 0 0 0.25 0.25 {}
