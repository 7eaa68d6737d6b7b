cell ifc

port iin inout
port vref in
port run in
port fout out
port ib inout
port pd in
port vdda inout
port vssa inout

# integrator and reset switch
cmim XCI -w 67.65u -l 67.65u -top iin -bottom vssa -why "cint: 6.875 pF in one MIM"
nmos MRST -w 8u -l 0.6u -ng 2 -d iin -g rst -s vssa -b vssa -why "reset switch: 240 Ohm, L 0.6 um for off-leakage"
nmos MDUM -w 4u -l 0.6u -d iin -g rstn -s iin -b vssa -why "half-size dummy takes back the channel charge"

# comparator
instance x1 comparator -inp iin -inn vref -out cmp -ib ib -pd pd -vdda vdda -vssa vssa

# pd inverter
pmos MP1 -w 1u -l 0.4u -d pdb -g pd -s vdda -b vdda -why "pd inverter"
nmos MN1 -w 0.5u -l 0.45u -d pdb -g pd -s vssa -b vssa -why "pd inverter"

# hold
pmos MP2 -w 1u -l 0.4u -d hold -g run -s vdda -b vdda -why "hold = run low or pd high"
pmos MP3 -w 1u -l 0.4u -d hold -g pdb -s vdda -b vdda
nmos MN2 -w 1u -l 0.45u -d hold -g run -s hold_s -b vssa
nmos MN3 -w 1u -l 0.45u -d hold_s -g pdb -s vssa -b vssa

# SR latch
pmos MP4 -w 2u -l 0.4u -d q_s1 -g dly -s vdda -b vdda -why "SR latch: reset wins"
pmos MP5 -w 2u -l 0.4u -d q_s2 -g hold -s q_s1 -b vdda
pmos MP6 -w 2u -l 0.4u -d q -g qb -s q_s2 -b vdda
nmos MN4 -w 0.5u -l 0.45u -d q -g dly -s vssa -b vssa
nmos MN5 -w 0.5u -l 0.45u -d q -g hold -s vssa -b vssa
nmos MN6 -w 0.5u -l 0.45u -d q -g qb -s vssa -b vssa
pmos MP7 -w 2u -l 0.4u -d qb_s -g cmp -s vdda -b vdda
pmos MP8 -w 2u -l 0.4u -d qb -g q -s qb_s -b vdda
nmos MN7 -w 0.5u -l 0.45u -d qb -g cmp -s vssa -b vssa
nmos MN8 -w 0.5u -l 0.45u -d qb -g q -s vssa -b vssa

# pulse delay
pmos MP9 -w 0.5u -l 4u -d dn -g q -s vdda -b vdda -why "pulse delay: long L into a MIM, about 28 ns"
nmos MN9 -w 0.5u -l 8u -d dn -g q -s vssa -b vssa -why "pulse delay: long L into a MIM, about 28 ns"
cmim XCT -w 14u -l 14u -top dn -bottom vssa -why "pulse delay: long L into a MIM, about 28 ns"
pmos MP10 -w 1u -l 0.4u -d dly -g dn -s vdda -b vdda
nmos MN10 -w 0.5u -l 0.45u -d dly -g dn -s vssa -b vssa

# reset driver
pmos MP11 -w 2u -l 0.4u -d rstb_s -g hold -s vdda -b vdda
pmos MP12 -w 2u -l 0.4u -d rstb -g q -s rstb_s -b vdda
nmos MN11 -w 0.5u -l 0.45u -d rstb -g q -s vssa -b vssa
nmos MN12 -w 0.5u -l 0.45u -d rstb -g hold -s vssa -b vssa
pmos MP13 -w 4u -l 0.4u -ng 2 -d rst -g rstb -s vdda -b vdda -why "reset driver: 4 um PMOS into switch gate"
nmos MN13 -w 2u -l 0.45u -d rst -g rstb -s vssa -b vssa

# fout buffer
pmos MP14 -w 1u -l 0.4u -d qn -g q -s vdda -b vdda
nmos MN14 -w 0.5u -l 0.45u -d qn -g q -s vssa -b vssa
pmos MP15 -w 2u -l 0.4u -d fout -g qn -s vdda -b vdda
nmos MN15 -w 1u -l 0.45u -d fout -g qn -s vssa -b vssa

# dummy drive
pmos MP16 -w 1u -l 0.4u -d rstn -g rst -s vdda -b vdda -why "dummy drive: after rst, so the dummy opens once the switch is off"
nmos MN16 -w 0.5u -l 0.45u -d rstn -g rst -s vssa -b vssa

# wiring
wireload Cw1 -c 10f -net iin -why "estimated wire load"
wireload Cw2 -c 5f -net rst -why "estimated wire load"
wireload Cw3 -c 3f -net cmp -why "estimated wire load"
wireload Cw4 -c 3f -net q -why "estimated wire load: latch nodes"
wireload Cw5 -c 3f -net qb -why "estimated wire load: latch nodes"
wireload Cw6 -c 3f -net dly -why "estimated wire load"
wireload Cw7 -c 1f -net q_s1 -why "estimated wire load: shared diffusion in the stack, 1 fF floor"
wireload Cw8 -c 1f -net q_s2 -why "estimated wire load: shared diffusion in the stack, 1 fF floor"
wireload Cw9 -c 1f -net qb_s -why "estimated wire load: shared diffusion in the stack, 1 fF floor"
wireload Cw10 -c 1f -net rstb_s -why "estimated wire load: shared diffusion in the stack, 1 fF floor"
wireload Cw11 -c 1f -net hold_s -why "estimated wire load: shared diffusion in the stack, 1 fF floor"
wireload Cw12 -c 2f -net hold -why "estimated wire load: 20 um to the latch and reset driver"
wireload Cw13 -c 1f -net pdb -why "estimated wire load"
wireload Cw14 -c 1f -net rstb -why "estimated wire load"
wireload Cw15 -c 2f -net rstn -why "estimated wire load: 20 um to the dummy gate"
wireload Cw16 -c 1f -net qn -why "estimated wire load"
wireload Cw17 -c 3f -net fout -why "estimated wire load: 30 um to the cell edge"
wireload Cw18 -c 1f -net dn -why "estimated wire load"
