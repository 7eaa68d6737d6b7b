v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic.tcl from cells/pass_read.tcl. Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=gate}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=src}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=drn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=src}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=drn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=src}
T {readout pass: 24 uA at 0.2 V drop} 50 -20 0 0 0.2 0.2 {}
