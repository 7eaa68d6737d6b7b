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

The cell is 182.5 um wide and 254.8 um high (46626 um2 in the drawn core's sign-off),
as measured on the GDS that ``make layout`` wrote for the sign-off run under Results. It has two columns of blocks
with a spine of vertical Metal3 trunks between them. Each block is one well or one patch
of substrate inside its own tap ring, and holds one to three rows of devices. Rows are
centred in their block.

.. list-table::
   :header-rows: 1

   * - Column
     - Block, bottom to top
     - Devices
     - Well or ring net
   * - left
     - pair
     - MA, MB in a common-centroid array of four rows
     - tail
   * - left
     - loads
     - MPA, MTA, MTB, MPB
     - vdda
   * - left
     - mirror
     - MI1 to MI4, MO1 to MO4 in a common-centroid array, and the replica unit MRI
     - vdda
   * - left
     - pbias
     - the regulator's small PMOS (bias feeds, cascode biases, MV1, the reference stack
       MRF1 to MRF4, power-down, the compensation switch's reference MHR and switch MCS)
       and the mirror's MPD, MRPD and MIP
     - vdda
   * - left
     - vbias
     - MV2 (well on its source)
     - v1
   * - right
     - folding
     - MNA4 to MNA1 and MNB1 to MNB4 as two series strips
     - vssa
   * - right
     - ncasc
     - MND, MKA, MCA, MCB, MKB, MNS, and MCA2, MCB2 in a second row
     - vssa
   * - right
     - nsmall
     - the regulator's small NMOS (filter and cascode bias, sink detector, sink drive,
       power-down, the compensation switch's MHD), MSINK, MVS and the mirror's MIN
     - vssa
   * - right
     - inside, outside
     - MCI, MCO (each in a well on its own source)
     - x1, x2
   * - right
     - repcasc
     - the replica cascode MRC (well on its source)
     - xr
   * - right
     - pass
     - the pass device M1 (well on its source)
     - mirin
   * - right
     - replica
     - the pass replica MREP (well on its source)
     - rep
   * - right
     - ccomp
     - the switched gate capacitor MCC (20 um x 20 um, well on its source and drain,
       tied to vdda by MCS above 0.13 uA of pass current)
     - cx

A device is a strip of diffusion with vertical fingers. Series stacks (MNA1 to MNA4,
MNB1 to MNB4, MNF1 to MNF4, MRF1 to MRF4) share diffusion between their devices. Each
source and drain region has a Metal1 line that rises to a Metal2 track in the
channel above its row, and each gate bar has one contact over a finger with its
own Metal1 line. A net that appears in more than one channel, and every port, has a
Metal3 trunk in the spine. Tracks of the left column reach their trunks on Metal2.
Tracks of the right column change to Metal4 in the gap beside the spine, so the two
columns' tracks never meet there.

The folding stacks are placed mirror-symmetric about the middle of their row
(MNA4 MNA3 MNA2 MNA1, then MNB1 MNB2 MNB3 MNB4), and so are the loads and p
cascodes (MPA MTA MTB MPB). MCA and MCB sit side by side in the middle of the ncasc
row. The second cascodes MCA2 and MCB2 have a row of their own above it, and since the
row is centred and MND and MNS are the same width, each sits exactly over the device
it is stacked on. Like MCA and MCB, the pair is then symmetric about the middle of the
block.

Common-centroid arrays
----------------------

Both arrays have one finger per letter, the drains at the row ends
and in the middle of each pair of like fingers. The common source (tail for the
pair, vdda for the mirror) lies between unlike fingers.

.. list-table::
   :header-rows: 1

   * - Array
     - Lower row
     - Upper row
     - A
     - B
   * - input pair (four rows, alternating)
     - d ABBAABBA d
     - d BAABBAAB d
     - MA (16 fingers of 10u/5u)
     - MB (16 fingers)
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

Replica devices
---------------

MREP carries a quarter of the pass current into the sink detector (det). Its source
sits on rep, the input of a quarter-size copy of the mirror's input side (MRI and
MRC), so it sees the same gate and source voltages as M1. Each of the three replicas
has the finger length and orientation of the device it copies.

.. list-table::
   :header-rows: 1

   * - Replica
     - Copies
     - Drawn as
   * - MRI (2 fingers of 8u/3.2u)
     - one mirror unit
     - a third row of the mirror block, ``d d d d R R d d d d``
   * - MRC (5 fingers of 10u/1u)
     - MCI
     - the same fingers as MCI, in its own well at xr, above MCO
   * - MREP (1 finger of 2.5u/1u)
     - M1 (2 fingers of 5u/1u)
     - in its own well at rep, above M1

MRI's row is as long as the array's rows and has the same fingers. Its two fingers
share their drain (xr) and have vdda outside, as the AA pair in the middle of the lower
array row does, so they see the same diffusion length and finger pitch as that pair. The
eight dummies have their gates and both regions on vdda, so the LVS compare drops
them as well.

Rings and ties
--------------

Every PMOS block sits in its own NWell with an ntap ring inside the well, tied to
the well's net in the block's top channel. Every NMOS block has a ptap ring tied to
vssa. Blocks with more than one row get a tap strip between each two rows, joined to
the ring. On the GDS of the sign-off run under Results, the project's own rule check
(``make rules``, Layout rule checks) finds no N+ area outside NWell farther than 20 um
from a substrate tie (LU.b) and no wide-metal spacing error, and the kit's own LU.b
check finds nothing. Blocks stand 3 um apart, which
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

From ``signoff run signoff/maumuxstat_core.toml -v`` on 2026-12-25 on the working tree
that adds the switched gate capacitor (MHR, MHD, MCS, MCC), the four-times input pair and
the 3 uA tail. The benches ran on the extracted netlist (capacitance only) without
mismatch, and the run ended SIGNOFF PASS. The table gives the least and greatest value
over tt (3.3 V, 27 C), ss (3.0 V, 0 C) and ff (3.6 V, 70 C).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit KLayout deck, front and back end and extra rules)
     - 0 errors
   * - LVS
     - match (84 devices, parallel ones as one, and 9 ports)
   * - core_bias_error
     - -0.0022 to -0.0003 mV (worst at ss)
   * - core_sink_turn_on
     - 0.27 to 0.65 uV (worst at ff)
   * - fault layout_finger (first MA finger on set)
     - caught by LVS

The limit of core_bias_error is -5 to 5 mV. On dd751fd, before the second cascodes, the
same row read -0.028, -0.013 and -0.108 mV; on 0ed51cd -0.0034 mV at worst, with 83
devices in LVS and 38816 um2. The channel configuration
(``signoff/maumuxstat.toml``) lists readout with this layout, so its benches
simulate the extracted core.

Not done
--------

- Density and antenna rules were not run, since the cell is not a finished tile.
- The row was not run with mismatch, because the locked row has no samples.
- Magic's extraction gives five of the shorted dummies a source area far above
  their own (24 to 311 um2, with perimeters of 0.24 to 2.7 mm), on fa, fb, x1, x2 and
  vdda. The dummies draw no current, so only some junction capacitance on those nets
  is overstated. The cause was not looked into.
- The cell is not compact. The small-device blocks leave empty space, and each of the
  five small wells (vbias, repcasc, pass, replica and ccomp) takes a whole place in its
  column.
