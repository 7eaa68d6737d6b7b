v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Down shifter, vdda logic to vddd} -140 -180 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=in}
C {opin.sym} 360 0 0 0 {name=p2 lab=out}
C {iopin.sym} -140 -120 0 1 {name=p3 lab=vddd}
C {iopin.sym} -140 120 0 1 {name=p4 lab=vssa}
N -140 -120 20 -120 {lab=vddd}
N -140 120 140 120 {lab=vssa}
N -120 0 -60 0 {lab=in}
N -60 -60 -60 0 {lab=in}
N -60 0 -60 60 {lab=in}
N -60 -60 -20 -60 {lab=in}
N -60 60 -20 60 {lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -120 20 -90 {lab=vddd}
N 20 -90 20 -60 {lab=vddd}
T {hv inverter on vddd} 90 -110 0 0 0.25 0.25 {}
T {wide for 1.08 V gate drive} 90 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 60 20 90 {lab=vssa}
N 20 90 20 120 {lab=vssa}
N 20 -30 20 0 {lab=mid}
N 20 0 20 30 {lab=mid}
N 20 0 140 0 {lab=mid}
N 140 0 220 0 {lab=mid}
C {lab_wire.sym} 180 0 0 0 {name=l1 lab=mid}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 0 0 0 {name=x1 VDD=vddd VSS=vssa prefix=sg13g2_}
N 300 0 360 0 {lab=out}
C {capa.sym} 140 60 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 140 0 140 30 {lab=mid}
N 140 90 140 120 {lab=vssa}
T {estimated wire load} 190 50 0 0 0.2 0.2 {}
