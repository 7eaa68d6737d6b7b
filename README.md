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

Every figure below is from the schematic (xschem netlists of the leaf cells, kit devices,
estimated wire loads), simulated by `signoff sim signoff/maumuxstat.toml BENCH --corner C`
at the nominal sample, except where a row says otherwise. The model, the sequencer's own
bench, its flow and the layout are not built yet, and every row that is not met at every
corner stands in `signoff/pending` with its reason.

| Row (limit) | tt | ss | ff | Bench |
|---|---|---|---|---|
| Bias error, nominal sample (within 5 mV) | -0.12 mV | -0.09 mV | -0.31 mV | bias |
| Noise, 0.01 to 1 Hz at 100 MOhm (50 pA) | 34.1 pA | not measured | 35.6 pA | noise |
| Least phase margin, 12 loop cases (50 deg) | 65.0 deg | 65.5 deg | 64.1 deg | loops |
| Regulator output margin at 110 MOhm (own row, 0 mV) | 283.5 mV | not measured | 165.3 mV | ota_margin |
| Pad move at power-up without vddd (own row, 1 mV) | 0.11 mV | not measured | 0.096 mV | powerup |
| Converter at 549.8, 274.9, 54.99 nA | 98.01, 49.07, 9.834 kHz | not measured | not measured | linearity |
| Channel gain, WE1 and WE2 after 1 ms settle (sequencer acting) | 178.7, 177.9 Hz/nA | 163.2, 163.1 Hz/nA | not measured | channel (CI run, tt retry at reltol 1e-4, and ss) |

The loops figures come from runs made before the loops bench's electrode cell was started
nearer its equilibrium. The channel row comes from the clean-clone
CI run of the commit before the channel bench was lengthened, where the third window (WE3) fell
past the bench's end. The multiplexed channel's third reading, the wake bench and the
5.5 nA point of the linearity bench are still open, as `signoff/pending` says.

Noise is an estimate from .noise at the operating point, with the converter held in reset,
because ngspice has no periodic noise analysis and its devices are silent in transient.

## How the channel works

The readout regulator (we_reg, a folded-cascode OTA) drives a PMOS pass device whose
source is the input of the cascoded mirror. It senses the selected electrode through its
own sense switch, so the drop across the force switch adds no bias error. The hold
regulator is the same cell with a longer pass device fed from vdda, and it holds the two
electrodes that are not read through 85 Ohm switches. The control amplifier (ca) drives
the counter electrode so that the reference electrode sits at vref. The mirror output
charges a 6.875 pF MIM capacitor from 0 V to vref, and each crossing resets it through a
30 ns pulse, so the frequency is 181.8 Hz/nA less the dead time.

A channel change is break-before-make at each electrode, one clk cycle a step: open the
arriving electrode's hold switch, close its force and sense switches, open the leaving
electrode's force and sense switches, close its hold switch. The counter is gated off
throughout, the converter is held in reset and valid stays low for the programmed settle
time. During settling the readout's class-B sink may pull an arriving electrode down; it
is turned off before counting starts, because its current would bypass the mirror.

Power-down opens every switch and the park switch first and removes bias one cycle later,
so the double layers keep their charge. vddd_ok holds every level shifter in its safe state
while the 1.2 V supply is absent. It rises near 0.8 V of vddd, falls near 0.35 V, and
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
| cells/ | xschem leaf cells and symbols, netlisted by make into build/cells |
| channel.spice | hand-written channel top |
| rtl/ | sequencer (SystemVerilog) |
| benches/ | ngspice benches, the electrode model, the sequencer's d_cosim wrapper; benches/cells holds block benches |
| scripts/ | Tcl measurements (linearity fit, loop gain, bench figures) |
| tests/ | tests of the scripts and their cases |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | design review and design-failure notes |

## Build and test

The tools are ngspice (45, with d_cosim and Icarus), xschem, Icarus Verilog and Tcl, with
the IHP SG13G2 kit in `$PDK_ROOT`. `signoff` is the project's sign-off command, a tool the
project needs but does not contain.

```
make            # netlists, then the whole channel at typical with the four test currents
make channel    # the multiplexed channel with the sequencer acting, at typical
make test       # the project's own tests, then signoff run on the whole configuration
```

`make test` ends with the sign-off verdict and prints `signoff/pending`, the rows and parts
that are not met or not built yet. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands on the pending list.
