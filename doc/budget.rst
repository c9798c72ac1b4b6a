CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, and we plan for 55.
Each stage of ``.ci/run`` prints its own wall time as ``== stage NAME: N s``.
The times below come from one run of ``.ci/run`` on a clean clone of commit
5fa2f22, with an empty HOME and limited to 2 cores by ``taskset -c 2,3``. The
whole run took 10 minutes 41 seconds.

.. list-table::
   :header-rows: 1

   * - Stage
     - Planned on 2 cores
     - Measured (s)
     - What it runs now
   * - apt-packages
     - part of 3 min
     - 1
     - nothing was missing on this machine, so apt-get was not called
   * - python-packages
     - part of 3 min
     - 25
     - the venv with gdstk and pytest
   * - unit-tests
     - part of 3 min
     - 13
     - 339 tests
   * - views
     - 1 min
     - 0
     - GDS and LEF of the seven cells
   * - extraction
     - 2 min
     - 5
     - ``signoff extract`` on the seven cells
   * - liberty
     - 12 min
     - 411
     - both corners of abwide_inv_x1, abwide_tinv_x2 and abwide_dmux8_x1,
       two workers
   * - verilog
     - part of 1 min
     - 0
     - specify blocks from the committed typical Liberty
   * - signoff
     - 23 min
     - 187
     - every check but routed, the two recheck benches at both corners and the
       two faults

The study and slice stages do not exist yet, so their budget lines (6 and 8
minutes) are not measured. Routed stops at once because there is no routed
block.

The table above predates abwide_smux16_x1 and abwide_lkref. With them, a
local run with 8 workers on the commit that added them used 51 CPU minutes
in the Liberty stage (6.7 minutes of wall time) and 37 CPU minutes in
``signoff run`` (10.7 minutes, with ``-j 7``, on a Liberty of the same
cells made a few changes earlier). Spread over 2 cores, that is about 26 and
19 minutes, so the Liberty stage passes its 12 minute line by
far and the whole run comes close to the 55 minutes that we plan for. The
stage times of the 2-core CI run are printed in its log.

Liberty stage
-------------

The characteriser runs these transients at each corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Transients a corner
     - Of which in constraint searches
   * - abwide_inv_x1
     - 52
     - 0
   * - abwide_tinv_x2
     - 122
     - 0
   * - abwide_dmux8_x1
     - 812
     - 160
   * - abwide_smux16_x1
     - 1,344
     - 320

A search takes 10 transients (two ends and 8 bisection steps). Both domino
cells search their checks on the two ends of each group of eight pins only
and share the values within the group, which keeps abwide_dmux8_x1 to 16
searches and abwide_smux16_x1 to 32 (the characterisation document,
sections "Domino timing" and "Split domino cell"). The domino cells'
transients are the longest of the library, because they settle for 1.1 and
1.35 ns after each edge and hold CK high for 1.5 ns in their searches. In a
local run with 7 workers, on the commit that shared the checks of
abwide_dmux8_x1, the stage used 32 CPU minutes in 5.4 minutes.
