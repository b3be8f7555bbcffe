Matchline sizing
================

tools/size_ml.tcl sizes the current-race matchline from hand equations before any periphery is drawn. It reads the device figures of doc/figures/devices.tsv (see the device figure notes), which include the extracted matchline and search-line capacitance of the cell, chooses the sense and source sizes, and predicts search time, trip, 1-bit-mismatch level, margin, replica timing and energy at each of the 21 corners. The equations are in tools/sizing.tcl.

Every figure below comes from ``tclsh tools/size_ml.tcl`` at commit f642a9c, on the table that ``make figures`` wrote on the work tree that became that commit, unless a paragraph names another run.

Sense amplifier and source
--------------------------

The sizing assumes the sense amplifier of the architecture, one per word and one for the replica. Its fixed devices are:

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Role
   * - MRST
     - 0.42 / 0.15
     - pre-discharges ML
   * - MEN
     - 2.52 / 0.15 (six fingers)
     - passes the source current while EN_B is low; with its gate at 0 V it is a common-gate stage, and the source node sits at its V_SG
   * - MPRE
     - 0.42 / 0.15
     - precharges SN during MLRST
   * - output inverter
     - 0.42 / 0.84
     - SN to MLSO_INT, which also gates MKEEP
   * - isolation NAND2
     - 0.84 / 0.84
     - MLSO_INT and PG_EN
   * - output driver
     - 0.84 / 1.68
     - MLSO into the stated maximum load of 25 fF
   * - source unit
     - 0.84 / 1.0 (pfet)
     - one leg of the bias mirror

MKEEP is gated by MLSO_INT, ahead of the isolation gate, so the load on MLSO does not hold the keeper on. Every device is drawn in 0.42 um fingers, and the figure decks draw them so. The legs take VBP from fm_bias (bias notes); the resistor reference of the bias deck (two source units in diode connection on a 21 um xhigh_po resistor, 3.96 uA at tt_nom) now only sizes C_VBP.

Equations
---------

The line is modelled from the figures of one corner (device figure notes), with no factor taken from the word bench.

