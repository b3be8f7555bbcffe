Run-time budget
===============

CI must end within 60 minutes on a 2-core machine. About 15 minutes go to make, the unit tests and fm_cells, and the rest to the macro short form, which is held to 80 CPU-minutes of ngspice with its planted faults included. Each step that adds a bench enters its cost here, measured on the extracted netlist.

Every figure below names the run that made it. A line that reads "not measured yet" has no figure behind it.

CI wall time
------------

.ci/run stops make test when the 60-minute limit comes close, and prints its own wall time at the end. The runs below were made on clean clones with an empty HOME. The 2-core runs were pinned to two cores with ``taskset -c 0,1``, which sets SIGNOFF_JOBS to 2.

.. list-table::
   :header-rows: 1

   * - Commit
     - Machine
     - Wall time of .ci/run
     - What ran
   * - 02d0880
     - 8 cores, 24 GB
     - 9 s
     - make, 67 unit tests, fm_cells with three tiles (SIGNOFF PASS), fm_tcam16x16_ci (SIGNOFF OPEN)
   * - 02d0880
     - 2 cores of the same machine
     - 15 s (23 s CPU)
     - the same
   * - 8126c2b
     - 2 cores of the same machine
     - 34 s (50 s CPU)
     - make, 234 unit tests, the second simulation, fm_cells with seven cells and two benches (SIGNOFF OPEN on the three listed misses of the word bench), fm_tcam16x16_ci with the sense amplifier (SIGNOFF OPEN)
   * - cc59cd8
     - 2 cores of the same machine (``taskset -c 2,3``), another simulation running on other cores for the first 4 minutes
     - 9 min 21 s
     - make, 295 unit tests, the second simulation, fm_cells with eight cells and the word, bias and bias_dc benches under the array load (spec 509 s, SIGNOFF OPEN on the listed misses), fm_tcam16x16_ci with the sense amplifier and fm_bias (SIGNOFF OPEN)
   * - 9823b5c
     - 2 cores of the same machine (``taskset -c 0,1``), the device figures and other runs on the other cores
     - 15 min 47 s (26 min 52 s CPU)
     - make, 301 unit tests, the second simulation, fm_cells with eight cells and the word, bias, bias_dc and bias_step benches (spec 679 s, SIGNOFF OPEN on the listed misses) and its two planted faults (226 s), fm_tcam16x16_ci (SIGNOFF OPEN)
   * - ff724f8
     - 2 cores of the same machine (``taskset -c 0,1``), three other sessions building and simulating on the machine, unpinned
     - 20 min 15 s (33 min 49 s CPU)
     - make, 390 unit tests, the second simulation, the taps check, fm_cells with nine cells and the four benches (spec 759 s, SIGNOFF OPEN on the listed misses) and its three planted faults (287 s), fm_tcam16x16_ci (SIGNOFF OPEN)
   * - e79cfd7
     - 2 cores of the same machine (``taskset -c 0,1``), the replica bench's 29-corner run on the other six
     - 25 min 16 s (44 min 33 s CPU)
     - make, 421 unit tests, the second simulation, the taps check, fm_cells with twelve cells and five benches (spec 1098 s, SIGNOFF OPEN on the listed misses) and its three planted faults (294 s), fm_tcam16x16_ci (SIGNOFF OPEN)
   * - da0f5be
     - 2 cores of the same machine (``taskset -c 0,1``), nothing else running
     - 24 min 20 s (42 min 26 s CPU)
     - the same as e79cfd7 (spec 1030 s, faults 310 s); the replica bench is most of the growth since ff724f8
   * - 5d59008
     - 2 cores of the same machine (``taskset -c 0,1``), a whole signoff run of fm_cells and make replica-spread on the other six
     - 38 min 53 s (69 min 8 s CPU)
     - make, 447 unit tests, the second simulation, the taps check, fm_cells with thirteen cells and five benches (spec 1386 s, SIGNOFF OPEN on the listed misses) and its five planted faults (767 s, the escape of replica_delay_short listed), fm_tcam16x16_ci with fm_mloff_delay (SIGNOFF OPEN)
   * - b27cb5a
     - 2 cores of the same machine (``taskset -c 0,1``), nothing else running
     - 34 min 42 s
     - the same as 5d59008
   * - f7a8801
     - 8 cores of the same machine, unpinned
     - 17 min 59 s
     - the same as 5d59008

