CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, and we plan for 55.
Each stage of ``.ci/run`` prints its own wall time as ``== stage NAME: N s``.
The times below come from one run of ``.ci/run`` on a clean clone of commit
6180af4, with an empty HOME and limited to 2 cores by ``taskset -c 0,1``. The
whole run took 51 s.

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
     - 18
     - the venv with gdstk and pytest
   * - unit-tests
     - part of 3 min
     - 2
     - 97 tests
   * - views
     - 1 min
     - 1
     - GDS and LEF of the seven cells
   * - signoff
     - 23 min
     - 30
     - drc, abutment, lvs, pex, lef, original, rebuilt and the one fault

The extraction, Liberty, study and slice stages do not exist yet, so their
budget lines (2, 12, 6 and 8 minutes) are not measured. In the signoff stage,
logic, liberty and arcs stop at once because there is no Liberty file, and
routed stops because there is no routed block, so the 30 s does not include
the simulations that those checks will run.
