Device figures
==============

tools/size_ml.tcl sizes the matchline from hand equations, and the device figures it needs come from doc/figures/devices.tsv. tools/figures.tcl writes that table. It runs nine ngspice decks from tools/figures at each of the 21 corners of the whole form and at the eight crossing corners, and a tenth, the mismatch deck, 40 times at tt_nom, reads the figures they print and writes one line per corner and figure. The 21 corners are read from the [[corner]] entries of signoff/fm_tcam16x16.limits.toml, in the order given there, and the crossings follow them from signoff/fm_crossings.toml.

Running
-------

``make figures`` runs ``tclsh tools/figures.tcl``, after ``make`` and ``signoff extract signoff/fm_cells.toml`` for fm_tcam_tile and fm_ml_sense, because the tile and cellpair decks read the extracted tile from build/extracted/fm_tcam_tile.spice, and the ramp deck the extracted sense amplifier from build/extracted/fm_ml_sense.spice and the schematic netlist of fm_bias that ``make`` writes to build/spice/fm_bias.spice. The runner refuses to start without either extraction. ``-j N`` sets how many runs go at once (default: the number of cores).

Each deck and corner runs in its own folder, build/figures/DECK/CORNER, which holds run.sp, run.log and a .spiceinit with ``set ngbehavior=hsa``, ``set ng_nomodcheck`` and ``set num_threads=1``. SPICE_USERINIT_DIR points at that folder. The runner writes the model header of each corner the way signoff writes it (the fet, res and cap parameter files, the continuous models, the process corner and its specialized cells, the rescap pair, ``.temp``, ``.param vdd`` and ``.option seed=1``). A corner without res and cap takes the nom parameters and res_typical__cap_typical.

The mismatch samples are summed in seed order. Before, they were summed in the order in which the runs ended, and two sigma_trip_mv figures then moved in their last digit from one run of the runner to the next.

Every deck prints its figures as ``name = value`` lines. The table is not written, and the runner exits 1 naming the deck, corner and figure, when ngspice fails, when a figure is missing or printed twice, or when its value is no finite number. The table's comment lines name the commit (with "+changes" when the work tree differs from it) and the ngspice version.

Every transistor is sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 through the wrappers in tools/figures/devices.spice, which give ad = as = 0.29 W and pd = ps = 2 (W + 0.29) per finger as the kit's xschem symbols do. Widths and lengths are in um.

The wrappers take a number of fingers, and draw the width as that many devices of W / fingers (the kit device with mult and m set to it). fm::ml_sense draws every device of the sense amplifier in fingers of 0.42 um, and the trip, tsa, mismatch and inv decks draw them so: MSNS of W takes W / 0.42 fingers, the output inverter's pfet two, the NAND2's devices two each, the output driver two and four, and MEN (in the ramp deck) six. The kit's models are binned by width, and a 0.42 um finger has a higher threshold than one device of 1.26 um. Before, the decks drew each as one wide device, and the extracted sense amplifier, run alone on an ideal 0.8 V/ns ramp at ss_1v62_m40c, read its trip at 0.932 V where the deck's schematic read 0.835 V; with three 0.42 um fingers the schematic read 0.899 V, and with the drawn junctions, 1.5 fF of SN wiring and the ML-to-SN coupling 0.921 V (a probe on the extracted cells of the corner sweep on commit 52d2d36, MKEEP 0.42 / 2 um). The wrapper's parameter is named fingers, because one named nf left the kit device at the whole width in ngspice-45; tests/sim/devices.test holds three fingers of 0.42 um to three 0.42 um devices and away from one 1.26 um device.

Crossing corners
----------------

The whole form pairs ss with the high resistor and capacitor corner and ff with the low one. The frame-match architecture (section 4.5) also asks for the eight crossings, ss with low and ff with high, at both ends of the supply and temperature ranges. They are not in the locked limits, so signoff/fm_crossings.toml lists them, and the device figures, the sizing and the word check read them from there. Each is named from its fields as PROCESS_RCrc_SUPPLY_TEMP, for example ss_lowrc_1v62_m40c, so that it keeps the locked name of its neighbour with the passive corner added.

