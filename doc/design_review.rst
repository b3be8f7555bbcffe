Design review
=============

Before any design work, the plan for fm_tcam16x16 went through the design review recorded in "Design review of the first plan", which worked concrete cases through it at the worst corner and recomputed its budgets. Each finding below changed the plan, and the frame-match architecture holds the fixed version. No limit of the specification was eased.

Where a part is not built yet, the last column names the step of the order of work (the frame-match architecture, section 8) that will cover it. Until then the row that holds it stands in signoff/pending.

First review
------------

The findings are those of "Design review of the first plan".

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Search energy came to 4 to 7 fJ/bit against the 3 fJ/bit row. With C_SL near 21 fF, eight rising search lines cost about 2 fJ/bit. All 17 matchlines draw I_ML up to a sense trip of 0.55 to 0.76 V, which is another 2 fJ/bit, and the control nets add about 0.8.
     - high
     - A term-by-term budget is computed from extracted capacitances before any periphery is laid out. Search-line equalisation, the early replica, small control-net loads and a flat bias are the baseline. If the sum still exceeds 3 fJ/bit, the row stays pending and its out-of-reach record is started.
     - Budget test of tools/size_ml.tcl (step 2). Energy bench on spec:energy (step 10).
   * - 2
     - CI could not finish in 60 minutes. The first short form cost 112 to 194 CPU-minutes, which is 73 to 104 minutes on 8 cores and 123 to 171 minutes on 2.
     - high
     - The short form has three corners (tt_nom, ss_1v62_m40c, sf_1v62_125c), 8 Monte Carlo samples and short decks. The macro short form is held to 80 CPU-minutes with faults, and the signoff job count follows free memory.
     - Wall time of .ci/run on every landing, which stops make test before the 60-minute limit. Bench costs in doc/budget.rst, entered by each step that adds a bench (steps 7 to 12).
   * - 3
     - The pattern bench with 0, 1 and X in every cell needs 48 writes and about 96 searches (about 580 ns). That is 44 to 78 minutes per run, past the 30-minute limit of a bench run.
     - high
     - tools/pattern.tcl writes two decks. The CI deck writes each cell once with 0, 1 and X spread over rows and columns (about 80 ns). The whole form runs three passes (about 250 ns). The generator prints the single-cell fault coverage of each deck.
     - spec:pattern and the coverage test of tools/pattern.tcl (step 11).
   * - 4
     - The shortened replica-delay fault could not fail. A replica equal to a data word trips together with every matched word, so even a zero delay leaves matched lines near 0.9 V against a 0.65 V trip and search_correct stays 1.
     - high
     - The replica's source leg is 1.5 to 2 times I_ML, so it trips early by design. The MLOFF delay covers the replica's lead plus the spread to the slowest matched word, which tools/size_ml.tcl checks at all 21 corners.
     - Corner check in tools/size_ml.tcl (step 2). The replica bench of fm_cells, with the planted faults replica_delay_short on replica_search_correct and replica_delay_short_margin on replica_t_over (step 6). The drawn chain's two sense nodes and its gate outlast the lead of a replica of twice a word's legs, so the replica has four times (80 legs). Even a one-cell line leaves matched words 119 to 366 ps over their trip at the three CI corners, so the entry on search_correct escapes there and stays listed in signoff/pending, and the margin entry catches the patch at tt_nom (word notes, Replica word and MLOFF).
   * - 5
     - The doubled compare-stack L escaped the margin row. Two series W=0.42 nfets at twice the length raise the 1-bit-mismatch line only from 0.12 to 0.15 V to 0.2 to 0.29 V, while the trip is 0.55 to 0.76 V. The margin row would catch it only with I_ML of 34 uA or more, which is a weaker design.
     - high
     - The margin is read at the static trip. Our own row v1mm_ratio holds the 1-bit-mismatch level to the prediction of tools/sizing.tcl for the same corner, within 0.75 to 1.25 (it replaced a single maximum, the worst-corner prediction plus 25%, which would have let the fault escape at every corner of the short form), and the fault is aimed at it. If the fault still escapes, it is kept as a listed miss with the figure it reached.
     - Fault stack_l_double on spec:v1mm_ratio (step 7).
   * - 6
     - The quadrupled-mirror fault was aimed only at the energy row, which already fails on the clean design (finding 1). signoff refuses a fault whose row fails without it.
     - medium
     - A second named entry on spec:margin. The entry on spec:energy stays a listed miss while the energy row is unmet.
     - Faults mirror_x4_margin and mirror_x4_energy (step 10).
   * - 7
     - Reading the margin at the MLSO edge adds the sense amplifier's lag (0.15 to 0.2 V at tt) and overstates the margin.
     - medium
     - The trip is read when SN has fallen 10% below its precharge level. The locked text of the margin row says the same.
     - Margin bench on spec:margin (step 7).
   * - 8
     - A 3 pF VBP capacitor returned to VDDP rides up at wake-up, and VBP then falls on the reference current alone (about 90 ns against the 50 ns row).
     - medium
     - C_VBP returns to VSS and is sized from the wake bench at ss_1v62_m40c. The kick that the 17 legs give VBP at each search is accepted, because it repeats identically and the replica sees it too. Case 2 of the second review below shows that the start-up behaviour the plan gives for this fix is wrong.
     - spec:wakeup at ss_1v62_m40c (step 9).
   * - 9
     - The order of work did not fit issues of about three hours. One step held eight parts and three faults, a macro iteration costs over an hour of CI, and the whole form is 8 to 13 CPU-hours.
     - medium
     - Sixteen steps of one part each. The whole form is a background run of its own before a release.
     - The issue list. No test applies.

