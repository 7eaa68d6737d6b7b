Comparator delay on the slow cint ramp
======================================

The first comparator had 2 uA in each input device and a mirror load with
L = 1 um. On a ramp like cint's at 550 nA (80 mV/us) it answered 61 ns after
the crossing at tt, which with the 30 ns reset pulse left too little of the
100 ns dead-time budget for ss. The high-impedance first-stage output sat
about 0.16 V below its balance point when the input crossed and climbed back
at only gm/C times the overdrive, so the stage behaved as an integrator.

We raised the tail to 5 uA and cut the gain-stage load to 3 uA to stay
within 10 uA. The first stage now has diode loads with a cross-coupled pair
0.9 times their size. The diodes keep the first-stage nodes low-impedance,
so the stage follows the ramp instead of integrating it, and the cross pair
raises its gain to about ten without the hysteresis that a ratio above one
gives. A ratio of 1.1 made the stage flip 3 mV above vref, which alone added
about 40 ns to the dead time at 550 nA. The gain-stage device is 1.8 times
the o1 diode against its 3 uA load, which puts the DC trip point 0.6 to 1 mV
below vref at the three corners.

On the comparator bench ramp the output now rises 18 to 21 ns after the
0.8 V crossing and falls 5 to 7 ns after the input drops. The current is
6.1 uA with the output low, 9.2 uA with it high and about 1 nA in
power-down. In the converter at 550 nA the dead time is 45 to 53 ns over the
three corners.
