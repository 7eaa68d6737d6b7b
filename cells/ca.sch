v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic.tcl from cells/ca.tcl. Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {ib diode: 1 uA, 2 um fingers as every mirror} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=4u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}
T {tail: 4 uA, gm of the pair against bias noise} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=4u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=tail}
T {pair: 240 um2 for 0.8 mV sigma} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=4u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=x}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=tail}
T {pair: 240 um2 for 0.8 mV sigma} 950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=10u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vssa}
T {load: 160 um2, low gm for offset} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M6 l=10u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=x}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vssa}
T {load: 160 um2, low gm for offset} 1550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=a}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vdda}
T {floating source: 0.5 uA, low for flicker} 50 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=a}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=bp}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=x}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=vdda}
T {floating pair: 0.25 uA} 350 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M9 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=a}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=bn}
C {lab_pin.sym} 620 280 0 1 {name=l35 lab=x}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=vssa}
T {floating pair: 0.25 uA} 650 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=M10 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=x}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 920 280 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=vssa}
T {floating sink: 0.5 uA, equals M7} 950 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=M11 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 1220 280 0 1 {name=l43 lab=nb}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=vdda}
T {nmos bias: 1 uA} 1250 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=M12 l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l45 lab=nb}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1520 280 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1520 250 0 1 {name=l48 lab=vssa}
T {nmos bias diode} 1550 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M13 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=bn}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vdda}
T {nmos stack: 1 uA} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l53 lab=bn}
C {lab_pin.sym} 280 500 0 0 {name=l54 lab=bn}
C {lab_pin.sym} 320 530 0 1 {name=l55 lab=bn1}
C {lab_pin.sym} 320 500 0 1 {name=l56 lab=vssa}
T {replica of floating nmos at 1 uA} 350 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M15 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l57 lab=bn1}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=bn1}
C {lab_pin.sym} 620 530 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 620 500 0 1 {name=l60 lab=vssa}
T {replica of output nmos, 1/6 size} 650 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=M16 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 880 500 0 0 {name=l62 lab=bp1}
C {lab_pin.sym} 920 530 0 1 {name=l63 lab=bp1}
C {lab_pin.sym} 920 500 0 1 {name=l64 lab=vdda}
T {replica of output pmos, 1/6 size} 950 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l65 lab=bp1}
C {lab_pin.sym} 1180 500 0 0 {name=l66 lab=bp}
C {lab_pin.sym} 1220 530 0 1 {name=l67 lab=bp}
C {lab_pin.sym} 1220 500 0 1 {name=l68 lab=vdda}
T {replica of floating pmos at 1 uA} 1250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=M18 l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l69 lab=bp}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 1520 530 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 1520 500 0 1 {name=l72 lab=vssa}
T {pmos stack: 1 uA} 1550 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M19 l=1u w=72u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=a}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=out}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=vdda}
T {output pmos: 9 uA quiescent, 100 uA at 1 V} 50 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=M20 l=1u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l77 lab=out}
C {lab_pin.sym} 280 750 0 0 {name=l78 lab=x}
C {lab_pin.sym} 320 780 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 320 750 0 1 {name=l80 lab=vssa}
T {output nmos: 9 uA quiescent, 100 uA at 1 V} 350 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=M21 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 580 750 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 620 780 0 1 {name=l83 lab=pdb}
C {lab_pin.sym} 620 750 0 1 {name=l84 lab=vdda}
T {pd inverter} 650 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l85 lab=pdb}
C {lab_pin.sym} 880 750 0 0 {name=l86 lab=pd}
C {lab_pin.sym} 920 780 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 920 750 0 1 {name=l88 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=M23 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 1180 750 0 0 {name=l90 lab=pdb}
C {lab_pin.sym} 1220 780 0 1 {name=l91 lab=ib}
C {lab_pin.sym} 1220 750 0 1 {name=l92 lab=vdda}
T {pd: mirror gates off} 1250 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 750 0 0 {name=M24 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 1480 750 0 0 {name=l94 lab=pdb}
C {lab_pin.sym} 1520 780 0 1 {name=l95 lab=a}
C {lab_pin.sym} 1520 750 0 1 {name=l96 lab=vdda}
T {pd: output pmos off} 1550 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M25 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=pdb}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=bp}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l101 lab=x}
C {lab_pin.sym} 280 1000 0 0 {name=l102 lab=pd}
C {lab_pin.sym} 320 1030 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 320 1000 0 1 {name=l104 lab=vssa}
T {pd: output nmos off} 350 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=M27 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l105 lab=nb}
C {lab_pin.sym} 580 1000 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 620 1030 0 1 {name=l107 lab=vssa}
C {lab_pin.sym} 620 1000 0 1 {name=l108 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l109 lab=bn}
C {lab_pin.sym} 880 1000 0 0 {name=l110 lab=pd}
C {lab_pin.sym} 920 1030 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 920 1000 0 1 {name=l112 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l113 lab=out}
C {lab_pin.sym} 1200 1030 0 1 {name=l114 lab=x}
T {Miller: 29 pF in four MIMs, for RE held by the cell alone} 1230 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=C2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l115 lab=out}
C {lab_pin.sym} 1500 1030 0 1 {name=l116 lab=x}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=C3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 1 {name=l117 lab=out}
C {lab_pin.sym} 0 1280 0 1 {name=l118 lab=x}
C {sg13g2_pr/cap_cmim.sym} 300 1250 0 0 {name=C4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1220 0 1 {name=l119 lab=out}
C {lab_pin.sym} 300 1280 0 1 {name=l120 lab=x}
C {capa.sym} 600 1250 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1220 0 1 {name=l121 lab=x}
C {lab_pin.sym} 600 1280 0 1 {name=l122 lab=vssa}
T {estimated wire load} 630 1240 0 0 0.2 0.2 {}
C {capa.sym} 900 1250 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1220 0 1 {name=l123 lab=out}
C {lab_pin.sym} 900 1280 0 1 {name=l124 lab=vssa}
T {estimated wire load} 930 1240 0 0 0.2 0.2 {}
C {capa.sym} 1200 1250 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1220 0 1 {name=l125 lab=tail}
C {lab_pin.sym} 1200 1280 0 1 {name=l126 lab=vssa}
T {estimated wire load} 1230 1240 0 0 0.2 0.2 {}