- C_ML = 16 cml_match_ff + MSNS gate + drains of MEN, MRST and the sleep clamp.
- The source current I(V, t) of a word with the line at V is the ramp deck's, scaled from its 20 legs to the word's: iml_ua after the kick (the mean over 0.2 to 1.0 ns after EN_B), imllate_ua 3 ns later, a straight line in time between the middles of the two windows (0.6 and 3.5 ns), and each held outside them. The deck switches 18 drawn sense amplifiers on the schematic fm_bias at once, so the kick of the whole leg load is in it.
- The step: when MEN turns on, the source node falls from vdd to MEN's V_SG and gives the line q(V), the deck's qstep_fc scaled to the legs. The line steps to V_0 where C_ML V_0 = q(V_0), found by bisection.
- The ramp: from V_0 the line rises on the current after the kick, C(V) dV / I(V) summed in 64 steps, with C(V) = C_ML - dq/dV, which adds the source node only where it follows the line.
- The trip read during the ramp: the tsa deck's tripdyn_v at 0.4 and 1.2 V/ns, linear in 1/slope and never below the static trip, at the line's slope as it reaches the trip, I(V_trip) / C(V_trip). Eight passes settle V_trip and the slope.
- t_ml is the step and the ramp to that trip. t_search = t_en + t_ml + t_sa, with t_en two FO4 delays for the EN_B driver and t_sa the sense delay to MLSO at the same slope.
- V_1mm, the highest level of a 1-bit-mismatch line: from V_0 at 0.2 ns, C_ML dV/dt = I(V, t) - I_pair(V) up to 4 ns, the time EN_B stays low in the word bench, in steps of 20 ps (Heun's method), with I_pair the drawn cell's pair (pairx_ua). Once the current only falls, a line that falls has passed its peak. v_balance, the level where the pair carries the current after the kick, is printed beside it.
- margin = V_trip - V_1mm. The chosen design keeps 150 mV plus three sigmas of the trip and of V_1mm (from the source mismatch), so that the Monte Carlo row holds too.
- The replica is the same line with k times the legs: lead = t_ml - t_ml of the replica, and spread = 3 t_ml x the combined relative sigma of both sources and of both trips.
- The MLOFF delay line is a short row of always-matched cells (D1 and D2 on VSS, SL1 gates on VDD, SL2 gates on VSS) on a copy of the word's sense amplifier with the word's legs. Its MEN gate is the replica's sense node, and its own sense node drives one input of the NAND with MLEN whose output is every word's EN_B. Its capacitance C_D is mloff_cells x cml_match_ff plus the same sense gate and drains as C_ML, and it steps and ramps to its trip as a word's line does.
- MLOFF delay = tsnr, the replica's SN from the static trip to vdd/2 under the line's MEN gate, at the replica's slope + the line's rise to its trip + tenl, the line's SN from the static trip through the NAND to EN_B at vdd/2 under 17 MEN gates and 7.75 fF of wire, at the line's slope. tsnr and tenl come from the tsa deck. They start at the static trip while the rises end at the trip read during the ramp, so the time between the two trips (about 50 ps at 1.2 V/ns) is counted on both. The first and last parts do not depend on the cell count. The delay must cover lead + spread + 0.15 ns (the replica bench's t_over row) at every corner, and the line takes the fewest cells, 1 to 16, that do so, unless the count is held.

The design is chosen as follows. For each of the 16 sense candidates and each even leg count (fm::mirror draws the legs in pairs that share a drain), it must meet the search time with a 10% guard (2.7 ns) and the guarded margin at every corner. The replica takes the weakest leg count from 1.5 to 4 times the word's that leads by more than the fixed part of the MLOFF delay at every corner, else the strongest, and only counts that fm::ml_sense can draw (two mirror parts of whole pairs up to 40 legs, four up to 80). Of the designs left, the one with the least energy at tt_nom is taken.

Chosen sizes
------------

These sizes are in lib/framematch/sense_sizes.tcl, which tools/size_ml.tcl writes and the generators read.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - MSNS
     - 1.26 / 0.15 um
   * - MKEEP
     - 0.42 / 0.5 um
   * - Source legs per word
     - 20 units (mirror ratio 10 to the 2-unit reference), held (see below)
   * - Replica legs
     - 80 units (k = 4.0)
   * - MLOFF delay line
     - 6 cells (C_D 21.1 fF at tt_nom), held (see below)
   * - MLOFF gate
     - NAND2 of 5.04 um nfets and pfets
   * - C_VBP
     - 0.095 pF to VSS
   * - v1mm_ratio row
     - the margin bench's V_1mm over this model's, 0.75 to 1.25 at every corner

These sizes, and the tables below, come from ``tclsh tools/size_ml.tcl`` on commit 6260685, with the devices.tsv of doc/figures written on the work tree that became commit 8e21785.

At every corner the search time and margin hold with their guards. The fixed part of the MLOFF delay (tsnr and tenl) is 0.65 ns at tt_nom, and no replica from 1.5 to 4 times the word's legs leads by more than it at every corner, so the strongest, 80 legs, is taken (size_ml prints a note saying so). The range was 1.5 to 2 until the drawn chain showed that the two sense nodes and the gate alone take longer than a 2x replica's lead.

The chooser holds the word at the 20 legs with which the word and fm_bias were signed off (target word_legs). Left free, it takes 24 legs, but 24 legs raise every leg current of the bias rows by a fifth and put the 1-bit-mismatch line of ss_lowrc_1v62_125c past its trip. A new leg count belongs with the reference's second form, which sizes the bias again.

The chooser also holds the delay line at 6 cells (target line_cells), the count with which the replica bench keeps every matched word at least 252 ps over its trip at the 29 corners, where 4 cells left 117 ps at fs_1v98_m40c (word notes, Replica word and MLOFF). Its own count is 10, because it puts the 80-leg replica's lead 1.3 to 1.9 times over the bench's: with 80 legs the source node's step alone passes the trip in the model, while the drawn replica's legs reach its line through one MEN of 2.52 um and it trips 0.34 ns after EN_B falls at tt_nom. The hold is applied after the choice, so the sense and the legs are chosen on the model's own line. With 6 cells the model marks most corners as not covered (ok NO below), for the same reason.

C_VBP is a first value for the wake bench (step 9), which sizes it at ss_1v62_m40c. It lets the diode settle VBP to 1% in 20 ns at the least reference current (2.18 uA at ss_1v62_m40c), with the diode's gm taken as 10 times its current.

.. include:: sizing_tables.rst

Findings
--------

- fm_bias holds the current after the kick to 35.4 to 52.3 uA over the 21 corners (ratio 1.48), against the factor of 3 of the resistor reference that the earlier model took. The search time now has room: 1.82 ns at worst against 2.7 with the guard.
- The trip read during a search sits 41 to 63 mV above the static trip, because SN lags the line. The model of the last step left the lag out and read 1.14 to 1.43 times low.
- The 1-bit-mismatch line peaks 0.3 to 0.5 ns into the search at most corners, on the current after the kick, and falls as VBP recovers. At the weakest pair (ss, 125 C) it rises for longer and peaks later.
- The sense delay is 0.3 to 0.6 ns, much of it SN falling against the keeper. It sits in the search time and, through the replica, in MLOFF.
- The energy at tt_nom is 10.88 fJ/bit against 3 fJ/bit. The energy notes hold the terms and the attempts.

Held to the word bench
----------------------

``make word-corners`` on commit f642a9c ran the word bench on the extracted fm_word (MKEEP 0.42 / 0.5 um), biased from the extracted fm_bias under the array load of benches/array_load.spi, at the 21 corners and the eight crossings (signoff 1.6c, ngspice-45, "rc" parasitics). tools/word_check.tcl predicted each corner with the model above; the rows word_tml (0.75 to 1.25), word_trip (0.9 to 1.1) and word_v1mm (0.75 to 1.25) hold the ratios.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_ml pred / sim (ns)
     - ratio
     - trip pred / sim (mV)
     - ratio
     - V_1mm pred / sim (mV)
     - ratio
   * - tt_nom
     - 0.709 / 0.724
     - 1.02
     - 780 / 797
     - 1.02
     - 244 / 282
     - 1.16
   * - tt_1v62_m40c
     - 0.833 / 0.835
     - 1.00
     - 822 / 847
     - 1.03
     - 238 / 250
     - 1.05
   * - tt_1v62_125c
     - 0.691 / 0.709
     - 1.03
     - 713 / 730
     - 1.02
     - 312 / 322
     - 1.03
   * - tt_1v98_m40c
     - 0.698 / 0.705
     - 1.01
     - 835 / 852
     - 1.02
     - 221 / 265
     - 1.20
   * - tt_1v98_125c
     - 0.576 / 0.589
     - 1.02
     - 729 / 745
     - 1.02
     - 293 / 337
     - 1.15
   * - ss_1v62_m40c
     - 1.093 / 1.079
     - 0.99
     - 893 / 920
     - 1.03
     - 265 / 259
     - 0.98
   * - ss_1v62_125c
     - 0.932 / 0.969
     - 1.04
     - 777 / 795
     - 1.02
     - 370 / 349
     - 0.94
   * - ss_1v98_m40c
     - 0.928 / 0.952
     - 1.03
     - 907 / 922
     - 1.02
     - 214 / 259
     - 1.21
   * - ss_1v98_125c
     - 0.799 / 0.828
     - 1.04
     - 795 / 808
     - 1.02
     - 298 / 337
     - 1.13
   * - ff_1v62_m40c
     - 0.611 / 0.613
     - 1.00
     - 757 / 781
     - 1.03
     - 234 / 259
     - 1.11
   * - ff_1v62_125c
     - 0.480 / 0.495
     - 1.03
     - 648 / 671
     - 1.03
     - 294 / 327
     - 1.11
   * - ff_1v98_m40c
     - 0.500 / 0.502
     - 1.00
     - 768 / 789
     - 1.03
     - 250 / 280
     - 1.12
   * - ff_1v98_125c
     - 0.381 / 0.401
     - 1.05
     - 662 / 686
     - 1.04
     - 326 / 347
     - 1.07
   * - sf_1v62_m40c
     - 0.779 / 0.807
     - 1.04
     - 704 / 720
     - 1.02
     - 187 / 200
     - 1.07
   * - sf_1v62_125c
     - 0.577 / 0.599
     - 1.04
     - 594 / 612
     - 1.03
     - 244 / 271
     - 1.11
   * - sf_1v98_m40c
     - 0.610 / 0.621
     - 1.02
     - 718 / 733
     - 1.02
     - 191 / 233
     - 1.22
   * - sf_1v98_125c
     - 0.448 / 0.469
     - 1.05
     - 610 / 630
     - 1.03
     - 275 / 304
     - 1.11
   * - fs_1v62_m40c
     - 0.923 / 0.859
     - 0.93
     - 938 / 966
     - 1.03
     - 324 / 319
     - 0.98
   * - fs_1v62_125c
     - 0.839 / 0.843
     - 1.01
     - 830 / 849
     - 1.02
     - 429 / 405
     - 0.94
   * - fs_1v98_m40c
     - 0.805 / 0.799
     - 0.99
     - 952 / 970
     - 1.02
     - 246 / 298
     - 1.21
   * - fs_1v98_125c
     - 0.732 / 0.745
     - 1.02
     - 847 / 859
     - 1.01
     - 327 / 372
     - 1.14
   * - ss_lowrc_1v62_m40c
     - 0.879 / 0.846
     - 0.96
     - 900 / 936
     - 1.04
     - 384 / 357
     - 0.93
   * - ss_lowrc_1v62_125c
     - 0.742 / 0.744
     - 1.00
     - 788 / 816
     - 1.04
     - 575 / 500
     - 0.87
   * - ss_lowrc_1v98_m40c
     - 0.728 / 0.727
     - 1.00
     - 913 / 936
     - 1.03
     - 288 / 311
     - 1.08
   * - ss_lowrc_1v98_125c
     - 0.627 / 0.634
     - 1.01
     - 804 / 827
     - 1.03
     - 408 / 409
     - 1.00
   * - ff_highrc_1v62_m40c
     - 0.773 / 0.795
     - 1.03
     - 751 / 766
     - 1.02
     - 174 / 215
     - 1.24
   * - ff_highrc_1v62_125c
     - 0.608 / 0.638
     - 1.05
     - 638 / 653
     - 1.02
     - 245 / 278
     - 1.13
   * - ff_highrc_1v98_m40c
     - 0.638 / 0.651
     - 1.02
     - 763 / 776
     - 1.02
     - 255 / 247
     - 0.97
   * - ff_highrc_1v98_125c
     - 0.487 / 0.513
     - 1.05
     - 654 / 668
     - 1.02
     - 329 / 312
     - 0.95

Every ratio is inside its bounds at all 29 corners: t_ml 0.93 to 1.05, the trip 1.01 to 1.04, V_1mm 0.87 to 1.24. The model of the last step missed the same word (MKEEP 2 um, commit 52d2d36) at 10, 29 and 18 of the 29 corners.

The model reads V_1mm low at 1.98 V and at the hot corners, by up to 1.24 times (ff_highrc_1v62_m40c) and 1.22 (sf_1v98_m40c). There the line peaks 0.16 to 0.4 ns into the search, right after the step, and the source node is still falling: the step charge is taken over the first 0.2 ns, and what the node gives after that reaches the line spread over the early current's window, which the peak does not wait for. It reads high, down to 0.87 times, at the crossing ss_lowrc_1v62_125c, where the weak pair lets the line rise for 1.8 ns and the straight line in time between the two current windows is a rough picture of VBP's recovery. At tt_nom it reads 0.244 V against 0.282 V, 1.16 times.

Replica lead and spread
-----------------------

The design's replica (36 legs, k = 1.8) is not drawn yet; it comes with the MLOFF delay (step 5 of the order of work, the replica issue). Its lead and spread below are the model's. The word bench's replica is benches/array_load.spi's stand-in, two sense amplifiers on one matched line of 47 fF, twice the word's legs, and the bench prints how much sooner it trips than the word (lead_ps; the stretch row word_lead). The same sweep, against the model's lead for a replica of twice the legs on the word's C_ML:

.. list-table::
   :header-rows: 1

   * - Corner
     - design replica (k = 1.8): lead (ns)
     - spread (ns)
     - stand-in (k = 2): lead predicted (ps)
     - lead simulated (ps)
     - ratio
   * - tt_nom
     - 0.406
     - 0.117
     - 458
     - 353
     - 0.77
   * - tt_1v62_m40c
     - 0.414
     - 0.131
     - 467
     - 352
     - 0.75
   * - tt_1v62_125c
     - 0.398
     - 0.125
     - 450
     - 345
     - 0.76
   * - tt_1v98_m40c
     - 0.405
     - 0.108
     - 456
     - 347
     - 0.76
   * - tt_1v98_125c
     - 0.399
     - 0.102
     - 450
     - 317
     - 0.70
   * - ss_1v62_m40c
     - 0.514
     - 0.159
     - 580
     - 436
     - 0.75
   * - ss_1v62_125c
     - 0.492
     - 0.155
     - 555
     - 472
     - 0.85
   * - ss_1v98_m40c
     - 0.503
     - 0.133
     - 567
     - 470
     - 0.83
   * - ss_1v98_125c
     - 0.492
     - 0.130
     - 555
     - 454
     - 0.82
   * - ff_1v62_m40c
     - 0.324
     - 0.104
     - 365
     - 260
     - 0.71
   * - ff_1v62_125c
     - 0.310
     - 0.095
     - 350
     - 232
     - 0.66
   * - ff_1v98_m40c
     - 0.316
     - 0.084
     - 356
     - 241
     - 0.68
   * - ff_1v98_125c
     - 0.310
     - 0.074
     - 381
     - 205
     - 0.54
   * - sf_1v62_m40c
     - 0.367
     - 0.142
     - 414
     - 311
     - 0.75
   * - sf_1v62_125c
     - 0.341
     - 0.124
     - 386
     - 266
     - 0.69
   * - sf_1v98_m40c
     - 0.354
     - 0.109
     - 400
     - 281
     - 0.70
   * - sf_1v98_125c
     - 0.340
     - 0.094
     - 385
     - 230
     - 0.60
   * - fs_1v62_m40c
     - 0.456
     - 0.129
     - 515
     - 356
     - 0.69
   * - fs_1v62_125c
     - 0.453
     - 0.131
     - 510
     - 412
     - 0.81
   * - fs_1v98_m40c
     - 0.450
     - 0.111
     - 508
     - 407
     - 0.80
   * - fs_1v98_125c
     - 0.454
     - 0.112
     - 511
     - 413
     - 0.81
   * - ss_lowrc_1v62_m40c
     - 0.404
     - 0.127
     - 455
     - 320
     - 0.70
   * - ss_lowrc_1v62_125c
     - 0.382
     - 0.122
     - 432
     - 337
     - 0.78
   * - ss_lowrc_1v98_m40c
     - 0.390
     - 0.104
     - 440
     - 343
     - 0.78
   * - ss_lowrc_1v98_125c
     - 0.383
     - 0.101
     - 432
     - 324
     - 0.75
   * - ff_highrc_1v62_m40c
     - 0.416
     - 0.133
     - 470
     - 355
     - 0.76
   * - ff_highrc_1v62_125c
     - 0.400
     - 0.122
     - 451
     - 324
     - 0.72
   * - ff_highrc_1v98_m40c
     - 0.406
     - 0.108
     - 458
     - 332
     - 0.72
   * - ff_highrc_1v98_125c
     - 0.400
     - 0.095
     - 487
     - 285
     - 0.59

The stand-in leads by 0.54 to 0.85 times the prediction, below 0.75 at 15 of the 29 corners, worst at the fast hot corners (0.54 at ff_1v98_125c). Two causes are seen, and neither is in the model yet:

- The stand-in's line is 47 fF with two amplifiers on it, about 54 fF, where the model's replica has the word's C_ML of 50.5 fF. In the tt_nom run the stand-in's line rose at 1.6 V/ns and the word's at 1.0 V/ns, not twice.
- The stand-in ramps at about 1.6 V/ns and its SN read the line at about 0.85 V, where the tsa deck's trip at 1.2 V/ns, which the model keeps for every faster ramp, is 0.79 V. A probe of the tsa deck at 2.4 V/ns read 0.826 V at tt_nom.

So the stand-in trips about 0.12 ns later than the model puts it (0.371 against 0.251 ns at tt_nom), and the lead shrinks by that. The replica word must be drawn as a word, and the tsa deck needs a faster ramp, before the MLOFF delay is set from these figures; until then the simulated lead is the one to size against.

``make replica-spread`` on the work tree of the commit that adds this table, whose changes since commit f642a9c touch none of the word bench's deck, cells and figures, nor any result of the sizing (signoff 1.6c, ngspice-45, "rc" parasitics, 60 word runs in about 8 minutes on 6 cores), ran the word bench at three corners with the kit's mismatch on, 20 fixed seeds each (the row word_lead_spread of signoff/fm_word_corners.toml, sigma over the 20 samples). The model's spread is three sigma of the design replica (k = 1.8); the simulated spread is that of the stand-in (k = 2) against the word, both lines, both amplifiers and both sources under mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - stand-in lead without mismatch (ps)
     - mean of 20 samples (ps)
     - sigma (ps)
     - 3 sigma (ps)
     - least / greatest of 20 (ps)
     - model's 3 sigma, design replica (ps)
     - simulated over model
   * - tt_nom
     - 353
     - 339
     - 56.1
     - 168
     - 252 / 462
     - 117
     - 1.44
   * - ss_1v62_m40c
     - 436
     - 423
     - 60.2
     - 181
     - 327 / 572
     - 159
     - 1.14
   * - ff_1v98_125c
     - 205
     - 196
     - 41.7
     - 125
     - 129 / 273
     - 74
     - 1.69

word_lead_spread (at most 100 ps, stretch) is met at the three. The model reads the spread low by 1.14 to 1.69 times; which of its terms (the two sources' and the two trips' relative sigma from the device figures) reads low was not separated. The mean lead under mismatch is 10 to 14 ps below the lead without it. No sample had the stand-in trip after the word (least leads 252, 327 and 129 ps). An MLOFF delay set from the model's spread would be short of the simulated three sigma by 51 ps at tt_nom, 22 ps at ss_1v62_m40c and 51 ps at ff_1v98_125c. The other 26 corners were not run with mismatch. The replica bench of the next step simulates the drawn replica's spread; until then the MLOFF delay is set from the simulated spread, at the corners where it exists.

Faults on paper
---------------

- Stack L doubled: the doubled stack is taken as the schematic's doubled-L curve plus the drawn cell's own drop at each current (the difference of pairx_ua and pair_ua), and its line rises as a clean one does. Its level is 1.15 to 1.84 times the clean prediction of the same corner, so the v1mm_ratio row (above 1.25) catches it at 20 of 21 corners, the three of the short form among them (1.53 at tt_nom, 1.36 at ss_1v62_m40c, 1.83 at sf_1v62_125c); it escapes at ff_1v98_m40c (1.15). The margin falls below 150 mV at 3 corners, ff_1v62_125c, sf_1v62_125c (148 mV) and fs_1v62_125c, so the margin entry is predicted to be caught in both forms, by 2 mV in the short one. With the model as it stands on commit 69a91be (``tclsh tools/size_ml.tcl``, the sizing tables, Planted faults) the v1mm entry is caught at 16 of 21 corners, the three of the short form still among them, and escapes at tt_1v98_m40c, ff_1v98_m40c, ff_1v98_125c, sf_1v98_m40c and sf_1v98_125c (1.10 to 1.24). The margin entry is caught only at ff_1v62_125c and fs_1v62_125c, so it is no longer predicted to be caught in the short form.
- Mirror ratio quadrupled: the 1-bit-mismatch line passes the trip at all 21 corners, so the margin entry is predicted to be caught in both forms. The energy entry cannot be judged while the energy row fails without it.
- Replica delay shortened, the delay line cut to one cell, the fewest that can be drawn: on the run of the chosen sizes above, matched lines pass the trip before MLOFF at all 21 corners (they would stop at 0.82 to 1.05 V), so search_correct is not predicted to catch it in either form. One cell's delay, mostly the fixed part, already covers lead + spread without the guard. The fault needs another form before it is planted.

The prediction for the stack fault leaves out the larger gate and junction capacitance of the longer devices.

Second simulation
-----------------

tests/sim/second_sim.test (``make sim``, part of ``make test``) compares one prediction of each kind with a second simulation at tt_nom, on signoff's extractions of fm_tcam_tile, fm_ml_sense and fm_bias. At commit f642a9c:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Ratio
     - Tolerance
   * - V_1mm: the tile's ML0 with the rest of C_ML as a capacitor, from the step, fed the current after the kick falling to the late current (V)
     - 0.2443
     - 0.2447
     - 1.002
     - 25%
   * - t_ml of a matched row to V_trip, two sixteenths of the word's current into the tile's two cells (ns)
     - 0.8671
     - 0.8524
     - 0.983
     - 25%
   * - Supply energy of one search-line flip over two cells, driven by the search-line driver (fJ)
     - 19.73
     - 23.23
     - 1.177
     - 25%
   * - V_trip on a 0.05 V/ns ramp against the DC sweep (V)
     - 0.7280
     - 0.7301
     - 1.003
     - 10%
   * - Current after the kick with the line held at 0.5 V: the ramp deck's figure against one drawn sense amplifier on the extracted fm_bias, under the word bench's array load (uA)
     - 42.33
     - 45.52
     - 1.075
     - 25%

Each tolerance catches a factor of 2 and a swapped sense (for the energy, C VDD^2 against C VDD^2 / 2). The V_1mm case checks the line's arithmetic on the drawn pair; its currents are the model's. The current after the kick is a second simulation of the ramp deck's figure with another bias netlist and another load: the array load's lines rise into 47 fF, and half of them against a mismatch, where the deck holds all 18 still.

Assumptions
-----------

These numbers are not measured and stand in the energy terms until the blocks that they describe are drawn:

- control-net wire, 0.15 fF per um over 17 rows of 3.04 um
- 4 fF of driver logic per flipped column, and 1.5 fF per input pin
- one matched word per search, besides the replica
- the diode's gm of 10 times its current, for C_VBP
