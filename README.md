# maumuxstat

maumuxstat is a three-electrode amperometric readout macro in IHP SG13G2 for a
microcontroller that runs enzyme sensors (glucose, lactate, glutamate). A multiplexed
potentiostat holds one of three working electrodes 0.55 V above the reference, copies its
5.5 to 550 nA through a cascoded mirror into a current-to-frequency converter, and keeps
the other two electrodes polarised on a hold node, so that a channel change repeats no
chronoamperometric transient. The analog part is sg13_hv MOS on a 3.0 to 3.6 V supply, and
the sequencer that selects electrodes, counts the converter and handles power-down is
sg13g2_stdcell logic on 1.2 V, from 0 to 70 C.

```
 vref ──►[ca]──► CE                  vdda
          ▲                           │
          └──── RE               [mirror]──────────► cint ─►[comparator]─►[reset pulse]──┐
                                 in │        out                 ▲             │          │
  vwe ──►[we_reg readout]── pass ───┴── force bus ─┬─ F1 ─ WE1   └─ vref        ▼          │
               ▲ sense bus ────────────────────────┼─ S1 ─┘              reset switch   [ls_down]
  vwe ──►[we_reg hold]── pass ── hold bus ─────────┴─ H1 ─┘  (F2 S2 H2 WE2, F3 S3 H3 WE3)    │
                                                                                          ▼
  [vddd_ok] ──► forces switches open and pd    [ls_up] x10 ◄── sequencer (1.2 V) ◄──── fout
```

## Results