Sign-off run costs
------------------

signoff 1.6c, commit 8126c2b, pinned to two cores, ``-j 2``:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall
     - CPU (user + sys)
     - Verdict
     - What ran
   * - fm_cells
     - 24.3 s
     - 45.2 s
     - SIGNOFF OPEN
     - drc, lvs and pex of seven cells, the cell bench on fm_tcam_tile and the word bench on fm_word at three corners, the ml_sl_short fault, three rebuilt files
   * - fm_tcam16x16_ci
     - 3.2 s
     - 4.2 s
     - SIGNOFF OPEN
     - lock, drc, lvs and pex of fm_ml_sense; spec stops at the missing macro bench decks and no simulation runs

CPU-minutes per corner of each bench:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time per corner
     - CPU per corner
   * - cell (fm_cells, extracted fm_tcam_tile)
     - 206 ns
     - 4.8 s
   * - word (fm_cells, extracted fm_word, 302 devices), the first bench with the resistor reference
     - 17 ns
     - 3.5 s (1.0 s of model loading, 0.14 to 0.15 s per simulated ns, 263 MB), the same at all three corners
   * - word (fm_cells, extracted fm_word, fm_bias and the 17 sense amplifiers of the array load)
     - 17 ns
     - 49.6 s of CPU, 52 s wall, 1.14 GB at tt_nom
   * - bias (fm_cells, extracted fm_bias and 19 sense amplifiers)
     - an operating point and three runs of 84 ns
     - 209 s of CPU, 211 s wall, 0.97 GB at tt_nom
   * - bias_dc (the same netlist)
     - three operating points
     - 17.7 s of CPU, 18.5 s wall, 0.98 GB at tt_nom
   * - bias_step (the same netlist, commit 52d2d36)
     - an operating point and 100 ns
     - 79.7 s of CPU, 80.5 s wall, 1.19 GB at tt_nom (ngspice alone on one core, its deck and netlist from the corner sweep)
   * - sl_driver (fm_cells, three extracted fm_sl_driver and three extracted fm_sl_column, work tree of commit 4721627)
     - 33 ns
     - 303, 309 and 298 s of CPU and 1.14 GB at tt_nom, ss_1v62_m40c and sf_1v62_125c (``signoff sim``, the three corners at once on the 8-core machine); about 15 CPU-minutes for fm_cells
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

Corner sweep
------------

``make word-corners`` runs ``signoff run signoff/fm_word_corners.toml --only spec -j 4``, the word bench on the extracted fm_word at the 21 corners and the eight crossings. It is not part of make test. We ran it once on the work tree on top of commit 7038577 (our uncommitted changes to the tools, tests, Makefile, device figures, notes and the two new corner files, with lib, cells, benches and xschem as committed), with signoff 1.6c on the 8-core machine while other simulations ran on it (load average 4.6 at the start and 6.9 at the end):

.. list-table::
   :header-rows: 1

   * - Wall
     - CPU (user + sys)
     - Runs
     - ngspice time per run
     - Peak memory
     - Verdict
   * - 102 s (spec 101 s, extraction included)
     - 369 s
     - 29
     - 10.0 to 13.6 s
     - 269 MB
     - SIGNOFF FAIL on word_tml, word_trip and word_v1mm, which no pending row lists for this configuration