The review also worked out figures that close: standby near 14 nA at tt 27 C, search time at ss_1v62_m40c with I_ML near 12 uA, wake-up in 15 to 25 ns with VBP decoupled to VSS, and a 12 um2 cell just within reach under logic rules. The stretch standby row at ff 125 C needs latch L near 0.25 um.

The first drawn cell is 7.23 x 3.04 um (21.98 um2, see the TCAM cell notes), so the 12 um2 stretch row is not met. The cell's height goes to the word-line contacts under the nfet row and the cross-coupling tracks, and its width to the metal1 jumpers that bring D1, D2, SL1 and SL2 to the stack.

Second review
-------------

The cases of "Cases from a second review of the plan" were found by reading the plan and the specification, and nothing was simulated. We checked each against the text of the plan, by reading only, and each holds for it. All three concern parts that are not built yet, so none could be simulated here. Each rule below goes into the description of its part, and the case stays in signoff/pending until that part is built and the case is run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - #
     - Case
     - Status
     - Rule for the part
     - Pending row
   * - 1
     - The word-line drivers are gated only by sleep. A host that leaves WL[3] high after a write and then raises WL[4] with WE low copies word 3 into word 4 through the bit lines. After sleep, PG_EN releases a held word line while VDDP is still rising and the bit lines sit near 0 V, so the word can lose its data. Neither bench would see it, because the pattern bench pulses WL only during writes and the wake bench keeps WL low.
     - not built yet (write path, step 11)
     - A word line is driven high only while WL, WE and PG_EN are all high, through always-on gates, so nothing is written while WE is low. The pattern decks add searches after WL changes with WE low and after a sleep and wake-up with WL held high.
     - fm_tcam16x16_cases:wl_gated_by_we
   * - 2
     - After sleep VBP sits at 0 V and its capacitor to VSS holds it there while VDDP rises. The MSRC pfets then see their full gate drive and carry several times I_ML until the diode has charged VBP, so the legs start hard on, not off. At 4 times I_ML a 1-bit-mismatch line heads for 0.6 V, above a 0.55 V trip, and the word matches falsely. A wake bench with all-ones words and keys of all ones and all zeros holds every mismatched line near 0.04 V and cannot see this.
     - not built yet (bias and wake bench, step 9)
     - The start-up description of the bias says that the legs start hard on until VBP has settled. Every search of the wake bench holds a matched word and words with a single mismatch at bit 0 and at bit 15, and all their outputs must be right before a search counts as correct for t_wake_ns.
     - fm_tcam16x16_cases:bias_startup
   * - 3
     - No bench loads MLSO or DMLSO, so the search bench can pass at ss_1v62_m40c with an edge that a real load would push past 3 ns. MKEEP's gate is on MLSO itself, so a slow output edge also keeps the keeper fighting MSNS for longer. The host's designer is given no load to keep to.
     - partly built: the sense amplifier (fm_ml_sense) gates MKEEP from MLSO_INT, ahead of the isolation gate, and the sizing and the word bench place 25 fF on MLSO. The macro's benches (step 7) and DMLSO (step 5) are not built yet.
     - The stated maximum load on MLSO and DMLSO is 25 fF, and every bench places it on each output. MKEEP is driven from MLSO_INT, ahead of the isolation gate.
     - fm_tcam16x16_cases:mlso_load

