v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic.tcl from cells/comparator.tcl. Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {bias: 1 uA diode} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MT l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}
T {tail: 5 uA, L 2 um for ro} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdda}
T {pair: 10 um2, 1.4 mV sigma} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=o1}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdda}
T {pair: 10 um2, 1.4 mV sigma} 950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vssa}
T {load diodes: low-impedance first stage} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=o1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vssa}
T {load diodes: low-impedance first stage} 1550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M3X l=0.5u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=d1}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vssa}
T {cross pair: 0.9 times the diodes, gain without hysteresis} 50 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M4X l=0.5u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=vssa}
T {cross pair: 0.9 times the diodes, gain without hysteresis} 350 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M5 l=0.5u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=o2}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=o1}
C {lab_pin.sym} 620 280 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=vssa}
T {gain stage: 1.8 times the o1 diode, trips about 1 mV below vref} 650 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=M6 l=2u w=6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 920 280 0 1 {name=l39 lab=o2}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=vdda}
T {gain stage load: 3 uA} 950 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MBP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=pdb}
C {lab_pin.sym} 1220 280 0 1 {name=l43 lab=ib}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=vdda}
T {pd clamps: minimum size} 1250 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MOP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} 1520 280 0 1 {name=l47 lab=o2}
C {lab_pin.sym} 1520 250 0 1 {name=l48 lab=vdda}
T {pd clamps: minimum size} 1550 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MON l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=o1}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vssa}
T {pd clamps: minimum size} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MIP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 280 500 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 320 530 0 1 {name=l55 lab=pdb}
C {lab_pin.sym} 320 500 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l57 lab=pdb}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 620 530 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 620 500 0 1 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MXP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 880 500 0 0 {name=l62 lab=o2}
C {lab_pin.sym} 920 530 0 1 {name=l63 lab=out}
C {lab_pin.sym} 920 500 0 1 {name=l64 lab=vdda}
T {output inverter: 2:1 for hv PMOS} 950 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l65 lab=out}
C {lab_pin.sym} 1180 500 0 0 {name=l66 lab=o2}
C {lab_pin.sym} 1220 530 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 1220 500 0 1 {name=l68 lab=vssa}
C {capa.sym} 1500 500 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 470 0 1 {name=l69 lab=o1}
C {lab_pin.sym} 1500 530 0 1 {name=l70 lab=vssa}
T {estimated wire load} 1530 490 0 0 0.2 0.2 {}
C {capa.sym} 0 750 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 720 0 1 {name=l71 lab=o2}
C {lab_pin.sym} 0 780 0 1 {name=l72 lab=vssa}
T {estimated wire load} 30 740 0 0 0.2 0.2 {}
C {capa.sym} 300 750 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 720 0 1 {name=l73 lab=d1}
C {lab_pin.sym} 300 780 0 1 {name=l74 lab=vssa}
T {estimated wire load} 330 740 0 0 0.2 0.2 {}
C {capa.sym} 600 750 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 720 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 600 780 0 1 {name=l76 lab=vssa}
T {estimated wire load} 630 740 0 0 0.2 0.2 {}
C {capa.sym} 900 750 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 720 0 1 {name=l77 lab=pdb}
C {lab_pin.sym} 900 780 0 1 {name=l78 lab=vssa}
T {estimated wire load: 20 um to the clamps} 930 740 0 0 0.2 0.2 {}
C {capa.sym} 1200 750 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 720 0 1 {name=l79 lab=ib}
C {lab_pin.sym} 1200 780 0 1 {name=l80 lab=vssa}
T {estimated wire load: 30 um along the bias gates} 1230 740 0 0 0.2 0.2 {}