A run takes about three times the 3.5 s of the word bench above. The tt_nom deck of the sweep, run again alone with signoff's start-up file and one thread, took 9.9 s at a load average of 4.2. The unchanged tile deck of the device figures was 2.5 times slower than in its earlier measurement in the same hours, so we put most of the difference on the load. The sweep has not been measured on an idle machine.

The three bench costs above are the tt_nom decks of commit dc46b84's sweep, run again with plain ngspice-45, one thread and signoff's start-up file, under ``/usr/bin/time``, on the 8-core machine with two other simulations running. The array load puts each word and bias run at about 270 devices and 8,500 resistors. Together they add about 14 CPU-minutes to fm_cells at its three corners.

With the bias benches, ``make word-corners`` at ``-j 7`` took about 27 minutes of wall time on commit dc46b84 (the word, bias and bias_dc benches at 29 corners), and the bias bench is most of it.

``make word-corners WORD_CORNERS_JOBS=8`` took 42 minutes of wall time on commit f642a9c (word, bias, bias_dc and bias_step at 29 corners). ``signoff sim`` of bias_dc alone at the 29 corners took 74 s wall and 6.5 CPU-minutes at ``-j 7``, and ``make replica-spread`` (the word bench at three corners with 20 mismatch samples each, 63 runs) about 8 minutes at ``-j 6``, both on the work tree of the commit that follows f642a9c.

Planted faults each re-run their row at every corner of their configuration, on max(1, j / faults) cores, after the other checks. The ml_sl_short fault of fm_cells re-runs lvs only and takes about 1 s. The faults of the macro short form and the whole form at ``-j 4`` are not measured yet.

Taps check and test array
-------------------------

``make check-taps`` checks nine blocks one after the other, one Magic each, and took 22 s of wall time and 21 s of CPU on the work tree of commit ff724f8 (8-core machine, other runs going). fm_bias is 11 s of it, fm_test_array 2.6 s and fm_word 2.0 s. The Magic unit tests of the tiler and the check add about 5 s to ``make unit``.

fm_test_array adds one cell to the drc, lvs and pex checks of fm_cells and no bench. DRC and LVS of all nine cells took 13 s and 6 s of wall time at ``-j 4`` on the same work tree. The fault tap_strip_deleted rebuilds the layouts in its copy and runs ``make check-taps``. With the clean run of the same command that signoff makes first, it took 46 s of wall time in the faults check at ``-j 4``, on the work tree of commit ff724f8.

Replica bench
-------------

The replica bench draws two extracted words, the replica word, the delay line and the gate on fm_bias, with 14 sense amplifiers of load, over 11.5 ns. With the 80-leg replica and the six-cell line of commit 6260685 its tt_nom run took 207 s of ngspice time (195 s of analysis) and about 1.8 GB, one of seven runs on the 8-core machine. Ten replica runs and six word and bias runs at once ran the machine out of its 23 GB, and the kernel killed six of them, so the corner sweep is held to seven replica runs at a time. At the three CI corners the bench adds about 9 CPU-minutes to fm_cells (207, 153 and 182 s of ngspice at tt_nom, ss_1v62_m40c and sf_1v62_125c in the same sweep), and each of its two planted faults (replica_delay_short and replica_delay_short_margin) about the same again, since a fault re-runs its row at every corner: about 27 CPU-minutes in all.

The run at the 21 corners and the eight crossings (``signoff sim signoff/fm_word_corners.toml replica --corner X``, one call per corner, seven at a time) took 34 minutes of wall time on commit 6260685, with the 29 runs of the fault's copy sharing the seven slots.

Search-line driver bench
------------------------

The bench's first tt_nom run on the extracted cells did not end within signoff's 30 minutes. Each driver's VDDP and each line of column C were then read through a 0 V meter in series with a source, and with the columns' storage set by .ic ngspice took about 25 Newton iterations a time step, about 1 s each. Reading every current at its own source brought the run to 5 minutes (3 iterations a step on a copy of the deck with the columns alone). The bench has no planted fault, so it adds only its three corners to fm_cells.

