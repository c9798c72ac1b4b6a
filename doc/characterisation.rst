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
   * - abwide_inv_x1, and CK of abwide_dmux8_x1
     - 0.0186, 0.06, 0.15, 0.35, 0.8
     - 0.001, 0.004, 0.012, 0.03, 0.06
   * - abwide_tinv_x2
     - 0.0186, 0.06, 0.15, 0.35, 0.8
     - 0.002, 0.008, 0.024, 0.06, 0.12
   * - select and data pins of abwide_dmux8_x1
     - 0.0186, 0.1, 0.3, 0.8
     - 0.001, 0.006, 0.02, 0.06

The largest slew sets ``max_transition`` and the largest load
``max_capacitance``. A transient lasts at most 3 ns, or 6 ns where the domino
cell evaluates before its clock falls. Both domino cells are slow at the
slow corner. The split cell's CK to Y is near 1 ns, and Y falls slowly in
precharge because DYN is large. At the slow corner the conventional cell's CK to
Y grows from 0.34 ns at the smallest slew and load to 1.14 ns at the
largest, because a slowly rising Y leaves the keeper on. Their
transients settle for 1.1 ns (split) and 1.35 ns (conventional) before the
load term, where the other cells settle for 0.3 ns. The longest is the
conventional cell's CK fall arc at the largest slew and load, just under
6 ns.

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
transient. Where the output rises, the load's C·VDD² is taken off. Leakage
over the window is below 0.01 fJ and is not taken off. ``rise_power`` and
``fall_power`` therefore add up to the supply energy of a full cycle less the
load's C·VDD², which is what signoff compares. At small loads the energy of a
falling output can be slightly negative, because the input edge couples
charge back into VDD.

Leakage is the power from every source at one operating point, averaged over
the sampled states of each ``when`` condition of the cell table. Nodes that
a DC solution could leave at either level (the dynamic node of the domino
cell) get a ``.nodeset`` at the level that the state gives them.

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
     - 0.441, 0.816 to 0.822
   * - hold_falling, rise
     - the next cycle's input, launched on the CK fall, does not disturb Y
     - Y stays below 0.1 VDD
     - -0.292, -0.564 to -0.559
   * - setup_rising, fall
     - an old 1 that falls late is still read as 0
     - Y stays below 0.1 VDD while CK is high
     - -0.347 to -0.339, -0.638 to -0.634
   * - hold_rising, fall
     - a 1 stays until Y has risen
     - Y is above 0.9 VDD when CK falls
     - 0.400 to 0.406, 0.745 to 0.757

The figures are from the run that wrote the committed ``lib/`` files. The
falling-input checks are taken against the rising CK edge, because that is
where the cell can fail. A 1 that falls after Y has risen is harmless, since
nothing recharges the dynamic node until CK falls and the Verilog model holds
Y the same way. The two negative setups mean that an old 1 may fall up to
339 ps (typical) after CK rises and still be read correctly, while a new 1
must stay at least 406 ps. Between the two the result is not defined.

The checks are searched on branches 0 and 7, the two ends of the cell, for
their select and data pins, and every other pin of the same kind takes the
larger of the two values. That keeps the 64 searches to 16.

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
same half and kind takes the larger of the two searched values. The bench
``recheck_smux16`` then runs every one of the 128 checks at its stated value
and 30 % short of it, so a pin that the sharing does not fit would show
there.

The cell evaluates slowly at the slow corner (CK to Y near 1 ns), so CK
stays high for 1.5 ns in its constraint bench, and the end of the search that
works for setup_falling and hold_rising is the CK high time less 0.2 ns.
A setup_falling near 1 ns means that a rising input must arrive about when CK
rises to be read in a 1 ns evaluation window.

The screening keeps every forced state for the CK arcs, where signoff found
a precharge 6 % slower with branch 15 on and other data high than the states
without them gave. The leakage leaves the forced states out, because one
operating point of the 106 instances that they give took more than 8 minutes.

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
