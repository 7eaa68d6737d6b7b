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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sense}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vddd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=strong}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {rising: W/L 1 against the keeper, cut once ok is high} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=strong}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=okn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MW1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=sense}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vddd}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=weak}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vssa}
T {falling: W/L 1/67 against the pull-up} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MW2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=weak}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vddd}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MK l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=okp}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=sense}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdda}
T {keeper: 3 uA while ok is low, sets the rising trip} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MC1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=g1}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdda}
T {reference: three diodes of three long devices, 12 nA at ff} 1550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MC2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=s1}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=g1}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MC3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=g1}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=g1}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MC4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=g1}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=g2}
C {lab_pin.sym} 620 280 0 1 {name=l35 lab=s3}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MC5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=s3}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=g2}
C {lab_pin.sym} 920 280 0 1 {name=l39 lab=s4}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MC6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=s4}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=g2}
C {lab_pin.sym} 1220 280 0 1 {name=l43 lab=g2}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MC7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l45 lab=g2}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=vssa}
C {lab_pin.sym} 1520 280 0 1 {name=l47 lab=s5}
C {lab_pin.sym} 1520 250 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MC8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=s5}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=vssa}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=s6}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MC9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l53 lab=s6}
C {lab_pin.sym} 280 500 0 0 {name=l54 lab=vssa}
C {lab_pin.sym} 320 530 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 320 500 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MM1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=g1}
C {lab_pin.sym} 620 530 0 1 {name=l59 lab=m1}
C {lab_pin.sym} 620 500 0 1 {name=l60 lab=vdda}
T {pull-up: half the reference, a current source} 650 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MM2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l61 lab=m1}
C {lab_pin.sym} 880 500 0 0 {name=l62 lab=g1}
C {lab_pin.sym} 920 530 0 1 {name=l63 lab=m2}
C {lab_pin.sym} 920 500 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MM3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l65 lab=m2}
C {lab_pin.sym} 1180 500 0 0 {name=l66 lab=g1}
C {lab_pin.sym} 1220 530 0 1 {name=l67 lab=m3}
C {lab_pin.sym} 1220 500 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MM4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l69 lab=m3}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=g1}
C {lab_pin.sym} 1520 530 0 1 {name=l71 lab=m4}
C {lab_pin.sym} 1520 500 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MM5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=m4}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=g1}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=m5}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=MM6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l77 lab=m5}
C {lab_pin.sym} 280 750 0 0 {name=l78 lab=g1}
C {lab_pin.sym} 320 780 0 1 {name=l79 lab=sense}
C {lab_pin.sym} 320 750 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MP1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 580 750 0 0 {name=l82 lab=sense}
C {lab_pin.sym} 620 780 0 1 {name=l83 lab=okp}
C {lab_pin.sym} 620 750 0 1 {name=l84 lab=vdda}
T {first inverter: low threshold, weak PMOS} 650 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l85 lab=okp}
C {lab_pin.sym} 880 750 0 0 {name=l86 lab=sense}
C {lab_pin.sym} 920 780 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 920 750 0 1 {name=l88 lab=vssa}
T {first inverter: low threshold, weak PMOS} 950 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 1180 750 0 0 {name=l90 lab=okp}
C {lab_pin.sym} 1220 780 0 1 {name=l91 lab=okn}
C {lab_pin.sym} 1220 750 0 1 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l93 lab=okn}
C {lab_pin.sym} 1480 750 0 0 {name=l94 lab=okp}
C {lab_pin.sym} 1520 780 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 1520 750 0 1 {name=l96 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=okn}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=ok}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=vdda}
T {en driver: ten shifters} 50 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l101 lab=ok}
C {lab_pin.sym} 280 1000 0 0 {name=l102 lab=okn}
C {lab_pin.sym} 320 1030 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 320 1000 0 1 {name=l104 lab=vssa}
T {en driver: ten shifters} 350 980 0 0 0.2 0.2 {}
C {capa.sym} 600 1000 0 0 {name=Cw1 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 970 0 1 {name=l105 lab=ok}
C {lab_pin.sym} 600 1030 0 1 {name=l106 lab=vssa}
T {estimated wire load: en line} 630 990 0 0 0.2 0.2 {}
