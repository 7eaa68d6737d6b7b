v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hold switch} -200 -220 0 0 0.3 0.3 {}
T {hold switch, 86 Ohm at ss and 1.35 V
L 0.6 um leaks 4x less at 0 V than 0.45 um} -160 15 0 1 0.2 0.2 {}
T {minimum size, adds nothing at 1.35 V
and its drain leakage scales with W,
too small to need dummies} 400 15 0 0 0.2 0.2 {}
T {half-size dummies on enbg, source and drain
tied to one side, take back the channel and
overlap charge that M1 leaves there} -160 380 0 0 0.2 0.2 {}
T {rhigh slows both gate edges to tens of ns} 700 170 0 0 0.2 0.2 {}
T {each PMOS speeds up its path's turn-on edge alone,
so the device that turns off gives up its channel
charge no faster than the other one takes it up} 1660 170 0 0 0.2 0.2 {}
N -200 -80 -20 -80 {lab=a}
N -20 -80 300 -80 {lab=a}
N -20 -30 -20 -80 {lab=a}
N 300 -30 300 -80 {lab=a}
N -20 30 -20 80 {lab=b}
N -20 80 300 80 {lab=b}
N 300 80 460 80 {lab=b}
N 300 30 300 80 {lab=b}
N 20 0 70 0 {lab=eng}
N 260 0 210 0 {lab=enb}
N -200 -140 380 -140 {lab=vdda}
N 380 -140 380 0 {lab=vdda}
N 380 0 300 0 {lab=vdda}
N -200 140 -140 140 {lab=vssa}
N -140 140 -140 0 {lab=vssa}
N -140 0 -20 0 {lab=vssa}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=a}
C {iopin.sym} 460 80 0 0 {name=p2 lab=b}
C {lab_pin.sym} 70 0 0 1 {name=l1 lab=eng}
C {ipin.sym} 210 0 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 -140 0 1 {name=p5 lab=vdda}
C {iopin.sym} -200 140 0 1 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 1 {name=M1
l=0.6u
w=65u
ng=10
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
N 720 -100 800 -100 {lab=en}
N 800 -40 720 -40 {lab=eng}
N 720 60 800 60 {lab=enb}
N 800 120 720 120 {lab=enbg}
N 20 270 120 270 {lab=a}
N 20 330 120 330 {lab=a}
N 20 300 120 300 {lab=vssa}
N -20 300 -60 300 {lab=enbg}
N 320 270 420 270 {lab=b}
N 320 330 420 330 {lab=b}
N 320 300 420 300 {lab=vssa}
N 280 300 240 300 {lab=enbg}
C {ipin.sym} 720 -100 0 0 {name=p3 lab=en}
C {lab_pin.sym} 720 -40 0 0 {name=l2 lab=eng}
C {lab_pin.sym} 720 60 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 720 120 0 0 {name=l4 lab=enbg}
C {sg13g2_pr/rhigh.sym} 800 -70 0 0 {name=R1
w=0.5e-6
l=68e-6
model=rhigh
body=vssa
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 800 90 0 0 {name=R2
w=0.5e-6
l=68e-6
model=rhigh
body=vssa
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M3
l=0.6u
w=32.5u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 270 0 1 {name=l5 lab=a}
C {lab_pin.sym} 120 300 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} 120 330 0 1 {name=l7 lab=a}
C {lab_pin.sym} -60 300 0 0 {name=l8 lab=enbg}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M4
l=0.6u
w=32.5u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 1 {name=l9 lab=b}
C {lab_pin.sym} 420 300 0 1 {name=l10 lab=vssa}
C {lab_pin.sym} 420 330 0 1 {name=l11 lab=b}
C {lab_pin.sym} 240 300 0 0 {name=l12 lab=enbg}
N 1780 -100 1880 -100 {lab=en}
N 1780 -70 1880 -70 {lab=vdda}
N 1780 -40 1880 -40 {lab=eng}
N 1740 -70 1700 -70 {lab=enb}
N 1780 60 1880 60 {lab=enb}
N 1780 90 1880 90 {lab=vdda}
N 1780 120 1880 120 {lab=enbg}
N 1740 90 1700 90 {lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -70 0 0 {name=M5
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -100 0 1 {name=l13 lab=en}
C {lab_pin.sym} 1880 -70 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 1880 -40 0 1 {name=l15 lab=eng}
C {lab_pin.sym} 1700 -70 0 0 {name=l16 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 90 0 0 {name=M6
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1880 60 0 1 {name=l17 lab=enb}
C {lab_pin.sym} 1880 90 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 1880 120 0 1 {name=l19 lab=enbg}
C {lab_pin.sym} 1700 90 0 0 {name=l20 lab=en}
