maumuxstat datasheet
====================

maumuxstat is a three-electrode amperometric readout macro in IHP SG13G2 for a
microcontroller that runs enzyme sensors (glucose, lactate, glutamate). A multiplexed
potentiostat holds one of three working electrodes 0.55 V above the reference electrode,
copies that electrode's current of 5.5 to 550 nA through a cascoded mirror into a
current-to-frequency converter, and keeps the other two electrodes polarised on a hold
node, so that a channel change starts no new chronoamperometric transient. A 1.2 V
sequencer selects the electrode, counts the converter and handles power-down. The analog
part is sg13_hv MOS on 3.0 to 3.6 V and the logic is sg13g2_stdcell on 1.08 to 1.32 V,
from 0 to 70 C.

Block diagram
-------------

::

    vref ──►[ca]──► CE                  vdda
             ▲                           │
             └──── RE               [mirror]──────────► cint ─►[comparator]─►[reset pulse]──┐
                                    in │        out                 ▲             │          │
     vwe ──►[we_reg readout]── pass ───┴── force bus ─┬─ F1 ─ WE1   └─ vref        ▼          │
                  ▲ sense bus ────────────────────────┼─ S1 ─┘              reset switch   [ls_down]
     vwe ──►[we_reg hold]── pass ── hold bus ─────────┴─ H1 ─┘  (F2 S2 H2 WE2, F3 S3 H3 WE3)    │
                                                                                             ▼
     [vddd_ok] ──► forces switches open and pd    [ls_up] x10 ◄── sequencer (1.2 V) ◄──── fout

The readout regulator (we_reg, a folded-cascode OTA) drives a PMOS pass device whose
source is the mirror input, and senses the selected electrode through its own sense
switch, so the force switch's drop adds no bias error. The hold regulator is the same
cell with a longer pass device fed from vdda. The control amplifier (ca) drives the
counter electrode so that the reference sits at vref. The mirror charges a 6.875 pF MIM
capacitor from 0 V to vref, and each crossing resets it through a 30 ns pulse. The
readout regulator, its pass device and the mirror are drawn as one common-centroid cell.

.. image:: readout_layout.png
   :width: 60%

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Function
   * - vdda, vssa
     - 3.3 V
     - analog supply and ground
   * - vddd
     - 1.2 V
     - logic supply
   * - vref
     - 3.3 V
     - reference-electrode level and converter threshold, 0.8 V
   * - vwe
     - 3.3 V
     - working-electrode level, vref + 0.55 V
   * - ibias
     - 3.3 V
     - 1 uA reference current, off in power-down
   * - we1, we2, we3, re, ce
     - 3.3 V
     - electrode pads
   * - clk
     - 1.2 V
     - sequencer clock, 1 MHz nominal, 10 MHz at most
   * - rst_n
     - 1.2 V
     - asynchronous reset, low active
   * - pd_req
     - 1.2 V
     - power-down request
   * - chan[1:0]
     - 1.2 V
     - electrode to read, 0 to 2 (3 reads as 0)
   * - scan
     - 1.2 V
     - read the three electrodes in turn
   * - gate_log2[3:0]
     - 1.2 V
     - each reading spans 2^gate_log2 converter periods
   * - settle[7:0], settle_unit[1:0]
     - 1.2 V
     - settle time after a wake or a channel change, settle units of 64 x 16^settle_unit
       clk cycles
   * - cycles[23:0]
     - 1.2 V
     - clk cycles counted over the gate
   * - result_chan[1:0]
     - 1.2 V
     - electrode of the reading in cycles
   * - valid
     - 1.2 V
     - cycles holds a reading taken after the settle time
   * - busy
     - 1.2 V
     - waking, changing channel or settling
   * - timeout
     - 1.2 V
     - no converter period ended within 2^24 clk cycles
   * - overrange
     - 1.2 V
     - the reading in cycles is not to be trusted: the converter outran the synchroniser
       (more than three periods in one clk cycle) or the count saturated at 2^24 - 1

Operation
---------

Measurement
~~~~~~~~~~~

The sequencer counts clk cycles over 2^gate_log2 converter periods, from one period
boundary to the next one seen through its synchroniser, so a reading is

    f = 2^gate_log2 x f_clk / cycles

