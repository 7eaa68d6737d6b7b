cell vddd_ok

port vddd inout
port ok out
port vdda inout
port vssa inout

# sense
nmos MN -w 1u -l 1u -d sense -g vddd -s strong -b vssa -why "rising: W/L 1 against the keeper, cut once ok is high"
nmos MS -w 1u -l 0.45u -d strong -g okn -s vssa -b vssa
nmos MW1 -w 0.3u -l 10u -d sense -g vddd -s weak -b vssa -why "falling: W/L 1/67 against the pull-up"
nmos MW2 -w 0.3u -l 10u -d weak -g vddd -s vssa -b vssa
pmos MK -w 0.3u -l 10u -d sense -g okp -s vdda -b vdda -why "keeper: 3 uA while ok is low, sets the rising trip"

# reference
pmos MC1 -w 0.3u -l 10u -d s1 -g g1 -s vdda -b vdda -why "reference: three diodes of three long devices, 12 nA at ff"
pmos MC2 -w 0.3u -l 10u -d s2 -g g1 -s s1 -b vdda
pmos MC3 -w 0.3u -l 10u -d g1 -g g1 -s s2 -b vdda
pmos MC4 -w 0.3u -l 10u -d s3 -g g2 -s g1 -b vdda
pmos MC5 -w 0.3u -l 10u -d s4 -g g2 -s s3 -b vdda
pmos MC6 -w 0.3u -l 10u -d g2 -g g2 -s s4 -b vdda
pmos MC7 -w 0.3u -l 10u -d s5 -g vssa -s g2 -b vdda
pmos MC8 -w 0.3u -l 10u -d s6 -g vssa -s s5 -b vdda
pmos MC9 -w 0.3u -l 10u -d vssa -g vssa -s s6 -b vdda

# pull-up
pmos MM1 -w 0.3u -l 10u -d m1 -g g1 -s vdda -b vdda -why "pull-up: half the reference, a current source"
pmos MM2 -w 0.3u -l 10u -d m2 -g g1 -s m1 -b vdda
pmos MM3 -w 0.3u -l 10u -d m3 -g g1 -s m2 -b vdda
pmos MM4 -w 0.3u -l 10u -d m4 -g g1 -s m3 -b vdda
pmos MM5 -w 0.3u -l 10u -d m5 -g g1 -s m4 -b vdda
pmos MM6 -w 0.3u -l 10u -d sense -g g1 -s m5 -b vdda

# inverters
pmos MP1 -w 0.3u -l 10u -d okp -g sense -s vdda -b vdda -why "first inverter: low threshold, weak PMOS"
nmos MN1 -w 1u -l 0.45u -d okp -g sense -s vssa -b vssa -why "first inverter: low threshold, weak PMOS"
pmos MP2 -w 1u -l 0.4u -d okn -g okp -s vdda -b vdda
nmos MN2 -w 0.5u -l 0.45u -d okn -g okp -s vssa -b vssa
pmos MP3 -w 2u -l 0.4u -d ok -g okn -s vdda -b vdda -why "en driver: ten shifters"
nmos MN3 -w 1u -l 0.45u -d ok -g okn -s vssa -b vssa -why "en driver: ten shifters"

# wiring
wireload Cw1 -c 50f -net ok -why "estimated wire load: en line"
