v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic.tcl from cells/ls_up.tcl. Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -160 0 0 {name=p2 lab=out}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outb}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vddd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vssa}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vddd VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=inb}
T {complement on vddd} -60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=vssa}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=vssa}
T {pull-downs: wide for 1.08 V gate drive} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=inb}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=vssa}
T {pull-downs: wide for 1.08 V gate drive} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=y}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=x}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vdda}
T {cross-coupled loads: weak, L 1 um} 950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=x}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=y}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vdda}
T {cross-coupled loads: weak, L 1 um} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=enb}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vdda}
T {en inverter} 1550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l23 lab=enb}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=en}
C {lab_pin.sym} 20 280 0 1 {name=l25 lab=vssa}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=vssa}
T {en inverter} 50 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MP4 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 280 250 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 320 280 0 1 {name=l29 lab=out_s}
C {lab_pin.sym} 320 250 0 1 {name=l30 lab=vdda}
T {out = x low and en; 40 um gate load} 350 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MP5 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l31 lab=out_s}
C {lab_pin.sym} 580 250 0 0 {name=l32 lab=x}
C {lab_pin.sym} 620 280 0 1 {name=l33 lab=out}
C {lab_pin.sym} 620 250 0 1 {name=l34 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l35 lab=out}
C {lab_pin.sym} 880 250 0 0 {name=l36 lab=x}
C {lab_pin.sym} 920 280 0 1 {name=l37 lab=vssa}
C {lab_pin.sym} 920 250 0 1 {name=l38 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1180 250 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1220 280 0 1 {name=l41 lab=vssa}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MP6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 1480 250 0 0 {name=l44 lab=y}
C {lab_pin.sym} 1520 280 0 1 {name=l45 lab=outb}
C {lab_pin.sym} 1520 250 0 1 {name=l46 lab=vdda}
T {outb = y low or en low; 40 um gate load} 1550 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MP7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=en}
C {lab_pin.sym} 20 530 0 1 {name=l49 lab=outb}
C {lab_pin.sym} 20 500 0 1 {name=l50 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l51 lab=outb}
C {lab_pin.sym} 280 500 0 0 {name=l52 lab=y}
C {lab_pin.sym} 320 530 0 1 {name=l53 lab=outb_s}
C {lab_pin.sym} 320 500 0 1 {name=l54 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l55 lab=outb_s}
C {lab_pin.sym} 580 500 0 0 {name=l56 lab=en}
C {lab_pin.sym} 620 530 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} 620 500 0 1 {name=l58 lab=vssa}
C {capa.sym} 900 500 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 470 0 1 {name=l59 lab=x}
C {lab_pin.sym} 900 530 0 1 {name=l60 lab=vssa}
T {estimated wire load: latch nodes, 20 um} 930 490 0 0 0.2 0.2 {}
C {capa.sym} 1200 500 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 470 0 1 {name=l61 lab=y}
C {lab_pin.sym} 1200 530 0 1 {name=l62 lab=vssa}
T {estimated wire load: latch nodes, 20 um} 1230 490 0 0 0.2 0.2 {}
C {capa.sym} 1500 500 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 470 0 1 {name=l63 lab=inb}
C {lab_pin.sym} 1500 530 0 1 {name=l64 lab=vssa}
T {estimated wire load} 1530 490 0 0 0.2 0.2 {}
C {capa.sym} 0 750 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 720 0 1 {name=l65 lab=enb}
C {lab_pin.sym} 0 780 0 1 {name=l66 lab=vssa}
T {estimated wire load: 20 um to both output gates} 30 740 0 0 0.2 0.2 {}
C {capa.sym} 300 750 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 720 0 1 {name=l67 lab=out_s}
C {lab_pin.sym} 300 780 0 1 {name=l68 lab=vssa}
T {estimated wire load: shared diffusion in the stack, 1 fF floor} 330 740 0 0 0.2 0.2 {}
C {capa.sym} 600 750 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 720 0 1 {name=l69 lab=outb_s}
C {lab_pin.sym} 600 780 0 1 {name=l70 lab=vssa}
T {estimated wire load: shared diffusion in the stack, 1 fF floor} 630 740 0 0 0.2 0.2 {}
C {capa.sym} 900 750 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 720 0 1 {name=l71 lab=out}
C {lab_pin.sym} 900 780 0 1 {name=l72 lab=vssa}
T {estimated wire load: 30 um to the cell edge} 930 740 0 0 0.2 0.2 {}
C {capa.sym} 1200 750 0 0 {name=Cw8 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 720 0 1 {name=l73 lab=outb}
C {lab_pin.sym} 1200 780 0 1 {name=l74 lab=vssa}
T {estimated wire load: 30 um to the cell edge} 1230 740 0 0 0.2 0.2 {}
