.. ---------------------------------------------------------------------------
.. layout.rst : drawn second pole, floorplan and sign-off figures
.. ---------------------------------------------------------------------------

==========================
lowifpole_pole2 layout
==========================

``lowifpole_pole2`` is drawn on IHP SG13G2 by ``layout/lowifpole_pole2.py``,
a gdstk script that places the kit's PCells and wires them. The PCells are
made one after another by ``layout/pcells.py`` under the klayout module of
``$PYTHON_EXE``. ``flock /tmp/lowifpole_pcells.lock make layout`` writes the
cell to ``build/layout/lowifpole_pole2.gds``. With the split node MIMs of
the 2M PHY mode it measures 114.8 um by 303.6 um (34,852 um²), the area that
``signoff run signoff/lowifpole_pole2.toml`` also reports for the drawn cell.

.. image:: layout.png
   :alt: layout of lowifpole_pole2

1. Floorplan
============

The I channel lies left of the vertical centre line and the Q channel right
of it, as mirror images. Within each channel the + node is drawn above the
horizontal centre line and the - node below it, again mirrored, so the four
nodes are four copies of one quadrant. A quadrant holds, from the centre
outwards, the node's PMOS M_IN over its NWell tie, the fixed node MIM
(C_fix) with R_x beside it, the switched node MIM (C_sw) with its switch
beside it, and the coupling MIM beside the bent rppd bias resistor. R_x and
the switch sit on the outer side of their MIMs, within 11 um of the outer
substrate ring.

The matched NMOS sit in the centre inside a ring of substrate ties. A second
ring of substrate ties runs round the whole cell and is joined to the inner
one on Metal1 along the horizontal centre line.

The inverter that drives the four switch gates (``narrow`` = not ``wide``)
lies between the two rings left of the centre, above the Metal1 spoke that
ties its NMOS source to vss. Its PMOS has its own NWell and tie, with the
source on the left vdd strap.

Each node is wired as follows.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
   * - o (node)
     - Metal3 bus from the NMOS group past the PMOS drains, then a via stack to
       a TopMetal1 tab of C_fix's top plate, and a TopMetal1 bridge from there
       to C_sw's top plate
   * - g (gate)
     - Metal3 bus on the cell's outer side from the PMOS gate bar to the
       resistor's head and a TopMetal1 tab of the coupling MIM's top plate
   * - vbp
     - Metal4 from each resistor's inner head to a Metal4 strap on the
       vertical centre line
   * - fix
     - C_fix's bottom plate on Metal5 to a via stack beside it, then Metal1
       to the inner head of R_x
   * - sw
     - C_sw's bottom plate on Metal5 to a via stack beside it, then the
       switch's Metal2 drain bar
   * - narrow
     - Inverter drains on Metal3 to a Metal4 line beside each gate bus, which
       runs past both switch gates of its side, and a Metal5 line along the
       horizontal centre line that joins the two sides
   * - vss
     - Outer heads of R_x and the switch sources on Metal1 to the outer ring,
       NMOS sources of the matched groups on Metal1 rails to the inner ring
   * - vdd
     - PMOS sources on Metal1 to the NWell tie, joined across the centre line
       and along both sides on Metal2

2. Matched groups
=================

Each group is one column of devices at a 3.8 um row pitch, with dummies of
the neighbouring size at both ends. Every pin of a dummy is on vss, so LVS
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
centre, so every differential pair has its centroid there. An M_IM has six
fingers with a drain at both ends, so it is symmetric about the vertical
centre line and the M_IM of I and Q are mirror images of each other. The
drain bar of an M_IM runs to its own channel's node bus and its gate stub
runs into the other channel, where the level above joins it to the crossed
node.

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
     - top plate of C_fix
   * - cip, cin, cqp, cqn
     - Metal2
     - end of the M_IM gate stub, in the other channel's bus gap
   * - vbp
     - Metal1
     - inner head of the ip bias resistor
   * - wide
     - Metal1
     - gate join of the inverter, left of the centre
   * - vdd
     - Metal1
     - ip NWell tie strap, left side
   * - vss
     - Metal1
     - outer substrate ring, left side

4. Devices
==========

The sizes are those of ``ip/lowifpole_pole2.sp``. Every node holds the devices
below, so the cell holds four of each.

.. list-table::
   :header-rows: 1

   * - Device
     - Instance
     - Model
     - w (um)
     - l (um)
     - Fingers
   * - M_IN
     - xin
     - sg13_lv_pmos
     - 35.805
     - 2
     - 21
   * - M_RE
     - xre
     - sg13_lv_nmos
     - 4.65
     - 3.5
     - 3
   * - M_NEG
     - xneg
     - sg13_lv_nmos
     - 4.17
     - 3.5
     - 3
   * - M_IM
     - xim
     - sg13_lv_nmos
     - 7.5
     - 3.5
     - 6
   * - C_fix
     - xfix
     - cap_cmim
     - 32.34
     - 32.34
     -
   * - C_sw
     - xsw
     - cap_cmim
     - 37.56
     - 37.56
     -
   * - R_x
     - xrx
     - rppd
     - 2
     - 3.35
     -
   * - switch
     - xswitch
     - sg13_lv_nmos
     - 16
     - 0.13
     - 8
   * - coupling MIM
     - xcouple
     - cap_cmim
     - 36.5
     - 36.5
     -
   * - bias resistor
     - xbias
     - rppd
     - 0.5
     - 1055
     -

