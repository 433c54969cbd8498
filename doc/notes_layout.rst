.. ---------------------------------------------------------------------------
.. notes_layout.rst : pole 2 layout failures met while resizing
.. ---------------------------------------------------------------------------

=============================
lowifpole_pole2 layout notes
=============================

The layout script of pole 2 takes the width, length and finger count of
M_IN, M_RE, M_NEG and M_IM, the sides of both MIMs and the size of the rppd
from one table at its top. The row pitch of the matched groups, the M_IM gate
stubs, the node buses, both ptap rings, the PMOS row and every place in a
quadrant follow from the devices the kit's PCells draw for that table. The
M_RE and M_NEG of a column are aligned on their source side, so the two may
have different finger counts.

1. Failures met
===============

No DRC violation and no LVS mismatch was met. The planted fault
``tests/faults/layout_neg_gate_on_drain.patch`` still applied, but 73 lines
away from its recorded place, so its hunk was rewritten at the new line. It
makes the same slip and is still caught by LVS.

2. Size sets drawn
==================

Each set below was drawn with ``flock /tmp/lowifpole_pcells.lock make layout``
after its sizes were entered in the script's table and in a temporary copy of
``ip/lowifpole_pole2.sp``. The sets with a cm_loop figure were signed off with
``signoff run signoff/lowifpole_pole2.toml``, where cm_loop is simulated on the
extracted cell. The others were checked with
``signoff run signoff/lowifpole_pole2.toml --only drc,lvs``. Every set gave no
DRC violation, and 28 devices and 15 ports matched in LVS.

.. list-table::
   :header-rows: 1

   * - Set
     - M_IN w/l/ng
     - M_RE w/l/ng
     - M_NEG w/l/ng
     - M_IM w/l/ng
     - MIMs, load and coupling (um)
     - Cell (um)
     - cm_loop, tt / slow_cold / fast_hot
   * - today's
     - 42/2/21
     - 2.345/2/1
     - 2.06/2/1
     - 3.75/2/3
     - 51.3², 36.5²
     - 115.4 x 265.8
     - 0.598 / 0.563 / 0.618
   * - b
     - 42/2/21
     - 4.1/3.5/1
     - 3.6/3.5/1
     - 6.25/3.5/5
     - 51.3², 36.5²
     - 115.4 x 276.6
     - 0.495 / 0.437 / 0.533
   * - b, M_RE in two fingers
     - 42/2/21
     - 4.1/3.5/2
     - 3.6/3.5/1
     - 6.25/3.5/5
     - 51.3², 36.5²
     - 115.4 x 273.6
     -
   * - c
     - 56/2/28
     - 4.1/3/1
     - 3.6/3/1
     - 6.25/3/5
     - 51.3², 36.5²
     - 146.9 x 276.6
     - 0.497 / 0.441 / 0.533
   * - even fingers
     - 42/2/21
     - 4/3.25/2
     - 3.5/3.25/2
     - 5/3.25/4
     - 51.3², 36.5²
     - 115.4 x 264.0
     -
   * - wide fingers
     - 42/2/21
     - 5/3.5/1
     - 4.4/3.5/1
     - 7.5/3.5/6
     - 51.3², 36.5²
     - 115.4 x 282.0
     -
   * - longer M_IN, other MIMs
     - 48/2.5/24
     - 4.1/3.5/1
     - 3.6/3.5/1
     - 6.25/3.5/5
     - 48², 40²
     - 151.9 x 270.0
     -
   * - oblong MIMs
     - 42/2/21
     - 4.1/3.5/1
     - 3.6/3.5/1
     - 6.25/3.5/5
     - 60 x 45, 30 x 45
     - 132.8 x 264.0
     -
   * - larger coupling MIM
     - 28/2/14
     - 4.1/3.5/1
     - 3.6/3.5/1
     - 6.25/3.5/5
     - 51.3², 45²
     - 131.9 x 276.6
     -
   * - M_IM in 3 um fingers
     - 42/2/21
     - 4.1/3.5/1
     - 3.6/3.5/1
     - 9/3.5/3
     - 51.3², 36.5²
     - 115.4 x 276.6
     -
   * - M_IM in one finger
     - 42/2/21
     - 2.345/2/1
     - 2.06/2/1
     - 1.25/2/1
     - 51.3², 36.5²
     - 115.4 x 265.8
     -
   * - 8 um loads, longer M_IN
     - 42/3/21
     - 8/3.5/1
     - 7/3.5/1
     - 6.25/3.5/5
     - 51.3², 36.5²
     - 155.6 x 300.0
     -

When M_IN is wider than the load MIM, as in set c, the gate bus, the
resistor and the coupling MIM move out with the PMOS row and the cell grows
in width only.
