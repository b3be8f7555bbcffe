Sense amplifier and word
========================

fm_word is one row of the array: sixteen fm_tcam_cell instances on a shared word line and matchline, with one fm_ml_sense at the near end. Bit 0 is the cell next to the sense amplifier and bit 15 the far end of the matchline.

Sense amplifier
---------------

A search starts with MLRST high. MRST holds ML at VSS and MPRE holds the sense node SN at VDDP. MLRST falls and EN_B falls together, and MEN passes the source current I_ML from MSRC onto ML. A matched line has no path to VSS, so it rises until MSNS pulls SN down. The inverter then raises MLSO_INT, which turns MKEEP off and drives MLSO through the isolation NAND2 and the output driver. A mismatched line settles where its conducting stack carries I_ML, and MKEEP holds SN high against the small MSNS current that this level leaves. MKEEP is gated by MLSO_INT, ahead of the isolation gate, so the load on MLSO does not hold the keeper on.

The isolation NAND2 and the output driver are on the always-on VDD, and everything else is on VDDP. Every pfet body is VDD and every nfet body VSS.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - D G S
     - Size keys
     - W / L (um)
   * - Mrst
     - nfet_01v8
     - ML MLRST VSS
     - mrst_w, mrst_l
     - 0.42 / 0.15
   * - Msrc
     - pfet_01v8, mult = src_legs (20)
     - SRC VBP VDDP
     - src_w, src_l, src_legs
     - 0.84 / 1.0 per leg
   * - Mdummy0, Mdummy1
     - pfet_01v8
     - VDDP VDDP VDDP
     - src_w, src_l
     - 0.84 / 1.0
   * - Men
     - pfet_01v8
     - ML EN_B SRC
     - men_w, men_l
     - 1.26 / 0.15
   * - Msns
     - nfet_01v8
     - SN ML VSS
     - sns_w, sns_l
     - 1.26 / 0.15
   * - Mpre
     - pfet_01v8
     - SN MLRST_B VDDP
     - mpre_w, mpre_l
     - 0.42 / 0.15
   * - Mkeep
     - pfet_01v8
     - SN MLSO_INT VDDP
     - keep_w, keep_l
     - 0.42 / 2
   * - Minv_n, Minv_p
     - nfet_01v8, pfet_01v8
     - MLSO_INT SN VSS, MLSO_INT SN VDDP
     - inv_n_w, inv_p_w, inv_l
     - 0.42 / 0.15, 0.84 / 0.15
   * - Mnand_n1, Mnand_n2
     - nfet_01v8
     - NAND MLSO_INT NX, NX PG_EN VSS
     - nand_n_w
     - 0.84 / 0.15
   * - Mnand_p1, Mnand_p2
     - pfet_01v8
     - NAND MLSO_INT VDD, NAND PG_EN VDD
     - nand_p_w
     - 0.84 / 0.15
   * - Mout_n, Mout_p
     - nfet_01v8, pfet_01v8
     - MLSO NAND VSS, MLSO NAND VDD
     - out_n_w, out_p_w
     - 0.84 / 0.15, 1.68 / 0.15

The source is one kit device with mult = src_legs, so LVS sees the 20 drawn fingers as one parallel device. The two dummies sit at the ends of the finger row with drain, gate and source on VDDP.

MEN was 0.42 um wide in the first word, and at 1.62 V it, not the mirror, set I_ML. We widened it to 1.26 um. The choice came from plain ngspice runs of the schematic word with the old resistor reference at six corners, outside the repository, reading the legs' drain-source voltage and the kit model's vdsat at the trip:

.. list-table::
   :header-rows: 1

   * - Corner
     - vds at the trip, MEN 0.42 (mV)
     - MEN 1.26 (mV)
     - vdsat at MEN 1.26 (mV)
     - I_ML at MEN 1.26 (uA)
   * - tt_nom
     - 168
     - 404
     - 321
     - 46.7
   * - ss_1v62_m40c
     - 109
     - 260
     - 218
     - 26.9
   * - sf_1v62_m40c
     - 91
     - 241
     - 217
     - 27.6
   * - sf_1v62_125c
     - 139
     - 332
     - 351
     - 41.8
   * - fs_1v98_m40c
     - 209
     - 505
     - 304
     - 54.5
   * - ff_1v98_125c
     - 233
     - 500
     - 456
     - 74.3

At 0.42 um every corner left the legs below saturation. At 1.26 um only sf_1v62_125c did, where the resistor reference ran I_ML up to 41.8 uA, and the self-biased reference holds I_ML lower there. 1.68 um gained another 40 to 110 mV but lifted V_1mm by another 7 to 20 mV. The wider MEN adds about 0.6 fF to C_ML (0.84 um more drain at 0.48 fF/um) and 15 fF to EN_B over the 17 words, which raises the energy budget from 10.79 to 11.00 fJ/bit. Moving the enable above the legs would have put the drains of all 20 legs on ML.

