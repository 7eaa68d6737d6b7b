v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control amplifier} -160 -220 0 0 0.3 0.3 {}
T {ib diode, 1 uA
2 um fingers
as every mirror} 330 38 0 0 0.2 0.2 {}
T {tail, 4 uA
gm of the pair
against bias noise} 2410 38 0 0 0.2 0.2 {}
T {pair, 240 um2
for 0.8 mV sigma} 2350 262 0 0 0.2 0.2 {}
T {load, 160 um2
low gm for offset} 2345 470 0 0 0.2 0.2 {}
T {floating source
0.5 uA, low
for flicker} 2910 38 0 0 0.2 0.2 {}
T {floating pair
0.25 uA} 2770 258 0 1 0.2 0.2 {}
T {floating pair
0.25 uA} 3030 258 0 0 0.2 0.2 {}
T {floating sink
0.5 uA
equals M7} 2910 478 0 0 0.2 0.2 {}
T {nmos bias, 1 uA} 830 38 0 0 0.2 0.2 {}
T {nb diode} 830 478 0 0 0.2 0.2 {}
T {nmos stack
1 uA} 1130 38 0 0 0.2 0.2 {}
T {replica of
floating nmos
at 1 uA} 1130 258 0 0 0.2 0.2 {}
T {replica of
output nmos
1/6 size} 1130 478 0 0 0.2 0.2 {}
T {replica of
output pmos
1/6 size} 1690 38 0 0 0.2 0.2 {}
T {replica of
floating pmos
at 1 uA} 1690 258 0 0 0.2 0.2 {}
T {pmos stack
1 uA} 1690 478 0 0 0.2 0.2 {}
T {output pmos
9 uA quiescent
100 uA at 1 V} 4170 38 0 0 0.2 0.2 {}
T {output nmos, 9 uA quiescent
100 uA at 1 V} 4280 470 0 0 0.2 0.2 {}
T {pd inverter} -150 250 0 0 0.2 0.2 {}
T {pd, mirror
gates off} 550 38 0 0 0.2 0.2 {}
T {pd, output
pmos off} 3130 38 0 0 0.2 0.2 {}
T {pd, output
nmos off} 3170 478 0 0 0.2 0.2 {}
T {Miller, 29 pF in four MIMs
for RE held by the cell alone} 3320 150 0 0 0.2 0.2 {}
T {estimated
wire load} 2115 235 0 0 0.2 0.2 {}
T {estimated
wire load} 3495 465 0 0 0.2 0.2 {}
T {estimated
wire load} 4515 320 0 0 0.2 0.2 {}
N -160 -100 20 -100 {lab=vdda}
N 20 -100 100 -100 {lab=vdda}
N 100 -100 320 -100 {lab=vdda}
N 320 -100 400 -100 {lab=vdda}
N 400 -100 540 -100 {lab=vdda}
N 540 -100 620 -100 {lab=vdda}
N 620 -100 820 -100 {lab=vdda}
N 820 -100 900 -100 {lab=vdda}
N 900 -100 1120 -100 {lab=vdda}
N 1120 -100 1200 -100 {lab=vdda}
N 1200 -100 1680 -100 {lab=vdda}
N 1680 -100 1800 -100 {lab=vdda}
N 1800 -100 1980 -100 {lab=vdda}
N 1980 -100 2060 -100 {lab=vdda}
N 2060 -100 2400 -100 {lab=vdda}
N 2400 -100 2480 -100 {lab=vdda}
N 2480 -100 2680 -100 {lab=vdda}
N 2680 -100 2900 -100 {lab=vdda}
N 2900 -100 2980 -100 {lab=vdda}
N 2980 -100 3120 -100 {lab=vdda}
N 3120 -100 3200 -100 {lab=vdda}
N 3200 -100 4160 -100 {lab=vdda}
N 4160 -100 4240 -100 {lab=vdda}
N -160 540 20 540 {lab=vssa}
N 20 540 120 540 {lab=vssa}
N 120 540 580 540 {lab=vssa}
N 580 540 680 540 {lab=vssa}
N 680 540 820 540 {lab=vssa}
N 820 540 920 540 {lab=vssa}
N 920 540 1120 540 {lab=vssa}
N 1120 540 1220 540 {lab=vssa}
N 1220 540 1380 540 {lab=vssa}
N 1380 540 1480 540 {lab=vssa}
N 1480 540 1680 540 {lab=vssa}
N 1680 540 1780 540 {lab=vssa}
N 1780 540 2100 540 {lab=vssa}
N 2100 540 2160 540 {lab=vssa}
N 2160 540 2280 540 {lab=vssa}
N 2280 540 2520 540 {lab=vssa}
N 2520 540 2620 540 {lab=vssa}
N 2620 540 2900 540 {lab=vssa}
N 2900 540 3000 540 {lab=vssa}
N 3000 540 3160 540 {lab=vssa}
N 3160 540 3270 540 {lab=vssa}
N 3270 540 3480 540 {lab=vssa}
N 3480 540 4160 540 {lab=vssa}
N 4160 540 4260 540 {lab=vssa}
N 4260 540 4500 540 {lab=vssa}
N 320 -30 320 -100 {lab=vdda}
N 2400 -30 2400 -100 {lab=vdda}
N 2900 -30 2900 -100 {lab=vdda}
N 820 -30 820 -100 {lab=vdda}
N 1120 -30 1120 -100 {lab=vdda}
N 1680 -30 1680 -100 {lab=vdda}
N 4160 -30 4160 -100 {lab=vdda}
N 20 -30 20 -100 {lab=vdda}
N 540 -30 540 -100 {lab=vdda}
N 3120 -30 3120 -100 {lab=vdda}
N 1980 -30 1980 -100 {lab=vdda}
N 320 0 400 0 {lab=vdda}
N 400 0 400 -100 {lab=vdda}
N 2400 0 2480 0 {lab=vdda}
N 2480 0 2480 -100 {lab=vdda}
N 2900 0 2980 0 {lab=vdda}
N 2980 0 2980 -100 {lab=vdda}
N 820 0 900 0 {lab=vdda}
N 900 0 900 -100 {lab=vdda}
N 1120 0 1200 0 {lab=vdda}
N 1200 0 1200 -100 {lab=vdda}
N 4160 0 4240 0 {lab=vdda}
N 4240 0 4240 -100 {lab=vdda}
N 20 0 100 0 {lab=vdda}
N 100 0 100 -100 {lab=vdda}
N 540 0 620 0 {lab=vdda}
N 620 0 620 -100 {lab=vdda}
N 3120 0 3200 0 {lab=vdda}
N 3200 0 3200 -100 {lab=vdda}
N 1980 0 2060 0 {lab=vdda}
N 2060 0 2060 -100 {lab=vdda}
N 1680 0 1800 0 {lab=vdda}
N 1800 0 1800 -100 {lab=vdda}
N 2280 470 2280 540 {lab=vssa}
N 2520 470 2520 540 {lab=vssa}
N 2900 470 2900 540 {lab=vssa}
N 820 470 820 540 {lab=vssa}
N 1120 470 1120 540 {lab=vssa}
N 1680 470 1680 540 {lab=vssa}
N 4160 470 4160 540 {lab=vssa}
N 20 470 20 540 {lab=vssa}
N 3160 470 3160 540 {lab=vssa}
N 580 470 580 540 {lab=vssa}
N 2520 440 2620 440 {lab=vssa}
N 2620 440 2620 540 {lab=vssa}
N 2900 440 3000 440 {lab=vssa}
N 3000 440 3000 540 {lab=vssa}
N 820 440 920 440 {lab=vssa}
N 920 440 920 540 {lab=vssa}
N 1680 440 1780 440 {lab=vssa}
N 1780 440 1780 540 {lab=vssa}
N 4160 440 4260 440 {lab=vssa}
N 4260 440 4260 540 {lab=vssa}
N 20 440 120 440 {lab=vssa}
N 120 440 120 540 {lab=vssa}
N 580 440 680 440 {lab=vssa}
N 680 440 680 540 {lab=vssa}
N 3160 440 3270 440 {lab=vssa}
N 3270 440 3270 540 {lab=vssa}
N 2280 440 2160 440 {lab=vssa}
N 2160 440 2160 540 {lab=vssa}
N -160 220 -60 220 {lab=pd}
N -20 0 -60 0 {lab=pd}
N -60 0 -60 220 {lab=pd}
N -60 220 -60 440 {lab=pd}
N -60 440 -20 440 {lab=pd}
N 20 30 20 220 {lab=pdb}
N 20 220 20 410 {lab=pdb}
N 20 220 80 220 {lab=pdb}
N 280 0 240 0 {lab=ib}
N 240 0 240 120 {lab=ib}
N 240 120 320 120 {lab=ib}
N 320 30 320 120 {lab=ib}
N 320 120 540 120 {lab=ib}
N 540 120 540 30 {lab=ib}
N 200 120 240 120 {lab=ib}
N 500 0 460 0 {lab=pdb}
N 780 0 740 0 {lab=ib}
N 820 30 820 200 {lab=nb}
N 820 200 820 340 {lab=nb}
N 820 340 820 410 {lab=nb}
N 780 440 740 440 {lab=nb}
N 740 440 740 340 {lab=nb}
N 740 340 820 340 {lab=nb}
N 580 410 580 340 {lab=nb}
N 580 340 740 340 {lab=nb}
N 540 440 500 440 {lab=pd}
N 1080 0 1040 0 {lab=ib}
N 1120 30 1120 100 {lab=bn}
N 1120 100 1120 190 {lab=bn}
N 1080 220 1040 220 {lab=bn}
N 1040 220 1040 100 {lab=bn}
N 1040 100 1120 100 {lab=bn}
N 1120 250 1120 340 {lab=bn1}
N 1120 340 1120 410 {lab=bn1}
N 1080 440 1040 440 {lab=bn1}
N 1040 440 1040 340 {lab=bn1}
N 1040 340 1080 340 {lab=bn1}
N 1080 340 1120 340 {lab=bn1}
N 1120 220 1220 220 {lab=vssa}
N 1220 220 1220 440 {lab=vssa}
N 1120 440 1220 440 {lab=vssa}
N 1220 440 1220 540 {lab=vssa}
N 1120 100 1260 100 {lab=bn}
N 1260 100 1380 100 {lab=bn}
N 1380 100 1380 190 {lab=bn}
N 1340 220 1300 220 {lab=pd}
N 1380 250 1380 540 {lab=vssa}
N 1380 220 1480 220 {lab=vssa}
N 1480 220 1480 540 {lab=vssa}
N 1640 0 1600 0 {lab=bp1}
N 1600 0 1600 100 {lab=bp1}
N 1600 100 1680 100 {lab=bp1}
N 1680 30 1680 100 {lab=bp1}
N 1680 100 1680 190 {lab=bp1}
N 1640 220 1600 220 {lab=bp}
N 1600 220 1600 330 {lab=bp}
N 1600 330 1680 330 {lab=bp}
N 1680 250 1680 330 {lab=bp}
N 1680 330 1680 410 {lab=bp}
N 1680 220 1800 220 {lab=vdda}
N 1800 220 1800 0 {lab=vdda}
N 1640 440 1600 440 {lab=nb}
N 1680 330 1800 330 {lab=bp}
N 1800 330 1980 330 {lab=bp}
N 1980 330 1980 30 {lab=bp}
N 1940 0 1900 0 {lab=pdb}
N 2360 0 2320 0 {lab=ib}
N 2400 30 2400 140 {lab=tail}
N 2100 140 2180 140 {lab=tail}
N 2180 140 2280 140 {lab=tail}
N 2280 140 2400 140 {lab=tail}
N 2400 140 2520 140 {lab=tail}
N 2280 190 2280 140 {lab=tail}
N 2520 190 2520 140 {lab=tail}
N 2280 220 2400 220 {lab=tail}
N 2400 220 2520 220 {lab=tail}
N 2400 220 2400 140 {lab=tail}
N 2200 220 2240 220 {lab=inn}
N 2560 220 2600 220 {lab=inp}
N 2100 170 2100 140 {lab=tail}
N 2100 230 2100 540 {lab=vssa}
N 2280 250 2280 330 {lab=d1}
N 2280 330 2280 410 {lab=d1}
N 2320 440 2400 440 {lab=d1}
N 2400 440 2480 440 {lab=d1}
N 2280 330 2340 330 {lab=d1}
N 2340 330 2400 330 {lab=d1}
N 2400 330 2400 440 {lab=d1}
N 2520 250 2520 330 {lab=x}
N 2520 330 2520 410 {lab=x}
N 2860 0 2820 0 {lab=ib}
N 2900 30 2900 120 {lab=a}
N 2780 190 2780 120 {lab=a}
N 2780 120 2900 120 {lab=a}
N 2900 120 3020 120 {lab=a}
N 3020 120 3120 120 {lab=a}
N 3120 120 3300 120 {lab=a}
N 3300 120 4080 120 {lab=a}
N 4080 120 4080 0 {lab=a}
N 4080 0 4120 0 {lab=a}
N 3020 190 3020 120 {lab=a}
N 3120 30 3120 120 {lab=a}
N 3080 0 3040 0 {lab=pdb}
N 2820 220 2860 220 {lab=bp}
N 2980 220 2940 220 {lab=bn}
N 2780 220 2680 220 {lab=vdda}
N 2680 220 2680 -100 {lab=vdda}
N 3020 220 3100 220 {lab=vssa}
N 2520 330 2700 330 {lab=x}
N 2700 330 2780 330 {lab=x}
N 2780 330 2900 330 {lab=x}
N 2900 330 3020 330 {lab=x}
N 3020 330 3160 330 {lab=x}
N 2780 250 2780 330 {lab=x}
N 3020 250 3020 330 {lab=x}
N 2900 410 2900 330 {lab=x}
N 2860 440 2820 440 {lab=nb}
N 3160 410 3160 330 {lab=x}
N 3120 440 3080 440 {lab=pd}
N 3160 330 3380 330 {lab=x}
N 3380 330 3480 330 {lab=x}
N 3480 330 3570 330 {lab=x}
N 3570 330 3760 330 {lab=x}
N 3760 330 3950 330 {lab=x}
N 3950 330 4080 330 {lab=x}
N 4080 330 4080 440 {lab=x}
N 4080 440 4120 440 {lab=x}
N 3380 220 3570 220 {lab=out}
N 3570 220 3760 220 {lab=out}
N 3760 220 3950 220 {lab=out}
N 3950 220 4160 220 {lab=out}
N 4160 220 4500 220 {lab=out}
N 4500 220 4640 220 {lab=out}
N 3380 250 3380 220 {lab=out}
N 3380 310 3380 330 {lab=x}
N 3570 250 3570 220 {lab=out}
N 3570 310 3570 330 {lab=x}
N 3760 250 3760 220 {lab=out}
N 3760 310 3760 330 {lab=x}
N 3950 250 3950 220 {lab=out}
N 3950 310 3950 330 {lab=x}
N 4160 30 4160 220 {lab=out}
N 4160 220 4160 410 {lab=out}
N 3480 390 3480 330 {lab=x}
N 3480 450 3480 540 {lab=vssa}
N 4500 250 4500 220 {lab=out}
N 4500 310 4500 540 {lab=vssa}
C {ipin.sym} 2600 220 0 1 {name=p1 lab=inp}
C {ipin.sym} 2200 220 0 0 {name=p2 lab=inn}
C {opin.sym} 4640 220 0 0 {name=p3 lab=out}
C {iopin.sym} 200 120 0 1 {name=p4 lab=ib}
C {ipin.sym} -160 220 0 0 {name=p5 lab=pd}
C {iopin.sym} -160 -100 0 1 {name=p6 lab=vdda}
C {iopin.sym} -160 540 0 1 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M1
l=4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 0 0 0 {name=M2
l=4u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 220 0 0 {name=M3
l=4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 220 0 1 {name=M4
l=4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 440 0 1 {name=M5
l=10u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 440 0 0 {name=M6
l=10u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 0 0 0 {name=M7
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 220 0 1 {name=M8
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 220 0 0 {name=M9
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 440 0 0 {name=M10
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M11
l=4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 440 0 0 {name=M12
l=10u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=M13
l=4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 220 0 0 {name=M14
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 440 0 0 {name=M15
l=1u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 0 0 0 {name=M16
l=1u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 220 0 0 {name=M17
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 440 0 0 {name=M18
l=10u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4140 0 0 0 {name=M19
l=1u
w=72u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4140 440 0 0 {name=M20
l=1u
w=18u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M21
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M22
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M23
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 0 0 0 {name=M24
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 0 0 0 {name=M25
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 440 0 0 {name=M26
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 440 0 0 {name=M27
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 220 0 0 {name=M28
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3380 280 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3570 280 0 0 {name=C2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3760 280 0 0 {name=C3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3950 280 0 0 {name=C4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {capa.sym} 3480 420 0 0 {name=Cw1 m=1 value=10f}
C {capa.sym} 4500 280 0 0 {name=Cw2 m=1 value=10f}
C {capa.sym} 2100 200 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 80 220 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} 460 0 0 0 {name=l2 lab=pdb}
C {lab_pin.sym} 740 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 500 440 0 0 {name=l4 lab=pd}
C {lab_wire.sym} 820 200 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 1040 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 1300 220 0 0 {name=l7 lab=pd}
C {lab_wire.sym} 1260 100 0 0 {name=l8 lab=bn}
C {lab_wire.sym} 1080 340 0 0 {name=l9 lab=bn1}
C {lab_pin.sym} 1600 440 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1900 0 0 0 {name=l11 lab=pdb}
C {lab_wire.sym} 1800 330 0 0 {name=l12 lab=bp}
C {lab_wire.sym} 1600 100 0 0 {name=l13 lab=bp1}
C {lab_pin.sym} 2320 0 0 0 {name=l14 lab=ib}
C {lab_wire.sym} 2180 140 0 0 {name=l15 lab=tail}
C {lab_wire.sym} 2340 330 0 0 {name=l16 lab=d1}
C {lab_pin.sym} 2820 0 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 3040 0 0 0 {name=l18 lab=pdb}
C {lab_wire.sym} 3300 120 0 0 {name=l19 lab=a}
C {lab_pin.sym} 2860 220 0 1 {name=l20 lab=bp}
C {lab_pin.sym} 2940 220 0 0 {name=l21 lab=bn}
C {lab_pin.sym} 3100 220 0 1 {name=l22 lab=vssa}
C {lab_pin.sym} 2820 440 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 3080 440 0 0 {name=l24 lab=pd}
C {lab_wire.sym} 2700 330 0 0 {name=l25 lab=x}
