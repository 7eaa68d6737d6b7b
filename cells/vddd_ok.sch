v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rising: W/L 1 against the keeper, cut once ok is high} -60 270 0 0 0.2 0.2 {}
T {falling: W/L 1/67 against the pull-up} 260 270 0 0 0.2 0.2 {}
T {keeper: 3 uA while ok is low, sets the rising trip} 160 -330 0 0 0.2 0.2 {}
T {reference: three diodes of three long devices, 12 nA at ff} 460 -730 0 0 0.2 0.2 {}
T {pull-up: half the reference, a current source} 1060 -1130 0 0 0.2 0.2 {}
T {first inverter: low threshold, weak PMOS} 960 -330 0 0 0.2 0.2 {}
T {en driver: ten shifters} 1560 -330 0 0 0.2 0.2 {}
T {estimated wire load: en line} 1560 270 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=vddd}
C {opin.sym} -240 -360 0 0 {name=p2 lab=ok}
C {iopin.sym} -300 -320 0 1 {name=p3 lab=vdda}
C {iopin.sym} -300 -280 0 1 {name=p4 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sense}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vddd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=strong}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l200 lab=strong}
C {lab_pin.sym} -20 200 0 0 {name=l201 lab=okn}
C {lab_pin.sym} 20 230 0 1 {name=l202 lab=vssa}
C {lab_pin.sym} 20 200 0 1 {name=l203 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MW1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l204 lab=sense}
C {lab_pin.sym} 280 0 0 0 {name=l205 lab=vddd}
C {lab_pin.sym} 320 30 0 1 {name=l206 lab=weak}
C {lab_pin.sym} 320 0 0 1 {name=l207 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MW2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l208 lab=weak}
C {lab_pin.sym} 280 200 0 0 {name=l209 lab=vddd}
C {lab_pin.sym} 320 230 0 1 {name=l210 lab=vssa}
C {lab_pin.sym} 320 200 0 1 {name=l211 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MK l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=okp}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=sense}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -600 0 0 {name=MC1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l100 lab=vdda}
C {lab_pin.sym} 480 -600 0 0 {name=l101 lab=g1}
C {lab_pin.sym} 520 -570 0 1 {name=l102 lab=s1}
C {lab_pin.sym} 520 -600 0 1 {name=l103 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MC2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l104 lab=s1}
C {lab_pin.sym} 480 -400 0 0 {name=l105 lab=g1}
C {lab_pin.sym} 520 -370 0 1 {name=l106 lab=s2}
C {lab_pin.sym} 520 -400 0 1 {name=l107 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MC3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l108 lab=s2}
C {lab_pin.sym} 480 -200 0 0 {name=l109 lab=g1}
C {lab_pin.sym} 520 -170 0 1 {name=l110 lab=g1}
C {lab_pin.sym} 520 -200 0 1 {name=l111 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -600 0 0 {name=MC4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l112 lab=g1}
C {lab_pin.sym} 680 -600 0 0 {name=l113 lab=g2}
C {lab_pin.sym} 720 -570 0 1 {name=l114 lab=s3}
C {lab_pin.sym} 720 -600 0 1 {name=l115 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MC5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l116 lab=s3}
C {lab_pin.sym} 680 -400 0 0 {name=l117 lab=g2}
C {lab_pin.sym} 720 -370 0 1 {name=l118 lab=s4}
C {lab_pin.sym} 720 -400 0 1 {name=l119 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=MC6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l120 lab=s4}
C {lab_pin.sym} 680 -200 0 0 {name=l121 lab=g2}
C {lab_pin.sym} 720 -170 0 1 {name=l122 lab=g2}
C {lab_pin.sym} 720 -200 0 1 {name=l123 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=MC7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l124 lab=g2}
C {lab_pin.sym} 880 -600 0 0 {name=l125 lab=vssa}
C {lab_pin.sym} 920 -570 0 1 {name=l126 lab=s5}
C {lab_pin.sym} 920 -600 0 1 {name=l127 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MC8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l128 lab=s5}
C {lab_pin.sym} 880 -400 0 0 {name=l129 lab=vssa}
C {lab_pin.sym} 920 -370 0 1 {name=l130 lab=s6}
C {lab_pin.sym} 920 -400 0 1 {name=l131 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MC9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l132 lab=s6}
C {lab_pin.sym} 880 -200 0 0 {name=l133 lab=vssa}
C {lab_pin.sym} 920 -170 0 1 {name=l134 lab=vssa}
C {lab_pin.sym} 920 -200 0 1 {name=l135 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 980 -200 0 0 {name=l26 lab=sense}
C {lab_pin.sym} 1020 -170 0 1 {name=l27 lab=okp}
C {lab_pin.sym} 1020 -200 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l29 lab=okp}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 1020 30 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1280 -200 0 0 {name=l34 lab=okp}
C {lab_pin.sym} 1320 -170 0 1 {name=l35 lab=okn}
C {lab_pin.sym} 1320 -200 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l37 lab=okn}
C {lab_pin.sym} 1280 0 0 0 {name=l38 lab=okp}
C {lab_pin.sym} 1320 30 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1320 0 0 1 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1580 -200 0 0 {name=l42 lab=okn}
C {lab_pin.sym} 1620 -170 0 1 {name=l43 lab=ok}
C {lab_pin.sym} 1620 -200 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 lab=ok}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=okn}
C {lab_pin.sym} 1620 30 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1620 0 0 1 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -1000 0 0 {name=MM1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -1030 0 1 {name=l300 lab=vdda}
C {lab_pin.sym} 1080 -1000 0 0 {name=l301 lab=g1}
C {lab_pin.sym} 1120 -970 0 1 {name=l302 lab=m1}
C {lab_pin.sym} 1120 -1000 0 1 {name=l303 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -800 0 0 {name=MM2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 1 {name=l304 lab=m1}
C {lab_pin.sym} 1080 -800 0 0 {name=l305 lab=g1}
C {lab_pin.sym} 1120 -770 0 1 {name=l306 lab=m2}
C {lab_pin.sym} 1120 -800 0 1 {name=l307 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -600 0 0 {name=MM3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l308 lab=m2}
C {lab_pin.sym} 1080 -600 0 0 {name=l309 lab=g1}
C {lab_pin.sym} 1120 -570 0 1 {name=l310 lab=m3}
C {lab_pin.sym} 1120 -600 0 1 {name=l311 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -1000 0 0 {name=MM4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1030 0 1 {name=l312 lab=m3}
C {lab_pin.sym} 1280 -1000 0 0 {name=l313 lab=g1}
C {lab_pin.sym} 1320 -970 0 1 {name=l314 lab=m4}
C {lab_pin.sym} 1320 -1000 0 1 {name=l315 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -800 0 0 {name=MM5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 1 {name=l316 lab=m4}
C {lab_pin.sym} 1280 -800 0 0 {name=l317 lab=g1}
C {lab_pin.sym} 1320 -770 0 1 {name=l318 lab=m5}
C {lab_pin.sym} 1320 -800 0 1 {name=l319 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -600 0 0 {name=MM6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l320 lab=m5}
C {lab_pin.sym} 1280 -600 0 0 {name=l321 lab=g1}
C {lab_pin.sym} 1320 -570 0 1 {name=l322 lab=sense}
C {lab_pin.sym} 1320 -600 0 1 {name=l323 lab=vdda}
C {capa.sym} 1600 340 0 0 {name=Cw1 m=1 value=50f}
C {lab_pin.sym} 1600 310 0 0 {name=l49 lab=ok}
C {lab_pin.sym} 1600 370 0 0 {name=l50 lab=vssa}
