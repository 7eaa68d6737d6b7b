Readout core layout
===================

The readout core is one flat Magic cell, ``readout``: the readout regulator
(``we_reg``), its pass device (``pass_read``) and the output mirror. It is drawn by
``layout/readout.tcl`` from a device table at the top of the script, which holds each
device's W, L, fingers and nets as in the schematics ``cells/we_reg.sch``,
``cells/pass_read.sch`` and ``cells/mirror.sch``. ``make layout`` runs the script and writes
``build/gds/readout.gds`` (and ``build/layout/readout.mag``). The schematic of the same
cell is ``cells/readout.sch``, netlisted to ``build/cells/readout.spice``.

.. image:: readout_layout.png
   :width: 100%

The picture shows NWell, Activ, GatPoly, contacts, Metal1 to Metal4 and vias only.
It is made by ``layout/png.py`` with ``klayout -zz``.

Floorplan
---------

The cell is 168.7 um wide and 159.0 um high (26830 um2). It has two columns of
blocks with a spine of vertical Metal3 trunks between them. Each block is one well
or one patch of substrate inside its own tap ring, and holds one or two rows of
devices.

.. list-table::
   :header-rows: 1

   * - Column
     - Block, bottom to top
     - Devices
     - Well or ring net
   * - left
     - pair
     - MA, MB in a common-centroid array
     - tail
   * - left
     - loads
     - MPA, MTA, MTB, MPB
     - vdda
   * - left
     - mirror
     - MI1 to MI4, MO1 to MO4 in a common-centroid array
     - vdda
   * - left
     - pbias
     - the regulator's small PMOS (bias feeds, cascode bias, sink drive, power-down)
       and the mirror's MPD and MIP
     - vdda
   * - right
     - folding
     - MNA4 to MNA1 and MNB1 to MNB4 as two series strips
     - vssa
   * - right
     - ncasc
     - MND, MCA, MCB, MNS
     - vssa
   * - right
     - nsmall
     - the regulator's small NMOS, MSINK and the mirror's MIN
     - vssa
   * - right
     - inside, outside
     - MCI, MCO (each in a well on its own source)
     - x1, x2
   * - right
     - pass
     - the pass device M1 (well on its source)
     - mirin

A device is a strip of diffusion with vertical fingers. Series stacks (MNA1 to MNA4,
MNB1 to MNB4, MNF1 to MNF4, MR1 and MR2) share diffusion between their devices. Each
source and drain region has a Metal1 line that rises to a Metal2 track in the
channel above its row, and each gate bar has one contact over a finger with its
own Metal1 line. A net that appears in more than one channel, and every port, has a
Metal3 trunk in the spine. Tracks of the left column reach their trunks on Metal2.
Tracks of the right column change to Metal4 in the gap beside the spine, so the two
columns' tracks never meet there.

The folding stacks are placed mirror-symmetric about the middle of their row
(MNA4 MNA3 MNA2 MNA1, then MNB1 MNB2 MNB3 MNB4), and so are the loads and p
cascodes (MPA MTA MTB MPB). MCA and MCB sit side by side in the middle of the ncasc
row.

Common-centroid arrays
----------------------

Both arrays have one finger per letter, two rows, and the drains at the row ends
and in the middle of each pair of like fingers. The common source (tail for the
pair, vdda for the mirror) lies between unlike fingers.

.. list-table::
   :header-rows: 1

   * - Array
     - Lower row
     - Upper row
     - A
     - B
   * - input pair
     - d ABBA d
     - d BAAB d
     - MA (4 fingers of 10u/5u)
     - MB (4 fingers)
   * - mirror units
     - d ABBAABBA d
     - d BAABBAAB d
     - MI1 to MI4 (8 fingers of 8u/3.2u)
     - MO1 to MO4 (8 fingers)

``d`` is a dummy finger. Its gate and its outer region are tied to the drain it
stands beside, so it draws no current and the LVS compare drops it. In the pair,
the A fingers take their gate (sense) from a poly bar above the diffusion and the B
fingers (set) from a bar below it. The mirror's fingers all share one bar on in
(mirin). Rows with more fingers per device repeat the ABBA and BAAB groups.

Rings and ties
--------------

Every PMOS block sits in its own NWell with an ntap ring inside the well, tied to
the well's net in the block's top channel. Every NMOS block has a ptap ring tied to
vssa. Blocks with two rows get one more tap strip between the rows, joined to the
ring. The project's own rule check (``make rules``, Layout rule checks) finds no
N+ area outside NWell farther than 20 um from a substrate tie (LU.b) on the GDS of
dd751fd, and the kit's own LU.b check finds nothing. Blocks stand 3 um apart, which
keeps NWells of different nets 1.8 um apart and N+ 0.62 um from any NWell.

Ports
-----

Every port is a label on its Metal3 trunk, at the top of the spine.

.. list-table::
   :header-rows: 1

   * - Port
     - Net in channel.spice
     - Function
   * - set
     - vwe
     - regulator reference
   * - sense
     - rsense
     - regulator sense input
   * - force
     - fbus
     - pass drain and sink, to the force bus
   * - iout
     - cint
     - mirror output
   * - sink
     - sink_h
     - sink enable
   * - ib
     - ib_rd
     - 1 uA bias, sunk by the bias cell
   * - pd
     - pd_h
     - power-down
   * - vdda, vssa
     - vdda, vssa
     - supply

Results
-------

From ``signoff run signoff/maumuxstat_core.toml`` on 2026-12-25 at 01:03 UTC, on
commit dd751fd (loads of 20 um / 5 um, sink driver without its enable device). The
bench ``benches/core.sp`` ran on the extracted netlist (capacitance only), without
mismatch. The whole run took 9 s and ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit KLayout deck, front and back end and extra rules)
     - 0 errors
   * - LVS
     - match
   * - core_bias_error, tt (3.3 V, 27 C)
     - -0.028 mV
   * - core_bias_error, ss (3.0 V, 0 C)
     - -0.013 mV
   * - core_bias_error, ff (3.6 V, 70 C)
     - -0.108 mV
   * - fault layout_finger (first MA finger on set)
     - caught by LVS

The limit of core_bias_error is -5 to 5 mV. The channel configuration
(``signoff/maumuxstat.toml``) lists readout with this layout, so its benches
simulate the extracted core.

Not done
--------

- Density and antenna rules were not run, since the cell is not a finished tile.
- The row was not run with mismatch, because the locked row has no samples.
- Magic's extraction gives three of the shorted dummies a source area far above
  their own (25 to 77 um2, with perimeters of 0.26 to 0.71 mm), on fb, x1 and x2.
  The dummies draw no current, so only some junction capacitance on those nets is
  overstated. The cause was not looked into.
- The cell is not compact. The small-device blocks leave empty space and the right
  column is shorter than the left.