and the cell current follows from the converter's line, f = f0 + S x I. The design gain S
is 181.8 Hz/nA (100 kHz at 550 nA). Gain trim is later work. At tt the gain is within the
5 % of the function_typ row, but it follows the MIM capacitor's corner. The converter
alone runs at 89.96 kHz at ss and 109.73 kHz at ff for 550 nA (converter rows of the
Results table), so over the corners the gain moves by about -10 % to +10 %, and the gain
of a given die is known only after a calibration. Each gate starts where the last one
ended, so consecutive readings share their end points and the mean of N readings is off by
1/N count at most. One count is 1 / cycles of the reading. For example, 5.5 nA at 1 MHz
with gate_log2 8 gives about 259700 cycles in 260 ms, a step of 3.9 ppm (model records).

valid rises with the first reading after the settle time and stays high while readings
follow one another. In scan mode the sequencer moves to the next electrode after each
reading, and the last reading stays in cycles, with valid high and result_chan naming its
electrode, until the next one replaces it. overrange and timeout belong to the reading
in cycles. A channel request outside scan mode, and power-down, clear valid and
overrange.

Channel change
~~~~~~~~~~~~~~

A change from electrode a to electrode b is break-before-make at each electrode, one clk
cycle a step: open Hb, close Fb and Sb, open Fa and Sa, close Ha. The sense bus always
reaches an electrode, and no electrode is ever on both buses. The counter is gated off,
the converter is held in reset and the readout's class-B sink is enabled for the
programmed settle time.

The arriving electrode steps by the difference of the two regulators' offsets, up to
3.4 mV at 3 sigma, and its 1.2 uF double layer is recharged by that step before a
reading is correct. The settle time must cover the recharge. An electrode that arrives
low is recharged by the pass. One that arrives high is pulled down by the class-B sink,
which takes over without a dead zone when the pass falls to about 1 nA and drains at up
to 2.7 uA. Measured with WE2 arriving 3.4 mV above or below the readout's level (channel
change bench, extracted core, commit e5fef4c, doc/channel_change.rst):

.. list-table::
   :header-rows: 1

   * - Cell current
     - Longest settle to 0.1 % of reading, tt
     - settle at 1 MHz (settle_unit 1, 1.02 ms a unit)
     - settle at 10 MHz (settle_unit 1, 0.102 ms a unit)
   * - 275 nA
     - 3.26 ms (arriving high), 2.33 ms (low)
     - 4
     - 32
   * - 55 nA
     - not settled within 4.1 ms arriving high (0.46 % left), 3.95 ms arriving low
     - none found
     - none found
   * - 5.5 nA
     - not settled within 6.5 ms (1.6 % left arriving high, 0.34 % arriving low)
     - none found
     - none found

These settles cover the recharge alone, and the sink's hand-over as the converter is
released still pulls the first readings low (Power-down and wake), so after a change from
WE1 at 550 nA to WE2 at 275 nA at tt, with the nominal sample and a settle of 4 at 1 MHz
(settle_unit 1), the first reading over 4 converter periods was low by more than 0.1 %.

A change to a 5.5 nA electrode with the nominal sample settles in 3.11 ms. With a 3
sigma step the recharge is drained within about 1.4 ms, and the rest is the readout
loop's own response at 5.5 nA, a mode near 430 Hz with a damping of about 0.37, which
needs about 6 ms to reach 0.1 %. At ss the low-arriving case settles in 6.32 ms, at ff
neither does. The row stands on the pending list with its figures.

These runs predate the larger input pair, the 3 uA tail and the switched gate capacitor,
and ``make channel-change`` was not repeated on them. With them the CI case of a 5.5 nA
electrode arriving 3.4 mV high leaves 0.60 % of its reading at 6.6 ms, and the nominal
change to 275 nA settles in 1.98 ms (tt, clean-clone CI run of c9b2e48, extracted core).

Power-down and wake
~~~~~~~~~~~~~~~~~~~

pd_req opens every electrode switch and the park switch first and removes bias one cycle
later, so the double layers keep their charge apart from their own faradaic discharge
(4.6 mV in 10 ms at 1 MOhm). Wake restores bias with the park switch closed, closes the
hold switches and the selected electrode's force and sense switches after 16 clk cycles,
opens park and starts the settle time. Each double layer recharges through 190 Ohm, up to
24 uA after 10 ms at 1 MOhm, decaying with 228 us.

