v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic.tcl from cells/mirror.tcl. Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=pd}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI1 l=3.2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {input unit: 4 x 51 um2 for 1 % at 5.5 nA} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MI2 l=3.2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}
T {input unit: 4 x 51 um2 for 1 % at 5.5 nA} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MI3 l=3.2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=x1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdda}
T {input unit: 4 x 51 um2 for 1 % at 5.5 nA} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MI4 l=3.2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdda}
T {input unit: 4 x 51 um2 for 1 % at 5.5 nA} 950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MO1 l=3.2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdda}
T {output unit: same as input unit} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MO2 l=3.2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=x2}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdda}
T {output unit: same as input unit} 1550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MO3 l=3.2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=in}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=x2}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vdda}
T {output unit: same as input unit} 50 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MO4 l=3.2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=in}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=x2}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=vdda}
T {output unit: same as input unit} 350 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MCI l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=x1}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=in}
C {lab_pin.sym} 620 280 0 1 {name=l35 lab=in}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=x1}
T {cascode: W/L 10 x the unit pair, gate on in} 650 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MCO l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=x2}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=in}
C {lab_pin.sym} 920 280 0 1 {name=l39 lab=out}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=x2}
T {cascode: same as input side} 950 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MPD l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=pdb}
C {lab_pin.sym} 1220 280 0 1 {name=l43 lab=in}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=vdda}
T {pd: mirror off, minimum size for leakage} 1250 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1520 280 0 1 {name=l47 lab=pdb}
C {lab_pin.sym} 1520 250 0 1 {name=l48 lab=vdda}
T {pd inverter} 1550 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=pdb}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vssa}
T {pd inverter} 50 480 0 0 0.2 0.2 {}
