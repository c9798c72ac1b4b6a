Cells
=====

The library holds four rival 16:1 one-hot multiplexers and the row cells that
a block of them needs. Every cell sits on the 12-track template of
``doc/template.rst``, 5.04 um tall.

.. list-table::
   :header-rows: 1
   :widths: 24 36 10 30

   * - Cell
     - Function
     - Sites
     - Nearest sg13g2_stdcell cell
   * - abwide_inv_x1
     - Y = !A
     - 3
     - sg13g2_inv_1
   * - abwide_buf_x4
     - Y = A, for clock and select fan-out
     - 7
     - sg13g2_buf_4
   * - abwide_or2_x1
     - Y = A | B, joins the two halves of the conventional 16:1
     - 5
     - sg13g2_or2_1
   * - abwide_tiehi, abwide_tielo
     - Y = 1, Y = 0
     - 3
     - sg13g2_tiehi, sg13g2_tielo
   * - abwide_tinv_x2, abwide_tinv_x4
     - Y = !A, three-state while EN is low
     - 8, 10
     - sg13g2_einvn_2, sg13g2_einvn_4
   * - abwide_buskeep
     - holds a three-state bus at its last level
     - 3
     - sg13g2_sighold
   * - abwide_aomux4_x1
     - Y = S0&D0 | S1&D1 | S2&D2 | S3&D3
     - 13
     - sg13g2_mux4_1, which takes binary selects
   * - abwide_dmux8_x1
     - conventional domino one-hot mux of 8
     - 24
     - none
   * - abwide_smux16_x1, abwide_lkref
     - split domino one-hot mux of 16 and its keeper bias
     - 71, 62
     - none
   * - abwide_tap, abwide_fill_x1, _x2, _x4
     - well ties, filler
     - 2, 1, 2, 4
     - the kit's rows take no tap cell, sg13g2_fill_1, _2, _4

Beside the kit
--------------

The table puts each cell that has a counterpart in sg13g2_stdcell beside it.
The input capacitance is that of the cell's largest input, the slowest arc is
the one with the largest mean of rise and fall delay at the stated point, and
the energy is the mean of that arc's ``rise_power`` and ``fall_power``. For the
bus keepers the input capacitance is that of the bus pin.

.. include:: cells_table.rst

Our figures are those of the committed ``lib/`` files, which ``make liberty``
writes from our ngspice runs on the extracted cells and which signoff's
rebuilt check compares with a fresh run.

Every abwide cell is 5.04 um tall against the kit's 3.78 um, because the
template is set by the wide pull-downs of the domino cells. A cell of the same
width is therefore a third larger, which is all that makes abwide_inv_x1 and
abwide_or2_x1 larger. abwide_inv_x1 has 0.72/1.08 um devices against the
kit's 0.74/1.12 um, so it rises 4 % slower. abwide_buf_x4 has about the kit's
output stage (2.88/4.32 um in four fingers), but its first stage has a
1.08 um PMOS against the kit's 1.68 um, so its falling output is 5 % slower.

abwide_tinv_x2 and abwide_tinv_x4 are slower than sg13g2_einvn_2 and _4 and
spend more energy, because we put the enable devices next to Y. A disabled
driver then shows the bus only the drains of its enable devices: Y takes
3.6 fF (x2) and 7.8 fF (x4) with the driver off, against 6.0 and 11.8 fF of
the kit's cells, whose enable devices sit at the rails. On a bus of sixteen
drivers that is what counts. The price is that the middle nodes of the
enabled driver swing with Y. Their largest input is A, which drives 4.8 um
of gate in abwide_tinv_x2 against 3.7 um in sg13g2_einvn_2.

abwide_aomux4_x1 is smaller and faster than sg13g2_mux4_1 and loads its inputs
far less, because it needs no select decoding: two AOI22 and a NAND2.
Its slowest arc is a data arc, the kit cell's is S0, so their energies are of
different arcs. Our tie cells drive Y from one device whose gate is held by a
diode-connected device, two devices against the kit's four, and leak less.
abwide_buskeep holds the bus with a stronger keeper than sg13g2_sighold (0.28
um at 0.13 um against 0.3 um at 0.7 um) and loads it with a third of the
capacitance.

Bus keeper
----------

The keeper devices MN2 and MP2 are sized against one abwide_tinv_x2 on a
16-input bus: sixteen abwide_tinv_x2 outputs and 15 fF of wire. The bench
``benches/buskeep/overdrive.sp`` lets the keeper hold the bus for 2 ns and then
enables one driver towards the other level. From EN at VDD/2 to the bus at
VDD/2 it must take no more than 600 ps at ss, 1.08 V, so that with the
restoring inverter the tri-state rival stays within the 800 ps of the study's
working rule. The bus rising against the keeper's NMOS is the slower
direction. In the schematic sweep of the keeper width (both devices equal) at
ss, 1.08 V (``signoff sim`` of ``buskeep_overdrive`` with ``--schematic``, the
keeper widths edited in the schematic) the rising overdrive took:

.. list-table::
   :header-rows: 1

   * - Keeper width (um)
     - -40 C (ps)
     - 125 C (ps)
   * - 0.15
     - 450
     - 448
   * - 0.30
     - 494
     - 487
   * - 0.45
     - 640
     - 602
   * - 0.60
     - 1027
     - 841

The drawn keeper is 0.28 um. On the extracted cell one driver overdrives it in
455 ps (-40 C) and 450 ps (125 C), about 25 % inside the 600 ps, while
0.45 um would already miss. At twice the width, 0.56 um, it takes 819 and
710 ps, so the fault ``buskeep_doubled`` must fail the row. The keeper's PMOS
can grow to 0.58 um in the three sites of the cell. The bench
``benches/buskeep/hold.sp`` leaves the bus floating for 1 us with every driver
off and its input at the level that leaks against the bus, and the bus must
stay within 10 % of its rail at 125 C. It stays within 0.03 % at tt, 1.2 V.

Drive of the tri-state cells
----------------------------

signoff compares each table with ngspice but not the drive of abwide_tinv_x4
against abwide_tinv_x2. The bench ``tinv_drive`` takes the drive ratio from
the tables, as the ratio of the delay's slope over the two largest loads at
the first slew, and compares it with the ratio of the two cells' output
currents at Y = VDD/2 with the driver on, in one operating point. They must
agree within 20 %, which a halved or doubled stack would miss by far. In the
signoff run of this change both ratios came out at 2.00 at both corners, from
the tables and from the currents alike, since abwide_tinv_x4 is exactly two
abwide_tinv_x2 stacks in parallel.
