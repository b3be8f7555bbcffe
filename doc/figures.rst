Device figures
==============

tools/size_ml.tcl sizes the matchline from hand equations, and the device figures it needs come from doc/figures/devices.tsv. tools/figures.tcl writes that table. It runs seven small ngspice decks from tools/figures at each of the 21 corners of the whole form and at the eight crossing corners, and an eighth, the mismatch deck, 40 times at tt_nom, reads the figures they print and writes one line per corner and figure. The 21 corners are read from the [[corner]] entries of signoff/fm_tcam16x16.limits.toml, in the order given there, and the crossings follow them from signoff/fm_crossings.toml.

Running
-------

``make figures`` runs ``tclsh tools/figures.tcl``, after ``make`` and ``signoff extract signoff/fm_cells.toml fm_tcam_tile``, because one deck reads the extracted tile from build/extracted/fm_tcam_tile.spice, and the ramp deck the schematic netlist of fm_bias that ``make`` writes to build/spice/fm_bias.spice. ``-j N`` sets how many runs go at once (default: the number of cores).

Each deck and corner runs in its own folder, build/figures/DECK/CORNER, which holds run.sp, run.log and a .spiceinit with ``set ngbehavior=hsa``, ``set ng_nomodcheck`` and ``set num_threads=1``. SPICE_USERINIT_DIR points at that folder. The runner writes the model header of each corner the way signoff writes it (the fet, res and cap parameter files, the continuous models, the process corner and its specialized cells, the rescap pair, ``.temp``, ``.param vdd`` and ``.option seed=1``). A corner without res and cap takes the nom parameters and res_typical__cap_typical.

The mismatch samples are summed in seed order. Before, they were summed in the order in which the runs ended, and two sigma_trip_mv figures then moved in their last digit from one run of the runner to the next.

Every deck prints its figures as ``name = value`` lines. The table is not written, and the runner exits 1 naming the deck, corner and figure, when ngspice fails, when a figure is missing or printed twice, or when its value is no finite number. The table's comment lines name the commit (with "+changes" when the work tree differs from it) and the ngspice version.

Every transistor is sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 through the wrappers in tools/figures/devices.spice, which give ad = as = 0.29 W and pd = ps = 2 (W + 0.29) as the kit's xschem symbols do. Widths and lengths are in um.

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
   * - trip
     - trip_v@N_K (V)
     - MSNS (N / 0.15) against MKEEP (0.42 / K) with its gate at 0, DC sweep of ML from 0 to vdd in 1 mV steps. The trip is the ML voltage where SN first falls through 0.9 vdd, interpolated between steps.
   * - tsa
     - tsa_ps@N_K@S, tsai_ps@N_K@S (ps)
     - the sense amplifier of a word with its output stage, built twice, on ML ramps of 0.4 and 1.2 V/ns (S), SN preset to vdd. tsa runs from ML crossing trip_v@N_K to MLSO rising through vdd/2, tsai to MLSO_INT rising through vdd/2.
   * - tsa (same runs)
     - tripdyn_v@N_K@S (V)
     - ML on the ramp when SN falls through 0.9 vdd: the trip as read during a search, above trip_v because SN lags the ramp.
   * - ramp
     - ibias_ua (uA), vbp_bias_v (V), kick_mv (mV), ramp_legs, iml_ua@V (uA)
     - the schematic fm_bias (build/spice/fm_bias.spice, written by make from xschem/fm_bias.sch) biasing 18 source paths, each with the legs and MEN of lib/framematch/sense_sizes.tcl (20 legs of 0.84 / 1.0, MEN 2.52 / 0.15), the 16 words and the replica's two. EN_B falls at 0.5 ns and every path turns on at once, as in a search. Nine paths drive matchlines held at V = 0.0 to 1.0 V in steps of 0.125 V, nine more hold theirs at 0.3 V; ramp_legs is the paths' leg count. iml_ua@V is the current into the line at V, mean over 0.2 to 1.0 ns after EN_B; ibias_ua is fm_bias's own current before the search, vbp_bias_v its VBP, and kick_mv the fall of VBP in the search.
   * - bias
     - iref_ua, vbp_v, ileg_ua, ileg_lo_ua
     - two unit pfets (0.84 / 1.0) diode-connected on VBP, fed by sky130_fd_pr__res_xhigh_po_0p35 to VSS, and one unit leg on VBP with its drain held at vdd - 0.9 V (ileg) and vdd - 1.2 V (ileg_lo). DC operating point.
   * - cap
     - cg_n_ff_um, cg_p_ff_um, cd_n_ff_um, cd_p_ff_um (fF/um)
     - devices of W 4 and L 0.15, one terminal ramped over the full supply in 10 ns, charge integrated and divided by the swing and by 4 um.
   * - inv
     - t_inv_ps (ps)
     - inverter 0.42 / 0.84 at L 0.15 driven by an identical inverter and loaded by four more, 50% to 50%, mean of rise and fall.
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

