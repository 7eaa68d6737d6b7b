cell we_reg

port set in
port sense in
port gate out
port out inout
port sink in
port ib inout
port pd in
port vdda inout
port vssa inout

# input pair
pmos MIB -w 4u -l 4u -d ib -g ib -s vdda -b vdda -why "ib diode: 1 uA"
pmos MT -w 8u -l 4u -d tail -g ib -s vdda -b vdda -why "tail: 2 uA"
pmos MA -w 40u -l 5u -ng 4 -d fa -g sense -s tail -b tail -why "pair: 200 um2; more area slows the sense node into the readout loop"
pmos MB -w 40u -l 5u -ng 4 -d fb -g set -s tail -b tail -why "pair: 200 um2; more area slows the sense node into the readout loop"

# folded cascode
nmos MNA1 -w 10u -l 10u -d fa -g bf -s fa1 -b vssa -why "folding stack: 2 uA, W/L 1/4 in strong inversion for low gm/Id"
nmos MNA2 -w 10u -l 10u -d fa1 -g bf -s fa2 -b vssa -why "folding stack"
nmos MNA3 -w 10u -l 10u -d fa2 -g bf -s fa3 -b vssa -why "folding stack"
nmos MNA4 -w 10u -l 10u -d fa3 -g bf -s vssa -b vssa -why "folding stack: 400 um2 in all"
nmos MNB1 -w 10u -l 10u -d fb -g bf -s fb1 -b vssa -why "folding stack: same as the a side"
nmos MNB2 -w 10u -l 10u -d fb1 -g bf -s fb2 -b vssa -why "folding stack"
nmos MNB3 -w 10u -l 10u -d fb2 -g bf -s fb3 -b vssa -why "folding stack"
nmos MNB4 -w 10u -l 10u -d fb3 -g bf -s vssa -b vssa -why "folding stack: 400 um2 in all"
nmos MCA -w 40u -l 4u -ng 4 -d na -g vcn -s fa -b vssa -why "n cascode: weak inversion, L 4u for ro"
nmos MCB -w 40u -l 4u -ng 4 -d gate -g vcn -s fb -b vssa -why "n cascode: weak inversion, L 4u for ro"
pmos MPA -w 40u -l 2u -ng 4 -d na -g vcp -s pa -b vdda -why "p cascode: weak inversion, L 2u for ro"
pmos MPB -w 40u -l 2u -ng 4 -d gate -g vcp -s pb -b vdda -why "p cascode: weak inversion, L 2u for ro"
pmos MTA -w 20u -l 5u -ng 2 -d pa -g na -s vdda -b vdda -why "load: 1 uA, 100 um2; L 5u, since at 8u or more the mirror pole makes the loop ring while it slews"
pmos MTB -w 20u -l 5u -ng 2 -d pb -g na -s vdda -b vdda -why "load: 1 uA, 100 um2; L 5u, since at 8u or more the mirror pole makes the loop ring while it slews"

# cascode bias
pmos MF1 -w 2u -l 4u -d bn -g ib -s vdda -b vdda -why "feed: 0.5 uA"
nmos MND -w 20u -l 8u -ng 2 -d bn -g bn -s vssa -b vssa -why "bn diode: 0.5 uA for the sink and cascode bias"
pmos MF3 -w 2u -l 4u -d bf -g ib -s vdda -b vdda -why "feed: 0.5 uA"
nmos MNF1 -w 2.5u -l 10u -d bf -g bf -s bf1 -b vssa -why "folding replica: 1/4 of a stack"
nmos MNF2 -w 2.5u -l 10u -d bf1 -g bf -s bf2 -b vssa -why "folding replica"
nmos MNF3 -w 2.5u -l 10u -d bf2 -g bf -s bf3 -b vssa -why "folding replica"
nmos MNF4 -w 2.5u -l 10u -d bf3 -g bf -s vssa -b vssa -why "folding replica"
pmos MF2 -w 2u -l 4u -d vcn -g ib -s vdda -b vdda -why "feed: 0.5 uA"
nmos MCN1 -w 5u -l 1u -d vcn -g vcn -s n1 -b vssa -why "vcn: cascode density"
nmos MCN2 -w 0.6u -l 10u -d n1 -g vcn -s vssa -b vssa -why "vcn: folding drain near 0.45 V, above the stack Vdsat"
nmos MNS -w 20u -l 8u -ng 2 -d vcp -g bn -s vssa -b vssa -why "vcp sink: 0.5 uA"
pmos MCP1 -w 10u -l 1u -d vcp -g vcp -s p1 -b vdda -why "vcp: cascode density"
pmos MCP2 -w 1u -l 4u -d p1 -g vcp -s vdda -b vdda -why "vcp: load drain near 0.3 V"

# sink detector
pmos MDET -w 8u -l 0.5u -d xd -g gate -s vdda -b vdda -why "sink detector: W/L 16, trips below 0.1 nA of hold pass"
nmos MR1 -w 0.3u -l 10u -d xd -g bn -s r1 -b vssa -why "detector reference: few nA"
nmos MR2 -w 0.3u -l 10u -d r1 -g bn -s vssa -b vssa -why "detector reference: few nA"

# class-B sink
pmos MLIM -w 4u -l 4u -d ylim -g ib -s vdda -b vdda -why "sink drive limit: 1 uA"
pmos MINV -w 1u -l 4u -d y -g xd -s ylim -b vdda -why "sink drive switch: long L for leakage"
pmos MXS -w 1u -l 0.5u -d xd -g sink -s vdda -b vdda -why "sink off: detector held high, so no node floats between two off devices"
nmos MYD -w 1u -l 10u -d y -g y -s vssa -b vssa -why "sink diode"
nmos MSINK -w 10u -l 10u -d out -g y -s vssa -b vssa -why "sink: 10 x diode, 11 uA, long L for leakage"
nmos MYB -w 0.3u -l 10u -d y -g bn -s vssa -b vssa -why "sink gate bleed: holds y at vssa"
nmos MYS -w 1u -l 0.5u -d y -g sinkb -s vssa -b vssa -why "sink disable"

# power-down
nmos MYP -w 1u -l 0.5u -d y -g pd -s vssa -b vssa -why "pd: sink off"
pmos MXP -w 1u -l 0.5u -d xd -g pdb -s vdda -b vdda -why "pd: detector high"
pmos MGP -w 1u -l 4u -d gate -g pdb -s vdda -b vdda -why "pd: pass off, long L against leakage"
pmos MBP -w 1u -l 0.5u -d ib -g pdb -s vdda -b vdda -why "pd: p mirrors off"
nmos MBN -w 1u -l 0.5u -d bn -g pd -s vssa -b vssa -why "pd: n mirrors off"
nmos MBF -w 1u -l 0.5u -d bf -g pd -s vssa -b vssa -why "pd: folding off"

# control inverters
pmos MI1P -w 1u -l 0.5u -d pdb -g pd -s vdda -b vdda -why "pd inverter"
nmos MI1N -w 1u -l 0.5u -d pdb -g pd -s vssa -b vssa -why "pd inverter"
pmos MI2P -w 1u -l 0.5u -d sinkb -g sink -s vdda -b vdda -why "sink inverter"
nmos MI2N -w 1u -l 0.5u -d sinkb -g sink -s vssa -b vssa -why "sink inverter"
