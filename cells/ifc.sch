v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-to-frequency converter} -1560 -920 0 0 0.3 0.3 {}
T {cint 6.875 pF in one MIM} -1425 -330 0 0 0.2 0.2 {}
T {reset switch 240 Ohm,} -1185 -150 0 0 0.2 0.2 {}
T {L 0.6 um for off-leakage} -1185 -135 0 0 0.2 0.2 {}
T {half-size dummy takes} -905 -150 0 0 0.2 0.2 {}
T {back the channel charge} -905 -135 0 0 0.2 0.2 {}
T {pd inverter} -1360 230 0 0 0.2 0.2 {}
T {hold = run low or pd high} -985 230 0 0 0.2 0.2 {}
T {SR latch, reset wins} 295 -770 0 0 0.2 0.2 {}
T {pulse delay, long L into a MIM, about 28 ns} 280 230 0 0 0.2 0.2 {}
T {reset driver, 4 um PMOS into switch gate} -585 230 0 0 0.2 0.2 {}
T {dummy drive after rst, so the dummy opens once the switch is off} -100 150 0 0 0.2 0.2 {}
T {estimated wire load} -685 -230 0 0 0.2 0.2 {}
T {estimated} -165 560 0 0 0.2 0.2 {}
T {wire load} -165 572 0 0 0.2 0.2 {}
T {estimated} -265 -200 0 0 0.2 0.2 {}
T {wire load} -265 -188 0 0 0.2 0.2 {}
T {estimated wire load} 715 -180 0 0 0.2 0.2 {}
T {estimated} 115 -220 0 0 0.2 0.2 {}
T {wire load} 115 -208 0 0 0.2 0.2 {}
T {estimated} 795 560 0 0 0.2 0.2 {}
T {wire load} 795 572 0 0 0.2 0.2 {}
T {estimated wire load} 495 -540 0 0 0.2 0.2 {}
T {estimated wire load} 495 -400 0 0 0.2 0.2 {}
T {estimated} 95 -540 0 0 0.2 0.2 {}
T {wire load} 95 -528 0 0 0.2 0.2 {}
T {estimated} -405 420 0 0 0.2 0.2 {}
T {wire load} -405 432 0 0 0.2 0.2 {}
T {estimated} -865 700 0 0 0.2 0.2 {}
T {wire load} -865 712 0 0 0.2 0.2 {}
T {estimated} -735 470 0 0 0.2 0.2 {}
T {wire load} -735 482 0 0 0.2 0.2 {}
T {estimated} -1165 770 0 0 0.2 0.2 {}
T {wire load} -1165 782 0 0 0.2 0.2 {}
T {estimated} -385 630 0 0 0.2 0.2 {}
T {wire load} -385 642 0 0 0.2 0.2 {}
T {estimated} 75 560 0 0 0.2 0.2 {}
T {wire load} 75 572 0 0 0.2 0.2 {}
T {estimated} 1015 -180 0 0 0.2 0.2 {}
T {wire load} 1015 -168 0 0 0.2 0.2 {}
T {estimated wire load,} 1255 -180 0 0 0.2 0.2 {}
T {30 um to the cell edge} 1255 -168 0 0 0.2 0.2 {}
T {estimated} 575 560 0 0 0.2 0.2 {}
T {wire load} 575 572 0 0 0.2 0.2 {}
C {iopin.sym} -1560 -400 0 1 {name=p1 lab=iin}
C {ipin.sym} -620 -380 0 0 {name=p2 lab=vref}
C {ipin.sym} -1160 440 0 0 {name=p3 lab=run}
C {opin.sym} 1340 -230 0 0 {name=p4 lab=fout}
C {iopin.sym} -380 -380 0 0 {name=p5 lab=ib}
C {ipin.sym} -1560 510 0 0 {name=p6 lab=pd}
C {iopin.sym} -1560 -800 0 1 {name=p7 lab=vdda}
C {iopin.sym} -1560 0 0 1 {name=p8 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} -1440 -250 0 0 {name=XCI model=cap_cmim w=67.65e-6 l=67.65e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1220 -250 0 0 {name=MRST l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -940 -250 0 0 {name=MDUM l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {comparator.sym} -500 -400 0 0 {name=x1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1380 300 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1380 720 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1020 300 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 300 0 0 {name=MP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 580 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 720 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -660 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -520 0 0 {name=MP5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -380 0 0 {name=MP6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -80 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -80 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -80 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -660 0 0 {name=MP7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -520 0 0 {name=MP8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -80 0 0 {name=MN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -80 0 0 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MP9 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 720 0 0 {name=MN9 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=XCT model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 300 0 0 {name=MP10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 720 0 0 {name=MN10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 300 0 0 {name=MP11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 440 0 0 {name=MP12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 720 0 0 {name=MN11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 720 0 0 {name=MN12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 300 0 0 {name=MP13 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 720 0 0 {name=MN13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -380 0 0 {name=MP14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -80 0 0 {name=MN14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -380 0 0 {name=MP15 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -80 0 0 {name=MN15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 300 0 0 {name=MP16 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 720 0 0 {name=MN16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1560 -800 1140 -800 {lab=vdda}
N -1560 0 1240 0 {lab=vssa}
C {lab_pin.sym} -1560 200 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -1560 800 0 0 {name=l2 lab=vssa}
N -1560 200 700 200 {lab=vdda}
N -1560 800 700 800 {lab=vssa}
N -1440 -220 -1440 0 {lab=vssa}
N -1200 -250 -1200 -220 {lab=vssa}
N -1200 -220 -1200 0 {lab=vssa}
N -1200 -280 -1200 -400 {lab=iin}
N -1240 -250 -1260 -250 {lab=rst}
C {lab_pin.sym} -1260 -250 0 0 {name=l3 lab=rst}
N -920 -280 -920 -400 {lab=iin}
N -920 -220 -920 -190 {lab=iin}
N -920 -190 -1040 -190 {lab=iin}
N -1040 -190 -1040 -400 {lab=iin}
N -960 -250 -980 -250 {lab=rstn}
C {lab_pin.sym} -980 -250 0 0 {name=l4 lab=rstn}
N -920 -250 -800 -250 {lab=vssa}
C {lab_pin.sym} -800 -250 0 1 {name=l5 lab=vssa}
N -1560 -400 -1440 -400 {lab=iin}
N -1440 -400 -1200 -400 {lab=iin}
N -1200 -400 -1040 -400 {lab=iin}
N -1040 -400 -920 -400 {lab=iin}
N -920 -400 -700 -400 {lab=iin}
N -700 -400 -580 -400 {lab=iin}
N -1440 -280 -1440 -400 {lab=iin}
N -620 -380 -580 -380 {lab=vref}
N -580 -360 -620 -360 {lab=pd}
C {lab_pin.sym} -620 -360 0 0 {name=l6 lab=pd}
N -420 -380 -380 -380 {lab=ib}
N -420 -360 -400 -360 {lab=vdda}
C {lab_pin.sym} -400 -360 0 1 {name=l7 lab=vdda}
N -420 -340 -400 -340 {lab=vssa}
C {lab_pin.sym} -400 -340 0 1 {name=l8 lab=vssa}
N -420 -400 -300 -400 {lab=cmp}
N -300 -400 -200 -400 {lab=cmp}
C {lab_wire.sym} -360 -400 0 0 {name=l9 lab=cmp}
N -1360 300 -1360 270 {lab=vdda}
N -1360 270 -1360 200 {lab=vdda}
N -1360 720 -1360 750 {lab=vssa}
N -1360 750 -1360 800 {lab=vssa}
N -1400 300 -1420 300 {lab=pd}
N -1420 300 -1420 510 {lab=pd}
N -1420 510 -1420 720 {lab=pd}
N -1420 720 -1400 720 {lab=pd}
N -1360 330 -1360 510 {lab=pdb}
N -1360 510 -1360 690 {lab=pdb}
N -1560 510 -1420 510 {lab=pd}
N -1360 510 -1260 510 {lab=pdb}
N -1260 510 -1260 720 {lab=pdb}
N -1260 720 -1180 720 {lab=pdb}
N -1180 720 -1040 720 {lab=pdb}
C {lab_wire.sym} -1310 510 0 0 {name=l10 lab=pdb}
N -1000 300 -1000 270 {lab=vdda}
N -1000 270 -1000 200 {lab=vdda}
N -800 300 -800 270 {lab=vdda}
N -800 270 -800 200 {lab=vdda}
N -1000 580 -880 580 {lab=vssa}
C {lab_pin.sym} -880 580 0 1 {name=l11 lab=vssa}
N -1000 720 -1000 750 {lab=vssa}
N -1000 750 -1000 800 {lab=vssa}
N -1040 300 -1080 300 {lab=run}
N -1080 300 -1080 440 {lab=run}
N -1080 440 -1080 580 {lab=run}
N -1080 580 -1040 580 {lab=run}
N -1160 440 -1080 440 {lab=run}
N -840 300 -860 300 {lab=pdb}
C {lab_pin.sym} -860 300 0 0 {name=l12 lab=pdb}
N -1000 330 -1000 420 {lab=hold}
N -1000 420 -1000 550 {lab=hold}
N -800 330 -800 420 {lab=hold}
N -800 420 -1000 420 {lab=hold}
N -1000 610 -1000 650 {lab=hold_s}
N -1000 650 -1000 690 {lab=hold_s}
C {lab_wire.sym} -940 650 0 0 {name=l13 lab=hold_s}
N -800 420 -750 420 {lab=hold}
N -750 420 -700 420 {lab=hold}
C {lab_wire.sym} -780 420 0 0 {name=l14 lab=hold}
N 280 -660 280 -690 {lab=vdda}
N 280 -690 280 -800 {lab=vdda}
N 280 -520 400 -520 {lab=vdda}
C {lab_pin.sym} 400 -520 0 1 {name=l15 lab=vdda}
N 280 -380 400 -380 {lab=vdda}
C {lab_pin.sym} 400 -380 0 1 {name=l16 lab=vdda}
N 440 -80 440 -50 {lab=vssa}
N 440 -50 440 0 {lab=vssa}
N 640 -80 640 -50 {lab=vssa}
N 640 -50 640 0 {lab=vssa}
N 280 -80 280 -50 {lab=vssa}
N 280 -50 280 0 {lab=vssa}
N 240 -660 220 -660 {lab=dly}
C {lab_pin.sym} 220 -660 0 0 {name=l17 lab=dly}
N 240 -520 220 -520 {lab=hold}
C {lab_pin.sym} 220 -520 0 0 {name=l18 lab=hold}
N 400 -80 380 -80 {lab=dly}
C {lab_pin.sym} 380 -80 0 0 {name=l19 lab=dly}
N 600 -80 580 -80 {lab=hold}
C {lab_pin.sym} 580 -80 0 0 {name=l20 lab=hold}
N 280 -630 280 -590 {lab=q_s1}
N 280 -590 280 -550 {lab=q_s1}
N 280 -490 280 -450 {lab=q_s2}
N 280 -450 280 -410 {lab=q_s2}
N 280 -350 280 -230 {lab=q}
N 280 -230 280 -160 {lab=q}
N 280 -160 280 -110 {lab=q}
N 280 -160 440 -160 {lab=q}
N 440 -160 640 -160 {lab=q}
N 440 -160 440 -110 {lab=q}
N 640 -160 640 -110 {lab=q}
N 200 -380 240 -380 {lab=qb}
N 200 -380 200 -300 {lab=qb}
N 200 -300 200 -80 {lab=qb}
N 200 -80 240 -80 {lab=qb}
N -120 -660 -120 -690 {lab=vdda}
N -120 -690 -120 -800 {lab=vdda}
N -120 -520 0 -520 {lab=vdda}
C {lab_pin.sym} 0 -520 0 1 {name=l21 lab=vdda}
N -120 -80 -120 -50 {lab=vssa}
N -120 -50 -120 0 {lab=vssa}
N 40 -80 40 -50 {lab=vssa}
N 40 -50 40 0 {lab=vssa}
N -160 -660 -200 -660 {lab=cmp}
N -200 -660 -200 -400 {lab=cmp}
N -200 -400 -200 -80 {lab=cmp}
N -200 -80 -160 -80 {lab=cmp}
C {lab_pin.sym} -160 -520 0 0 {name=l22 lab=q}
C {lab_pin.sym} 0 -80 0 0 {name=l23 lab=q}
N -120 -630 -120 -590 {lab=qb_s}
N -120 -590 -120 -550 {lab=qb_s}
N -120 -490 -120 -300 {lab=qb}
N -120 -300 -120 -160 {lab=qb}
N -120 -160 -120 -110 {lab=qb}
N 40 -110 40 -160 {lab=qb}
N 40 -160 -120 -160 {lab=qb}
N -120 -300 100 -300 {lab=qb}
N 100 -300 200 -300 {lab=qb}
C {lab_wire.sym} 150 -300 0 0 {name=l24 lab=qb}
N 320 300 320 270 {lab=vdda}
N 320 270 320 200 {lab=vdda}
N 320 720 320 750 {lab=vssa}
N 320 750 320 800 {lab=vssa}
N 280 300 260 300 {lab=q}
N 260 300 260 510 {lab=q}
N 260 510 260 720 {lab=q}
N 260 720 280 720 {lab=q}
N 320 330 320 510 {lab=dn}
N 320 510 320 690 {lab=dn}
N 260 510 220 510 {lab=q}
C {lab_pin.sym} 220 510 0 0 {name=l25 lab=q}
N 320 510 420 510 {lab=dn}
N 420 510 560 510 {lab=dn}
N 560 510 640 510 {lab=dn}
N 420 510 420 570 {lab=dn}
N 420 630 420 800 {lab=vssa}
C {lab_wire.sym} 370 510 0 0 {name=l26 lab=dn}
N 700 300 700 270 {lab=vdda}
N 700 270 700 200 {lab=vdda}
N 700 720 700 750 {lab=vssa}
N 700 750 700 800 {lab=vssa}
N 660 300 640 300 {lab=dn}
N 640 300 640 510 {lab=dn}
N 640 510 640 720 {lab=dn}
N 640 720 660 720 {lab=dn}
N 700 330 700 510 {lab=dly}
N 700 510 700 690 {lab=dly}
N 700 510 780 510 {lab=dly}
N 780 510 820 510 {lab=dly}
C {lab_pin.sym} 820 510 0 1 {name=l27 lab=dly}
N -600 300 -600 270 {lab=vdda}
N -600 270 -600 200 {lab=vdda}
N -600 440 -480 440 {lab=vdda}
C {lab_pin.sym} -480 440 0 1 {name=l28 lab=vdda}
N -440 720 -440 750 {lab=vssa}
N -440 750 -440 800 {lab=vssa}
N -600 720 -600 750 {lab=vssa}
N -600 750 -600 800 {lab=vssa}
N -640 300 -700 300 {lab=hold}
N -700 300 -700 420 {lab=hold}
N -700 420 -700 720 {lab=hold}
N -700 720 -640 720 {lab=hold}
N -640 440 -660 440 {lab=q}
C {lab_pin.sym} -660 440 0 0 {name=l29 lab=q}
N -480 720 -500 720 {lab=q}
C {lab_pin.sym} -500 720 0 0 {name=l30 lab=q}
N -600 330 -600 370 {lab=rstb_s}
N -600 370 -600 410 {lab=rstb_s}
N -600 470 -600 580 {lab=rstb}
N -600 580 -600 690 {lab=rstb}
N -440 690 -440 580 {lab=rstb}
N -440 580 -600 580 {lab=rstb}
N -440 580 -400 580 {lab=rstb}
N -400 580 -320 580 {lab=rstb}
C {lab_wire.sym} -500 580 0 0 {name=l31 lab=rstb}
N -260 300 -260 270 {lab=vdda}
N -260 270 -260 200 {lab=vdda}
N -260 720 -260 750 {lab=vssa}
N -260 750 -260 800 {lab=vssa}
N -300 300 -320 300 {lab=rstb}
N -320 300 -320 510 {lab=rstb}
N -320 510 -320 720 {lab=rstb}
N -320 720 -300 720 {lab=rstb}
N -260 330 -260 510 {lab=rst}
N -260 510 -260 690 {lab=rst}
N -260 510 -180 510 {lab=rst}
N -180 510 -80 510 {lab=rst}
C {lab_wire.sym} -220 510 0 0 {name=l32 lab=rst}
N 940 -380 940 -410 {lab=vdda}
N 940 -410 940 -800 {lab=vdda}
N 940 -80 940 -50 {lab=vssa}
N 940 -50 940 0 {lab=vssa}
N 900 -380 880 -380 {lab=q}
N 880 -380 880 -230 {lab=q}
N 880 -230 880 -80 {lab=q}
N 880 -80 900 -80 {lab=q}
N 940 -350 940 -230 {lab=qn}
N 940 -230 940 -110 {lab=qn}
N 1140 -380 1140 -410 {lab=vdda}
N 1140 -410 1140 -800 {lab=vdda}
N 1140 -80 1140 -50 {lab=vssa}
N 1140 -50 1140 0 {lab=vssa}
N 1100 -380 1080 -380 {lab=qn}
N 1080 -380 1080 -230 {lab=qn}
N 1080 -230 1080 -80 {lab=qn}
N 1080 -80 1100 -80 {lab=qn}
N 1140 -350 1140 -230 {lab=fout}
N 1140 -230 1140 -110 {lab=fout}
N 280 -230 700 -230 {lab=q}
N 700 -230 880 -230 {lab=q}
C {lab_wire.sym} 780 -230 0 0 {name=l33 lab=q}
N 940 -230 1000 -230 {lab=qn}
N 1000 -230 1080 -230 {lab=qn}
C {lab_wire.sym} 1040 -230 0 0 {name=l34 lab=qn}
N 1140 -230 1240 -230 {lab=fout}
N 1240 -230 1340 -230 {lab=fout}
N -20 300 -20 270 {lab=vdda}
N -20 270 -20 200 {lab=vdda}
N -20 720 -20 750 {lab=vssa}
N -20 750 -20 800 {lab=vssa}
N -60 300 -80 300 {lab=rst}
N -80 300 -80 510 {lab=rst}
N -80 510 -80 720 {lab=rst}
N -80 720 -60 720 {lab=rst}
N -20 330 -20 510 {lab=rstn}
N -20 510 -20 690 {lab=rstn}
N -20 510 60 510 {lab=rstn}
N 60 510 100 510 {lab=rstn}
C {lab_pin.sym} 100 510 0 1 {name=l35 lab=rstn}
C {capa.sym} -700 -250 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
N -700 -220 -700 0 {lab=vssa}
N -700 -400 -700 -280 {lab=iin}
C {capa.sym} -180 540 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -180 570 3 0 {name=l36 lab=vssa}
C {capa.sym} -280 -220 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -280 -190 3 0 {name=l37 lab=vssa}
N -200 -250 -280 -250 {lab=cmp}
C {capa.sym} 700 -200 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 -170 3 0 {name=l38 lab=vssa}
C {capa.sym} 100 -240 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 -210 3 0 {name=l39 lab=vssa}
N 100 -300 100 -270 {lab=qb}
C {capa.sym} 780 540 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 570 3 0 {name=l40 lab=vssa}
C {capa.sym} 480 -560 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 -530 3 0 {name=l41 lab=vssa}
N 280 -590 480 -590 {lab=q_s1}
C {lab_wire.sym} 370 -590 0 0 {name=l42 lab=q_s1}
C {capa.sym} 480 -420 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 -390 3 0 {name=l43 lab=vssa}
N 280 -450 480 -450 {lab=q_s2}
C {lab_wire.sym} 370 -450 0 0 {name=l44 lab=q_s2}
C {capa.sym} 80 -560 0 0 {name=Cw9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 80 -530 3 0 {name=l45 lab=vssa}
N -120 -590 80 -590 {lab=qb_s}
C {lab_wire.sym} -30 -590 0 0 {name=l46 lab=qb_s}
C {capa.sym} -420 400 0 0 {name=Cw10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -420 430 3 0 {name=l47 lab=vssa}
N -600 370 -420 370 {lab=rstb_s}
C {lab_wire.sym} -510 370 0 0 {name=l48 lab=rstb_s}
C {capa.sym} -880 680 0 0 {name=Cw11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N -880 710 -880 800 {lab=vssa}
N -1000 650 -880 650 {lab=hold_s}
C {capa.sym} -750 450 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -750 480 3 0 {name=l49 lab=vssa}
C {capa.sym} -1180 750 0 0 {name=Cw13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N -1180 780 -1180 800 {lab=vssa}
C {capa.sym} -400 610 0 0 {name=Cw14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 640 3 0 {name=l50 lab=vssa}
C {capa.sym} 60 540 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 60 570 3 0 {name=l51 lab=vssa}
C {capa.sym} 1000 -200 0 0 {name=Cw16 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 -170 3 0 {name=l52 lab=vssa}
C {capa.sym} 1240 -200 0 0 {name=Cw17 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1240 -170 1240 0 {lab=vssa}
C {capa.sym} 560 540 0 0 {name=Cw18 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 570 3 0 {name=l53 lab=vssa}
