Bias reference
==============

fm_bias makes VBP, the gate voltage of the 362 source legs of the macro (16 words of 20, the replica's 40 and its own 2). It is a threshold-over-resistor reference whose diode is VBP itself, so that I_ML does not follow the supply, with a sleep clamp, a boost for the first nanoseconds after wake-up and a weak start-up. It sits on VDDP behind the header, and its timing logic is on the always-on VDD.

Circuit
-------

Two legs diode-connected on VBP carry the reference current, and two legs each feed the nodes NR and NA. NR sits on a 38 um xhigh_po resistor to VSS, so V(NR) = 2 I_leg R. MN1 (gate NR) sinks the legs of NA, and NA drives MN2, which sinks the diode. The loop settles where MN1 carries 2 I_leg at V_GS = 2 I_leg R, so I_leg is about V_GS(MN1) / 2R. That current falls a little when hot, as the threshold does faster than the resistor, which is what the margin wants at the hot corners. The large capacitance on VBP (the legs' gates and C_VBP) is the dominant pole of the loop.

.. list-table::
   :header-rows: 1

   * - Group
     - Rows (finger W / L in um x fingers)
     - Connections
   * - core
     - core_p: pfet 0.84 / 1.0, 2 diode + 2 + 2
     - VBP diode, NR, NA from VDDP
   * -
     - core_mn1, core_mn2: nfet 0.84 / 0.5 x 2 each
     - NR to NA, NA to VBP
   * -
     - res: xhigh_po 0.35 um, 2 x 19 um
     - NR to VSS
   * - boost
     - boost_p: pfet 0.84 / 1.0 x 32; boost_mn2: nfet 0.84 / 0.5 x 32
     - 16 copies of the diode and of MN2
   * -
     - switch_d: nfet 2 / 0.15 x 4; switch_g, ground_g: nfet 0.42 / 0.15 x 2
     - diode copies onto VBP, MN2 copies' gate to NA or to VSS, by BOOST
   * - start-up
     - pullup_diode, pullup_a to pullup_c: pfet 0.42 / 1 and 0.42 / 20 x 2
     - a weak pull-up from VDDP onto X
   * -
     - release: nfet 0.84 / 0.15 x 2; kick: nfet 0.42 / 1 x 2; cap_x: pfet 2 / 2 x 2
     - NR pulls X low; X pulls VBP low
   * - decoupling
     - cap_vbp: pfet 5 / 5 x 4, well on VSS
     - VBP to VSS, in accumulation at any VBP
   * - clamp
     - clamp: nfet 1 / 0.15 x 2; clamp_nr: nfet 0.42 / 0.15 x 2
     - VBP and NR to VSS while CLAMP is high
   * - timing (VDD)
     - inv1 to inv5, NAND2, NOR2: nfet 0.42 / 0.15 x 2, pfet 0.84 / 0.15 x 2
     - CLAMP = not (PG_EN and D1), BOOST = D1 and not D2
   * -
     - rc1: xhigh_po 3 um, rc2: 2 x 8 um, each with a pfet capacitor 2 / 2 x 2
     - D1 and D2, PG_EN delayed

Every pfet has its n-well on its source rail (VDDP, VDD or VSS), except the two series pfets of the NOR2 and the pull-up chain, whose wells are on VDD. Every nfet body is VSS.

Sleep and wake-up
-----------------

While PG_EN is low the header is off, CLAMP holds VBP and NR at VSS, and the reference draws nothing. The design therefore never depends on where VBP would float. When PG_EN rises, VDDP comes up with VBP still held, so every leg starts hard on. CLAMP falls at D1, a few ns later, and BOOST is high from D1 to D2. While it is high, 16 copies of the diode and of MN2 are in parallel with the core's own, at the same ratio, so that VBP is driven to the same level with 17 times the strength. After D2 the core holds VBP alone.

The start-up is a weak pull-up on X (about 70 pA at 1.62 V and -40 C, up to 79 nA at fs_1v98_125c, on the schematic). Once the core runs, NR holds X low through the release nfet. In the zero-current state NR is at VSS, X rises, and the kick nfet pulls VBP down. At wake-up the clamp starts the core, so the pull-up only matters for a core that has lost its current while awake.

Alternatives
------------

We chose the circuit from schematic studies in plain ngspice with the kit's models, each at some or all of the 21 corners of the whole form and the eight crossing corners, run outside the repository. Their decks are not kept. The figures below are what those runs printed.

- The first word's reference, two diode pfets fed by an xhigh_po resistor to VSS, follows the supply. Over the 21 corners the extracted word's I_ML ran from 20.4 to 68.3 uA, and at tt -40 C it was 27 uA at 1.62 V against 49 uA at 1.98 V (make word-corners on the word of commit b48be43).
- A beta multiplier was not simulated. The field notes measured 2.2 times over temperature, rising when hot, which is the wrong direction for the margin.
- A threshold reference that stacks a pfet diode, an nfet threshold and a follower needs more than 1.62 V at -40 C. I_ML fell to 0.01 to 3 uA at every 1.62 V, -40 C corner.
- An ideal current into the diode held I_ML within 1.1 to 1.2 over the corners, but at 37 uA the margin fell to 210 mV at ss_1v62_125c. A current that falls slightly when hot suits the margin better.
- A core with its own small diode, separate from VBP and driving it through an nfet diode and sink, oscillated (a relaxation of about 35 ns) because NA and NR were two slow poles. With 1.7 pF on NA it was stable (phase margin 62 to 75 degrees at four corners), but it took 53 to 91 ns to start at 1.62 V and locked into a start-up relaxation at 10 of the 14 1.98 V corners. Seven start-up variants did not cure it.
- The chosen form, with VBP as the core's diode, gave a DC I_ML of 19.8 to 29.4 uA over the 21 corners (ratio 1.49) and within 1% between 1.62 and 1.98 V on the schematic. With the loop opened at VBP and VBP swept in 2 mV steps, the current into VBP crossed zero once, in the stable direction, at each of the 29 corners. That study also found that ngspice can land on a false operating point of the xhigh_po model (NR at 3.0 V, 1.4 mA) when the operating point fails to converge, which a first study had taken for a low-current state at ss_1v62_m40c.

Layout
------

fm::bias (lib/framematch/blocks/bias.tcl) draws every device as a finger row of fm::mirror in its own guard ring, stacked in one column, and every resistor segment as a horizontal xhigh_po strip. A p+ ring is tied to VSS. An n+ ring is tied to its row's source rail, or to VDD where the source is an inner node. Each pin is lifted to metal2 inside its ring and carried right to a metal3 bus of its net, and the diode rows strap their reference line to their gate in metal1. The rows come from one table, fm::bias_rows, and tools/bias_schematic.tcl writes xschem/fm_bias.sch from the same table, so that the schematic and the layout cannot drift. The kit's xhigh_po resistor is 0.16 um longer than its xpolyres body, so each segment is drawn that much short of its length.

The block is 104.4 x 206.4 um. That is far larger than it needs to be, because every row has a ring of its own and a single column leaves most of each row empty. Folding it into columns is left for the assembly of the macro.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - VBP
     - gate of the source legs
   * - PG_EN
     - high turns the periphery on, always-on
   * - VDDP
     - switched periphery supply
   * - VDD
     - always-on supply, for the timing logic and the clamp's gate
   * - VSS
     - ground

Benches
-------

Both benches carry the whole VBP load: benches/array_load.spi holds the sense amplifiers of 15 words and the replica's two, each with its 20 legs and MEN, switching with MLEN into 47 fF matchlines, every other one with a single mismatch. The bench adds word 1 (a single mismatch, its own VDDP feed) and word 2 (matched), each with 25 fF on MLSO. VDDP comes through a 400 um pfet header, a stand-in for the macro's own.

benches/bias_dc.sp finds the operating point with every word enabled, at the corner's supply and again at 1.62 and 1.98 V. benches/bias.sp wakes the block from sleep three times: twice with no search, from VBP at VSS and from VBP 0.1 V below VDD, and once with a search every 5 ns from 3 ns after PG_EN.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - bias_iml_dc
     - I_ML of word 1 at the operating point
     - 18.5 to 29.6 uA, a window of 1.6
   * - bias_supply
     - that current at 1.98 V over that at 1.62 V
     - 0.85 to 1.15
   * - bias_static
     - current of fm_bias from VDDP and VDD
     - at most 15 uA
   * - bias_settle_low, bias_settle_high
     - VDDP at 90% to the last time VBP stood more than 10 mV from its operating point (1000 when it ends the run outside)
     - at most 20 ns
   * - bias_wake_errors
     - searches of the searching wake that read word 2 low or word 1 high
     - 0

The current of word 1 after the kick, the kick itself and VBP's level are printed as stretch rows.

Results
-------

The bias bench ran in ``make word-corners`` on commit dc46b84, and the operating-point bench in ``signoff sim signoff/fm_word_corners.toml bias_dc`` on commit 4464f9f, both on the extracted fm_bias and sense amplifiers at the 21 corners and the eight crossings (signoff 1.6c, ngspice-45).

.. list-table::
   :header-rows: 1

   * - Corner
     - I_ML at 0.4 V (uA)
     - 1.98 / 1.62 V
     - I_ML into a mismatch (uA)
     - 1.98 / 1.62 V
     - static (uA)
     - VBP (mV)
     - settle from VSS (ns)
     - settle from high (ns)
     - wrong searches
   * - tt_nom
     - 24.1
     - 1.006
     - 24.1
     - 1.01
     - 7.32
     - 670
     - 1000
     - 1000
     - 2
   * - tt_1v62_m40c
     - 25.4
     - 1.008
     - 25.6
     - 1.16
     - 7.79
     - 387
     - 1000
     - 1000
     - 0
   * - tt_1v62_125c
     - 22.2
     - 1.004
     - 22.2
     - 1.00
     - 6.90
     - 644
     - 1000
     - 1000
     - 3
   * - tt_1v98_m40c
     - 25.6
     - 1.008
     - 29.6
     - 1.16
     - 7.78
     - 748
     - 1000
     - 1000
     - 1
   * - tt_1v98_125c
     - 22.2
     - 1.004
     - 22.3
     - 1.00
     - 7.02
     - 1005
     - 1000
     - 1000
     - 2
   * - ss_1v62_m40c
     - 22.6
     - 1.012
     - 22.6
     - 1.05
     - 6.96
     - 379
     - 83
     - 1000
     - 8
   * - ss_1v62_125c
     - 19.8
     - 1.005
     - 19.8
     - 1.00
     - 6.07
     - 639
     - 1000
     - 1000
     - 3
   * - ss_1v98_m40c
     - 22.8
     - 1.012
     - 23.8
     - 1.05
     - 6.95
     - 740
     - 1000
     - 1000
     - 1
   * - ss_1v98_125c
     - 19.9
     - 1.005
     - 19.9
     - 1.00
     - 6.10
     - 1000
     - 1000
     - 1000
     - 3
   * - ff_1v62_m40c
     - 29.2
     - 1.005
     - 29.3
     - 1.48
     - 8.93
     - 392
     - 1000
     - 1000
     - 0
   * - ff_1v62_125c
     - 25.5
     - 1.003
     - 25.5
     - 1.00
     - 8.45
     - 646
     - 1000
     - 1000
     - 1
   * - ff_1v98_m40c
     - 29.4
     - 1.005
     - 43.4
     - 1.48
     - 8.91
     - 753
     - 1000
     - 1000
     - 1
   * - ff_1v98_125c
     - 25.6
     - 1.003
     - 25.6
     - 1.00
     - 9.06
     - 1007
     - 1000
     - 74
     - 2
   * - sf_1v62_m40c
     - 23.4
     - 1.019
     - 23.5
     - 1.02
     - 7.30
     - 340
     - 1000
     - 1000
     - 0
   * - sf_1v62_125c
     - 20.3
     - 1.006
     - 20.4
     - 1.01
     - 6.26
     - 601
     - 1000
     - 1000
     - 1
   * - sf_1v98_m40c
     - 23.9
     - 1.019
     - 23.9
     - 1.02
     - 7.29
     - 700
     - 1000
     - 1000
     - 0
   * - sf_1v98_125c
     - 20.5
     - 1.006
     - 20.5
     - 1.01
     - 6.30
     - 961
     - 1000
     - 80
     - 2
   * - fs_1v62_m40c
     - 27.2
     - 1.024
     - 27.6
     - 1.29
     - 8.28
     - 435
     - 1000
     - 1000
     - 2
   * - fs_1v62_125c
     - 24.0
     - 1.002
     - 24.0
     - 1.00
     - 7.81
     - 688
     - 1000
     - 1000
     - 9
   * - fs_1v98_m40c
     - 27.9
     - 1.024
     - 35.5
     - 1.29
     - 8.27
     - 795
     - 1000
     - 1000
     - 2
   * - fs_1v98_125c
     - 24.1
     - 1.002
     - 24.1
     - 1.00
     - 8.15
     - 1049
     - 1000
     - 81
     - 2
   * - ss_lowrc_1v62_m40c
     - 30.9
     - 1.020
     - 31.0
     - 1.05
     - 9.64
     - 344
     - 1000
     - 1000
     - 0
   * - ss_lowrc_1v62_125c
     - 27.6
     - 1.007
     - 28.4
     - 0.98
     - 8.50
     - 593
     - 1000
     - 1000
     - 10
   * - ss_lowrc_1v98_m40c
     - 31.5
     - 1.020
     - 32.5
     - 1.05
     - 9.61
     - 705
     - 1000
     - 1000
     - 1
   * - ss_lowrc_1v98_125c
     - 27.8
     - 1.007
     - 27.8
     - 0.98
     - 8.52
     - 954
     - 1000
     - 75
     - 4
   * - ff_highrc_1v62_m40c
     - 21.2
     - 1.003
     - 22.4
     - 1.59
     - 6.45
     - 424
     - 1000
     - 1000
     - 0
   * - ff_highrc_1v62_125c
     - 18.2
     - 1.002
     - 18.2
     - 1.00
     - 6.22
     - 688
     - 1000
     - 1000
     - 2
   * - ff_highrc_1v98_m40c
     - 21.2
     - 1.003
     - 35.7
     - 1.59
     - 6.44
     - 785
     - 1000
     - 1000
     - 1
   * - ff_highrc_1v98_125c
     - 18.2
     - 1.002
     - 18.2
     - 1.00
     - 6.84
     - 1049
     - 1000
     - 1000
     - 2

- With word 1's matchline at 0.4 V, I_ML runs from 19.8 uA (ss_1v62_125c) to 29.4 uA (ff_1v98_m40c) over the 21 corners, a ratio of 1.49, and moves by 0.2 to 2.4% between 1.62 and 1.98 V. Four crossings fall outside the row's window (18.2 uA at ff_highrc_1v62_125c, 31.5 uA at ss_lowrc_1v98_m40c).
- Into a single mismatch, which holds the matchline near 0.1 V, the 1.98 V figure is up to 1.59 times the 1.62 V one at the cold corners (ff_highrc_1v98_m40c). The reference's own current does not move (NR stays within 1 mV), but the legs run near weak inversion (VSG 1.0 to 1.2 V) and, with 1.9 V across them at -40 C, drain-induced barrier lowering adds current. In a search, where ML rises towards the trip, the word bench sees at most 6% over the 21 corners.
- The static current is 6.1 to 9.6 uA, 7.3 uA at tt_nom.
- VBP does not settle within 20 ns at any corner, and at most corners it is still more than 10 mV from its operating point when the 84 ns bench ends (printed as 1000). The wake-up of this circuit is the open part of the step.
- Searches during the wake read wrong at 23 of 29 corners. The first ones run while the clamp still holds VBP at VSS, so every leg is hard on and the 1-bit-mismatch word reads as a match. Later ones fail at the cold corners because VBP is still above its level.

Wake-up
-------

A transient at tt_nom (the bench's deck with VBP, NR, NA and the controls printed) shows where the time goes. The clamp releases VBP about 5 ns after PG_EN. VBP is then far below its level, every leg of the core is hard on, and NR rises to 1.1 V against 0.68 V at the operating point. MN1 then pulls NA to VSS and MN2 turns off, and so do its 16 boost copies. The boost only adds diode legs, which charge VBP on a current that falls as VBP nears its level. At tt_nom VBP reached 0.59 V by the end of the boost (18 ns) and 0.658 V at 84 ns, against 0.670 V. The loop closes only when NR has come back down, so the last 50 to 80 mV take most of the time.

We tried these variants of the reference in the schematic studies, and each missed the 20 ns:

- a boost that copies only the diode and MN2 (the drawn form): 87 to 97 ns at tt_nom and ss_1v62_m40c, with ringing;
- a boost that copies the whole core, with R/16: NR sat 25% high during the boost, and VBP overshot to 0.75 V;
- the separate-core form with a 1.7 pF cap on NA: 53 to 91 ns to start at 1.62 V;
- more C_VBP (20 fingers of 5 x 5 um): it still rang by 79 mV at tt_nom.

What the wake needs is a path that keeps NR and NA near their operating points while VBP is clamped, or a boost that scales every branch of the core together. Which one works is for the next attempt.

Open points
-----------

- bias_settle_low, bias_settle_high and bias_wake_errors miss, as signoff/pending lists, and so do four crossings of bias_iml_dc.
- The block's area and its single column, as above.
- The start-up's pull-up is only about 70 pA at -40 C, so a core that lost its current while awake would take about 0.1 ms to recover. Every wake-up starts it through the clamp.
- size_ml.tcl does not read fm_bias yet. Its bias term and I_ML still come from the resistor branch of the device figures.

