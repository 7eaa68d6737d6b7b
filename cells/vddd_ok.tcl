cell vddd_ok

port vddd inout
port ok out
port vdda inout
port vssa inout

# reference
pmos MR1 -w 1u -l 10u -d g1 -g g1 -s vdda -b vdda -why "reference diode: the pull-up copies 0.3 of it"
pmos MR2 -w 0.3u -l 10u -d r2 -g g2 -s g1 -b g1 -why "four diodes of two 0.3 x 10 um devices: 0.1 nA at ss, 11 nA at ff"
pmos MR3 -w 0.3u -l 10u -d g2 -g g2 -s r2 -b g1
pmos MR4 -w 0.3u -l 10u -d r4 -g g3 -s g2 -b g2
pmos MR5 -w 0.3u -l 10u -d g3 -g g3 -s r4 -b g2
pmos MR6 -w 0.3u -l 10u -d r6 -g g4 -s g3 -b g3
pmos MR7 -w 0.3u -l 10u -d g4 -g g4 -s r6 -b g3
pmos MR8 -w 0.3u -l 10u -d r8 -g vssa -s g4 -b g4 -why "tail: gate on vssa, two devices"
pmos MR9 -w 0.3u -l 10u -d vssa -g vssa -s r8 -b g4
cmim CR -w 10u -l 10u -top vdda -bottom g1 -why "holds g1: a nanoamp node with no charge stalls the step control"

# pull-up
pmos MU -w 0.3u -l 10u -d sense -g g1 -s vdda -b vdda -why "pull-up: 0.3 of the reference, sets the falling trip"

# sense
nmos MN -w 3u -l 1u -d sense -g vddd -s vssa -b vssa -why "sense: 3.3 times the keeper sets the rising trip, and beats keeper and pull-up at 1.08 V"
pmos MK -w 0.9u -l 10u -d sense -g okp -s vdda -b vdda -why "keeper: up to 9 uA while vddd rises, none once ok is high"
cmim CS -w 3u -l 3u -top vdda -bottom sense -why "14 fF: sense follows vdda up while vddd is absent, then the keeper holds it"

# inverters
pmos MP1 -w 1u -l 0.4u -d okp -g sense -s vdda -b vdda -why "first inverter: strong, so that okp never hangs on a weak device"
nmos MN1 -w 1u -l 0.45u -d okp -g sense -s vssa -b vssa
pmos MP2 -w 1u -l 0.4u -d okn -g okp -s vdda -b vdda
nmos MN2 -w 0.5u -l 0.45u -d okn -g okp -s vssa -b vssa
pmos MP3 -w 2u -l 0.4u -d ok -g okn -s vdda -b vdda -why "en driver: ten shifters"
nmos MN3 -w 1u -l 0.45u -d ok -g okn -s vssa -b vssa -why "en driver: ten shifters"

# wiring
wireload Cw1 -c 50f -net ok -why "estimated wire load: en line"
wireload Cw2 -c 2f -net sense -why "estimated wire load"
