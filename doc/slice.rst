The 16-bit slice
================

The slice is the library's proof in a real block: one 16-bit 16:1 one-hot
multiplexer, as it ends a cache read path, built from our cells and placed and
routed by OpenROAD through OpenROAD-flow-scripts (ORFS). ``rtl/onehot_slice.v``
holds the function. Each output bit is the OR over the sixteen words of S[w]
AND Dw[b], and nothing is registered, so timing runs from port to port.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Meaning
   * - CK
     - 1
     - clock; only the domino bits use it
   * - S
     - 16
     - one-hot word selects
   * - D0 to D15
     - 16 each
     - the sixteen data words
   * - Y
     - 16
     - the selected word

The RTL keeps one instance per bit (``onehot_bit``), one driver per select and
one for CK (``onehot_drive``) and one keeper bias (``onehot_bias``), so that a
Yosys techmap can build every bit from a different rival. ``flow/slice/synth.tcl``
maps the RTL with ``flow/slice/map_VARIANT.v``, turns constants into tie cells
with hilomap and refuses any cell that is not ours or any undriven net. The
netlist is never written by hand.

Variants
--------

.. list-table::
   :header-rows: 1

   * - Variant
     - Bits
     - Built from
   * - ``split``
     - 0 to 15
     - one abwide_smux16_x1 each, all on the VBK of one abwide_lkref
   * - ``mixed``
     - 0 to 3
     - split domino, one abwide_smux16_x1 each, on the same abwide_lkref
   * -
     - 4 to 7
     - conventional domino, two abwide_dmux8_x1 joined by abwide_or2_x1
   * -
     - 8 to 11
     - sixteen three-state inverters on one bus with abwide_buskeep, and
       abwide_inv_x1 to restore the polarity; abwide_tinv_x2 in bits 8 to 10,
       abwide_tinv_x4 in bit 11
   * -
     - 12 to 15
     - static AND-OR, four abwide_aomux4_x1 and a fifth whose selects are tied
       high by abwide_tiehi

In both variants each select and CK is driven by its own abwide_buf_x4. A
one-hot 16:1 has no use for a constant 0, so ``mixed`` keeps a spare
abwide_tinv_x2 on the bus of bit 10 with EN and A tied low by abwide_tielo,
which is how a block keeps a spare driver for a later change. With the taps and
fill cells that the flow adds, ``mixed`` uses every row cell of the library.

The platform
------------

``make platform`` writes ``build/platform/abwide`` in the layout of the kit's
own ORFS platform. ``abwide/platform.py`` merges our LEF (site first) and GDS,
copies the two Liberty corners and the kit's technology LEF from
``$PDK_ROOT``, and names the kit's LEF/DEF layer map in a copy of its KLayout
technology. The layer RC values (``setRC.tcl``) and the extraction rules come
from the kit's ORFS platform at run time. Our own files are in
``flow/platform``.

.. list-table::
   :header-rows: 1

   * - Step
     - Choice
   * - tracks
     - the template's tracks counted from the first row's origin: Metal1, 3
       and 5 at y = 0.21 + 0.42 k, Metal2 and 4 at x = 0.24 + 0.48 k
   * - taps
     - abwide_tap as tap cell and end cap, ``tapcell -distance 18``. tapcell
       staggers the rows, so within one row the taps stand 36 um apart, the
       template's tap pitch, and every row starts and ends with one
   * - power
     - the Metal1 rails, with straps and a ring on TopMetal1 and TopMetal2 as
       in the kit's platform, at half its strap pitch (37.8 um). Via stacks
       reach the rails at the straps, so their Metal2 pads sit on the rails,
       clear of the VBK track at y = 4.41, and no strap runs on Metal2 or
       Metal4 across a row. The rails stop at the core edge
   * - routing
     - Metal2 to Metal5 for signals; VBK is an ordinary signal net from the
       Metal2 pin of abwide_lkref to those of the split cells, and abutted
       split cells join their VBK segments in the row
   * - fill and ties
     - abwide_fill_x4, _x2 and _x1; abwide_tiehi and abwide_tielo
   * - buffers
     - abwide_buf_x4, the only buffer of the library, for clock tree and
       repair

The slice's SDC has a 2 ns cycle with CK high for the first half, the study's
1 ns evaluation. Selects and data are launched on the falling CK edge with an
input delay of 0.2 ns and a transition of 0.15 ns, and Y is taken at the next
falling edge with an output delay of 0.2 ns and a load of 5 fF. A static bit
therefore has a whole cycle, and a domino bit has the 0.8 ns from the rising
CK edge. The ports have no buffers (``DONT_BUFFER_PORTS``), because inside a
cache the slice takes its data straight from the sense amplifiers.

Four flow settings are ours and not ORFS's defaults:

- ``flow/slice/preserve.tcl`` marks the three-state inverters, the bus keepers
  and the select and clock buffers dont_touch before floorplanning.
  OpenROAD's ``eliminate_dead_logic`` takes the bus keeper, whose pin is
  inout, for the only driver of a bus and removed all sixteen drivers of each
  tri-state bit as unused in the first run, and timing-driven placement
  removed the seventeen buffers. The domino cells stay free, because clock
  tree synthesis reconnects their CK pins. The script joins VDD and VSS
  first, because ``global_connect`` leaves the pins of a dont_touch instance
  unconnected.
