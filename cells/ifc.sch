v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic.tcl from cells/ifc.tcl. Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=iin}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=run}
C {opin.sym} -400 -80 0 0 {name=p4 lab=fout}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 0 0 0 {name=p6 lab=pd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=XCI model=cap_cmim w=67.65e-6 l=67.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=iin}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vssa}
T {cint: 6.875 pF in one MIM} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MRST l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=iin}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=rst}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=vssa}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=vssa}
T {reset switch: 240 Ohm, L 0.6 um for off-leakage} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MDUM l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=iin}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=rstn}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=iin}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=vssa}
T {half-size dummy takes back the channel charge} 650 -20 0 0 0.2 0.2 {}
C {comparator.sym} 900 0 0 0 {name=x1}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=iin}
C {lab_pin.sym} 820 20 0 0 {name=l12 lab=vref}
C {lab_pin.sym} 980 0 0 1 {name=l13 lab=cmp}
C {lab_pin.sym} 980 20 0 1 {name=l14 lab=ib}
C {lab_pin.sym} 820 40 0 0 {name=l15 lab=pd}
C {lab_pin.sym} 980 40 0 1 {name=l16 lab=vdda}
C {lab_pin.sym} 980 60 0 1 {name=l17 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 1220 30 0 1 {name=l20 lab=pdb}
C {lab_pin.sym} 1220 0 0 1 {name=l21 lab=vdda}
T {pd inverter} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=pdb}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 1520 30 0 1 {name=l24 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l25 lab=vssa}
T {pd inverter} 1550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} -20 250 0 0 {name=l27 lab=run}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=hold}
C {lab_pin.sym} 20 250 0 1 {name=l29 lab=vdda}
T {hold = run low or pd high} 50 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=pdb}
C {lab_pin.sym} 320 280 0 1 {name=l32 lab=hold}
C {lab_pin.sym} 320 250 0 1 {name=l33 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l34 lab=hold}
C {lab_pin.sym} 580 250 0 0 {name=l35 lab=run}
C {lab_pin.sym} 620 280 0 1 {name=l36 lab=hold_s}
C {lab_pin.sym} 620 250 0 1 {name=l37 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l38 lab=hold_s}
C {lab_pin.sym} 880 250 0 0 {name=l39 lab=pdb}
C {lab_pin.sym} 920 280 0 1 {name=l40 lab=vssa}
C {lab_pin.sym} 920 250 0 1 {name=l41 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 1180 250 0 0 {name=l43 lab=dly}
C {lab_pin.sym} 1220 280 0 1 {name=l44 lab=q_s1}
C {lab_pin.sym} 1220 250 0 1 {name=l45 lab=vdda}
T {SR latch: reset wins} 1250 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MP5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l46 lab=q_s1}
C {lab_pin.sym} 1480 250 0 0 {name=l47 lab=hold}
C {lab_pin.sym} 1520 280 0 1 {name=l48 lab=q_s2}
C {lab_pin.sym} 1520 250 0 1 {name=l49 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MP6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l50 lab=q_s2}
C {lab_pin.sym} -20 500 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 20 530 0 1 {name=l52 lab=q}
C {lab_pin.sym} 20 500 0 1 {name=l53 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l54 lab=q}
C {lab_pin.sym} 280 500 0 0 {name=l55 lab=dly}
C {lab_pin.sym} 320 530 0 1 {name=l56 lab=vssa}
C {lab_pin.sym} 320 500 0 1 {name=l57 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l58 lab=q}
C {lab_pin.sym} 580 500 0 0 {name=l59 lab=hold}
C {lab_pin.sym} 620 530 0 1 {name=l60 lab=vssa}
C {lab_pin.sym} 620 500 0 1 {name=l61 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l62 lab=q}
C {lab_pin.sym} 880 500 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 920 530 0 1 {name=l64 lab=vssa}
C {lab_pin.sym} 920 500 0 1 {name=l65 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MP7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 1180 500 0 0 {name=l67 lab=cmp}
C {lab_pin.sym} 1220 530 0 1 {name=l68 lab=qb_s}
C {lab_pin.sym} 1220 500 0 1 {name=l69 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MP8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l70 lab=qb_s}
C {lab_pin.sym} 1480 500 0 0 {name=l71 lab=q}
C {lab_pin.sym} 1520 530 0 1 {name=l72 lab=qb}
C {lab_pin.sym} 1520 500 0 1 {name=l73 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l74 lab=qb}
C {lab_pin.sym} -20 750 0 0 {name=l75 lab=cmp}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vssa}
C {lab_pin.sym} 20 750 0 1 {name=l77 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l78 lab=qb}
C {lab_pin.sym} 280 750 0 0 {name=l79 lab=q}
C {lab_pin.sym} 320 780 0 1 {name=l80 lab=vssa}
C {lab_pin.sym} 320 750 0 1 {name=l81 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MP9 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l82 lab=vdda}
C {lab_pin.sym} 580 750 0 0 {name=l83 lab=q}
C {lab_pin.sym} 620 780 0 1 {name=l84 lab=dn}
C {lab_pin.sym} 620 750 0 1 {name=l85 lab=vdda}
T {pulse delay: long L into a MIM, about 28 ns} 650 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=MN9 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l86 lab=dn}
C {lab_pin.sym} 880 750 0 0 {name=l87 lab=q}
C {lab_pin.sym} 920 780 0 1 {name=l88 lab=vssa}
C {lab_pin.sym} 920 750 0 1 {name=l89 lab=vssa}
T {pulse delay: long L into a MIM, about 28 ns} 950 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 750 0 0 {name=XCT model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 720 0 1 {name=l90 lab=dn}
C {lab_pin.sym} 1200 780 0 1 {name=l91 lab=vssa}
T {pulse delay: long L into a MIM, about 28 ns} 1230 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 750 0 0 {name=MP10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l92 lab=vdda}
C {lab_pin.sym} 1480 750 0 0 {name=l93 lab=dn}
C {lab_pin.sym} 1520 780 0 1 {name=l94 lab=dly}
C {lab_pin.sym} 1520 750 0 1 {name=l95 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l96 lab=dly}
C {lab_pin.sym} -20 1000 0 0 {name=l97 lab=dn}
C {lab_pin.sym} 20 1030 0 1 {name=l98 lab=vssa}
C {lab_pin.sym} 20 1000 0 1 {name=l99 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MP11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l100 lab=vdda}
C {lab_pin.sym} 280 1000 0 0 {name=l101 lab=hold}
C {lab_pin.sym} 320 1030 0 1 {name=l102 lab=rstb_s}
C {lab_pin.sym} 320 1000 0 1 {name=l103 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MP12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l104 lab=rstb_s}
C {lab_pin.sym} 580 1000 0 0 {name=l105 lab=q}
C {lab_pin.sym} 620 1030 0 1 {name=l106 lab=rstb}
C {lab_pin.sym} 620 1000 0 1 {name=l107 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MN11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l108 lab=rstb}
C {lab_pin.sym} 880 1000 0 0 {name=l109 lab=q}
C {lab_pin.sym} 920 1030 0 1 {name=l110 lab=vssa}
C {lab_pin.sym} 920 1000 0 1 {name=l111 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MN12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l112 lab=rstb}
C {lab_pin.sym} 1180 1000 0 0 {name=l113 lab=hold}
C {lab_pin.sym} 1220 1030 0 1 {name=l114 lab=vssa}
C {lab_pin.sym} 1220 1000 0 1 {name=l115 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MP13 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l116 lab=vdda}
C {lab_pin.sym} 1480 1000 0 0 {name=l117 lab=rstb}
C {lab_pin.sym} 1520 1030 0 1 {name=l118 lab=rst}
C {lab_pin.sym} 1520 1000 0 1 {name=l119 lab=vdda}
T {reset driver: 4 um PMOS into switch gate} 1550 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1250 0 0 {name=MN13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l120 lab=rst}
C {lab_pin.sym} -20 1250 0 0 {name=l121 lab=rstb}
C {lab_pin.sym} 20 1280 0 1 {name=l122 lab=vssa}
C {lab_pin.sym} 20 1250 0 1 {name=l123 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1250 0 0 {name=MP14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l124 lab=vdda}
C {lab_pin.sym} 280 1250 0 0 {name=l125 lab=q}
C {lab_pin.sym} 320 1280 0 1 {name=l126 lab=qn}
C {lab_pin.sym} 320 1250 0 1 {name=l127 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1250 0 0 {name=MN14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l128 lab=qn}
C {lab_pin.sym} 580 1250 0 0 {name=l129 lab=q}
C {lab_pin.sym} 620 1280 0 1 {name=l130 lab=vssa}
C {lab_pin.sym} 620 1250 0 1 {name=l131 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1250 0 0 {name=MP15 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l132 lab=vdda}
C {lab_pin.sym} 880 1250 0 0 {name=l133 lab=qn}
C {lab_pin.sym} 920 1280 0 1 {name=l134 lab=fout}
C {lab_pin.sym} 920 1250 0 1 {name=l135 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1250 0 0 {name=MN15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l136 lab=fout}
C {lab_pin.sym} 1180 1250 0 0 {name=l137 lab=qn}
C {lab_pin.sym} 1220 1280 0 1 {name=l138 lab=vssa}
C {lab_pin.sym} 1220 1250 0 1 {name=l139 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1250 0 0 {name=MP16 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l140 lab=vdda}
C {lab_pin.sym} 1480 1250 0 0 {name=l141 lab=rst}
C {lab_pin.sym} 1520 1280 0 1 {name=l142 lab=rstn}
C {lab_pin.sym} 1520 1250 0 1 {name=l143 lab=vdda}
T {dummy drive: after rst, so the dummy opens once the switch is off} 1550 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MN16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l144 lab=rstn}
C {lab_pin.sym} -20 1500 0 0 {name=l145 lab=rst}
C {lab_pin.sym} 20 1530 0 1 {name=l146 lab=vssa}
C {lab_pin.sym} 20 1500 0 1 {name=l147 lab=vssa}
C {capa.sym} 300 1500 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1470 0 1 {name=l148 lab=iin}
C {lab_pin.sym} 300 1530 0 1 {name=l149 lab=vssa}
T {estimated wire load} 330 1490 0 0 0.2 0.2 {}
C {capa.sym} 600 1500 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1470 0 1 {name=l150 lab=rst}
C {lab_pin.sym} 600 1530 0 1 {name=l151 lab=vssa}
T {estimated wire load} 630 1490 0 0 0.2 0.2 {}
C {capa.sym} 900 1500 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1470 0 1 {name=l152 lab=cmp}
C {lab_pin.sym} 900 1530 0 1 {name=l153 lab=vssa}
T {estimated wire load} 930 1490 0 0 0.2 0.2 {}
C {capa.sym} 1200 1500 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1470 0 1 {name=l154 lab=q}
C {lab_pin.sym} 1200 1530 0 1 {name=l155 lab=vssa}
T {estimated wire load: latch nodes} 1230 1490 0 0 0.2 0.2 {}
C {capa.sym} 1500 1500 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1470 0 1 {name=l156 lab=qb}
C {lab_pin.sym} 1500 1530 0 1 {name=l157 lab=vssa}
T {estimated wire load: latch nodes} 1530 1490 0 0 0.2 0.2 {}
C {capa.sym} 0 1750 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1720 0 1 {name=l158 lab=dly}
C {lab_pin.sym} 0 1780 0 1 {name=l159 lab=vssa}
T {estimated wire load} 30 1740 0 0 0.2 0.2 {}
C {capa.sym} 300 1750 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1720 0 1 {name=l160 lab=q_s1}
C {lab_pin.sym} 300 1780 0 1 {name=l161 lab=vssa}
T {estimated wire load: shared diffusion in the stack, 1 fF floor} 330 1740 0 0 0.2 0.2 {}
C {capa.sym} 600 1750 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1720 0 1 {name=l162 lab=q_s2}
C {lab_pin.sym} 600 1780 0 1 {name=l163 lab=vssa}
T {estimated wire load: shared diffusion in the stack, 1 fF floor} 630 1740 0 0 0.2 0.2 {}
C {capa.sym} 900 1750 0 0 {name=Cw9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1720 0 1 {name=l164 lab=qb_s}
C {lab_pin.sym} 900 1780 0 1 {name=l165 lab=vssa}
T {estimated wire load: shared diffusion in the stack, 1 fF floor} 930 1740 0 0 0.2 0.2 {}
C {capa.sym} 1200 1750 0 0 {name=Cw10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1720 0 1 {name=l166 lab=rstb_s}
C {lab_pin.sym} 1200 1780 0 1 {name=l167 lab=vssa}
T {estimated wire load: shared diffusion in the stack, 1 fF floor} 1230 1740 0 0 0.2 0.2 {}
C {capa.sym} 1500 1750 0 0 {name=Cw11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1720 0 1 {name=l168 lab=hold_s}
C {lab_pin.sym} 1500 1780 0 1 {name=l169 lab=vssa}
T {estimated wire load: shared diffusion in the stack, 1 fF floor} 1530 1740 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1970 0 1 {name=l170 lab=hold}
C {lab_pin.sym} 0 2030 0 1 {name=l171 lab=vssa}
T {estimated wire load: 20 um to the latch and reset driver} 30 1990 0 0 0.2 0.2 {}
C {capa.sym} 300 2000 0 0 {name=Cw13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1970 0 1 {name=l172 lab=pdb}
C {lab_pin.sym} 300 2030 0 1 {name=l173 lab=vssa}
T {estimated wire load} 330 1990 0 0 0.2 0.2 {}
C {capa.sym} 600 2000 0 0 {name=Cw14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1970 0 1 {name=l174 lab=rstb}
C {lab_pin.sym} 600 2030 0 1 {name=l175 lab=vssa}
T {estimated wire load} 630 1990 0 0 0.2 0.2 {}
C {capa.sym} 900 2000 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1970 0 1 {name=l176 lab=rstn}
C {lab_pin.sym} 900 2030 0 1 {name=l177 lab=vssa}
T {estimated wire load: 20 um to the dummy gate} 930 1990 0 0 0.2 0.2 {}
C {capa.sym} 1200 2000 0 0 {name=Cw16 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1970 0 1 {name=l178 lab=qn}
C {lab_pin.sym} 1200 2030 0 1 {name=l179 lab=vssa}
T {estimated wire load} 1230 1990 0 0 0.2 0.2 {}
C {capa.sym} 1500 2000 0 0 {name=Cw17 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1970 0 1 {name=l180 lab=fout}
C {lab_pin.sym} 1500 2030 0 1 {name=l181 lab=vssa}
T {estimated wire load: 30 um to the cell edge} 1530 1990 0 0 0.2 0.2 {}
C {capa.sym} 0 2250 0 0 {name=Cw18 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2220 0 1 {name=l182 lab=dn}
C {lab_pin.sym} 0 2280 0 1 {name=l183 lab=vssa}
T {estimated wire load} 30 2240 0 0 0.2 0.2 {}
