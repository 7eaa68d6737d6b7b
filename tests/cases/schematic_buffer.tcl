cell buffer

port a in
port y out
port vdd inout
port vss inout

instance x1 schematic_inverter -a a -y mid -vdd vdd -vss vss -why "first stage"
stdcell x2 sg13g2_inv_1 -A mid -Y y -VDD vdd -VSS vss
