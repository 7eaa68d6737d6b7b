v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cint: 6.875 pF in one MIM} -260 -90 0 0 0.2 0.2 {}
T {reset switch: 240 Ohm, L 0.6 um for off-leakage} -60 110 0 0 0.2 0.2 {}
T {half-size dummy takes back the channel charge} 120 150 0 0 0.2 0.2 {}
T {dummy drive: after rst, so the dummy opens once the switch is off} 3060 570 0 0 0.2 0.2 {}
T {pd inverter} 360 -330 0 0 0.2 0.2 {}
T {hold = run low or pd high} 760 -330 0 0 0.2 0.2 {}
T {SR latch: reset wins} 1360 -330 0 0 0.2 0.2 {}
T {pulse delay: long L into a MIM, about 28 ns} 2160 -330 0 0 0.2 0.2 {}
T {reset driver: 4 um PMOS into switch gate} 2760 -330 0 0 0.2 0.2 {}
T {fout buffer} 3360 -330 0 0 0.2 0.2 {}
T {estimated wire loads} -260 290 0 0 0.2 0.2 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=iin}
C {ipin.sym} -500 -360 0 0 {name=p2 lab=vref}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=run}
C {opin.sym} -440 -280 0 0 {name=p4 lab=fout}
C {iopin.sym} -500 -240 0 1 {name=p5 lab=ib}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=pd}
C {iopin.sym} -500 -160 0 1 {name=p7 lab=vdda}
C {iopin.sym} -500 -120 0 1 {name=p8 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} -200 -20 0 0 {name=XCI model=cap_cmim w=67.65e-6 l=67.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -50 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -200 10 0 0 {name=l2 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MRST l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=iin}
C {lab_pin.sym} -20 60 0 0 {name=l4 lab=rst}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=vssa}
C {lab_pin.sym} 20 60 0 1 {name=l6 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 60 0 0 {name=MDUM l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l142 lab=iin}
C {lab_pin.sym} 140 60 0 0 {name=l143 lab=rstn}
C {lab_pin.sym} 180 90 0 1 {name=l144 lab=iin}
C {lab_pin.sym} 180 60 0 1 {name=l145 lab=vssa}
C {comparator.sym} 100 -200 0 0 {name=x1}
C {lab_pin.sym} 20 -240 0 0 {name=l7 lab=iin}
C {lab_pin.sym} 20 -220 0 0 {name=l8 lab=vref}
C {lab_pin.sym} 180 -200 0 1 {name=l9 lab=cmp}
C {lab_pin.sym} 20 -180 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 -160 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 100 -280 0 1 {name=l12 lab=vdda}
C {lab_pin.sym} 100 -120 0 1 {name=l13 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=pd}
C {lab_pin.sym} 420 -170 0 1 {name=l16 lab=pdb}
C {lab_pin.sym} 420 -200 0 1 {name=l17 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=pdb}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 420 30 0 1 {name=l20 lab=vssa}
C {lab_pin.sym} 420 0 0 1 {name=l21 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 780 -200 0 0 {name=l23 lab=run}
C {lab_pin.sym} 820 -170 0 1 {name=l24 lab=hold}
C {lab_pin.sym} 820 -200 0 1 {name=l25 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 980 -200 0 0 {name=l27 lab=pdb}
C {lab_pin.sym} 1020 -170 0 1 {name=l28 lab=hold}
C {lab_pin.sym} 1020 -200 0 1 {name=l29 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l30 lab=hold}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=run}
C {lab_pin.sym} 820 30 0 1 {name=l32 lab=hold_s}
C {lab_pin.sym} 820 0 0 1 {name=l33 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l34 lab=hold_s}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=pdb}
C {lab_pin.sym} 820 230 0 1 {name=l36 lab=vssa}
C {lab_pin.sym} 820 200 0 1 {name=l37 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 1380 -400 0 0 {name=l39 lab=dly}
C {lab_pin.sym} 1420 -370 0 1 {name=l40 lab=q_s1}
C {lab_pin.sym} 1420 -400 0 1 {name=l41 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MP5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l42 lab=q_s1}
C {lab_pin.sym} 1380 -200 0 0 {name=l43 lab=hold}
C {lab_pin.sym} 1420 -170 0 1 {name=l44 lab=q_s2}
C {lab_pin.sym} 1420 -200 0 1 {name=l45 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l46 lab=q_s2}
C {lab_pin.sym} 1380 0 0 0 {name=l47 lab=qb}
C {lab_pin.sym} 1420 30 0 1 {name=l48 lab=q}
C {lab_pin.sym} 1420 0 0 1 {name=l49 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l50 lab=q}
C {lab_pin.sym} 1380 200 0 0 {name=l51 lab=dly}
C {lab_pin.sym} 1420 230 0 1 {name=l52 lab=vssa}
C {lab_pin.sym} 1420 200 0 1 {name=l53 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l54 lab=q}
C {lab_pin.sym} 1380 400 0 0 {name=l55 lab=hold}
C {lab_pin.sym} 1420 430 0 1 {name=l56 lab=vssa}
C {lab_pin.sym} 1420 400 0 1 {name=l57 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l58 lab=q}
C {lab_pin.sym} 1380 600 0 0 {name=l59 lab=qb}
C {lab_pin.sym} 1420 630 0 1 {name=l60 lab=vssa}
C {lab_pin.sym} 1420 600 0 1 {name=l61 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MP7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} 1780 -200 0 0 {name=l63 lab=cmp}
C {lab_pin.sym} 1820 -170 0 1 {name=l64 lab=qb_s}
C {lab_pin.sym} 1820 -200 0 1 {name=l65 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l66 lab=qb_s}
C {lab_pin.sym} 1780 0 0 0 {name=l67 lab=q}
C {lab_pin.sym} 1820 30 0 1 {name=l68 lab=qb}
C {lab_pin.sym} 1820 0 0 1 {name=l69 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l70 lab=qb}
C {lab_pin.sym} 1780 200 0 0 {name=l71 lab=cmp}
C {lab_pin.sym} 1820 230 0 1 {name=l72 lab=vssa}
C {lab_pin.sym} 1820 200 0 1 {name=l73 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l74 lab=qb}
C {lab_pin.sym} 1780 400 0 0 {name=l75 lab=q}
C {lab_pin.sym} 1820 430 0 1 {name=l76 lab=vssa}
C {lab_pin.sym} 1820 400 0 1 {name=l77 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=MP9 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l78 lab=vdda}
C {lab_pin.sym} 2180 -200 0 0 {name=l79 lab=q}
C {lab_pin.sym} 2220 -170 0 1 {name=l80 lab=dn}
C {lab_pin.sym} 2220 -200 0 1 {name=l81 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MN9 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l82 lab=dn}
C {lab_pin.sym} 2180 0 0 0 {name=l83 lab=q}
C {lab_pin.sym} 2220 30 0 1 {name=l84 lab=vssa}
C {lab_pin.sym} 2220 0 0 1 {name=l85 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2300 200 0 0 {name=XCT model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 170 0 0 {name=l86 lab=dn}
C {lab_pin.sym} 2300 230 0 0 {name=l87 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -200 0 0 {name=MP10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l88 lab=vdda}
C {lab_pin.sym} 2480 -200 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 2520 -170 0 1 {name=l90 lab=dly}
C {lab_pin.sym} 2520 -200 0 1 {name=l91 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=MN10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l92 lab=dly}
C {lab_pin.sym} 2480 0 0 0 {name=l93 lab=dn}
C {lab_pin.sym} 2520 30 0 1 {name=l94 lab=vssa}
C {lab_pin.sym} 2520 0 0 1 {name=l95 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -200 0 0 {name=MP11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l96 lab=vdda}
C {lab_pin.sym} 2780 -200 0 0 {name=l97 lab=hold}
C {lab_pin.sym} 2820 -170 0 1 {name=l98 lab=rstb_s}
C {lab_pin.sym} 2820 -200 0 1 {name=l99 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MP12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l100 lab=rstb_s}
C {lab_pin.sym} 2780 0 0 0 {name=l101 lab=q}
C {lab_pin.sym} 2820 30 0 1 {name=l102 lab=rstb}
C {lab_pin.sym} 2820 0 0 1 {name=l103 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MN11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l104 lab=rstb}
C {lab_pin.sym} 2780 200 0 0 {name=l105 lab=q}
C {lab_pin.sym} 2820 230 0 1 {name=l106 lab=vssa}
C {lab_pin.sym} 2820 200 0 1 {name=l107 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MN12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l108 lab=rstb}
C {lab_pin.sym} 2780 400 0 0 {name=l109 lab=hold}
C {lab_pin.sym} 2820 430 0 1 {name=l110 lab=vssa}
C {lab_pin.sym} 2820 400 0 1 {name=l111 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -200 0 0 {name=MP13 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 1 {name=l112 lab=vdda}
C {lab_pin.sym} 3080 -200 0 0 {name=l113 lab=rstb}
C {lab_pin.sym} 3120 -170 0 1 {name=l114 lab=rst}
C {lab_pin.sym} 3120 -200 0 1 {name=l115 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 0 0 0 {name=MN13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l116 lab=rst}
C {lab_pin.sym} 3080 0 0 0 {name=l117 lab=rstb}
C {lab_pin.sym} 3120 30 0 1 {name=l118 lab=vssa}
C {lab_pin.sym} 3120 0 0 1 {name=l119 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -200 0 0 {name=MP14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 1 {name=l120 lab=vdda}
C {lab_pin.sym} 3380 -200 0 0 {name=l121 lab=q}
C {lab_pin.sym} 3420 -170 0 1 {name=l122 lab=qn}
C {lab_pin.sym} 3420 -200 0 1 {name=l123 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 0 0 0 {name=MN14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l124 lab=qn}
C {lab_pin.sym} 3380 0 0 0 {name=l125 lab=q}
C {lab_pin.sym} 3420 30 0 1 {name=l126 lab=vssa}
C {lab_pin.sym} 3420 0 0 1 {name=l127 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -200 0 0 {name=MP15 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l128 lab=vdda}
C {lab_pin.sym} 3580 -200 0 0 {name=l129 lab=qn}
C {lab_pin.sym} 3620 -170 0 1 {name=l130 lab=fout}
C {lab_pin.sym} 3620 -200 0 1 {name=l131 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MN15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l132 lab=fout}
C {lab_pin.sym} 3580 0 0 0 {name=l133 lab=qn}
C {lab_pin.sym} 3620 30 0 1 {name=l134 lab=vssa}
C {lab_pin.sym} 3620 0 0 1 {name=l135 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 300 0 0 {name=MP16 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 270 0 1 {name=l146 lab=vdda}
C {lab_pin.sym} 3080 300 0 0 {name=l147 lab=rst}
C {lab_pin.sym} 3120 330 0 1 {name=l148 lab=rstn}
C {lab_pin.sym} 3120 300 0 1 {name=l149 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 500 0 0 {name=MN16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 470 0 1 {name=l150 lab=rstn}
C {lab_pin.sym} 3080 500 0 0 {name=l151 lab=rst}
C {lab_pin.sym} 3120 530 0 1 {name=l152 lab=vssa}
C {lab_pin.sym} 3120 500 0 1 {name=l153 lab=vssa}
C {capa.sym} -200 360 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} -200 330 0 0 {name=l136 lab=iin}
C {lab_pin.sym} -200 390 0 0 {name=l137 lab=vssa}
C {capa.sym} -60 360 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} -60 330 0 0 {name=l138 lab=rst}
C {lab_pin.sym} -60 390 0 0 {name=l139 lab=vssa}
C {capa.sym} 80 360 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 80 330 0 0 {name=l140 lab=cmp}
C {lab_pin.sym} 80 390 0 0 {name=l141 lab=vssa}