The readout's sink takes over without a dead zone (a replica detector), and the regulators
have a second output cascode (commit e5fef4c). After that change the readout loop rang at
high current: the
control amplifier holds the solution node only up to a few kHz, so above that the cell
side of the loop rises with frequency, and with microamps in the pass the loop crossed
over in a resonance near 400 kHz. The wake recharge (up to 24 uA) set it ringing at
1.85 MHz, so the bias settled only 300.5 and 411.6 us after wake at tt and ss (clean-clone
CI run of f4bcbca). Each regulator now switches a 1.1 pF gate capacitor in once its pass
carries more than about 0.13 uA, and a four-times input pair with a 3 uA tail restores the
loop margin at 5.5 nA (failure notes "Readout oscillation after wake" and "Loop margin
after the second output cascode").

The clean-clone `.ci/run` of c9b2e48, with that design, ended SIGNOFF OPEN for the channel
and SIGNOFF PASS for the drawn core, in 2442 s, over the 30 minutes that CI should take
(doc/bench_cost.rst). One row is open: after a change to a 5.5 nA electrode that arrives
3.4 mV high, the recharge is still 0.60 % of the reading at 6.6 ms, where the plan asks for
0.1 % within 6.5 ms (doc/channel_change.rst). It stands in `signoff/pending` with the
block-level items that are not met.

Every figure below comes from that run. The readout core (regulator, pass
device and mirror) is simulated from its extracted layout, every other cell from its
xschem schematic with estimated wire loads. The bias row is the mean and 3 sigma of 30
fixed-seed mismatch samples at each corner; every other row is the nominal sample. The
model row compares the real-number model, whose parameters come from block simulations
at the same corner, with the transistor channel. The sequencer rows come from Icarus and
from the stock OpenROAD flow, which times its own slow and fast logic corners. The
converter, switch and supply-detector cells did not change since the run of 5dfe0fb, and
this run gave the same figures for them. The rows of the project's own that are not met,
and the stretch rows, stand in `signoff/pending` and in the datasheet (doc/datasheet.rst).

| Row (limit) | tt | ss | ff | Bench |
|---|---|---|---|---|
| Bias error, 3 sigma of 30 samples (within 5 mV) | -3.25 to 2.18 mV | -3.19 to 2.16 mV | -3.35 to 2.24 mV | bias |
| Linearity, 1/f^2-weighted line over 550, 275, 55, 5.5 nA (1 %) | 0.228 % | 0.211 % | 0.281 % | linearity |
| Noise, 0.01 to 1 Hz at 100 MOhm (50 pA) | 22.4 to 24.5 pA over the three corners (worst ff) | | | noise |
| Least phase margin, 12 loop cases (50 deg) | 56.3 deg | 63.5 deg | 61.0 deg | loops |
| Bias within 1 mV after 10 ms power-down (300 us) | 164.8 us | 187.8 us | 166.5 us | wake |
| First converter period counted after wake, settle of 2 at 1 MHz (300 us) | 153.0 us | 153.0 us | 153.0 us | wake |
| Power-down supply current, ff only (100 nA) | | | 18.4 nA | wake |
| Active supply current, tt only (80 uA) | 44.4 uA | | | wake |
| Worst channel against 181.8 Hz/nA, tt only (5 %) | 2.25 % | | | channel |
| Channels against their mean (1 %) | 0.42 % | 0.48 % | 0.80 % | channel |
| Hold-bus excursion at a change (stretch, 5 mV) | 1.25 mV | 0.99 mV | 1.91 mV | channel |
| Regulator output margin at 110 MOhm (own row, 0 mV) | 283.5 mV | 374.0 mV | 165.1 mV | ota_margin |
| Pad move at power-up without vddd (own row, 1 mV) | 0.103 mV | 0.102 mV | 0.108 mV | powerup |
| Channel change to 275 nA, settle to 0.1 % (own row, 2.5 ms) | 1.98 ms | | | channel_change |
| Converter alone at 550, 55, 5.5 nA | 98.90, 9.941, 0.9947 kHz | 89.96, 9.042, 0.9047 kHz | 109.73, 11.03, 1.103 kHz | converter |
| Converter dead time at 550 nA (own row, 100 ns) | 46.0 ns | 53.5 ns | 44.5 ns | converter |
| Hold switch at vwe (own row, 100 Ohm) | 58.5 Ohm | 85.5 Ohm | 50.4 Ohm | switches |
| Force switch at vwe (own row, 2 kOhm) | 816 Ohm | 1053 Ohm | 743 Ohm | switches |
| Supply detector current with vddd present (own row, 20 nA) | 2.78 nA | 0.12 nA | 15.7 nA | vddd_ok |
| Supply detector rising trip (own row, 0.7 to 0.95 V) | 0.81 V | 0.85 V | 0.75 V | vddd_ok |
| Drawn readout core, sensed pad against vwe at 550 nA, extracted (5 mV) | -0.0022 to -0.0003 mV over the three corners | | | core |
| Model against transistors at 55 nA (2 %) | 0.245 to 0.334 % over the three corners (worst ss) | | | model |
| Sequencer bench around the model, failed checks (0) | 0 of 19,632 | | | sequencer |
| Sequencer outputs unknown after reset (0) | 0 | | | sequencer |
| Sequencer setup and hold slack at 10 MHz, worst of slow and fast, 5 % derate (0 ns) | 74.40 and 0.112 ns | | | flow |
| Sequencer routing violations (0) | 0 | | | flow |

After a wake from 10 ms of power-down, with the wake bench's settle of 2 at 1 MHz, the
first count comes 153 us after wake, but the selected electrode's recharge (WE1 at 1 MOhm)
falls below 1 % of its reading only after 1.88, 1.93 and 1.90 ms and below 0.1 % after
2.21, 2.48 and 2.60 ms (tt, ss, ff; clean-clone CI run of c9b2e48, extracted core). A
settle of 41 at 1 MHz or 26 at 10 MHz covers that recharge, and the datasheet's
channel-change table gives the settle that covers a change where one was found, but
neither gives a first reading within 0.1 % by itself. The sequencer turns the class-B sink
off as it releases the converter, and the hand-over pulls the first readings low
(datasheet, Power-down and wake).

In the channel bench the channels spread by 0.42 to 0.80 % around their mean, against
0.21 to 0.22 % in the CI run of f4bcbca: WE3 (55 nA, read 8.2 ms after the change from
WE2 at 275 nA) now reads 0.22 to 0.77 % higher than it did, while the linearity bench,
which reads 55 nA without a change, gives the same slope as at the other currents. With
the switched capacitor held out, a scratch copy of the ff run reads WE3 within 0.11 % of
its f4bcbca figure, so the capacitor's hand-over at that change leaves most of the excess;
how was not found. The row (1 %) is met.

The drawn core is 182.5 um by 254.8 um, clean in the kit's DRC, matched by LVS and clean
in the project's own LU.b and wide-metal check (doc/readout_layout.rst,
doc/rule_checks.rst). CI applies four planted faults to copies of the project, and each
turns its row from passing to failing: the hold regulator taking vref as its reference
fails bias_error (-547 to -554 mV), the converter's comparator taking its threshold from
vwe fails the model row (69 % at every corner, the channel running at 5.83 kHz at tt
against the model's 9.85 kHz), a hold switch closing one cycle before its force switch
opens fails the sequencer bench (36 failed checks), and a common-centroid finger moved to
the other net fails LVS.

In the channel bench the sequencer (in Icarus, through d_cosim) reads WE1 at 1 MOhm from the
operating point, then changes to WE2 at 2 MOhm and WE3 at 10 MOhm with settle times of 2.6 ms
and 8.2 ms. The converter figures at 55 and 5.5 nA only show that it runs, since
its trip point lies 0.6 to 1 mV below vref and a dead time read at those currents means
nothing.

Noise is an estimate from .noise at the operating point, with the converter held in reset,
because ngspice has no periodic noise analysis and its devices are silent in transient.

The model bench measures the mirror's gain, leakage and output capacitance and the
converter's ramp charge, trip point and dead time in block simulations at the corner it
runs, then compares the model with the transistor channel at 55 nA. The sequencer bench
runs the sequencer around the model through wake, every channel change in both
directions, a request during settle, power-down, scan, a 10 MHz clk, overrange during a
wake recharge, saturation at 110 MOhm with gate_log2 14, and timeout with the converter
stopped, and checks break-before-make and the settle time at every switch move.

Outside CI, `make crossings` runs every block bench at five crossings of the ranges
(doc/crossings.rst), `make channel-change` runs the channel change over the mismatch
samples with the largest regulator offset difference (doc/channel_change.rst),
`make sink-noise` runs the 5.5 nA channel with injected regulator noise
(doc/sink_noise.rst), `make model-records` runs the transfer curve from 0.55 nA to
5.5 uA and the resolution against gate_log2 and clk on the model (doc/model_records.rst),
and `make plots` draws the datasheet's curves.

## How the channel works

The readout regulator (we_reg, a folded-cascode OTA) drives a PMOS pass device whose
source is the input of the cascoded mirror. It senses the selected electrode through its
own sense switch, so the drop across the force switch adds no bias error. The hold
regulator is the same cell with a longer pass device fed from vdda, and it holds the two
electrodes that are not read through 85 Ohm switches. The control amplifier (ca) drives
the counter electrode so that the reference electrode sits at vref. The mirror output
charges a 6.875 pF MIM capacitor from 0 V to vref, and each crossing resets it through a
30 ns pulse, so the frequency is 181.8 Hz/nA less the dead time.

The regulator's folding devices are stacks of four long NMOS in strong inversion, because
in weak inversion their mismatch reached the input at 2.4 times the pair's and held the
bias error above its limit (doc/failures/we_reg-offset.rst). Its loads are 20 um / 5 um,
since longer loads made both regulators ring while they slewed after a wake
(doc/failures/wake-ss-ringing.rst). The readout regulator, its
pass device and the mirror are drawn as one cell, readout, by layout/readout.tcl, with the
input pair and the mirror units in common-centroid arrays (doc/readout_layout.rst). The
channel configuration simulates that cell from its extraction.

A channel change is break-before-make at each electrode, one clk cycle a step: open the
arriving electrode's hold switch, close its force and sense switches, open the leaving
electrode's force and sense switches, close its hold switch. The counter is gated off
throughout, the converter is held in reset and valid stays low for the programmed settle
time. During settling the readout's class-B sink may pull an arriving electrode down; it
is turned off before counting starts, because its current would bypass the mirror.

Power-down opens every switch and the park switch first and removes bias one cycle later,
so the double layers keep their charge. vddd_ok holds every level shifter in its safe state
while the 1.2 V supply is absent. It rises near 0.8 V of vddd, falls near 0.3 V, and
draws 2.8 nA from vdda at tt and 15.7 nA at ff.

## Pins

| Pin | Domain | Function |
|---|---|---|
| vdda, vssa | 3.3 V | analog supply and ground |
| vddd | 1.2 V | logic supply |
| vref | 3.3 V | reference-electrode level and converter threshold, 0.8 V |
| vwe | 3.3 V | working-electrode level, vref + 0.55 V |
| ibias | 3.3 V | 1 uA reference current, off in power-down |
| we1, we2, we3, re, ce | 3.3 V | electrode pads |
| clk, rst_n, pd_req, chan[1:0], scan, gate_log2[3:0], settle[7:0], settle_unit[1:0] | 1.2 V | sequencer control; settle counts units of 64 x 16^settle_unit clk cycles |
| cycles[23:0], result_chan[1:0], valid, busy, timeout, overrange | 1.2 V | reciprocal-count result |

## Files

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols, netlisted by make into build/cells |
| channel.spice | hand-written channel top |
| rtl/ | sequencer (SystemVerilog) |
| model/ | real-number SystemVerilog model of the channel and the model bench that takes its parameters from block simulations |
| tb/ | Icarus benches: the sequencer's self-checking bench and reset test around the model, the model's frequency bench, the resolution bench of the model records |
| flow/ | the sequencer's configuration and script for the stock OpenROAD flow |
| benches/ | ngspice benches, the electrode model, the sequencer's d_cosim wrapper; benches/cells holds block benches |
| scripts/ | Tcl measurements (linearity fit, loop gain, bench figures, model records) and the datasheet plots |
| layout/ | Magic script of the readout core, the project's own LU.b and wide-metal check, the layout picture script |
| tests/ | tests of the scripts and the rule check, their cases, planted faults |
| signoff/ | sign-off configurations of the channel (kind models) and of the drawn core (kind analog), their locked limits, the pending list |
| doc/ | datasheet and its plots, design review, design-failure notes, bench cost, crossings, channel change, model records, readout layout, rule checks |

## Build and test

The tools are ngspice (45, with d_cosim and Icarus), xschem, Icarus Verilog, Tcl with
tcllib, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Yosys and OpenROAD
with the OpenROAD flow scripts in `$FLOW_HOME`, with the IHP SG13G2 kit in `$PDK_ROOT`.
gnuplot is needed for the plots alone. `signoff` is the project's sign-off command, a tool the project needs but does
not contain.

```
make            # netlists, the readout core's GDS and the sequencer for the benches
make linearity  # the whole channel at typical with the four test currents
make channel    # the multiplexed channel with the sequencer acting, at typical
make layout     # the readout core's GDS from layout/readout.tcl
make rules      # the project's own LU.b and wide-metal check on that GDS
make model      # the real-number model against the transistors at 55 nA, at typical
make sequencer  # the sequencer's self-checking bench and reset test around the model
make flow       # the sequencer through the stock OpenROAD flow, slow and fast corners
make test       # the project's own tests, the rule check, then signoff run on every configuration
make crossings       # block benches at the crossings of the ranges, outside CI
make channel-change  # channel change over mismatch samples, outside CI
make model-records   # transfer curve and resolution on the model, outside CI
make plots           # the datasheet's curves, outside CI
```

`make test` ends with the sign-off verdicts and prints `signoff/pending`, the rows and parts
that are not met or not built yet. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands on the pending list.

Every bench runs with one set of ngspice options at every corner and sample (gear, reltol
1e-3, a charge tolerance of 0.1 fC and trtol 1) and a maximum step of 1 us, and every
analysis starts from a plain operating point. The benches that run the sequencer clock it
from a digital source on a 1 us grid, and the sequencer is compiled with a 1 us time unit
for them (build/rtl/timescale.f). doc/bench_cost.rst gives what each bench costs in CI.
