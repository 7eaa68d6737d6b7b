cell ls_down

port in in
port out out
port vddd inout
port vssa inout

# hv inverter
pmos MP -w 2u -l 0.4u -d mid -g in -s vddd -b vddd -why "hv inverter on vddd: wide PMOS for 1.08 V gate drive"
nmos MN -w 1u -l 0.45u -d mid -g in -s vssa -b vssa -why "hv inverter on vddd: wide PMOS for 1.08 V gate drive"

# output
stdcell x1 sg13g2_inv_1 -A mid -Y out -VDD vddd -VSS vssa

# wiring
wireload Cw1 -c 1f -net mid -why "estimated wire load"