``signoff sim signoff/fm_word_corners.toml sl_driver -j 6`` at the 29 corners took 24 minutes of wall time on commit bb005be, pinned to six cores of the 8-core machine while .ci/run ran on the other two.

Sizing and second simulation
----------------------------

- ``make figures`` (tools/figures.tcl: 7 decks at 21 corners and 40 mismatch samples, 187 ngspice runs) took 37 s wall and 294 s CPU at ``-j 8`` on commit 92d9ba9, and 139 s wall (278 s CPU) at ``-j 2`` pinned to two cores on commit 7d0c641. It is not part of make test, because doc/figures/devices.tsv is committed. The run at ``-j 2`` gave exactly the committed table.
- With the eight crossings, tools/figures.tcl makes 243 ngspice runs (7 decks at 29 corners and the 40 mismatch samples). ``tclsh tools/figures.tcl -j 4`` took 211 s wall and 844 s CPU on the work tree on top of commit 7038577, on the 8-core machine while other simulations kept about four cores busy. Its 21 corners of the whole form came out exactly as in the committed table before.
- With the ramp deck on 18 drawn sense amplifiers (to 4.5 ns) and the cellpair deck, tools/figures.tcl makes 261 deck runs and the 40 mismatch runs: 350 s wall and 2720 s CPU at ``-j 8`` on the idle 8-core machine, for the table of commit f642a9c (ramp 31.6 s, tile 22.3 s, cellpair 22.0 s and tsa 13.1 s a corner). On two cores that is about 23 minutes.
- tools/size_ml.tcl took under 2 s with the model of commit 7d0c641. With the mended model (a time-stepped 1-bit-mismatch line for each corner, leg count and sense width) it takes 22 s on one core at commit f642a9c, with the predictions kept per line while the chooser runs; without that memo it took about 4 minutes. make runs it when its inputs change, and CI runs it once.
- ``make sim`` took 5.5 s with one deck. At commit f642a9c it runs three: the tile deck (36 ns), the current after the kick on the extracted fm_bias and the array load (1.5 ns, 1.0 GB) and the fingered-wrapper check, 23.4, 25.2 and 0.4 s of plain ngspice-45 while a corner sweep kept the other cores busy, and 52 s for the whole of ``tclsh tests/sim_all.tcl``.

ngspice rate
------------

Measured on the extracted fm_tcam_tile (64 devices, "rc" parasitics) with the tt_nom deck that signoff wrote for commit 02d0880, run again with plain ngspice-45, one thread, the kit's combined models and ``set ngbehavior=hsa``, under ``/usr/bin/time``:

.. list-table::
   :header-rows: 1

   * - Run
     - Wall
     - Peak memory
   * - the deck without the tile (models read, no device)
     - 0.10 s
     - 19 MB
   * - the deck with a 10 ps transient
     - 0.27 s
     - 74 MB
   * - the first 20 ns (writes and mismatch phases)
     - 0.76 s
     - 74 MB
   * - the whole 206 ns
     - 4.78 s
     - 75 MB

- Model loading and set-up of the tile: 0.27 s.
- Seconds per simulated ns: 0.025 over the busy first 20 ns, 0.021 over the quiet leakage phases. Per device that is about 0.4 ms per simulated ns.
- Memory per device: (74 - 19) MB / 64 = 0.86 MB, close to the 0.75 MB of the field notes for the schematic array.

The extracted word (302 devices, 4,137 capacitors and 1,904 resistors) ran at 0.14 to 0.15 s per simulated ns, about 0.5 ms per device and ns, against 0.4 ms for the tile. Both figures are from plain ngspice-45 runs of the decks that signoff wrote, one thread.

Scaled by device count alone, the 6,200-device macro would take about 2.4 s per simulated ns and 5.3 GB. The macro's own rate must be measured on its extracted netlist, because the solver's cost grows faster than the device count once the parasitic network is large.
