v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complement on vddd} -60 -330 0 0 0.2 0.2 {}
T {pull-downs: wide for 1.08 V gate drive} 160 110 0 0 0.2 0.2 {}
T {cross-coupled loads: weak, L 1 um} 160 -330 0 0 0.2 0.2 {}
T {en inverter} 760 -330 0 0 0.2 0.2 {}
T {out = x low and en; 40 um gate load} 1160 -330 0 0 0.2 0.2 {}
T {outb = y low or en low; 40 um gate load} 1760 -330 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {opin.sym} -240 -360 0 0 {name=p2 lab=out}
C {opin.sym} -240 -320 0 0 {name=p3 lab=outb}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=en}
C {iopin.sym} -300 -240 0 1 {name=p5 lab=vddd}
C {iopin.sym} -300 -200 0 1 {name=p6 lab=vdda}
C {iopin.sym} -300 -160 0 1 {name=p7 lab=vssa}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -200 0 0 {name=x1 VDD=vddd VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} -40 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 40 -200 0 1 {name=l2 lab=inb}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=vssa}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=inb}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=vssa}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 180 -200 0 0 {name=l12 lab=y}
C {lab_pin.sym} 220 -170 0 1 {name=l13 lab=x}
C {lab_pin.sym} 220 -200 0 1 {name=l14 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 380 -200 0 0 {name=l16 lab=x}
C {lab_pin.sym} 420 -170 0 1 {name=l17 lab=y}
C {lab_pin.sym} 420 -200 0 1 {name=l18 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 780 -200 0 0 {name=l20 lab=en}
C {lab_pin.sym} 820 -170 0 1 {name=l21 lab=enb}
C {lab_pin.sym} 820 -200 0 1 {name=l22 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=enb}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=en}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=vssa}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MP4 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1180 -400 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 1220 -370 0 1 {name=l29 lab=out_s}
C {lab_pin.sym} 1220 -400 0 1 {name=l30 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP5 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l31 lab=out_s}
C {lab_pin.sym} 1180 -200 0 0 {name=l32 lab=x}
C {lab_pin.sym} 1220 -170 0 1 {name=l33 lab=out}
C {lab_pin.sym} 1220 -200 0 1 {name=l34 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l35 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l36 lab=x}
C {lab_pin.sym} 1220 30 0 1 {name=l37 lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l38 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1380 0 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1420 30 0 1 {name=l41 lab=vssa}
C {lab_pin.sym} 1420 0 0 1 {name=l42 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MP6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 1780 -200 0 0 {name=l44 lab=y}
C {lab_pin.sym} 1820 -170 0 1 {name=l45 lab=outb}
C {lab_pin.sym} 1820 -200 0 1 {name=l46 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MP7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 1980 -200 0 0 {name=l48 lab=en}
C {lab_pin.sym} 2020 -170 0 1 {name=l49 lab=outb}
C {lab_pin.sym} 2020 -200 0 1 {name=l50 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l51 lab=outb}
C {lab_pin.sym} 1780 0 0 0 {name=l52 lab=y}
C {lab_pin.sym} 1820 30 0 1 {name=l53 lab=outb_s}
C {lab_pin.sym} 1820 0 0 1 {name=l54 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l55 lab=outb_s}
C {lab_pin.sym} 1780 200 0 0 {name=l56 lab=en}
C {lab_pin.sym} 1820 230 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} 1820 200 0 1 {name=l58 lab=vssa}
