v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic.tcl from cells/bias.tcl. Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=pd}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=ib_ca}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=ib_rd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=ib_hd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=ib_cmp}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {cascode diode: sets the output drains} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=10u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vssa}
T {mirror diode: 80 um2, long L} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=ib_ca}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=m1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vssa}
T {cascode} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=10u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=m1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vssa}
T {1 uA, 1.3 % sigma} 950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=ib_rd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=m2}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M6 l=10u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=m2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=ib_hd}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=m3}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M8 l=10u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=m3}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=ib_cmp}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 620 280 0 1 {name=l35 lab=m5}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=M12 l=10u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=m5}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=n1}
C {lab_pin.sym} 920 280 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=ibias}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 1220 280 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=vssa}
T {pd: gates to vssa} 1250 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1520 280 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1520 250 0 1 {name=l48 lab=vssa}
C {capa.sym} 0 500 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 470 0 1 {name=l49 lab=ibias}
C {lab_pin.sym} 0 530 0 1 {name=l50 lab=vssa}
T {estimated wire load} 30 490 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 470 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 300 530 0 1 {name=l52 lab=vssa}
T {estimated wire load} 330 490 0 0 0.2 0.2 {}