The runner refuses the list, writes no table and exits 1 when the list is missing, when a line does not parse, or when it does not hold exactly the eight crossings. A corner whose process is not ss or ff fails, and so does one whose res or cap is not the opposite of the whole form's, one whose supply or temperature is not at an end of its range, one whose name does not follow from its fields, and a name that is given twice or that the limits file holds too. signoff checks less. It accepted a corner with res "low" and cap "high" when we tried one, although its help says both must agree.

The list is not a configuration of its own. ``signoff validate`` refuses it alone (it has no kind, and no typical corner), and signoff/fm_word_corners.toml includes it. That configuration repeats the 21 corners of the locked limits, because including those would bring in the macro's rows, and a unit test holds the copy equal to the locked file. signoff lists included corners ahead of a configuration's own. ``signoff validate`` accepts a corner given twice with the same fields, and refuses one whose fields differ. A configuration that includes no locked limits passes the lock check with a note that its limits are its own.

tools/size_ml.tcl still chooses the design over the 21 corners of the limits file only, and its generated files name no crossing. It prints its predictions at the crossings after the per-corner table. tools/word_check.tcl predicts a crossing as any other corner and refuses a corner that is in neither list.

Decks
-----

.. list-table::
   :header-rows: 1

   * - Deck
     - Figures (unit)
     - What is simulated
   * - pair
     - pair_ua@V, pair2l_ua@V (uA)
     - two series nfets of stack_sl and stack_d from lib/framematch/sizes.tcl, gates at vdd, DC sweep of the top node, current read at V = 0.05 to 0.80 V. pair2l doubles both lengths.
   * - cellpair
     - pairx_ua@V (uA)
     - the extracted fm_tcam_tile with one cell storing 1 and keyed 0 (SL2 high), so that one compare stack conducts from ML0 to VSS through the drawn cell's wiring and contacts. ML0 rises from 0 to 0.85 V in 40 ns, which leaves its capacitance under 0.1 uA, and the current is read as it passes V = 0.05 to 0.80 V. The run ends 1 ns before the ramp's top, whose corner stalled ngspice's time step at sf_1v62_m40c and sf_1v98_m40c. The stored data must be in place at the end.
   * - trip
     - trip_v@N_K (V)
     - MSNS (N / 0.15, in 0.42 um fingers) against MKEEP (0.42 / K) with its gate at 0, DC sweep of ML from 0 to vdd in 1 mV steps. The trip is the ML voltage where SN first falls through 0.9 vdd, interpolated between steps.
   * - tsa
     - tsa_ps@N_K@S, tsai_ps@N_K@S (ps)
     - the sense amplifier of a word with its output stage, built twice, on ML ramps of 0.4 and 1.2 V/ns (S), SN preset to vdd. tsa runs from ML crossing trip_v@N_K to MLSO rising through vdd/2, tsai to MLSO_INT rising through vdd/2.
   * - tsa (same runs)
     - tripdyn_v@N_K@S (V)
     - ML on the ramp when SN falls through 0.9 vdd: the trip as read during a search, above trip_v because SN lags the ramp.
   * - tsa (two more copies)
     - tsnr_ps@N_K@S, tenl_ps@N_K@S (ps)
     - the MLOFF chain's sense delays, on the same ramps. tsnr runs from ML crossing trip_v@N_K to SN falling through vdd/2 with the delay line's MEN gate (2.52 / 0.15 um) on SN, as on the replica. tenl runs to EN_B rising through vdd/2 with SN driving the NAND2 of fm_mloff_gate (5.04 um nfets and pfets, MLEN high) into 17 MEN gates and 7.75 fF of wire, as on the delay line.
   * - ramp
     - ibias_ua (uA), vbp_bias_v (V), kick_mv (mV), ramp_legs, iml_ua@V, imllate_ua@V (uA), qstep_fc@V (fC)
     - the schematic fm_bias (build/spice/fm_bias.spice, written by make from xschem/fm_bias.sch) biasing 18 drawn sense amplifiers (signoff's extraction of fm_ml_sense, with the legs and MEN of lib/framematch/sense_sizes.tcl: 20 legs of 0.84 / 1.0, MEN 2.52 / 0.15), the 16 words and the replica's two. MLRST is low and MLRST_B high. EN_B falls at 0.5 ns and every path turns on at once, as in a search. Nine paths drive matchlines held at V = 0.0 to 1.0 V in steps of 0.125 V, nine more hold theirs at 0.3 V; ramp_legs is the paths' leg count. iml_ua@V is the current into the line at V, mean over 0.2 to 1.0 ns after EN_B, and imllate_ua@V the mean over 3.0 to 4.0 ns, as VBP recovers. qstep_fc@V is the charge into the line in the first 0.2 ns beyond iml_ua@V times 0.2 ns: what the source node gives up as it falls from vdd to where MEN carries the legs' current. ibias_ua is fm_bias's own current before the search, vbp_bias_v its VBP, and kick_mv the fall of VBP in the first ns of the search.
   * - bias
     - iref_ua, vbp_v, ileg_ua, ileg_lo_ua
     - two unit pfets (0.84 / 1.0) diode-connected on VBP, fed by sky130_fd_pr__res_xhigh_po_0p35 to VSS, and one unit leg on VBP with its drain held at vdd - 0.9 V (ileg) and vdd - 1.2 V (ileg_lo). DC operating point.
   * - cap
     - cg_n_ff_um, cg_p_ff_um, cd_n_ff_um, cd_p_ff_um (fF/um)
     - devices of W 4 and L 0.15, one terminal ramped over the full supply in 10 ns, charge integrated and divided by the swing and by 4 um.
   * - inv
     - t_inv_ps (ps)
     - inverter 0.42 / 0.84 (the pfet in two fingers) at L 0.15 driven by an identical inverter and loaded by four more, 50% to 50%, mean of rise and fall.
   * - tile
     - cml_match_ff, cml_mask_ff, csl_ff (fF per cell)
     - the extracted fm_tcam_tile (2 x 2 cells, "rc" parasitics) with its data preset by .ic.
   * - mismatch (tt_nom only)
     - sigma_ileg_pct (%), sigma_trip_mv@N_K (mV)
     - 40 runs with the kit's mismatch switched on (MC_MM_SWITCH=1) and seeds 1 to 40. Two unit legs on one VBP give the sigma of one leg, from their difference divided by the square root of two, which leaves out the reference's own mismatch that every word shares. Each candidate's trip is swept as in the trip deck.

The trip and tsa decks each hold all 16 candidates, MSNS W of 0.42, 0.84, 1.26 and 1.68 against MKEEP L of 0.5, 1, 2 and 4. A figure name gives the candidate as N_K, for example trip_v@0.84_2.

Notes on the decks
------------------

- A candidate whose SN never falls through 0.9 vdd in the sweep gets no trip_v line and no tsa_ps line. Its deck prints notrip_sn_v@N_K (the SN level with ML at vdd) instead, the runner lists it on stderr, and size_ml treats it as not available. A deck that prints neither line for a candidate fails. In the run below every candidate trips at every corner. The path was checked once with a 20 / 0.15 keeper against MSNS 0.42, whose SN stayed at 1.77 V at tt_nom.
- The tsa deck runs after the trip deck of the same corner, and only for the candidates that trip. MPRE is off (gate at vdd), MKEEP is gated by MLSO_INT, and the NAND2 has MLSO_INT on the nfet next to its output and PG_EN at vdd. MLSO drives 25 fF. ML is an ideal ramp, so its crossing time is computed from the trip and the ramp's slope. The two slopes bracket the matchline slopes that the sizing predicts (0.4 to 1.4 V/ns), and tools/size_ml.tcl reads the delay at each corner's slope, linear in 1/slope between them.
- Most of tsa_ps is SN falling from 90% to 50% of vdd while the keeper still fights MSNS. For 0.42_0.5 at tt_nom, SN passes 0.9 vdd 63 ps after ML crosses the static trip, passes vdd/2 at 517 ps, and MLSO rises through vdd/2 at 756 ps. A long keeper is slower still, because its gate loads MLSO_INT.
- The resistor of the bias deck is 21 um long (0.35 um wide), which gives 3.96 uA at tt_nom. The same length is used at every corner.
- In the cap deck the gate figures are read from the gate source. The drain figures are read from the gate and body sources of the off device, so that its off current does not count as charge. At tt_nom and ff_1v98_125c the nfet figure read at the drain differed by less than 0.2%. All four are large-signal averages over the full swing, not small-signal values at one bias.
- The FO4 loads have no load of their own.
- The mismatch figures are taken at tt_nom only. The sizing applies them at every corner.

Tile figures
------------

Every cell of the tile holds 1 in column 0 and 0 in column 1. Word lines and bit lines are low, and VDD is at vdd. ML0 is ramped from 0 to 0.6 V in 1 ns and held for 0.5 ns while ML1 stays at 0, and the charge drawn through ML0 is divided by 0.6 V and by the two cells on the row.

- cml_match_ff is taken with the key of the stored data (SL1 high in column 0, SL2 high in column 1). It contains the ML wire with its coupling to every other net of the tile, the drains and overlaps of both search-line devices in each cell, and, through the one search-line device that is on, its channel and the inner node NA or NB down to the off data device.
- cml_mask_ff is taken with all search lines low. It contains the same wire and search-line drains, without the channel and the inner node.
- csl_ff is taken on SL1 of column 0, ramped from 0 to vdd with both matchlines held at 0. The stored 1 keeps D2 low, so stack A stays open. It contains the SL1 wire over the two rows with its coupling to the neighbouring column wires and matchlines, and the gates of the two search-line devices, each of which turns on against ML and its inner node. The charge is divided by vdd and by two cells.

Each tile run also checks that the stored data are still in place at its end, and fails otherwise. Ramp times of 0.5 ns and 20 ns changed the three figures by less than 0.05% at tt_nom and ff_1v98_125c.

Results
-------

The committed table was written again by ``make figures`` on the work tree that became commit 8e21785, when the tsa deck gained tsnr and tenl, on the 8-core machine with other simulations running (752 s wall). It re-extracted the sense amplifier and the tile, which carry the mirror n-taps since commit 23ae786. Against the table of f642a9c the ramp deck's currents moved by up to 2.4% at tt_nom and 3.2% elsewhere, qstep_fc by up to 7.7% at tt_nom and 34% at ss_lowrc_1v62_m40c, and the tsa and tsai figures by 0.014% or less. The trips, the pair and mismatch figures, t_inv and the tile's figures are unchanged. The ramp deck still biases two amplifiers for the replica (40 legs) where the drawn replica has 80. The table before it was written by ``make figures`` (``tclsh tools/figures.tcl``, -j 8) on the work tree that became commit f642a9c, with ngspice-45, after the layout of that commit (MKEEP 0.42 / 0.5 um) had been drawn and extracted. Against the table before it (written on top of commit ab01b66), 1453 of the 4919 earlier figures are equal and 3466 changed: the trip, tsa and mismatch decks' figures of the 12 candidates with more than one finger (those of MSNS 0.42 um are equal), every ramp deck figure, and t_inv_ps. The 986 new figures are pairx_ua, qstep_fc and imllate_ua. The static trips moved by 0.89 to 1.14 times; sigma_trip_mv@1.26_0.5 doubled, from 15.0 to 29.7 mV, because the kit gives a 0.42 um finger more mismatch than a 1.26 um device of the same area. A selection, the full set is in the table:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_nom
     - ss_1v62_m40c
     - sf_1v62_125c
     - ff_1v98_125c
   * - pair_ua@0.15
     - 30.0
     - 25.7
     - 24.9
     - 31.0
   * - pair2l_ua@0.15
     - 19.7
     - 19.2
     - 13.9
     - 18.3
   * - pairx_ua@0.15
     - 26.8
     - 23.4
     - 22.7
     - 27.6
   * - trip_v@0.42_0.5
     - 0.812
     - 0.902
     - 0.618
     - 0.710
   * - trip_v@1.68_4
     - 0.612
     - 0.735
     - 0.390
     - 0.465
   * - trip_v@1.26_0.5
     - 0.728
     - 0.835
     - 0.531
     - 0.613
   * - tripdyn_v@1.26_0.5@0.4
     - 0.754
     - 0.868
     - 0.565
     - 0.636
   * - tripdyn_v@1.26_0.5@1.2
     - 0.790
     - 0.907
     - 0.609
     - 0.669
   * - tsa_ps@1.26_0.5@0.4
     - 620
     - 718
     - 704
     - 587
   * - tsa_ps@1.26_0.5@1.2
     - 379
     - 489
     - 442
     - 330
   * - tsai_ps@1.26_0.5@1.2
     - 235
     - 249
     - 262
     - 230
   * - ibias_ua
     - 9.77
     - 9.24
     - 8.31
     - 10.43
   * - vbp_bias_v
     - 0.672
     - 0.382
     - 0.602
     - 1.008
   * - kick_mv
     - 65.8
     - 54.7
     - 68.4
     - 79.5
   * - iml_ua@0.5
     - 42.3
     - 38.9
     - 36.2
     - 45.8
   * - imllate_ua@0.5
     - 38.8
     - 35.4
     - 32.4
     - 42.2
   * - qstep_fc@0.0
     - 10.72
     - 5.09
     - 8.89
     - 16.52
   * - qstep_fc@0.75
     - 9.47
     - 3.91
     - 7.34
     - 14.51
   * - iref_ua
     - 3.96
     - 2.18
     - 3.45
     - 6.54
   * - vbp_v
     - 0.613
     - 0.388
     - 0.534
     - 0.859
   * - ileg_ua
     - 1.97
     - 1.08
     - 1.72
     - 3.25
   * - cg_n_ff_um
     - 1.28
     - 1.21
     - 1.28
     - 1.34
   * - cd_n_ff_um
     - 0.72
     - 0.79
     - 0.63
     - 0.65
   * - t_inv_ps
     - 51.6
     - 76.0
     - 63.1
     - 40.6
   * - cml_match_ff
     - 2.94
     - 3.01
     - 2.79
     - 2.86
   * - cml_mask_ff
     - 1.88
     - 1.91
     - 1.81
     - 1.84
   * - csl_ff
     - 2.03
     - 2.00
     - 2.05
     - 2.06

The reference current spreads from 2.18 uA (ss_1v62_m40c) to 6.54 uA (ff_1v98_125c), a factor of 3, because both the pfet threshold and the resistor move. ileg_lo_ua stays within 1% of ileg_ua at every corner, so the source leg keeps its headroom with its drain 1.2 V below vdd.

At the crossings only the four figures of the bias deck differ from those of the locked corner beside each, because no other deck holds a resistor or capacitor device and the tile's capacitances are extracted values. The crossings lie inside the spread of the 21 corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v62_m40c
     - ss_lowrc_1v62_m40c
     - ff_1v98_125c
     - ff_highrc_1v98_125c
   * - iref_ua
     - 2.18
     - 2.77
     - 6.54
     - 5.09
   * - vbp_v
     - 0.388
     - 0.365
     - 0.859
     - 0.905
   * - ileg_ua
     - 1.08
     - 1.38
     - 3.25
     - 2.53

Cost
----

Measured with the same work tree on the 8-core machine, the wall time of the whole runner (147 ngspice runs) and the ngspice time per run of each deck, as the runner reports them:

.. list-table::
   :header-rows: 1

   * - Jobs
     - Wall time
     - CPU (user + sys)
   * - -j 8
     - 27 s
     - 218 s
   * - -j 2
     - 96 s
     - 192 s

.. list-table::
   :header-rows: 1

   * - Deck
     - Seconds per corner at -j 2
   * - tile
     - 5.9
   * - tsa
     - 1.6
   * - trip
     - 1.0
   * - inv
     - 0.33
   * - cap
     - 0.17
   * - pair
     - 0.13
   * - bias
     - 0.13

Hand checks of the new figures, at tt_nom:

- iml_ua@0.5 is 42.33 uA. The legs see |V_GS| = 1.8 - 0.672 = 1.128 V at the operating point, and the extracted word's 20 legs carry 24.3 uA with the line at 0.4 V (bias_dc.i_ml_dc_ua in the corner sweep on commit 52d2d36). With a threshold of 0.95 V the overdrive goes from 0.18 to 0.246 V with the 65.8 mV kick, and a square law gives 24.3 x (0.246 / 0.18)^2 = 45 uA, 7% above the figure. The second simulation (sizing notes) puts the same sense amplifier under the extracted fm_bias and the word bench's array load and reads 45.5 uA.
- qstep_fc@0.0 is 10.72 fC. In the word bench at tt_nom (the run of the corner sweep on commit 52d2d36, repeated with SRC written out) SRC falls from 1.8 V to 1.10 V within 0.4 ns of EN_B, so the source node holds about 10.7 / 0.70 = 15.3 fC/V. Signoff's extraction of fm_ml_sense puts 8.4 fF of wiring on SRC, and the 20 legs' drains (ad 0.118 um^2 each, about half the 0.29 W of the cap deck's devices) and MEN's six fingers add about 6 to 7 fF at the cap deck's 0.48 fF/um: 15 fF.
- pairx_ua@0.25 is 42.46 uA against 47.23 uA on the schematic pair: 0.25 / 42.46 uA - 0.25 / 47.23 uA = 595 Ohm of the drawn cell's contacts and wiring in series. In that run the extracted word, at the peak of its bit-0 mismatch line, carried about 42 uA at 0.281 V (the legs' 39 uA and SRC still falling at 0.17 V/ns), where pairx_ua reads 46.9 uA; the drawn word's ML wiring to bit 0 is not in the tile.
- tripdyn_v@1.26_0.5 is 0.754 V at 0.4 V/ns and 0.790 V at 1.2 V/ns against a static trip of 0.728 V. With fingers, the schematic sense read within 1.5% of the extracted sense run alone on the same ramp at five corners (0.8 V/ns: 0.796 against 0.808 V at tt_nom, 0.921 against 0.932 V at ss_1v62_m40c), once its SN carried the drawn junctions, 1.5 fF of wiring and the ML coupling; the deck leaves the wiring and the coupling out, and reads 3% lower.

The tile deck costs most, and more at the cold corners (5.0 s at ss_1v62_m40c against 2.8 s at tt_nom when run alone). At -j 8 each run is about 20% slower than at -j 2.

With the crossings, the ramp deck on drawn sense amplifiers and the cellpair deck the runner makes 261 deck runs and the 40 mismatch runs. The run that wrote the committed table took 350 s of wall time and 2720 s of CPU at -j 8 on an otherwise idle machine: ramp 31.6 s, tile 22.3 s, cellpair 22.0 s and tsa 13.1 s a corner. On two cores that is about 23 minutes; it stays outside make test.

With the crossings and the ramp deck the runner makes 232 deck runs and the 40 mismatch runs. The run that wrote the committed table took 194 s of wall time at -j 6 on six otherwise idle cores (tile 19.6 s, tsa 12.3 s, trip 2.2 s and ramp 1.0 s a corner); an earlier run of the same decks with the ramp to 0.8 V took 184 s of wall time and 1070 s of CPU.

The run before it, with the crossings: 203 deck runs and the 40 mismatch runs. The run that wrote the committed table took 211 s of wall time and 844 s of CPU at -j 4, while other simulations kept about four more of the eight cores busy. Each run was slower than in the table above (tile 14.9 s, tsa 8.4 s, trip 1.9 s a corner), so this figure stands for a shared machine and not for the runner alone.