Review of the revised plan
--------------------------

The findings are those of "Design review of the revised plan", made after the extracted word showed a reference current that follows the supply. Each changed the plan, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - VBP carries the gates of 362 source legs (0.8 to 1.8 pF, mostly to their sources and n-well). Ramping VDDP from VBP = 0 left VBP at 1.44 to 1.47 V, with the legs off and a self-biased reference in its zero-current state, and pulling it back to its level took 298 to 312 ns on 4.2 uA. A plain clamp to VSS released at wake-up let VBP ride to 0.78 V and then left it 0.14 V short of its level after 60 ns.
     - high
     - fm_bias holds VBP at VSS through sleep with an always-on clamp, keeps the clamp on until a delay after PG_EN so that VDDP is up first, and then drives VBP for a fixed window with a boost copy of its output stage that has the same ratio. The bias bench wakes from a real sleep state under the whole leg load, from VBP at VSS and from VBP 0.1 V below VDD.
     - Rows bias_settle_low, bias_settle_high and bias_wake_errors of the bias bench in fm_cells (step 4). spec:wakeup at ss_1v62_m40c and 1.98 V on the macro (step 10).
   * - 11
     - The kick that MLEN gives VBP doubles from one word to the array: 44 mV with one word's 20 legs and 83 mV with all 362 at tt, which raised the 1-bit-mismatch line from 279 to 351 mV. A model held to a lone word would put the clean array's v1mm_ratio near 1.26 at tt_nom and near 1.4 at the hot 1.98 V corners.
     - high
     - The bias bench and the word bench carry the whole leg load (benches/array_load.spi: the other 15 words' sense amplifiers and the replica's two, switching with MLEN into matchline loads), and the bias bench prints the current after the kick. The hand model takes a word's current after the kick of the whole leg load from the ramp deck, 18 drawn sense amplifiers on the schematic fm_bias switching at once, read 0.2 to 1.0 ns and 3 to 4 ns after EN_B, and lets the 1-bit-mismatch line rise on it against the drawn cell's pair (device figure notes, sizing notes).
     - Rows word_v1mm, word_tml and word_trip of the word bench within their bounds at the 29 corners, on the word biased from fm_bias under the array load (sizing notes, Held to the word bench). The second simulation's iml_kick_ua, the same current on the extracted fm_bias and the array load. v1mm_ratio on the macro at the CI corners (step 7).
   * - 12
     - With a flat reference the replica's lead follows only C_ML and the trip, while ten plain inverters span 2.84 times over the corners. Sized at ff_1v98 such a chain overruns by about 1.4 times the lead at tt (about 1.3 fJ/bit). Sized at tt it stops matched lines below the trip at ff_1v98.
     - medium
     - The MLOFF delay is built from the same bias: a current-starved chain fed from VBP, or a capacitor charged by a VBP leg up to a copy of MSNS.
     - The replica bench of fm_cells (benches/replica.sp), run in CI at three corners and once at the 21 corners and the crossings on commit 6260685. The delay is a line of replica cells on the word's legs and sense, started by the replica's sense node, and the one gate left drives EN_B. The two sense nodes and that gate still take 590 to 790 ps at the CI corners and follow the nfets and the supply, so delay over lead spans 1.45 to 3.15 over the 21 corners (2.17 times, 2.38 with the first chain) and the finding is not yet covered. The own pending row fm_replica_bench:tracking holds it, with its cost of 1.2 fJ/bit at tt_nom (word notes, Replica word and MLOFF).

