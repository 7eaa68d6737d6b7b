v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator, cross-coupled load} -1060 -540 0 0 0.3 0.3 {}
C {ipin.sym} -700 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} 160 -200 0 1 {name=p2 lab=inn}
C {opin.sym} 960 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -780 -290 0 1 {name=p4 lab=ib}
C {ipin.sym} -1060 -50 0 0 {name=p5 lab=pd}
C {iopin.sym} -1060 -440 0 1 {name=p6 lab=vdda}
C {iopin.sym} -1060 80 0 1 {name=p7 lab=vssa}
N -1060 -440 840 -440 {lab=vdda}
N -1060 80 840 80 {lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -340 0 1 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -420 -340 -420 -370 {lab=vdda}
N -420 -370 -420 -440 {lab=vdda}
N -420 -310 -420 -290 {lab=ib}
T {1 uA bias diode} -520 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -340 0 0 {name=MT l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -340 -200 -370 {lab=vdda}
N -200 -370 -200 -440 {lab=vdda}
N -200 -310 -200 -260 {lab=tail}
T {5 uA tail, L 2 um for ro} -185 -430 0 0 0.2 0.2 {}
N -380 -340 -320 -340 {lab=ib}
N -320 -340 -240 -340 {lab=ib}
N -780 -290 -720 -290 {lab=ib}
N -720 -290 -660 -290 {lab=ib}
N -660 -290 -420 -290 {lab=ib}
N -420 -290 -320 -290 {lab=ib}
N -320 -290 -320 -340 {lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -200 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 1 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N -480 -230 -480 -260 {lab=tail}
N -480 -260 -200 -260 {lab=tail}
N -200 -260 80 -260 {lab=tail}
N 80 -260 260 -260 {lab=tail}
N 260 -260 260 -230 {lab=tail}
N 80 -230 80 -260 {lab=tail}
C {lab_wire.sym} -340 -260 0 0 {name=l1 lab=tail}
N -480 -200 -360 -200 {lab=vdda}
C {lab_pin.sym} -360 -200 0 1 {name=l2 lab=vdda}
N 80 -200 -40 -200 {lab=vdda}
C {lab_pin.sym} -40 -200 0 0 {name=l3 lab=vdda}
N -700 -120 -520 -120 {lab=inp}
N -520 -120 -520 -200 {lab=inp}
N 120 -200 160 -200 {lab=inn}
T {pair 10 um2, 1.4 mV sigma} -280 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 0 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -480 0 -480 30 {lab=vssa}
N -480 30 -480 80 {lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 1 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 80 0 80 30 {lab=vssa}
N 80 30 80 80 {lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 0 0 1 {name=M3X l=0.5u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 0 -280 30 {lab=vssa}
N -280 30 -280 80 {lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 0 0 0 {name=M4X l=0.5u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -120 0 -120 30 {lab=vssa}
N -120 30 -120 80 {lab=vssa}
N -480 -170 -480 -90 {lab=d1}
N -480 -90 -480 -70 {lab=d1}
N -480 -70 -480 -50 {lab=d1}
N -480 -50 -480 -30 {lab=d1}
N 80 -170 80 -110 {lab=o1}
N 80 -110 80 -70 {lab=o1}
N 80 -70 80 -50 {lab=o1}
N 80 -50 80 -30 {lab=o1}
N -520 0 -540 0 {lab=d1}
N -540 0 -540 -50 {lab=d1}
N -540 -50 -480 -50 {lab=d1}
N 120 0 140 0 {lab=o1}
N 140 0 140 -50 {lab=o1}
N 140 -50 80 -50 {lab=o1}
N -280 -30 -280 -70 {lab=d1}
N -280 -70 -480 -70 {lab=d1}
N -120 -30 -120 -70 {lab=o1}
N -120 -70 80 -70 {lab=o1}
N -240 0 -220 0 {lab=o1}
N -220 0 -220 -110 {lab=o1}
N -220 -110 80 -110 {lab=o1}
N -160 0 -180 0 {lab=d1}
N -180 0 -180 -90 {lab=d1}
N -180 -90 -480 -90 {lab=d1}
C {lab_wire.sym} -400 -90 0 0 {name=l4 lab=d1}
C {lab_wire.sym} 0 -110 0 0 {name=l5 lab=o1}
T {M3, M4 load diodes, low-impedance first stage} -470 100 0 0 0.2 0.2 {}
T {M3X, M4X cross pair 0.9x the diodes, gain without hysteresis} -470 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M5 l=0.5u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 0 540 30 {lab=vssa}
N 540 30 540 80 {lab=vssa}
N 140 -50 260 -50 {lab=o1}
N 260 -50 380 -50 {lab=o1}
N 380 -50 460 -50 {lab=o1}
N 460 -50 460 0 {lab=o1}
N 460 0 500 0 {lab=o1}
T {gain stage 1.8x the o1 diode,} 460 100 0 0 0.2 0.2 {}
T {trips about 1 mV below vref} 460 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -340 0 0 {name=M6 l=2u w=6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 -340 540 -370 {lab=vdda}
N 540 -370 540 -440 {lab=vdda}
N 500 -340 480 -340 {lab=ib}
C {lab_pin.sym} 480 -340 0 0 {name=l6 lab=ib}
T {gain stage load, 3 uA} 555 -430 0 0 0.2 0.2 {}
N 540 -310 540 -120 {lab=o2}
N 540 -120 540 -30 {lab=o2}
N 540 -120 640 -120 {lab=o2}
N 640 -120 720 -120 {lab=o2}
N 720 -120 780 -120 {lab=o2}
C {lab_wire.sym} 600 -120 0 0 {name=l7 lab=o2}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 -340 0 0 {name=MBP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -660 -340 -660 -370 {lab=vdda}
N -660 -370 -660 -440 {lab=vdda}
N -660 -310 -660 -290 {lab=ib}
N -700 -340 -720 -340 {lab=pdb}
C {lab_pin.sym} -720 -340 0 0 {name=l8 lab=pdb}
T {pd clamp} -645 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -340 0 0 {name=MOP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -340 720 -370 {lab=vdda}
N 720 -370 720 -440 {lab=vdda}
N 720 -310 720 -120 {lab=o2}
N 680 -340 660 -340 {lab=pdb}
C {lab_pin.sym} 660 -340 0 0 {name=l9 lab=pdb}
T {pd clamp} 735 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MON l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 0 260 30 {lab=vssa}
N 260 30 260 80 {lab=vssa}
N 260 -30 260 -50 {lab=o1}
N 220 0 200 0 {lab=pd}
C {lab_pin.sym} 200 0 0 0 {name=l10 lab=pd}
T {pd clamp} 190 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 -110 0 0 {name=MIP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -940 -110 -940 -140 {lab=vdda}
N -940 -140 -940 -440 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 10 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -940 10 -940 40 {lab=vssa}
N -940 40 -940 80 {lab=vssa}
N -940 -80 -940 -50 {lab=pdb}
N -940 -50 -940 -20 {lab=pdb}
N -940 -50 -800 -50 {lab=pdb}
N -800 -50 -800 -20 {lab=pdb}
C {lab_pin.sym} -800 -50 0 1 {name=l11 lab=pdb}
N -980 -110 -1000 -110 {lab=pd}
N -1000 -110 -1000 -50 {lab=pd}
N -1000 -50 -1000 10 {lab=pd}
N -1000 10 -980 10 {lab=pd}
N -1060 -50 -1000 -50 {lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -200 0 0 {name=MXP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 840 -200 840 -230 {lab=vdda}
N 840 -230 840 -440 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -40 0 0 {name=MXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 840 -40 840 -10 {lab=vssa}
N 840 -10 840 80 {lab=vssa}
N 800 -200 780 -200 {lab=o2}
N 780 -200 780 -120 {lab=o2}
N 780 -120 780 -40 {lab=o2}
N 780 -40 800 -40 {lab=o2}
N 840 -170 840 -120 {lab=out}
N 840 -120 840 -70 {lab=out}
N 840 -120 960 -120 {lab=out}
T {output inverter,} 855 -260 0 0 0.2 0.2 {}
T {2:1 for hv PMOS} 855 -240 0 0 0.2 0.2 {}
C {capa.sym} 380 10 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 395 30 0 0 0.2 0.2 {}
N 380 -50 380 -20 {lab=o1}
N 380 40 380 80 {lab=vssa}
C {capa.sym} 640 -60 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 655 -40 0 0 0.2 0.2 {}
N 640 -120 640 -90 {lab=o2}
N 640 -30 640 80 {lab=vssa}
C {capa.sym} -620 30 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} -605 50 0 0 0.2 0.2 {}
N -620 0 -620 -50 {lab=d1}
N -620 -50 -540 -50 {lab=d1}
N -620 60 -620 80 {lab=vssa}
C {capa.sym} 260 -200 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 -170 0 0 {name=l12 lab=vssa}
T {estimated wire load} 275 -180 0 0 0.2 0.2 {}
C {capa.sym} -800 10 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load,} -785 30 0 0 0.2 0.2 {}
T {20 um to the clamps} -785 42 0 0 0.2 0.2 {}
N -800 40 -800 80 {lab=vssa}
C {capa.sym} -720 -230 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N -720 -290 -720 -260 {lab=ib}
C {lab_pin.sym} -720 -200 0 0 {name=l13 lab=vssa}
T {estimated wire load,} -705 -210 0 0 0.2 0.2 {}
T {30 um along the bias gates} -705 -198 0 0 0.2 0.2 {}
