cell bias

port ibias inout
port pd in
port ib_ca inout
port ib_rd inout
port ib_hd inout
port ib_cmp inout
port vdda inout
port vssa inout

# reference
nmos M1 -w 4u -l 2u -d ibias -g ibias -s n1 -b vssa -why "cascode diode: sets the output drains"
nmos M2 -w 8u -l 10u -ng 2 -d n1 -g n1 -s vssa -b vssa -why "mirror diode: 80 um2, long L"

# cascoded outputs
nmos M3 -w 4u -l 2u -d ib_ca -g ibias -s m1 -b vssa -why "cascode"
nmos M4 -w 8u -l 10u -ng 2 -d m1 -g n1 -s vssa -b vssa -why "1 uA, 1.3 % sigma"
nmos M5 -w 4u -l 2u -d ib_rd -g ibias -s m2 -b vssa
nmos M6 -w 8u -l 10u -ng 2 -d m2 -g n1 -s vssa -b vssa
nmos M7 -w 4u -l 2u -d ib_hd -g ibias -s m3 -b vssa
nmos M8 -w 8u -l 10u -ng 2 -d m3 -g n1 -s vssa -b vssa
nmos M11 -w 4u -l 2u -d ib_cmp -g ibias -s m5 -b vssa
nmos M12 -w 8u -l 10u -ng 2 -d m5 -g n1 -s vssa -b vssa

# power-down
nmos M13 -w 0.5u -l 0.45u -d ibias -g pd -s vssa -b vssa -why "pd: gates to vssa"
nmos M14 -w 0.5u -l 0.45u -d n1 -g pd -s vssa -b vssa

# wiring
wireload Cw1 -c 5f -net ibias -why "estimated wire load"
wireload Cw2 -c 5f -net n1 -why "estimated wire load"
