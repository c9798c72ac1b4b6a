Split domino mux (abwide_smux16_x1) and its bias cell (abwide_lkref)
======================================================================

abwide_smux16_x1 is a 16-input one-hot domino mux whose pull-down is split in
two halves of eight branches. Each half drives its own node, A1 or A2, and
that node lifts a small NMOS (M1 or M2) on the dynamic node DYN. The branches
work as source followers into the A nodes, so their sources sit above VSS
and the body effect cuts their off current. Tiny keepers MK1 and MK2 hold
the A nodes low against the branch leakage. Their gate VBK comes from one
abwide_lkref per block, which copies the off current of one half network
into a diode.

Operation
---------

While CK is low, MP precharges DYN, MR1 and MR2 hold A1 and A2 at VSS and the
headers MH1 and MH2 are off, so a selected branch whose data is already high
does not fight MR1. When CK rises, the clock inverter turns the headers on,
T1 and T2 rise to VDD and a selected branch with its data high pulls its A
node up to about VDD minus a threshold. M1 or M2 then discharges DYN and the
output inverter raises Y. Once Y has risen, nothing recharges DYN until CK
falls, so Y stays high whatever the inputs do. MKD, a long-channel PMOS,
holds DYN only against the off current of M1 and M2 while the clock is
stopped high.

In each branch the data device sits at T and the select device at A. With
the order reversed, an unselected branch whose data rises during evaluation
would connect its charged middle node to A1 (finding F8 of the design
review).

Devices
-------

The sizes are those of ``cells/abwide_smux16_x1.cdl`` and
``cells/abwide_lkref.cdl``. Every length not given is 0.13 um.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Between
     - W/L (um)
   * - MNC, MPC (clock inverter)
     - NMOS, PMOS
     - CK
     - drive CKB
     - 0.8, 1.4
   * - MP
     - PMOS
     - CK
     - VDD and DYN
     - 0.8
   * - MH1, MH2
     - PMOS header
     - CKB
     - VDD and T1, T2
     - 1.5
   * - MD0 to MD15
     - NMOS data device
     - D0 to D15
     - T1 (0 to 7) or T2 (8 to 15) and X0 to X15
     - 1.6
   * - MS0 to MS15
     - NMOS select device
     - S0 to S15
     - X0 to X15 and A1 (0 to 7) or A2 (8 to 15)
     - 1.6
   * - MR1, MR2
     - NMOS
     - CKB
     - A1, A2 and VSS
     - 0.3
   * - MK1A, MK1B, MK2A, MK2B
     - NMOS keeper
     - VBK
     - A1, A2 and VSS
     - 0.15/1.0 each
   * - M1, M2
     - NMOS
     - A1, A2
     - DYN and VSS
     - 4.0
   * - MKD
     - PMOS half keeper
     - Y
     - VDD and DYN
     - 0.15/2.0
   * - MNY, MPY (output inverter)
     - NMOS, PMOS
     - DYN
     - drive Y
     - 0.3, 1.2
   * - MRD0 to MRD7, MRS0 to MRS7 (lkref)
     - NMOS replica
     - VSS
     - VDD, XR0 to XR7 and VBK
     - 1.6
   * - MNR (lkref)
     - NMOS diode
     - VBK
     - VBK and VSS
     - 0.15/1.0
   * - MC (lkref)
     - thick-oxide PMOS capacitor
     - VBK
     - source, drain and body on VDD
     - 5.2/5.0

The keepers are drawn as two unit devices of the same width and length as
MNR, so the mirror ratio is exactly 2 and does not depend on the narrow-width
shift of the threshold. A 0.3 um keeper against a 0.15 um MNR gave a ratio of
1.3 in the same runs.

MC is a thick-oxide device because a thin-oxide capacitor with VDD across it
leaks through its gate. A 4 by 2 um sg13_lv_pmos with its gate at VBK and its
channel at VDD carried 0.45 nA of gate current at 25 C and 0.27 nA at -40 C,
against a replica current of 8 pA at tt, -40 C. That current flowed into VBK
and raised the keeper current 40 to 80 times above the replica. A thin NMOS
capacitor at VBK's few tens of millivolts is in depletion and gives only
about 2 fF/um2.

Sizing
------

