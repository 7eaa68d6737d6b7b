Converter transient stalls at the comparator trip
=================================================

The converter bench stops with "timestep too small" at a comparator trip in
some runs. Which runs fail depends on the corner, the input current, the
step cap and small changes of node capacitance, so the failure moves rather
than goes away. The node that ngspice names is the first node of the
netlist, usually a bias node of the bench, and is not the culprit. With the
debug output on, every node of the failing solution is NaN.

Cause
-----

The run dies in three steps. First, the step control lets a long step run
into the trip. With gear order 2 and reltol of 1e-3, the truncation-error
estimate allows a step of roughly half the time in which a node visibly
bends, and it can only see a bend after it has begun. On the cint ramp the
comparator output o2 sits at the rail and then leaves it within one or two
steps, and every stage behind it (output inverter, SR latch, reset driver,
reset switch) switches faster than the one before. With a 100 ns cap at
550 nA the steps stay at 86 to 100 ns right up to the trip.

Second, the Newton solve of that long step fails, because the whole chain
and the cint discharge have to switch inside it. Ngspice then cuts the
step by eight and starts the next solve from the last, failed iterate
rather than from the last accepted point. The PSP devices have no voltage
limiting, so from a far-off iterate a solve either goes NaN, which no
smaller step clears, or converges to an arbitrary solution. In one tt run
at 550 nA the retried 1.4 ns step converged with q and qb both near 1.6 V,
the latch's metastable point, while the comparator output was still low.
The latch and reset driver nodes carry a few femtofarads, so over a step of
a nanosecond their capacitance hardly ties the solution to the previous
point.

Third, a step accepted right after a long one hides a sharp event from the
truncation-error check, because the divided differences are taken over the
long step as well. Runs that do not stall can therefore still report
wrong edges. With a 100 ns cap the old comparator read 46 ns of dead time
at tt where a 10 ns cap gives 114 ns.

What we changed
---------------

The comparator's first stage has diode loads with a cross pair 0.9 times
their size in place of the weak-inversion snap loop. It has no hysteresis
and no fold, so its output is a single-valued function of the input and
leaves the rail gradually. Every internal node of the converter and
comparator carries an estimated wire load of at least 1 fF. The bench takes
ib from a copy of the bias cell's cascoded comparator branch and runs one
input current per run.

This cut the dead time at 550 nA to 45 ns at tt, 53 ns at ss and 45 ns at
ff with a 1 ns step cap. It did not remove the stall.

The step control
----------------

The circuit changes did not remove the stall on their own. With a 100 ns
cap, tt at 550 nA and ff at 55 nA still stalled, and the runs that passed
read the dead time at 550 nA as -16 ns (ss) and -0.5 ns (ff), so their
edges were wrong. Adding 30 fF to o2 and 10 fF to the comparator output and
the latch nodes only moved the failures between corners.

The reason is that ngspice compares each capacitor's charge error with a
tolerance of 10 fC, and a few femtofarads swinging 3.3 V hold about that
much, so the logic nodes hardly enter the truncation-error check. We
therefore set the charge tolerance to 0.1 fC and trtol to 1 (the value
that XSPICE already forces in every bench that holds the sequencer) in the
project's options, which every bench uses at every corner and sample.
The converter bench then runs with a 1 us step cap, the cap of the channel
benches, and reads 98.90, 89.96 and 109.73 kHz at 550 nA at tt, ss and ff,
the same as a run capped at 1 ns. Its dead time is 46, 53 and 45 ns and its
reset pulse 30, 37 and 26 ns. At 55 and 5.5 nA it runs at every corner with
no stall, and each run takes 1 to 5 s (``signoff sim`` on the schematic).
With the charge tolerance alone, tt at 550 nA still stepped over a whole
period, so both settings are needed.
