cell mirror

port in inout
port out out
port pd in
port vdda inout
port vssa inout

# input side
pmos MI1 -w 16u -l 3.2u -ng 2 -d x1 -g in -s vdda -b vdda -why "input unit: 4 x 51 um2 for 1 % at 5.5 nA"
pmos MI2 -w 16u -l 3.2u -ng 2 -d x1 -g in -s vdda -b vdda -why "input unit: 4 x 51 um2 for 1 % at 5.5 nA"
pmos MI3 -w 16u -l 3.2u -ng 2 -d x1 -g in -s vdda -b vdda -why "input unit: 4 x 51 um2 for 1 % at 5.5 nA"
pmos MI4 -w 16u -l 3.2u -ng 2 -d x1 -g in -s vdda -b vdda -why "input unit: 4 x 51 um2 for 1 % at 5.5 nA"

# output side
pmos MO1 -w 16u -l 3.2u -ng 2 -d x2 -g in -s vdda -b vdda -why "output unit: same as input unit"
pmos MO2 -w 16u -l 3.2u -ng 2 -d x2 -g in -s vdda -b vdda -why "output unit: same as input unit"
pmos MO3 -w 16u -l 3.2u -ng 2 -d x2 -g in -s vdda -b vdda -why "output unit: same as input unit"
pmos MO4 -w 16u -l 3.2u -ng 2 -d x2 -g in -s vdda -b vdda -why "output unit: same as input unit"

# cascodes
pmos MCI -w 200u -l 1u -ng 20 -d in -g in -s x1 -b x1 -why "cascode: W/L 10 x the unit pair, gate on in"
pmos MCO -w 200u -l 1u -ng 20 -d out -g in -s x2 -b x2 -why "cascode: same as input side"

# power-down
pmos MPD -w 0.3u -l 1u -d in -g pdb -s vdda -b vdda -why "pd: mirror off, minimum size for leakage"
pmos MIP -w 1u -l 0.5u -d pdb -g pd -s vdda -b vdda -why "pd inverter"
nmos MIN -w 1u -l 0.5u -d pdb -g pd -s vssa -b vssa -why "pd inverter"