The sizing rule is the evaluation itself: with one branch on, Y must cross
VDD/2 no later than 800 ps after CK rises, at the four study conditions (tt
and ss, 1.2 V, 110 C and -40 C) and at both sign-off corners. The runs below
are ``benches/sizing/smux16.py`` on the CDL, with the PDK's cornerMOSlv and
cornerMOShv models, 5 fF and one abwide_inv_x1 on Y, and VBK from one
abwide_lkref. CK to Y is measured with the select and data bits set during
precharge, for branch 0 (A1) and branch 15 (A2). Data to Y has D0 rising
300 ps after CK, so the difference between the two is the cost of the
clock inverter and the header (finding F6).

.. list-table:: CK to Y with one branch on, schematic
   :header-rows: 1

   * - Condition
     - CK to Y, A1 (ps)
     - CK to Y, A2 (ps)
     - D0 to Y (ps)
     - A1 peak (V)
   * - tt, 1.20 V, 110 C
     - 339.9
     - 339.9
     - 271.9
     - 0.711
   * - tt, 1.20 V, -40 C
     - 567.0
     - 567.0
     - 506.3
     - 0.618
   * - ss, 1.20 V, 110 C
     - 509.8
     - 509.8
     - 426.6
     - 0.648
   * - ss, 1.20 V, -40 C
     - 1097.3
     - 1097.3
     - 1023.3
     - 0.560
   * - tt, 1.20 V, 25 C
     - 429.2
     - 429.2
     - 365.4
     - 0.662
   * - ss, 1.08 V, 125 C
     - 759.3
     - 759.3
     - 657.2
     - 0.522

The cell misses the 800 ps rule at ss, 1.20 V, -40 C by 297 ps. There the
selected branch lifts A1 only to 0.56 V, so M1 works near its threshold and
discharges DYN slowly. MKD is not what holds it back: a 20 um long MKD made
the cell slower there (1465 ps against 1086 ps), because its gate loads Y.
The branch width is the strongest lever, and M1 helps less because its gate
loads A1. ``benches/sizing/smux16.py --sweep`` gives:

.. list-table:: CK to Y against branch and M1 width, schematic
   :header-rows: 1

   * - Branch (um)
     - M1, M2 (um)
     - ss, 1.20 V, -40 C (ps)
     - ss, 1.08 V, 125 C (ps)
   * - 0.6
     - 2.0
     - 1860.6
     - 1055.9
   * - 0.6
     - 4.0
     - 1784.1
     - 1058.0
   * - 1.0
     - 2.0
     - 1459.2
     - 897.7
   * - 1.0
     - 4.0
     - 1346.2
     - 863.1
   * - 1.6
     - 2.0
     - 1228.7
     - 814.4
   * - 1.6
     - 4.0
     - 1097.3
     - 759.3

The branches are drawn at 1.6 um, close to the 1.73 um that one diffusion
strip between the well tie and the NWell edge allows. A 2.0 um branch with
a 4 um M1 and a faster clock inverter reached about 1030 ps in the same kind
of run, so no size within the template meets the rule at ss, -40 C. On the
extracted cell the study bench measures 1396 ps there, and 873 ps at
slow_1p08V_125C (the study document, section "Equal robustness"). Both
misses stand as the pending rows ``abwide:spec:smux16_tp_ss_cold`` and
``abwide:spec:smux16_tp_signoff`` with the measured delays.

Clock stopped high
------------------

With CK held high for 1 us and every input low, the keepers must hold A1 and
A2 within 50 mV of VSS, and MKD must carry more than the off current of M1
and M2 with their gates at that level, at 125 C. The same bench gives:

.. list-table:: Clock stopped high for 1 us, schematic
   :header-rows: 1

   * - Condition
     - Highest A1, A2 (mV)
     - Lowest DYN (V)
     - Off current of M1 and M2 (nA)
     - MKD current (nA)
   * - tt, 1.20 V, 125 C
     - 17.8
     - 1.195
     - 33.5
     - 524
   * - ss, 1.08 V, 125 C
     - 9.7
     - 1.079
     - 3.6
     - 408

The off currents are read on a copy of M1 and M2 with the gate at the highest
A level of the run and the drain 0.1 V below VDD, and MKD's with its gate
low and the same drain level.

Keeper bias
-----------

VBK sits where the current of MNR equals the off current of the replica. The
mirror run forces A1 to the VBK level, so that each keeper sees the bias of
MNR, and compares the keeper current with the channel current that reaches
A1 through the eight select devices of half 1. MC is read at the VBK level
by a small-signal run on a copy of it.

