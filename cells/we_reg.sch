v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic.tcl from cells/we_reg.tcl. Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=set}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=sense}
C {opin.sym} -400 -120 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=sink}
C {iopin.sym} -400 0 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 40 0 0 {name=p7 lab=pd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {ib diode: 1 uA} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MT l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}
T {tail: 2 uA} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MA l=5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=fa}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=tail}
T {pair: 200 um2; more area slows the sense node into the readout loop} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MB l=5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=set}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=fb}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=tail}
T {pair: 200 um2; more area slows the sense node into the readout loop} 950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNA1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=fa}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=bf}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=fa1}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vssa}
T {folding stack: 2 uA, W/L 1/4 in strong inversion for low gm/Id} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MNA2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=fa1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=bf}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=fa2}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vssa}
T {folding stack} 1550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNA3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=fa2}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=bf}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=fa3}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vssa}
T {folding stack} 50 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MNA4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=fa3}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=bf}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=vssa}
T {folding stack: 400 um2 in all} 350 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MNB1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=fb}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=bf}
C {lab_pin.sym} 620 280 0 1 {name=l35 lab=fb1}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=vssa}
T {folding stack: same as the a side} 650 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MNB2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=fb1}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=bf}
C {lab_pin.sym} 920 280 0 1 {name=l39 lab=fb2}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=vssa}
T {folding stack} 950 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MNB3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=fb2}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=bf}
C {lab_pin.sym} 1220 280 0 1 {name=l43 lab=fb3}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=vssa}
T {folding stack} 1250 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=MNB4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l45 lab=fb3}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=bf}
C {lab_pin.sym} 1520 280 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1520 250 0 1 {name=l48 lab=vssa}
T {folding stack: 400 um2 in all} 1550 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MCA l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=na}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=vcn}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=fa}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vssa}
T {n cascode: weak inversion, L 4u for ro} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MCB l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l53 lab=gate}
C {lab_pin.sym} 280 500 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 320 530 0 1 {name=l55 lab=fb}
C {lab_pin.sym} 320 500 0 1 {name=l56 lab=vssa}
T {n cascode: weak inversion, L 4u for ro} 350 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MPA l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l57 lab=pa}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=vcp}
C {lab_pin.sym} 620 530 0 1 {name=l59 lab=na}
C {lab_pin.sym} 620 500 0 1 {name=l60 lab=vdda}
T {p cascode: weak inversion, L 2u for ro} 650 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MPB l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l61 lab=pb}
C {lab_pin.sym} 880 500 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 920 530 0 1 {name=l63 lab=gate}
C {lab_pin.sym} 920 500 0 1 {name=l64 lab=vdda}
T {p cascode: weak inversion, L 2u for ro} 950 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MTA l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 1180 500 0 0 {name=l66 lab=na}
C {lab_pin.sym} 1220 530 0 1 {name=l67 lab=pa}
C {lab_pin.sym} 1220 500 0 1 {name=l68 lab=vdda}
T {load: 1 uA, 100 um2; L 5u, since at 8u or more the mirror pole makes the loop ring while it slews} 1250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MTB l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=na}
C {lab_pin.sym} 1520 530 0 1 {name=l71 lab=pb}
C {lab_pin.sym} 1520 500 0 1 {name=l72 lab=vdda}
T {load: 1 uA, 100 um2; L 5u, since at 8u or more the mirror pole makes the loop ring while it slews} 1550 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MF1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=ib}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=bn}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=vdda}
T {feed: 0.5 uA} 50 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=MND l=8u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l77 lab=bn}
C {lab_pin.sym} 280 750 0 0 {name=l78 lab=bn}
C {lab_pin.sym} 320 780 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 320 750 0 1 {name=l80 lab=vssa}
T {bn diode: 0.5 uA for the sink and cascode bias} 350 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MF3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 580 750 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 620 780 0 1 {name=l83 lab=bf}
C {lab_pin.sym} 620 750 0 1 {name=l84 lab=vdda}
T {feed: 0.5 uA} 650 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=MNF1 l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l85 lab=bf}
C {lab_pin.sym} 880 750 0 0 {name=l86 lab=bf}
C {lab_pin.sym} 920 780 0 1 {name=l87 lab=bf1}
C {lab_pin.sym} 920 750 0 1 {name=l88 lab=vssa}
T {folding replica: 1/4 of a stack} 950 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=MNF2 l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l89 lab=bf1}
C {lab_pin.sym} 1180 750 0 0 {name=l90 lab=bf}
C {lab_pin.sym} 1220 780 0 1 {name=l91 lab=bf2}
C {lab_pin.sym} 1220 750 0 1 {name=l92 lab=vssa}
T {folding replica} 1250 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=MNF3 l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l93 lab=bf2}
C {lab_pin.sym} 1480 750 0 0 {name=l94 lab=bf}
C {lab_pin.sym} 1520 780 0 1 {name=l95 lab=bf3}
C {lab_pin.sym} 1520 750 0 1 {name=l96 lab=vssa}
T {folding replica} 1550 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNF4 l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=bf3}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=bf}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=vssa}
T {folding replica} 50 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MF2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 280 1000 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 320 1030 0 1 {name=l103 lab=vcn}
C {lab_pin.sym} 320 1000 0 1 {name=l104 lab=vdda}
T {feed: 0.5 uA} 350 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MCN1 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l105 lab=vcn}
C {lab_pin.sym} 580 1000 0 0 {name=l106 lab=vcn}
C {lab_pin.sym} 620 1030 0 1 {name=l107 lab=n1}
C {lab_pin.sym} 620 1000 0 1 {name=l108 lab=vssa}
T {vcn: cascode density} 650 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MCN2 l=10u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l109 lab=n1}
C {lab_pin.sym} 880 1000 0 0 {name=l110 lab=vcn}
C {lab_pin.sym} 920 1030 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 920 1000 0 1 {name=l112 lab=vssa}
T {vcn: folding drain near 0.45 V, above the stack Vdsat} 950 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MNS l=8u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l113 lab=vcp}
C {lab_pin.sym} 1180 1000 0 0 {name=l114 lab=bn}
C {lab_pin.sym} 1220 1030 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 1220 1000 0 1 {name=l116 lab=vssa}
T {vcp sink: 0.5 uA} 1250 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MCP1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l117 lab=p1}
C {lab_pin.sym} 1480 1000 0 0 {name=l118 lab=vcp}
C {lab_pin.sym} 1520 1030 0 1 {name=l119 lab=vcp}
C {lab_pin.sym} 1520 1000 0 1 {name=l120 lab=vdda}
T {vcp: cascode density} 1550 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=MCP2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} -20 1250 0 0 {name=l122 lab=vcp}
C {lab_pin.sym} 20 1280 0 1 {name=l123 lab=p1}
C {lab_pin.sym} 20 1250 0 1 {name=l124 lab=vdda}
T {vcp: load drain near 0.3 V} 50 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1250 0 0 {name=MDET l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 280 1250 0 0 {name=l126 lab=gate}
C {lab_pin.sym} 320 1280 0 1 {name=l127 lab=xd}
C {lab_pin.sym} 320 1250 0 1 {name=l128 lab=vdda}
T {sink detector: W/L 16, trips below 0.1 nA of hold pass} 350 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1250 0 0 {name=MR1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l129 lab=xd}
C {lab_pin.sym} 580 1250 0 0 {name=l130 lab=bn}
C {lab_pin.sym} 620 1280 0 1 {name=l131 lab=r1}
C {lab_pin.sym} 620 1250 0 1 {name=l132 lab=vssa}
T {detector reference: few nA} 650 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1250 0 0 {name=MR2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l133 lab=r1}
C {lab_pin.sym} 880 1250 0 0 {name=l134 lab=bn}
C {lab_pin.sym} 920 1280 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 920 1250 0 1 {name=l136 lab=vssa}
T {detector reference: few nA} 950 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1250 0 0 {name=MLIM l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l137 lab=vdda}
C {lab_pin.sym} 1180 1250 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 1220 1280 0 1 {name=l139 lab=ylim}
C {lab_pin.sym} 1220 1250 0 1 {name=l140 lab=vdda}
T {sink drive limit: 1 uA} 1250 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1250 0 0 {name=MINV l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l141 lab=ylim}
C {lab_pin.sym} 1480 1250 0 0 {name=l142 lab=xd}
C {lab_pin.sym} 1520 1280 0 1 {name=l143 lab=y}
C {lab_pin.sym} 1520 1250 0 1 {name=l144 lab=vdda}
T {sink drive switch: long L for leakage} 1550 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MXS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l145 lab=vdda}
C {lab_pin.sym} -20 1500 0 0 {name=l146 lab=sink}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=xd}
C {lab_pin.sym} 20 1500 0 1 {name=l148 lab=vdda}
T {sink off: detector held high, so no node floats between two off devices} 50 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1500 0 0 {name=MYD l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l149 lab=y}
C {lab_pin.sym} 280 1500 0 0 {name=l150 lab=y}
C {lab_pin.sym} 320 1530 0 1 {name=l151 lab=vssa}
C {lab_pin.sym} 320 1500 0 1 {name=l152 lab=vssa}
T {sink diode} 350 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MSINK l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l153 lab=out}
C {lab_pin.sym} 580 1500 0 0 {name=l154 lab=y}
C {lab_pin.sym} 620 1530 0 1 {name=l155 lab=vssa}
C {lab_pin.sym} 620 1500 0 1 {name=l156 lab=vssa}
T {sink: 10 x diode, 11 uA, long L for leakage} 650 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=MYB l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l157 lab=y}
C {lab_pin.sym} 880 1500 0 0 {name=l158 lab=bn}
C {lab_pin.sym} 920 1530 0 1 {name=l159 lab=vssa}
C {lab_pin.sym} 920 1500 0 1 {name=l160 lab=vssa}
T {sink gate bleed: holds y at vssa} 950 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MYS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l161 lab=y}
C {lab_pin.sym} 1180 1500 0 0 {name=l162 lab=sinkb}
C {lab_pin.sym} 1220 1530 0 1 {name=l163 lab=vssa}
C {lab_pin.sym} 1220 1500 0 1 {name=l164 lab=vssa}
T {sink disable} 1250 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1500 0 0 {name=MYP l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l165 lab=y}
C {lab_pin.sym} 1480 1500 0 0 {name=l166 lab=pd}
C {lab_pin.sym} 1520 1530 0 1 {name=l167 lab=vssa}
C {lab_pin.sym} 1520 1500 0 1 {name=l168 lab=vssa}
T {pd: sink off} 1550 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1750 0 0 {name=MXP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l169 lab=vdda}
C {lab_pin.sym} -20 1750 0 0 {name=l170 lab=pdb}
C {lab_pin.sym} 20 1780 0 1 {name=l171 lab=xd}
C {lab_pin.sym} 20 1750 0 1 {name=l172 lab=vdda}
T {pd: detector high} 50 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1750 0 0 {name=MGP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1720 0 1 {name=l173 lab=vdda}
C {lab_pin.sym} 280 1750 0 0 {name=l174 lab=pdb}
C {lab_pin.sym} 320 1780 0 1 {name=l175 lab=gate}
C {lab_pin.sym} 320 1750 0 1 {name=l176 lab=vdda}
T {pd: pass off, long L against leakage} 350 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1750 0 0 {name=MBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l177 lab=vdda}
C {lab_pin.sym} 580 1750 0 0 {name=l178 lab=pdb}
C {lab_pin.sym} 620 1780 0 1 {name=l179 lab=ib}
C {lab_pin.sym} 620 1750 0 1 {name=l180 lab=vdda}
T {pd: p mirrors off} 650 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1750 0 0 {name=MBN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l181 lab=bn}
C {lab_pin.sym} 880 1750 0 0 {name=l182 lab=pd}
C {lab_pin.sym} 920 1780 0 1 {name=l183 lab=vssa}
C {lab_pin.sym} 920 1750 0 1 {name=l184 lab=vssa}
T {pd: n mirrors off} 950 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1750 0 0 {name=MBF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l185 lab=bf}
C {lab_pin.sym} 1180 1750 0 0 {name=l186 lab=pd}
C {lab_pin.sym} 1220 1780 0 1 {name=l187 lab=vssa}
C {lab_pin.sym} 1220 1750 0 1 {name=l188 lab=vssa}
T {pd: folding off} 1250 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1750 0 0 {name=MI1P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 1 {name=l189 lab=vdda}
C {lab_pin.sym} 1480 1750 0 0 {name=l190 lab=pd}
C {lab_pin.sym} 1520 1780 0 1 {name=l191 lab=pdb}
C {lab_pin.sym} 1520 1750 0 1 {name=l192 lab=vdda}
T {pd inverter} 1550 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MI1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l193 lab=pdb}
C {lab_pin.sym} -20 2000 0 0 {name=l194 lab=pd}
C {lab_pin.sym} 20 2030 0 1 {name=l195 lab=vssa}
C {lab_pin.sym} 20 2000 0 1 {name=l196 lab=vssa}
T {pd inverter} 50 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2000 0 0 {name=MI2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l197 lab=vdda}
C {lab_pin.sym} 280 2000 0 0 {name=l198 lab=sink}
C {lab_pin.sym} 320 2030 0 1 {name=l199 lab=sinkb}
C {lab_pin.sym} 320 2000 0 1 {name=l200 lab=vdda}
T {sink inverter} 350 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MI2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l201 lab=sinkb}
C {lab_pin.sym} 580 2000 0 0 {name=l202 lab=sink}
C {lab_pin.sym} 620 2030 0 1 {name=l203 lab=vssa}
C {lab_pin.sym} 620 2000 0 1 {name=l204 lab=vssa}
T {sink inverter} 650 1980 0 0 0.2 0.2 {}
