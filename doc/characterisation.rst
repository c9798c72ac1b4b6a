Characterisation
================

The Liberty files in ``lib/`` come from our own ngspice runs on the netlists
that ``signoff extract`` writes into ``build/extracted``. ``make liberty``
runs ``python -m abwide.characterise``, which writes
``build/lib/abwide_typ_1p20V_25C.lib`` and
``build/lib/abwide_slow_1p08V_125C.lib``. The corners, the list of cells and
the precharge and legal settings of each cell are read from the sign-off
configuration, so they are stated once. ``make views`` copies the rebuilt
files into ``lib/``, and signoff's ``rebuilt`` check compares the two within
1 %.

Every run is one single-threaded ngspice process in its own folder under
``build/characterise/CORNER/CELL``. A process covers one pin, arc and corner
and sweeps its grid points with ``alter`` between transients. The input is a
straight ramp whose 20 % to 80 % time is the table's slew, the load is an
ideal capacitor, and delays and slews use the thresholds of the Liberty
header (50 %, and 20 % to 80 %). The decks run with
``chgtol=1e-16 trtol=0.15``, because with ngspice's default charge tolerance a
40 ps edge on a few fF came out 1.5 ps (4 %) slow.

Grids
-----

.. list-table::
   :header-rows: 1

   * - Arcs
     - Slews (ns)
     - Loads (pF)
   * - abwide_inv_x1, abwide_or2_x1, abwide_aomux4_x1, and CK of the domino cells
     - 0.0186, 0.06, 0.15, 0.35, 0.8
     - 0.001, 0.004, 0.012, 0.03, 0.06
   * - abwide_tinv_x2
     - 0.0186, 0.06, 0.15, 0.35, 0.8
     - 0.002, 0.008, 0.024, 0.06, 0.12
   * - abwide_buf_x4, abwide_tinv_x4
     - 0.0186, 0.06, 0.15, 0.35, 0.8
     - 0.004, 0.016, 0.048, 0.12, 0.24
   * - select and data pins of abwide_dmux8_x1
     - 0.0186, 0.1, 0.3, 0.8
     - 0.001, 0.006, 0.02, 0.06

The largest slew sets ``max_transition`` and the largest load
``max_capacitance``. Each transient first runs on after the input ramp for
0.3 ns plus 0.9 ns times the load over the cell's largest load. The domino
cells start from 1.1 ns (split) and 1.35 ns (conventional) instead, because
both are slow at the slow corner. The split cell's CK to Y is near 1 ns, and Y
falls slowly in precharge because DYN is large. At the slow corner the
conventional cell's CK to Y grows from 0.34 ns at the smallest slew and load
to 1.14 ns at the largest, because a slowly rising Y leaves the keeper on.

A point whose output is then still more than 0.1 % of VDD from its rail is
run again with a longer transient. The extra time takes the output's tail as
one time constant, found from the measured 20 % to 80 % transition, with a
quarter to spare. A point that has not settled after three such runs, or that
would need more than 6 ns, stops the characterisation with an error. Most
of the points that run again are the larger loads of the static cells, and
at slow_1p08V_125C also abwide_smux16_x1's CK arcs and end pins. The longest
transient is that cell's CK fall at the largest slew and load at
slow_1p08V_125C, 5.0 ns.

Side states
-----------

A table must hold the delay of the slowest side state. For each arc the
characteriser finds candidate states with a small search over the cell's
function and its ``legal`` expression: the sparsest and the densest state,
one state with each other input forced high, and two more from a seeded
shuffle. For abwide_dmux8_x1 the forced states put every branch on in turn
for the CK arcs, and other data bits high for the data arcs. All candidates
are simulated at the middle of the grid, and the slowest one is simulated
over the whole table. The transition and energy of each entry come from the
same state as its delay.

Energy and leakage
------------------

The internal energy of an arc is the charge drawn from VDD times VDD over the
transient, which ends only once the output is within 0.1 % of its rail (see
Grids). Where the output rises, the load's C·VDD² is taken off. Leakage over
the window is at most 0.03 fJ (abwide_smux16_x1 at slow_1p08V_125C, 5.7 nW
for 5 ns) and is not taken off. ``rise_power`` and ``fall_power`` therefore
add up to the supply energy of a full cycle less the load's C·VDD², which is
what signoff compares. At small loads the energy of a falling output can be
slightly negative, because the input edge couples charge back into VDD.