.. list-table:: Mirror and bias, schematic
   :header-rows: 1

   * - Condition
     - VBK (mV)
     - Half-network current (pA)
     - Keeper current (pA)
     - Ratio
     - MC (fF)
   * - tt, 1.20 V, 110 C
     - 28.8
     - 1385
     - 2769
     - 2.00
     - 111.6
   * - tt, 1.20 V, -40 C
     - 17.3
     - 0.60
     - 1.19
     - 2.00
     - 113.5
   * - ss, 1.20 V, 110 C
     - 27.6
     - 151
     - 301
     - 2.00
     - 107.2
   * - ss, 1.20 V, -40 C
     - 14.0
     - 0.01
     - 0.03
     - 2.14
     - 108.9
   * - tt, 1.20 V, 25 C
     - 20.5
     - 34.5
     - 68.9
     - 2.00
     - 112.5
   * - ss, 1.08 V, 125 C
     - 29.3
     - 279
     - 558
     - 2.00
     - 105.2

These runs use ``gmin=1e-18``. With ngspice's default gmin of 1e-12 S the
second operating point of the mirror run at ss, -40 C did not converge, and
source stepping ended at a VBK of 1 mV instead of 14 mV.

The VBK range that the lkref bench holds the cell to is 5 mV to 50 mV at every
corner and at -40 C and 125 C. The level follows the temperature only
weakly, because MNR and the replica leak alike.

After extraction
----------------

The Liberty files come from the extracted netlists, with one abwide_lkref on
VBK in every run (see the characterisation document, section "Split domino
cell"). At the second slew and load of each table (0.06 ns and 4 fF for CK,
0.1 ns and 6 fF for the select and data pins, the entries that the Verilog
model takes) the committed Liberty gives these figures.

.. list-table:: abwide_smux16_x1 in the committed Liberty
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CK to Y, rising (ns)
     - 0.511
     - 0.931
   * - CK to Y, falling (precharge) (ns)
     - 0.294
     - 0.449
   * - S0 to Y, D0 to Y with CK high (ns)
     - 0.444, 0.451
     - 0.811, 0.819
   * - setup of a rising input before CK falls (ns)
     - 0.493 to 0.505
     - 0.904 to 0.915
   * - setup of a falling input after CK rises (ns)
     - -0.310 to -0.289
     - -0.536 to -0.494
   * - hold of a 1 after CK rises, before it may fall (ns)
     - 0.327 to 0.351
     - 0.636 to 0.684
   * - VBK pin capacitance (pF)
     - 0.0117
     - 0.0111

Extraction adds about 80 ps to CK to Y at the typical corner and 170 ps at
the slow one, so at slow_1p08V_125C the cell misses the 800 ps rule after
extraction although its schematic meets it (759 ps). The setup of a rising
input against the CK fall passes 0.9 ns there, so in a 2 ns cycle with a
1 ns evaluation window the selects and data must be set before CK rises.
Both misses stand in the pending list, with ss, -40 C.

abwide_smux16_x1 is 34.08 um wide (71 sites, 171.8 um2) and abwide_lkref
29.76 um (62 sites, 150.0 um2). Both stay under the 36 um tap pitch, so
neither needs its own ties.

Operating range
---------------

The library's operating range is the kit's five model corners, 1.08 to
1.32 V and -40 to 125 C. abwide_smux16_x1 does not work over all of it. The
grid gives CK to Y of the extracted cell with one branch on, the worst of its
16 branches, with VBK from one abwide_lkref and 5 fF and one abwide_inv_x1
on Y. It comes from one run of ``benches/sizing/band.py --grid`` (the range
bench ``smux16_eval``, which holds CK high for 2 ns) on the cells of commit
9918b00, which set the conventional cell's keeper to 0.32 um. "none" means that Y did not cross
VDD/2 within those 2 ns, and a cut marked "miss" is over 800 ps.

.. list-table:: CK to Y over the range
   :header-rows: 1

   * - Process, temperature
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - ss, -40 C
     - none, miss
     - 1419 ps, miss
     - 661 ps
   * - ss, 25 C
     - none, miss
     - 886 ps, miss
     - 510 ps
   * - ss, 125 C
     - 910 ps, miss
     - 564 ps
     - 396 ps
   * - sf, -40 C
     - none, miss
     - 880 ps, miss
     - 478 ps
   * - sf, 25 C
     - 1165 ps, miss
     - 604 ps
     - 382 ps
   * - sf, 125 C
     - 624 ps
     - 419 ps
     - 309 ps