In the wake bench (all electrodes at 1 MOhm, 10 ms of power-down, transistors, a settle of
2 at 1 MHz with settle_unit 0) every pad is within 1 mV of its settled bias 164.8 to 187.8
us after wake, and the first converter period reaches the counter 153.0 us after wake
(clean-clone CI run of c9b2e48, extracted core), both within the 300 us of the
specification. Counting starts about 16 clk cycles plus the programmed settle after wake,
so a longer settle, such as one that covers the recharge below, starts it later than the
300 us of the specification. A reading taken then is not correct yet, because the
converter also counts the recharge. The wake bench also gives when the selected
electrode's recharge falls below 1 % and 0.1 % of its 550 nA reading.

.. list-table:: Recharge after a wake from 10 ms of power-down, WE1 at 1 MOhm, settle of 2 at 1 MHz (wake bench, extracted core, clean-clone CI run of c9b2e48)
   :header-rows: 1

   * - Corner
     - Below 1 % of reading
     - Below 0.1 % of reading
     - First count
   * - tt
     - 1.88 ms
     - 2.21 ms
     - 153 us
   * - ss
     - 1.93 ms
     - 2.48 ms
     - 153 us
   * - ff
     - 1.90 ms
     - 2.60 ms
     - 153 us

With the bench's settle the first valid result comes about 1.7 ms before the recharge is
below 1 % of the reading. A settle of 41 at 1 MHz (settle_unit 0, 64 us a unit, 2.62 ms)
or 26 at 10 MHz (settle_unit 1, 102.4 us a unit, 2.66 ms) covers the ff recharge figure.
It does not by itself give a first reading within 0.1 %. The sequencer turns the class-B
sink off in the same clk cycle in which it releases the converter, and while the pass
takes the current back from the sink the mirror output runs low for the first part of the
count. After such a wake with a settle of 41 at 1 MHz and gate_log2 2, the first reading
over 4 converter periods was low by more than 0.1 % at ss (3.0 V) at 0 C and at 70 C, and
within 0.1 % at tt and ff. The same release without a wake or a change gives the same low
first readings, and with the sink kept off it gives none. These cases were run on the
whole channel on transistors with the sequencer, outside the project's benches. None of
the benches reads the first reading after a settle, and no gate length or number of
readings to discard that avoids the dip has been measured. Before the switched gate
capacitor (CI run of f4bcbca) the recharge fell below 1 % after 1.39 to 1.45 ms and below
0.1 % after 2.32 to 2.58 ms; why the 1 % time grew was not looked into. A longer
power-down leaves a larger step and needs more. After a channel change, the settle times
of the table above cover the recharge where it gives one, with the same hand-over at the
release.

At wake the control amplifier's first response moves the solution, and the pad bias
against RE swings from -0.12 V to +0.73 V for about 16 us, while the working electrodes'
switches are still open (doc/plots/wake.png, from the plot run named there). Their double
layers then see the swing only through their 10 pF pads.

First power-up
~~~~~~~~~~~~~~

vddd_ok holds every switch open and the channel in power-down while vddd is below about
0.8 V, whatever state the level shifters start in, and the pads then move by less than
0.1 mV in 10 ms (powerup bench). With empty double layers the first wake recharges
0.55 V through 190 Ohm and the regulators' current limits. The plan estimates about 20 ms
for this; it was not simulated. settle_unit 2 gives units of 16.4 ms at 1 MHz and
1.64 ms at 10 MHz, so a settle of 2 or 13 covers it.

Results
-------

Every figure in this table comes from the clean-clone ``.ci/run`` of commit 5dfe0fb
(SIGNOFF PASS for the channel and for the drawn core). The source column says what was
simulated. "Extracted" means the readout core (regulator, pass device and mirror) from its
drawn layout, with every other cell from its schematic with estimated wire loads.
"Schematic" means every cell from its schematic. The bias row is the mean and 3 sigma of
30 fixed-seed mismatch samples at each corner, and every other row is the nominal sample.
The corners are tt (3.3 V, 27 C), ss (3.0 V, 0 C) and ff (3.6 V, 70 C).