Signoff compares that sum at one grid point within a factor of 1.35, so the
bench ``energy_static`` compares it within 5 % for every combinational and
enable arc of the static cells, at the largest load and the first and last
slew, at slow_1p08V_125C. It is our own code (``benches/recheck/energy.py``)
and shares none with the characteriser. A combinational arc's input rises,
falls and rises again, 4 ns apart after each ramp, and the last two edges make
the cycle. An enable arc starts from the operating point with Y held at the
other rail by a switch that lets go 0.1 ns before the enable edge. Each window
must end with Y within 0.1 % of its rail. The side states are the sparsest
and the densest that let the pin move Y, and the Liberty figure must lie
within 5 % of the range that they span. For S0 of abwide_aomux4_x1 at the
first slew these are the partner branch off and its select high, 13.0 and
13.7 fJ. A separate run of all 27 side states of that point, outside CI,
gave 12.7 to 13.7 fJ, inside the 5 % margin.

Leakage is the power from every source at one operating point, averaged over
the sampled states of each ``when`` condition of the cell table. Each state is
first reached by a transient of 3 ns, as the cell reaches it in use. A domino
cell starts in precharge with its select and data pins set, and CK rises
where the state has it high. The dynamic node therefore discharges only by an
evaluation, and a middle node holds what its branch charged. The operating
point then starts from every node's level at the end of that transient and
settles the slow nodes. The run fails if the transient leaves Y or the
dynamic node off the level that the function gives them, or if the operating
point moves either by more than 10 % of VDD from where the transient left it.

Before this change each state was one operating point that set only DYN high
and Y low. In the deck of twelve abwide_smux16_x1 states at typ_1p20V_25C the
solver settled the four states with CK high and no branch on with DYN
discharged and Y high, which the cell never reaches with no branch on. They
gave 388 to 504 pW, against 685 to 1179 pW once each is reached by a
transient, because with DYN high the keeper holds VDD across M1 and M2, 4 um
wide each, and with DYN discharged they carry nothing. The Liberty gave 463 pW
where signoff's states, whose operating points start with DYN high from its
own nodesets, gave 716 to 811 pW, and at slow_1p08V_125C it gave 2620 pW
against 4562 to 4600 pW. A lone operating point of the state with only CK
high, with the same two nodesets, kept DYN high, while the states with S0 high
lost it there too. With two nodes set, the solver may take either solution.
The figures of abwide_inv_x1, abwide_tinv_x2 and abwide_dmux8_x1 moved by less
than 0.01 %.

The test of the stand-in inverter compares both leakage states with one
operating point of its devices alone: the off device's drain current with
VDD across it, and the gate current of the on device. With A low these are
16 and 17 pA at typ_1p20V_25C, and the cell's 39.2 pW matches VDD times
their sum.

Cells without logic
-------------------

The tie cells have no input. Their output's function is the constant, and
their one leakage figure comes from the same transient and operating point as
any other state, which also checks that Y sits on its rail. abwide_lkref and
abwide_buskeep have no logic at all, so the Liberty states their area, the
power from VDD at one operating point and their pins' directions. The bus
keeper's pin A is ``inout`` with ``driver_type : bus_hold``, and its
capacitance is the charge over swing of a source that ramps A at the first
slew. The keeper fights that ramp until it flips, so the crowbar charge is in
the figure, as it is for a driver that overdrives the keeper. Their benches
judge what they do (see the signoff configuration).

Tri-state output
----------------

The capacitance of Y of abwide_tinv_x2 is measured with the driver off
(EN low, A low and high), as charge over swing of a source ramping Y. The
enable arcs start with Y held at the opposite rail by a pull that is released
10 ps before EN moves. For a disable arc Y is held at VDD/2 by a source, and
the delay runs from EN at 50 % until the source current has fallen to 10 % of
its value before the edge. At slow slews that point can come before EN
reaches 50 %, so the delay is negative there. A released output has no edge of
its own, and its transition table states the smallest slew of the grid.
Signoff does
not simulate disable arcs, so the bench ``recheck_tinv`` simulates both edges
again, and the off-state capacitance, in its own code.

