v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Working-electrode regulator} -3040 -220 0 0 0.3 0.3 {}
T {ib diode, 1 uA} -2530 38 0 0 0.2 0.2 {}
T {tail, 3 uA: gm for the
loop at 5 nA} 10 38 0 0 0.2 0.2 {}
T {pair, 800 um2 each, 16 fingers:
weak inversion, gm/Id up for
the loop at 5 nA and gain} -85 270 0 0 0.2 0.2 {}
T {folding stacks, 2.5 uA
(1 uA left for the cascodes),
W/L 1.25/4 in strong inversion
for low gm/Id, 500 um2 in all} -170 760 0 0 0.2 0.2 {}
T {p cascodes
weak inversion
L 2u for ro} -290 230 0 0 0.2 0.2 {}
T {loads, 1 uA, 100 um2, L 5u
at 8u or more the mirror pole
makes the loop ring while it slews} -280 40 0 0 0.2 0.2 {}
T {feed, 0.5 uA} -2090 38 0 0 0.2 0.2 {}
T {feed, 0.5 uA} -1170 38 0 0 0.2 0.2 {}
T {feed, 0.5 uA} -1630 38 0 0 0.2 0.2 {}
T {bn diode
0.5 uA for the
sink and
cascode bias} -2090 1138 0 0 0.2 0.2 {}
T {folding
replica, 1/4
of a stack} -1630 658 0 0 0.2 0.2 {}
T {vcn, cascode
density} -1170 978 0 0 0.2 0.2 {}
T {vcn, folding
drain near
0.45 V, above
stack Vdsat} -1170 1138 0 0 0.2 0.2 {}
T {vcp sink
0.5 uA} -690 1138 0 0 0.2 0.2 {}
T {vcp, cascode
density} -690 238 0 0 0.2 0.2 {}
T {vcp, load
drain near
0.3 V} -690 38 0 0 0.2 0.2 {}
T {sink drive
limit, 1 uA} 1990 38 0 0 0.2 0.2 {}
T {pd, pass off
long L against
leakage} 690 38 0 0 0.2 0.2 {}
T {pd, p mirrors
off} -2310 38 0 0 0.2 0.2 {}
T {pd, n mirrors
off} -1860 1138 0 0 0.2 0.2 {}
T {pd, folding
off} -1400 1138 0 0 0.2 0.2 {}
T {sink diode} 1990 1138 0 0 0.2 0.2 {}
T {sink, 2.5 x diode, 2.7 uA
so its 190 Ohm drop
stays small} 2320 1080 0 0 0.2 0.2 {}
T {sink gate
bleed, holds
y at vssa} 1270 1138 0 0 0.2 0.2 {}
T {sink disable} 1530 1138 0 0 0.2 0.2 {}
T {pd, sink off} 1770 1138 0 0 0.2 0.2 {}
T {pd inverter} -3030 130 0 0 0.2 0.2 {}
T {sink inverter} -3030 1030 0 0 0.2 0.2 {}
N -3040 -100 -2820 -100 {lab=vdda}
N -2820 -100 -2740 -100 {lab=vdda}
N -2740 -100 -2540 -100 {lab=vdda}
N -2540 -100 -2460 -100 {lab=vdda}
N -2460 -100 -2320 -100 {lab=vdda}
N -2320 -100 -2240 -100 {lab=vdda}
N -2240 -100 -2100 -100 {lab=vdda}
N -2100 -100 -2020 -100 {lab=vdda}
N -2020 -100 -1640 -100 {lab=vdda}
N -1640 -100 -1560 -100 {lab=vdda}
N -1560 -100 -1180 -100 {lab=vdda}
N -1180 -100 -1100 -100 {lab=vdda}
N -700 -100 -600 -100 {lab=vdda}
N -600 -100 -400 -100 {lab=vdda}
N -400 -100 -300 -100 {lab=vdda}
N -300 -100 0 -100 {lab=vdda}
N 0 -100 80 -100 {lab=vdda}
N 80 -100 300 -100 {lab=vdda}
N 300 -100 400 -100 {lab=vdda}
N 400 -100 680 -100 {lab=vdda}
N 680 -100 760 -100 {lab=vdda}
N 1980 -100 2080 -100 {lab=vdda}
N -3040 1200 -2820 1200 {lab=vssa}
N -2820 1200 -2720 1200 {lab=vssa}
N -2720 1200 -2100 1200 {lab=vssa}
N -2100 1200 -2000 1200 {lab=vssa}
N -2000 1200 -1870 1200 {lab=vssa}
N -1870 1200 -1770 1200 {lab=vssa}
N -1770 1200 -1640 1200 {lab=vssa}
N -1640 1200 -1540 1200 {lab=vssa}
N -1540 1200 -1410 1200 {lab=vssa}
N -1410 1200 -1310 1200 {lab=vssa}
N -1310 1200 -1180 1200 {lab=vssa}
N -1180 1200 -1080 1200 {lab=vssa}
N -700 1200 -600 1200 {lab=vssa}
N -600 1200 -400 1200 {lab=vssa}
N -400 1200 -300 1200 {lab=vssa}
N -300 1200 300 1200 {lab=vssa}
N 300 1200 400 1200 {lab=vssa}
N 1020 1200 1120 1200 {lab=vssa}
N 1120 1200 1260 1200 {lab=vssa}
N 1260 1200 1360 1200 {lab=vssa}
N 1360 1200 1520 1200 {lab=vssa}
N 1520 1200 1620 1200 {lab=vssa}
N 1620 1200 1760 1200 {lab=vssa}
N 1760 1200 1860 1200 {lab=vssa}
N 1860 1200 1980 1200 {lab=vssa}
N 1980 1200 2080 1200 {lab=vssa}
N 2080 1200 2200 1200 {lab=vssa}
N 2200 1200 2300 1200 {lab=vssa}
N -2540 -30 -2540 -100 {lab=vdda}
N 0 -30 0 -100 {lab=vdda}
N -400 -30 -400 -100 {lab=vdda}
N 400 -30 400 -100 {lab=vdda}
N -2100 -30 -2100 -100 {lab=vdda}
N -1640 -30 -1640 -100 {lab=vdda}
N -1180 -30 -1180 -100 {lab=vdda}
N -700 -30 -700 -100 {lab=vdda}
N 1980 -30 1980 -100 {lab=vdda}
N 680 -30 680 -100 {lab=vdda}
N -2320 -30 -2320 -100 {lab=vdda}
N -2820 -30 -2820 -100 {lab=vdda}
N -2540 0 -2460 0 {lab=vdda}
N -2460 0 -2460 -100 {lab=vdda}
N 0 0 80 0 {lab=vdda}
N 80 0 80 -100 {lab=vdda}
N -2100 0 -2020 0 {lab=vdda}
N -2020 0 -2020 -100 {lab=vdda}
N -1640 0 -1560 0 {lab=vdda}
N -1560 0 -1560 -100 {lab=vdda}
N -1180 0 -1100 0 {lab=vdda}
N -1100 0 -1100 -100 {lab=vdda}
N 680 0 760 0 {lab=vdda}
N 760 0 760 -100 {lab=vdda}
N -2320 0 -2240 0 {lab=vdda}
N -2240 0 -2240 -100 {lab=vdda}
N -2820 0 -2740 0 {lab=vdda}
N -2740 0 -2740 -100 {lab=vdda}
N -400 1130 -400 1200 {lab=vssa}
N 400 1130 400 1200 {lab=vssa}
N -2100 1130 -2100 1200 {lab=vssa}
N -1640 1130 -1640 1200 {lab=vssa}
N -1180 1130 -1180 1200 {lab=vssa}
N -700 1130 -700 1200 {lab=vssa}
N 1980 1130 1980 1200 {lab=vssa}
N 2200 1130 2200 1200 {lab=vssa}
N 1260 1130 1260 1200 {lab=vssa}
N 1520 1130 1520 1200 {lab=vssa}
N 1760 1130 1760 1200 {lab=vssa}
N -1870 1130 -1870 1200 {lab=vssa}
N -1410 1130 -1410 1200 {lab=vssa}
N -2820 1130 -2820 1200 {lab=vssa}
N -2100 1100 -2000 1100 {lab=vssa}
N -2000 1100 -2000 1200 {lab=vssa}
N -700 1100 -600 1100 {lab=vssa}
N -600 1100 -600 1200 {lab=vssa}
N 1980 1100 2080 1100 {lab=vssa}
N 2080 1100 2080 1200 {lab=vssa}
N 2200 1100 2300 1100 {lab=vssa}
N 2300 1100 2300 1200 {lab=vssa}
N 1260 1100 1360 1100 {lab=vssa}
N 1360 1100 1360 1200 {lab=vssa}
N 1520 1100 1620 1100 {lab=vssa}
N 1620 1100 1620 1200 {lab=vssa}
N 1760 1100 1860 1100 {lab=vssa}
N 1860 1100 1860 1200 {lab=vssa}
N -1870 1100 -1770 1100 {lab=vssa}
N -1770 1100 -1770 1200 {lab=vssa}
N -1410 1100 -1310 1100 {lab=vssa}
N -1310 1100 -1310 1200 {lab=vssa}
N -2820 1100 -2720 1100 {lab=vssa}
N -2720 1100 -2720 1200 {lab=vssa}
N -3040 100 -2900 100 {lab=pd}
N -2860 0 -2900 0 {lab=pd}
N -2900 0 -2900 100 {lab=pd}
N -2900 100 -2900 200 {lab=pd}
N -2900 200 -2860 200 {lab=pd}
N -2820 30 -2820 100 {lab=pdb}
N -2820 100 -2820 170 {lab=pdb}
N -2820 100 -2760 100 {lab=pdb}
N -2820 230 -2820 280 {lab=vssa}
N -2820 280 -2820 300 {lab=vssa}
N -2820 200 -2720 200 {lab=vssa}
N -2720 200 -2720 280 {lab=vssa}
N -2720 280 -2820 280 {lab=vssa}
N -3040 1000 -2900 1000 {lab=sink}
N -2860 900 -2900 900 {lab=sink}
N -2900 900 -2900 1000 {lab=sink}
N -2900 1000 -2900 1100 {lab=sink}
N -2900 1100 -2860 1100 {lab=sink}
N -2820 930 -2820 1000 {lab=sinkb}
N -2820 1000 -2820 1070 {lab=sinkb}
N -2820 1000 -2760 1000 {lab=sinkb}
N -2820 870 -2820 820 {lab=vdda}
N -2820 820 -2820 800 {lab=vdda}
N -2820 900 -2740 900 {lab=vdda}
N -2740 900 -2740 820 {lab=vdda}
N -2740 820 -2820 820 {lab=vdda}
N -2580 0 -2620 0 {lab=ib}
N -2620 0 -2620 120 {lab=ib}
N -2620 120 -2540 120 {lab=ib}
N -2540 30 -2540 120 {lab=ib}
N -2540 120 -2320 120 {lab=ib}
N -2320 120 -2320 30 {lab=ib}
N -2660 120 -2620 120 {lab=ib}
N -2360 0 -2400 0 {lab=pdb}
N -2140 0 -2180 0 {lab=ib}
N -2100 30 -2100 600 {lab=bn}
N -2100 600 -2100 1000 {lab=bn}
N -2100 1000 -2100 1070 {lab=bn}
N -2140 1100 -2180 1100 {lab=bn}
N -2180 1100 -2180 1000 {lab=bn}
N -2180 1000 -2100 1000 {lab=bn}
N -1870 1070 -1870 1000 {lab=bn}
N -1870 1000 -2100 1000 {lab=bn}
N -1910 1100 -1950 1100 {lab=pd}
N -1680 0 -1720 0 {lab=ib}
N -1640 30 -1640 400 {lab=bf}
N -1640 400 -1640 540 {lab=bf}
N -1640 540 -1640 590 {lab=bf}
N -1720 540 -1640 540 {lab=bf}
N -1640 540 -1410 540 {lab=bf}
N -1410 540 -1410 1070 {lab=bf}
N -1720 540 -1720 620 {lab=bf}
N -1720 620 -1720 780 {lab=bf}
N -1720 780 -1720 940 {lab=bf}
N -1720 940 -1720 1100 {lab=bf}
N -1680 620 -1720 620 {lab=bf}
N -1640 620 -1540 620 {lab=vssa}
N -1680 780 -1720 780 {lab=bf}
N -1640 780 -1540 780 {lab=vssa}
N -1680 940 -1720 940 {lab=bf}
N -1640 940 -1540 940 {lab=vssa}
N -1680 1100 -1720 1100 {lab=bf}
N -1640 1100 -1540 1100 {lab=vssa}
N -1640 650 -1640 700 {lab=bf1}
N -1640 700 -1640 750 {lab=bf1}
N -1640 810 -1640 860 {lab=bf2}
N -1640 860 -1640 910 {lab=bf2}
N -1640 970 -1640 1020 {lab=bf3}
N -1640 1020 -1640 1070 {lab=bf3}
N -1540 620 -1540 780 {lab=vssa}
N -1540 780 -1540 940 {lab=vssa}
N -1540 940 -1540 1100 {lab=vssa}
N -1540 1100 -1540 1200 {lab=vssa}
N -1450 1100 -1490 1100 {lab=pd}
N -1220 0 -1260 0 {lab=ib}
N -1180 30 -1180 600 {lab=vcn}
N -1180 600 -1180 860 {lab=vcn}
N -1180 860 -1180 910 {lab=vcn}
N -1180 860 -1260 860 {lab=vcn}
N -1260 860 -1260 940 {lab=vcn}
N -1260 940 -1260 1100 {lab=vcn}
N -1260 1100 -1220 1100 {lab=vcn}
N -1220 940 -1260 940 {lab=vcn}
N -1180 970 -1180 1020 {lab=n1}
N -1180 1020 -1180 1070 {lab=n1}
N -1180 940 -1080 940 {lab=vssa}
N -1080 940 -1080 1100 {lab=vssa}
N -1080 1100 -1080 1200 {lab=vssa}
N -1180 1100 -1080 1100 {lab=vssa}
N -700 30 -700 100 {lab=p1}
N -700 100 -700 170 {lab=p1}
N -740 0 -780 0 {lab=vcp}
N -780 0 -780 200 {lab=vcp}
N -780 200 -780 300 {lab=vcp}
N -780 300 -700 300 {lab=vcp}
N -740 200 -780 200 {lab=vcp}
N -700 230 -700 300 {lab=vcp}
N -700 300 -700 600 {lab=vcp}
N -700 600 -700 1070 {lab=vcp}
N -700 200 -600 200 {lab=vdda}
N -600 200 -600 0 {lab=vdda}
N -600 0 -600 -100 {lab=vdda}
N -700 0 -600 0 {lab=vdda}
N -740 1100 -780 1100 {lab=bn}
N -40 0 -80 0 {lab=ib}
N 0 30 0 120 {lab=tail}
N -120 120 -60 120 {lab=tail}
N -60 120 0 120 {lab=tail}
N 0 120 120 120 {lab=tail}
N -120 170 -120 120 {lab=tail}
N 120 170 120 120 {lab=tail}
N -120 200 0 200 {lab=tail}
N 0 200 120 200 {lab=tail}
N 0 200 0 120 {lab=tail}
N -200 200 -160 200 {lab=sense}
N 160 200 200 200 {lab=set}
N -120 230 -120 500 {lab=fa}
N -120 500 -260 500 {lab=fa}
N -260 500 -400 500 {lab=fa}
N 120 230 120 500 {lab=fb}
N 120 500 260 500 {lab=fb}
N 260 500 400 500 {lab=fb}
N -400 30 -400 100 {lab=pa}
N -400 100 -400 170 {lab=pa}
N -400 500 -400 590 {lab=fa}
N -400 650 -400 700 {lab=fa1}
N -400 700 -400 750 {lab=fa1}
N -400 810 -400 860 {lab=fa2}
N -400 860 -400 910 {lab=fa2}
N -400 970 -400 1020 {lab=fa3}
N -400 1020 -400 1070 {lab=fa3}
N -440 200 -480 200 {lab=vcp}
N -440 620 -480 620 {lab=bf}
N -400 620 -300 620 {lab=vssa}
N -440 780 -480 780 {lab=bf}
N -400 780 -300 780 {lab=vssa}
N -440 940 -480 940 {lab=bf}
N -400 940 -300 940 {lab=vssa}
N -440 1100 -480 1100 {lab=bf}
N -400 1100 -300 1100 {lab=vssa}
N -480 620 -480 780 {lab=bf}
N -480 780 -480 860 {lab=bf}
N -480 860 -480 940 {lab=bf}
N -480 940 -480 1100 {lab=bf}
N -480 860 -520 860 {lab=bf}
N -300 620 -300 780 {lab=vssa}
N -300 780 -300 940 {lab=vssa}
N -300 940 -300 1100 {lab=vssa}
N -300 1100 -300 1200 {lab=vssa}
N -400 0 -300 0 {lab=vdda}
N -300 0 -300 -100 {lab=vdda}
N -400 200 -300 200 {lab=vdda}
N -300 200 -300 0 {lab=vdda}
N 400 30 400 100 {lab=pb}
N 400 100 400 170 {lab=pb}
N 400 500 400 590 {lab=fb}
N 400 650 400 700 {lab=fb1}
N 400 700 400 750 {lab=fb1}
N 400 810 400 860 {lab=fb2}
N 400 860 400 910 {lab=fb2}
N 400 970 400 1020 {lab=fb3}
N 400 1020 400 1070 {lab=fb3}
N 440 200 480 200 {lab=vcp}
N 440 620 480 620 {lab=bf}
N 400 620 300 620 {lab=vssa}
N 440 780 480 780 {lab=bf}
N 400 780 300 780 {lab=vssa}
N 440 940 480 940 {lab=bf}
N 400 940 300 940 {lab=vssa}
N 440 1100 480 1100 {lab=bf}
N 400 1100 300 1100 {lab=vssa}
N 480 620 480 780 {lab=bf}
N 480 780 480 860 {lab=bf}
N 480 860 480 940 {lab=bf}
N 480 940 480 1100 {lab=bf}
N 480 860 520 860 {lab=bf}
N 300 620 300 780 {lab=vssa}
N 300 780 300 940 {lab=vssa}
N 300 940 300 1100 {lab=vssa}
N 300 1100 300 1200 {lab=vssa}
N 400 0 300 0 {lab=vdda}
N 300 0 300 -100 {lab=vdda}
N 400 200 300 200 {lab=vdda}
N 300 200 300 0 {lab=vdda}
N -440 0 -560 0 {lab=na}
N 440 0 480 0 {lab=na}
N 640 0 600 0 {lab=pdb}
N 1900 200 1940 200 {lab=xd}
N 1940 0 1900 0 {lab=ib}
N 1980 30 1980 100 {lab=ylim}
N 1980 100 1980 170 {lab=ylim}
N 2080 0 2080 -100 {lab=vdda}
N 1980 0 2080 0 {lab=vdda}
N 1980 230 1980 600 {lab=y}
N 1980 600 1980 1000 {lab=y}
N 1980 1000 1980 1070 {lab=y}
N 1940 1100 1900 1100 {lab=y}
N 1900 1100 1900 1000 {lab=y}
N 1900 1000 1980 1000 {lab=y}
N 1980 1000 2120 1000 {lab=y}
N 2120 1000 2120 1100 {lab=y}
N 2120 1100 2160 1100 {lab=y}
N 1260 1000 1520 1000 {lab=y}
N 1520 1000 1760 1000 {lab=y}
N 1760 1000 1900 1000 {lab=y}
N 1260 1070 1260 1000 {lab=y}
N 1220 1100 1180 1100 {lab=bn}
N 1520 1070 1520 1000 {lab=y}
N 1480 1100 1440 1100 {lab=sinkb}
N 1760 1070 1760 1000 {lab=y}
N 1720 1100 1680 1100 {lab=pd}
N 2200 1070 2200 800 {lab=out}
N 2200 800 2400 800 {lab=out}
C {ipin.sym} 200 200 0 1 {name=p1 lab=set}
C {ipin.sym} -200 200 0 0 {name=p2 lab=sense}
C {opin.sym} 800 255 0 0 {name=p3 lab=gate}
C {iopin.sym} 2400 800 0 0 {name=p4 lab=out}
C {ipin.sym} -3040 1000 0 0 {name=p5 lab=sink}
C {ipin.sym} 600 1000 0 0 {name=p10 lab=det}
C {iopin.sym} -2660 120 0 1 {name=p6 lab=ib}
C {ipin.sym} -3040 100 0 0 {name=p7 lab=pd}
C {iopin.sym} -3040 -100 0 1 {name=p8 lab=vdda}
C {iopin.sym} -3040 1200 0 1 {name=p9 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} -2560 0 0 0 {name=MIB
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 0 0 0 {name=MT
l=4u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 200 0 0 {name=MA
l=5u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 200 0 1 {name=MB
l=5u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 620 0 0 {name=MNA1
l=10u
w=12.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 780 0 0 {name=MNA2
l=10u
w=12.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 940 0 0 {name=MNA3
l=10u
w=12.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 1100 0 0 {name=MNA4
l=10u
w=12.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 620 0 1 {name=MNB1
l=10u
w=12.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 1 {name=MNB2
l=10u
w=12.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 940 0 1 {name=MNB3
l=10u
w=12.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1100 0 1 {name=MNB4
l=10u
w=12.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 310 0 0 {name=MCA2
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 420 0 0 {name=MCA
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 310 0 1 {name=MCB2
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 1 {name=MCB
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 200 0 0 {name=MPA
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 1 {name=MPB
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 0 0 0 {name=MTA
l=5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 1 {name=MTB
l=5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -2120 0 0 0 {name=MF1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -2120 1100 0 0 {name=MND
l=8u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1660 0 0 0 {name=MF3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1660 620 0 0 {name=MNF1
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1660 780 0 0 {name=MNF2
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1660 940 0 0 {name=MNF3
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1660 1100 0 0 {name=MNF4
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 0 0 0 {name=MF2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 940 0 0 {name=MCN1
l=1u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 1100 0 0 {name=MCN2
l=10u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 1100 0 0 {name=MNS
l=8u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -720 200 0 0 {name=MCP1
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -720 0 0 0 {name=MCP2
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 0 0 0 {name=MV1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 200 0 0 {name=MV2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 1100 0 0 {name=MVS
l=8u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1100 0 1 {name=MDN
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=MDM
l=1u
w=15u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 480 0 0 {name=MRF1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 320 0 0 {name=MRF2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 160 0 0 {name=MRF3
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MRF4
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 0 0 0 {name=MLIM
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 200 2 1 {name=MSW
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 700 0 0 {name=MXS
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1100 0 0 {name=MYD
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1100 0 0 {name=MSINK
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1100 0 0 {name=MYB
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1100 0 0 {name=MYS
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 1100 0 0 {name=MYP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=MXP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 0 0 0 {name=MGP
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -2340 0 0 0 {name=MBP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1890 1100 0 0 {name=MBN
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1430 1100 0 0 {name=MBF
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -2840 0 0 0 {name=MI1P
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -2840 200 0 0 {name=MI1N
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -2840 900 0 0 {name=MI2P
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -2840 1100 0 0 {name=MI2N
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -2760 100 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -2820 300 0 0 {name=l2 lab=vssa}
C {lab_pin.sym} -2760 1000 0 1 {name=l3 lab=sinkb}
C {lab_pin.sym} -2820 800 0 0 {name=l4 lab=vdda}
C {lab_pin.sym} -2400 0 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} -2180 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -1950 1100 0 0 {name=l7 lab=pd}
C {lab_wire.sym} -2100 600 0 0 {name=l8 lab=bn}
C {lab_pin.sym} -1720 0 0 0 {name=l9 lab=ib}
C {lab_wire.sym} -1640 700 0 0 {name=l10 lab=bf1}
C {lab_wire.sym} -1640 860 0 0 {name=l11 lab=bf2}
C {lab_wire.sym} -1640 1020 0 0 {name=l12 lab=bf3}
C {lab_pin.sym} -1490 1100 0 0 {name=l13 lab=pd}
C {lab_wire.sym} -1640 400 0 0 {name=l14 lab=bf}
C {lab_pin.sym} -1260 0 0 0 {name=l15 lab=ib}
C {lab_wire.sym} -1180 600 0 0 {name=l16 lab=vcn}
C {lab_wire.sym} -1180 1020 0 0 {name=l17 lab=n1}
C {lab_pin.sym} -780 1100 0 0 {name=l18 lab=bn}
C {lab_wire.sym} -700 100 0 0 {name=l19 lab=p1}
C {lab_wire.sym} -700 600 0 0 {name=l20 lab=vcp}
C {lab_pin.sym} -80 0 0 0 {name=l21 lab=ib}
C {lab_wire.sym} -60 120 0 0 {name=l22 lab=tail}
C {lab_wire.sym} -260 500 0 0 {name=l23 lab=fa}
C {lab_wire.sym} 260 500 0 0 {name=l24 lab=fb}
C {lab_pin.sym} -480 200 0 0 {name=l25 lab=vcp}
C {lab_pin.sym} -520 860 0 0 {name=l27 lab=bf}
C {lab_wire.sym} -400 100 0 0 {name=l29 lab=pa}
C {lab_wire.sym} -400 700 0 0 {name=l30 lab=fa1}
C {lab_wire.sym} -400 860 0 0 {name=l31 lab=fa2}
C {lab_wire.sym} -400 1020 0 0 {name=l32 lab=fa3}
C {lab_pin.sym} 480 200 0 1 {name=l33 lab=vcp}
C {lab_pin.sym} 520 860 0 1 {name=l35 lab=bf}
C {lab_wire.sym} 400 100 0 0 {name=l37 lab=pb}
C {lab_wire.sym} 400 700 0 0 {name=l38 lab=fb1}
C {lab_wire.sym} 400 860 0 0 {name=l39 lab=fb2}
C {lab_wire.sym} 400 1020 0 0 {name=l40 lab=fb3}
C {lab_pin.sym} 480 0 0 1 {name=l42 lab=na}
C {lab_pin.sym} 600 0 0 0 {name=l43 lab=pdb}
C {lab_pin.sym} 1900 0 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 1180 1100 0 0 {name=l51 lab=bn}
C {lab_pin.sym} 1440 1100 0 0 {name=l52 lab=sinkb}
C {lab_pin.sym} 1680 1100 0 0 {name=l53 lab=pd}
C {lab_wire.sym} 1980 100 0 0 {name=l54 lab=ylim}
C {lab_wire.sym} 1980 600 0 0 {name=l55 lab=y}
N -1100 -100 -940 -100 {lab=vdda}
N -940 -100 -860 -100 {lab=vdda}
N -860 -100 -700 -100 {lab=vdda}
N -1080 1200 -940 1200 {lab=vssa}
N -940 1200 -840 1200 {lab=vssa}
N -840 1200 -700 1200 {lab=vssa}
N 760 -100 1020 -100 {lab=vdda}
N 1020 -100 1100 -100 {lab=vdda}
N 1100 -100 1980 -100 {lab=vdda}
N 400 1200 780 1200 {lab=vssa}
N 780 1200 860 1200 {lab=vssa}
N 860 1200 1020 1200 {lab=vssa}
N -400 230 -400 255 {lab=na}
N -400 255 -400 280 {lab=na}
N -400 340 -400 365 {lab=ca}
N -400 365 -400 390 {lab=ca}
C {lab_wire.sym} -400 365 0 0 {name=l56 lab=ca}
N -400 450 -400 500 {lab=fa}
N -440 310 -480 310 {lab=vcn2}
C {lab_pin.sym} -480 310 0 0 {name=l57 lab=vcn2}
N -400 310 -320 310 {lab=vssa}
C {lab_pin.sym} -320 310 0 1 {name=l58 lab=vssa}
N -440 420 -480 420 {lab=vcn}
C {lab_pin.sym} -480 420 0 0 {name=l26 lab=vcn}
N -400 420 -320 420 {lab=vssa}
C {lab_pin.sym} -320 420 0 1 {name=l28 lab=vssa}
N 400 230 400 255 {lab=gate}
N 400 255 400 280 {lab=gate}
N 400 340 400 365 {lab=cb}
N 400 365 400 390 {lab=cb}
C {lab_wire.sym} 400 365 0 0 {name=l59 lab=cb}
N 400 450 400 500 {lab=fb}
N 440 310 480 310 {lab=vcn2}
C {lab_pin.sym} 480 310 0 1 {name=l60 lab=vcn2}
N 400 310 320 310 {lab=vssa}
C {lab_pin.sym} 320 310 0 0 {name=l61 lab=vssa}
N 440 420 480 420 {lab=vcn}
C {lab_pin.sym} 480 420 0 1 {name=l34 lab=vcn}
N 400 420 320 420 {lab=vssa}
C {lab_pin.sym} 320 420 0 0 {name=l36 lab=vssa}
N -560 0 -560 255 {lab=na}
N -560 255 -480 255 {lab=na}
N -480 255 -400 255 {lab=na}
C {lab_wire.sym} -480 255 0 0 {name=l41 lab=na}
N 400 255 680 255 {lab=gate}
N 680 255 800 255 {lab=gate}
N 680 30 680 255 {lab=gate}
N -940 -30 -940 -100 {lab=vdda}
N -940 0 -860 0 {lab=vdda}
N -860 0 -860 -100 {lab=vdda}
N -980 0 -1020 0 {lab=v1}
N -1020 0 -1020 100 {lab=v1}
N -1020 100 -980 100 {lab=v1}
N -980 100 -940 100 {lab=v1}
C {lab_wire.sym} -980 100 0 0 {name=l62 lab=v1}
N -940 30 -940 100 {lab=v1}
N -940 100 -940 170 {lab=v1}
N -940 200 -860 200 {lab=v1}
N -860 200 -860 100 {lab=v1}
N -860 100 -940 100 {lab=v1}
N -980 200 -1020 200 {lab=vcn2}
N -1020 200 -1020 300 {lab=vcn2}
N -1020 300 -940 300 {lab=vcn2}
N -940 230 -940 300 {lab=vcn2}
N -940 300 -940 600 {lab=vcn2}
N -940 600 -940 1070 {lab=vcn2}
C {lab_wire.sym} -940 600 0 0 {name=l63 lab=vcn2}
N -980 1100 -1020 1100 {lab=bn}
C {lab_pin.sym} -1020 1100 0 0 {name=l64 lab=bn}
N -940 1130 -940 1200 {lab=vssa}
N -940 1100 -840 1100 {lab=vssa}
N -840 1100 -840 1200 {lab=vssa}
N 980 0 940 0 {lab=ib}
N 1020 0 1100 0 {lab=vdda}
N 980 160 940 160 {lab=ib}
N 1020 160 1100 160 {lab=vdda}
N 980 320 940 320 {lab=ib}
N 1020 320 1100 320 {lab=vdda}
N 980 480 940 480 {lab=ib}
N 1020 480 1100 480 {lab=vdda}
N 1020 -30 1020 -100 {lab=vdda}
N 1100 480 1100 320 {lab=vdda}
N 1100 320 1100 160 {lab=vdda}
N 1100 160 1100 0 {lab=vdda}
N 1100 0 1100 -100 {lab=vdda}
N 940 0 940 160 {lab=ib}
N 940 160 940 240 {lab=ib}
N 940 240 940 320 {lab=ib}
N 940 320 940 480 {lab=ib}
N 940 240 900 240 {lab=ib}
C {lab_pin.sym} 900 240 0 0 {name=l65 lab=ib}
N 1020 30 1020 80 {lab=rf3}
N 1020 80 1020 130 {lab=rf3}
C {lab_wire.sym} 1020 80 0 0 {name=l66 lab=rf3}
N 1020 190 1020 240 {lab=rf2}
N 1020 240 1020 290 {lab=rf2}
C {lab_wire.sym} 1020 240 0 0 {name=l67 lab=rf2}
N 1020 350 1020 400 {lab=rf1}
N 1020 400 1020 450 {lab=rf1}
C {lab_wire.sym} 1020 400 0 0 {name=l68 lab=rf1}
N 1020 510 1020 600 {lab=xd}
N 1020 600 1020 1070 {lab=xd}
N 600 1000 860 1000 {lab=det}
N 860 1000 940 1000 {lab=det}
N 860 1070 860 1000 {lab=det}
N 900 1100 940 1100 {lab=det}
N 940 1100 980 1100 {lab=det}
N 940 1000 940 1100 {lab=det}
N 860 1130 860 1200 {lab=vssa}
N 860 1100 780 1100 {lab=vssa}
N 780 1100 780 1200 {lab=vssa}
N 1020 1130 1020 1200 {lab=vssa}
N 1020 1100 1120 1100 {lab=vssa}
N 1120 1100 1120 1200 {lab=vssa}
N 1020 600 1140 600 {lab=xd}
N 1140 600 1260 600 {lab=xd}
N 1260 600 1520 600 {lab=xd}
N 1520 600 1900 600 {lab=xd}
N 1900 600 1900 200 {lab=xd}
C {lab_wire.sym} 1140 600 0 0 {name=l49 lab=xd}
N 1260 600 1260 670 {lab=xd}
N 1220 700 1180 700 {lab=sinkb}
C {lab_pin.sym} 1180 700 0 0 {name=l47 lab=sinkb}
N 1260 730 1260 780 {lab=vssa}
N 1260 780 1260 800 {lab=vssa}
N 1260 700 1360 700 {lab=vssa}
N 1360 700 1360 780 {lab=vssa}
N 1360 780 1260 780 {lab=vssa}
C {lab_pin.sym} 1260 800 0 0 {name=l69 lab=vssa}
N 1520 600 1520 670 {lab=xd}
N 1480 700 1440 700 {lab=pd}
C {lab_pin.sym} 1440 700 0 0 {name=l48 lab=pd}
N 1520 730 1520 780 {lab=vssa}
N 1520 780 1520 800 {lab=vssa}
N 1520 700 1620 700 {lab=vssa}
N 1620 700 1620 780 {lab=vssa}
N 1620 780 1520 780 {lab=vssa}
C {lab_pin.sym} 1520 800 0 0 {name=l70 lab=vssa}
N 1980 200 2040 200 {lab=vssa}
C {lab_pin.sym} 2040 200 0 1 {name=l71 lab=vssa}
T {second n cascodes, share
the drop near the top of
the swing, where one
cascode cut the gain} -290 325 0 0 0.2 0.2 {}
T {n cascodes
weak inversion
L 4u for ro} -290 435 0 0 0.2 0.2 {}
T {vcn2, two narrow p diodes
below vdda, set low: more
gain here costs phase
margin at 5 nA} -930 38 0 0 0.2 0.2 {}
T {own well
on v1} -850 238 0 0 0.2 0.2 {}
T {vcn2 sink
0.25 uA, half of MND} -930 1138 0 0 0.2 0.2 {}
T {detector reference
7.5 nA, 0.3/40 against
the 4/4 ib diode} 1130 138 0 0 0.2 0.2 {}
T {replica diode, takes
the replica pass current} 640 1058 0 0 0.2 0.2 {}
T {x30 copy of MDN against the
7.5 nA reference, trips at
0.25 nA in the replica, which
is 1 nA in the pass} 1035 880 0 0 0.2 0.2 {}
T {sink off, detector
held low} 1270 738 0 0 0.2 0.2 {}
T {pd, detector
low} 1530 738 0 0 0.2 0.2 {}
T {lets the 1 uA limit
into the sink diode while
the pass is under 1 nA} 1990 238 0 0 0.2 0.2 {}
N 1980 100 2120 100 {lab=ylim}
N 2160 70 2160 130 {lab=vssa}
N 2160 100 2220 100 {lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 100 0 0 {name=MCY
l=3u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 100 0 1 {name=l90 lab=vssa}
T {ylim gate load, keeps its
edge slow when MSW opens} 2180 150 0 0 0.2 0.2 {}
N -400 1370 -400 1330 {lab=fa}
C {lab_pin.sym} -400 1330 0 0 {name=lmkad lab=fa}
N -440 1400 -480 1400 {lab=fa}
N -480 1400 -480 1350 {lab=fa}
N -480 1350 -400 1350 {lab=fa}
N -400 1430 -400 1470 {lab=vssa}
C {lab_pin.sym} -400 1470 0 0 {name=lmkas lab=vssa}
N -400 1400 -320 1400 {lab=vssa}
C {lab_pin.sym} -320 1400 0 1 {name=lmkab lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 1400 0 0 {name=MKA
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 240 1370 240 1330 {lab=fb}
C {lab_pin.sym} 240 1330 0 0 {name=lmkbd lab=fb}
N 200 1400 160 1400 {lab=fb}
N 160 1400 160 1350 {lab=fb}
N 160 1350 240 1350 {lab=fb}
N 240 1430 240 1470 {lab=vssa}
C {lab_pin.sym} 240 1470 0 0 {name=lmkbs lab=vssa}
N 240 1400 320 1400 {lab=vssa}
C {lab_pin.sym} 320 1400 0 1 {name=lmkbb lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1400 0 0 {name=MKB
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {fold clamps, off at the
operating point, take the
tail's excess while the sinks
are weak (start-up, gmin
stepping)} -370 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 1400 0 0 {name=MHR
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2760 1430 2760 1470 {lab=hc}
C {lab_pin.sym} 2760 1470 0 0 {name=lmhrd lab=hc}
N 2760 1370 2760 1330 {lab=vdda}
C {lab_pin.sym} 2760 1330 0 0 {name=lmhrs lab=vdda}
N 2720 1400 2680 1400 {lab=ib}
C {lab_pin.sym} 2680 1400 0 0 {name=lmhrg lab=ib}
N 2760 1400 2820 1400 {lab=vdda}
C {lab_pin.sym} 2820 1400 0 1 {name=lmhrb lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 1700 0 0 {name=MHD
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2760 1670 2760 1630 {lab=hc}
C {lab_pin.sym} 2760 1630 0 0 {name=lmhdd lab=hc}
N 2760 1730 2760 1770 {lab=vssa}
C {lab_pin.sym} 2760 1770 0 0 {name=lmhds lab=vssa}
N 2720 1700 2680 1700 {lab=det}
C {lab_pin.sym} 2680 1700 0 0 {name=lmhdg lab=det}
N 2760 1700 2820 1700 {lab=vssa}
C {lab_pin.sym} 2820 1700 0 1 {name=lmhdb lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 1400 0 0 {name=MCS
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3060 1430 3060 1470 {lab=cx}
C {lab_pin.sym} 3060 1470 0 0 {name=lmcsd lab=cx}
N 3060 1370 3060 1330 {lab=vdda}
C {lab_pin.sym} 3060 1330 0 0 {name=lmcss lab=vdda}
N 3020 1400 2980 1400 {lab=hc}
C {lab_pin.sym} 2980 1400 0 0 {name=lmcsg lab=hc}
N 3060 1400 3120 1400 {lab=vdda}
C {lab_pin.sym} 3120 1400 0 1 {name=lmcsb lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 1400 0 0 {name=MCC
l=20u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3360 1430 3360 1470 {lab=cx}
C {lab_pin.sym} 3360 1470 0 0 {name=lmccd lab=cx}
N 3360 1370 3360 1330 {lab=cx}
C {lab_pin.sym} 3360 1330 0 0 {name=lmccs lab=cx}
N 3320 1400 3280 1400 {lab=gate}
C {lab_pin.sym} 3280 1400 0 0 {name=lmccg lab=gate}
N 3360 1400 3420 1400 {lab=cx}
C {lab_pin.sym} 3420 1400 0 1 {name=lmccb lab=cx}
T {high-current compensation: MHD copies the replica
current x4 against 0.13 uA from MHR, so hc falls once
the pass carries about 0.13 uA and MCS then ties MCC's
well to vdda; MCC (1.1 pF, own well) loads the gate only
then, where the control amplifier leaves the cell side
inductive and the loop would ring; at 5 and 55 nA hc
sits at vdda, the well floats and MCC adds next to nothing} 2700 1800 0 0 0.2 0.2 {}
T {ref, 0.13 uA} 2800 1330 0 0 0.2 0.2 {}
T {x4 of MDN} 2800 1770 0 0 0.2 0.2 {}
T {switch, off at 5 nA with
0 V across; wide and short so
that its off leakage holds the
floating well at vdda in DC} 3100 1330 0 0 0.2 0.2 {}
T {20u x 20u gate} 3400 1330 0 0 0.2 0.2 {}
