Layout rule checks
==================

The drawn readout core is checked against two of the kit's rules by a script of our
own, ``layout/rules.py``, on top of the kit's KLayout DRC that ``signoff`` runs. It
reads the GDS with the klayout Python module, flattens the named top cell and takes the
layer numbers from the kit's layer properties (``sg13g2.lyp`` under ``$PDK_ROOT``). Only
the drawing datatypes are read, as in the kit's deck::

    $PYTHON_EXE layout/rules.py build/gds/readout.gds readout

The script prints one count a rule and layer, each followed by one line a violation with
its place in um, for example::

    m1_e_violations = 1
      m1_e at (0.605, 1.000) um: space 0.210 um over a run of 2.000 um

.. list-table::
   :header-rows: 1

   * - Count
     - Layer
     - Space below which it fails (um)
     - Beside a line wider than (um)
     - Over a run above (um)
   * - ``lu_b``
     - N+ outside NWell
     - 20 to a substrate tie
     -
     -
   * - ``m1_e``
     - Metal1
     - 0.22
     - 0.3
     - 1
   * - ``m1_f``
     - Metal1
     - 0.6
     - 10
     - 10
   * - ``m2_e`` to ``m5_e``
     - Metal2 to Metal5
     - 0.24
     - 0.39
     - 1
   * - ``m2_f`` to ``m5_f``
     - Metal2 to Metal5
     - 0.6
     - 10
     - 10
   * - ``tm2_br``
     - TopMetal2
     - 5
     - 5
     - 50

A space exactly at the limit passes, and a line exactly at the width threshold is not
wide.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - every count is zero
   * - 1
     - at least one violation
   * - 2
     - the check could not run: no such file, not a GDS, unreadable, no such cell, no
       klayout module, or a cell with no shapes on Activ or any of the checked metals

Latch-up (LU.b)
---------------

N+ is Activ not covered by pSD or nSD.block, as the kit's deck derives it. We check
every N+ area outside NWell, including any under PWell.block, because "outside a well"
in the specification covers it. nBuLay is not treated as a well, so N+ in an isolated
PWell is checked like any other. A substrate tie is pSD Activ outside NWell and
PWell.block that has at least one contact. The kit's deck does not ask for the contact,
but a tie without one ties nothing.

Each tie is grown by a 20 um disc (a 360-sided polygon inscribed in the circle, which
is within 1 nm of the true distance) and any part of an N+ area left outside every disc
is a violation. The reported place is the corner of that part farthest from the nearest
tie, with its distance. A cell without N+ outside NWell reports zero with a note saying
so, and a cell with N+ but no tie reports every N+ area.

Wide-metal spacing
------------------

The wide part of a layer is found by shrinking and regrowing it by half the width
threshold, which keeps exactly the parts wider than the threshold. We take every pair of
facing edges closer than the space (a projection space check, so corner to corner
distances are left to the kit's plain space rule) and keep the stretch of each pair where
at least one side lies on a wide line. The gaps are merged before the run is measured, so
a neighbor made of two shapes or with a small jog is measured over its whole run, and two
wide lines facing each other count once. Edges that are not horizontal or vertical are
judged pair by pair over their whole facing length, which is the only approximation.

Differences from the kit's deck
-------------------------------

The kit's M1.e and Mn.e checks compare the layer with its own wide part using a shielded
separation check, and the wide line then shields itself. Running the kit's deck (metal1
table) on the test layouts, two 0.5 um and 0.4 um Metal1 lines 0.21 um apart and a
0.21 um notch inside one shape both passed, while our script flags them. The kit's LU.b
passes an N+ area as soon as any part of it is within 20 um of a tie, and grows the ties
in 0.5 um octagon steps. Our script flags any part beyond 20 um, so a long N+ strip or a
corner 21 um away diagonally fails here and passes there.

What it does not check
----------------------

The script does not follow connectivity. A tie need not reach the ground net, and a tie
outside the NWell ring of an isolated PWell counts for N+ inside it. TopMetal1, filler,
pin and slot datatypes are not read, and inductor areas are not left out of the
TopMetal2 rule as the kit does. The other latch-up rules and the plain width and space
rules are left to the kit's DRC.

Tests
-----

``tests/rules.test`` writes the box lists in ``tests/cases/rules_*.txt`` to GDS files in
``build/rules_test/`` and runs the script on each case cell. Each rule has a failing
case and a passing twin (for example N+ 25 um and 15 um from its only tie, Metal1 at
0.21 and 0.23 um beside a 0.5 um line, a 0.8 and a 1.2 um run), and a missing, garbled
or truncated file, a missing cell and a cell with only foreign layers must exit with 2.
The script was also run on ``sg13g2_inv_1`` and ``sg13g2_dfrbp_1`` from the standard
cell library and on ``sg13g2_IOPadIn``, all with zero counts.