The enable energy starts from the operating point, where the middle nodes of
the stacks sit at their rails. In a bus, A can move while EN is low, and then
the middle node of the NMOS stack is left below VSS. In a separate run of
abwide_tinv_x2 at slow_1p08V_125C with A falling 0.6 ns before EN rose, that
node stood at -0.22 V and the enable rise drew 0.46 fC more from VDD, about
0.5 fJ or 8 % of the arc's rise plus fall at 120 fF. The Liberty cannot hold
both histories, and it keeps the operating point.

Domino timing
-------------

abwide_dmux8_x1 is not combinational. Once the dynamic node has discharged, Y
stays high until CK falls. Its select and data pins have rising arcs to Y
only, CK has a rising arc (evaluation) and a falling arc (precharge), and
every select and data pin has four single-value checks against CK. They are
measured at a 0.1 ns slew on both pins with 6 fF on Y, with CK rising at
0.4 ns and falling at 1.9 ns. CK stays high for 1.5 ns rather than the 1 ns
of the study's cycle, because at the slow corner a rising input must arrive
about 0.8 ns before CK falls, and the search needs room on both sides of
that. The pin's partner in its branch is held high. Each check is a bisection of 8 steps between an offset that works and
one that fails. The last offset that worked can lie within a fraction of a mV
of the limit, so the stated value is 2 ps beyond it on the side that works,
where a small difference between two simulators cannot turn it. Every level
in these checks includes the one at the end of its window, because ngspice's
``max`` only sees the time points inside the window.

.. list-table::
   :header-rows: 1
   :widths: 18 32 30 20

   * - Liberty group
     - What it guards
     - Works when
     - Typical, slow (ns)
   * - setup_falling, rise
     - a rising input reaches Y before the evaluation window ends
     - Y reaches 0.9 VDD before CK falls through 50 %
     - 0.294 to 0.300, 0.470 to 0.476
   * - hold_falling, rise
     - the next cycle's input, launched on the CK fall, does not disturb Y
     - Y stays below 0.1 VDD
     - -0.170, -0.264 to -0.259
   * - setup_rising, fall
     - an old 1 that falls late is still read as 0
     - Y stays below 0.1 VDD while CK is high
     - -0.228 to -0.220, -0.339 to -0.330
   * - hold_rising, fall
     - a 1 stays until Y has risen
     - Y is above 0.9 VDD when CK falls
     - 0.255 to 0.267, 0.394 to 0.400

The figures are read from the committed ``lib/`` files, over the sixteen
select and data pins. The
falling-input checks are taken against the rising CK edge, because that is
where the cell can fail. A 1 that falls after Y has risen is harmless, since
nothing recharges the dynamic node until CK falls and the Verilog model holds
Y the same way. The two negative setups mean that an old 1 may fall up to
220 ps (typical) after CK rises and still be read correctly, while a new 1
must stay at least 267 ps. Between the two the result is not defined.

The checks are searched on branches 0 and 7, the two ends of the cell, for
their select and data pins, and every other pin of the same kind takes the
larger of the two values. That keeps the 64 searches to 16. The delay tables
are shared the same way: the arcs of S0, S7, D0 and D7 are screened and
simulated, and every other select or data pin takes the tables of the end of
its kind whose delays are larger on average. The branches differ only in
where they sit along DYN, and signoff's arcs check simulates every pin's
tables again, so a middle pin that the sharing did not fit would fail there.

Signoff reports that no allowed input sequence shows these checks under
``precharge = "!CK"`` and simulates none of them. The bench ``recheck_dmux8``
stands in. It runs every check again in its own code, at the stated value,
where the cell must work, and 30 % short of it, where it must fail. The item
stays open in the pending list as ``tool/arcs/domino_constraints``.

Split domino cell
-----------------

abwide_smux16_x1 is characterised like abwide_dmux8_x1, with four changes.

Its port VBK carries the keeper bias, not logic. One operating point of an
abwide_lkref, from its extracted netlist, gives the VBK level at each corner
(about 20 mV), and every transient drives VBK from a source at that level.
That saves the lkref's devices in every time step, and the kick that one cell
gives VBK is a few mV, which does not change a delay. The leakage runs hold
the lkref itself on VBK, as the signoff configuration's ``fixture`` does, so
leakage includes the replica. VBK is written to the Liberty as an input with
the capacitance of a source ramping it in precharge.

