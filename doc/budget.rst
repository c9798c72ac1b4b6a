CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, and we plan for 55.
Each stage of ``.ci/run`` prints its own wall time as ``== stage NAME: N s``.
The times below come from one run of ``.ci/run`` on a clean clone of commit
02e5c0d, with an empty HOME and limited to 2 cores by ``taskset -c 2,3``,
while the rest of the machine stood idle. The whole run took 45 minutes 33
seconds (2733 s), within the 55 minutes that we plan for.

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
     - 25
     - the venv with gdstk and pytest
   * - unit-tests
     - part of 3 min
     - 101
     - 795 tests, of which the study bench's, the characteriser's and the
       recheck's run ngspice
   * - views
     - 1 min
     - 1
     - GDS and LEF of the sixteen cells
   * - extraction
     - 2 min
     - 7
     - ``signoff extract`` on the sixteen cells
   * - liberty
     - 12 min
     - 975
     - both corners of the eleven cells with logic and the two without,
       two workers
   * - verilog
     - part of 1 min
     - 0
     - specify blocks from the committed typical Liberty
   * - signoff-range
     - part of 23 min
     - 174
     - the range rows of both domino cells, 60 mismatch samples each
   * - signoff
     - 23 min, with the study's 6
     - 1450
     - every check but routed, the recheck, drive, bus keeper, lkref,
       late-input and study benches, and the eight faults

The liberty stage took 975 s against 1434 s in the run of cde2d0f, although
it now characterises seven more cells. The domino cells' delay tables are
shared within each group of pins (see below), which took about 15 % off the
stage's CPU time in the local runs, and during the run of cde2d0f the other
six cores of the machine ran a characterisation and a full ``signoff run`` of
this change, which the run of 02e5c0d did not have. The same load is the
likeliest reason why cde2d0f took 3620 s, over the limit (unit tests 78 s,
liberty 1434 s, signoff-range 209 s, signoff 1875 s). We did not measure the
effect of that load apart. In the signoff stage the abutment of sixteen cells
took 142 s, the arcs 904 s and the spec rows 1159 s, and the eight faults
288 s, of which ``buskeep_doubled`` is new and runs the overdrive bench
twice.

A second run, on a clean clone of b3bd8d7, which differs from 02e5c0d only
in this document, took 3784 s, 63 minutes, over the limit: unit tests 102 s,
liberty 1076 s, signoff-range 220 s and signoff 2354 s. The rest of the
machine stood idle in both runs. Every check of the signoff stage took about
half as long again (arcs 1377 s against 904 s, spec rows 1926 s against
1159 s), and we have not found why. Two runs of the same work on this machine
thus differ by about 40 %, so CI has no margin against the limit and its
signoff stage must shrink.

The range rows take a configuration of their own. Of their 132 runs, 120 are
mismatch samples, one transient of 24 ns (conventional cell) or 12 ns (split
cell) each, and every one of the split cell's 60 samples runs to its end,
because none evaluates. The study has no
stage of its own, because ``signoff run`` runs its benches among the other
spec rows. The slice stage does not exist yet, so its budget line (8
minutes) is not measured, and routed stops at once because there is no
routed block.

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
searches. The counts include the leakage states' transient (one a cell).
Local runs of the whole stage, with no other load on the machine: 42.3 CPU
minutes for the four cells of 49bb2c6 (8 workers, 5.8 minutes), 41.8 CPU
minutes with each leakage state reached by a transient (8 workers, 5.5
minutes), and 35.5 CPU minutes for all eleven cells with shared delay tables
(6 workers, 372 s, while two more cores ran CI).
