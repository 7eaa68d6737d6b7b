Converter transient stalls at the low currents
==============================================

The converter bench stops with "timestep too small" at the comparator trip
in some runs at 55 nA and 5.5 nA. The failing point is always the start of a
regenerative edge (comparator snap, SR latch or reset driver) that is driven
slowly by the ramp, and the node named by ngspice moves between the bias
line, the latch stack nodes and the bench's bias mirror. Backward Euler,
smaller steps, other tolerances or a shunt on every node only move the
failure to another period or corner, so the cause looks numerical rather
than a property of the circuit.

What we tried: an ideal 1 uA sink on ib (fails at tt), a bench NMOS mirror
for the bias cell (passes at tt, fails at ss and ff), the same with gmin of
1e-11 (fails at tt, passes at ss and ff), a maximum step of 200 and 100 ns,
and three forms of comparator snap. The bench keeps the NMOS mirror and a
100 ns step cap. The channel benches will meet the same stall when they run
at 5.5 nA, so this stays open.