On the extracted word biased from fm_bias, 1.26 um was not enough. The word bench now prints the kit model's vdsat for a leg on the same VBP, VDDP and drain voltage at the trip (vdsat_trip_mv) and the margin between the two (sat_margin_mv, held by the row word_saturation). ``make word-corners`` on commit bd15938 printed a margin of -12 mV at sf_1v62_m40c and -45 mV at ss_lowrc_1v62_m40c, so the legs left saturation just before the trip at those two 1.62 V, -40 C corners, where fm_bias gives more current than the resistor reference did and the search's kick lowers VBP. ``signoff sim`` of the word bench at six of the seven 1.62 V, -40 C corners (tt, ss, sf and fs, and the crossings ss_lowrc and ff_highrc), on the work tree between commits bd15938 and 52d2d36, with MEN in fingers of 0.42 um (the 1.26 um line is the sweep's):

.. list-table::
   :header-rows: 1

   * - MEN (um)
     - least margin to vdsat (mV)
     - at
     - vds at the trip at sf_1v62_m40c (mV)
     - energy on paper (fJ/bit)
   * - 1.26
     - -45
     - ss_lowrc_1v62_m40c
     - 202
     - 11.00
   * - 1.68
     - -7.6
     - ss_lowrc_1v62_m40c
     - 241
     - 11.10
   * - 2.10
     - 26.7
     - ss_lowrc_1v62_m40c
     - 273
     - 11.21
   * - 2.52
     - 52.7
     - ss_lowrc_1v62_m40c
     - 297
     - 11.31

We took 2.52 um (six fingers), which leaves the legs at least 53 mV inside saturation at those corners (the sweep below gives the rest). Each finger costs about 0.1 fJ/bit on paper through C_ML and EN_B, and raised the highest 1-bit-mismatch level at ss_lowrc_1v62_m40c by 6 to 17 mV (321, 338, 351 and 357 mV). At 2.94 um (seven fingers) the generator drew a sense amplifier whose ML and MLRST_B were shorted, which signoff refused to extract; fm::ml_sense does not refuse that width yet. The row word_headroom (300 mV) stays a listed miss at sf_1v62_m40c, where 2.52 um leaves 297 mV.

Layout
------

lib/framematch/blocks/sense.tcl draws fm_ml_sense at the word's pitch (3.04 um), with the cell's rails and matchline height, so that it abuts the last cell of the word. From left to right it holds a tap strip, the source mirror (fm::mirror, 20 fingers of 0.84 / 1.0 in two halves of ten around a tap strip of its own, each half with a tied-off dummy at each end), a third tap strip, and the logic. The logic uses the cell's nfet and pfet rows with devices in fingers of 0.42 um (MEN in men_w / 0.42 fingers, their SRC and ML contacts alternating leftwards from the ML contact that MEN shares with MRST), drawn at a relaxed contact pitch of 0.36 um so that no poly contact crowds a diffusion contact. Gates shared by an nfet and a pfet are one poly line across both rows. Gate contacts and drain straps reach four metal1 tracks between the rails, and a VDDP rail runs under VDD over the mirror and the VDDP logic. MLRST, MLRST_B, EN_B, VBP, PG_EN and VDDP arrive on metal2 straps that run through every word of the column, and MLSO leaves on metal1 at the right edge. A fourth tap strip closes the amplifier, which is 53.7 x 3.04 um with MEN at 2.52 um. The strip inside the mirror keeps every finger within our 10 um tap pitch (array and taps notes).

cells/fm_word.tcl places eight pairs of a tap strip and two cells, bit 15 first, and then the amplifier, whose first strip closes the last pair. The word is 176.2 x 3.04 um. Until commit 0a9ee3e the word had four groups of four cells and was 168.5 um long with a 49.2 um amplifier, and the word results below were measured on that layout unless they name a later commit.

In the fm_cells run of the work tree of commit ff724f8, fm_ml_sense (163.66 um2) and fm_word (536.24 um2) pass DRC, in Magic's full rules and the KLayout deck, and LVS, as do fm_mirror_tile (the mirror with a guard ring, 51.15 um2) and fm_ring_tile (13.01 um2). In the run of commit f859ec1, before the strips of the tap pitch, the two were 143.66 and 505.78 um2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports, in order
     - Contents
   * - fm_ml_sense
     - ML MLRST MLRST_B EN_B VBP PG_EN MLSO VDDP VDD VSS
     - the devices above
   * - fm_word
     - WL ML MLRST MLRST_B EN_B VBP PG_EN MLSO, then BL1_i SL1_i BL1B_i BL2B_i SL2_i BL2_i for i = 0 to 15, then VDDP VDD VSS
     - xb0 to xb15 (fm_tcam_cell, VPB on VDD, VNB on VSS) and xsense

Schematics
----------

xschem/fm_ml_sense.sch and xschem/fm_word.sch read every size from the array ``fm::sense`` in lib/framematch/sense_sizes.tcl, which tools/size_ml.tcl writes. ``make netlist`` sources it beside sizes.tcl, and the check for unresolved sizes now covers ``mult`` as well as W and L. xschem/xschemrc, which sets up the GUI, still sources sizes.tcl only, so these two schematics show unresolved sizes when opened there.

Word bench
----------

benches/word.sp instantiates fm_word as xdut with VDD = VDDP = vdd and PG_EN high. VBP comes from fm_bias (see the bias notes), awake from the start, and carries the whole leg load of the array: benches/array_load.spi adds the sense amplifiers of the other 15 words and the replica's two, each with its legs and MEN on VBP and a 47 fF matchline, every other one with a single mismatch, all switching with this word's MLRST and EN_B. The word's own VDDP current is read through a source of its own. The first word bench took VBP from the device figures' resistor branch with no decoupling and no other legs, which left out the doubled kick of the array (finding 11 of the review of the revised plan). WL and every bit line are held low, the storage nodes are preset with .ic, and MLSO drives 25 fF.

.. list-table::
   :header-rows: 1

   * - Bit
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - stored
     - 1
     - 0
     - X
     - 1
     - 0
     - X
     - 1
     - 0
     - X
     - 1
     - 0
     - X
     - 1
     - 0
     - X
     - 0
   * - search 1 (match)
     - 1
     - 0
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
     - 0
   * - search 2 (bit 0)
     - **0**
     - 0
     - 1
     - 1
     - 0
     - 0
     - M
     - M
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
     - 0
   * - search 3 (bit 15)
     - 1
     - 0
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
     - 1
     - 0
     - 0
     - M
     - M
     - 1
     - **1**

Every column is driven in the matched search, so its C_ML is the 16 x cml_match_ff that the sizing assumes. The mismatch at bit 0 turns on stack B (stored 1 searched with 0) and the one at bit 15 stack A (stored 0 searched with 1). Each search has 1.5 ns of reset with MLRST high, the key applied 0.2 ns after MLRST rises, and a 4 ns window with EN_B low. MLRST, MLRST_B and EN_B move together with 50 ps edges. The deck simulates 17 ns.

The bench's always-on rail is called vdd_rail, not vdd. On a subcircuit call of about 100 nodes or more, ngspice-45 replaces a node named like a parameter with the literal "{vdd}" inside the subcircuit, which left every device on VDD floating in the first version of this deck (MLSO stopped at 1.51 V). Any deck that instantiates fm_word or a larger block must keep its node names apart from its parameter names.

The deck prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - t_ml_ns
     - EN_B falling through 50% to SN falling through 90% of vdd, search 1
   * - trip_mv
     - ML at that moment
   * - v1mm_near_mv, v1mm_far_mv
     - highest ML while EN_B is low in search 2 and search 3
   * - margin_mv
     - trip_mv minus the higher of the two
   * - match_ok
     - 1 when MLSO exceeds 90% of vdd in search 1 and stays below 10% of vdd in searches 2 and 3
   * - t_search_ns
     - MLRST falling through 50% to MLSO rising through 50%, search 1
   * - t_mlso_reset_ns
     - MLRST rising through 50% after search 1 to MLSO falling through 10% of vdd
   * - i_ml_ua
     - rise of the VDDP current over its idle value, mean of the last ns of search 2
   * - vbp_drop_mv
     - VBP before search 1 minus its lowest value in search 1
   * - vds_src_mv
     - VDDP minus SRC, mean of the last ns of search 2
   * - vds_trip_mv
     - VDDP minus SRC when SN falls through 90% of vdd in search 1, what MEN leaves to the legs at the trip
   * - vdsat_trip_mv
     - the kit model's vdsat at that moment, of a leg outside the word (xsat_leg) with the legs' size, on the same VBP and VDDP and with its drain held at SRC
   * - sat_margin_mv
     - vds_trip_mv minus vdsat_trip_mv

A hand check of vdsat at tt_nom: the word bench at commit bd15938 printed VBP at 669 mV before the search and 593 mV at its lowest, so the legs have |V_GS| = 1.21 V at the trip; an operating point of one kit pfet of the legs' size at tt_nom with those voltages (drain at 1.26 V) gives a threshold of 0.950 V, so the overdrive is 0.26 V, and the model's vdsat there is 265 mV. The bench printed 254 mV.

Prediction check
----------------

tools/word_check.tcl runs as the bench's post script. signoff starts it in the project root after each run of the deck, with SIGNOFF_DIR pointing at the run's folder and SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP set. It reads t_ml_ns, trip_mv, v1mm_near_mv, v1mm_far_mv and lead_ps from the ngspice log run.log in that folder, predicts the same corner with tools/sizing.tcl (the device figures of doc/figures/devices.tsv, the corner of that name in signoff/fm_tcam16x16.limits.toml, the design from lib/framematch/sense_sizes.tcl) and prints the predictions and four ratios as "name = value" lines. signoff adds these to the deck's figures under the bench's name (``word.tml_ratio``).

- tml_ratio is the simulated t_ml over the predicted t_ml_ns.
- trip_ratio is trip_mv over the predicted trip read during the ramp (v_trip).
- v1mm_ratio is the higher of the two 1-bit-mismatch levels over the predicted V_1mm.
- lead_ratio is lead_ps, how much sooner the stand-in replica of benches/array_load.spi (two amplifiers on one matched line of 47 fF, twice the word's legs) than the word brings SN to 90% of vdd on the matched search, over the lead that the model predicts for a replica of twice the word's legs on the word's C_ML.

The script exits 1 with a one-line reason when run.log is missing, when one of its five figures is missing, printed twice or not a number (ngspice prints "failed" for a measure that found nothing), when the corner is not in the limits file, or when its process, supply or temperature differ from the run's. We checked by trial how signoff treats this. A post script that exits non-zero voids every row of the bench at that corner ("not measured", with the script's message), and a ratio that is missing or not a number leaves its own row unmeasured. tests/tclsh/word_check.test covers these cases, the ratios worked by hand, and a ratio 0.01% past each bound of the rows, which must still print outside the bound.

Rows
----

The rows are the project's own, in signoff/fm_word_benches.toml, which both fm_cells and the corner sweep include.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - word_margin
     - margin_mv
     - at least 150 mV
   * - word_match
     - match_ok
     - at least 1
   * - word_search
     - t_search_ns
     - at most 3 ns
   * - word_tml
     - tml_ratio
     - 0.75 to 1.25
   * - word_trip
     - trip_ratio
     - 0.9 to 1.1
   * - word_v1mm
     - v1mm_ratio
     - 0.75 to 1.25
   * - word_lead (stretch: printed, gating nothing)
     - lead_ratio
     - 0.75 to 1.25
   * - word_lead_spread (in signoff/fm_word_corners.toml only; stretch)
     - sigma of lead_ps over 20 mismatch samples
     - at most 100 ps
   * - word_headroom
     - vds_trip_mv
     - at least 300 mV
   * - word_saturation
     - sat_margin_mv
     - at least 0 mV

The agreement tolerances are those of the second simulation in the sizing notes. A ratio outside them is a listed miss and the tolerance stays.

Results with fm_bias
--------------------

The table below is from commit 52d2d36, with MKEEP at 2 um and the model of that commit. Commit f642a9c took MKEEP to 0.42 / 0.5 um and mended the model; the ratios of ``make word-corners`` on that commit, inside their bounds at all 29 corners, are in the sizing notes (Held to the word bench), with the replica's lead. At three corners ``make replica-spread`` printed (no mismatch, the nominal run of each corner): search 1.273, 1.761 and 0.857 ns, margin 515, 661 and 338 mV, V_1mm near 282, 259 and 347 mV, VBP kick 82.8, 65.4 and 101.4 mV at tt_nom, ss_1v62_m40c and ff_1v98_125c.

``make word-corners`` on commit 52d2d36 ran the word bench on the extracted fm_word, with MEN at 2.52 um, biased from the extracted fm_bias (with MD on NA) and loaded by the rest of the array, at the 21 corners of the whole form and the eight crossings (signoff 1.6c, ngspice-45, "rc" parasitics, SIGNOFF OPEN: every failing row is on the pending list). The ratios are over the predictions of tools/size_ml.tcl, whose model still takes I_ML from the resistor branch of the device figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - search (ns)
     - margin (mV)
     - V_1mm near (mV)
     - V_1mm far (mV)
     - I_ML (uA)
     - vds at the trip (mV)
     - vdsat (mV)
     - margin to vdsat (mV)
     - VBP kick (mV)
     - tml ratio
     - trip ratio
     - v1mm ratio
   * - tt_nom
     - 1.30
     - 524
     - 282
     - 269
     - 29.8
     - 665
     - 256
     - 409
     - 83
     - 0.90
     - 1.25
     - 1.39
   * - tt_1v62_m40c
     - 1.44
     - 611
     - 250
     - 238
     - 30.5
     - 410
     - 227
     - 183
     - 70
     - 0.63
     - 1.26
     - 2.17
   * - tt_1v62_125c
     - 1.35
     - 420
     - 322
     - 304
     - 27.7
     - 627
     - 286
     - 341
     - 89
     - 0.96
     - 1.33
     - 1.15
   * - tt_1v98_m40c
     - 1.22
     - 592
     - 265
     - 253
     - 31.7
     - 735
     - 232
     - 503
     - 80
     - 0.89
     - 1.21
     - 1.56
   * - tt_1v98_125c
     - 1.16
     - 415
     - 337
     - 312
     - 29.1
     - 948
     - 292
     - 656
     - 96
     - 1.13
     - 1.29
     - 0.95
   * - ss_1v62_m40c
     - 1.83
     - 674
     - 259
     - 247
     - 27.5
     - 353
     - 220
     - 133
     - 65
     - 0.64
     - 1.29
     - 2.09
   * - ss_1v62_125c
     - 1.76
     - 459
     - 349
     - 331
     - 25.0
     - 565
     - 275
     - 289
     - 84
     - 1.05
     - 1.38
     - 1.05
   * - ss_1v98_m40c
     - 1.56
     - 667
     - 259
     - 246
     - 29.1
     - 672
     - 224
     - 448
     - 76
     - 0.95
     - 1.23
     - 1.47
   * - ss_1v98_125c
     - 1.53
     - 474
     - 337
     - 310
     - 26.9
     - 881
     - 280
     - 601
     - 92
     - 1.27
     - 1.33
     - 0.85
   * - ff_1v62_m40c
     - 1.11
     - 536
     - 259
     - 248
     - 34.9
     - 471
     - 238
     - 233
     - 76
     - 0.60
     - 1.22
     - 2.26
   * - ff_1v62_125c
     - 1.02
     - 358
     - 326
     - 309
     - 31.3
     - 684
     - 301
     - 383
     - 94
     - 0.87
     - 1.30
     - 1.24
   * - ff_1v98_m40c
     - 0.93
     - 517
     - 280
     - 268
     - 35.8
     - 800
     - 243
     - 557
     - 84
     - 0.82
     - 1.18
     - 1.62
   * - ff_1v98_125c
     - 0.87
     - 348
     - 347
     - 326
     - 32.3
     - 1007
     - 308
     - 699
     - 101
     - 1.00
     - 1.26
     - 1.02
   * - sf_1v62_m40c
     - 1.55
     - 533
     - 200
     - 192
     - 28.4
     - 297
     - 219
     - 77
     - 62
     - 0.63
     - 1.18
     - 2.28
   * - sf_1v62_125c
     - 1.27
     - 355
     - 271
     - 255
     - 25.8
     - 540
     - 278
     - 262
     - 84
     - 0.90
     - 1.27
     - 1.26
   * - sf_1v98_m40c
     - 1.19
     - 508
     - 233
     - 222
     - 29.9
     - 612
     - 226
     - 386
     - 75
     - 0.84
     - 1.14
     - 1.64
   * - sf_1v98_125c
     - 1.05
     - 337
     - 304
     - 280
     - 27.6
     - 847
     - 283
     - 564
     - 92
     - 1.02
     - 1.23
     - 1.05
   * - fs_1v62_m40c
     - 1.43
     - 659
     - 319
     - 301
     - 32.7
     - 470
     - 233
     - 237
     - 76
     - 0.63
     - 1.31
     - 2.05
   * - fs_1v62_125c
     - 1.46
     - 454
     - 404
     - 383
     - 29.5
     - 620
     - 294
     - 326
     - 93
     - 1.05
     - 1.38
     - 1.02
   * - fs_1v98_m40c
     - 1.29
     - 674
     - 298
     - 284
     - 33.6
     - 809
     - 238
     - 572
     - 83
     - 0.94
     - 1.26
     - 1.44
   * - fs_1v98_125c
     - 1.31
     - 487
     - 372
     - 347
     - 30.7
     - 960
     - 299
     - 661
     - 100
     - 1.28
     - 1.33
     - 0.84
   * - ss_lowrc_1v62_m40c
     - 1.55
     - 597
     - 357
     - 337
     - 36.4
     - 305
     - 252
     - 53
     - 68
     - 0.64
     - 1.32
     - 2.20
   * - ss_lowrc_1v62_125c
     - 1.46
     - 336
     - 500
     - 474
     - 33.3
     - 501
     - 318
     - 184
     - 89
     - 1.03
     - 1.43
     - 1.04
   * - ss_lowrc_1v98_m40c
     - 1.28
     - 635
     - 311
     - 297
     - 37.5
     - 618
     - 258
     - 360
     - 82
     - 0.94
     - 1.26
     - 1.33
   * - ss_lowrc_1v98_125c
     - 1.26
     - 430
     - 409
     - 388
     - 34.2
     - 816
     - 323
     - 493
     - 98
     - 1.26
     - 1.37
     - 0.73
   * - ff_highrc_1v62_m40c
     - 1.34
     - 561
     - 215
     - 206
     - 26.4
     - 519
     - 207
     - 312
     - 71
     - 0.60
     - 1.19
     - 2.44
   * - ff_highrc_1v62_125c
     - 1.23
     - 381
     - 278
     - 255
     - 23.8
     - 744
     - 262
     - 482
     - 88
     - 0.87
     - 1.25
     - 1.40
   * - ff_highrc_1v98_m40c
     - 1.12
     - 531
     - 247
     - 235
     - 28.1
     - 851
     - 212
     - 639
     - 78
     - 0.81
     - 1.16
     - 1.89
   * - ff_highrc_1v98_125c
     - 1.04
     - 358
     - 312
     - 279
     - 25.9
     - 1069
     - 268
     - 801
     - 95
     - 0.97
     - 1.21
     - 1.22

- match_ok is 1 at every corner.
- The longest search is 1.83 ns at ss_1v62_m40c, against 2.865 ns with the resistor reference, and the least margin is 337 mV at sf_1v98_125c (336 mV at ss_lowrc_1v62_125c), against 286 mV at ff_1v98_125c with the resistor reference.
- I_ML during the bit-0 mismatch runs from 25.0 uA (ss_1v62_125c) to 35.8 uA (ff_1v98_m40c) over the 21 corners, a ratio of 1.43, against 3.4 with the resistor reference. At any one process and temperature the 1.98 V figure is 2.6 to 7.6% above the 1.62 V one over the 21 corners, and up to 8.8% at the crossings.
- The legs stay in saturation up to the trip at every corner: the margin of their drain-source voltage over the kit model's vdsat is at least 77 mV over the 21 corners (sf_1v62_m40c, 297 against 219 mV) and 53 mV at ss_lowrc_1v62_m40c (305 against 252 mV). vdsat runs from 207 to 323 mV. word_headroom's 300 mV misses only at sf_1v62_m40c.
- The three ratio rows miss as pending lists (word_tml at 10 corners, word_trip at all 29, word_v1mm at 18). The next step mends the model.

Results of the first word
-------------------------

This section and the next two record the word with MEN at 0.42 um and VBP from the resistor branch, before fm_bias.

Both runs are ``signoff sim signoff/fm_cells.toml word`` at the three corners of fm_cells, on an uncommitted work tree on top of commit 68effd1 (signoff 1.6c, ngspice-45). The extracted run used the layout of fm_word from that commit with "rc" parasitics. DRC and LVS of fm_word were run separately, in the fm_cells run of commit f859ec1 (see Layout).

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Schematic
     - Extracted
     - Ratio (extracted)
   * - **tt_nom**
     -
     -
     -
     -
   * - t_ml (ns)
     - 0.810
     - 0.542
     - 0.946
     - 1.167
   * - trip (mV)
     - 644.4
     - 797.2
     - 807.9
     - 1.254
   * - V_1mm near / far (mV)
     - 202.6
     - 289.7 / 270.4
     - 265.1 / 248.2
     - 1.308
   * - margin (mV)
     - 441.7
     - 507.5
     - 542.8
     -
   * - t_search (ns)
     - 1.445
     - 0.882
     - 1.489
     -
   * - I_ML (uA)
     - 39.4
     - 42.4
     - 41.7
     -
   * - **ss_1v62_m40c**
     -
     -
     -
     -
   * - t_ml (ns)
     - 1.683
     - 1.102
     - 2.027
     - 1.205
   * - trip (mV)
     - 721.2
     - 862.9
     - 900.5
     - 1.249
   * - V_1mm near / far (mV)
     - 123.9
     - 161.2 / 152.9
     - 147.4 / 141.1
     - 1.190
   * - margin (mV)
     - 597.3
     - 701.7
     - 753.1
     -
   * - t_search (ns)
     - 2.641
     - 1.566
     - 2.865
     -
   * - I_ML (uA)
     - 21.7
     - 22.4
     - 21.9
     -
   * - **sf_1v62_125c**
     -
     -
     -
     -
   * - t_ml (ns)
     - 0.678
     - 0.601
     - 0.991
     - 1.463
   * - trip (mV)
     - 494.4
     - 675.3
     - 612.9
     - 1.240
   * - V_1mm near / far (mV)
     - 214.7
     - 231.0 / 222.0
     - 214.3 / 207.2
     - 0.998
   * - margin (mV)
     - 279.7
     - 444.3
     - 398.5
     -
   * - t_search (ns)
     - 1.452
     - 1.018
     - 1.673
     -
   * - I_ML (uA)
     - 34.4
     - 30.6
     - 30.2
     -

match_ok is 1 in every run. On the extracted word, t_mlso_reset_ns is 0.74, 1.03 and 0.84 ns at tt_nom, ss_1v62_m40c and sf_1v62_125c, vbp_drop_mv is 59, 39 and 54 mV, and vds_src_mv is 235, 147 and 175 mV.

Against the rows on the extracted word:

- word_margin, word_match and word_search hold at every corner. The longest search is 2.865 ns at ss_1v62_m40c, within the 3 ns row but past the sizing's 2.7 ns guard.
- word_tml misses at sf_1v62_125c (1.463).
- word_trip misses at all three corners (1.254, 1.249, 1.240).
- word_v1mm misses at tt_nom (1.308).

On the schematic, word_tml misses at tt_nom (0.669) and ss_1v62_m40c (0.655), word_trip at all three corners and word_v1mm at tt_nom (1.430) and ss_1v62_m40c (1.301). The schematic has no wiring capacitance on ML, so its t_ml is short, and the kit symbols' nrd = nrs = 0.29 / W adds diffusion resistance that the pair figures do not have. Two series 0.42 / 0.15 nfets at 0.25 V carried 40.3 uA with those terms and 47.2 uA without them at tt_nom (plain ngspice, the signoff header of that corner).

Findings of the first word
--------------------------

- The trip read in a search is 120 to 180 mV above the static trip (extracted: 164 mV at tt_nom, 179 mV at ss_1v62_m40c, 119 mV at sf_1v62_125c). ML rises at 0.45 to 0.85 V/ns, and SN needs 0.2 to 0.4 ns to fall 10% against the keeper, starting about 60 mV above VDDP, mainly because MLRST_B couples into it through MPRE. The sizing notes' second simulation found the static trip within 2% on a 0.05 V/ns ramp, so the miss is the dynamic lag and not the trip itself. Note that margin_mv carries the same lag, so it overstates the static margin by as much. The predicted static trip minus the extracted V_1mm is 379 mV at tt_nom, 574 mV at ss_1v62_m40c and 280 mV at sf_1v62_125c.
- I_ML during a search is not src_legs x ileg_ua. MEN takes most of the headroom, which leaves 150 to 235 mV across the source legs, well below the 0.9 V at which ileg_ua is measured. At the 1.62 V corners this lowers I_ML (30.2 uA against 34.4 uA at sf_1v62_125c). At tt_nom the VBP kick dominates instead. When EN_B falls, VBP drops by 40 to 60 mV. We take this to be the legs' gate-drain capacitance, because with SRC at VDDP before the search the legs sit in their linear region, and SRC then drops by about 0.2 V. VBP then recovers over several ns, so the first nanoseconds of every search run on more current. On the extracted word at tt_nom, the highest mismatch level comes 1.5 ns into the window and is 13 to 16 mV above the level at its end. Architecture section 1.5 accepts this kick for the macro, where C_VBP and the other words' legs load VBP in the same proportion, but the sizing does not model it.
- At sf_1v62_125c, t_ml combines the dynamic trip (1.24) with the low I_ML (0.88), which accounts for most of its ratio of 1.46.
- The near and far mismatch levels differ by 6 to 17 mV on the extracted word, and by as much on the schematic, which has no matchline resistance. The two searches use different stacks and masks and start from different VBP histories, and the bench does not separate these from the line resistance.
- With a 1 ns reset, MLSO of the matched search was still at 0.37 V when the next search started at ss_1v62_m40c (extracted), and match_ok came out 0. MLRST must first discharge ML before SN, MLSO_INT, the NAND and MLSO follow, which takes 1.03 ns there. The reset is now 1.5 ns. In the macro's 5 ns cycle, a 2.865 ns search and a 1.03 ns output reset leave about 1.1 ns.

Cost of the first word bench
----------------------------

The decks that signoff wrote for these runs were run again with plain ngspice-45, one thread, signoff's .spiceinit (hsa), under ``/usr/bin/time``. Loading is the same deck with a 10 ps transient.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Loading (s)
     - Whole 17 ns (s)
     - s per simulated ns
     - Peak memory (MB)
   * - extracted
     - tt_nom
     - 1.00
     - 3.49
     - 0.146
     - 263
   * - extracted
     - ss_1v62_m40c
     - 1.03
     - 3.36
     - 0.137
     - 263
   * - extracted
     - sf_1v62_125c
     - 1.02
     - 3.56
     - 0.149
     - 263
   * - schematic
     - tt_nom
     - 0.47
     - 1.14
     - 0.039
     - 233

The extracted fm_word holds 302 devices, 4137 capacitors and 1904 resistors. ``signoff sim`` of the three extracted corners took 5.3 s of wall time on 8 cores, extraction included.

Replica word and MLOFF
----------------------

The replica word, fm_replica_word, is a row of sixteen replica cells on a sense amplifier with 80 source legs, four times a word's (k = 4), behind the word's single MEN of 2.52 um. A replica cell is fm::tcam_cell drawn with -replica 1. Its word line is tied to VSS, and the VSS contacts of the compare stacks reach up to the D1 and D2 gate pads, so both storage nodes sit at VSS, both stacks stay off and the cell matches every key. Every device is drawn as in a data cell, and the search-line gates stay on the column wires. Its output DMLSO carries the same 25 fF load as every MLSO, and its sense node leaves the amplifier on metal3 as DSN.

The MLOFF chain runs from sense node to sense node. fm_mloff_line is a line of six replica cells, with every SL1 column tied to VDD and every SL2 and bit-line column to VSS, so that each cell loads the line like a cell of a matched word, on fm_line_sense, the word's amplifier with its sense node brought out as MLOFF_B. DSN is the line's MEN gate, so the line starts to charge on the word's 20 legs as soon as the replica trips. When the line trips, MLOFF_B falls, and fm_mloff_gate, one NAND2 of MLEN and MLOFF_B with 5.04 um nfets and pfets, raises EN_B and turns every source off. The delay therefore comes from the same bias, cell capacitance and trip as the lead, and the one gate left drives the 17 MEN gates. fm_mloff_delay places the gate on the line's amplifier, the gate's left tap strip on the amplifier's right one, and the line's sense node meets the gate's input on metal3. The cell count is mloff_cells in lib/framematch/sense_sizes.tcl, and tools/mloff_schematic.tcl writes the line's schematic from it, so layout and schematic follow the one number.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
   * - fm_replica_word
     - 262.2 x 3.04
   * - fm_mloff_line (6 cells)
     - 99.8 x 3.04
   * - fm_mloff_gate
     - 20.5 x 3.04
   * - fm_mloff_delay
     - 119.3 x 3.04

fm::ml_sense draws the source mirror in parts between tap strips, two up to 40 legs and two more for each further 40, and an n-tap over each part's gate contact in the well under VDD. The replica's 80 legs are four parts of 20. In two parts of 40 our taps check found p diffusion 14.5 um from an n-tap.

The replica row is 86 um longer than a word. The floorplan has to fold its mirror or place it beside the array when the core is assembled (step 8).

The first chain
~~~~~~~~~~~~~~~

The chain of commit e79cfd7 took DMLSO through an inverter to the line's enable, and the line's loaded MLSO through an inverter and a 1.68 um NAND to EN_B, with a 40-leg replica and six cells. It took 1.53 ns from the replica's trip to EN_B at tt_nom against a lead of 0.38 ns: 424 ps in the replica's output stage and its 25 fF, 107 ps in the inverter, 244 ps on the line, 327 ps in the line's sense and 428 ps in the gate with its 17 MEN gates. The present chain starts from the sense nodes, drops the inverters and the output stages, and drives EN_B from one NAND of three times the width. The sense nodes fall more slowly than an output stage switches, because each SN waits for its matchline to pass the trip against the keeper, so the replica was made stronger (k = 4) to lead by more of the chain's own part. We tried these forms at tt_nom on the extracted cells of the first chain (the work tree that became commit e79cfd7) and, in the last rows, of the drawn chain, with the gates as plain devices:

.. list-table::
   :header-rows: 1

   * - Chain at tt_nom
     - Delay (ps)
     - Lead (ps)
     - t_over (ps)
     - Window (ns)
   * - the first chain, drawn (commit e79cfd7, k = 2, six cells)
     - 1531
     - 381
     - 1145
     - 1.991
   * - inverters from the two MLSO_INT, NAND of 2.52 um (k = 2, six cells)
     - not read
     - not read
     - 626
     - 1.436
   * - the two amplifiers' own NAND nodes, NAND of 2.52 um
     - not read
     - not read
     - 715
     - 1.526
   * - the replica's NAND node and the line's SN, NAND of 2.52 um
     - not read
     - not read
     - 586
     - 1.395
   * - both sense nodes, NAND of 5.04 um
     - 807
     - 389
     - 418
     - 1.207
   * - inverters from both MLSO_INT, NAND of 5.04 um
     - 974
     - 415
     - 559
     - 1.349
   * - both sense nodes, NAND of 5.04 um, k = 4 from two more amplifiers on the replica's line, the line on a copy of the word's amplifier with 6 x 2.94 fF
     - 806
     - 535
     - 271
     - 1.054
   * - the same with 3 x 2.94 fF
     - 624
     - 543
     - 77, and the matched word read as a miss
     - 0.872
   * - drawn, k = 4 behind one MEN, six cells (commit 6260685)
     - 890
     - 468
     - 418
     - 1.231
   * - the same cells with a skewed inverter (0.42 / 1.68 um), an inverter (1.26 / 2.52 um) and the NAND as plain devices
     - 768
     - 478
     - 289
     - 1.088

"Not read" marks runs whose replica trip measure did not fire in our trial deck. The plain NAND on the same drawn cells gave 796 ps, so the skewed inverters would save about 30 ps at tt_nom, a third of the 94 ps between that plain NAND and the extracted gate. We kept the single NAND. The trials ran in plain ngspice-45 on decks that signoff wrote, edited by hand, and are not kept.

Replica bench
~~~~~~~~~~~~~

benches/replica.sp drives the replica, the delay line and gate, and two data words that share every search line, on fm_bias with the VBP load of the other 14 words (benches/replica_load.spi). It runs two searches back to back at the rated 5 ns cycle, MLRST high for 1.5 ns and MLEN for 3.5 ns. Word 1 matches the first key and word 2 misses it at bit 15, the far end, and the second key changes bit 15 alone, so the roles swap. The figures are the matched line's time over its trip before EN_B rises (t_over_ps), the matched word's MLSO, the highest 1-bit-mismatch line against the trip (margin_off_mv) and search_correct, with the lead, the delay from the replica's trip to EN_B rising, its five steps and the EN_B window as notes. The bench takes the line and the gate as two cells, connected in the deck where fm_mloff_delay joins them by abutment.

From ``signoff sim signoff/fm_word_corners.toml replica`` on commit 6260685, extracted netlists with "rc" parasitics:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_nom
     - ss_1v62_m40c
     - sf_1v62_125c
     - Row
   * - search_correct
     - 1
     - 1
     - 1
     - at least 1
   * - t_search (ns)
     - 1.454
     - 2.044
     - 1.434
     - at most 3.0
   * - t_over (ps)
     - 418
     - 663
     - 629
     - at least 150
   * - margin_off (mV)
     - 526
     - 667
     - 349
     - at least 150
   * - lead (ps)
     - 468
     - 597
     - 308
     -
   * - delay (ps)
     - 890
     - 1304
     - 946
     -
   * - delay / lead
     - 1.90
     - 2.18
     - 3.07
     -
   * - EN_B window (ns)
     - 1.231
     - 1.947
     - 1.328
     -

The delay's five steps, from the bench's step figures:

.. list-table::
   :header-rows: 1

   * - Step (ps)
     - tt_nom
     - ss_1v62_m40c
     - sf_1v62_125c
   * - the replica's SN from 90% to 50% of vdd
     - 89
     - 108
     - 107
   * - on to the line's first 50 mV
     - 48
     - 96
     - 63
   * - the line to its trip
     - 300
     - 516
     - 276
   * - the line's SN from 90% to 50%
     - 209
     - 200
     - 203
   * - on to EN_B at half of vdd
     - 244
     - 383
     - 297

The line, the part that follows the bias, is 276 to 516 ps of the delay. The two sense nodes and the gate, 590 to 790 ps, follow the nfets and the supply, and at sf_1v62_125c, where slow nfets meet the hot corner's strong legs, they alone take twice the lead.

At the 21 corners and the eight crossings (the same command on commit 6260685) every search reads right and every row holds: t_over is 252 ps (ff_highrc_1v98_m40c) to 762 ps, margin_off 330 to 681 mV and the search 0.98 to 2.04 ns. With four cells instead of six, fs_1v98_m40c kept only 117 ps and tt_1v98_m40c 142 ps with three (the same bench on commit 8e21785, and on a copy of its work tree with three cells), so the line holds six. Next to the predictions of ``tclsh tools/size_ml.tcl`` on the same commit:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lead (ps)
     - Predicted (ps)
     - Ratio
     - Delay (ps)
     - Predicted (ps)
     - Ratio
     - Delay / lead
     - t_over (ps)
     - Window (ns)
   * - tt_nom
     - 468
     - 709
     - 0.66
     - 890
     - 813
     - 1.10
     - 1.90
     - 418
     - 1.231
   * - tt_1v62_m40c
     - 476
     - 722
     - 0.66
     - 1013
     - 908
     - 1.12
     - 2.13
     - 523
     - 1.492
   * - tt_1v62_125c
     - 422
     - 689
     - 0.61
     - 952
     - 849
     - 1.12
     - 2.26
     - 520
     - 1.329
   * - tt_1v98_m40c
     - 483
     - 699
     - 0.69
     - 814
     - 759
     - 1.07
     - 1.69
     - 328
     - 1.112
   * - tt_1v98_125c
     - 390
     - 565
     - 0.69
     - 808
     - 700
     - 1.15
     - 2.07
     - 418
     - 1.068
   * - ss_1v62_m40c
     - 597
     - 904
     - 0.66
     - 1304
     - 1090
     - 1.20
     - 2.18
     - 663
     - 1.947
   * - ss_1v62_125c
     - 586
     - 871
     - 0.67
     - 1243
     - 1044
     - 1.19
     - 2.12
     - 594
     - 1.752
   * - ss_1v98_m40c
     - 661
     - 877
     - 0.75
     - 1029
     - 900
     - 1.14
     - 1.56
     - 358
     - 1.416
   * - ss_1v98_125c
     - 562
     - 794
     - 0.71
     - 1051
     - 896
     - 1.17
     - 1.87
     - 487
     - 1.396
   * - ff_1v62_m40c
     - 350
     - 560
     - 0.62
     - 781
     - 753
     - 1.04
     - 2.23
     - 425
     - 1.134
   * - ff_1v62_125c
     - 277
     - 474
     - 0.58
     - 736
     - 706
     - 1.04
     - 2.66
     - 459
     - 1.016
   * - ff_1v98_m40c
     - 335
     - 498
     - 0.67
     - 633
     - 634
     - 1.00
     - 1.89
     - 296
     - 0.859
   * - ff_1v98_125c
     - 245
     - 369
     - 0.66
     - 624
     - 649
     - 0.96
     - 2.55
     - 379
     - 0.820
   * - sf_1v62_m40c
     - 368
     - 643
     - 0.57
     - 1159
     - 970
     - 1.20
     - 3.15
     - 762
     - 1.720
   * - sf_1v62_125c
     - 308
     - 571
     - 0.54
     - 946
     - 833
     - 1.14
     - 3.07
     - 629
     - 1.328
   * - sf_1v98_m40c
     - 389
     - 610
     - 0.64
     - 843
     - 758
     - 1.11
     - 2.17
     - 451
     - 1.158
   * - sf_1v98_125c
     - 272
     - 433
     - 0.63
     - 766
     - 712
     - 1.08
     - 2.82
     - 494
     - 1.023
   * - fs_1v62_m40c
     - 537
     - 794
     - 0.68
     - 1013
     - 914
     - 1.11
     - 1.89
     - 460
     - 1.451
   * - fs_1v62_125c
     - 546
     - 794
     - 0.69
     - 1011
     - 916
     - 1.10
     - 1.85
     - 438
     - 1.391
   * - fs_1v98_m40c
     - 581
     - 776
     - 0.75
     - 844
     - 795
     - 1.06
     - 1.45
     - 258
     - 1.135
   * - fs_1v98_125c
     - 528
     - 726
     - 0.73
     - 878
     - 806
     - 1.09
     - 1.66
     - 350
     - 1.149
   * - ss_lowrc_1v62_m40c
     - 364
     - 702
     - 0.52
     - 1163
     - 1024
     - 1.14
     - 3.19
     - 758
     - 1.794
   * - ss_lowrc_1v62_125c
     - 367
     - 672
     - 0.55
     - 1088
     - 1001
     - 1.09
     - 2.96
     - 655
     - 1.590
   * - ss_lowrc_1v98_m40c
     - 446
     - 675
     - 0.66
     - 890
     - 854
     - 1.04
     - 2.00
     - 435
     - 1.268
   * - ss_lowrc_1v98_125c
     - 375
     - 623
     - 0.60
     - 909
     - 877
     - 1.04
     - 2.43
     - 518
     - 1.248
   * - ff_highrc_1v62_m40c
     - 526
     - 727
     - 0.72
     - 896
     - 788
     - 1.14
     - 1.70
     - 366
     - 1.257
   * - ff_highrc_1v62_125c
     - 419
     - 598
     - 0.70
     - 848
     - 713
     - 1.19
     - 2.03
     - 430
     - 1.133
   * - ff_highrc_1v98_m40c
     - 478
     - 633
     - 0.75
     - 730
     - 646
     - 1.13
     - 1.53
     - 252
     - 0.963
   * - ff_highrc_1v98_125c
     - 356
     - 467
     - 0.76
     - 712
     - 649
     - 1.10
     - 2.00
     - 357
     - 0.914

- The lead is 0.52 to 0.76 of the prediction, within 15% at none of the 29 corners. The model lets the source node of 80 legs lift the replica past its trip at once, while the drawn replica draws four times I_ML through the word's single MEN and trips 0.34 ns after EN_B falls at tt_nom.
- The delay is 0.96 to 1.20 times the prediction, within 15% at 23 of 29. It is above at tt_1v98_125c (1.15), ss_1v62_m40c (1.20), ss_1v62_125c (1.19), ss_1v98_125c (1.17), sf_1v62_m40c (1.20) and ff_highrc_1v62_125c (1.19). The model's parts are not the bench's, though: it puts 0.65 ns at tt_nom in the two sense nodes and the gate and 0.16 ns on the line, where the bench has 0.54 and 0.35 ns.
- The spread, the replica's lead against the slowest word under mismatch, is predicted at 0.07 to 0.16 ns. The bench runs without mismatch. ``make replica-spread`` on commit 5d59008 (the word bench's stand-in replica, four amplifiers and 80 legs on one line, 20 mismatch samples a corner) gave a sigma of 57.7, 58.0 and 46.9 ps at tt_nom, ss_1v62_m40c and ff_1v98_125c, three sigma 173, 174 and 141 ps against the model's 117, 161 and 71 ps. Three sigma taken from the least nominal t_over (252 ps) leaves about 80 ps, near the 77 ps at which a trial read a matched word as a miss, so the six cells hold mismatch with little to spare.
- Delay over lead spans 1.45 (fs_1v98_m40c) to 3.15 (sf_1v62_m40c) over the 21 corners, 2.17 times, and reaches 3.19 at ss_lowrc_1v62_m40c with the crossings, against the 1.3 asked (2.38 times with the first chain). The sense nodes and the gate take most of the delay and follow the nfets and the supply rather than the bias. A chain that tracked the lead exactly, at the least ratio of 1.45, would raise EN_B 679 ps after the replica's trip at tt_nom instead of 890. The miss costs those 211 ps of window on every line that the budget counts, 1.8 V x 826.6 uA x 0.211 ns = 314 fJ or 1.2 fJ/bit at tt_nom (the plan put the overrun of a plain inverter chain at 1.3 fJ/bit).

