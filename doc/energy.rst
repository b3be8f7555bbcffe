Search energy
=============

The specification holds search energy to 3 fJ per bit per search at tt_nom, with each column changing its key in half the searches (8 flips a search). That is 768 fJ for the 256 bits of a search. The row is judged by the energy bench (step 10), which does not exist yet, so the figures here are the hand model of tools/size_ml.tcl.

Budget
------

From ``tclsh tools/size_ml.tcl`` at commit 7d0c641, on the device figures of commit 92d9ba9, for the sizes that it chose (MSNS 1.26 / 0.15 um, MKEEP 0.42 / 2 um, 20 source legs per word, a 40-leg replica, a 10-stage MLOFF chain):

.. list-table::
   :header-rows: 1

   * - Term
     - fJ
     - fJ/bit
     - What it counts, and where the capacitance comes from
   * - search lines
     - 474.1
     - 1.85
     - 8 flips x C_SL VDD^2 / 2, with SL1 and SL2 equalised before each flip. C_SL = 17 cells x csl_ff (2.03 fF, measured on the extracted tile) + the driver's drains = 36.6 fF.
   * - matchlines
     - 1652.7
     - 6.46
     - VDD x (16 I_ML + the replica's current) x the time from EN_B falling to MLOFF turning the sources off (1.296 ns). I_ML = 39.4 uA. Every line draws its source current for the whole window, matched or not.
   * - control nets
     - 230.1
     - 0.90
     - one full swing a search of MLRST (16.9 fF), MLRST_B (15.3 fF), EN_B (15.3 fF) and the MLOFF chain (23.5 fF). Gates from the cg figures, wire assumed at 0.15 fF/um over 17 rows.
   * - sense and outputs
     - 209.2
     - 0.82
     - SN, MLSO_INT and the output with its 25 fF load, for one matched word and the replica.
   * - bias
     - 35.7
     - 0.14
     - the reference current (3.96 uA) over the 5 ns cycle.
   * - drivers and pins
     - 160.6
     - 0.63
     - the MLRST and MLEN pins, 8 key pins, and assumed driver logic of 4 fF a flipped column.
   * - total
     - 2762.4
     - 10.79
     - against 3 fJ/bit: not met

The two largest terms are the matchlines (6.46 fJ/bit) and the search lines (1.85 fJ/bit).

The matchline term is VDD x (16 + k) x (C_ML V_trip / k + I_ML t_delay), where the replica is k times stronger and t_delay runs from the replica's trip to MLOFF. The first part does not depend on I_ML (516 fJ). The second does (1136 fJ), and it is about two thirds of the term at tt_nom, because the resistor reference gives 1.8 times the ss_1v62_m40c current there, while the delay is set at ss_1v62_m40c.

Attempts
--------

Each attempt is a run of tools/size_ml.tcl at commit 7d0c641 with one of its levers, which change the figures on paper and write no file. Nothing was drawn or simulated for them.

.. list-table::
   :header-rows: 1

   * - #
     - Lever and command
     - What changed
     - Total (fJ/bit)
   * - 1
     - lower trip: ``-candidate 1.68_4`` and ``-candidate 1.26_4``
     - The two weakest keepers with the widest sense devices (trip 0.591 and 0.611 V at tt_nom). No leg count meets both limits: 18 legs or fewer miss the 2.7 ns search at ss_1v62_m40c, and 22 or more break the guarded margin at the hot corners (1.68_4 at 22 legs keeps 119 mV at tt_1v98_125c against the 187 mV it needs).
     - no design
   * - 2
     - less I_ML at the fast corners: ``-bias flat``
     - Every corner gets the leg current of ss_1v62_m40c, the best a perfectly flat reference could do. The sizer then takes MSNS 1.68 / 0.15 with MKEEP 0.42 / 4 and 26 legs. I_ML at tt_nom falls from 39.4 to 28.2 uA, but the lower current lengthens every line's charge, so the matchlines fall only from 6.46 to 5.69 fJ/bit.
     - 10.09
   * - 3
     - smaller C_ML and C_SL: ``-cell_scale 0.6``
     - The cell's matchline and search-line capacitance scaled to 0.6. The 12 um2 stretch area is 0.55 of today's cell, and a cell without the metal1 jumpers on the search lines would shed much of their wire. C_SL falls to 22.8 fF and C_ML to about 31 fF.
     - 7.47
   * - 4
     - both: ``-bias flat -cell_scale 0.6``
     - Attempts 2 and 3 together. This is the best figure on paper.
     - 7.08

Analysis
--------

The row is out of reach for this architecture at these sizes, and we expect it to stay out of reach after the periphery is drawn:

- Every one of the 17 matchlines must be charged to the trip in every search, matched or not, because the race only ends when the slowest matched line has tripped. That alone costs 17 x C_ML x V_trip x VDD. With the 0.6 cell of attempt 3 (C_ML about 31 fF) and the lowest trip that the margin allows at tt_nom (0.59 V), it is about 560 fJ, or 2.2 fJ/bit, with no overrun at all.
- The search lines add 1.15 fJ/bit in that cell, with equalisation.
- These two floors already sum to 3.3 fJ/bit, before the control nets, the sense amplifiers and the outputs, the bias and the pins, which come to 2.5 fJ/bit in this budget.

So the row stays in signoff/pending as unmet. Its best figure is 7.08 fJ/bit on paper (attempt 4), against 10.79 fJ/bit for the design as sized. Three attempts and this analysis start its out-of-reach record. A measured record needs the energy bench of step 10. Charge-shared selective precharge, planned for a later release, attacks the matchline floor directly.

The quadrupled-mirror fault's energy entry stays a listed miss for as long as the row fails without it.

Changes since the budget
------------------------

- MEN went from 0.42 to 1.26 um (see the word notes). That adds 0.84 um of drain to C_ML and 15 fF to EN_B over 17 rows. ``tclsh tools/size_ml.tcl`` on the work tree of the bias change (device figures of the crossing-corner commit 0710612) gives 11.00 fJ/bit against 10.79, the control nets going from 0.90 to 1.09 fJ/bit.
- MEN went on from 1.26 to 2.52 um, so that the source legs stay in saturation up to the trip at every corner (word notes). ``tclsh tools/size_ml.tcl`` on commit 52d2d36 gives 11.31 fJ/bit; each 0.42 um finger of MEN adds about 0.1 fJ/bit through C_ML and EN_B.
- The bias term still counts the resistor branch of the device figures (3.96 uA). The extracted fm_bias drew 7.3 uA at tt_nom (bias_dc.i_ref_ua) before its loop was mended, and draws 9.8 uA since NA has its diode and four legs (bias_dc.i_ref_ua at tt_nom, ``make word-corners`` on commit 52d2d36). Over the 5 ns cycle at 1.8 V that is 88 fJ, 0.34 fJ/bit instead of 0.14. The hand model takes the drawn reference's current in the next step.
- With fm_bias, I_ML at tt_nom is 24.1 uA at the operating point (bias_dc.i_ml_dc_ua) and 29.6 uA in the word bench's search, against the 39.4 uA of the resistor branch that the budget assumes. The matchline term scales with it, and stays on paper until the model is mended.

The mended hand model (sizing notes) takes the source current after the kick from fm_bias and the bias term from fm_bias's own current, and it chose MKEEP 0.42 / 0.5 um and a 36-leg replica. ``tclsh tools/size_ml.tcl`` at commit f642a9c gives 10.88 fJ/bit:

.. list-table::
   :header-rows: 1

   * - Term
     - fJ
     - fJ/bit
     - What changed
   * - search lines
     - 474.1
     - 1.85
     - nothing
   * - matchlines
     - 1499.8
     - 5.86
     - I_ML = 42.3 uA after the kick, and 1.106 ns from EN_B to MLOFF
   * - control nets
     - 352.9
     - 1.38
     - EN_B on MEN of 2.52 um, 53.2 fF
   * - sense and outputs
     - 209.2
     - 0.82
     - nothing
   * - bias
     - 87.9
     - 0.34
     - fm_bias's own 9.77 uA (the ramp deck's ibias_ua)
   * - drivers and pins
     - 160.6
     - 0.63
     - nothing
   * - total
     - 2784.5
     - 10.88
     - against 3 fJ/bit: not met