The review found no serious fault in the headroom change (a wider MEN or a moved enable) or in the crossing corners. We widened MEN from 0.42 to 1.26 um, which adds about 0.6 fF to C_ML, where moving the enable above the legs would put the drains of all 20 legs on the matchline, and later to 2.52 um, when the word biased from fm_bias left its legs out of saturation at two 1.62 V, -40 C corners. The legs' drain-source voltage at the trip is the word bench's figure vds_trip_mv, held by the row word_headroom, and its margin over the kit model's vdsat is sat_margin_mv, held by the row word_saturation.

Review of the reference's second form
-------------------------------------

The findings are those of "Design review of the reference's second form", made after the drawn reference missed its wake target at every corner and its bias bench showed an overshoot at ss_1v62_m40c and rectified kicks in a burst. Each changed the plan, and no limit was eased. The second form is built between steps 7 and 8 of the order of work, so every row below is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The wake criterion counted slow searches as right. At ss_1v62_m40c a leg carries half its current 59 mV above the level, so t_ml grows to 2.2 to 2.7 ns and the search to 2.9 to 3.45 ns, and a wake time could pass while the 3 ns search row fails.
     - high
     - A search is right only when every matched MLSO rises within 3 ns of MLRST falling and every 1-bit-mismatch line stays at least 150 mV below the matched line's trip level, in the bias and wake benches.
     - Bias bench burst at the CI corners and the 29-corner sweep (second form), wake row (step 10). Not built yet; the rows bias_wake_errors and fm_tcam16x16_cases:bias_startup hold it.
   * - 18
     - The approach from above had no sleep state that works. From a clamp to VSS a leg carries 6.0 to 9.7 times its DC current, a clamp above the collapsed VDDP forward-biases the diode legs' drains, and a sink that tracks the core carries nothing at VBP = VDDP.
     - high
     - VBP is switched to VDDP in sleep. The descent comes from a sink that does not depend on the core and stops inside the window, or MLEN is held off until VBP is inside it.
     - Bias bench wake from sleep at the 29 corners, standby row (step 10). Not built yet; the settle and wake rows of fm_cells hold it.
   * - 19
     - Lengthening the word bench into a burst broke the CI budget, by 6 to 14 CPU-minutes over three corners, and would take CI to 62 to 66 minutes on two cores.
     - medium
     - The long burst stays on the bias bench alone, the word bench is not lengthened, and the macro's wake bench runs about 65 ns. Each bench's cost goes into doc/budget.rst.
     - doc/budget.rst and the CI wall time on two cores (second form, step 8).
   * - 20
     - A class-A restoring path for the VBP kick would need 36 to 170 uA for as long as the periphery is awake, 1.3 to 6.0 fJ/bit against 0.34 fJ/bit for the bias today.
     - medium
     - Class AB with a quiescent current near 10 uA, a kick cancelled at its source, or less VBP capacitance; class A is ruled out. tools/size_ml.tcl carries the bias term of the chosen form.
     - Energy budget of tools/size_ml.tcl (second form), energy bench (step 11).

The same review changed the tap pitch to our own 10 um with strips every two columns (row 21) and folded the reference into a 60 um strip, and found no fault in either.

Found in the work
-----------------

