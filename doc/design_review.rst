Design review
=============

The plan of abwide was reviewed before any design work began, looking for
failures in normal operation, at limits and mode changes, and against the CI
budget. The table lists each finding from the document "Design review of the
plan" with its failing case, its severity, the fix now in "abwide
architecture" and the test or run that covers it.

So far the library holds the template, the rule table and every row cell of
the plan. Signoff checks them for DRC, LVS and abutment, their Liberty at both
sign-off corners is re-simulated by its logic, liberty and arcs checks, and
its routed check runs DRC and LVS on the 16-bit slice placed and routed from
them. The study bench compares the two domino rivals and the kit's mux4 tree.
A key such as ``open/slice/comparison`` is a row of the signoff pending list,
which CI prints until that part is built and passes.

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
       CK falls, and ``tests/cases/verilog/tb_dmux8.v`` drops D3 after Y has
       risen and expects Y to stay high. The select and data pins have rising
       arcs only, and signoff's arcs check passes on them at both corners. As
       built, the hold check of a falling input is taken against the rising
       CK edge, where the cell fails (finding F12), and the rising input has
       its hold against the falling edge (see the characterisation document).
       Signoff simulates none of these checks, so ``recheck_dmux8`` stands in
       and ``tool/arcs/domino_constraints`` stays open. The extracted runs
       with D0 falling after Y has risen are the benches ``dmux8_d0_fall``
       and ``smux16_d0_fall``, which miss at the slow corner (pending rows).
       OpenSTA on the routed slice times the hold checks of the domino cells
       against the falling CK edge (the slice document); timing of the slice
       as a block is ``open/slice/comparison``.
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
     - Partly covered. The schematic sizing bench (document "Split domino mux and
       its bias cell", section "Clock stopped high") holds A1 and A2 at 17.8 mV
       (tt, 1.2 V, 125 C) and 9.7 mV (ss, 1.08 V, 125 C) with the clock stopped high,
       and MKD carries 524 and 408 nA against 33.5 and 3.6 nA of M1 and M2 off
       current. The extracted bench ``smux16_hold`` runs the same case at 125 C on
       both process corners, and the logic check passes at the slow corner. At
       ss, 1.2 V, -40 C the cell misses the evaluation rule on the extracted
       study bench (pending row ``abwide:spec:smux16_tp_ss_cold``).
   * - F3. VBK too close to the VDD rail
     - VBK centred at y = 4.62 um and 0.20 um wide spans 4.52 to 4.72 um. A
       power-grid via on the 0.44 um VDD rail brings Metal2 down to 4.82 to
       4.895 um, which is 0.10 to 0.175 um away and below the 0.21 um Metal2
       spacing. The value 4.62 was also off the track grid.
     - Medium
     - VBK is centred on the Metal2 track at y = 4.41 um. In a cell that
       carries VBK no signal pin may depend on a Via1 at that track.
     - Covered. VBK is the Metal2 track at y = 4.41 um in
       abwide_smux16_x1 and abwide_lkref, every signal pin has a track crossing at
       least 0.455 um from it, and the kit's DRC passes on both cells alone and
       abutted with every row cell. In the routed ``mixed`` slice the
       TopMetal1 straps and their via stacks cross all four abwide_smux16_x1
       and the abwide_lkref, and the kit's DRC finds nothing in the block
       (signoff's routed check).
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
       of signoff places each row cell between two taps. The slice's flow runs
       ``tapcell -distance 18`` with abwide_tap as end cap, and the kit's DRC
       of the routed ``mixed`` slice, LU.b among its rules, finds nothing.
       DRC of abwide_smux32_x1 and abwide_smux64_x1 follows when those cells
       are drawn.
   * - F5. UNA measured through the input drivers
     - With two abwide_inv_x1 in front of every input, a 0.38 V pulse leaves
       the cell pin within tens of mV of 0 V. Only pulses near the driver's
       threshold get through, as full swings, so every rival shows the same
       UNA and the keeper cannot be sized into the 0.36 to 0.40 V window.
     - Medium
     - The noise comes from ideal sources at the cell pins. The driver chain
       serves delay and energy only.
     - Covered. The study bench (``benches/study/study.py``) drives the pins
       from ideal sources in its UNA runs and from two abwide_inv_x1 only in
       its delay and energy runs. Its unit test gives one abwide_dmux8_x1 a
       UNA of 0.497 V without keeper, 0.553 V with a 0.3 um keeper and
       0.591 V with 0.6 um at tt, 110 C, so a 1x and a 2x keeper are told
       apart.
   * - F6. The delay leaves out the split cell's clock path
     - With static inputs set during precharge, T1 has been pulled to 0 V
       through the on branch. When CK rises, the clock inverter, the header
       and the 3 to 4 fF of T1 come first, which is about 40 ps plus an
       inverter. Measuring only data to Y with CK already high hides this and
       flatters the FOM by 1.3 to 1.7, because tp is squared.
     - Medium
     - tp is the larger of CK to Y (inputs set during precharge) and data to
       Y (CK already high), worst over branches and both halves.
     - Covered. The study bench takes tp as the worst of CK to Y, data to Y
       and select to Y over all 16 branches, on the extracted cells. The rows
       ``conv16_tp`` and ``smux16_tp_*`` hold it to 800 ps at every study
       condition, and ``*_tp_signoff`` at the slow sign-off corner. For the
       split cell CK to Y is the largest part at every condition (the study
       document, section "Results").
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
     - Partly covered. The characteriser runs one ngspice process per pin,
       arc and corner, with 5 x 5 tables and 4 x 4 for the domino select and
       data pins, and abwide_smux16_x1 shares its setup and hold within each
       half. It runs 1,344 transients a corner, against the plan's 1,100 for
       both corners, because its transients settle longer and its searches
       hold CK high for 1.5 ns. The measured stage time on 2 cores, which
       passes the 12 minute line, is in the CI budget document.

   * - F8. Late data on unselected split branches charges A1
     - Branches 0 to 6 are read in turn with data 0, which leaves their
       middle nodes near 0.7 V. Branch 8 is then selected with D8 = 0 and D0
       to D6 rise during evaluation. With the data device next to A1, seven
       charged nodes and their gate coupling lift A1 to about 0.6 V, M1
       overcomes the weak MKD and Y latches a 1.
     - High
     - In the split cell the data device sits at T and the select device at
       A. The conventional cell keeps its select device at DYN.
     - Covered. In abwide_smux16_x1 the data device sits at T and the select
       device at A. The extracted bench ``smux16_late_data`` charges X0 to X6,
       selects branch 7 with D7 low and raises every other data bit during
       evaluation, and Y must stay below 0.1 VDD at both corners. The conventional
       cell runs the same sequence on its schematic in
       ``benches/sizing/dmux8_share.sp`` (Y peaks at 3.1 and 3.4 mV).
   * - F9. No check stops an input from falling after CK rises
     - CK rises at 1 ns with S0 = 1 and the old D0 = 1. The new D0 = 0
       arrives at 1.2 ns, the cell evaluates the old 1 and Y stays high until
       CK falls, while STA passes because the setup covers rising inputs only.
     - High
     - A setup check of falling select and data inputs against the rising CK
       edge, in Liberty and in the Verilog model.
     - Fixed. Every select and data pin of abwide_dmux8_x1 has a
       setup_rising fall constraint, -0.177 to -0.168 ns typical and -0.246 to
       -0.242 ns slow, and a ``$setuphold`` in its model. ``recheck_dmux8``
       checks each at its value and 30 % short of it, because signoff does not
       (``tool/arcs/domino_constraints``).
   * - F10. UNA passes at an amplitude that latches a wrong output
     - A 0.36 V pulse has 162 V ps over its 500 ps. If Y reaches VDD only
       100 ps before that window ends, Y has 120 V ps and the cell is credited
       with a higher UNA, yet Y stays high until CK falls.
     - High
     - Y is averaged from the pulse start until CK falls, and an amplitude
       that leaves Y above VDD/2 at the CK fall is a failure.
     - Covered. The study bench averages Y from the pulse start to the CK
       fall and fails any run that leaves Y above VDD/2 there. Its unit tests
       fail a latched Y whose average is below the pulse's, and give a
       abwide_dmux8_x1 without keeper a lower UNA than with one (0.497 V
       against 0.553 V). The bench averages the pulse over the same window
       as Y, because over its own 500 ps a static rival passes every
       amplitude up to VDD (the study document, section "The bench").
   * - F11. The domino cells are compared at unequal robustness
     - The plan sized the conventional cell to 0.36 to 0.40 V and let the
       split cell keep about 0.6 V. UNA is the numerator of the FOM, so the
       split cell gained a factor of 1.5 from the mismatch alone.
     - High
     - One 40 mV UNA band at tt, 1.2 V, 110 C for every domino cell, from the
       range that each reaches while it still evaluates everywhere. A cell
       that cannot reach it is listed with its shortfall.
     - Covered by the rows ``conv16_una_band`` and ``smux16_una_band`` and
       the study document, section "Equal robustness". Under the rule of
       F16, F18 and F19 only the conventional cell has working sizes, so the
       extracted sweep (``benches/sizing/band.py``) puts the band at the top
       40 mV of its range, 0.5905 to 0.6305 V, and the cell is in it. The
       fault ``keeper_halved`` must fail ``conv16_una_band``.
       abwide_smux16_x1 works at no size, and its band row is pending with
       its UNA of 0.780 V.
   * - F12. A late-falling input judged two opposite ways
     - A sized dmux8 takes 458 to 774 ps from CK to Y, so D0 falling 200 ps
       after CK rises kills the evaluation, while F1's run expected Y to stay
       high.
     - High
     - F1's run drops D0 100 ps after Y has risen. The falling-input checks
       are characterised as measured, negative values included.
     - Partly covered. The falling-input checks are characterised as measured,
       negative setups included, for both domino cells, and the recheck benches run
       each at its value and 30 % short of it. The extracted benches
       ``dmux8_d0_fall`` and ``smux16_d0_fall`` drop D0 100 ps after Y crosses
       VDD/2. They pass at the typical corner and miss at the slow one, where Y is
       still rising when D0 falls, so its lowest level after the fall is the level
       at the fall itself (pending rows with the measured values).
   * - F13. A current-ratio rule accepts a split cell that never evaluates
     - At ss, 1.2 V, -40 C with 2 um branches and a 3 um M1, A1 peaks at
       0.58 V and Y never rises within 1 ns, yet M1 carries twice MKD's
       current.
     - High
     - Y must cross VDD/2 within 800 ps of CK rising at every study condition
       and sign-off corner. The headroom table is re-run at 1 ns with 10 fF on
       A.
     - Partly covered. The study's delay rows hold both domino cells to 800 ps
       at the four study conditions and at slow_1p08V_125C, on extracted
       netlists. abwide_smux16_x1 misses at ss, 1.2 V, -40 C and at
       slow_1p08V_125C at every size that the template holds (pending rows
       ``abwide:spec:smux16_tp_ss_cold`` and ``abwide:spec:smux16_tp_signoff``
       with the measured delays). The headroom table was not re-run as a
       separate deck. The sizing bench reads the A1 peak of each run instead.
   * - F14. The static rivals' energy is only leakage
     - With one branch on and inputs held, the static rivals switch nothing,
       so their energy is about 0.05 fJ against 125 fJ for the domino 16:1.
     - High
     - Energy per access over a fixed sequence of 16 accesses for every
       rival, and tp includes the select path.
     - Covered. Every rival is measured over the same 16 accesses, in which
       the select moves and the bit read alternates, and the mux4 tree's
       select path runs through its encoder. The row
       ``tree16_energy_over_leak`` holds the tree's energy per access above
       10 times its leakage over a cycle, and a unit test compares the energy
       of a switched capacitor with C V^2 (0.9 % off).
   * - F15. A late select lifts A1 with nothing to pull it back
     - X3 holds about 0.75 V from an earlier cycle. S3 rises 200 ps into
       evaluation with D3 = 0, and the shared charge lifts A1 by about 0.35 V,
       where it stays until CK falls.
     - Medium
     - A bench case on the extracted smux16 with that sequence. Y must stay
       low, and a failure is fixed in the circuit.
     - Covered. The extracted bench ``smux16_late_select`` charges X3 in one cycle
       and raises S3 200 ps into the next evaluation with D3 low. Y must stay below
       0.1 VDD, and the A1 peak is reported with a stated limit of 0.3 V. The case
       passes, so the circuit was not changed for it.
   * - F16. The domino cells stop evaluating at corners inside their range
     - abwide_dmux8_x1 with its 0.50/0.13 um keeper, extracted, one branch
       on: at sf, 1.08 V, -40 C and 125 C DYN settles at 0.74 V and Y never
       rises, and at ss, 1.08 V, -40 C CK to Y takes 1.30 ns.
       abwide_smux16_x1 never evaluates at ss, 1.08 V, -40 C and takes
       2.3 ns at sf, 1.08 V, -40 C. The sizing conditions had left out the
       corners that bound a ratioed keeper, the lowest drive and the highest
       leakage.
     - High
     - One operating range for every cell, the kit's five model corners,
       1.08 to 1.32 V and -40 to 125 C. The working rule also holds at sf,
       1.08 V, -40 C and 125 C and at ss, 1.08 V, -40 C, Y stays below 10 %
       of VDD with the clock stopped high for 1 us at ff and fs, 1.32 V,
       125 C, and DYN is back within 10 % of VDD before CK rises again at fs,
       1.08 V, -40 C.
     - Covered for abwide_dmux8_x1, open for abwide_smux16_x1. The range rows
       live in ``signoff/abwide_range.toml``, because the Liberty
       configuration judges every cell at each of its corners. abwide_dmux8_x1
       now has a 0.32/0.13 um keeper and meets every range row (the
       conventional cell's document, section "Sizing"). abwide_smux16_x1
       meets the hold, precharge and sf, 125 C rows and misses at sf and ss,
       1.08 V, -40 C, where Y does not rise within 2 ns (pending rows
       ``abwide_range:spec:smux16_eval_sf_cold`` and ``..._ss_cold``).
   * - F17. The study leaves the input pins' energy out
     - The split cell has 1.6 um gates on all 32 inputs against 0.6 um in
       the conventional cell, about 35 fJ against 13 fJ an access into the
       pins, and none of it is in the FOM.
     - Medium
     - The energy per access has two parts, the cell's own and its pins'
       (VDD times the charge into the input pins on their rising edges), and
       the study reports the FOM on both.
     - Covered. The study bench reads the charge into every pin through a
       zero-volt source and prints ``pins_fj``, ``total_fj`` and
       ``fom_total``. A unit test puts 10 fF on one pin of a stand-in rival
       and matches C V\ :sup:`2` per rising edge within 2 %, with no rise
       giving no energy. The study table shows both FOMs.
   * - F18. A keeper on the working edge fails under mismatch
     - The widest dmux8 keeper that met 800 ps at sf, 1.08 V, -40 C
       nominally (about 0.39 um) failed in 19 % of 150 mismatch samples.
     - High
     - The working rule at sf and ss, 1.08 V, -40 C holds in every one of 30
       mismatch samples with fixed seeds, and the keeper is sized to that.
     - Covered for abwide_dmux8_x1 by the rows
       ``dmux8_eval_mismatch_sf_cold`` and ``dmux8_eval_mismatch_ss_cold``.
       In the sweep the 0.34 um keeper failed one sample of 30 by under a
       picosecond and the 0.32 um keeper's worst sample took 642 ps. The
       split cell's mismatch rows run on branches 0, 7, 8 and 15 and miss
       with its nominal rows.
   * - F19. The band is set by a size that does not work
     - The split cell misses the working rule at four conditions, yet the
       fallback of F11 anchored the band at its UNA of 0.780 V and listed the
       conventional cell, which works, with a shortfall.
     - High
     - Only sizes that meet the working rule everywhere set the band or enter
       it. A topology with no working size is listed as not working, at its
       best size and marked outside the rule.
     - Covered by the study document, section "Equal robustness". The
       conventional cell alone has working sizes, so the band is the top
       40 mV of its range. abwide_smux16_x1 is listed as not working, with
       its delay at each condition it misses, and its band row is pending.
   * - F20. Two numbers cannot state the split cell's working range
     - At ss, 1.08 V the split cell fails at both ends of the temperature
       range, and at -40 C it already fails at 1.2 V.
     - Medium
     - A pass or fail grid with the delays, 1.08, 1.2 and 1.32 V by -40, 25
       and 125 C, in ss and in sf, for each domino cell.
     - Covered by the grids in the conventional cell's document and in the
       split cell's document, from one run of ``benches/sizing/band.py
       --grid``.
   * - F21. The hold row uses the least leaky input state
     - With every input low each branch is two stacked off devices. With
       every select low and every data bit high one off device remains, and
       eight split branches leak four times as much at ff, 1.32 V, 125 C.
     - Medium
     - The hold rows run with every select low and every data bit high, and
       again with one select high and its data low.
     - Covered by the rows ``dmux8_hold`` and ``smux16_hold`` at ff and fs,
       1.32 V, 125 C, whose decks run both states and report the worse.
   * - Liberty energy closed before Y settled
     - abwide_tinv_x4, 240 fF, slow_1p08V_125C: rise plus fall 66 % low, Y at
       94.5 % of VDD.
     - High
     - Each arc's transient runs until Y is within 0.1 % of its rail.
     - Row ``static_energy_settled``.
   * - The split cell's range grid leaves out tt and fs
     - abwide_smux16_x1 misses 800 ps at 1.08 V at tt, -40 C and 25 C and at
       fs, -40 C, while its document read as if only slow NMOS fail.
     - Medium
     - Stated in the split cell's document.
     - Row ``open/range/smux16_low_supply_tt_fs``.

The review found the rest of the plan sound. This covers the area of
abwide_smux16_x1 (about 18 x 5.04 um, against 118 um\ :sup:`2` of kit AND-OR
cells for the same function), the 289 pins of the slice within the core
margin, the kick on VBK from 16 switching cells, and about 576 study runs
within 6 minutes.
