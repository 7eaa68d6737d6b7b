Wake bench stalls and its cost
==============================

The first wake bench with the sequencer clocked from a digital source ran for
over 15 minutes at tt. After the 10 ms power-down each double layer is 4.6 mV low
and recharges at up to 24 uA, and with a settle time of 128 us the converter
counted that recharge at 2 to 4 MHz, several hundred periods that each cost
seconds of simulation. The bench now holds the converter in reset 165 us after
wake, once its first period has been counted. It takes no part in the bias
recovery that the rest of the run watches.

The bench then stopped with "timestep too small" at the wake itself at ss and ff,
the clock edge at which the sequencer raises on and park after 10 ms of
power-down. A wake after 100 us of power-down ran through, and so did the 10 ms
case once the sequencer's outputs reached the channel's buffers with 20 ns edges
in place of 1 ns. The buffers square those edges up again, so the channel sees
the same switching. We have not found the node at which the solution first goes
wrong, and the edge rate is a bench setting that every bench with the sequencer
shares.
