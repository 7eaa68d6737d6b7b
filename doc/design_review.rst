Design review
=============

The plan of the channel was read against the specification before any circuit was drawn,
by working concrete cases through it: headroom, range, stability and start-up at the worst
corner, the logic's sequences, and the budgets. Each fault below was shown by such a case,
and the plan was changed before the first schematic. A second reading of the plan later
added rows 19 to 21, and a reading of the channel after its corners, mismatch and drawn
core added rows 22 to 26. No limit of the specification was eased for any of them.

The last column names the bench or run that covers each case. A row whose part is not
built yet names the bench that will cover it and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A five-transistor OTA with a PMOS input stops near vwe + VSG (about 2.0 V), while
       the pass gate must reach 2.3 V (readout at 5.5 nA) to 3.3 V (hold at 11 nA, fast
       corner, 3.6 V). The loop rails and a 10 or 100 MOhm pad is driven up by volts.
     - serious
     - we_reg is a folded cascode whose output swings from 0.3 V to vdda - 0.3 V, and the
       hold pass device has a longer channel.
     - ``ota_margin`` bench (own row, every corner), linearity and loops rows
   * - 2
     - With 60 dB of regulator gain the systematic offset is 2 to 4 mV, and the readout
       recharges an arriving electrode with 1.2 uF x (190 Ohm + 1/(A0 gm)), 17.6 ms at
       5.5 nA, so a reading 3.5 ms after a channel change is still 7 times too high.
     - serious
     - 90 dB or more of DC gain at every corner, and a settle time derived from A0 and gm.
     - bias row; ``channel_change`` bench (own row at 275 nA, tt) and its sample run,
       ``make channel-change``, recorded in ``doc/channel_change.rst``
   * - 3
     - The PMOS pass can only push. An electrode that arrives above the readout's target
       (half of all dies) falls only by its own cell current, 0.74 s for 3.4 mV at 5.5 nA.
       The hold bus has the same fault for a deselected electrode.
     - serious
     - A class-B NMOS sink in we_reg, off in regulation, with 50 pA or less of leakage at
       the fast corner and 70 C.
     - channel row; ``make channel-change`` with the samples of the largest step up and
       down, recorded in ``doc/channel_change.rst``
   * - 4
     - 20 kOhm switches drop 0.48 V at the 24 uA wake recharge, beyond the headroom. Held
       pads sit 11 mV below the hold bus at 550 nA and recharge with a 24 ms time constant
       after wake.
     - serious
     - Force switch 2 kOhm or less and hold switch 200 Ohm or less at ss, 0 C, 3.0 V. The
       force drop is part of the headroom sum, and bias is judged at the worst pad.
     - wake rows at every corner, hold_excursion stretch row
   * - 5
     - vdda rises before vddd on a microcontroller. Every level shifter, pd among them,
       powers up at random with ibias off and the pass gates low, so a closed hold switch
       pushes about 100 uA into an electrode and moves it 0.4 V in 5 ms.
     - serious
     - vddd_ok holds every shifter in its safe state (switches open, power-down asserted,
       pass gates at vdda) while vddd is below about 0.8 V.
     - power-up bench with vddd and ibias at 0 and both states of every shifter
   * - 6
     - The control amplifier was budgeted at CE, but it senses RE, which from CE sees a
       pole near 227 Hz and a zero near 700 Hz. A 1 kHz crossover lands near 38 degrees.
     - serious
     - The CA is budgeted at RE with its crossover at 3 kHz or above, each loop is broken
       by Tian's method with the others closed, and the gain margin below crossover is
       checked too.
     - loops row at 1 and 110 MOhm, CE double layer 1.2 and 12 uF
   * - 7
     - At wake the selected electrode recharges at 24 uA, so the converter runs near 3 MHz
       and a toggle synchroniser on a 1 MHz clock misses edges for about 0.5 ms.
     - serious
     - The converter is held in reset and valid stays low for the programmed settle time
       after wake and after every channel change, the converter count is a 3-bit Gray code
       with overrange, and count_start_us is the first period that reaches the counter.
     - wake_count row, taken from ``valid`` with a gate of one period; sequencer bench
       cases wake and overrange (``tb/sequencer_tb.sv``), sequencer_bench row
   * - 8
     - cycles[23:0] overflows at 110 MOhm for gate_log2 of 14 or more at 1 MHz.
     - moderate
     - cycles saturates and timeout rises.
     - sequencer bench cases saturation (110 MOhm, gate_log2 14, 1 MHz) and timeout,
       sequencer_bench row
   * - 9
     - A fixed cascode bias has almost no window from 5.5 nA to the 24 to 50 uA wake
       recharge at ss, 0 C.
     - moderate
     - The window covers 5.5 to 550 nA at every corner, and the input device may leave
       saturation at the recharge within the headroom sum.
     - linearity row at ss, wake rows at ss
   * - 10
     - The regulators' offset difference at 3 sigma is 3 x sqrt(0.8^2 + 0.8^2) = 3.4 mV,
       not 2 mV.
     - moderate
     - Corrected, and the settle time recomputed from it.
     - bias bench over 600 samples at tt, the first step of ``make channel-change``
   * - 11
     - At 5.5 nA the double layer turns the regulators' voltage noise into about 6 nA rms
       of demand over the loop's 200 Hz, more than the cell current. The pass cuts off
       when the demand goes negative, the sink takes current that bypasses the mirror,
       and the mean mirror current reads high by the mean sink current. Transients are
       silent and .noise is linear, so no row sees it.
     - serious
     - we_reg has a sink enable, and the sequencer keeps the readout sink enabled only
       while settling and turns it off before counting starts, so that charge balance
       keeps the mean correct. The hold regulator's sink stays enabled.
     - ``sink_noise`` bench, ``make sink-noise`` (``doc/sink_noise.rst``): with the sink off the
       reading keeps its charge balance; the run also showed that the readout's sink never
       conducts at 5.5 nA, which stands in ``signoff/pending``
   * - 12
     - The longest settle, 255 x 64 clk cycles, is 16.3 ms at 1 MHz and 1.6 ms at 10 MHz.
       First power-up with empty double layers needs about 20 ms, and a channel change to
       a 5.5 nA electrode at 10 MHz still carries 14 nA of recharge after 1.6 ms, so a
       wrong result can be marked valid.
     - serious
     - The settle time counts units of 64 x 16^settle_unit clk cycles (settle_unit[1:0]),
       so settle_unit = 2 reaches 418 ms at 10 MHz. The datasheet will give a separate
       settle time for first power-up and long power-down.
     - sequencer bench, which checks at every result that the programmed settle has passed
       since the last switch move, with settles of 0 to 4 units of 1024 cycles
   * - 13
     - Bias error and noise are held on the extracted core, but both rows sit in the
       configuration of kind models, which simulates schematics. A drawn core whose
       extraction misses the bias limit would pass unnoticed.
     - serious
     - A configuration of kind analog for the drawn core runs the bias and noise benches
       with the extracted we_reg and mirror in the channel, at every corner, against the
       same limits.
     - ``signoff/maumuxstat_core.toml`` (DRC, LVS and the core row, extracted, at three
       corners); the channel configuration simulates the extracted readout core, so the
       bias and noise rows run with it at every corner