- ``SKIP_REPORT_METRICS``: OpenSTA takes about 3 s to report the power of one
  abwide_smux16_x1, and ORFS reports it at every stage. The split variant
  spent about a minute a stage there.
- No IR drop analysis in the final report (``PWR_NETS_VOLTAGES`` and
  ``GND_NETS_VOLTAGES`` empty in the platform), because it needs the same
  power figures. IR drop is for the block checks.
- The Metal1 rails stop at the core edge. At the ring their via stacks came
  within Metal3 spacing of the input pins on the die edge, and the detailed
  router never cleared those six markers.

Checks of the slice
-------------------

``signoff``'s routed check runs the kit's DRC and LVS on the final GDS of
``mixed`` and confirms that it uses every row cell as now drawn
(``[routed]`` in ``signoff/abwide.toml``). LVS compares the layout with the
netlist of the routed database, so it cannot see a function that the flow
changed, nor a VBK pin that is open in both. Our own checks stand beside it,
in the ``slice`` target of the Makefile:

- The routed netlist (``6_final.v``) runs the slice's testbench
  (``tests/cases/slice/tb_slice.v``) again with the cell models: 400 cycles,
  exactly one select high in each, Y compared before each falling CK edge.
  It came after the first run, in which the flow had removed the tri-state
  drivers and the routed check still passed LVS; only its count of the cells
  in use showed that abwide_tinv_x4 was gone.
- ``flow/slice/figures.py`` recounts the cell, tap and fill areas from the
  routed DEF and the LEF sizes, compares the wire length with the detailed
  router's own total, asks that the worst slacks of ``report.tcl`` agree
  within 2 ps with a second OpenSTA run (``sta.tcl``) on the written netlist
  and parasitics, and asks that the slow corner has less setup slack than the
  typical one.

Whether every VBK pin of the split cells is on the VBK net of an abwide_lkref
is for the structure check of a block configuration of the slice, which does
not exist yet (pending row ``open/slice/vbk_structure``). The techmap's unit
test checks it on the mapped netlist.

Results
-------

The figures below come from the slice stage of the CI run of commit 9dc075c
(a clean clone, 2 cores), with ORFS's own parasitic extraction
(``6_final.spef``). Cell area is the logic, without taps and fill, and
utilisation counts the taps. Slack is the worst over all paths, setup and
hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - mixed
     - split
   * - instances (with taps and fill)
     - 575
     - 398
   * - cell area (um\ :sup:`2`)
     - 3856.2
     - 3220.0
   * - tap area (um\ :sup:`2`)
     - 329.0
     - 309.7
   * - core area (um\ :sup:`2`)
     - 6967.3
     - 5987.5
   * - utilisation
     - 0.601
     - 0.589
   * - wire length (um)
     - 14878
     - 16986
   * - worst setup slack, typ_1p20V_25C (ns)
     - 0.047
     - -0.015
   * - worst hold slack, typ_1p20V_25C (ns)
     - 0.033
     - 0.248
   * - worst setup slack, slow_1p08V_125C (ns)
     - -0.508
     - -0.600
   * - worst hold slack, slow_1p08V_125C (ns)
     - -0.034
     - 0.197

The split variant's cell area is sixteen abwide_smux16_x1 (171.8 um\ :sup:`2`
each), one abwide_lkref (150.0) and nineteen abwide_buf_x4 (16.9 each), the
seventeen of the netlist and two that clock tree synthesis added: 3219.9
um\ :sup:`2` by hand.

The worst setup path of both variants runs from the rising CK edge through
the clock buffer, the clock tree and an abwide_smux16_x1 to Y. In ``mixed`` at
slow_1p08V_125C the two abwide_buf_x4 take 0.303 ns and the split cell 1.004 ns
with 15 fF on Y, so Y[3] arrives 1.308 ns after the edge against the 0.8 ns
that the falling edge leaves. The split cell alone takes about 0.87 ns there
with its lighter load in the study (the pending row
``abwide:spec:smux16_tp_signoff``). In ``split`` sixteen cells share the clock
net and the path misses by 15 ps even at the typical corner.

The worst hold path of ``mixed`` at the slow corner is D7[6] into an
abwide_dmux8_x1, whose hold check is taken against the falling CK edge: the
input is launched at the ideal falling edge plus 0.2 ns, while CK reaches the
cell 0.498 ns late through the tree. A real read path launches its selects
and data from the same clock tree, which this SDC does not model. Timing of
the block is judged by a block configuration of its own (pending row
``open/slice/comparison``), and no budget is set or eased here.

In ``mixed`` the TopMetal1 straps cross all four abwide_smux16_x1 and the
abwide_lkref, and the kit's DRC, LU.b among its rules, finds nothing in the
block (findings F3 and F4 of the design review).
