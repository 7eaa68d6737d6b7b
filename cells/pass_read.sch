v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Readout pass device} -100 -160 0 0 0.3 0.3 {}
T {readout pass
24 uA at 0.2 V drop} 130 -40 0 0 0.2 0.2 {}
N -100 0 -60 0 {lab=gate}
N -60 0 -20 0 {lab=gate}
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
N -60 0 -60 220 {lab=gate}
N -60 220 -20 220 {lab=gate}
N 20 190 20 160 {lab=rsrc}
N 20 160 110 160 {lab=rsrc}
N 110 160 200 160 {lab=rsrc}
N 20 220 110 220 {lab=rsrc}
N 110 220 110 160 {lab=rsrc}
N 20 250 20 300 {lab=det}
N 20 300 200 300 {lab=det}
C {iopin.sym} 200 160 0 0 {name=p4 lab=rsrc}
C {iopin.sym} 200 300 0 0 {name=p5 lab=det}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MREP
l=1u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {sink detector replica, a
quarter of M1, fed from the
mirror replica input rather
than from mirin} 130 180 0 0 0.2 0.2 {}