These figures describe the channel before the replica detector, the second output cascode
and the switched gate capacitor. The clean-clone CI run of c9b2e48, which has them, ended
SIGNOFF OPEN for the channel and SIGNOFF PASS for the drawn core. Over tt, ss and ff it
gave the least phase margin 56.3 to 63.5 deg, the bias row -3.35 to 2.24 mV (worst at ff),
the linearity 0.211 to 0.281 %, the noise 22.4 to 24.5 pA, the bias settle after wake
164.8 to 187.8 us, the first count 153.0 us with a settle of 2 at 1 MHz, the active
current 44.4 uA at tt, the channels' spread about their mean 0.42 to 0.80 % (README,
Results), the hold-bus excursion 0.99 to 1.91 mV, the drawn core's sink turn-on at most
0.65 uV (within 10 uV), the hold sink's 1.27 to 2.22 uV, the current beyond a 5.5 nA pad
0.002 to 0.55 pA in both sink states (within 2.75 pA), the readout amplifier's gain 109.0
to 116.4 dB at 5.5 nA and 109.9 to 132.2 dB at 550 nA, the hold amplifier's 94.7 to 101.9
dB at 11 nA, the model against transistors 0.245 to 0.334 %, the channel change to 275 nA
1.98 ms at tt, and the change to 5.5 nA with a 3.4 mV high arrival not settled (0.60 % at
6.6 ms).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 10 10

   * - Row (limit)
     - tt
     - ss
     - ff
     - Source
     - Bench
   * - Bias error, 3 sigma of 30 samples (within 5 mV)
     - -4.27 to 3.74 mV
     - -4.21 to 3.73 mV
     - -4.41 to 3.68 mV
     - extracted
     - bias
   * - Linearity, 1/f^2-weighted line over 550, 275, 55, 5.5 nA (1 %)
     - 0.226 %
     - 0.212 %
     - 0.240 %
     - extracted
     - linearity
   * - Noise, 0.01 to 1 Hz at 100 MOhm, estimate from .noise (50 pA; stretch 20 pA)
     - 30.3 pA
     - 29.6 pA
     - 31.8 pA
     - extracted
     - noise
   * - Least phase margin, 12 loop cases (50 deg)
     - 73.6 deg
     - 74.6 deg
     - 72.1 deg
     - extracted
     - loops
   * - Bias within 1 mV after 10 ms of power-down (300 us)
     - 160 us
     - 170 us
     - 159 us
     - extracted
     - wake
   * - First converter period counted after wake, settle of 2 at 1 MHz (300 us)
     - 153 us
     - 154 us
     - 153 us
     - extracted
     - wake
   * - Power-down supply current, ff only (100 nA)
     -
     -
     - 18.3 nA
     - extracted
     - wake
   * - Active supply current, tt only (80 uA)
     - 41.0 uA
     -
     -
     - extracted
     - wake
   * - Worst channel against 181.8 Hz/nA, tt only (5 %)
     - 2.08 %
     -
     -
     - extracted
     - channel
   * - Channels against their mean (1 %)
     - 0.21 %
     - 0.19 %
     - 0.25 %
     - extracted
     - channel
   * - Hold-bus excursion at a change (stretch, 5 mV)
     - 16.6 mV
     - 14.2 mV
     - 20.3 mV
     - extracted
     - channel
   * - Model against transistors on frequency at 55 nA (2 %)
     - 0.134 %
     - 0.165 %
     - 0.099 %
     - model and extracted
     - model
   * - Drawn core, sensed pad against vwe at 550 nA (5 mV)
     - -0.03 mV
     - -0.01 mV
     - -0.11 mV
     - extracted
     - core
   * - Regulator output margin at 110 MOhm (own row, 0 mV)
     - 283.5 mV
     - 374.0 mV
     - 165.1 mV
     - extracted
     - ota_margin
   * - Pad move at power-up without vddd (own row, 1 mV)
     - 0.060 mV
     - 0.051 mV
     - 0.065 mV
     - extracted
     - powerup
   * - Channel change to 275 nA, nominal sample (own row, 2.5 ms)
     - 0.78 ms
     -
     -
     - extracted
     - channel_change
   * - Converter alone at 550, 55, 5.5 nA
     - 98.90, 9.941, 0.9947 kHz
     - 89.96, 9.042, 0.9047 kHz
     - 109.73, 11.03, 1.103 kHz
     - schematic
     - converter
   * - Converter dead time at 550 nA (own row, 100 ns)
     - 46.0 ns
     - 53.5 ns
     - 44.5 ns
     - schematic
     - converter
   * - Hold switch and force switch at vwe (own rows, 100 Ohm and 2 kOhm)
     - 58.5, 816 Ohm
     - 85.5, 1053 Ohm
     - 50.4, 743 Ohm
     - schematic
     - switches
   * - Supply detector current with vddd present (own row, 20 nA)
     - 2.78 nA
     - 0.12 nA
     - 15.7 nA
     - schematic
     - vddd_ok
   * - Supply detector rising trip (own row, 0.7 to 0.95 V)
     - 0.81 V
     - 0.85 V
     - 0.75 V
     - schematic
     - vddd_ok
   * - Sequencer bench around the model, failed checks (0)
     - 0 of 19632
     -
     -
     - model and RTL
     - sequencer
   * - Sequencer outputs unknown after reset (0)
     - 0
     -
     -
     - model and RTL
     - sequencer
   * - Sequencer at 10 MHz, setup and hold slack, worst of slow and fast, 5 % derate (0 ns)
     - 74.40, 0.112 ns
     -
     -
     - routed layout
     - flow
   * - Sequencer routing violations (0)
     - 0
     -
     -
     - routed layout
     - flow

