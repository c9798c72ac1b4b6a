Study of the 16:1 rivals
========================

The library exists to answer one question: which way of building a 16:1
one-hot select at the end of a cache read path gives the best robustness for
its delay and power. This document compares the two domino rivals at equal
robustness, with the kit's own mux4 tree beside them as a reference. Every
figure comes from extracted netlists, the kit cells' included, which
``signoff extract`` writes.

.. list-table::
   :header-rows: 1

   * - Rival
     - Built from
   * - conventional 16:1
     - two abwide_dmux8_x1 whose outputs are joined by sg13g2_or2_1
   * - split 16:1
     - one abwide_smux16_x1 with its own abwide_lkref, of which 1/16 of the
       energy is counted, because one lkref biases sixteen cells in a row
   * - sg13g2_mux4_1 tree
     - four sg13g2_mux4_1 and a fifth that picks among them, behind a
       one-hot to binary encoder of eight sg13g2_nor4_1 and four
       sg13g2_nand2_1

The OR2 of the conventional 16:1 is the kit's until abwide_or2_x1 is drawn.
The rivals are written out in ``benches/study/rivals/``.

The bench
---------

``benches/study/study.py`` measures one rival at one condition. It shares
no code with the generator or the characteriser, and ``signoff`` runs it as
the benches ``study_conv``, ``study_split`` and ``study_tree`` at the four
study conditions (tt and ss models, 1.2 V, 110 C and -40 C), and as
``study_conv_delay`` and ``study_split_delay``, which measure the delays
alone, at the sign-off corners. Y is loaded by 5 fF and one abwide_inv_x1.

UNA is the noise amplitude at which the output's average equals the
input's. Ideal sources sit at the pins, since a driver chain would pass
only pulses near its own threshold (finding F5 of the design review). CK
rises at 1 ns and stays high for 1 ns. S0 is held high, and every other
input of a domino rival gets one pulse with 50 ps edges and a 400 ps flat
top, starting 100 ps after CK rises. The tree keeps its selects and gets the
pulse on every data input. Both averages run from the start of the pulse to
the start of the CK fall, and a run fails when the Y average is the larger,
or when Y is above VDD/2 as CK falls (finding F10). The bench checks that a
pulse of VDD fails, and then bisects between 0 and VDD in 8 steps, which
resolves UNA to 2.3 mV.

For example, the conventional 16:1 at tt, 110 C passes a 0.694 V pulse. Its
keeper holds DYN, Y is 2 uV when CK falls, and the Y area over the 875 ps
window is 0.001 V ps against the pulse's 312 V ps. At 0.698 V DYN crosses
the output inverter's threshold and Y latches high, with 352 V ps against
314 V ps, so the run fails on both counts. UNA is the middle of the last
bracket, 0.696 V.

Note that the plan averages the pulse over its own 500 ps and Y over the
875 ps to the CK fall. For a static rival, whose Y is a delayed copy of the
pulse, that rule passes every amplitude up to VDD, so the tree would have no
UNA. Averaging both over the same window is the same as comparing their
areas, which is also how the design review worked its example of F10. For
the domino rivals the failing amplitude is set by Y latching. A one-off run
of both rules on the extracted cells at tt, 110 C, with the conventional
cell's earlier 0.30/0.48 um keeper, gave both cells the same UNA either way.

tp is the worst of three delays, each over all 16 branches, measured from
the pin's 50 % point to Y's, with every input driven through two
abwide_inv_x1:

- CK to Y, with the select and data of the branch set during precharge
  (domino rivals only; it holds the split cell's clock inverter and
  headers, finding F6),
- data to Y, with the select set and the data rising 200 ps after CK,
- select to Y, with the data set and the select rising 200 ps after CK.

The tree has no clock, so its data and select edges are measured both
rising and falling, and its select moves from the branch eight away to the
measured one, so that every encoder output can move. These runs hold CK
high for 2 ns, so that a cell too slow for the 1 ns window still gets a
delay. The 800 ps limit of the spec rows is what holds a cell to the
window.

Energy per access is the charge drawn from VDD over 16 accesses at a 2 ns
cycle, times VDD, over 16. The sequence comes from a fixed seed. In every
access the select moves to another branch and the bit read alternates
between 1 and 0, while the other data bits are drawn at random, and every
rival sees the same sequence. The inputs change 100 ps after CK falls, and Y
is sampled at the end of each cycle, so a rival that reads a wrong value gets
no energy. P is the energy over the 2 ns cycle, and the FOM is
UNA / (P tp^2) in V / (uW ns^2). The table normalises it to the conventional
16:1 at the same condition. The energy of the input drivers is printed
apart, as ``drive_fj``, and is not in the FOM.

A figure that a rival cannot give is left out, with a note in the run's
log, and every row on it then fails as not measured. That happens when Y
never crosses VDD/2 after an edge, when a pulse of VDD passes, and when an
access reads a wrong value. A run that ngspice cannot finish fails as a
whole.

Equal robustness
----------------

