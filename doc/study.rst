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
A sweep of sizes first finds the UNA that each topology reaches while it
still meets the working rule: Y crosses VDD/2 within 800 ps of CK rising,
with one branch on, at the four study conditions, at both sign-off corners
and at the range corners sf, 1.08 V, -40 C and 125 C and ss, 1.08 V, -40 C,
and at sf and ss, 1.08 V, -40 C in every one of 30 mismatch samples
(findings F13, F16 and F18). Only a size that meets the rule everywhere sets
the band or enters it (finding F19). The sweep (``benches/sizing/band.py``)
draws and extracts each size in a scratch copy of the project, runs the
study bench on it for UNA and the study conditions, and runs the range
benches of ``signoff/abwide_range.toml`` for the rest. The figures below come
from sweep runs on the sources of commit 6e013a0, before the conventional
cell was re-sized. The range columns of the split cell are read from the
range benches' own tables in those runs, because the sweep's reader then
took a run with no rise for a delay of zero, which the committed reader
refuses.

.. list-table:: abwide_dmux8_x1 sizes, as the conventional 16:1 (UNA) and alone (range corners)
   :header-rows: 1

   * - MK w/l (um), MF (um)
     - UNA (V)
     - CK to Y, sf, 1.08 V, -40 C (ps)
     - Worst of 30 samples there (ps)
     - Works
   * - 0.30/0.13, 1.2
     - 0.626
     - 407
     - 549
     - yes
   * - 0.32/0.13, 1.2
     - 0.630
     - 443
     - 642
     - yes
   * - 0.34/0.13, 1.2
     - 0.640
     - 490
     - 801
     - no
   * - 0.36/0.13, 1.2
     - 0.645
     - 554
     - 1186
     - no
   * - 0.36/0.13, 1.8
     - 0.626
     - 456
     - 728
     - yes
   * - 0.38/0.13, 1.8
     - 0.635
     - 511
     - 997
     - no

.. list-table:: abwide_smux16_x1 sizes (branch and M1 width in um)
   :header-rows: 1

   * - Branch, M1
     - Sites
     - UNA (V)
     - slow_1p08V_125C (ps)
     - ss, 1.2 V, -40 C (ps)
     - sf and ss, 1.08 V, -40 C
   * - 1.6, 4.0
     - 71
     - 0.780
     - 873
     - 1396
     - no rise within 2 ns
   * - 1.68, 6.0
     - 75
     - 0.776
     - 867
     - 1380
     - no rise within 2 ns
   * - 1.6, 6.0
     - 75
     - 0.780
     - 884
     - 1415
     - no rise within 2 ns

abwide_smux16_x1 has no working size, so it does not work as a library
cell over the range and does not set the band. Its branches pull A1 up as
source followers, so A1 reaches only about VDD less a threshold, and with
slow NMOS in the cold M1 barely conducts. It keeps its smallest size (1.6 um
branches, 4.0 um M1), and the study reports it there, marked as outside the
rule. Its UNA of 0.780 V lies 150 mV above the band.

The conventional cell alone has working sizes, so the band is the top 40 mV
of its working range. The strongest working keeper, 0.32/0.13 um, has the
highest working UNA, 0.6305 V in the study run below, and the band is
0.5905 V to 0.6305 V at tt, 1.2 V, 110 C. abwide_dmux8_x1 takes that keeper.
The earlier 0.50/0.13 um keeper reached 0.696 V but never evaluated at sf,
1.08 V. UNA moves little with MK at this size, because the noise opens all
eight branches at once: halving MK to 0.16 um lowers UNA only to 0.584 V,
which the fault ``keeper_halved`` holds below the band. A wider foot speeds
evaluation and lets noise through in about equal measure. The conventional
cell's document gives the whole sweep.

Results
-------

.. include:: study_table.rst

The table comes from the study benches of one ``signoff run`` and names it
in its first line. The FOM is in V / (uW ns^2). abwide_smux16_x1 does not
work over the range, so its rows stand outside the rule and are not at equal
robustness: its UNA is 0.780 V at tt, 110 C against the band's 0.5905 to
0.6305 V. At tt, 110 C it has 0.368 of the conventional 16:1's FOM on its own
energy and 0.386 with the pins'. Its UNA is 24 % higher, but its tp is 25 %
longer and it draws 2.1 times the energy per access, because its clock
inverter, its headers and the wide A nodes switch in every cycle. At ss,
-40 C it takes 1396 ps from CK to Y, beyond the 1 ns evaluation window of
the 2 ns cycle, so it reads wrong values in the energy run and has no
energy or FOM there.

The pins' energy is 12.7 fJ an access for the conventional 16:1, 22.1 fJ for
the split cell, whose 1.6 um branch gates sit on all 32 inputs, and 24.2 fJ
for the tree at tt, 110 C (finding F17). Counting it moves the split cell's
and the tree's FOM slightly toward the conventional cell's, because their
own energy is larger. The sg13g2_mux4_1 tree draws 4.5 to 4.8 times the
conventional cell's own energy, because every select change moves its
encoder and a row of mux4 cells, and its FOM is 0.12 to 0.14 of the
conventional cell's on its own energy.

The pins' energy is measured as VDD times the charge that flows into every
S, D and CK pin while it rises, summed over the 16 accesses and divided by
16. A zero-volt source between each driver and its pin reads that current,
which is integrated from the start of each rising edge to 875 ps after its
centre, where CK next starts to rise. The input drivers' own energy stays
out of both FOMs, although ``drive_fj`` (77 to 83 fJ an access for every
rival) still contains the pins' charge. The tree's energy per access is at
least 1,400 times its leakage energy over a cycle (row
``tree16_energy_over_leak``).

Misses
------

- abwide_smux16_x1 has no working size. It misses the 800 ps evaluation
  rule at ss, 1.2 V, -40 C (1396 ps) and at slow_1p08V_125C (873 ps) in the
  study bench, and does not evaluate within 2 ns at sf and ss, 1.08 V,
  -40 C (pending rows ``abwide:spec:smux16_tp_ss_cold``,
  ``abwide:spec:smux16_tp_signoff`` and the ``abwide_range`` evaluation
  rows). Its UNA of 0.780 V lies 150 mV above the band, and its band row
  stands in the pending list. Its energy, power and FOM at ss, -40 C are not
  measured.
- The tri-state and AND-OR rivals are not in the study yet, because
  abwide_buskeep and abwide_aomux4_x1 are not drawn.
