.. ---------------------------------------------------------------------------
.. layout.rst : drawn second pole, floorplan and sign-off figures
.. ---------------------------------------------------------------------------

==========================
lowifpole_pole2 layout
==========================

``lowifpole_pole2`` is drawn on IHP SG13G2 by ``layout/lowifpole_pole2.py``,
a gdstk script that places the kit's PCells and wires them. The PCells are
made one after another by ``layout/pcells.py`` under the klayout module of
``$PYTHON_EXE``. The cell measures 115.4 um by 265.8 um (30,671 um²), and
``make layout`` writes it to ``build/layout/lowifpole_pole2.gds``.

.. image:: layout.png
   :alt: layout of lowifpole_pole2

1. Floorplan
============

The I channel lies left of the vertical centre line and the Q channel right
of it, as mirror images. Within each channel the + node is drawn above the
horizontal centre line and the - node below it, again mirrored, so the four
nodes are four copies of one quadrant. A quadrant holds, from the centre
outwards, the node's PMOS M_IN over its NWell tie, the load MIM, and the
coupling MIM beside the bent rppd bias resistor.

The matched NMOS sit in the centre inside a ring of substrate ties. A second
ring of substrate ties runs round the whole cell and is joined to the inner
one on Metal1 along the horizontal centre line.

Each node is wired as follows.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
   * - o (node)
     - Metal3 bus from the NMOS group past the PMOS drains, then a via stack to
       a TopMetal1 tab of the load MIM's top plate
   * - g (gate)
     - Metal3 bus on the cell's outer side from the PMOS gate bar to the
       resistor's head and a TopMetal1 tab of the coupling MIM's top plate
   * - vbp
     - Metal4 from each resistor's inner head to a Metal4 strap on the
       vertical centre line
   * - vss
     - Load MIM bottom plates on Metal5 to the outer ring, NMOS sources on
       Metal1 rails to the inner ring
   * - vdd
     - PMOS sources on Metal1 to the NWell tie, joined across the centre line
       and along both sides on Metal2

2. Matched groups
=================

Each group is one column of single devices at a 4.5 um pitch, with dummies
of the neighbouring size at both ends. Every pin of a dummy is on vss, so LVS
drops them. The two groups are listed top to bottom.

.. list-table::
   :header-rows: 1

   * - Group
     - Order
   * - M_RE and M_NEG, one column a channel
     - dummy, M_RE +, M_NEG +, M_NEG -, M_RE -, dummy
   * - M_IM, on the vertical centre line
     - dummy, M_IM ip, M_IM qp, M_IM qn, M_IM in, dummy

Each + device and its - partner are placed symmetrically about the column's
centre, so every differential pair has its centroid there. A three-finger
M_IM cannot have its own centroid on that point, so the common centroid holds
for the pairs (ip with in, qp with qn). The drains of an M_IM face its own
channel and its gate stub faces the other channel, where the level above
joins it to the crossed node.

3. Ports
========

Every port is a text label in the top cell, on the metal listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - inip, inin, inqp, inqn
     - Metal5
     - bottom plate of the coupling MIM
   * - oip, oin, oqp, oqn
     - TopMetal1
     - top plate of the load MIM
   * - cip, cin, cqp, cqn
     - Metal2
     - end of the M_IM gate stub, in the other channel's bus gap
   * - vbp
     - Metal1
     - inner head of the ip bias resistor
   * - vdd
     - Metal1
     - ip NWell tie strap, left side
   * - vss
     - Metal1
     - outer substrate ring, left side

4. Devices
==========

The sizes are those of ``ip/lowifpole_pole2.sp`` and are named constants at the
top of the script. The rppd is drawn with 19 bends and 20 legs of 52.06 um.
The kit's model counts 2 (w + 0.006 um) / 1.85 + ps of length at each bend,
which gives the schematic's 1055 um. LVS counts about 1.18 um a bend and reads
1063.6 um, 0.8 % long, which is inside its 1 % tolerance.

5. Sign-off results
===================

The table gives the figures of ``signoff run signoff/lowifpole_pole2.toml``
in the CI run of 2026-12-22 on a clean clone, which ends in SIGNOFF PASS. The
cm_loop row is simulated on the extracted cell, with the bias block and the
buffer from their schematics.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc, kit deck and maximal deck
     - 0 errors
   * - lvs
     - 28 devices and 15 ports match
   * - pex, wiring capacitance
     - 630 fF
   * - cm_loop at tt, slow_cold, fast_hot (limit 0.7)
     - 0.598, 0.563, 0.618
   * - fault ``layout_neg_gate_on_drain``
     - caught by lvs

The common-mode loop is measured at 10 Hz, so the extracted cell reads the
schematic's values. The wiring capacitance of each signal node in the
netlist written by ``signoff extract signoff/lowifpole_pole2.toml`` is given
below, against 3.95 pF of load MIM and 2 pF of
coupling MIM.

.. list-table::
   :header-rows: 1

   * - Node
     - ip
     - in
     - qp
     - qn
   * - o (fF)
     - 26.6
     - 26.3
     - 26.6
     - 26.3
   * - g (fF)
     - 41.9
     - 41.9
     - 41.9
     - 41.9

The largest parts are o to vss (15 fF), g to vss (16 fF), g to vdd (15 fF)
and g to o (5.6 fF). Each resistor body is extracted as a floating net with
70 fF to vss, held by a 1e15 ohm resistor to ground.
