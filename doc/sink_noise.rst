Readout sink under regulator noise
==================================

The readout's PMOS pass can only push current into the selected electrode. A class-B
NMOS sink in we_reg, enabled by the sink input, pulls down an electrode that arrives above
its target, and its current does not pass through the mirror. At 5.5 nA (100 MOhm) the
1.2 uF double layer turns the regulators' voltage noise into a current demand larger than
the cell current, and the pass cuts off whenever the demand swings further negative than
the cell current. If the sink takes that part, the converter reads high by the mean sink
current. The
sequencer therefore enables the readout sink only while settling and turns it off before
counting. With the sink off, the double layer's charge stays bounded, and over a window of
length T the mean mirror current equals the mean cell current plus the double layer's
change of charge divided by T.

``benches/sink_noise.sp`` checks this with the noise injected as a waveform, since ngspice
devices are silent in a transient and ``.noise`` is linear.

The bench
---------

WE1 at 100 MOhm is on the readout, WE2 and WE3 at 1 MOhm are held, and the converter is
released at 10 us. The run starts from the deck's own operating point, with the sink set
by ``.param sink`` (1 enabled, 0 off) and driven through 50 Ohm like the other logic
inputs. The noise is a voltage in series with vwe, so that it moves WE against RE as the
regulators' input noise does. ``.param noise`` scales it, so that a control run with
``noise=0`` sees the same circuit with vwe exactly at its level. The window runs from the
first rising edge of fout after 5 ms to the last one before 45 ms, and the reading is the
number of periods between them over its length, at the design gain of 181.8 Hz/nA. Each
run finds its own window, so the noisy run and its control count over nearly, but not
exactly, the same stretch of time. ``scripts/figures.tcl sink_noise`` turns the raw
measurements of each run into the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``reading_error_pct``
     - Mean reading against the mean cell current, (v(we1) - v(dl1)) / rw, over the window
   * - ``cell_na``
     - Mean cell current over the window
   * - ``double_layer_pct``
     - Mean current of the double layer cdl1 over the window, against the cell current
   * - ``residual_pct``
     - ``reading_error_pct`` less ``double_layer_pct``, which is what charge balance leaves
   * - ``demand_rms_na``
     - rms current of cdl1 over the window
   * - ``window_ms``
     - Time from the first to the last counted edge
   * - ``pass_vsg_rest_mv``, ``pass_vsg_min_mv``
     - Source-gate voltage of the readout pass (mirror input less pass gate) at the
       operating point, and its least value over the window
   * - ``detector_vsg_min_mv``
     - vdda less the highest pass gate over the window, the least drive of the sink
       detector
   * - ``floor_readout_nv``, ``floor_ca_nv``, ``flicker_readout_uv``
     - Input-referred white floors of the readout regulator and the control amplifier,
       and the readout regulator's density at 1 Hz, from the deck's noise analyses

``scripts/figures.tcl noise_effect`` then takes the runs' raw measurements together and
gives the effect of the noise in each sink state.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``noise_effect_sink0_pct``, ``noise_effect_sink1_pct``
     - Reading of the noisy run less the reading of its control run, in % of the
       control's reading, with the sink off and on

The noise
---------

The spectrum is the budgeted flicker of the control amplifier and the readout regulator,
4 uV/rtHz at 1 Hz each, plus the two white floors:

    S(f) = 2 x (4 uV)^2 x (1 Hz / f) + e_readout^2 + e_ca^2

The floors come from the bench's own noise analyses at tt, each the least input-referred
density from 10 to 100 kHz, taken at the amplifier's high-impedance node (the pass gate
for the readout, the node x for the control amplifier). In the run that wrote the tones
(aa3b15e, regulator loads of 20 um / 10 um) they were 146.2 nV/rtHz for the readout
regulator and 85.3 nV/rtHz for the control amplifier, and the readout regulator had
4.59 uV/rtHz at 1 Hz. With the final loads of 20 um / 5 um the same analyses give
153.1 and 87.9 nV/rtHz and 5.29 uV/rtHz at 1 Hz (run below). The tones were not
rewritten for the 5 % and 3 % higher floors, and the injected flicker keeps to the
4 uV budget, below the regulator's own 5.29 uV.

The band is 10 Hz to 10 kHz. An AC analysis of the bench's circuit at tt, from vwe to
the current in cdl1 and weighted by S(f), gives 9.5 nA rms of linear demand up to
100 kHz. The demand rises with frequency up to the readout loop's crossover near 100 Hz,
stays flat to about 2 kHz and falls above. The band from 10 Hz to 10 kHz carries 95 % of
its power, and everything below 10 Hz carries 0.1 %. The 1 us step gives 100 points a
period at the top of the band.

``scripts/sink_noise_tones.tcl`` writes the noise into ``benches/sink_noise_tones.spice``
as 120 sinusoids, 40 a decade, each carrying the power of its own slice of the band. The
phases come from Tcl's ``rand()`` after ``srand(11)``, so the waveform is the same in
every run (22.5 uV rms in all). The generator's test checks that the committed include is
its current output.

The run
-------

