v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 60 -60 60 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=gate dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=src dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=drn dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=det dir=inout}
L 4 -80 0 -60 0 {}
T {gate} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {src} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {drn} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
T {det} 55 34 0 1 0.2 0.2 {}
T {@symname} -40 65 0 0 0.25 0.25 {}
T {@name} -40 -35 0 0 0.25 0.25 {}