The model's parameters at tt are k = 1.0006, i_leak = 1.10 pA, cint = 6.985 pF (the
converter's 6.917 pF and the mirror's output capacitance of 68 fF), vth = 799.5 mV and
td = 57.7 ns. On the model the transfer curve from 0.55 nA to 5.5 uA stays within 1 % of
its weighted line from 0.55 nA to 1.74 uA, and the dead time bends it by -4.8 % at
5.5 uA (make model-records, doc/model_records.rst). The readout core measures
177.6 um by 218.6 um.

Curves
------

The curves come from ``make plots``, which runs each bench once at tt and draws the
data with ``scripts/plots.tcl``. Each picture names its bench, its source and the commit
it was made from in its footer.

Converter frequency against cell current: the model's transfer curve with the four
transistor points of the linearity bench, and each set's deviation from its own weighted
line.

.. image:: plots/transfer.png

Input-referred current noise density at 100 MOhm, from .noise with the converter in
reset.

.. image:: plots/noise.png

Loop gain and phase of the control amplifier, readout and hold loops at 1 and 110 MOhm,
each loop broken by Tian's method with the other two closed.

.. image:: plots/loops.png

Wake after 10 ms of power-down, all electrodes at 1 MOhm: pad bias and valid.

.. image:: plots/wake.png

Channel change from WE1 at 100 MOhm to WE2 at 275 nA, nominal sample: the arriving
electrode's recharge against its reading.

.. image:: plots/channel_change.png

Open rows
---------

These rows of the project's own are not met yet. They stand in ``signoff/pending``, with
their figures and runs, and none of them is a row of the specification.

.. list-table::
   :header-rows: 1

   * - Row
     - State
   * - Channel change to a 5.5 nA electrode
     - with a 3 sigma step the recharge is 1.6 % (arriving high) and 0.34 % (arriving low) of
       the reading at 6.5 ms at tt, against 6.5 ms for 0.1 %
   * - Regulator output swing
     - with its output at 0.3 V the regulator's input offset is -1.9 to -3.8 mV at the
       crossings, since the second output cascode raised its lowest output
   * - Bias cell current
     - 0.1 to 0.6 nA over its 5 uA block budget
   * - Switch off leakage
     - up to 44 pA at ff, 70 C with 0 V on the far side, against 1 pA
   * - Hold pass gate
     - 0.47 V below vdda at 70 C, against the 0.5 V it was sized for

The stretch rows are printed and gate nothing: the noise is 30 to 32 pA against the
stretch of 20 pA, and the hold-bus excursion 14 to 20 mV against 5 mV.
