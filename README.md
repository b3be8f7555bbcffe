# frame-match

frame-match is a Tcl library of Magic layout primitives for the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8), together with the blocks that we build from them. Every layout is generated from Tcl source, and no cell of the PDK is copied or instanced.

The first block is fm_tcam16x16, a 16-word by 16-bit NOR-type ternary CAM. Each word has a current-race matchline sense amplifier, an always-matched replica word ends the charging through MLOFF, and the bias, sense amplifiers and drivers sit behind a power-gating header while the cells keep their data on the always-on rail. The design and its order of work are described in the frame-match architecture, and the changes made after the first review are listed in doc/design_review.rst.

## Tools

The following must be on PATH:

- magic and netgen, with the sky130A PDK under $PDK_ROOT (default /opt/pdk)
- ngspice
- xschem
- klayout
- tclsh 8.6 with tcllib (tcltest and json must load)
- signoff, the sign-off command installed on the machine

`make` is also needed. The CI script installs tcllib with apt-get when tclsh cannot load it, but it installs none of the EDA tools above and stops with their names when one is missing.

## Commands

| command | what it does |
|---|---|
| `make` | builds every layout (Magic .mag) and schematic netlist that exists in the sources, and writes build/xschem/fm_bias.sch from the bias generator's rows and build/xschem/fm_test_array.sch and build/xschem/fm_sl_column.sch from the rows and columns of the test array and of the search-line column |
| `tclsh tools/array_schematic.tcl xschem/fm_test_array.sch`, `... fm_sl_column xschem/fm_sl_column.sch` | renews the committed schematic of the tiled test array or of the search-line column after its rows or columns change |
| `tclsh tools/mloff_schematic.tcl xschem/fm_mloff_line.sch` | renews the committed schematic of the MLOFF delay line after mloff_cells changes in the sizing |
| `tclsh tools/sense_schematic.tcl replica xschem/fm_replica_sense.sch`, `... line xschem/fm_line_sense.sch` | renews the committed schematics of the replica's and the delay line's sense amplifiers after xschem/fm_ml_sense.sch changes |
| `make check-taps` | runs tools/check_taps.tcl under Magic on every block with tap strips or guard rings, against the floorplan that its generator wrote to build/mag; it prints one line per finding and fails on any (array and taps notes) |
| `tclsh tools/bias_schematic.tcl xschem/fm_bias.sch` | renews the committed schematic of fm_bias after its rows or sizes change (signoff's rebuilt check compares it with what make writes) |
| `make test` | runs the unit tests (tcltest under tclsh and under Magic), the second simulation of the sizing predictions, the taps check, then `signoff run` on signoff/fm_cells.toml and signoff/fm_tcam16x16_ci.toml; it fails when any of them fails |
| `make figures` | measures the device figures at the 21 corners of the whole form and the eight crossing corners of signoff/fm_crossings.toml into doc/figures/devices.tsv, on every core (350 s on eight idle cores); it builds the layouts and extracts fm_tcam_tile and fm_ml_sense first, and the ramp deck takes the schematic netlist of fm_bias |
| `tclsh tools/size_ml.tcl` | sizes the matchline from those figures over the 21 corners, prints the per-corner predictions (the crossings too) and the energy budget, and renews lib/framematch/sense_sizes.tcl, doc/sizing_tables.rst and signoff/fm_v1mm.toml |
| `make signoff-full` | runs `signoff run` on signoff/fm_tcam16x16.toml, the whole form with every corner and the 40-sample Monte Carlo |
| `make replica-spread` | runs the word bench with the kit's mismatch on, 20 samples, at tt_nom, ss_1v62_m40c and ff_1v98_125c (`signoff sim`, into build/signoff/replica_spread), for the spread of the replica's lead; outside make test |
| `make word-corners` | runs the benches of signoff/fm_word_corners.toml (the word bench) through `signoff run --only spec -j $(WORD_CORNERS_JOBS)` (default 4) at the 21 corners and the eight crossings, outside make test, and writes nothing but signoff's report in build/signoff/fm_word_corners; it holds the word bench, the three bias benches (bias, bias_dc and bias_step), the replica bench and the search-line driver bench of signoff/fm_word_benches.toml, and runs the word bench's 20 mismatch samples at tt_nom |

`make test` passes `-j $(SIGNOFF_JOBS)` to signoff (default 2). One ngspice run of the macro needs about 4.5 GB, so the job count should not exceed free memory divided by 5 GB. The whole form takes hours and is run in the background before a release, never in CI.

CI runs `bash .ci/run`. It checks the tools, sets SIGNOFF_JOBS from the cores and free memory, runs `make test`, prints signoff/pending and its own wall time. It must end within 60 minutes on a 2-core machine.

## Sign-off

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is the one list of what is not met yet. Each row there has a key (NAME:CHECK or NAME:CHECK:ITEM) and a plain reason. A row under which nothing fails any more is removed. No release is cut while a binding row stands in it.

The specification's limits are locked. signoff/fm_tcam16x16.limits.toml and signoff/fm_tcam16x16_ci.limits.toml are copies of the locked files and are never edited. The configurations include them and add only the implementation (cells, benches, parasitics, faults). `signoff lock` compares the copies with the locked originals.

Until the macro is drawn its layout is empty and its benches are missing, so the fm_tcam16x16_ci run ends `SIGNOFF OPEN`.

## Repository

| path | contents |
|---|---|
| lib/framematch | the Tcl package loaded into Magic: the kit rules (rules.tcl), the floorplan records of tap strips and guard rings (floorplan.tcl), the shared sizes (sizes.tcl, and sense_sizes.tcl from the sizing), painting and option checks (draw.tcl), the drawing helpers that several generators share (helpers.tcl: contacts, vias, wires, device islands) and the row plan of the array (plan.tcl) |
| lib/framematch/primitives | the primitives: fm::storage_half, fm::compare_stack, fm::tap_strip, fm::guard_ring, fm::mirror and the array tiler fm::tile |
| lib/framematch/blocks | the block generators built from the primitives: fm::tcam_cell with its dummy and replica forms (cell.tcl), fm::ml_sense (sense.tcl), fm::bias (bias.tcl), fm::word_row for the words, the replica word and the MLOFF delay line (word.tcl), fm::mloff_gate, the NAND that drives EN_B (mloff_gate.tcl), and fm::sl_driver, a column's search-line driver (sl_driver.tcl); cells/fm_mloff_delay.tcl places the gate on the delay line |
| cells | cell and tile generators in Tcl, one per cell |
| xschem | schematics and symbols of every cell and tile |
| benches | ngspice testbench decks, and array_load.spi, the VBP load of the rest of the array that the word and bias benches include |
| signoff | configurations, the locked limits copies, pending |
| tests | tcltest suites (tclsh and Magic), cases (our own inputs), fixtures (files from elsewhere), faults |
| doc | design notes, the review table and the run-time budget, in reStructuredText |
| tools | the device-figure runner and its decks, the matchline sizing, the writers of the bias, array and delay-line schematics, the taps and guard rings check (check_taps.tcl), and the post scripts of the word and search-line driver benches (word_check.tcl, sl_check.tcl) |

The pattern generator and Liberty characteriser join tools/ with the steps that need them, and cace/ and views/ are added likewise.

GDS, waveforms and extraction output are built into build/ and never committed. Every .mag is generated by `make` and never edited by hand.
