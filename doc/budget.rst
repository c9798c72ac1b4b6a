CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, and we plan for 55.
Each stage of ``.ci/run`` prints its own wall time as ``== stage NAME: N s``.
The times below come from one run of ``.ci/run`` on a clean clone of commit
9dc075c, with an empty HOME and limited to 2 cores by ``taskset -c 2,3``. The
rest of the machine stood nearly idle (short OpenSTA queries and a few reads
of the results). The whole run took 61 minutes 5 seconds (3665 s), over the
limit.

.. list-table::
   :header-rows: 1

   * - Stage
     - Planned on 2 cores
     - Measured (s)
     - What it runs now
   * - apt-packages
     - part of 3 min
     - 0
     - nothing was missing on this machine, so apt-get was not called
   * - python-packages
     - part of 3 min
     - 19
     - the venv with gdstk and pytest
   * - unit-tests
     - part of 3 min
     - 88
     - 861 tests, of which the study bench's, the characteriser's and the
       recheck's run ngspice
   * - views
     - 1 min
     - 0
     - GDS and LEF of the sixteen cells
   * - extraction
     - 2 min
     - 8
     - ``signoff extract`` on the sixteen cells
   * - liberty
     - 12 min
     - 859
     - both corners of the eleven cells with logic and the two without,
       two workers
   * - verilog
     - part of 1 min
     - 0
     - specify blocks from the committed typical Liberty
   * - slice-mixed, slice-split
     - 8 min
     - 175 and 246
     - ORFS on the two variants of the slice, one after the other, with two
       threads each. Yosys, the figures, the second OpenSTA run and the
       testbench on the routed netlist add a few seconds
   * - signoff-range
     - part of 23 min
     - 201
     - the range rows of both domino cells, 60 mismatch samples each
   * - signoff
     - 23 min, with the study's 6
     - 2065
     - every check, routed included, the recheck, drive, bus keeper, lkref,
       late-input and study benches, and the eight faults

The slice stays within its 8 minutes (421 s for both variants). Of the split
variant's 246 s, the detailed router took 137 s and the final report
53 s, most of it OpenROAD's IR drop analysis, which needs the power of
every instance and takes about 3 s for one abwide_smux16_x1. The flow no
longer runs that analysis after this run (``flow/platform/config.mk``);
signoff's block checks are to judge IR drop.

The run is over the limit because the signoff stage took 2065 s against
1450 s in the run of 02e5c0d: arcs 1365 s against 904 s and spec 1754 s
against 1159 s, for the same rows. The routed check took 190 s beside them.
The same work differed by about 40 % between two quiet runs before (02e5c0d
and b3bd8d7, 2733 s and 3784 s), and this run lies between them, so CI on
this machine still has no margin against the limit, and its signoff stage
must shrink. The CI record of the previous landing gives 1330 s on its
machine.

The range rows take a configuration of their own. Of their 132 runs, 120 are
mismatch samples, one transient of 24 ns (conventional cell) or 12 ns (split
cell) each, and every one of the split cell's 60 samples runs to its end,
because none evaluates. The study has no
stage of its own, because ``signoff run`` runs its benches among the other
spec rows.

Liberty stage
-------------

The characteriser runs these transients at each corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Transients a corner
     - Of which in constraint searches
   * - abwide_inv_x1
     - 53
     - 0
   * - abwide_buf_x4
     - 53
     - 0
   * - abwide_or2_x1
     - 109
     - 0
   * - abwide_tiehi, abwide_tielo
     - 1 each
     - 0
   * - abwide_tinv_x2
     - 123
     - 0
   * - abwide_tinv_x4
     - 123
     - 0
   * - abwide_buskeep
     - 2
     - 0
   * - abwide_aomux4_x1
     - 613
     - 0
   * - abwide_dmux8_x1
     - 490
     - 160
   * - abwide_smux16_x1
     - 865
     - 320

A search takes 10 transients (two ends and 8 bisection steps). Both domino
cells search their checks on the two ends of each group of eight pins only
and share the values within the group, which keeps abwide_dmux8_x1 to 16
searches and abwide_smux16_x1 to 32 (the characterisation document,
sections "Domino timing" and "Split domino cell"). Their delay tables are
shared the same way, so only the end pins' arcs are simulated. The domino
cells' transients are the longest of the library, because they settle for
1.1 and 1.35 ns after each edge and hold CK high for 1.5 ns in their
searches. The counts include the leakage states' transient (one a cell),
but not the points that run again because their output had not settled (the
characterisation document, section "Grids"). In the run that wrote the
committed files those were 88 more transients at typ_1p20V_25C, in
abwide_aomux4_x1 and the two three-state inverters, and 353 at
slow_1p08V_125C, 228 of them in abwide_aomux4_x1.
Local runs of the whole stage, with no other load on the machine: 42.3 CPU
minutes for the four cells of 49bb2c6 (8 workers, 5.8 minutes), 41.8 CPU
minutes with each leakage state reached by a transient (8 workers, 5.5
minutes), and 35.5 CPU minutes for all eleven cells with shared delay tables
(6 workers, 372 s, while two more cores ran CI).
