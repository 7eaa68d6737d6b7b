cell open_gate

port a in
port y out
port vdd inout
port vss inout

pmos MP -w 2u -l 0.4u -d y -g a -s vdd -b vdd
nmos MN -w 1u -l 0.45u -d y -s vss -b vss
