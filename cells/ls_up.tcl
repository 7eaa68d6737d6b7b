cell ls_up

port in in
port out out
port outb out
port en in
port vddd inout
port vdda inout
port vssa inout

# complement
stdcell x1 sg13g2_inv_1 -A in -Y inb -VDD vddd -VSS vssa -why "complement on vddd"

# level shifter
nmos MN1 -w 2u -l 0.45u -d x -g in -s vssa -b vssa -why "pull-downs: wide for 1.08 V gate drive"
nmos MN2 -w 2u -l 0.45u -d y -g inb -s vssa -b vssa -why "pull-downs: wide for 1.08 V gate drive"
pmos MP1 -w 0.5u -l 1u -d x -g y -s vdda -b vdda -why "cross-coupled loads: weak, L 1 um"
pmos MP2 -w 0.5u -l 1u -d y -g x -s vdda -b vdda -why "cross-coupled loads: weak, L 1 um"

# en inverter
pmos MP3 -w 1u -l 0.4u -d enb -g en -s vdda -b vdda -why "en inverter"
nmos MN3 -w 0.5u -l 0.45u -d enb -g en -s vssa -b vssa -why "en inverter"

# out gate
pmos MP4 -w 4u -l 0.4u -ng 2 -d out_s -g enb -s vdda -b vdda -why "out = x low and en; 40 um gate load"
pmos MP5 -w 4u -l 0.4u -ng 2 -d out -g x -s out_s -b vdda
nmos MN4 -w 1u -l 0.45u -d out -g x -s vssa -b vssa
nmos MN5 -w 1u -l 0.45u -d out -g enb -s vssa -b vssa

# outb gate
pmos MP6 -w 2u -l 0.4u -d outb -g y -s vdda -b vdda -why "outb = y low or en low; 40 um gate load"
pmos MP7 -w 2u -l 0.4u -d outb -g en -s vdda -b vdda
nmos MN6 -w 2u -l 0.45u -d outb -g y -s outb_s -b vssa
nmos MN7 -w 2u -l 0.45u -d outb_s -g en -s vssa -b vssa

# wiring
wireload Cw1 -c 2f -net x -why "estimated wire load: latch nodes, 20 um"
wireload Cw2 -c 2f -net y -why "estimated wire load: latch nodes, 20 um"
wireload Cw3 -c 1f -net inb -why "estimated wire load"
wireload Cw4 -c 2f -net enb -why "estimated wire load: 20 um to both output gates"
wireload Cw5 -c 1f -net out_s -why "estimated wire load: shared diffusion in the stack, 1 fF floor"
wireload Cw6 -c 1f -net outb_s -why "estimated wire load: shared diffusion in the stack, 1 fF floor"
wireload Cw7 -c 3f -net out -why "estimated wire load: 30 um to the cell edge"
wireload Cw8 -c 3f -net outb -why "estimated wire load: 30 um to the cell edge"
