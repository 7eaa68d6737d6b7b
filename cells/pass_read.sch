v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Readout pass device} -100 -160 0 0 0.3 0.3 {}
T {readout pass
24 uA at 0.2 V drop} 130 -40 0 0 0.2 0.2 {}
N -100 0 -20 0 {lab=gate}
N 20 -30 20 -70 {lab=src}
N 20 -70 110 -70 {lab=src}
N 110 -70 200 -70 {lab=src}
N 20 0 110 0 {lab=src}
N 110 0 110 -70 {lab=src}
N 20 30 20 80 {lab=drn}
N 20 80 200 80 {lab=drn}
C {ipin.sym} -100 0 0 0 {name=p1 lab=gate}
C {iopin.sym} 200 -70 0 0 {name=p2 lab=src}
C {iopin.sym} 200 80 0 0 {name=p3 lab=drn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
