Slow readout settling at the fast corner
========================================

The first channel bench gave each arriving electrode 1 ms of settle time, and
at ff WE2 (275 nA) read 17 % low and WE3 (55 nA) 5 % low. A longer run showed
why. Even at the nominal sample the readout and hold regulators differ by
about 0.14 mV at ff, against 20 to 35 uV at tt, so an arriving electrode sits
above the readout's level and its double layer discharges through the loop.
That takes a time constant of about 0.35 ms at 275 nA and about 1.7 ms at
55 nA at ff, much longer than the 0.3 ms that 90 dB of regulator gain would
give. The readout regulator's gain in the loop at ff is therefore well below
its budget, and the readout settles slowly at low currents.

The channel bench now programs 2.6 ms of settle time for WE2 and 8.2 ms for
WE3. At ff the three readings then lie within 0.35 % of the linearity bench's
steady readings at the same currents, and within 0.28 % of their mean (CI run
of commit 0f0ef88, schematic). The
regulator's gain at ff and the settle time at 3 sigma of mismatch stay open
with the channel-change runs listed in the pending list.