With 32 select and data pins, forcing each other input high would give about
20 side states a pin. The screening of the select and data arcs keeps the
sparsest, the densest and two seeded states.

The checks are searched on branches 0, 7, 8 and 15 only, which are the two
ends of each half, for both their select and data pins. Each other pin of the
same half and kind takes the larger of the two searched values, and the
tables of the slower of the two ends, as in abwide_dmux8_x1. The bench
``recheck_smux16`` then runs every one of the 128 checks at its stated value
and 30 % short of it, so a pin that the sharing does not fit would show
there.

The cell evaluates slowly at the slow corner (CK to Y near 1 ns), so CK
stays high for 1.5 ns in its constraint bench, and the end of the search that
works for setup_falling and hold_rising is the CK high time less 0.2 ns.
A setup_falling near 1 ns means that a rising input must arrive about when CK
rises to be read in a 1 ns evaluation window.

The screening keeps every forced state for the CK arcs, 34 states at each
corner. The leakage leaves the forced states out, because one operating point
of the 106 instances that they give took more than 8 minutes.

Precharge arc
-------------

The CK to Y fall of both domino cells starts from the cell's DC state with
CK high and the side state's branch on, as after a clock stopped high, and
CK falls 50 ps into the transient. How long CK was high before it falls
matters to the split cell: while it is high, the selected branch keeps
lifting its A node through the branch devices, whose current falls off
slowly below threshold, so the longer CK was high the more charge MR1 or
MR2 must take off the A node and the longer M1 or M2 fights MP. The bench
``benches/history/clock_high.py`` shows it, with branch 0 on, a 350 ps CK
fall and 1 fF on Y:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - CK high before the fall
     - abwide_smux16_x1 slow (ps)
     - abwide_smux16_x1 typical (ps)
     - abwide_dmux8_x1 slow (ps)
     - abwide_dmux8_x1 typical (ps)
   * - 1.1 ns
     - 440.3
     - 335.4
     - 322.5
     - 243.9
   * - 4.1 ns
     - 467.1
     - 342.8
     - 322.4
     - 243.9
   * - 32 ns
     - 495.0
     - 352.3
     - 322.3
     - 243.9
   * - 300 ns
     - 519.5
     - 361.7
     - 322.3
     - 243.8
   * - DC, clock stopped high
     - 532.4
     - 372.3
     - 322.5
     - 243.9

The split cell's delay grows by about 10 ps (slow) and 3 to 5 ps (typical)
each time the high time doubles, and the DC state bounds it. The
conventional cell has no A node, and its delay does not move. Since the
specification lets the clock stop high, the DC state is the slowest history
that the arc's ``when`` allows, and the table takes it. At the study's 1 ns
evaluation the split cell's precharge is about 17 % (slow) and 10 %
(typical) faster than its table, which a hold check on a path from Y should
allow for.

Before this change the arc started after 1.1 ns of CK high, and signoff found
the table 5.8 % fast (440.9 against 468.2 ps at slow_1p08V_125C) with branch
15 on and D0, D1 and D9 high. The side state was not the cause. Branch 0 alone
gives 467.1 ps after 4.1 ns of CK high, about the time that signoff's bench
holds CK high before the edge, and after 4.1 ns signoff's state (``--high S15
D15 D0 D1 D9``) and branch 15 with every data bit high both give 466.9 ps.
From the DC state the 34 screened states lie within 1.8 ps of each other at
the middle of the grid.

Signoff's bench holds CK high for about 4.2 ns, so it finds the split cell's
table slower than its own run by about the gap between the 4.1 ns and DC
rows. No one table holds both histories, so that item stays open in the
pending list as a row of the design, and the bench ``precharge_smux16``
stands in: it runs the CK to Y
fall again in its own code from the clock stopped high, at the table's
fourth slew and first load, and its row fails beyond 5 % or 2 ps.

Verilog
-------

``python -m abwide.specify`` writes the specify block of each model in
``verilog/`` from the committed typical Liberty. A path delay is the table
entry at the second slew and the second load. A rising-only domino arc gives
its delay to both edges, an enable pin gets the six delays of Verilog's
three-state form, and each pair of checks becomes one ``$setuphold``.

Time
----

The transient count of each cell and the measured stage time on two cores are
in the CI budget document.
