v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output current mirror} -860 -200 0 0 0.3 0.3 {}
T {input units, 4 x 51 um2
for 1 % at 5.5 nA} -10 85 0 0 0.2 0.2 {}
T {output units, same as input} 670 85 0 0 0.2 0.2 {}
T {cascode, W/L 10 x the unit pair
with its gate on in} 300 145 0 0 0.2 0.2 {}
T {cascode, same as input side} 980 145 0 0 0.2 0.2 {}
T {power-down pull-up
minimum size for leakage} -265 100 0 0 0.2 0.2 {}
T {pd inverter} -850 110 0 0 0.2 0.2 {}
N -860 -100 -660 -100 {lab=vdda}
N -660 -100 -580 -100 {lab=vdda}
N -580 -100 -280 -100 {lab=vdda}
N -280 -100 -210 -100 {lab=vdda}
N -210 -100 -90 -100 {lab=vdda}
N -90 -100 -20 -100 {lab=vdda}
N -20 -100 100 -100 {lab=vdda}
N 100 -100 170 -100 {lab=vdda}
N 170 -100 250 -100 {lab=vdda}
N 250 -100 320 -100 {lab=vdda}
N 320 -100 440 -100 {lab=vdda}
N 440 -100 510 -100 {lab=vdda}
N 510 -100 590 -100 {lab=vdda}
N 590 -100 660 -100 {lab=vdda}
N 660 -100 780 -100 {lab=vdda}
N 780 -100 850 -100 {lab=vdda}
N 850 -100 930 -100 {lab=vdda}
N 930 -100 1000 -100 {lab=vdda}
N 1000 -100 1120 -100 {lab=vdda}
N 1120 -100 1190 -100 {lab=vdda}
N -20 -30 -20 -100 {lab=vdda}
N 100 -30 100 -100 {lab=vdda}
N 320 -30 320 -100 {lab=vdda}
N 440 -30 440 -100 {lab=vdda}
N 660 -30 660 -100 {lab=vdda}
N 780 -30 780 -100 {lab=vdda}
N 1000 -30 1000 -100 {lab=vdda}
N 1120 -30 1120 -100 {lab=vdda}
N -280 -30 -280 -100 {lab=vdda}
N -660 -30 -660 -100 {lab=vdda}
N -20 0 -90 0 {lab=vdda}
N -90 0 -90 -100 {lab=vdda}
N 100 0 170 0 {lab=vdda}
N 170 0 170 -100 {lab=vdda}
N 320 0 250 0 {lab=vdda}
N 250 0 250 -100 {lab=vdda}
N 440 0 510 0 {lab=vdda}
N 510 0 510 -100 {lab=vdda}
N 660 0 590 0 {lab=vdda}
N 590 0 590 -100 {lab=vdda}
N 780 0 850 0 {lab=vdda}
N 850 0 850 -100 {lab=vdda}
N 1000 0 930 0 {lab=vdda}
N 930 0 930 -100 {lab=vdda}
N 1120 0 1190 0 {lab=vdda}
N 1190 0 1190 -100 {lab=vdda}
N -280 0 -210 0 {lab=vdda}
N -210 0 -210 -100 {lab=vdda}
N -660 0 -580 0 {lab=vdda}
N -580 0 -580 -100 {lab=vdda}
N 20 0 40 0 {lab=in}
N 40 0 60 0 {lab=in}
N 360 0 380 0 {lab=in}
N 380 0 400 0 {lab=in}
N 700 0 720 0 {lab=in}
N 720 0 740 0 {lab=in}
N 1040 0 1060 0 {lab=in}
N 1060 0 1080 0 {lab=in}
N -20 30 -20 70 {lab=x1}
N 100 30 100 70 {lab=x1}
N 320 30 320 70 {lab=x1}
N 440 30 440 70 {lab=x1}
N -20 70 40 70 {lab=x1}
N 40 70 100 70 {lab=x1}
N 100 70 210 70 {lab=x1}
N 210 70 280 70 {lab=x1}
N 280 70 320 70 {lab=x1}
N 320 70 440 70 {lab=x1}
N 660 30 660 70 {lab=x2}
N 780 30 780 70 {lab=x2}
N 1000 30 1000 70 {lab=x2}
N 1120 30 1120 70 {lab=x2}
N 660 70 720 70 {lab=x2}
N 720 70 780 70 {lab=x2}
N 780 70 890 70 {lab=x2}
N 890 70 960 70 {lab=x2}
N 960 70 1000 70 {lab=x2}
N 1000 70 1120 70 {lab=x2}
N 210 140 210 70 {lab=x1}
N 210 170 280 170 {lab=x1}
N 280 170 280 70 {lab=x1}
N 890 140 890 70 {lab=x2}
N 890 170 960 170 {lab=x2}
N 960 170 960 70 {lab=x2}
N -460 230 -280 230 {lab=in}
N -280 230 130 230 {lab=in}
N 130 230 210 230 {lab=in}
N 210 230 810 230 {lab=in}
N 810 230 810 170 {lab=in}
N 810 170 850 170 {lab=in}
N 210 200 210 230 {lab=in}
N 170 170 130 170 {lab=in}
N 130 170 130 230 {lab=in}
N -280 30 -280 230 {lab=in}
N 890 200 890 260 {lab=out}
N 890 260 1220 260 {lab=out}
N -860 80 -740 80 {lab=pd}
N -700 0 -740 0 {lab=pd}
N -740 0 -740 80 {lab=pd}
N -740 80 -740 160 {lab=pd}
N -740 160 -700 160 {lab=pd}
N -660 30 -660 80 {lab=pdb}
N -660 80 -660 130 {lab=pdb}
N -660 80 -460 80 {lab=pdb}
N -460 80 -360 80 {lab=pdb}
N -360 80 -360 0 {lab=pdb}
N -360 0 -320 0 {lab=pdb}
N -660 190 -660 260 {lab=vssa}
N -860 260 -660 260 {lab=vssa}
N -660 260 -550 260 {lab=vssa}
N -550 260 -550 160 {lab=vssa}
N -550 160 -660 160 {lab=vssa}
C {iopin.sym} -460 230 0 1 {name=p1 lab=in}
C {opin.sym} 1220 260 0 0 {name=p2 lab=out}
C {iopin.sym} -460 630 0 1 {name=p6 lab=rep}
C {ipin.sym} -860 80 0 0 {name=p3 lab=pd}
C {iopin.sym} -860 -100 0 1 {name=p4 lab=vdda}
C {iopin.sym} -860 260 0 1 {name=p5 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 1 {name=MI1
l=3.2u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 0 0 0 {name=MI2
l=3.2u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 1 {name=MI3
l=3.2u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MI4
l=3.2u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 1 {name=MO1
l=3.2u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 0 0 0 {name=MO2
l=3.2u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 1 {name=MO3
l=3.2u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MO4
l=3.2u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 190 170 0 0 {name=MCI
l=1u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 870 170 0 0 {name=MCO
l=1u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 0 0 0 {name=MPD
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 0 0 0 {name=MIP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 160 0 0 {name=MIN
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 40 0 0 0 {name=l1 lab=in}
C {lab_wire.sym} 380 0 0 0 {name=l2 lab=in}
C {lab_wire.sym} 720 0 0 0 {name=l3 lab=in}
C {lab_wire.sym} 1060 0 0 0 {name=l4 lab=in}
C {lab_wire.sym} 40 70 0 0 {name=l5 lab=x1}
C {lab_wire.sym} 720 70 0 0 {name=l6 lab=x2}
C {lab_wire.sym} -460 80 0 0 {name=l7 lab=pdb}
N -360 320 -280 320 {lab=vdda}
N -280 320 -210 320 {lab=vdda}
N -210 320 -90 320 {lab=vdda}
N -90 320 -20 320 {lab=vdda}
C {lab_pin.sym} -360 320 0 0 {name=l8 lab=vdda}
N -280 370 -280 320 {lab=vdda}
N -280 400 -210 400 {lab=vdda}
N -210 400 -210 320 {lab=vdda}
N -20 370 -20 320 {lab=vdda}
N -20 400 -90 400 {lab=vdda}
N -90 400 -90 320 {lab=vdda}
N -320 400 -360 400 {lab=pdb}
C {lab_pin.sym} -360 400 0 0 {name=l9 lab=pdb}
N 20 400 40 400 {lab=rep}
N 40 400 60 400 {lab=rep}
C {lab_wire.sym} 40 400 0 0 {name=l10 lab=rep}
N -20 430 -20 470 {lab=xr}
N -20 470 40 470 {lab=xr}
N 40 470 210 470 {lab=xr}
N 210 470 280 470 {lab=xr}
C {lab_wire.sym} 40 470 0 0 {name=l11 lab=xr}
N 210 540 210 470 {lab=xr}
N 210 570 280 570 {lab=xr}
N 280 570 280 470 {lab=xr}
N -460 630 -280 630 {lab=rep}
N -280 630 130 630 {lab=rep}
N 130 630 210 630 {lab=rep}
N -280 430 -280 630 {lab=rep}
N 210 600 210 630 {lab=rep}
N 170 570 130 570 {lab=rep}
N 130 570 130 630 {lab=rep}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 1 {name=MRI
l=3.2u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 190 570 0 0 {name=MRC
l=1u
w=50u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 400 0 0 {name=MRPD
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {replica unit, a quarter
of the input side} -10 485 0 0 0.2 0.2 {}
T {replica cascode, a quarter
of MCI, own well at xr} 300 545 0 0 0.2 0.2 {}
T {power-down pull-up
for rep, as MPD} -265 500 0 0 0.2 0.2 {}
