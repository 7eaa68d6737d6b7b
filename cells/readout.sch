v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {readout core: regulator, pass device and mirror, as drawn in layout/readout.tcl} -320 -360 0 0 0.3 0.3 {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=set}
C {ipin.sym} -240 20 0 0 {name=p2 lab=sense}
C {iopin.sym} 640 20 0 0 {name=p3 lab=force}
C {opin.sym} 640 -180 0 0 {name=p4 lab=iout}
C {ipin.sym} -240 40 0 0 {name=p5 lab=sink}
C {iopin.sym} 200 40 0 0 {name=p6 lab=ib}
C {ipin.sym} -240 80 0 0 {name=p7 lab=pd}
C {iopin.sym} -240 160 0 1 {name=p8 lab=vdda}
C {iopin.sym} -240 200 0 1 {name=p9 lab=vssa}
N -240 0 -80 0 {lab=set}
N -240 20 -80 20 {lab=sense}
N -240 40 -80 40 {lab=sink}
N -240 80 -80 80 {lab=pd}
C {lab_pin.sym} -80 60 0 0 {name=l10 lab=det}
N -240 160 -180 160 {lab=vdda}
N -240 200 -180 200 {lab=vssa}
C {lab_pin.sym} -180 160 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -180 200 0 1 {name=l2 lab=vssa}
C {we_reg.sym} 0 0 0 0 {name=xreg}
T {readout regulator} -40 -60 0 0 0.25 0.25 {}
N 80 0 150 0 {lab=gate}
N 150 0 220 0 {lab=gate}
C {lab_wire.sym} 150 0 0 0 {name=l8 lab=gate}
N 80 40 200 40 {lab=ib}
C {lab_pin.sym} 80 60 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 80 80 0 1 {name=l4 lab=vssa}
N 80 20 160 20 {lab=force}
N 160 20 160 120 {lab=force}
N 160 120 460 120 {lab=force}
N 460 20 460 120 {lab=force}
C {pass_read.sym} 300 0 0 0 {name=xpass}
T {pass device} 260 -60 0 0 0.25 0.25 {}
N 380 20 640 20 {lab=force}
C {lab_pin.sym} 380 40 0 1 {name=l12 lab=rep}
C {lab_pin.sym} 380 60 0 1 {name=l13 lab=det}
N 380 0 440 0 {lab=mirin}
N 440 -200 440 -100 {lab=mirin}
N 440 -100 440 0 {lab=mirin}
C {lab_wire.sym} 440 -100 3 0 {name=l9 lab=mirin}
N 380 -200 440 -200 {lab=mirin}
C {mirror.sym} 300 -200 0 0 {name=xmir}
T {output mirror} 260 -260 0 0 0.25 0.25 {}
N 380 -180 640 -180 {lab=iout}
C {lab_pin.sym} 220 -200 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 380 -160 0 1 {name=l11 lab=rep}
C {lab_pin.sym} 380 -140 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 380 -120 0 1 {name=l7 lab=vssa}