The cell also holds one inverter (xsw_inv_p, sg13_lv_pmos 2 / 0.13 um, and
xsw_inv_n, sg13_lv_nmos 1 / 0.13 um). The load group adds four dummies of
M_RE's size and the M_IM column two of M_IM's size. LVS matches the drawn
cell as 42 devices and 16 ports.

The rppd is drawn with 19 bends and 20 legs of 52.06 um. The kit's model
counts 2 (w + 0.006 um) / 1.85 + ps of length at each bend, which gives the
schematic's 1055 um. LVS counts about 1.18 um a bend and reads 1063.6 um,
0.8 % long, which is inside its 1 % tolerance.

5. Layout script
================

The script takes the width, length and finger count of every transistor,
the sides of the three MIMs and the sizes of both rppd from one table at its
top, and a new size set is entered there and in ``ip/lowifpole_pole2.sp``
only. The row pitch of the matched groups, the M_IM gate stubs, the node
buses, both ptap rings, the PMOS row and every place in a quadrant follow
from the devices that the kit's PCells draw for that table. The M_RE and
M_NEG of a column are aligned on their source side, so the two may have
different finger counts.

The gate bus is placed to clear the widest of the node MIMs, the PMOS row and
the coupling MIM with the resistor beside it, and the cell grows in width
only when one of them grows. With the present sizes the coupling MIM and the
resistor set the width. The script stops if R_x or the switch no longer fits
between its MIM and the gate bus.

The kit's PCell library writes to a fixed temporary file, so every build of
the layout must hold ``/tmp/lowifpole_pcells.lock``. The faults check of
``signoff run signoff/lowifpole_pole2.toml`` runs ``make layout`` in a copy of
the project, so the whole sign-off run was also made under that lock.

No DRC violation and no LVS mismatch was met with the present sizes, on the
first build with the split MIMs. The planted fault ``tests/faults/layout_neg_gate_on_drain.patch`` applies at its
recorded place and is caught by LVS.

6. Sign-off results
===================

The table gives the figures of ``signoff run signoff/lowifpole_pole2.toml``
in the run of 2026-12-23 on the cell with the split MIMs, which ends in
SIGNOFF PASS. The cm_loop row is
simulated on the extracted layout, with the bias block and the buffer from
their schematics.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc, kit deck and maximal deck
     - 0 errors
   * - lvs
     - 42 devices and 16 ports match
   * - pex, wiring capacitance
     - 862.9 fF
   * - cm_loop at tt, slow_cold, fast_hot (limit 0.7)
     - 0.640, 0.630, 0.641
   * - fault ``layout_neg_gate_on_drain``
     - caught by lvs

The common-mode loop is measured at 10 Hz, so the wiring capacitance hardly
changes it. ``signoff sim signoff/lowifpole_pole2.toml cmloop --schematic``
on the same day gave 0.640 at tt and 0.641 at fast_hot from the schematic.
Its operating point at slow_cold first did not converge, because the bench's
reference went to nan during source stepping. With that mended (design notes,
section 14.1) the schematic reads 0.630 there too.

The wiring capacitance of each signal net in the netlist written by
``signoff extract signoff/lowifpole_pole2.toml`` on 2026-12-23 is given below,
split by the net on the far side. All figures are from the extracted layout.

.. list-table::
   :header-rows: 1

   * - Net
     - vss (fF)
     - vdd (fF)
     - other nets (fF)
     - total (fF)
   * - oip
     - 20.7
     - 2.4
     - 17.6
     - 40.6
   * - oin
     - 20.5
     - 2.4
     - 17.5
     - 40.3
   * - oqp
     - 20.4
     - 2.4
     - 18.0
     - 40.8
   * - oqn
     - 20.1
     - 2.4
     - 17.9
     - 40.4
   * - gip, gin, gqp, gqn
     - 16.4
     - 13.8
     - 11.2
     - 41.5
   * - cip, cin
     - 8.5
     - 0.0
     - 1.7
     - 10.2
   * - cqp, cqn
     - 8.3
     - 0.0
     - 2.0
     - 10.4
   * - fix (each node)
     - 10.6
     - 0.1
     - 5.0
     - 15.7
   * - sw (each node)
     - 15.1
     - 0.0
     - 6.0
     - 21.1
   * - narrow
     - 35.7
     - 1.3
     - 7.2
     - 44.2
   * - wide
     - 0.8
     - 0.3
     - 0.1
     - 1.2

The largest couplings to other nets are g to o (4.7 fF), o to the partner
node (3.4 fF in I, 3.9 fF in Q), g to the input pin (3.1 fF), o to its own
fix and sw plates (2.5 and 2.4 fF), o to the same node of the other channel
(2.3 fF) and c to its node (1.3 fF). Each gate bus sees 1.1 fF from the
narrow line beside it, alike in all four, which only adds to its load
because narrow is static. The floating plate of an open switch (sw, 21.1 fF
with the switch's junction) leaves about 1 % of C_sw on the node in wide
mode. Each resistor body is extracted as a floating net to vss, held by a
1e15 ohm resistor to ground.