The levers of the attempts above take the mended model too; their records stand at commit 7d0c641 and were not run again.

Measured window
---------------

The replica bench gives the measured EN_B window, from MLEN to MLOFF, on the drawn replica word, delay line and gate (word notes, Replica word and MLOFF). tools/size_ml.tcl on commit 6260685 predicts 0.813 ns at tt_nom for the sizes it takes (20 legs, an 80-leg replica, a delay line of six cells), a matchline term of 1209.6 fJ and a total of 9.95 fJ/bit. The bench measured 1.231 ns at tt_nom on the same commit. With that window the matchline term is 1.8 V x (16 x 41.33 + 165.3) uA x 1.231 ns = 1832 fJ, 2.4 fJ/bit more, and the total 12.4 fJ/bit.

The first chain (commit e79cfd7) measured 1.991 ns and a matchline term of 2731 fJ (15.7 fJ/bit in all), so taking the chain from the two sense nodes and dropping its inverters and output stages took 899 fJ (3.5 fJ/bit) off the matchline term, with a replica twice as strong. The term still counts the replica's source (165.3 uA, four times I_ML) over the whole window, as the plan's budget does. The replica is a matched line, so its legs stop drawing current once it nears VDDP, and this part of the term (1.4 fJ/bit at 1.231 ns) overstates what it spends.

