Wake bias at ss lost to ringing of the regulators while they slew
=================================================================

After the regulator's folding devices became strong-inversion stacks and its
loads grew to 20 um / 10 um, the wake bench at ss settled 414 us after wake
against 300 us (clean-clone CI run of 1c7c104, extracted readout core; 512 us with
the schematic core). With the regulator as it was before, the same benches gave
169 us.

What was run (scratch copies, not committed; ss, 3.0 V, 0 C, nominal sample,
schematic core):

- The wake deck with the pads, the control amplifier's output, both regulator
  gates and the regulators' inner nodes saved. After 10 ms of power-down each
  double layer is about 4.7 mV low, and 140 us after wake the pads were back
  within 0.1 mV while the pass devices still carried about 17 uA each of
  recharge. When the converter started, the pads broke into an oscillation of
  about 115 kHz that grew from 1 mV to 60 mV peak to peak within three periods,
  with both regulator gates swinging by up to 1 V and the supply current
  between 50 and 145 uA. It died out only about 510 us after wake.
- The loops deck at ss with the pads at 20 kOhm, 100 kOhm and 1 MOhm, so that
  the pass devices carry up to 27 uA in the operating point: every readout and
  hold loop kept 82 deg or more of phase margin. The ringing therefore needs
  the large signal, with the regulator's output slewing.
- A step deck: the channel at 1 MOhm, converter in reset, vwe stepped by 10 mV,
  so that both regulators slew their gates down to recharge the double layers.
  With the present regulator the bias rang at 94 mV peak to peak. With the old
  regulator it moved smoothly, 7.7 mV peak to peak, and so it did with the new
  folding stacks and the old loads (7.5 mV). With the old folding devices and
  the new loads it rang again (99.5 mV).

The loads were the cause. A 20 um / 10 um load runs in strong inversion, and
its gm over its gate capacitance puts the pole of the load mirror low enough
that, once the output slews, the loop rings. Loads of 5 um / 10 um, 10 um /
10 um and 4 um / 8 um still rang (77 to 93 mV). 20 um / 5 um and 24 um / 4 um
moved smoothly (7.5 mV).

The loads are now 20 um / 5 um with two fingers (100 um2 each). In strong
inversion a load's share of the offset goes as 1/L, so the shorter load gives
some of the bias error back: 3 sigma of 30 samples is -4.27 mV at tt, -4.21 mV
at ss and -4.41 mV at ff, against 5 mV (signoff sim of the bias bench, extracted
readout core, same day), from -3.76, -3.70 and -3.87 mV with the long loads.