The bench is run outside CI by ``make sink-noise``, in both sink states at tt, each with
and without the noise. The target writes the two noise effects to
``build/sinknoise/noise_effect.txt``. The bench's ``[[bench]]`` entry has no ``[[spec]]``
row, so ``signoff run`` leaves it out.

The figures below come from one run in each state at tt (3.3 V, 27 C, nominal sample,
seed 1), started on 2026-12-25 at 01:05 UTC by ``make sink-noise`` on dd751fd, whose
working tree differed only in documents and ``signoff/pending`` (``build/sinknoise/commit``
reads dd751fd-dirty). The readout core (we_reg, pass and mirror) was extracted from its
layout, and every other cell came from its schematic. The two runs went side by side with
the channel-change run on the same machine, and the make target took 11.3 minutes of wall
time. The earlier run on aa3b15e, with the long loads and the sink enable device, gave the
same figures to within 0.03 % of reading and 2 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - sink = 0
     - sink = 1
   * - ``reading_error_pct``
     - -9.156 %
     - -9.156 %
   * - ``cell_na``
     - 5.4999 nA
     - 5.4999 nA
   * - ``double_layer_pct``
     - -7.663 %
     - -7.663 %
   * - ``residual_pct``
     - -1.493 %
     - -1.493 %
   * - ``demand_rms_na``
     - 9.81 nA
     - 9.81 nA
   * - ``window_ms`` (36 periods)
     - 39.63 ms
     - 39.63 ms
   * - ``pass_vsg_rest_mv``
     - 444 mV
     - 444 mV
   * - ``pass_vsg_min_mv``
     - 187 mV
     - 187 mV
   * - ``detector_vsg_min_mv``
     - 507 mV
     - 507 mV

With the sink off, the charge balance holds. The reading is 9.16 % below the cell current,
and 7.66 % of that is the double layer giving up charge over the window. The residual,
-1.49 %, is the channel's own gain error at 5.5 nA. The linearity bench at tt in the clean-clone
CI run of cd31fa3 (extracted core) reads 984.0 Hz at 5.500 nA without
noise, 1.59 % below the design gain, and the 0.09 % between the two is 5 pA. The double
layer's share is the low-frequency noise of a 40 ms reading and falls with a longer gate
time. The demand of 9.81 nA rms agrees with the 9.5 nA of the AC estimate.

The two states give the same figures, because the readout sink never conducts under this
noise. The pass does cut off, since its source-gate voltage falls from 444 mV to 187 mV.
The sink detector, however, compares the pass gate with vdda, while the readout pass's
source is the mirror input, which sits 0.43 V below vdda at 5.5 nA and drifts up only
slowly while the pass is off. The gate therefore never comes closer than 507 mV to vdda,
and the detector holds the sink off. In a shorter diagnostic run with the detector's
output probed, that output stayed within 1 mV of vdda. The hold regulator's pass has its
source at vdda, and there the detector sees the pass directly. Case 11 of the design
review thus does not occur at tt in the extracted core, and turning the sink off before
counting remains the safe order. Whether the readout sink still pulls an arriving 5.5 nA
electrode down during settling is not shown here.

Noise against its control
-------------------------

``make sink-noise`` now runs each sink state twice, with the noise and without it, and
``scripts/figures.tcl noise_effect`` gives the difference. The run took 2178 s on two
cores on 2026-12-25, on commit 20f0bc8 with only the bench's control added, so with the
sink detector that was still referred to vdda (tt, extracted core).

.. list-table::
   :header-rows: 1

   * - Run
     - Periods in the window
     - ``reading_error_pct``
     - ``double_layer_pct``
     - ``residual_pct``
   * - control, sink 0 and 1
     - 39 in 39.635 ms
     - -1.590 %
     - 0.003 %
     - -1.593 %
   * - noise, sink 0 and 1
     - 36 in 39.633 ms
     - -9.156 %
     - -7.663 %
     - -1.493 %

The noise's effect is -7.69 % of the reading in both sink states
(``noise_effect_sink0_pct`` and ``noise_effect_sink1_pct``). Of that, -7.66 % is the
double layer giving up charge over the 40 ms window, which is the low-frequency noise of
one short reading and averages out over readings, and the residual moves by +0.10 %,
about 5 pA. That is at the 0.1 % at which we would look for a cause in the pass cutting
off or the mirror's rectification in weak inversion. It is also the size of the
quantisation here, since one period is 2.6 % of this reading and the two runs count over
windows that differ by the position of their edges. A reading at 5.5 nA with a 40 ms gate
is therefore limited by the regulators' low-frequency noise on the double layer (7.7 %
in this draw), not by a bias from the sink or the mirror.

What was not run
----------------

The control run was not repeated with the replica detector that now sets the sink's
turn-on (doc/failures/readout-sink-dead-zone.rst). When the noise cuts the pass off,
that sink takes over where the old one did not, so the sink-on state may now differ; the
sequencer turns the sink off before counting. Only tt and the nominal sample were run.
The ss and ff corners, mismatch samples (which
move the mirror's source-gate voltage against the detector's trip point), other noise
seeds and window lengths, higher cell currents, the schematic core, and a sink driven by
the sequencer rather than a static level were not run.