Search-line driver
------------------

The drawn fm_sl_driver and its bench replace two assumptions of the budget (search-line driver notes). The driver hangs more on each line than its output drains, and its own logic costs far more than the 4 fF a flip that the plan assumed.

- C_SL now counts the drains of the output pair, the equaliser and the clamp, the gate of the decision nfet, and the gate of the output pfet, which the pfet that turns on charges from VDDP. With the resized driver (output pfets 3.36 um, output nfets 1.68 um, equaliser 2.52 um) that is 9.6 fF at tt_nom, and C_SL is 44.2 fF. The second simulation's flip of a two-row tile on such a driver reads 0.98 of the model with the pfet's gate and 0.75 without it (``make sim`` on the work tree of commit 4721627).
- The column alone is 36.5 fF on the bench (sl_csl at tt_nom), against 34.6 fF from 17 times the tile's csl_ff.
- An equalised flip costs the driver itself 243 fJ at tt_nom, 190 fJ at ss_1v62_m40c and 197 fJ at sf_1v62_125c (sl_energy_driver, the twin without a column, ``signoff sim signoff/fm_cells.toml sl_driver`` on the work tree of commit 4721627). That is 75 fF at 1.8 V. Of it, 3.2 fF is the equaliser's gate and 4.8 fF half of what the driver hangs on its lines, which the budget counts in their own terms, so tools/sizing.tcl takes driver_internal_ff = 67 fF.

``tclsh tools/size_ml.tcl`` on the same work tree gives 16.93 fJ/bit:

.. list-table::
   :header-rows: 1

   * - Term
     - fJ
     - fJ/bit
     - What changed
   * - search lines
     - 572.2
     - 2.24
     - C_SL 44.2 fF with the driver's part
   * - matchlines
     - 1209.6
     - 4.72
     - nothing in this step
   * - control nets
     - 276.7
     - 1.08
     - nothing in this step
   * - sense and outputs
     - 209.2
     - 0.82
     - nothing
   * - MLOFF line
     - 129.2
     - 0.50
     - nothing in this step
   * - bias
     - 87.9
     - 0.34
     - nothing
   * - drivers and pins
     - 1849.2
     - 7.22
     - 67 fF of driver logic a flip, from the bench
   * - total
     - 4334.0
     - 16.93
     - against 3 fJ/bit: not met

The driver is now the largest term. On the schematic with ideal wiring at tt_nom, with the first sizes and the VDDP of each group read apart, an equalised flip cost 20 to 27 fJ in the key chain, 34 fJ in the decision node and EQL, 30 to 34 fJ in the predrivers and 10 to 14 fJ in the output stage. A rising flip without equalisation cost 58 fJ in the output stage, because the pull-up turns on two stages before the pull-down turns off. The 57 fF of wiring in the first layout raised the twin's equalised flip from 101 to 181 fJ. Equalisation still pays for itself on the drawn column: at tt_nom an equalised flip costs the column 62 fJ and one without 112 fJ, and the driver 243 against 231 fJ. The layout is the first lever, since its wiring nearly doubled the twin's energy, and a more compact driver row would shed much of it. Holding both output stages off with EQ itself, in place of the key chain that now wins the race against the drive, looks no better on paper: EQ would then switch an inverter and four gate inputs in all 16 columns in every search, roughly 9 fF a column or 470 fJ a search at 1.8 V, against roughly 280 fJ that the chain costs in 8 flips. Neither has been drawn or simulated.
