v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=iin dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vref dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=run dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=fout dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=ib dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=pd dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout}
T {iin} -55 -45 0 0 0.2 0.2 {}
T {vref} -55 -25 0 0 0.2 0.2 {}
T {run} -55 -5 0 0 0.2 0.2 {}
T {fout} 55 -5 0 1 0.2 0.2 {}
T {ib} -55 15 0 0 0.2 0.2 {}
T {pd} -55 35 0 0 0.2 0.2 {}
T {vdda} 5 -55 0 0 0.2 0.2 {}
T {vssa} 5 40 0 0 0.2 0.2 {}
T {@symname} -10 -10 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