The sweep ran on commit 6260685 at 29 corners, one ``signoff sim`` per corner, seven at a time (budget notes, Replica bench).

Hand calculation at tt_nom
~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt_nom the delay splits into the replica's sense node, the line and the gate. We take the bench's trip (0.796 V, ML when the matched word's SN passes 90% of vdd), the line's capacitance of tools/size_ml.tcl (C_D = 6 x 2.94 + 3.46 = 21.1 fF, from the extracted tile and sense) and its I_ML after the kick (41.33 uA):

- The line from 0 V: C_D x V_trip / I_ML = 21.1 fF x 0.796 V / 41.33 uA = 406 ps. With the source node's whole charge delivered at once, as the model takes it, the line starts at 0.507 V and needs 21.1 fF x 0.289 V / 41.33 uA = 148 ps. The bench gives 348 ps from DSN at half of vdd to the line's trip, because MEN opens as slowly as DSN falls and passes the source node's charge over about 100 ps.
- The gate: EN_B carries 17 x 2.52 um x 1.06 fF/um of MEN gates, 7.75 fF of wire and 8.5 fF of NAND drains, 61.7 fF. Scaled from the FO4 inverter of the device figures (51.6 ps, a 0.84 um pfet into 6.4 fF), the 5.04 um pfet raises it in 51.6 ps x (61.7 / 5.04) / (6.4 / 0.84) = 83 ps on a sharp input. The bench gives 453 ps from the line's SN at 90% of vdd to EN_B at half of vdd, because SN falls only as fast as MSNS pulls it down against the keeper with the NAND's 10 um of gate on it, and the pfet conducts well only once SN is far below VDD less its threshold. The tsa deck's tenl, 450 ps at 1.2 V/ns, holds this.
- The replica's SN: the tsa deck's tsnr, 202 ps at 1.2 V/ns from the static trip to half of vdd. The bench gives 89 ps from 90% to half of vdd, and the first part of tsnr lies before the bench's start.

By hand the delay is 202 + 406 + 450 = 1058 ps without the step and 202 + 148 + 450 = 800 ps with it, against 890 ps on the bench and 813 ps from tools/size_ml.tcl, which takes the step. The two bracket the bench within 19% and 10%, so neither a factor of two nor a lost step would pass unseen. The line, the part that tracks the lead, is 348 ps of the 890.

Replica-delay fault
~~~~~~~~~~~~~~~~~~~

tests/faults/replica_delay_short.patch keeps one cell of the line's six in lib/framematch/sense_sizes.tcl, and its build writes the line's layout and schematic from that count. fm_cells plants it twice, against replica_search_correct (entry replica_delay_short) and against our replica_t_over (entry replica_delay_short_margin). With one cell the chain still leaves the matched word 119, 285 and 366 ps over its trip at tt_nom, ss_1v62_m40c and sf_1v62_125c, so both searches read right and the entry on search_correct escapes at the three CI corners. It stays in signoff/pending. Our t_over row catches the patch at tt_nom. We ran the patched copy (commit 8e21785 with the patch, whose one-cell line is that of 6260685) at the 29 corners, one ``signoff sim`` per corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - search_correct
     - t_over (ps)
     - Clean t_over (ps)
   * - tt_nom
     - 1
     - 119
     - 418
   * - tt_1v62_m40c
     - 1
     - 222
     - 523
   * - tt_1v62_125c
     - 1
     - 221
     - 520
   * - tt_1v98_m40c
     - 0
     - read as a miss
     - 328
   * - tt_1v98_125c
     - 1
     - 147
     - 418
   * - ss_1v62_m40c
     - 1
     - 285
     - 663
   * - ss_1v62_125c
     - 1
     - 214
     - 594
   * - ss_1v98_m40c
     - 0
     - read as a miss
     - 358
   * - ss_1v98_125c
     - 0
     - read as a miss
     - 487
   * - ff_1v62_m40c
     - 1
     - 197
     - 425
   * - ff_1v62_125c
     - 1
     - 238
     - 459
   * - ff_1v98_m40c
     - 1
     - 86
     - 296
   * - ff_1v98_125c
     - 1
     - 185
     - 379
   * - sf_1v62_m40c
     - 1
     - 462
     - 762
   * - sf_1v62_125c
     - 1
     - 366
     - 629
   * - sf_1v98_m40c
     - 1
     - 187
     - 451
   * - sf_1v98_125c
     - 1
     - 268
     - 494
   * - fs_1v62_m40c
     - 1
     - 139
     - 460
   * - fs_1v62_125c
     - 1
     - 107
     - 438
   * - fs_1v98_m40c
     - 0
     - read as a miss
     - 258
   * - fs_1v98_125c
     - 0
     - read as a miss
     - 350
   * - ss_lowrc_1v62_m40c
     - 1
     - 473
     - 758
   * - ss_lowrc_1v62_125c
     - 1
     - 380
     - 655
   * - ss_lowrc_1v98_m40c
     - 1
     - 156
     - 435
   * - ss_lowrc_1v98_125c
     - 1
     - 241
     - 518
   * - ff_highrc_1v62_m40c
     - 0
     - read as a miss
     - 366
   * - ff_highrc_1v62_125c
     - 1
     - 138
     - 430
   * - ff_highrc_1v98_m40c
     - 0
     - read as a miss
     - 252
   * - ff_highrc_1v98_125c
     - 0
     - read as a miss
     - 357

The patched copy reads a matched word as a miss at five of the 21 corners (tt_1v98_m40c, ss_1v98_m40c, ss_1v98_125c, fs_1v98_m40c and fs_1v98_125c) and at three crossings (ff_highrc_1v62_m40c, ff_highrc_1v98_m40c and ff_highrc_1v98_125c), the 1.98 V and high-RC corners, where the sense nodes and the gate are fast against a long lead. It escapes search_correct at the other 21 corners, the three CI corners among them, and leaves t_over under 150 ps at 14 of the 29. To catch it at the CI corners the chain's own part must be shorter than the lead everywhere. At sf_1v62_125c the two sense nodes and the gate take 670 ps against a lead of 308 ps, more than even a replica that tripped at once would lead by, so this needs a faster reading of the trip than the word's sense node gives.

A shorter line cannot close this. We took the line out altogether in a study on the work tree of commit f7a8801, with the bench edited by hand so that the replica's DSN drives the gate's MLOFF_B directly and the line hangs on DSN unused (``signoff sim`` of a copy of fm_word_corners.toml, extracted cells, not kept):

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, no line (ps)
     - Lead (ps)
     - Matched word
   * - tt_nom
     - 359
     - 468 (clean bench)
     - stopped below its trip
   * - ss_1v62_m40c
     - 537
     - 597 (clean bench)
     - stopped below its trip
   * - sf_1v62_125c
     - 440
     - 265
     - 145 ps over its trip, read right

Even with no line, the replica's sense node and the gate alone take 440 ps at sf_1v62_125c, where the slow nfets meet the hot corner's strong legs, against a lead of 265 ps. No patch of the line's size can therefore make the fault show on search_correct at all three CI corners. It needs a chain whose fixed part is shorter than the lead at sf_1v62_125c, which is the same lever as the tracking row.

Open points
-----------

- The ratio rows and word_headroom miss as signoff/pending lists. The hand model of tools/size_ml.tcl is mended against this bench in the next step.
- The bench starts awake, so it does not see the wake-up of fm_bias. The bias bench does (see the bias notes).
- The hand model overpredicts the 80-leg replica's lead by 1.3 to 1.9 times, because it takes the source node's step without the single MEN's resistance, so tools/size_ml.tcl holds the line at the bench's six cells. The ramp deck of the device figures still biases a 40-leg replica.
- The chain's own part, two sense nodes and a gate, outlasts the lead at most corners, so delay over lead misses its 1.3 and the replica-delay fault escapes search_correct at the CI corners. A faster reading of the trip on the replica and the line is the next lever.
- The replica row is 86 um longer than a word, which the array core has to place.
