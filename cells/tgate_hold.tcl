cell tgate_hold

port a inout
port b inout
port en in
port enb in
port vdda inout
port vssa inout

nmos M1 -w 24u -l 0.45u -ng 3 -d a -g en -s b -b vssa -why "hold: 150 Ohm at ss, 1.35 V"
pmos M2 -w 24u -l 0.4u -ng 3 -d b -g enb -s a -b vdda
