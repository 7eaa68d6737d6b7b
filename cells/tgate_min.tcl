cell tgate_min

port a inout
port b inout
port en in
port enb in
port vdda inout
port vssa inout

nmos M1 -w 0.3u -l 0.45u -d a -g en -s b -b vssa -why "sense and park: minimum size, least leakage"
pmos M2 -w 0.3u -l 0.4u -d b -g enb -s a -b vdda
