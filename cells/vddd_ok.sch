v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic.tcl from cells/vddd_ok.tcl. Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vddd}
C {opin.sym} -400 -160 0 0 {name=p2 lab=ok}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vdda}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MR1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=g1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {reference diode: the pull-up copies 0.3 of it} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MR2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=g1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=g2}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=r2}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=g1}
T {four diodes of two 0.3 x 10 um devices: 0.1 nA at ss, 11 nA at ff} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MR3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=r2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=g2}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=g2}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=g1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MR4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=g2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=g3}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=r4}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=g2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MR5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=r4}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=g3}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=g3}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=g2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MR6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=g3}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=g4}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=r6}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=g3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MR7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=r6}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=g4}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=g4}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=g3}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MR8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=g4}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=vssa}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=r8}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=g4}
T {tail: gate on vssa, two devices} 350 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MR9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=r8}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=vssa}
C {lab_pin.sym} 620 280 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=CR model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 900 280 0 1 {name=l38 lab=g1}
T {holds g1: a nanoamp node with no charge stalls the step control} 930 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MU l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 1180 250 0 0 {name=l40 lab=g1}
C {lab_pin.sym} 1220 280 0 1 {name=l41 lab=sense}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=vdda}
T {pull-up: 0.3 of the reference, sets the falling trip} 1250 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=MN l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l43 lab=sense}
C {lab_pin.sym} 1480 250 0 0 {name=l44 lab=vddd}
C {lab_pin.sym} 1520 280 0 1 {name=l45 lab=vssa}
C {lab_pin.sym} 1520 250 0 1 {name=l46 lab=vssa}
T {sense: 3.3 times the keeper sets the rising trip, and beats keeper and pull-up at 1.08 V} 1550 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MK l=10u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=okp}
C {lab_pin.sym} 20 530 0 1 {name=l49 lab=sense}
C {lab_pin.sym} 20 500 0 1 {name=l50 lab=vdda}
T {keeper: up to 9 uA while vddd rises, none once ok is high} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CS model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 300 530 0 1 {name=l52 lab=sense}
T {14 fF: sense follows vdda up while vddd is absent, then the keeper holds it} 330 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=sense}
C {lab_pin.sym} 620 530 0 1 {name=l55 lab=okp}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=vdda}
T {first inverter: strong, so that okp never hangs on a weak device} 650 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l57 lab=okp}
C {lab_pin.sym} 880 500 0 0 {name=l58 lab=sense}
C {lab_pin.sym} 920 530 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 920 500 0 1 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=okp}
C {lab_pin.sym} 1220 530 0 1 {name=l63 lab=okn}
C {lab_pin.sym} 1220 500 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l65 lab=okn}
C {lab_pin.sym} 1480 500 0 0 {name=l66 lab=okp}
C {lab_pin.sym} 1520 530 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 1520 500 0 1 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} -20 750 0 0 {name=l70 lab=okn}
C {lab_pin.sym} 20 780 0 1 {name=l71 lab=ok}
C {lab_pin.sym} 20 750 0 1 {name=l72 lab=vdda}
T {en driver: ten shifters} 50 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l73 lab=ok}
C {lab_pin.sym} 280 750 0 0 {name=l74 lab=okn}
C {lab_pin.sym} 320 780 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 320 750 0 1 {name=l76 lab=vssa}
T {en driver: ten shifters} 350 730 0 0 0.2 0.2 {}
C {capa.sym} 600 750 0 0 {name=Cw1 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 720 0 1 {name=l77 lab=ok}
C {lab_pin.sym} 600 780 0 1 {name=l78 lab=vssa}
T {estimated wire load: en line} 630 740 0 0 0.2 0.2 {}
C {capa.sym} 900 750 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 720 0 1 {name=l79 lab=sense}
C {lab_pin.sym} 900 780 0 1 {name=l80 lab=vssa}
T {estimated wire load} 930 740 0 0 0.2 0.2 {}
