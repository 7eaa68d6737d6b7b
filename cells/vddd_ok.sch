v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vddd detector, ok high while vddd is present} -480 -600 0 0 0.3 0.3 {}
C {iopin.sym} 200 -200 0 1 {name=p1 lab=vddd}
C {opin.sym} 1720 -200 0 0 {name=p2 lab=ok}
C {iopin.sym} -480 -500 0 1 {name=p3 lab=vdda}
C {iopin.sym} -480 500 0 1 {name=p4 lab=vssa}
N -480 -500 1520 -500 {lab=vdda}
N -480 500 1640 500 {lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -420 0 1 {name=MR1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -420 0 -450 {lab=vdda}
N 0 -450 0 -500 {lab=vdda}
N 0 -390 0 -370 {lab=g1}
N 0 -370 0 -330 {lab=g1}
N 0 -370 60 -370 {lab=g1}
N 60 -370 60 -420 {lab=g1}
C {lab_wire.sym} 30 -370 0 0 {name=l1 lab=g1}
T {reference diode,} 80 -480 0 0 0.2 0.2 {}
T {the pull-up copies 0.3 of it} 80 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -300 0 1 {name=MR2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -200 0 1 {name=MR3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -300 0 -330 {lab=g1}
N 0 -270 0 -250 {lab=r2}
N 0 -250 0 -230 {lab=r2}
C {lab_pin.sym} 0 -250 0 0 {name=l2 lab=r2}
N 0 -300 -120 -300 {lab=g1}
N -120 -300 -120 -200 {lab=g1}
N -120 -200 0 -200 {lab=g1}
N 40 -300 60 -300 {lab=g2}
N 60 -300 60 -200 {lab=g2}
N 60 -200 40 -200 {lab=g2}
N 0 -170 0 -150 {lab=g2}
N 0 -150 0 -130 {lab=g2}
N 0 -150 60 -150 {lab=g2}
N 60 -150 60 -200 {lab=g2}
C {lab_wire.sym} 30 -150 0 0 {name=l3 lab=g2}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -100 0 1 {name=MR4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 0 0 1 {name=MR5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -100 0 -130 {lab=g2}
N 0 -70 0 -50 {lab=r4}
N 0 -50 0 -30 {lab=r4}
C {lab_pin.sym} 0 -50 0 0 {name=l4 lab=r4}
N 0 -100 -120 -100 {lab=g2}
N -120 -100 -120 0 {lab=g2}
N -120 0 0 0 {lab=g2}
N 40 -100 60 -100 {lab=g3}
N 60 -100 60 0 {lab=g3}
N 60 0 40 0 {lab=g3}
N 0 30 0 50 {lab=g3}
N 0 50 0 70 {lab=g3}
N 0 50 60 50 {lab=g3}
N 60 50 60 0 {lab=g3}
C {lab_wire.sym} 30 50 0 0 {name=l5 lab=g3}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 100 0 1 {name=MR6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 200 0 1 {name=MR7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 100 0 70 {lab=g3}
N 0 130 0 150 {lab=r6}
N 0 150 0 170 {lab=r6}
C {lab_pin.sym} 0 150 0 0 {name=l6 lab=r6}
N 0 100 -120 100 {lab=g3}
N -120 100 -120 200 {lab=g3}
N -120 200 0 200 {lab=g3}
N 40 100 60 100 {lab=g4}
N 60 100 60 200 {lab=g4}
N 60 200 40 200 {lab=g4}
N 0 230 0 250 {lab=g4}
N 0 250 0 270 {lab=g4}
N 0 250 60 250 {lab=g4}
N 60 250 60 200 {lab=g4}
C {lab_wire.sym} 30 250 0 0 {name=l7 lab=g4}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 300 0 1 {name=MR8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 400 0 1 {name=MR9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 300 0 270 {lab=g4}
N 0 330 0 350 {lab=r8}
N 0 350 0 370 {lab=r8}
C {lab_pin.sym} 0 350 0 0 {name=l8 lab=r8}
N 0 300 -120 300 {lab=g4}
N -120 300 -120 400 {lab=g4}
N -120 400 0 400 {lab=g4}
N 40 300 60 300 {lab=vssa}
N 60 300 60 400 {lab=vssa}
N 60 400 40 400 {lab=vssa}
N 60 400 60 500 {lab=vssa}
N 0 430 0 500 {lab=vssa}
T {four diodes of two 0.3 x 10 um devices,} -460 -230 0 0 0.2 0.2 {}
T {0.1 nA at ss, 11 nA at ff} -460 -215 0 0 0.2 0.2 {}
T {tail, gate on vssa, two devices} -460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -240 -380 0 0 {name=CR model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N -240 -410 -240 -500 {lab=vdda}
N -240 -350 -240 -300 {lab=g1}
N -240 -300 -120 -300 {lab=g1}
T {holds g1, a nanoamp node} -460 -340 0 0 0.2 0.2 {}
T {with no charge stalls} -460 -325 0 0 0.2 0.2 {}
T {the step control} -460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -420 0 0 {name=MU l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 340 -420 340 -450 {lab=vdda}
N 340 -450 340 -500 {lab=vdda}
N 40 -420 60 -420 {lab=g1}
N 60 -420 300 -420 {lab=g1}
N 340 -390 340 -340 {lab=sense}
N 340 -340 340 -230 {lab=sense}
T {pull-up, 0.3 of the reference,} 355 -490 0 0 0.2 0.2 {}
T {sets the falling trip} 355 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -200 0 0 {name=MN l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 -200 340 -170 {lab=vssa}
N 340 -170 340 500 {lab=vssa}
N 200 -200 300 -200 {lab=vddd}
T {sense, 3.3x the keeper sets the rising trip,} 355 -120 0 0 0.2 0.2 {}
T {and beats keeper and pull-up at 1.08 V} 355 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -420 0 0 {name=MK l=10u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 -420 540 -450 {lab=vdda}
N 540 -450 540 -500 {lab=vdda}
N 500 -420 480 -420 {lab=okp}
C {lab_pin.sym} 480 -420 0 0 {name=l9 lab=okp}
N 540 -390 540 -340 {lab=sense}
T {keeper, up to 9 uA while vddd rises,} 555 -490 0 0 0.2 0.2 {}
T {none once ok is high} 555 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 -420 0 0 {name=CS model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
N 760 -450 760 -500 {lab=vdda}
N 760 -390 760 -340 {lab=sense}
N 340 -340 540 -340 {lab=sense}
N 540 -340 760 -340 {lab=sense}
N 760 -340 860 -340 {lab=sense}
N 860 -340 1040 -340 {lab=sense}
C {lab_wire.sym} 440 -340 0 0 {name=l10 lab=sense}
T {14 fF, sense follows vdda up while vddd is absent,} 775 -490 0 0 0.2 0.2 {}
T {then the keeper holds it} 775 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -280 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 -280 1120 -310 {lab=vdda}
N 1120 -310 1120 -500 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -120 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 -120 1120 -90 {lab=vssa}
N 1120 -90 1120 500 {lab=vssa}
N 1080 -280 1060 -280 {lab=sense}
N 1060 -280 1060 -200 {lab=sense}
N 1060 -200 1060 -120 {lab=sense}
N 1060 -120 1080 -120 {lab=sense}
N 1120 -250 1120 -200 {lab=okp}
N 1120 -200 1120 -150 {lab=okp}
N 1040 -340 1040 -200 {lab=sense}
N 1040 -200 1060 -200 {lab=sense}
N 1120 -200 1240 -200 {lab=okp}
N 1240 -200 1260 -200 {lab=okp}
C {lab_wire.sym} 1180 -200 0 0 {name=l11 lab=okp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -280 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 -280 1320 -310 {lab=vdda}
N 1320 -310 1320 -500 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -120 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 -120 1320 -90 {lab=vssa}
N 1320 -90 1320 500 {lab=vssa}
N 1280 -280 1260 -280 {lab=okp}
N 1260 -280 1260 -200 {lab=okp}
N 1260 -200 1260 -120 {lab=okp}
N 1260 -120 1280 -120 {lab=okp}
N 1320 -250 1320 -200 {lab=okn}
N 1320 -200 1320 -150 {lab=okn}
N 1320 -200 1460 -200 {lab=okn}
C {lab_wire.sym} 1390 -200 0 0 {name=l12 lab=okn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -280 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -280 1520 -310 {lab=vdda}
N 1520 -310 1520 -500 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -120 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 -120 1520 -90 {lab=vssa}
N 1520 -90 1520 500 {lab=vssa}
N 1480 -280 1460 -280 {lab=okn}
N 1460 -280 1460 -200 {lab=okn}
N 1460 -200 1460 -120 {lab=okn}
N 1460 -120 1480 -120 {lab=okn}
N 1520 -250 1520 -200 {lab=ok}
N 1520 -200 1520 -150 {lab=ok}
N 1520 -200 1640 -200 {lab=ok}
N 1640 -200 1720 -200 {lab=ok}
T {first inverter strong, so that} 1020 -40 0 0 0.2 0.2 {}
T {okp never hangs on a weak device} 1020 -25 0 0 0.2 0.2 {}
T {en driver, ten shifters} 1420 -40 0 0 0.2 0.2 {}
C {capa.sym} 1640 -140 0 0 {name=Cw1 m=1 value=50f footprint=1206 device="ceramic capacitor"}
N 1640 -200 1640 -170 {lab=ok}
N 1640 -110 1640 500 {lab=vssa}
T {estimated wire load,} 1655 -120 0 0 0.2 0.2 {}
T {en line} 1655 -108 0 0 0.2 0.2 {}
C {capa.sym} 860 -280 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 860 -340 860 -310 {lab=sense}
C {lab_pin.sym} 860 -250 3 0 {name=l13 lab=vssa}
T {estimated wire load} 875 -260 0 0 0.2 0.2 {}
