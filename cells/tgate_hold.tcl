cell tgate_hold

port a inout
port b inout
port en in
port enb in
port vdda inout
port vssa inout

nmos M1 -w 65u -l 0.6u -ng 10 -d a -g en -s b -b vssa -why "hold: 86 Ohm at ss, 1.35 V; L 0.6 um leaks 4x less at 0 V than 0.45 um"
pmos M2 -w 0.3u -l 0.4u -d b -g enb -s a -b vdda -why "minimum: adds nothing at 1.35 V, and its drain leakage scales with W"