Every domino cell is held to one UNA band, 40 mV wide at tt, 1.2 V, 110 C.
A sweep of sizes first found the UNA that each topology can reach while Y
still crosses VDD/2 within 800 ps of CK rising at every study condition and
at both sign-off corners (finding F13). The sweep
(``benches/sizing/band.py``) draws and extracts each size in a scratch copy
of the project and runs the study bench on it. The tables give UNA at tt,
1.2 V, 110 C and the worst CK to Y over the 16 branches at the condition
that limits each cell, from one run of the sweep with the study bench of
commit 81115df. For the sizes that the cells keep, they agree with the
table under "Results".

.. list-table:: abwide_dmux8_x1 keeper, as the conventional 16:1
   :header-rows: 1

   * - MK w/l (um)
     - UNA (V)
     - Worst CK to Y (ps)
     - Where
   * - 0.30/0.48
     - 0.537
     - 407
     - ss, 1.08 V, 125 C
   * - 0.45/0.13
     - 0.677
     - 633
     - ss, 1.08 V, 125 C
   * - 0.49/0.13
     - 0.691
     - 735
     - ss, 1.08 V, 125 C
   * - 0.50/0.13
     - 0.696
     - 771
     - ss, 1.08 V, 125 C
   * - 0.51/0.13
     - 0.701
     - 815
     - ss, 1.08 V, 125 C

.. list-table:: abwide_smux16_x1 sizes (branch and M1 width in um)
   :header-rows: 1

   * - Branch, M1
     - Sites
     - UNA (V)
     - CK to Y at ss, 1.08 V, 125 C (ps)
     - CK to Y at ss, 1.2 V, -40 C (ps)
   * - 1.6, 4.0
     - 71
     - 0.780
     - 873
     - 1396
   * - 1.68, 6.0
     - 75
     - 0.776
     - 867
     - 1380
   * - 1.6, 6.0
     - 75
     - 0.780
     - 884
     - 1415

The split cell's lowest UNA is 0.776 V, and no size meets the 800 ps rule at
ss, 1.2 V, -40 C or at ss, 1.08 V, 125 C. Its branches pull A1 up as source
followers, so A1 reaches only about VDD less a threshold, and in the cold
M1 barely conducts. The 1.68 um size has its lkref replica at 1.68 um too.
The conventional cell's strongest working keeper gives 0.696 V. Above
0.50 um it misses 800 ps at ss, 1.08 V, 125 C. A keeper of 0.48 um length
wider than 0.9 um does not fit the PMOS row as one finger, so the sweep
goes up in width at 0.13 um.

The ranges do not overlap, so the band starts at the split cell's lowest
UNA: 0.776 V to 0.816 V at tt, 1.2 V, 110 C. abwide_smux16_x1 keeps its
sizes (1.6 um branches, 4.0 um M1), whose UNA of 0.780 V is in the band one
bisection step above its edge. The wider M1 would buy that step for four
more sites and an lkref replica at the widest that it can draw.
abwide_dmux8_x1 gets the 0.50/0.13 um keeper, its highest working UNA, and
misses the band by 80 mV. The spec rows ``conv16_una_band`` and
``smux16_una_band`` hold both cells to the band, and the first stands in
the pending list with its shortfall.

Results
-------

.. include:: study_table.rst

The table comes from the study benches of one ``signoff run`` and names it
in its first line. The FOM is in V / (uW ns^2). At tt, 110 C, where the band
is set, abwide_smux16_x1 has 0.813 of the conventional 16:1's FOM. Its UNA
is 12 % higher and its tp 12 % shorter, but it draws 1.8 times the energy
per access, because its clock inverter, its headers and the wide A nodes
switch in every cycle. At -40 C and at ss its delay grows faster than the
conventional cell's, and at ss, -40 C it takes 1396 ps from CK to Y against
571 ps. There it does not evaluate within the 1 ns window of the 2 ns cycle,
so it reads the wrong values in the energy run, and its energy and FOM are
not measured. The sg13g2_mux4_1 tree draws 3.5 to 3.9 times the
conventional cell's energy, because every select change moves its encoder
and a row of mux4 cells, and its FOM is 0.28 to 0.38 of the conventional
cell's.

The input drivers draw 77 to 83 fJ an access for every rival (``drive_fj``),
which is not in the FOM. At tt, 110 C the leakage is 7.9 nW (conventional),
16.9 nW (split) and 60.6 nW (tree) (``leak_nw``). The tree's energy per
access is at least 1,400 times its leakage energy over a cycle (row
``tree16_energy_over_leak``).

Misses
------

- The conventional 16:1 misses the robustness band by 80 mV (0.696 V
  against 0.776 V) at its strongest working keeper (pending row
  ``abwide:spec:conv16_una_band``).
- abwide_smux16_x1 misses the 800 ps evaluation rule at ss, 1.2 V, -40 C
  (1396 ps) and at ss, 1.08 V, 125 C (873 ps) at every size that the
  template holds (pending rows ``abwide:spec:smux16_tp_ss_cold`` and
  ``abwide:spec:smux16_tp_signoff``). Its energy, power and FOM at ss,
  -40 C are not measured, for the same reason.
- The tri-state and AND-OR rivals are not in the study yet, because
  abwide_buskeep and abwide_aomux4_x1 are not drawn.