The committed table was written by ``tclsh tools/figures.tcl -j 6`` on the work tree on top of commit ab01b66 with ngspice-45, when the ramp deck and the dynamic trip were added. Every figure that the earlier table held (written on top of commit 7038577) came out equal to it, 3614 of them; the 1305 new ones are the ramp deck's at 29 corners and tripdyn_v at the 16 candidates, two slopes and 29 corners. The sizing does not read the new figures yet (the hand model at every corner, the next step), so its outputs did not change. A selection, the full set is in the table:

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
   * - trip_v@0.42_0.5
     - 0.812
     - 0.902
     - 0.618
     - 0.710
   * - trip_v@1.68_4
     - 0.591
     - 0.673
     - 0.435
     - 0.483
   * - trip_v@1.26_2
     - 0.644
     - 0.721
     - 0.494
     - 0.552
   * - tsa_ps@1.26_2@0.4
     - 745
     - 834
     - 890
     - 766
   * - tsa_ps@1.26_2@1.2
     - 454
     - 551
     - 537
     - 441
   * - tsai_ps@1.26_2@1.2
     - 306
     - 327
     - 358
     - 321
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
     - 53.2
     - 76.1
     - 61.7
     - 43.7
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

The ramp deck at tt_nom gives ibias_ua 9.77, vbp_bias_v 0.672 and kick_mv 61.6, and iml_ua from 39.94 uA with the line at 0 V to 39.74 uA at 1.0 V (37.24 to 37.13 uA at ss_1v62_m40c): the legs stay in saturation over the whole range, and MEN at 2.52 um costs them almost nothing. A hand check of that current: at the operating point the legs see |V_GS| = 1.8 - 0.672 = 1.128 V, and the extracted word's 20 legs carry 24.3 uA with the line at 0.4 V (bias_dc.i_ml_dc_ua in the corner sweep on commit 52d2d36). With a threshold of 0.95 V the overdrive goes from 0.18 to 0.24 V with the kick, and a square law gives 24.3 x (0.24 / 0.18)^2 = 43 uA, 8% above the figure. For the dynamic trip of the chosen candidate (1.26_2) at tt_nom, the deck gives 0.726 V at 0.4 V/ns and 0.785 V at 1.2 V/ns against a static trip of 0.644 V; the extracted word read 0.806 V after 0.775 ns, about 1.0 V/ns on average (trip_mv and t_ml_ns in the word bench at tt_nom, ``signoff sim`` on the work tree of commit bd15938, MEN at 1.26 um), 3% above the figure at 1.2 V/ns.

The tile deck costs most, and more at the cold corners (5.0 s at ss_1v62_m40c against 2.8 s at tt_nom when run alone). At -j 8 each run is about 20% slower than at -j 2.

With the crossings and the ramp deck the runner makes 232 deck runs and the 40 mismatch runs. The run that wrote the committed table took 194 s of wall time at -j 6 on six otherwise idle cores (tile 19.6 s, tsa 12.3 s, trip 2.2 s and ramp 1.0 s a corner); an earlier run of the same decks with the ramp to 0.8 V took 184 s of wall time and 1070 s of CPU.

The run before it, with the crossings: 203 deck runs and the 40 mismatch runs. The run that wrote the committed table took 211 s of wall time and 844 s of CPU at -j 4, while other simulations kept about four more of the eight cores busy. Each run was slower than in the table above (tile 14.9 s, tsa 8.4 s, trip 1.9 s a corner), so this figure stands for a shared machine and not for the runner alone.
