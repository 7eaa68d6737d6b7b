we_reg offset from its folding devices
======================================

The bias row missed at every corner: 3 sigma of 30 samples was 6.6 mV at tt and ss and
7.0 mV at ff, against 5 mV, with 1.72 mV of sigma on WE1 alone. Reading the gm of every
device at the operating point (tt, nominal) and weighting each device's threshold
mismatch by its gm against the input pair's showed where it came from:

.. list-table::
   :header-rows: 1

   * - Devices
     - Area each
     - gm against the pair
     - Input-referred sigma, both
   * - input pair 40 um / 5 um
     - 200 um2
     - 1
     - 0.45 mV
   * - folding 80 um / 8 um
     - 640 um2
     - 2.4
     - 0.95 mV
   * - loads 30 um / 3.4 um
     - 102 um2
     - 1.06
     - 0.67 mV

The folding devices carry twice the pair's current in weak inversion, so their gm is 2.4
times the pair's and their mismatch counts nearly 2.4 times over. The control amplifier
adds about 0.67 mV.

We replaced each folding device by a stack of four 10 um / 10 um NMOS (W/L of 1/4 in all,
400 um2) in strong inversion, biased from a replica stack of their own (MNF1 to MNF4, fed
0.5 uA by MF3), so that the sink detector and cascode bias keep their old bn node. The
stack needs about 0.35 V, so MCN2 became 0.6 um / 10 um and the folding node sits near
0.37 V. Three sizings were run (bias bench with 30 samples and loops bench, schematic, tt
unless named):

.. list-table::
   :header-rows: 1

   * - Pair
     - Loads
     - Bias error, 3 sigma
     - Least phase margin
   * - 80 um / 5 um
     - 40 um / 10 um
     - 3.02 mV
     - 44.3 deg
   * - 80 um / 5 um
     - 20 um / 10 um
     - 3.02 mV
     - 46.2 deg
   * - 40 um / 5 um
     - 20 um / 10 um
     - 3.28 mV (3.21 ss, 3.37 ff)
     - 55.5 deg (56.3 ss, 54.4 ff)

A larger pair loads the sense node and larger loads lower the mirror pole of the folded
cascode, and both come into the readout loop at 1 MOhm, whose crossover is near 700 kHz.
We kept the original pair and 200 um2 loads. With the readout core extracted, 600 samples
at tt gave 3.94 mV (``make channel-change`` on aa3b15e, its bias step). The loads later
became 20 um / 5 um (see the end of this note), and the 300 samples of ``make
channel-change`` on dd751fd give -4.30 to +4.21 mV at 3 sigma, the worst of the three pads
of each sample.

The price is the low end of the output swing. The folding node at 0.35 V leaves the
output cascode in triode below about 0.33 V, so the regulator's block budget of 0.3 V is
missed at every crossing (``doc/crossings.rst``). The channel, linearity, loops and
ota_margin benches meet their rows with it. The wake bench at ss did not: the bias
settled 414 us after wake against 300 us (169 us before this change). The 20 um / 10 um
loads were the cause, through ringing while the regulator slews, and they are now
20 um / 5 um (see the note on the wake ringing at ss).
