v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic.tcl from cells/ls_down.tcl. Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vddd}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {hv inverter on vddd: wide PMOS for 1.08 V gate drive} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vssa}
T {hv inverter on vddd: wide PMOS for 1.08 V gate drive} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=x1 VDD=vddd VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 560 0 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 640 0 0 1 {name=l10 lab=out}
C {capa.sym} 900 0 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 900 30 0 1 {name=l12 lab=vssa}
T {estimated wire load} 930 -10 0 0 0.2 0.2 {}