Faults that no review named, found while building. Each changed the design, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The first fm_bias oscillated. NA sat between two legs and MN1 with no load of its own, an integrator in a loop whose other slow poles were VBP (about 3.4 pF) and NR (217 kOhm). On a schematic copy with a lumped leg load, a pulse of about 1 mV on VBP grew into a cycle of 54 to 83 mV at every one of the 29 corners. The word bench and the operating-point bench start at the operating point and end before the cycle grows, so neither showed it.
     - high
     - NA sits on the nfet diode MD, which MN2 mirrors onto VBP, with four NA legs instead of two, so that VBP is the loop's only slow pole. The operating point is unchanged, and the static current rises from 7.3 to 9.8 uA at tt_nom. On the drawn block the loop still rang at ff_highrc_1v98_m40c, because NR's bus ran the height of the block (81 fF on 217 kOhm); the generator now keeps NR's rows, its resistor chain and its bus together (19 fF).
     - Row bias_ring of the bench benches/bias_step.sp in fm_cells, and the planted fault bias_md_removed, which puts the first core back and must fail that row (bias notes, Loop stability).
   * - 14
     - The figure decks drew each sense device as one wide device, where fm::ml_sense draws 0.42 um fingers, and the kit's models are binned by width. The trip read during a search came out 1.10 to 1.13 times the deck-based prediction at every corner with a slow pfet (ss, fs and the ss crossings), and the extracted sense run alone on an ideal ramp read 0.932 V where the schematic read 0.835 V at ss_1v62_m40c. A first attempt to add the drawn junctions and SN wiring to the schematic closed only 30 mV of it.
     - medium
     - The decks' device wrappers take a number of fingers, and the trip, tsa, mismatch and inv decks draw the sense devices as the layout does. The chosen keeper moved from 2 to 0.5 um, and sigma_trip doubled, because a 0.42 um finger has more mismatch.
     - Row word_trip within 1.02 to 1.07 at the 29 corners (sizing notes). tests/sim/devices.test, which holds the fingered wrapper to repeated fingers.
   * - 15
     - MEN is a common-gate stage, not a switch: with EN_B at 0 V the source node settles near MEN's own V_SG, 1.1 to 1.3 V, whatever the line does. It gives the line C_SRC (vdd - V_SRC), not a share of vdd, and adds nothing to the line's capacitance on the ramp. With a charge-sharing step, a first version of this step's model put the 1-bit-mismatch level at 282 mV at sf_1v62_m40c, where the word rose to 200 mV, and the word's matched line took 1.31 times the predicted t_ml there (corner sweep on commit 52d2d36).
     - medium
     - The ramp deck reads the source node's step charge per line voltage on the drawn sense amplifier (qstep_fc), and the model steps the line to where its own charge meets it. The source node's further fall, if the line catches MEN up, adds -dq/dV to the ramp's capacitance.
     - Rows word_v1mm and word_tml within their bounds at the 29 corners (sizing notes).
   * - 16
     - Magic ends with status 0 when cells/build.tcl stops on an error, so make touched its stamp with four cells undrawn. It happened when the mended model chose 19 legs, which fm::mirror refuses, because its legs share each drain in pairs.
     - medium
     - The Makefile looks for every cell's layout before the stamp, and the chooser keeps a word's and the replica's leg counts even.
     - make itself.
   * - 21
     - The plan placed tap strips every four columns, which it expected to keep every diffusion well inside the kit's 15 um. The first run of tools/check_taps.tcl against our own 10 um pitch found 14.24 um in a group of four 7.23 um cells and 14.84 um in the middle of the sense amplifier's 28.8 um source mirror.
     - medium
     - Strips every two columns in the array and the word, and a strip inside the source mirror, which is drawn in two halves around it.
     - make check-taps on every tiled block and block with guard rings, in make test (array and taps notes), and the planted fault tap_strip_deleted.
   * - 22
     - The first drawn fm_sl_driver (output pfets 1.68 um, output nfets and equaliser 0.84 um, decision precharge 0.42 um) settled its new value 1.8 ns after MLRST at ss_1v62_m40c on the extracted column, against the 1.5 ns of MLRST, and its equaliser was on for only about 0.35 ns, so an equalised flip cost 1.78 times C_SL vdd^2 / 2. The schematic with ideal lines had settled in 1.13 ns. The column is 36 fF, the driver's own wiring adds about 25 fF of switched load to its logic nodes, and the decision waited for a key 0.2 ns into MLRST.
     - medium
     - Output pfets 3.36 um, output nfets 1.68 um, equaliser 2.52 um, precharge 1.26 um, a stronger first key inverter and EQL inverter, chosen on a schematic copy with the extracted wiring and column at ss_1v62_m40c (search-line driver notes, Sizing), and the key 50 ps into MLRST with EQ rising at MLRST.
     - Rows sl_settle, sl_energy_ratio and sl_eq_hand of the driver bench in fm_cells (search-line driver notes).
