cell pass_hold

port gate in
port src inout
port drn inout

pmos M1 -w 10u -l 10u -d drn -g gate -s src -b src -why "hold pass: long L keeps VSG near 0.5 V at 11 nA"
