cell tgate_force

port a inout
port b inout
port en in
port enb in
port vdda inout
port vssa inout

nmos M1 -w 3u -l 0.45u -d a -g en -s b -b vssa -why "force: 1.2 kOhm at ss, 1.35 V"
pmos M2 -w 3u -l 0.4u -d b -g enb -s a -b vdda
