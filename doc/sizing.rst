Matchline sizing
================

tools/size_ml.tcl sizes the current-race matchline from hand equations before any periphery is drawn. It reads the device figures of doc/figures/devices.tsv (see the device figure notes), which include the extracted matchline and search-line capacitance of the cell, chooses the sense and source sizes, and predicts search time, trip, 1-bit-mismatch level, margin, replica timing and energy at each of the 21 corners. The equations are in tools/sizing.tcl.

Every figure below comes from ``tclsh tools/size_ml.tcl`` at commit 7d0c641, on the table written by ``make figures`` at commit 92d9ba9.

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
     - 0.42 / 0.15
     - passes the source current while EN_B is low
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

MKEEP is gated by MLSO_INT, ahead of the isolation gate, so the load on MLSO does not hold the keeper on. The reference is two source units in diode connection fed by a 21 um xhigh_po resistor to VSS (3.96 uA at tt_nom).

Equations
---------

- C_ML = 16 cml_match_ff + MSNS gate + drains of MEN, MRST and the sleep clamp.
- I_ML = legs x ileg_ua, the replica's current = replica legs x ileg_ua.
- t_ml = C_ML V_trip / I_ML, with V_trip the static trip of the chosen MSNS against MKEEP.
- t_search = t_en + t_ml + t_sa. t_en is two FO4 delays for the EN_B driver. t_sa is the sense delay to MLSO at the line's slope V_trip / t_ml.
- V_1mm is the level at which the compare pair carries I_ML, read off the measured pair curve.
- margin = V_trip - V_1mm. The chosen design keeps 150 mV plus three sigmas of the trip and of V_1mm (from the source mismatch), so that the Monte Carlo row holds too.
- lead = t_ml (1 - 1/k) for a replica k times stronger. spread = 3 t_ml x the combined relative sigma of both sources and of both trips.
- MLOFF delay = the replica's sense delay to MLSO_INT at its own slope + one gate (EN_B) + the chain. It must exceed lead + spread at every corner, and the chain is sized for 1.2 times that.

The design is chosen as follows. For each of the 16 sense candidates and each leg count, it must meet the search time with a 10% guard (2.7 ns) and the guarded margin at every corner. The replica takes the weakest ratio from 1.5 to 2 that leads by more than its own sense and gate delay at every corner, else 2. Of the designs left, the one with the least energy at tt_nom is taken.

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
     - 0.42 / 2 um
   * - Source legs per word
     - 20 units (mirror ratio 10 to the 2-unit reference)
   * - Replica legs
     - 40 units (k = 2)
   * - MLOFF chain
     - 10 stages
   * - C_VBP
     - 0.095 pF to VSS
   * - v1mm_ratio row
     - the margin bench's V_1mm over this model's, 0.75 to 1.25 at every corner

At every corner the search time and margin hold with their guards. The worst margin is 199.4 mV at fs_1v98_125c, and the longest search is 2.641 ns at ss_1v62_m40c. The replica leads by more than its own sense delay at the cold corners, where the chain sets MLOFF. At several hot corners it does not, even at k = 2, so MLOFF there is set by the replica's sense delay and the chain only adds to it.

C_VBP is a first value for the wake bench (step 9), which sizes it at ss_1v62_m40c. It lets the diode settle VBP to 1% in 20 ns at the least reference current (2.18 uA at ss_1v62_m40c), with the diode's gm taken as 10 times its current.

.. include:: sizing_tables.rst

Findings
--------

- The resistor reference moves the leg current by a factor of 3 over the corners (1.08 uA at ss_1v62_m40c to 3.25 uA at ff_1v98_125c). The search time at ss_1v62_m40c then sets the leg count, and the same legs give 2 to 3 times I_ML at the hot corners, where the stack is weak and the trip is low. With the lowest-trip candidates no leg count meets both, which is why the chosen trip is 0.644 V at tt_nom and not 0.591 V. A flatter reference, in step 9, is the strongest lever for margin and energy.
- The sense delay is 0.4 to 0.8 ns, much of it SN falling against the keeper. It sits in the search time and, through the replica, in MLOFF.
- The energy at tt_nom is 10.79 fJ/bit against 3 fJ/bit. The energy notes hold the terms and the attempts.

Faults on paper
---------------

- Stack L doubled: the 1-bit-mismatch level is 1.39 to 2.08 times the clean prediction of the same corner, and unbounded at fs_1v62_125c and fs_1v98_125c, where the doubled stack no longer carries I_ML below 0.8 V; so the v1mm_ratio row (above 1.25) catches it at all 21 corners, the three of the short form among them (1.64 at tt_nom, 1.39 at ss_1v62_m40c, 2.03 at sf_1v62_125c). The single maximum that the row replaced (the worst corner's prediction plus 25%, 556.3 mV) caught it at 8 of 21, none of the short form. These ratios stand on the model as it is, which still takes I_ML from the resistor branch and misses the word bench by up to 2.4 times on V_1mm; the next model moves both sides of each ratio. The margin falls below 150 mV at 10 corners, all at 125 C, sf_1v62_125c among them (58 mV), so the margin entry is predicted to be caught in both forms.
- Mirror ratio quadrupled: the margin fails at 20 of 21 corners, sf_1v62_m40c being the exception (151 mV), so the margin entry is predicted to be caught in both forms. The energy entry cannot be judged while the energy row fails without it.
- Replica delay shortened to no chain: matched lines stop below the trip at 12 of 21 corners, tt_nom and ss_1v62_m40c among them, so search_correct is predicted to catch it in both forms.

The prediction for the stack fault uses the pair curve at doubled L only. The larger gate and junction capacitance of the longer devices is left out.

Second simulation
-----------------

tests/sim/second_sim.test (``make sim``, part of ``make test``) compares one prediction of each kind with a simulation of the extracted fm_tcam_tile at tt_nom. The tile's ML0 has two cells, so it is fed two sixteenths of the word's current for t_ml. At commit 7d0c641:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Ratio
     - Tolerance
   * - V_1mm under I_ML (V)
     - 0.2026
     - 0.2298
     - 1.134
     - 25%
   * - t_ml of a matched row to V_trip (ns)
     - 0.7705
     - 0.7650
     - 0.993
     - 25%
   * - Supply energy of one search-line flip over two cells, driven by the search-line driver (fJ)
     - 19.73
     - 23.23
     - 1.177
     - 25%
   * - V_trip on a 0.05 V/ns ramp against the DC sweep (V)
     - 0.6444
     - 0.6587
     - 1.022
     - 10%

Each tolerance catches a factor of 2 and a swapped sense (for the energy, C VDD^2 against C VDD^2 / 2). The simulated 1-bit-mismatch level is 13% above the prediction, because the pair curve is taken on schematic devices without the drawn contacts and wiring.

Assumptions
-----------

These numbers are not measured and stand in the energy terms until the blocks that they describe are drawn:

- control-net wire, 0.15 fF per um over 17 rows of 3.04 um
- 4 fF of driver logic per flipped column, and 1.5 fF per input pin
- one matched word per search, besides the replica
- the diode's gm of 10 times its current, for C_VBP
