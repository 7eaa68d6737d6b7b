v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense and park switch} -200 -220 0 0 0.3 0.3 {}
T {minimum size for least leakage} -160 15 0 1 0.2 0.2 {}
N -200 -80 -20 -80 {lab=a}
N -20 -80 300 -80 {lab=a}
N -20 -30 -20 -80 {lab=a}
N 300 -30 300 -80 {lab=a}
N -20 30 -20 80 {lab=b}
N -20 80 300 80 {lab=b}
N 300 80 460 80 {lab=b}
N 300 30 300 80 {lab=b}
N 20 0 70 0 {lab=en}
N 260 0 210 0 {lab=enb}
N -200 -140 380 -140 {lab=vdda}
N 380 -140 380 0 {lab=vdda}
N 380 0 300 0 {lab=vdda}
N -200 140 -140 140 {lab=vssa}
N -140 140 -140 0 {lab=vssa}
N -140 0 -20 0 {lab=vssa}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=a}
C {iopin.sym} 460 80 0 0 {name=p2 lab=b}
C {ipin.sym} 70 0 0 1 {name=p3 lab=en}
C {ipin.sym} 210 0 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 -140 0 1 {name=p5 lab=vdda}
C {iopin.sym} -200 140 0 1 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 1 {name=M1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 0 0 0 {name=M2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
