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
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 20 -60 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outb dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vddd dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout}
T {in} -55 -25 0 0 0.2 0.2 {}
T {out} 55 -25 0 1 0.2 0.2 {}
T {outb} 55 15 0 1 0.2 0.2 {}
T {en} -55 15 0 0 0.2 0.2 {}
T {vddd} -35 -55 0 0 0.2 0.2 {}
T {vdda} 15 -55 0 0 0.2 0.2 {}
T {vssa} 5 40 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
