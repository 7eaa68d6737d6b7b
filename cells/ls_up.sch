v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Up shifter, vddd logic to vdda, with enable} -300 -460 0 0 0.3 0.3 {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=in}
C {opin.sym} 1220 -40 0 0 {name=p2 lab=out}
C {opin.sym} 1740 -110 0 0 {name=p3 lab=outb}
C {ipin.sym} 480 -70 0 0 {name=p4 lab=en}
C {iopin.sym} -300 160 0 1 {name=p5 lab=vddd}
C {iopin.sym} -300 -360 0 1 {name=p6 lab=vdda}
C {iopin.sym} -300 240 0 1 {name=p7 lab=vssa}
N -300 -360 1520 -360 {lab=vdda}
N -300 240 1660 240 {lab=vssa}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -120 100 0 0 {name=x1 VDD=vddd VSS=vssa prefix=sg13g2_}
N -200 40 -200 100 {lab=in}
N -200 100 -160 100 {lab=in}
N -80 100 240 100 {lab=inb}
N 240 100 340 100 {lab=inb}
N 340 100 340 40 {lab=inb}
N 340 40 360 40 {lab=inb}
C {lab_wire.sym} 120 100 0 0 {name=l1 lab=inb}
T {complement on vddd} -180 140 0 0 0.2 0.2 {}
T {supply of x1} -280 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 40 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 40 0 70 {lab=vssa}
N 0 70 0 240 {lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 40 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 40 400 70 {lab=vssa}
N 400 70 400 240 {lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -240 0 1 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -240 0 -270 {lab=vdda}
N 0 -270 0 -360 {lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -240 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -240 400 -270 {lab=vdda}
N 400 -270 400 -360 {lab=vdda}
N -300 40 -200 40 {lab=in}
N -200 40 -40 40 {lab=in}
N 0 -210 0 -150 {lab=x}
N 0 -150 0 -110 {lab=x}
N 0 -110 0 10 {lab=x}
N 400 -210 400 -170 {lab=y}
N 400 -170 400 -110 {lab=y}
N 400 -110 400 10 {lab=y}
N 40 -240 80 -240 {lab=y}
N 80 -240 80 -170 {lab=y}
N 80 -170 400 -170 {lab=y}
N 360 -240 320 -240 {lab=x}
N 320 -240 320 -150 {lab=x}
N 320 -150 0 -150 {lab=x}
C {lab_wire.sym} 40 -150 0 0 {name=l2 lab=x}
C {lab_wire.sym} 360 -170 0 0 {name=l3 lab=y}
T {weak cross-coupled loads, L 1 um} -190 -330 0 0 0.2 0.2 {}
T {pull-downs wide for 1.08 V gate drive} -20 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -180 0 0 {name=MP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 -180 600 -210 {lab=vdda}
N 600 -210 600 -360 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 40 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 40 600 70 {lab=vssa}
N 600 70 600 240 {lab=vssa}
N 560 -180 540 -180 {lab=en}
N 540 -180 540 -70 {lab=en}
N 540 -70 540 40 {lab=en}
N 540 40 560 40 {lab=en}
N 480 -70 540 -70 {lab=en}
N 600 -150 600 -70 {lab=enb}
N 600 -70 600 10 {lab=enb}
T {en inverter} 615 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -300 0 0 {name=MP4 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 880 -300 880 -330 {lab=vdda}
N 880 -330 880 -360 {lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -140 0 0 {name=MP5 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 880 -140 980 -140 {lab=vdda}
C {lab_pin.sym} 980 -140 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 40 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 40 880 70 {lab=vssa}
N 880 70 880 240 {lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 40 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1040 40 1040 70 {lab=vssa}
N 1040 70 1040 240 {lab=vssa}
N 600 -70 700 -70 {lab=enb}
N 700 -70 700 -300 {lab=enb}
N 700 -300 840 -300 {lab=enb}
C {lab_wire.sym} 660 -70 0 0 {name=l5 lab=enb}
N 880 -270 880 -220 {lab=out_s}
N 880 -220 880 -170 {lab=out_s}
N 880 -110 880 -40 {lab=out}
N 880 -40 880 10 {lab=out}
N 880 -40 1040 -40 {lab=out}
N 1040 -40 1040 10 {lab=out}
N 1040 -40 1160 -40 {lab=out}
N 1160 -40 1220 -40 {lab=out}
N 840 -140 820 -140 {lab=x}
N 820 -140 820 -50 {lab=x}
N 820 -50 820 40 {lab=x}
N 820 40 840 40 {lab=x}
N 820 -50 780 -50 {lab=x}
C {lab_pin.sym} 780 -50 0 0 {name=l6 lab=x}
N 1000 40 980 40 {lab=enb}
C {lab_pin.sym} 980 40 0 0 {name=l7 lab=enb}
T {out = x low and en, 40 um gate load} 895 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -200 0 0 {name=MP6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1360 -200 1360 -230 {lab=vdda}
N 1360 -230 1360 -360 {lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=MP7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -200 1520 -230 {lab=vdda}
N 1520 -230 1520 -360 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 0 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1360 0 1480 0 {lab=vssa}
C {lab_pin.sym} 1480 0 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 140 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1360 140 1360 170 {lab=vssa}
N 1360 170 1360 240 {lab=vssa}
N 1360 -170 1360 -110 {lab=outb}
N 1360 -110 1360 -30 {lab=outb}
N 1520 -170 1520 -110 {lab=outb}
N 1520 -110 1360 -110 {lab=outb}
N 1520 -110 1660 -110 {lab=outb}
N 1660 -110 1740 -110 {lab=outb}
N 1360 30 1360 70 {lab=outb_s}
N 1360 70 1360 110 {lab=outb_s}
N 1320 -200 1300 -200 {lab=y}
N 1300 -200 1300 -100 {lab=y}
N 1300 -100 1300 0 {lab=y}
N 1300 0 1320 0 {lab=y}
N 1300 -100 1260 -100 {lab=y}
C {lab_pin.sym} 1260 -100 0 0 {name=l9 lab=y}
N 1480 -200 1460 -200 {lab=en}
C {lab_pin.sym} 1460 -200 0 0 {name=l10 lab=en}
N 1320 140 1300 140 {lab=en}
C {lab_pin.sym} 1300 140 0 0 {name=l11 lab=en}
T {outb = y low or en low, 40 um gate load} 1375 -420 0 0 0.2 0.2 {}
C {capa.sym} 100 -80 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 0 -110 100 -110 {lab=x}
C {lab_pin.sym} 100 -50 0 0 {name=l12 lab=vssa}
C {capa.sym} 300 -80 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 400 -110 300 -110 {lab=y}
C {lab_pin.sym} 300 -50 0 1 {name=l13 lab=vssa}
T {estimated wire load,} 130 -40 0 0 0.2 0.2 {}
T {latch nodes, 20 um} 130 -28 0 0 0.2 0.2 {}
C {capa.sym} 240 130 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 240 160 240 240 {lab=vssa}
T {estimated wire load} 255 150 0 0 0.2 0.2 {}
C {capa.sym} 700 -10 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 700 -70 700 -40 {lab=enb}
N 700 20 700 240 {lab=vssa}
T {estimated wire load,} 715 10 0 0 0.2 0.2 {}
T {20 um to both gates} 715 22 0 0 0.2 0.2 {}
C {capa.sym} 1080 -190 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 880 -220 1080 -220 {lab=out_s}
C {lab_wire.sym} 930 -220 0 0 {name=l14 lab=out_s}
C {lab_pin.sym} 1080 -160 3 0 {name=l15 lab=vssa}
T {estimated wire load} 1095 -170 0 0 0.2 0.2 {}
C {capa.sym} 1460 100 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 1360 70 1460 70 {lab=outb_s}
C {lab_wire.sym} 1410 70 0 0 {name=l16 lab=outb_s}
N 1460 130 1460 240 {lab=vssa}
T {estimated wire load} 1475 120 0 0 0.2 0.2 {}
C {capa.sym} 1160 -10 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1160 20 1160 240 {lab=vssa}
T {estimated wire load,} 1175 10 0 0 0.2 0.2 {}
T {30 um to the cell edge} 1175 22 0 0 0.2 0.2 {}
C {capa.sym} 1660 -80 0 0 {name=Cw8 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1660 -50 1660 240 {lab=vssa}
T {estimated wire load,} 1675 -60 0 0 0.2 0.2 {}
T {30 um to the cell edge} 1675 -48 0 0 0.2 0.2 {}
