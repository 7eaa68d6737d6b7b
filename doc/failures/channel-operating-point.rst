Channel operating point
=======================

The first channel benches stopped at the operating point. Every node went to NaN
in Newton's first iterations, gmin and source stepping failed, and ngspice fell
back to a transient operating point that ended far from DC, with the pass gates
at 0 V and the double layers still charging. Each block's own bench had converged.

We first worked round it with a 3 ms settling transient whose final node voltages
became nodesets for the bench's own analyses. That cost about six minutes a run,
still failed in some mismatch samples and at some corners, and tempted us to retry
stalled runs at other tolerances, so that samples of one row were simulated with
different numerics. The runner and its retries are gone.

The cause was the supply detector, which dropped every level shifter into its safe
state while gmin stepping held its weak nodes low. The powered-down channel, with
its electrodes floating, gives Newton nothing to hold on to. The note on the
detector's operating point has the details. With the rebuilt detector a plain
``op`` converges for the whole channel at tt, ss and ff in 3 to 5 s, and bias,
noise, loops and ota_margin are plain decks again. The channel and wake benches
start from the same operating point in their own deck, found with static levels
for an active channel, and hand over to the sequencer once it has woken the
channel into the same state.
