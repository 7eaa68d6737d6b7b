cell inverter

port a in
port y out
port vdd inout
port vss inout

pmos MP -w 2u -l 0.4u -d y -g a -s vdd -b vdd -why "pull-up: twice the pull-down width"
nmos MN -w 1u -l 0.45u -ng 2 -d y -g a -s vss -b vss
