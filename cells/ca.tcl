cell ca

port inp in
port inn in
port out out
port ib inout
port pd in
port vdda inout
port vssa inout

# input stage
pmos M1 -w 4u -l 4u -ng 2 -d ib -g ib -s vdda -b vdda -why "ib diode: 1 uA, 2 um fingers as every mirror"
pmos M2 -w 16u -l 4u -ng 8 -d tail -g ib -s vdda -b vdda -why "tail: 4 uA, gm of the pair against bias noise"
pmos M3 -w 60u -l 4u -ng 6 -d d1 -g inn -s tail -b tail -why "pair: 240 um2 for 0.8 mV sigma"
pmos M4 -w 60u -l 4u -ng 6 -d x -g inp -s tail -b tail -why "pair: 240 um2 for 0.8 mV sigma"
nmos M5 -w 16u -l 10u -ng 2 -d d1 -g d1 -s vssa -b vssa -why "load: 160 um2, low gm for offset"
nmos M6 -w 16u -l 10u -ng 2 -d x -g d1 -s vssa -b vssa -why "load: 160 um2, low gm for offset"

# class-AB control
pmos M7 -w 2u -l 4u -d a -g ib -s vdda -b vdda -why "floating source: 0.5 uA, low for flicker"
pmos M8 -w 0.5u -l 2u -d x -g bp -s a -b vdda -why "floating pair: 0.25 uA"
nmos M9 -w 0.5u -l 2u -d a -g bn -s x -b vssa -why "floating pair: 0.25 uA"
nmos M10 -w 2u -l 10u -d x -g nb -s vssa -b vssa -why "floating sink: 0.5 uA, equals M7"

# floating pair bias
pmos M11 -w 4u -l 4u -ng 2 -d nb -g ib -s vdda -b vdda -why "nmos bias: 1 uA"
nmos M12 -w 4u -l 10u -ng 2 -d nb -g nb -s vssa -b vssa -why "nmos bias diode"
pmos M13 -w 4u -l 4u -ng 2 -d bn -g ib -s vdda -b vdda -why "nmos stack: 1 uA"
nmos M14 -w 2u -l 2u -d bn -g bn -s bn1 -b vssa -why "replica of floating nmos at 1 uA"
nmos M15 -w 3u -l 1u -d bn1 -g bn1 -s vssa -b vssa -why "replica of output nmos, 1/6 size"
pmos M16 -w 12u -l 1u -ng 2 -d bp1 -g bp1 -s vdda -b vdda -why "replica of output pmos, 1/6 size"
pmos M17 -w 2u -l 2u -d bp -g bp -s bp1 -b vdda -why "replica of floating pmos at 1 uA"
nmos M18 -w 4u -l 10u -ng 2 -d bp -g nb -s vssa -b vssa -why "pmos stack: 1 uA"

# output
pmos M19 -w 72u -l 1u -ng 8 -d out -g a -s vdda -b vdda -why "output pmos: 9 uA quiescent, 100 uA at 1 V"
nmos M20 -w 18u -l 1u -ng 2 -d out -g x -s vssa -b vssa -why "output nmos: 9 uA quiescent, 100 uA at 1 V"

# power-down
pmos M21 -w 1u -l 0.4u -d pdb -g pd -s vdda -b vdda -why "pd inverter"
nmos M22 -w 0.5u -l 0.45u -d pdb -g pd -s vssa -b vssa
pmos M23 -w 0.5u -l 0.4u -d ib -g pdb -s vdda -b vdda -why "pd: mirror gates off"
pmos M24 -w 0.5u -l 0.4u -d a -g pdb -s vdda -b vdda -why "pd: output pmos off"
pmos M25 -w 0.5u -l 0.4u -d bp -g pdb -s vdda -b vdda
nmos M26 -w 0.5u -l 0.45u -d x -g pd -s vssa -b vssa -why "pd: output nmos off"
nmos M27 -w 0.5u -l 0.45u -d nb -g pd -s vssa -b vssa
nmos M28 -w 0.5u -l 0.45u -d bn -g pd -s vssa -b vssa

# compensation
cmim C1 -w 70u -l 70u -top out -bottom x -why "Miller: 29 pF in four MIMs, for RE held by the cell alone"
cmim C2 -w 70u -l 70u -top out -bottom x
cmim C3 -w 70u -l 70u -top out -bottom x
cmim C4 -w 70u -l 70u -top out -bottom x

# wiring
wireload Cw1 -c 10f -net x -why "estimated wire load"
wireload Cw2 -c 10f -net out -why "estimated wire load"
wireload Cw3 -c 5f -net tail -why "estimated wire load"
