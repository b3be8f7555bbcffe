Run-time budget
===============

CI must end within 60 minutes on a 2-core machine. About 15 minutes go to make, the unit tests and fm_cells, and the rest to the macro short form, which is held to 80 CPU-minutes of ngspice with its planted faults included. Each step that adds a bench enters its cost here, measured on the extracted netlist.

Every figure below says where it was measured. A line that reads "not measured yet" has no figure behind it.

CI wall time
------------

.ci/run stops make test when the 60-minute limit comes close, and prints its own wall time at the end.

.. list-table::
   :header-rows: 1

   * - Machine
     - Commit
     - Wall time of .ci/run
   * - 2 cores
     -
     - not measured yet
   * - 8 cores
     -
     - not measured yet

Sign-off run costs
------------------

signoff 1.6c, on a machine with 8 cores and 24 GB (MemTotal 24729968 kB), uncommitted work tree, ``-j 2``:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall
     - CPU (user + sys)
     - Verdict
     - What ran
   * - fm_tcam16x16_ci
     - 0.44 s
     - 1.3 s
     - SIGNOFF OPEN
     - lock passed. spec stopped at the missing bench decks, and drc, lvs, pex and lef were not applicable because no cell has a layout. No simulation was run.
   * - fm_tcam16x16
     - 0.42 s
     - 1.3 s
     - SIGNOFF OPEN
     - as for fm_tcam16x16_ci
   * - fm_cells
     - not measured yet
     - not measured yet
     -
     -

These figures only show that the configurations and signoff/pending are read. They say nothing about the cost of the macro, which starts with the first bench in step 7.

CPU-minutes per corner of each bench on the extracted macro:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time per corner (short deck)
     - CPU-minutes per corner
   * - search
     - 20 ns
     - not measured yet
   * - margin
     - 8 ns
     - not measured yet
   * - energy
     - 45 ns
     - not measured yet
   * - wake
     - 55 ns
     - not measured yet
   * - pattern
     - 80 ns (CI), about 250 ns (whole form)
     - not measured yet

Planted faults each re-run their row at every corner of their configuration, on max(1, j / faults) cores, after the other checks.

- Planted faults, CPU-minutes in the short form: not measured yet.
- Whole form at ``-j 4`` on 8 cores: not measured yet.

ngspice rate
------------

These rates set the cost of every macro bench. They are measured on the extracted tile of fm_cells and later on the extracted macro.

- Model loading: not measured yet.
- Seconds per simulated ns: not measured yet.
- Memory per device: not measured yet.
