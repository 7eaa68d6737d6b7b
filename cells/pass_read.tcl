cell pass_read

port gate in
port src inout
port drn inout

pmos M1 -w 10u -l 1u -ng 2 -d drn -g gate -s src -b src -why "readout pass: 24 uA at 0.2 V drop"
