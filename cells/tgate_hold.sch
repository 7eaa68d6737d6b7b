v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic.tcl from cells/tgate_hold.tcl. Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=65u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {hold: 86 Ohm at ss, 1.35 V; L 0.6 um leaks 4x less at 0 V than 0.45 um} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}
T {minimum: adds nothing at 1.35 V, and its drain leakage scales with W} 350 -20 0 0 0.2 0.2 {}
