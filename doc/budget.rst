CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, and we plan for 55.
Each stage of ``.ci/run`` prints its own wall time as ``== stage NAME: N s``.
The times below come from one run of ``.ci/run`` on a clean clone of commit
81115df, with an empty HOME and limited to 2 cores by ``taskset -c 2,3``. The
whole run took 32 minutes 38 seconds.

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
     - 13
     - the venv with gdstk and pytest
   * - unit-tests
     - part of 3 min
     - 34
     - 596 tests; the study bench's tests, which run ngspice, added about 16 s
   * - views
     - 1 min
     - 0
     - GDS and LEF of the nine cells
   * - extraction
     - 2 min
     - 3
     - ``signoff extract`` on the nine cells
   * - liberty
     - 12 min
     - 873
     - both corners of abwide_inv_x1, abwide_tinv_x2, abwide_dmux8_x1 and
       abwide_smux16_x1, two workers
   * - verilog
     - part of 1 min
     - 0
     - specify blocks from the committed typical Liberty
   * - signoff
     - 23 min, with the study's 6
     - 1035
     - every check but routed, the recheck, lkref, late-input and study
       benches, and the six faults

The study has no stage of its own, because ``signoff run`` runs its benches
among the other spec rows. Its 14 runs (three rivals at four conditions,
and the delays of the two domino rivals at the slow sign-off corner) took
704 s of single-threaded time in the run above, which is 5.9 minutes on 2
cores, within the 6 minutes planned. The two faults that the study catches
took 9 s each, because the faulty cells never evaluate and the bench stops
after its first delay run. The liberty stage still misses its 12 minutes by
2.6 minutes. The slice stage does not exist yet, so its budget line (8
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