Figures that were recomputed and held: noise 30 pA, bias error 3.9 mV, linearity 0.43 % of
reading with a 1/f^2-weighted fit (8 % unweighted), active current about 49 uA, and a 6.9 pF
integrating capacitor within one MIM's 5,625 um2.

Review of the first channel
---------------------------

The first channel built from the plan was then read as a whole: the device lists with
their reasons, the channel top, every bench, the sequencer, the failure notes and the
pending list, with a few short runs on the operating point, the converter and the hold
switch and one clean-clone CI run. The rows below continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The channel's operating point fails at every corner because of the supply detector,
       so every bench first settled a 3 ms transient, about six minutes a bias sample, and
       that settle itself stalled in some samples and corners.
     - serious
     - The detector is rebuilt so that gmin stepping cannot drop the shifters into their
       safe state, and a plain ``op`` converges for the cell and the channel at every
       corner. Bias, noise, loops and ota_margin are plain decks again.
     - ``vddd_ok`` block bench (own rows ``vddd_ok_current``, ``vddd_ok_rising``,
       ``vddd_ok_idle`` at three corners); bias row with every sample giving a value
   * - 15
     - Stalled runs were retried at other tolerances and integration methods, so samples
       of one row were simulated differently, and the converter stall stayed unexplained.
     - serious
     - One fixed set of options for every bench. The stall came from the comparator's
       weak-inversion snap and from femtofarad nodes that the step control ignored. The
       comparator has a bounded first stage, every converter node carries a wire load,
       and the project's options set the charge tolerance to 0.1 fC and trtol to 1.
     - converter block bench (own rows ``converter_runs`` at 5.5, 55 and 550 nA and
       ``converter_dead_time``, three corners); linearity row with its 5.5 nA point
   * - 16
     - CI took 103.5 minutes, and the wake and channel benches timed out at every corner.
     - serious
     - Benches start from their own operating point, cap the step at 1 us instead of the
       20 ns that a bare print step implies, and clock the sequencer from a digital source.
     - CI wall time and the bench cost table in ``doc/bench_cost.rst``
   * - 17
     - After a channel change the arriving electrode steps by the regulators' offset
       difference, up to 3.4 mV at 3 sigma, and the nominal-sample channel bench cannot
       show the resulting settle time.
     - serious
     - The settle time is derived from the 3 sigma step, and channel-change runs with
       mismatch samples at 100 MOhm give it in both directions.
     - ``channel_change`` bench of our own and ``make channel-change``
   * - 18
     - After 10 ms of power-down a held pad recovers through the hold switch, and at the
       147 Ohm first measured it settles in about 296 us against the 300 us limit, while
       the wake bench took its settled value only 0.69 ms after wake.
     - serious
     - The hold switch is 85.5 Ohm at ss, 0 C, 3.0 V (about 160 us to 1 mV), and the wake
       bench takes its settled value 2.1 ms after wake, at the worst of the three pads.
     - wake_bias row and our own hold_switch row at every corner
   * - 19
     - In scan mode valid never rises, overrange is cleared only by reset, and a saturated
       count is reported as valid.
     - serious (logic)
     - valid held with result_chan in scan mode, overrange per reading, saturation raises
       overrange.
     - sequencer bench cases scan, overrange and saturation, sequencer_bench row
   * - 20
     - The planned bias fault, the sense bus tied to the force bus, moves the bias by only
       about 1 mV.
     - moderate
     - The planted fault takes the hold regulator's reference from vref instead of vwe.
     - ``hold_reference`` fault on the bias row, ``signoff/maumuxstat.toml``
   * - 21
     - Every cell's schematic is typed out by a writer as a grid of devices with net labels,
       which does not read as a schematic.
     - moderate (style)
     - Cells drawn as schematics in signal-flow order, and the writer retired.
     - the schematics in ``cells/``, read at the next review; every netlist was compared
       equal, line for line, with the one the writer's schematic gave
   * - 22
     - The readout's class-B sink has a dead zone. Its detector, referred to vdda, trips
       about 80 mV of amplifier output above the point where the pass (source on the
       mirror input) is off, so an arriving electrode inside the zone drains only by its
       own cell current. The drawn core alone put the sink's turn-on 138, 33 and 629 uV
       above the pad's 5.5 nA level (tt, ss, ff).
     - serious
     - The detector reads a quarter-size replica of the pass on a quarter-size replica of
       the mirror input and lets the sink in when the pass falls to about 1 nA; nothing of
       the detector or the sink touches the mirror input. The hold regulator's detector
       reads a replica of its own pass.
     - ``core_sink_turn_on`` (drawn core), ``hold_sink_turn_on``,
       ``sink_mirror_input_off`` and ``sink_mirror_input_on`` at tt, ss and ff; the note
       on the sink's dead zone in ``doc/failures/``
   * - 23
     - The regulator's 90 dB gain was taken with its output at 1.65 V, where neither
       regulator works. At the readout gate for 5.5 nA and near the hold gate the same
       amplifier had 68 to 90 dB, because its NMOS output cascode held about 2.3 V.
     - moderate
     - A second NMOS output cascode, biased two PMOS diodes below vdda, splits that
       voltage. The gain is taken in the loop at each instance's own gate level.
     - ``readout_gain_5n5``, ``readout_gain_550n`` and ``hold_gain_11n`` at tt, ss and ff,
       the same rows at the crossings (``make crossings``)
   * - 24
     - The wake bench counts within 300 us, but the double layer's recharge is still about
       3 % of a 550 nA reading then, and a user who takes the first valid result is misled.
     - serious (misleads)
     - The wake bench also prints when the selected electrode's recharge falls below 1 %
       and 0.1 % of its reading, and the datasheet gives the settle that covers the
       recharge.
     - wake bench figures ``recharge_1pct_us`` and ``recharge_01pct_us``; datasheet,
       power-down and wake
   * - 25
     - The hold-bus excursion is the hold switches' charge injection, while the held pads'
       own double layers, shared with the leaving electrode through the hold bus, were not
       measured.
     - moderate
     - The channel-change bench reads the held pads' double layers and bias after a 100 ns
       blanking. The hold switch carries half-size dummies on both sides and slowed gate
       edges, with the switch's own resistance unchanged.
     - ``make channel-change`` and the channel bench's ``hold_excursion`` stretch row
   * - 26
     - The sink-noise bench read its mean against the design gain, so its residual held the
       channel's static gain error along with any effect of the noise.
     - moderate
     - The same window runs without the injected noise as its control, and the noise's
       effect is the difference of the two readings.
     - ``make sink-noise``, ``doc/sink_noise.rst``
   * - 27
     - The readout loop is unstable above a few microamps of pass current. The control
       amplifier holds the solution node only up to about 4 kHz, above which the cell side
       of the loop rises with frequency and resonates near 400 kHz, and the loop's gain
       there grows with the pass device's transconductance. The loops bench takes only
       550 and 5 nA, so the wake recharge's 20 uA rang at 1.85 MHz for up to 250 us
       (wake_bias 300.5 us at tt and 411.6 us at ss) while every loop row passed.
     - serious
     - A gate capacitor (1.1 pF) that a comparator on the pass replica's current switches
       in above 0.13 uA, in both regulators; the larger input pair and 3 uA tail restore
       the 5 nA margin that the second output cascode had lowered and the capacitor would
       otherwise cost. Scratch loop
       decks at 5 nA to 20 uA are recorded in the failure note.
     - wake_bias row at three corners; ``channel_change`` bench at 275 nA and 5.5 nA;
       phase_margin row with the capacitor out (110 MOhm) and in (1 MOhm); the failure
       note "Readout oscillation after wake"
   * - 28
     - The datasheet promised a 0.1 % first reading after the recharge settle, 5 %
       untrimmed gain over corners, and a 153 us first count at any settle.
     - moderate (misleads)
     - Claims narrowed to what was run.
     - datasheet and README text
