Bias operating point lost at ff through a floating node in the sink driver
==========================================================================

With the readout core extracted from its layout, samples 10 and 12 of the bias
bench at ff failed the plain ``op``. Dynamic gmin stepping, true gmin stepping
and source stepping all gave up, and ngspice's transient fallback stopped while
the 1.2 uF double layers were far from settled, at -454 and +380 mV (clean-clone
CI run of 1c7c104). The other 88 runs converged, each only after dynamic gmin
stepping.

What was run, in scratch copies of sample 10's deck at ff (not committed):

- A sweep of vdda from 3.0 V, where the op converged, to 3.6 V followed the
  proper solution the whole way (bias 548.8 mV), so a normal operating point
  exists and the plain ``op`` failed only numerically.
- Ideal sources in place of the supply detector's output, of the ten level
  shifters' outputs, and of the converter's input, alone and together: the op
  still failed.
- With ngspice's debug output, dynamic gmin stepping reached the device gmin of
  1e-12 S and then failed on its last step, the one without the diagonal gmin.
  A 1 TOhm shunt on every node made the op converge.
- The shunts were then taken off one group of nodes at a time. The op failed
  exactly when the readout regulator's node yen lost its shunt.

yen sat between the sink enable PMOS (gate sinkb) and the sink switch PMOS (gate
xd). In the bias bench the readout sink is disabled and the pass conducts, so
both devices are off and yen had no path but the leakage of two off junctions.
The extracted layout changed the mismatch draws and the junction areas, and for
two samples that left too little conductance for Newton without gmin.

The enable device is gone. The sink switch's source now sits on the drive
limiter's drain, which its on current source holds at vdda, and a 1 x 0.5 um
PMOS (MXS) pulls the detector node xd to vdda while sink is low, the way the
power-down device does. A disabled sink keeps its switch off with Vgs = 0, and
its gate node y is still held low by MYS. No node of the regulator is left
between two off devices in any state of sink and pd.

After the change (signoff sim of the bias bench, extracted readout core, 30
samples each, same day):

- All 90 runs converge through dynamic gmin stepping, with no fallback.
- 3 sigma bias_error: -3.76 to +3.03 mV at tt, -3.70 to +3.01 mV at ss,
  -3.87 to +3.02 mV at ff.
- The 30 ff runs took 37 s of wall time on 4 cores, against 54 s for the same
  run before the change, when two runs went through every stepping and the
  transient fallback.
- The core configuration still passes DRC, LVS and its core row.
