v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 1 uA diode} -40 -330 0 0 0.2 0.2 {}
T {tail: 5 uA, L 2 um for ro} 160 -330 0 0 0.2 0.2 {}
T {pair: 10 um2, 1.4 mV sigma} 360 -130 0 0 0.2 0.2 {}
T {load: short L, fast first pole} 360 70 0 0 0.2 0.2 {}
T {gain stage: 2x load W, small gate on o1} 760 70 0 0 0.2 0.2 {}
T {gain stage load: 3 uA} 760 -330 0 0 0.2 0.2 {}
T {snap: 0.25 uA into o1 once o2 falls} 960 -470 0 0 0.2 0.2 {}
T {pd clamps: minimum size} 1160 -330 0 0 0.2 0.2 {}
T {output inverter: 2:1 for hv PMOS} 1560 -130 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -240 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -280 0 1 {name=p4 lab=ib}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=pd}
C {iopin.sym} -300 -200 0 1 {name=p6 lab=vdda}
C {iopin.sym} -300 -160 0 1 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MT l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 620 -170 0 1 {name=l15 lab=o1}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=o1}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=o2}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MH1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 980 -400 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 1020 -370 0 1 {name=l63 lab=hy}
C {lab_pin.sym} 1020 -400 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MH2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l65 lab=hy}
C {lab_pin.sym} 980 -200 0 0 {name=l66 lab=o2}
C {lab_pin.sym} 1020 -170 0 1 {name=l67 lab=o1}
C {lab_pin.sym} 1020 -200 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M6 l=2u w=6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 780 -400 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 820 -370 0 1 {name=l31 lab=o2}
C {lab_pin.sym} 820 -400 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MBP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1180 -400 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 1220 -370 0 1 {name=l35 lab=ib}
C {lab_pin.sym} 1220 -400 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MOP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 1220 -170 0 1 {name=l39 lab=o2}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MON l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=o1}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MIP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1380 -200 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1420 -170 0 1 {name=l47 lab=pdb}
C {lab_pin.sym} 1420 -200 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=pdb}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1420 30 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MXP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1580 -200 0 0 {name=l54 lab=o2}
C {lab_pin.sym} 1620 -170 0 1 {name=l55 lab=out}
C {lab_pin.sym} 1620 -200 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=o2}
C {lab_pin.sym} 1620 30 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 1620 0 0 1 {name=l60 lab=vssa}
