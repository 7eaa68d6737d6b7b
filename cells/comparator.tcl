cell comparator

port inp in
port inn in
port out out
port ib inout
port pd in
port vdda inout
port vssa inout

# bias
pmos MB -w 2u -l 2u -d ib -g ib -s vdda -b vdda -why "bias: 1 uA diode"
pmos MT -w 10u -l 2u -ng 5 -d tail -g ib -s vdda -b vdda -why "tail: 5 uA, L 2 um for ro"

# input stage
pmos M1 -w 10u -l 1u -ng 2 -d d1 -g inp -s tail -b vdda -why "pair: 10 um2, 1.4 mV sigma"
pmos M2 -w 10u -l 1u -ng 2 -d o1 -g inn -s tail -b vdda -why "pair: 10 um2, 1.4 mV sigma"
nmos M3 -w 1u -l 0.5u -d d1 -g d1 -s vssa -b vssa -why "load diodes: low-impedance first stage"
nmos M4 -w 1u -l 0.5u -d o1 -g o1 -s vssa -b vssa -why "load diodes: low-impedance first stage"
nmos M3X -w 0.9u -l 0.5u -d d1 -g o1 -s vssa -b vssa -why "cross pair: 0.9 times the diodes, gain without hysteresis"
nmos M4X -w 0.9u -l 0.5u -d o1 -g d1 -s vssa -b vssa -why "cross pair: 0.9 times the diodes, gain without hysteresis"

# gain stage
nmos M5 -w 1.8u -l 0.5u -d o2 -g o1 -s vssa -b vssa -why "gain stage: 1.8 times the o1 diode, trips about 1 mV below vref"
pmos M6 -w 6u -l 2u -ng 4 -d o2 -g ib -s vdda -b vdda -why "gain stage load: 3 uA"

# power-down
pmos MBP -w 0.5u -l 0.4u -d ib -g pdb -s vdda -b vdda -why "pd clamps: minimum size"
pmos MOP -w 0.5u -l 0.4u -d o2 -g pdb -s vdda -b vdda -why "pd clamps: minimum size"
nmos MON -w 0.5u -l 0.45u -d o1 -g pd -s vssa -b vssa -why "pd clamps: minimum size"
pmos MIP -w 1u -l 0.4u -d pdb -g pd -s vdda -b vdda
nmos MIN -w 0.5u -l 0.45u -d pdb -g pd -s vssa -b vssa

# output inverter
pmos MXP -w 2u -l 0.4u -d out -g o2 -s vdda -b vdda -why "output inverter: 2:1 for hv PMOS"
nmos MXN -w 1u -l 0.45u -d out -g o2 -s vssa -b vssa

# wiring
wireload Cw1 -c 5f -net o1 -why "estimated wire load"
wireload Cw2 -c 5f -net o2 -why "estimated wire load"
wireload Cw3 -c 1f -net d1 -why "estimated wire load"
wireload Cw4 -c 1f -net tail -why "estimated wire load"
wireload Cw5 -c 2f -net pdb -why "estimated wire load: 20 um to the clamps"
wireload Cw6 -c 3f -net ib -why "estimated wire load: 30 um along the bias gates"