In plain words, at the two slow-NMOS corners of the grid the cell works at
1.32 V at every temperature, at 1.2 V only at 125 C in ss and at 25 C and
125 C in sf, and at 1.08 V only at sf, 125 C. The grid does not cover tt, ff
and fs. The cell also misses 800 ps at 1.08 V at tt, -40 C and 25 C, and at
fs, -40 C. At tt, 1.08 V, -40 C it does not evaluate within the 1 ns that CK
is high in a 2 ns cycle, and at fs, 1.08 V, -40 C it reads a 1 wrongly in a
2 ns cycle when CK comes through a buffer. These three cuts come from runs of
the extracted cell outside the project's benches, with one branch on
(branches 0, 7, 8 and 15), VBK from one abwide_lkref, CK through
abwide_inv_x1 and abwide_buf_x4 with 20 fF of wire, and the grid's load on
Y. Below about 1.2 V the selected branch lifts A1 so little that M1 barely
conducts, and the cold makes it worse, because the branches' threshold
rises.

``signoff run signoff/abwide_range.toml`` holds the cell to the range rows.
It meets the hold rows at ff and fs, 1.32 V, 125 C (Y below 0.4 % of VDD in
both leaky input states), the precharge row at fs, 1.08 V, -40 C and the
evaluation row at sf, 1.08 V, 125 C (624 ps). It misses the evaluation rows
at sf and ss, 1.08 V, -40 C and their mismatch rows, which stand in the
pending list. The mismatch rows run four branches a sample (0, 7, 8 and 15,
the ends of each half) to keep their 60 samples inside the CI budget.

The sweep ``benches/sizing/band.py`` tried three sizes (1.6 um branches with
a 4.0 um M1, 1.68 um with 6.0 um and its replica at 1.68 um, 1.6 um with
6.0 um). All three miss the same conditions, ss, 1.2 V, -40 C (1380 to
1415 ps), slow_1p08V_125C (867 to 884 ps) and both cold range corners at
1.08 V, and meet the rest. The cell keeps the smallest of them.

Bench rows
----------

``signoff run`` holds both cells to the rows of the specification's limits
file, on the extracted netlists at both sign-off corners. The lkref bench
rows are VBK's level, the keeper mirror, settling after power-up and the kick
of sixteen cells. The split domino cases are in ``tests/cases/smux16``. The
figures below are the worst of the two corners in the run made on the
commit that added these cells.

.. list-table:: Extracted bench rows
   :header-rows: 1

   * - Row
     - Limit
     - Worst
   * - VBK level, -40 C to 125 C
     - 5 to 50 mV
     - 13.9 to 30.9 mV
   * - keeper current over the half-network off current at VBK
     - 1.4 to 2.6 (2 within 30 %)
     - 2.00
   * - VBK within 10 % of its level after power-up, -40 C
     - at most 500 ms
     - 263 ms (ss), 6.0 ms (tt)
   * - the same at 125 C
     - at most 100 us
     - 20.4 us
   * - kick on VBK, 16 cells evaluating on one lkref
     - at most 20 mV
     - 18.5 mV
   * - late data on seven charged middle nodes (Y peak)
     - at most 0.1 VDD
     - 0.005 VDD
   * - late S3 onto a charged X3 (Y peak, A1 peak)
     - 0.1 VDD, 0.3 V
     - 0.005 VDD, 0.097 V
   * - clock stopped high for 1 us at 125 C (Y peak)
     - at most 0.1 VDD
     - 0.005 VDD, with A1 and A2 at 18 mV at most
   * - D0 falling 100 ps after Y crosses VDD/2 (lowest Y)
     - at least 0.9 VDD
     - 0.939 VDD at typical, no value at slow

At the slow corner Y crosses VDD/2 894 ps after CK rises in the D0 case, so
D0 cannot fall 100 ps later before CK falls, and that row stays open with the
evaluation misses. The settling limits are ours, stated here. At -40 C the
replica carries femtoamperes, so VBK takes a quarter of a second to settle
from 0 V at the slow corner. The branch leakage that the keepers must sink
is as small there, but no run covers the A nodes during that time. The kick limit is met with 1.5 mV
to spare. Most of what is left comes from T1 and T2, whose long Metal1 lines
couple to the Metal2 track from below.
