v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias current distribution} -820 -240 0 0 0.3 0.3 {}
T {cascode diode
sets the output drains} -80 20 0 1 0.2 0.2 {}
T {mirror diode
80 um2, long L} -80 215 0 1 0.2 0.2 {}
T {cascode} 290 -40 0 1 0.2 0.2 {}
T {1 uA, 1.3 % sigma} 290 150 0 1 0.2 0.2 {}
T {power-down
gates to vssa} -800 110 0 0 0.2 0.2 {}
T {estimated wire load} -280 80 0 1 0.2 0.2 {}
N -820 300 -660 300 {lab=vssa}
N -660 300 -550 300 {lab=vssa}
N -550 300 -400 300 {lab=vssa}
N -400 300 -290 300 {lab=vssa}
N -290 300 -260 300 {lab=vssa}
N -260 300 20 300 {lab=vssa}
N 20 300 150 300 {lab=vssa}
N 150 300 340 300 {lab=vssa}
N 340 300 450 300 {lab=vssa}
N 450 300 620 300 {lab=vssa}
N 620 300 730 300 {lab=vssa}
N 730 300 900 300 {lab=vssa}
N 900 300 1010 300 {lab=vssa}
N 1010 300 1180 300 {lab=vssa}
N 1180 300 1290 300 {lab=vssa}
N 20 230 20 300 {lab=vssa}
N -660 230 -660 300 {lab=vssa}
N -400 230 -400 300 {lab=vssa}
N 340 230 340 300 {lab=vssa}
N 620 230 620 300 {lab=vssa}
N 900 230 900 300 {lab=vssa}
N 1180 230 1180 300 {lab=vssa}
N -660 200 -550 200 {lab=vssa}
N -550 200 -550 300 {lab=vssa}
N -400 200 -290 200 {lab=vssa}
N -290 200 -290 300 {lab=vssa}
N -820 -80 -660 -80 {lab=ibias}
N -660 -80 -260 -80 {lab=ibias}
N -260 -80 -60 -80 {lab=ibias}
N -60 -80 20 -80 {lab=ibias}
N 20 -80 20 -30 {lab=ibias}
N -20 0 -60 0 {lab=ibias}
N -60 0 -60 -80 {lab=ibias}
N 20 30 20 130 {lab=n1}
N 20 130 20 170 {lab=n1}
N -20 200 -60 200 {lab=n1}
N -60 200 -60 130 {lab=n1}
N -400 130 -260 130 {lab=n1}
N -260 130 -160 130 {lab=n1}
N -160 130 -60 130 {lab=n1}
N -60 130 20 130 {lab=n1}
N 20 0 150 0 {lab=vssa}
N 150 0 150 200 {lab=vssa}
N 150 200 150 300 {lab=vssa}
N 20 200 150 200 {lab=vssa}
N 340 -30 340 -100 {lab=ib_ca}
N 340 -100 380 -100 {lab=ib_ca}
N 300 0 260 0 {lab=ibias}
N 340 30 340 100 {lab=m1}
N 340 100 340 170 {lab=m1}
N 300 200 260 200 {lab=n1}
N 340 0 450 0 {lab=vssa}
N 450 0 450 200 {lab=vssa}
N 450 200 450 300 {lab=vssa}
N 340 200 450 200 {lab=vssa}
N 620 -30 620 -100 {lab=ib_rd}
N 620 -100 660 -100 {lab=ib_rd}
N 580 0 540 0 {lab=ibias}
N 620 30 620 100 {lab=m2}
N 620 100 620 170 {lab=m2}
N 580 200 540 200 {lab=n1}
N 620 0 730 0 {lab=vssa}
N 730 0 730 200 {lab=vssa}
N 730 200 730 300 {lab=vssa}
N 620 200 730 200 {lab=vssa}
N 900 -30 900 -100 {lab=ib_hd}
N 900 -100 940 -100 {lab=ib_hd}
N 860 0 820 0 {lab=ibias}
N 900 30 900 100 {lab=m3}
N 900 100 900 170 {lab=m3}
N 860 200 820 200 {lab=n1}
N 900 0 1010 0 {lab=vssa}
N 1010 0 1010 200 {lab=vssa}
N 1010 200 1010 300 {lab=vssa}
N 900 200 1010 200 {lab=vssa}
N 1180 -30 1180 -100 {lab=ib_cmp}
N 1180 -100 1220 -100 {lab=ib_cmp}
N 1140 0 1100 0 {lab=ibias}
N 1180 30 1180 100 {lab=m5}
N 1180 100 1180 170 {lab=m5}
N 1140 200 1100 200 {lab=n1}
N 1180 0 1290 0 {lab=vssa}
N 1290 0 1290 200 {lab=vssa}
N 1290 200 1290 300 {lab=vssa}
N 1180 200 1290 200 {lab=vssa}
N -820 200 -700 200 {lab=pd}
N -660 170 -660 -80 {lab=ibias}
N -440 200 -480 200 {lab=pd}
N -400 170 -400 130 {lab=n1}
N -260 -40 -260 -80 {lab=ibias}
N -260 20 -260 70 {lab=vssa}
N -260 170 -260 130 {lab=n1}
N -260 230 -260 300 {lab=vssa}
C {iopin.sym} -820 -80 0 1 {name=p1 lab=ibias}
C {ipin.sym} -820 200 0 0 {name=p2 lab=pd}
C {iopin.sym} 380 -100 0 0 {name=p3 lab=ib_ca}
C {iopin.sym} 660 -100 0 0 {name=p4 lab=ib_rd}
C {iopin.sym} 940 -100 0 0 {name=p5 lab=ib_hd}
C {iopin.sym} 1220 -100 0 0 {name=p6 lab=ib_cmp}
C {iopin.sym} -820 -160 0 1 {name=p7 lab=vdda}
C {iopin.sym} -820 300 0 1 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2
l=10u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M3
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=M4
l=10u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M5
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M6
l=10u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=M7
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 200 0 0 {name=M8
l=10u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 0 0 0 {name=M11
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 200 0 0 {name=M12
l=10u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 200 0 0 {name=M13
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 200 0 0 {name=M14
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {capa.sym} -260 -10 0 0 {name=Cw1 m=1 value=5f}
C {capa.sym} -260 200 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 260 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 260 200 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 540 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 540 200 0 0 {name=l4 lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 820 200 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 1100 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 1100 200 0 0 {name=l8 lab=n1}
C {lab_wire.sym} 340 100 0 0 {name=l9 lab=m1}
C {lab_wire.sym} 620 100 0 0 {name=l10 lab=m2}
C {lab_wire.sym} 900 100 0 0 {name=l11 lab=m3}
C {lab_wire.sym} 1180 100 0 0 {name=l12 lab=m5}
C {lab_pin.sym} -480 200 0 0 {name=l13 lab=pd}
C {lab_pin.sym} -260 70 0 1 {name=l14 lab=vssa}
C {lab_wire.sym} -160 130 0 0 {name=l15 lab=n1}
