Block benches at the crossings of the ranges
============================================

The specification allows vdda from 3.0 to 3.6 V, vddd from 1.08 to 1.32 V and 0 to 70 C.
Our three sign-off corners pair slow with cold and low supply and fast with hot and high
supply, with the passives following the transistors, so they never visit a fast die at low
supply, a fast die in the cold, or passives on the other side of the transistors. Each
block's shortest bench was run once at five such crossings. vddd is 1.08 V wherever vdda is
3.0 V and 1.32 V wherever it is 3.6 V, and hbt follows res and cap.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Temperature
     - vdda
     - vddd
     - res, cap, hbt
   * - ss_0c_3v0
     - ss
     - 0 C
     - 3.0 V
     - 1.08 V
     - wcs
   * - ff_70c_3v0
     - ff
     - 70 C
     - 3.0 V
     - 1.08 V
     - bcs
   * - ff_0c_3v6
     - ff
     - 0 C
     - 3.6 V
     - 1.32 V
     - bcs
   * - ss_bcs
     - ss
     - 0 C
     - 3.0 V
     - 1.08 V
     - bcs
   * - ff_wcs
     - ff
     - 70 C
     - 3.6 V
     - 1.32 V
     - wcs

Note that ss_0c_3v0 is the ss corner of ``signoff/maumuxstat.toml`` under another name.
It reproduces the ss figures of the clean-clone CI runs of 0f0ef88 and cd31fa3 for the converter,
the switches and the supply detector, which checks the set-up.

The run
-------

