Design review
=============

The plan of abwide was reviewed before any design work began, looking for
failures in normal operation, at limits and mode changes, and against the CI
budget. The table lists each finding from the document "Design review of the
plan" with its failing case, its severity, the fix now in "abwide
architecture" and the test or run that covers it.

So far the library holds the template, the rule table and the cells
abwide_inv_x1, abwide_tap, abwide_fill_x1, abwide_fill_x2, abwide_fill_x4,
abwide_tinv_x2 and abwide_dmux8_x1, which signoff checks for DRC, LVS and
abutment. There is no Liberty view yet, and none of the benches, study rows or
slice runs named below has been run. A key such as ``open/view/liberty`` is a
row of the signoff pending list, which CI prints until that part is built and
passes.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1. An input falls while CK is high
     - With S3 = D3 = 1, Y is 1. If D3 falls 200 ps after CK rises, nothing
       recharges DYN and Y stays 1 until CK falls, while the function
       Y = CK & (S0&D0 | ...) says it falls, so STA with plain delay arcs
       would pass a slice that returns the previous cycle's data.
     - High
     - Select and data pins get rising arcs only, a hold check against the
       falling CK edge and a setup check of a rising input against the same
       edge. The Verilog model holds Y until CK is low, the signoff
       configuration marks the domino cells with ``precharge = "!CK"``, and
       the slice launches its inputs on the falling CK edge.
     - Partly covered now. The Verilog model of abwide_dmux8_x1 holds Y until
       CK falls, and ``tests/cases/verilog/tb_dmux8.v`` drops D3 200 ps after
       CK rises and expects Y to stay high. The signoff configuration marks
       abwide_dmux8_x1 with ``precharge = "!CK"``. The extracted runs with D0
       falling 200 ps after CK rises are ``open/bench/dmux8_d0_fall`` and
       ``open/bench/smux16_d0_fall``, the hold and setup arcs are
       ``open/view/liberty``, and OpenSTA on the slice comes with
       ``open/slice/block``.
   * - F2. Half keeper stronger than M1 at the cold slow condition
     - At ss, 1.2 V, -40 C a minimum-size MKD with its gate low carries
       33.8 uA with DYN at VDD/2, while a 1 um M1 with its gate at the A level
       (0.67 V) carries 14.6 uA. At ss, 1.08 V, -40 C the figures are 23.7 uA
       and 5.2 uA. DYN stops above the inverter threshold and Y never rises.
     - High
     - MKD has a long channel, and M1 and M2 are sized to carry at least
       twice the MKD current 1 ns into evaluation at ss, -40 C. The keeper
       mirror ratio is at least 2, so A rests near VSS rather than at VBK when
       the clock stops high. MKD must still exceed the off current of M1 and
       M2 at 125 C.
     - Not covered yet, because abwide_smux16_x1 is not built. The delay row
       at ss, -40 C is ``open/study/delay_rows``, the logic check at the slow
       corner comes with ``open/cell/abwide_smux16_x1``, and the hold case with
       the clock stopped high at 125 C is ``open/bench/smux16_hold``.
   * - F3. VBK too close to the VDD rail
     - VBK centred at y = 4.62 um and 0.20 um wide spans 4.52 to 4.72 um. A
       power-grid via on the 0.44 um VDD rail brings Metal2 down to 4.82 to
       4.895 um, which is 0.10 to 0.175 um away and below the 0.21 um Metal2
       spacing. The value 4.62 was also off the track grid.
     - Medium
     - VBK is centred on the Metal2 track at y = 4.41 um. In a cell that
       carries VBK no signal pin may depend on a Via1 at that track.
     - Partly covered now. The template reserves the track at y = 4.41 um
       (cell template document, section "Keeper bias track"). Kit DRC on
       abwide_smux16_x1 alone is ``open/cell/abwide_smux16_x1``, and DRC of
       the routed slice with a power strap crossing an smux16 is
       ``open/slice/block``.
   * - F4. Latch-up ties at row ends and in wide cells
     - As reported, a tapless cell checked alone fails LU.b (N+ Activ more
       than 20 um from a substrate tie). That case does not arise, because
       signoff places a lone row cell between two copies of the library's tap.
       What holds is that OpenROAD's tapcell places taps in a checkerboard,
       so within one row they stand twice the given distance apart and the
       first can be 36 to 72 um in. A cell wider than about 36 um also has
       NMOS more than 20 um from the taps beside it.
     - High as reported, partly holds
     - The flow gives tapcell half the 36 um pitch and uses abwide_tap as its
       end cap. A cell wider than 36 um carries its own tie column.
     - Partly covered now. abwide_tap is the library's tap, and the drc check
       of signoff places each row cell between two taps. DRC of the routed
       slice with no LU.b marker is ``open/slice/block``. DRC of
       abwide_smux32_x1 and abwide_smux64_x1 follows when those cells are
       drawn.
   * - F5. UNA measured through the input drivers
     - With two abwide_inv_x1 in front of every input, a 0.38 V pulse leaves
       the cell pin within tens of mV of 0 V. Only pulses near the driver's
       threshold get through, as full swings, so every rival shows the same
       UNA and the keeper cannot be sized into the 0.36 to 0.40 V window.
     - Medium
     - The noise comes from ideal sources at the cell pins. The driver chain
       serves delay and energy only.
     - Not covered yet. The schematic sizing run in ``benches/sizing`` drives
       the pins from ideal sources, but with MK at 0.30/0.48 um and at twice
       that width neither found a crossing up to VDD at tt, 110 C, so UNA did
       not tell the two keepers apart (CK to Y did, 186 against 221 ps). The
       extracted dmux8 UNA with a 1x and a 2x keeper, which must differ, is
       ``open/study/una``.
   * - F6. The delay leaves out the split cell's clock path
     - With static inputs set during precharge, T1 has been pulled to 0 V
       through the on branch. When CK rises, the clock inverter, the header
       and the 3 to 4 fF of T1 come first, which is about 40 ps plus an
       inverter. Measuring only data to Y with CK already high hides this and
       flatters the FOM by 1.3 to 1.7, because tp is squared.
     - Medium
     - tp is the larger of CK to Y (inputs set during precharge) and data to
       Y (CK already high), worst over branches and both halves.
     - Not covered yet. Both delay rows on the extracted abwide_smux16_x1 and
       abwide_dmux8_x1 at ss, -40 C are ``open/study/delay_rows``.
   * - F7. The Liberty stage does not fit CI
     - abwide_smux16_x1 has 33 related pins. On the kit's 7 x 7 grid at two
       corners that is 3,234 transients, or 16 minutes on 2 cores at 0.6 s
       each, before the 1,666 of abwide_dmux8_x1 and the other cells. With
       1 ps steps for the 18.6 ps slews it passes two hours. Installs and
       tests had no budget line.
     - High
     - One ngspice process per pin, arc and corner sweeps its points, with
       windows under 3 ns and a step set from the slew. Tables are 5 x 5, or
       4 x 4 for the select and data pins of domino cells, which gives about
       1,100 transients for abwide_smux16_x1. Installs and tests have a budget
       line, and the total is planned at 55 minutes.
     - Partly covered now. The CI script prints the time of each stage, and
       the times are recorded in the budget document. The Liberty stage itself
       is not built and is ``open/view/liberty``.

The review found the rest of the plan sound. This covers the area of
abwide_smux16_x1 (about 18 x 5.04 um, against 118 um\ :sup:`2` of kit AND-OR
cells for the same function), the 289 pins of the slice within the core
margin, the kick on VBK from 16 switching cells, and about 576 study runs
within 6 minutes.
