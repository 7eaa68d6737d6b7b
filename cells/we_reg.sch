v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Working-electrode regulator} -2800 -220 0 0 0.3 0.3 {}
T {ib diode, 1 uA} -2290 38 0 0 0.2 0.2 {}
T {tail, 2 uA} 10 38 0 0 0.2 0.2 {}
T {pair, 200 um2 each
more area slows the sense
node into the readout loop} -85 270 0 0 0.2 0.2 {}
T {folding stacks, 2 uA
W/L 1/4 in strong inversion
for low gm/Id, 400 um2 in all} -170 760 0 0 0.2 0.2 {}
T {n cascodes
weak inversion
L 4u for ro} -290 425 0 0 0.2 0.2 {}
T {p cascodes
weak inversion
L 2u for ro} -290 230 0 0 0.2 0.2 {}
T {loads, 1 uA, 100 um2, L 5u
at 8u or more the mirror pole
makes the loop ring while it slews} -280 40 0 0 0.2 0.2 {}
T {feed, 0.5 uA} -1850 38 0 0 0.2 0.2 {}
T {feed, 0.5 uA} -930 38 0 0 0.2 0.2 {}
T {feed, 0.5 uA} -1390 38 0 0 0.2 0.2 {}
T {bn diode
0.5 uA for the
sink and
cascode bias} -1850 1138 0 0 0.2 0.2 {}
T {folding
replica, 1/4
of a stack} -1390 658 0 0 0.2 0.2 {}
T {vcn, cascode
density} -930 978 0 0 0.2 0.2 {}
T {vcn, folding
drain near
0.45 V, above
stack Vdsat} -930 1138 0 0 0.2 0.2 {}
T {vcp sink
0.5 uA} -690 1138 0 0 0.2 0.2 {}
T {vcp, cascode
density} -690 238 0 0 0.2 0.2 {}
T {vcp, load
drain near
0.3 V} -690 38 0 0 0.2 0.2 {}
T {sink detector
W/L 16, trips below
0.1 nA of hold pass} 1030 38 0 0 0.2 0.2 {}
T {detector
reference
few nA} 1030 978 0 0 0.2 0.2 {}
T {sink drive
limit, 1 uA} 1990 38 0 0 0.2 0.2 {}
T {sink drive switch
long L for leakage} 1990 238 0 0 0.2 0.2 {}
T {sink off, detector held
high, so no node floats
between two off devices} 1270 38 0 0 0.2 0.2 {}
T {pd, detector
high} 1490 38 0 0 0.2 0.2 {}
T {pd, pass off
long L against
leakage} 690 38 0 0 0.2 0.2 {}
T {pd, p mirrors
off} -2070 38 0 0 0.2 0.2 {}
T {pd, n mirrors
off} -1620 1138 0 0 0.2 0.2 {}
T {pd, folding
off} -1160 1138 0 0 0.2 0.2 {}
T {sink diode} 1990 1138 0 0 0.2 0.2 {}
T {sink, 10 x diode
11 uA, long L
for leakage} 2320 1080 0 0 0.2 0.2 {}
T {sink gate
bleed, holds
y at vssa} 1270 1138 0 0 0.2 0.2 {}
T {sink disable} 1530 1138 0 0 0.2 0.2 {}
T {pd, sink off} 1770 1138 0 0 0.2 0.2 {}
T {pd inverter} -2790 130 0 0 0.2 0.2 {}
T {sink inverter} -2790 1030 0 0 0.2 0.2 {}
N -2800 -100 -2580 -100 {lab=vdda}
N -2580 -100 -2500 -100 {lab=vdda}
N -2500 -100 -2300 -100 {lab=vdda}
N -2300 -100 -2220 -100 {lab=vdda}
N -2220 -100 -2080 -100 {lab=vdda}
N -2080 -100 -2000 -100 {lab=vdda}
N -2000 -100 -1860 -100 {lab=vdda}
N -1860 -100 -1780 -100 {lab=vdda}
N -1780 -100 -1400 -100 {lab=vdda}
N -1400 -100 -1320 -100 {lab=vdda}
N -1320 -100 -940 -100 {lab=vdda}
N -940 -100 -860 -100 {lab=vdda}
N -860 -100 -700 -100 {lab=vdda}
N -700 -100 -600 -100 {lab=vdda}
N -600 -100 -400 -100 {lab=vdda}
N -400 -100 -300 -100 {lab=vdda}
N -300 -100 0 -100 {lab=vdda}
N 0 -100 80 -100 {lab=vdda}
N 80 -100 300 -100 {lab=vdda}
N 300 -100 400 -100 {lab=vdda}
N 400 -100 680 -100 {lab=vdda}
N 680 -100 760 -100 {lab=vdda}
N 760 -100 1020 -100 {lab=vdda}
N 1020 -100 1100 -100 {lab=vdda}
N 1100 -100 1260 -100 {lab=vdda}
N 1260 -100 1340 -100 {lab=vdda}
N 1340 -100 1480 -100 {lab=vdda}
N 1480 -100 1560 -100 {lab=vdda}
N 1560 -100 1980 -100 {lab=vdda}
N 1980 -100 2080 -100 {lab=vdda}
N -2800 1200 -2580 1200 {lab=vssa}
N -2580 1200 -2480 1200 {lab=vssa}
N -2480 1200 -1860 1200 {lab=vssa}
N -1860 1200 -1760 1200 {lab=vssa}
N -1760 1200 -1630 1200 {lab=vssa}
N -1630 1200 -1530 1200 {lab=vssa}
N -1530 1200 -1400 1200 {lab=vssa}
N -1400 1200 -1300 1200 {lab=vssa}
N -1300 1200 -1170 1200 {lab=vssa}
N -1170 1200 -1070 1200 {lab=vssa}
N -1070 1200 -940 1200 {lab=vssa}
N -940 1200 -840 1200 {lab=vssa}
N -840 1200 -700 1200 {lab=vssa}
N -700 1200 -600 1200 {lab=vssa}
N -600 1200 -400 1200 {lab=vssa}
N -400 1200 -300 1200 {lab=vssa}
N -300 1200 300 1200 {lab=vssa}
N 300 1200 400 1200 {lab=vssa}
N 400 1200 1020 1200 {lab=vssa}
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
N -2300 -30 -2300 -100 {lab=vdda}
N 0 -30 0 -100 {lab=vdda}
N -400 -30 -400 -100 {lab=vdda}
N 400 -30 400 -100 {lab=vdda}
N -1860 -30 -1860 -100 {lab=vdda}
N -1400 -30 -1400 -100 {lab=vdda}
N -940 -30 -940 -100 {lab=vdda}
N -700 -30 -700 -100 {lab=vdda}
N 1020 -30 1020 -100 {lab=vdda}
N 1980 -30 1980 -100 {lab=vdda}
N 1260 -30 1260 -100 {lab=vdda}
N 1480 -30 1480 -100 {lab=vdda}
N 680 -30 680 -100 {lab=vdda}
N -2080 -30 -2080 -100 {lab=vdda}
N -2580 -30 -2580 -100 {lab=vdda}
N -2300 0 -2220 0 {lab=vdda}
N -2220 0 -2220 -100 {lab=vdda}
N 0 0 80 0 {lab=vdda}
N 80 0 80 -100 {lab=vdda}
N -1860 0 -1780 0 {lab=vdda}
N -1780 0 -1780 -100 {lab=vdda}
N -1400 0 -1320 0 {lab=vdda}
N -1320 0 -1320 -100 {lab=vdda}
N -940 0 -860 0 {lab=vdda}
N -860 0 -860 -100 {lab=vdda}
N 1020 0 1100 0 {lab=vdda}
N 1100 0 1100 -100 {lab=vdda}
N 1260 0 1340 0 {lab=vdda}
N 1340 0 1340 -100 {lab=vdda}
N 1480 0 1560 0 {lab=vdda}
N 1560 0 1560 -100 {lab=vdda}
N 680 0 760 0 {lab=vdda}
N 760 0 760 -100 {lab=vdda}
N -2080 0 -2000 0 {lab=vdda}
N -2000 0 -2000 -100 {lab=vdda}
N -2580 0 -2500 0 {lab=vdda}
N -2500 0 -2500 -100 {lab=vdda}
N -400 1130 -400 1200 {lab=vssa}
N 400 1130 400 1200 {lab=vssa}
N -1860 1130 -1860 1200 {lab=vssa}
N -1400 1130 -1400 1200 {lab=vssa}
N -940 1130 -940 1200 {lab=vssa}
N -700 1130 -700 1200 {lab=vssa}
N 1020 1130 1020 1200 {lab=vssa}
N 1980 1130 1980 1200 {lab=vssa}
N 2200 1130 2200 1200 {lab=vssa}
N 1260 1130 1260 1200 {lab=vssa}
N 1520 1130 1520 1200 {lab=vssa}
N 1760 1130 1760 1200 {lab=vssa}
N -1630 1130 -1630 1200 {lab=vssa}
N -1170 1130 -1170 1200 {lab=vssa}
N -2580 1130 -2580 1200 {lab=vssa}
N -1860 1100 -1760 1100 {lab=vssa}
N -1760 1100 -1760 1200 {lab=vssa}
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
N -1630 1100 -1530 1100 {lab=vssa}
N -1530 1100 -1530 1200 {lab=vssa}
N -1170 1100 -1070 1100 {lab=vssa}
N -1070 1100 -1070 1200 {lab=vssa}
N -2580 1100 -2480 1100 {lab=vssa}
N -2480 1100 -2480 1200 {lab=vssa}
N -2800 100 -2660 100 {lab=pd}
N -2620 0 -2660 0 {lab=pd}
N -2660 0 -2660 100 {lab=pd}
N -2660 100 -2660 200 {lab=pd}
N -2660 200 -2620 200 {lab=pd}
N -2580 30 -2580 100 {lab=pdb}
N -2580 100 -2580 170 {lab=pdb}
N -2580 100 -2520 100 {lab=pdb}
N -2580 230 -2580 280 {lab=vssa}
N -2580 280 -2580 300 {lab=vssa}
N -2580 200 -2480 200 {lab=vssa}
N -2480 200 -2480 280 {lab=vssa}
N -2480 280 -2580 280 {lab=vssa}
N -2800 1000 -2660 1000 {lab=sink}
N -2620 900 -2660 900 {lab=sink}
N -2660 900 -2660 1000 {lab=sink}
N -2660 1000 -2660 1100 {lab=sink}
N -2660 1100 -2620 1100 {lab=sink}
N -2580 930 -2580 1000 {lab=sinkb}
N -2580 1000 -2580 1070 {lab=sinkb}
N -2580 1000 -2520 1000 {lab=sinkb}
N -2580 870 -2580 820 {lab=vdda}
N -2580 820 -2580 800 {lab=vdda}
N -2580 900 -2500 900 {lab=vdda}
N -2500 900 -2500 820 {lab=vdda}
N -2500 820 -2580 820 {lab=vdda}
N -2340 0 -2380 0 {lab=ib}
N -2380 0 -2380 120 {lab=ib}
N -2380 120 -2300 120 {lab=ib}
N -2300 30 -2300 120 {lab=ib}
N -2300 120 -2080 120 {lab=ib}
N -2080 120 -2080 30 {lab=ib}
N -2420 120 -2380 120 {lab=ib}
N -2120 0 -2160 0 {lab=pdb}
N -1900 0 -1940 0 {lab=ib}
N -1860 30 -1860 600 {lab=bn}
N -1860 600 -1860 1000 {lab=bn}
N -1860 1000 -1860 1070 {lab=bn}
N -1900 1100 -1940 1100 {lab=bn}
N -1940 1100 -1940 1000 {lab=bn}
N -1940 1000 -1860 1000 {lab=bn}
N -1630 1070 -1630 1000 {lab=bn}
N -1630 1000 -1860 1000 {lab=bn}
N -1670 1100 -1710 1100 {lab=pd}
N -1440 0 -1480 0 {lab=ib}
N -1400 30 -1400 400 {lab=bf}
N -1400 400 -1400 540 {lab=bf}
N -1400 540 -1400 590 {lab=bf}
N -1480 540 -1400 540 {lab=bf}
N -1400 540 -1170 540 {lab=bf}
N -1170 540 -1170 1070 {lab=bf}
N -1480 540 -1480 620 {lab=bf}
N -1480 620 -1480 780 {lab=bf}
N -1480 780 -1480 940 {lab=bf}
N -1480 940 -1480 1100 {lab=bf}
N -1440 620 -1480 620 {lab=bf}
N -1400 620 -1300 620 {lab=vssa}
N -1440 780 -1480 780 {lab=bf}
N -1400 780 -1300 780 {lab=vssa}
N -1440 940 -1480 940 {lab=bf}
N -1400 940 -1300 940 {lab=vssa}
N -1440 1100 -1480 1100 {lab=bf}
N -1400 1100 -1300 1100 {lab=vssa}
N -1400 650 -1400 700 {lab=bf1}
N -1400 700 -1400 750 {lab=bf1}
N -1400 810 -1400 860 {lab=bf2}
N -1400 860 -1400 910 {lab=bf2}
N -1400 970 -1400 1020 {lab=bf3}
N -1400 1020 -1400 1070 {lab=bf3}
N -1300 620 -1300 780 {lab=vssa}
N -1300 780 -1300 940 {lab=vssa}
N -1300 940 -1300 1100 {lab=vssa}
N -1300 1100 -1300 1200 {lab=vssa}
N -1210 1100 -1250 1100 {lab=pd}
N -980 0 -1020 0 {lab=ib}
N -940 30 -940 600 {lab=vcn}
N -940 600 -940 860 {lab=vcn}
N -940 860 -940 910 {lab=vcn}
N -940 860 -1020 860 {lab=vcn}
N -1020 860 -1020 940 {lab=vcn}
N -1020 940 -1020 1100 {lab=vcn}
N -1020 1100 -980 1100 {lab=vcn}
N -980 940 -1020 940 {lab=vcn}
N -940 970 -940 1020 {lab=n1}
N -940 1020 -940 1070 {lab=n1}
N -940 940 -840 940 {lab=vssa}
N -840 940 -840 1100 {lab=vssa}
N -840 1100 -840 1200 {lab=vssa}
N -940 1100 -840 1100 {lab=vssa}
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
N -400 230 -400 300 {lab=na}
N -400 300 -400 370 {lab=na}
N -400 430 -400 500 {lab=fa}
N -400 500 -400 590 {lab=fa}
N -400 650 -400 700 {lab=fa1}
N -400 700 -400 750 {lab=fa1}
N -400 810 -400 860 {lab=fa2}
N -400 860 -400 910 {lab=fa2}
N -400 970 -400 1020 {lab=fa3}
N -400 1020 -400 1070 {lab=fa3}
N -440 200 -480 200 {lab=vcp}
N -440 400 -480 400 {lab=vcn}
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
N -400 400 -320 400 {lab=vssa}
N 400 30 400 100 {lab=pb}
N 400 100 400 170 {lab=pb}
N 400 230 400 300 {lab=gate}
N 400 300 400 370 {lab=gate}
N 400 430 400 500 {lab=fb}
N 400 500 400 590 {lab=fb}
N 400 650 400 700 {lab=fb1}
N 400 700 400 750 {lab=fb1}
N 400 810 400 860 {lab=fb2}
N 400 860 400 910 {lab=fb2}
N 400 970 400 1020 {lab=fb3}
N 400 1020 400 1070 {lab=fb3}
N 440 200 480 200 {lab=vcp}
N 440 400 480 400 {lab=vcn}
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
N 400 400 320 400 {lab=vssa}
N -440 0 -560 0 {lab=na}
N -560 0 -560 300 {lab=na}
N -560 300 -480 300 {lab=na}
N -480 300 -400 300 {lab=na}
N 440 0 480 0 {lab=na}
N 400 300 680 300 {lab=gate}
N 680 300 800 300 {lab=gate}
N 680 30 680 300 {lab=gate}
N 640 0 600 0 {lab=pdb}
N 980 0 940 0 {lab=gate}
N 1020 30 1020 500 {lab=xd}
N 1020 500 1020 910 {lab=xd}
N 1020 970 1020 1020 {lab=r1}
N 1020 1020 1020 1070 {lab=r1}
N 980 940 940 940 {lab=bn}
N 940 940 940 1100 {lab=bn}
N 940 1100 980 1100 {lab=bn}
N 940 940 940 880 {lab=bn}
N 1020 940 1120 940 {lab=vssa}
N 1120 940 1120 1100 {lab=vssa}
N 1120 1100 1120 1200 {lab=vssa}
N 1020 1100 1120 1100 {lab=vssa}
N 1020 500 1160 500 {lab=xd}
N 1160 500 1260 500 {lab=xd}
N 1260 500 1480 500 {lab=xd}
N 1480 500 1900 500 {lab=xd}
N 1900 500 1900 200 {lab=xd}
N 1900 200 1940 200 {lab=xd}
N 1260 30 1260 500 {lab=xd}
N 1480 30 1480 500 {lab=xd}
N 1220 0 1180 0 {lab=sink}
N 1440 0 1400 0 {lab=pdb}
N 1940 0 1900 0 {lab=ib}
N 1980 30 1980 100 {lab=ylim}
N 1980 100 1980 170 {lab=ylim}
N 1980 200 2080 200 {lab=vdda}
N 2080 200 2080 0 {lab=vdda}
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
C {opin.sym} 800 300 0 0 {name=p3 lab=gate}
C {iopin.sym} 2400 800 0 0 {name=p4 lab=out}
C {ipin.sym} -2800 1000 0 0 {name=p5 lab=sink}
C {iopin.sym} -2420 120 0 1 {name=p6 lab=ib}
C {ipin.sym} -2800 100 0 0 {name=p7 lab=pd}
C {iopin.sym} -2800 -100 0 1 {name=p8 lab=vdda}
C {iopin.sym} -2800 1200 0 1 {name=p9 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} -2320 0 0 0 {name=MIB
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 0 0 0 {name=MT
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 200 0 0 {name=MA
l=5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 200 0 1 {name=MB
l=5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 620 0 0 {name=MNA1
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 780 0 0 {name=MNA2
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 940 0 0 {name=MNA3
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 1100 0 0 {name=MNA4
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 620 0 1 {name=MNB1
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 1 {name=MNB2
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 940 0 1 {name=MNB3
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1100 0 1 {name=MNB4
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 400 0 0 {name=MCA
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 1 {name=MCB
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
C {sg13g2_pr/sg13_hv_pmos.sym} -1880 0 0 0 {name=MF1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1880 1100 0 0 {name=MND
l=8u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1420 0 0 0 {name=MF3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1420 620 0 0 {name=MNF1
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1420 780 0 0 {name=MNF2
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1420 940 0 0 {name=MNF3
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1420 1100 0 0 {name=MNF4
l=10u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 0 0 0 {name=MF2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 940 0 0 {name=MCN1
l=1u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 1100 0 0 {name=MCN2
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MDET
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 940 0 0 {name=MR1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=MR2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 200 0 0 {name=MINV
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 0 0 0 {name=MXS
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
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
w=10u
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=MXP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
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
C {sg13g2_pr/sg13_hv_pmos.sym} -2100 0 0 0 {name=MBP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1650 1100 0 0 {name=MBN
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1190 1100 0 0 {name=MBF
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -2600 0 0 0 {name=MI1P
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -2600 200 0 0 {name=MI1N
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -2600 900 0 0 {name=MI2P
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -2600 1100 0 0 {name=MI2N
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -2520 100 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -2580 300 0 0 {name=l2 lab=vssa}
C {lab_pin.sym} -2520 1000 0 1 {name=l3 lab=sinkb}
C {lab_pin.sym} -2580 800 0 0 {name=l4 lab=vdda}
C {lab_pin.sym} -2160 0 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} -1940 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -1710 1100 0 0 {name=l7 lab=pd}
C {lab_wire.sym} -1860 600 0 0 {name=l8 lab=bn}
C {lab_pin.sym} -1480 0 0 0 {name=l9 lab=ib}
C {lab_wire.sym} -1400 700 0 0 {name=l10 lab=bf1}
C {lab_wire.sym} -1400 860 0 0 {name=l11 lab=bf2}
C {lab_wire.sym} -1400 1020 0 0 {name=l12 lab=bf3}
C {lab_pin.sym} -1250 1100 0 0 {name=l13 lab=pd}
C {lab_wire.sym} -1400 400 0 0 {name=l14 lab=bf}
C {lab_pin.sym} -1020 0 0 0 {name=l15 lab=ib}
C {lab_wire.sym} -940 600 0 0 {name=l16 lab=vcn}
C {lab_wire.sym} -940 1020 0 0 {name=l17 lab=n1}
C {lab_pin.sym} -780 1100 0 0 {name=l18 lab=bn}
C {lab_wire.sym} -700 100 0 0 {name=l19 lab=p1}
C {lab_wire.sym} -700 600 0 0 {name=l20 lab=vcp}
C {lab_pin.sym} -80 0 0 0 {name=l21 lab=ib}
C {lab_wire.sym} -60 120 0 0 {name=l22 lab=tail}
C {lab_wire.sym} -260 500 0 0 {name=l23 lab=fa}
C {lab_wire.sym} 260 500 0 0 {name=l24 lab=fb}
C {lab_pin.sym} -480 200 0 0 {name=l25 lab=vcp}
C {lab_pin.sym} -480 400 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} -520 860 0 0 {name=l27 lab=bf}
C {lab_pin.sym} -320 400 0 1 {name=l28 lab=vssa}
C {lab_wire.sym} -400 100 0 0 {name=l29 lab=pa}
C {lab_wire.sym} -400 700 0 0 {name=l30 lab=fa1}
C {lab_wire.sym} -400 860 0 0 {name=l31 lab=fa2}
C {lab_wire.sym} -400 1020 0 0 {name=l32 lab=fa3}
C {lab_pin.sym} 480 200 0 1 {name=l33 lab=vcp}
C {lab_pin.sym} 480 400 0 1 {name=l34 lab=vcn}
C {lab_pin.sym} 520 860 0 1 {name=l35 lab=bf}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=vssa}
C {lab_wire.sym} 400 100 0 0 {name=l37 lab=pb}
C {lab_wire.sym} 400 700 0 0 {name=l38 lab=fb1}
C {lab_wire.sym} 400 860 0 0 {name=l39 lab=fb2}
C {lab_wire.sym} 400 1020 0 0 {name=l40 lab=fb3}
C {lab_wire.sym} -480 300 0 0 {name=l41 lab=na}
C {lab_pin.sym} 480 0 0 1 {name=l42 lab=na}
C {lab_pin.sym} 600 0 0 0 {name=l43 lab=pdb}
C {lab_pin.sym} 940 0 0 0 {name=l44 lab=gate}
C {lab_pin.sym} 940 880 0 0 {name=l45 lab=bn}
C {lab_wire.sym} 1020 1020 0 0 {name=l46 lab=r1}
C {lab_pin.sym} 1180 0 0 0 {name=l47 lab=sink}
C {lab_pin.sym} 1400 0 0 0 {name=l48 lab=pdb}
C {lab_wire.sym} 1160 500 0 0 {name=l49 lab=xd}
C {lab_pin.sym} 1900 0 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 1180 1100 0 0 {name=l51 lab=bn}
C {lab_pin.sym} 1440 1100 0 0 {name=l52 lab=sinkb}
C {lab_pin.sym} 1680 1100 0 0 {name=l53 lab=pd}
C {lab_wire.sym} 1980 100 0 0 {name=l54 lab=ylim}
C {lab_wire.sym} 1980 600 0 0 {name=l55 lab=y}