Every figure below comes from the schematic (xschem netlists of the leaf cells, the
kit's devices, junction areas, and the estimated wire loads that the cells still carry),
nominal sample, seed 1. It is the run of ``make crossings`` started on 2026-12-25 at
00:33 UTC, with the project's fixed options and two simulations at a time. It ran on
2a511d1 with the regulator changes that were then committed as dd751fd, and the make
target wrote ``2a511d1-dirty`` to ``build/crossings/commit``; no cell, bench or
configuration differed from dd751fd. The whole run took 297 s of wall time. Other
simulations shared the machine's eight cores during the run.

The we_reg netlist of that run (not the present one: the second output cascodes, the
replica detector, the four-times pair, the 3 uA tail and the switched gate capacitor came
later, and the crossings were not run again on them) has an input pair 40 um / 5 um in four fingers, folding
devices as two stacks of four 10 um / 10 um NMOS on their own bias replica (MNF1 to MNF4,
fed by MF3), loads 20 um / 5 um in two fingers, MCN2 at 0.6 um / 10 um, and a sink driver
whose detector node is held at vdda while sink is low. Against the earlier run on
8f54786 (loads 20 um / 10 um and a sink enable device in series with the sink switch)
only the regulator's figures moved, by at most 0.04 mV in offset and 2 dB in gain. Every
other figure in the tables below was compared with this run's printed figures by a
short script (not committed) and agrees to the digits shown. The readout core is a drawn cell (Readout core
layout), simulated extracted in the channel by its own configuration. It does not enter
the block benches, which take we_reg, pass_read and the mirror from their own
schematics. Each run keeps its netlist in ``build/crossings/spec/BENCH/CROSSING/cells.spice``.

``benches/crossings.toml`` includes the main configuration, adds the five crossings and
the benches that it lacks, and holds the block budgets of the architecture (its block
table) as rows at the crossings alone. The converter, the switches and the supply detector
are judged by their own rows in the main configuration. Where a budget gives no number,
the limit was derived from a neighbouring one:

- The mirror's window holds the copy error at 5.5, 55 and 550 nA within 0.25 %, so that
  the spread stays within the 0.5 % that the 1 % linearity limit leaves beside the 0.43 %
  of the dead time.
- "No static current" of the up shifter is 3 nA each, the 50 nA power-down budget less
  the detector's 20 nA, shared by ten shifters.
- An up shifter forced open keeps out at most 0.1 V, as in the detector's idle row.
- The control amplifier sources 100 uA with its output within 10 mV, the error at which
  the bench reads the sink limit.
- The regulator's swing of 0.3 V to vdda - 0.3 V holds its input offset within 0.5 mV at
  both ends, the systematic part of the bias budget.

In the tables a figure without a limit is printed by the bench but judged by nothing.

Results
-------

Bias
~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (source)
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v6
     - ss_bcs
     - ff_wcs
     - Result
   * - total_ua
     - at most 5 uA (bias_cell_current, bias budget)
     - 5.00008
     - 5.00014
     - 5.00057
     - 5.00008
     - 5.00062
     - missed at every crossing, by 0.08 to 0.62 nA
   * - err_worst_pct
     -
     - 0.0083
     - 0.0155
     - 0.0142
     - 0.0083
     - 0.0155
     -
   * - ibias_pin_v
     -
     - 1.741
     - 1.405
     - 1.513
     - 1.741
     - 1.405
     -
   * - pd_out_leak_pa
     -
     - 0.02
     - 4.25
     - 0.03
     - 0.02
     - 4.25
     -

err_worst_pct is the largest error of any output against 1 uA over 1.5 to 2.7 V, and
ibias_pin_v is the voltage of the ibias pin with the 1 uA reference flowing in.

Control amplifier
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (source)
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v6
     - ss_bcs
     - ff_wcs
     - Result
   * - iq_ua
     - at most 20 uA (ca_quiescent)
     - 17.47
     - 16.88
     - 18.23
     - 17.47
     - 17.17
     - met
   * - sink_limit_ua
     - at least 100 uA (ca_sink)
     - 729.9
     - 537.6
     - 808.1
     - 729.9
     - 537.5
     - met
   * - err_source_100ua_mv
     - within 10 mV (ca_source)
     - -0.092
     - -0.124
     - -0.063
     - -0.092
     - -0.097
     - met
   * - noise_1hz_uv
     - at most 4 uV/rtHz (ca_flicker)
     - 3.16
     - 3.45
     - 2.94
     - 3.16
     - 3.45
     - met
   * - offset_mv
     -
     - -0.013
     - -0.001
     - 0.020
     - -0.013
     - 0.027
     -
   * - pd_out_leak_pa
     -
     - 0.03
     - 113
     - 68
     - 0.03
     - 282
     -

Regulator (we_reg)
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (source)
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v6
     - ss_bcs
     - ff_wcs
     - Result
   * - quiescent_ua
     - at most 8 uA (we_reg_quiescent)
     - 7.42
     - 7.37
     - 7.47
     - 7.42
     - 7.38
     - met
   * - dc_gain_db
     - at least 90 dB (we_reg_gain)
     - 93.8
     - 92.4
     - 94.0
     - 93.8
     - 92.4
     - met
   * - offset_mv
     - within 0.5 mV (we_reg_offset_mid)
     - -0.011
     - -0.020
     - -0.119
     - -0.011
     - -0.150
     - met
   * - offset_at_0v3_mv
     - within 0.5 mV (we_reg_swing_low)
     - -2.35
     - -3.73
     - -1.99
     - -2.35
     - -3.82
     - missed at every crossing
   * - offset_at_top_mv
     - within 0.5 mV (we_reg_swing_high)
     - 0.063
     - 0.073
     - 0.383
     - 0.063
     - 0.367
     - met
   * - sink_off_pa
     - at most 50 pA (we_reg_sink_leakage)
     - 0.004
     - 2.47
     - 0.015
     - 0.004
     - 2.47
     - met
   * - gain_at_0v3_db
     -
     - 24.3
     - 21.8
     - 25.8
     - 24.3
     - 21.9
     -
   * - gain_at_top_db
     -
     - 66.6
     - 61.0
     - 56.1
     - 66.6
     - 53.8
     -
   * - hold_11n_gate_below_vdda_v
     - 0.5 V (architecture, Blocks, not a row)
     - 0.678
     - 0.470
     - 0.578
     - 0.678
     - 0.470
     - short at both 70 C crossings

Mirror
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (source)
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v6
     - ss_bcs
     - ff_wcs
     - Result
   * - copy_err_5n5_pct
     - within 0.25 % (mirror_copy_5n5, derived)
     - 0.053
     - 0.081
     - 0.078
     - 0.053
     - 0.172
     - met
   * - copy_err_55n_pct
     - within 0.25 % (mirror_copy_55n, derived)
     - 0.051
     - 0.059
     - 0.059
     - 0.051
     - 0.080
     - met
   * - copy_err_550n_pct
     - within 0.25 % (mirror_copy_550n, derived)
     - 0.046
     - 0.051
     - 0.053
     - 0.046
     - 0.066
     - met
   * - in_drop_24u_v
     - at most 1.1 V (mirror_headroom)
     - 1.015
     - 0.858
     - 0.902
     - 1.015
     - 0.858
     - met
   * - copy_err_24u_pct
     -
     - 0.022
     - 0.025
     - 0.032
     - 0.022
     - 0.032
     -
   * - pd_leakage_pa
     -
     - 0.01
     - 50.0
     - 37.4
     - 0.01
     - 140.8
     -

Switches
~~~~~~~~

The leakage figures are those with 0 V on the far side, taken at the far side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (source)
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v6
     - ss_bcs
     - ff_wcs
     - Result
   * - r_hold_ohm
     - at most 100 Ohm (hold_switch)
     - 85.5
     - 83.4
     - 37.9
     - 85.5
     - 50.4
     - met
   * - r_force_ohm
     - at most 2000 Ohm (force_switch)
     - 1053
     - 1049
     - 566
     - 1053
     - 743
     - met
   * - r_min_ohm
     -
     - 11650
     - 10590
     - 5870
     - 11650
     - 7456
     -
   * - leak_hold_0v_far_pa
     - 1 pA (tgate budget, not a row)
     - 0.010
     - 42.6
     - 1.11
     - 0.010
     - 44.2
     - over at the three ff crossings
   * - leak_force_0v_far_pa
     - 1 pA (tgate budget, not a row)
     - 0.005
     - 23.6
     - 9.50
     - 0.005
     - 39.8
     - over at the three ff crossings
   * - leak_min_0v_far_pa
     - 1 pA (tgate budget, not a row)
     - 0.003
     - 4.04
     - 0.95
     - 0.003
     - 5.67
     - over at both 70 C crossings

Comparator
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (source)
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v6
     - ss_bcs
     - ff_wcs
     - Result
   * - current_low_ua
     - at most 10 uA (comparator_current_low)
     - 6.06
     - 6.08
     - 6.13
     - 6.06
     - 6.12
     - met
   * - current_high_ua
     - at most 10 uA (comparator_current_high)
     - 9.16
     - 9.18
     - 9.28
     - 9.16
     - 9.25
     - met
   * - delay_rise_ns
     -
     - 19.1
     - 32.9
     - 4.5
     - 19.1
     - 20.6
     -
   * - delay_fall_ns
     -
     - 4.9
     - 5.3
     - 6.4
     - 4.9
     - 6.7
     -
   * - current_pd_na
     -
     - 0.74
     - 1.03
     - 0.77
     - 0.74
     - 1.08
     -

Converter
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (source)
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v6
     - ss_bcs
     - ff_wcs
     - Result
   * - f_khz at 550 nA
     - at least 0.5 kHz (converter_runs)
     - 89.96
     - 109.51
     - 110.02
     - 109.72
     - 89.97
     - met
   * - f_khz at 55 nA
     - at least 0.5 kHz (converter_runs)
     - 9.042
     - 11.017
     - 11.052
     - 11.033
     - 9.042
     - met
   * - f_khz at 5.5 nA
     - at least 0.5 kHz (converter_runs)
     - 0.9047
     - 1.1017
     - 1.1058
     - 1.1040
     - 0.9042
     - met
   * - dead_ns at 550 nA
     - at most 100 ns (converter_dead_time)
     - 53.5
     - 62.1
     - 23.3
     - 48.3
     - 48.3
     - met
   * - reset_ns at 550 nA
     -
     - 36.5
     - 31.5
     - 19.9
     - 30.5
     - 31.1
     -
   * - switch_leak_pa
     -
     - 0.0008
     - 4.73
     - 0.019
     - 0.0008
     - 4.73
     -

The frequency follows the MIM corner, 90 kHz with wcs and 110 kHz with bcs at 550 nA.
This is a gain error for the later gain trim and does not touch linearity.

Up shifter
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (source)
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v6
     - ss_bcs
     - ff_wcs
     - Result
   * - delay_rise_ns
     - at most 20 ns (ls_up_rise)
     - 1.23
     - 0.68
     - 0.37
     - 1.23
     - 0.43
     - met
   * - delay_fall_ns
     - at most 20 ns (ls_up_fall)
     - 2.43
     - 1.88
     - 1.21
     - 2.43
     - 1.46
     - met
   * - delay_outb_fall_ns
     - at most 20 ns (ls_up_complement_fall)
     - 2.06
     - 1.49
     - 0.87
     - 2.06
     - 1.06
     - met
   * - delay_outb_rise_ns
     - at most 20 ns (ls_up_complement_rise)
     - 1.34
     - 0.77
     - 0.40
     - 1.34
     - 0.47
     - met
   * - static_high_na
     - at most 3 nA (ls_up_static_high, derived)
     - 0.00004
     - 0.108
     - 0.018
     - 0.00004
     - 0.158
     - met
   * - static_low_na
     - at most 3 nA (ls_up_static_low, derived)
     - 0.00004
     - 0.111
     - 0.027
     - 0.00004
     - 0.199
     - met
   * - static_off_na
     - at most 3 nA (ls_up_static_forced, derived)
     - 0.0066
     - 0.038
     - 0.029
     - 0.0066
     - 0.108
     - met
   * - out_forced_max_v
     - at most 0.1 V (ls_up_forced_out, derived)
     - 0.0064
     - 0.0083
     - 0.0109
     - 0.0064
     - 0.0111
     - met
   * - outb_forced_min_v
     -
     - 2.986
     - 2.980
     - 3.567
     - 2.986
     - 3.568
     -
   * - vddd_static_na
     -
     - 0.0066
     - 4.91
     - 0.54
     - 0.0066
     - 6.06
     -

Down shifter
~~~~~~~~~~~~

The rising delay is slightly negative because the hv inverter switches well below
vdda / 2, where the bench takes the input's edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (source)
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v6
     - ss_bcs
     - ff_wcs
     - Result
   * - delay_rise_ns
     - at most 20 ns (ls_down_rise)
     - -0.001
     - -0.062
     - -0.131
     - -0.001
     - -0.116
     - met
   * - delay_fall_ns
     - at most 20 ns (ls_down_fall)
     - 0.876
     - 0.634
     - 0.551
     - 0.876
     - 0.548
     - met
   * - pulse_out_ns (30 ns in)
     -
     - 30.88
     - 30.70
     - 30.68
     - 30.88
     - 30.66
     -
   * - vddd_static_high_na
     -
     - 0.050
     - 14.2
     - 2.01
     - 0.050
     - 17.8
     -

Supply detector (vddd_ok)
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (source)
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v6
     - ss_bcs
     - ff_wcs
     - Result
   * - op_current_na
     - at most 20 nA (vddd_ok_current)
     - 0.12
     - 4.58
     - 9.47
     - 0.12
     - 15.66
     - met
   * - trip_up_v
     - 0.7 to 0.95 V (vddd_ok_rising)
     - 0.852
     - 0.710
     - 0.803
     - 0.852
     - 0.753
     - met
   * - ok_vddd_off_max_v
     - at most 0.1 V (vddd_ok_idle)
     - 4.2e-08
     - 6.6e-08
     - 3.6e-08
     - 4.5e-08
     - 7.5e-08
     - met
   * - trip_down_v
     -
     - 0
     - 0.246
     - 0.398
     - 0
     - 0.308
     -

The rising trip at ff_70c_3v0 is only 10 mV inside its row, the closest of the whole run.
At both ss crossings ok falls after vddd has reached 0 V (217 us later at ss_0c_3v0 and
155 us at ss_bcs), as the detector's failure note describes for ss.

Misses and what causes them
---------------------------

Two rows are missed, both at all five crossings. They are the bias cell's total current
and the regulator's input offset at its low output.

**Bias cell total.** The figure is the bench's 1 uA reference plus the four outputs, each
held at vdda - 0.9 V (2.1 V at 3.0 V, 2.7 V at 3.6 V). The budget of 5 uA is exactly the
nominal sum and leaves nothing for copy error. The output drains sit 0.36 to 1.30 V above
the reference diode (ibias_pin_v), and through the cascodes' finite output resistance each
output carries 1.00002 to 1.00016 uA. The total misses by 0.08 to 0.14 nA at 3.0 V and by
0.57 to 0.62 nA at 3.6 V (5.00062 uA at ff_wcs). ``signoff/pending`` records it as
bias_cell_current.

**Regulator output swing.** With its output (gate) held at 0.3 V the regulator's gain
falls to 22 to 26 dB and the input offset reads -2.0 to -3.8 mV at every crossing. The
folding stacks run in strong inversion to cut their share of the offset, which took the
channel's bias error at 3 sigma from 6.6 mV to 4.2 to 4.4 mV (failure notes "we_reg offset
from its folding devices" and on the wake ringing at ss, where the runs are named), and a stack needs about 0.35 V of
headroom. The folding node (fb) sits at 0.35 to 0.39 V at mid-rail and can only fall to
0.30 to 0.32 V, so at the low end the output cascode MCB has 15 to 16 mV across it against
a Vdsat of 0.13 to 0.16 V, sits deep in triode, and the output stops at 0.32 V (ff_0c_3v6)
to 0.34 V (ff_wcs). These operating points were printed from copies of this run's deck at
ss_0c_3v0, ff_70c_3v0, ff_0c_3v6 and ff_wcs. ss_bcs differs from ss_0c_3v0 only in its
passives, and its regulator figures are the same. The miss belongs to the final cell and
is recorded in ``signoff/pending`` as we_reg_swing. The same failure note records that
the channel benches meet their rows with this swing.

Beyond the rows, three figures fall short of numbers in the architecture:

- The hold pass gate is only 0.47 V below vdda at 11 nA at both 70 C crossings, against
  the 0.5 V that the architecture asks of the hold instance's pass device. The fast
  pass_hold device needs less gate drive when hot, and supply makes no difference
  (0.4698 V at 3.0 V and 0.4698 V at 3.6 V).
- The switches leak more than their 1 pA budget at the fast crossings, as ``signoff/pending``
  already records for ff, 70 C. The force switch also leaks 9.5 pA at 0 C (ff_0c_3v6), so
  this is not only a hot problem.
- At ff_70c_3v0 the comparator answers an 80 mV/us ramp 33 ns after the crossing, against
  21 ns at ff_wcs. The converter's dead time moves by 14 ns at 550 nA and 146 ns at 55 nA,
  which fits a trip point about 1.1 mV higher at 3.0 V than at 3.6 V. The 62 ns at
  550 nA is the largest dead time of the run and still meets its row.

Not run
-------

- tt and ff for the seven benches that CI does not run, and mismatch samples.
- The longer benches ``ca_loop.sp`` and ``we_reg_loop.sp``.
- pass_read and pass_hold alone. They have no bench of their own and appear only as the
  load of ``we_reg_ol.sp``.
- Low vddd with high vdda (1.08 V with 3.6 V), usually the hardest case for an up
  shifter, and 1.32 V with 3.0 V, since vddd follows vdda at every crossing. The up
  shifter's delays of 2.4 ns or less leave a wide margin against 20 ns, but that case is
  open.
- Any extracted layout. The drawn readout core is simulated extracted by its own
  configuration, not by these benches.

Regulator after the replica detector and second cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulator and sink benches were run again at the five crossings on 2026-12-25 from
the working tree of commit e5fef4c (every device as committed apart from the ylim gate
load, which does not act at DC), schematic. The gain rows are now taken in the loop at
each regulator's own gate level (``sink`` bench), and ``dc_gain_db`` at 1.65 V is kept as
a figure without a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (source)
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v6
     - ss_bcs
     - ff_wcs
     - Result
   * - quiescent_ua
     - at most 8 uA (we_reg_quiescent)
     - 7.69
     - 7.64
     - 7.74
     - 7.69
     - 7.65
     - met
   * - readout_gain_5n5_db
     - at least 90 dB (we_reg_gain_read_5n5)
     - 126.4
     - 119.4
     - 125.6
     - 126.4
     - 118.7
     - met
   * - readout_gain_550n_db
     - at least 90 dB (we_reg_gain_read_550n)
     - 128.6
     - 125.2
     - 128.8
     - 128.6
     - 125.4
     - met
   * - hold_gain_11n_db
     - at least 90 dB (we_reg_gain_hold_11n)
     - 106.6
     - 109.8
     - 112.1
     - 106.6
     - 108.7
     - met
   * - dc_gain_db (1.65 V)
     -
     - 128.4
     - 126.5
     - 129.3
     - 128.4
     - 100.2
     -
   * - offset_at_0v3_mv
     - within 0.5 mV (we_reg_swing_low)
     - -2.40
     - -3.75
     - -1.92
     - -2.40
     - -3.76
     - missed at every crossing
   * - offset_at_top_mv
     - within 0.5 mV (we_reg_swing_high)
     - 0.013
     - 0.024
     - 0.006
     - 0.013
     - 0.025
     - met
   * - gain_at_top_db (vdda - 0.3 V)
     -
     - 71.4
     - 63.7
     - 74.0
     - 71.4
     - 63.6
     -
   * - sink_off_pa
     - at most 50 pA (we_reg_sink_leakage)
     - 0.002
     - 0.55
     - 0.004
     - 0.002
     - 0.55
     - met
   * - sink_on_uv (readout, leaf cells)
     - within 10 uV (core_sink_turn_on holds it on the drawn core)
     - 0.06
     - 0.22
     - 0.06
     - 0.06
     - 0.25
     - met
   * - hold_sink_on_uv
     - within 10 uV (hold_sink_turn_on)
     - 0.52
     - 2.28
     - 0.25
     - 0.52
     - 2.50
     - met
   * - mirror_input_off_pa and _on_pa
     - within 2.75 pA (sink_mirror_input_off, _on)
     - 0.002
     - 0.55
     - 0.004
     - 0.002
     - 0.55
     - met
   * - hold_11n_gate_below_vdda_v
     - 0.5 V (architecture, Blocks, not a row)
     - 0.678
     - 0.470
     - 0.578
     - 0.678
     - 0.470
     - short at both 70 C crossings
