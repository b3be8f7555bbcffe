Bias reference
==============

fm_bias makes VBP, the gate voltage of the 402 source legs of the macro (16 words of 20, the replica's 80 and its own 2). The benches' array load stands for all of them since commit 8e21785, and for 362, with a 40-leg replica, before it. It is a threshold-over-resistor reference whose diode is VBP itself, so that I_ML does not follow the supply, with a sleep clamp, a boost for the first nanoseconds after wake-up and a weak start-up. It sits on VDDP behind the header, and its timing logic is on the always-on VDD.

Circuit
-------

Two legs diode-connected on VBP carry the reference current. Two legs feed the node NR and four feed the node NA. NR sits on a 38 um xhigh_po resistor to VSS, so V(NR) = 2 I_leg R. MN1 (gate NR) and the nfet diode MD share the current of the NA legs, and MN2 mirrors MD onto VBP, where it sinks the diode. MD and MN2 have the same size, so MD carries the diode's 2 I_leg and MN1 the other 2 I_leg. The loop settles where MN1 carries 2 I_leg at V_GS = 2 I_leg R, so I_leg is about V_GS(MN1) / 2R. That current falls a little when hot, as the threshold does faster than the resistor, which is what the margin wants at the hot corners.

The large capacitance on VBP (the legs' gates and C_VBP, about 3.4 pF on the schematic's lumped load) is the loop's dominant pole, and MD keeps NA at a low impedance so that it is the only slow one. The first core had no MD: NA was a high-impedance node between two legs and MN1, an integrator in the loop. With that second slow pole, and NR's (217 kOhm on about 15 fF), the loop oscillated (see Loop stability).

.. list-table::
   :header-rows: 1

   * - Group
     - Rows (finger W / L in um x fingers)
     - Connections
   * - core
     - core_p: pfet 0.84 / 1.0, 2 diode + 2 + 4
     - VBP diode, NR, NA from VDDP
   * -
     - core_mn1: nfet 0.84 / 0.5 x 2; core_mn2: nfet 0.84 / 0.5, 2 diode (MD) + 2 (MN2)
     - NR to NA; MD on NA, MN2 from VBP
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

While PG_EN is low the header is off, CLAMP holds VBP and NR at VSS, and the reference draws nothing. In sleep and through a wake-up the design therefore never depends on where VBP would float. When PG_EN rises, VDDP comes up with VBP still held, so every leg starts hard on. CLAMP falls at D1, a few ns later, and BOOST is high from D1 to D2. While it is high, 16 copies of the diode and of MN2 are in parallel with the core's own, at the same ratio, so that VBP is driven to the same level with 17 times the strength. After D2 the core holds VBP alone.

The start-up is a weak pull-up on X (about 70 pA at 1.62 V and -40 C, up to 79 nA at fs_1v98_125c, on the schematic). Once the core runs, NR holds X low through the release nfet. In the zero-current state NR is at VSS, X rises, and the kick nfet pulls VBP down. At wake-up the clamp starts the core, so the pull-up only matters for a core that has lost its current while awake. PG_EN must be low while VDD comes up, and rise only once VDD is in range, because the clamp and the boost act only on a rising PG_EN. With PG_EN already high during the supply ramp, CLAMP never rises and the reference is left to its weak pull-up.

Loop stability
--------------

The first core (commit a17760e and before) oscillated. We found it while studying the wake-up, in plain ngspice runs of a schematic copy of the core with the kit's models and a lumped leg load on VBP (362 legs of 0.84 / 1.0, 20 of them with their drains held 0.6 V below VDDP), outside the repository; those decks are not kept. Awake at its operating point, the core was given a current pulse out of VBP.

- A pulse of 2 uA for 2 ns (about 1 mV on VBP) grew into a cycle of 54 to 83 mV, read 200 to 300 ns after the pulse, at every one of the 29 corners. At tt_nom its period was about 80 ns, and a pulse of 0.2 uA grew to the same size.
- With MD on NA and four NA legs, the same pulse left at most 0.38 mV at 200 to 300 ns at every corner. The operating point did not move: VBP was 672.1 mV at tt_nom in both.

The earlier benches did not show it. The word bench and the operating-point bench start at the operating point and last 17 ns or none, and the cycle takes tens of ns to grow. The bias bench's quiet wakes ended outside 10 mV at most corners, which we had read as slow settling.

benches/bias_step.sp now holds the loop to account on the extracted block. fm_bias is awake under the whole leg load with no search, a 10 uA pulse of 1 ns is drawn out of VBP at 5 ns, and the deck prints the largest deviation of VBP from its level in the 10 ns after the pulse (kick_step_mv) and over the last 40 ns of a 100 ns run (ring_late_mv). Their ratio, ring_ratio, is held to at most 0.5 by the row bias_ring; a loop that oscillates prints more than 1.

On the extracted block of commit bd15938 the mended loop still rang. ``make word-corners`` on that commit printed a ring_ratio of 0.21 to 0.42 at 28 corners and 0.69 at ff_highrc_1v98_m40c, where VBP overshot by 2.6 mV after a 3.8 mV step, with a period of about 140 ns. The cause was NR's wiring. Its metal3 bus ran the height of the block, up to the resistor chain drawn above all the rows, and every pin on NR reached it on metal2 from the left: 81 fF of wire on 217 kOhm, against about 15 fF on the schematic. In a copy of that extracted netlist with NR's wire capacitance cut to a tenth, the ratio at ff_highrc_1v98_m40c fell to 0.16; cutting NA's the same way gave 0.58. So the generator now draws the chain of R right after the core and the other rows on NR beside it, and gives NR and the chain's middle node RES_1 short buses next to those rows (bias_chain_after and bias_local_nets in the generator). NR's wire went from 81 to 19 fF and RES_1's from 20 to 4 fF, and ``signoff sim`` of bias_step on the drawn block printed 0.07 at ff_highrc_1v98_m40c, 0.08 at tt_nom and 0.09 at ss_1v62_m40c.

The planted fault bias_md_removed (tests/faults/bias_md_removed.patch) puts the first core back in a copy of the project. In such a copy of commit bd15938 at tt_nom the bench printed a ring_ratio of 6.49, with VBP still 25.3 mV from its level at the end, and ``signoff run signoff/fm_cells.toml --only faults`` on that commit found bias_ring failing at all three corners of fm_cells (4.92 to 7.22).

The static current rises by the two extra NA legs, to 9.8 uA at tt_nom on the schematic.

Alternatives
------------

We chose the circuit from schematic studies in plain ngspice with the kit's models, each at some or all of the 21 corners of the whole form and the eight crossing corners, run outside the repository. Their decks are not kept. The figures below are what those runs printed.

- The first word's reference, two diode pfets fed by an xhigh_po resistor to VSS, follows the supply. Over the 21 corners the extracted word's I_ML ran from 20.4 to 68.3 uA, and at tt -40 C it was 27 uA at 1.62 V against 49 uA at 1.98 V (make word-corners on the word of commit b48be43).
- A beta multiplier was not simulated. The field notes measured 2.2 times over temperature, rising when hot, which is the wrong direction for the margin.
- A threshold reference that stacks a pfet diode, an nfet threshold and a follower needs more than 1.62 V at -40 C. I_ML fell to 0.01 to 3 uA at every 1.62 V, -40 C corner.
- An ideal current into the diode held I_ML within 1.1 to 1.2 over the corners, but at 37 uA the margin fell to 210 mV at ss_1v62_125c. A current that falls slightly when hot suits the margin better.
- A core with its own small diode, separate from VBP and driving it through an nfet diode and sink, oscillated (a relaxation of about 35 ns) because NA and NR were two slow poles. With 1.7 pF on NA it was stable (phase margin 62 to 75 degrees at four corners), but it took 53 to 91 ns to start at 1.62 V and locked into a start-up relaxation at 10 of the 14 1.98 V corners. Seven start-up variants did not cure it.
- The chosen form, with VBP as the core's diode, gave a DC I_ML of 19.8 to 29.4 uA over the 21 corners (ratio 1.49) and within 1% between 1.62 and 1.98 V on the schematic. With the loop opened at VBP and VBP swept in 2 mV steps, the current into VBP crossed zero once, in the stable direction, at each of the 29 corners. That study was of DC only, and said nothing of the loop's dynamics, which oscillated until NA got its diode (Loop stability). That study also found that ngspice can land on a false operating point of the xhigh_po model (NR at 3.0 V, 1.4 mA) when the operating point fails to converge, which a first study had taken for a low-current state at ss_1v62_m40c.

Layout
------

fm::bias (lib/framematch/blocks/bias.tcl) draws every device as a finger row of fm::mirror in its own guard ring, stacked in one column, and every resistor segment as a horizontal xhigh_po strip. A p+ ring is tied to VSS. An n+ ring is tied to its row's source rail, or to VDD where the source is an inner node. Each pin is lifted to metal2 inside its ring and carried right to a metal3 bus of its net, and the diode rows strap their reference line to their gate in metal1. The buses run right of the whole column, except those of NR and RES_1, which run just right of the rows and the resistor chain that they join (see Loop stability); the chain of R is drawn right after the core, and the timing chains after the last row. The rows come from one table, fm::bias_rows, and tools/bias_schematic.tcl writes xschem/fm_bias.sch from the same table, so that the schematic and the layout cannot drift. The kit's xhigh_po resistor is 0.16 um longer than its xpolyres body, so each segment is drawn that much short of its length.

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
     - high turns the periphery on, always-on, and low while VDD comes up
   * - VDDP
     - switched periphery supply
   * - VDD
     - always-on supply, for the timing logic and the clamp's gate
   * - VSS
     - ground

Benches
-------

Both benches carry the whole VBP load: benches/array_load.spi holds the sense amplifiers of 15 words and the replica's two, each with its 20 legs and MEN, switching with MLEN into 47 fF matchlines, every other one with a single mismatch. The bench adds word 1 (a single mismatch, its own VDDP feed) and word 2 (matched), each with 25 fF on MLSO. VDDP comes through a 400 um pfet header, a stand-in for the macro's own.

benches/bias_dc.sp finds the operating point with every word enabled, at the corner's supply and again at 1.62 and 1.98 V. benches/bias.sp wakes the block from sleep three times: twice with no search, from VBP at VSS and from VBP 0.1 V below VDD, and once with a search every 5 ns from 3 ns after PG_EN. benches/bias_step.sp kicks the awake block once with no search (see Loop stability).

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
   * - bias_ring
     - VBP's largest deviation from its level over the last 40 ns of the kick bench, over its largest in the 10 ns after the kick
     - at most 0.5

The current of word 1 after the kick, the kick itself and VBP's level are printed as stretch rows.

Results
-------

The bias benches ran in ``make word-corners`` on commit 52d2d36, on the extracted fm_bias and sense amplifiers at the 21 corners and the eight crossings (signoff 1.6c, ngspice-45). At ss_1v62_m40c and ss_lowrc_1v62_m40c the bias bench stopped on an overflow of the xhigh_po model in ngspice's first Newton operating point; the bench now skips that step (noopiter), and its figures there come from ``signoff sim`` of the bias bench on commit e169602. "ring ratio" is bias_step's ring_ratio.

``make word-corners`` on commit f642a9c (MKEEP 0.42 / 0.5 um) printed two operating points that are not the legs': bias_iml_dc 33.6 uA at tt_nom and bias_static 24.2 uA at sf_1v62_m40c. At sf_1v62_m40c the operating point came from ngspice's transient fallback with the reference drawing its false current; guesses of 0.7 V on NR and NA now start it, as in the other benches. At tt_nom word 1's sense amplifier sat at the balanced point of its latch (SN at 0.85 V with the line held at 0.4 V, below the trip), and its inverter drew 9 uA of crossing current from the word's VDDP, where the bench read the legs' current. The bench now reads the legs' current at the source that holds the line at 0.4 V, and the single mismatch's current through a meter in series with its stack. ``signoff sim`` of bias_dc at the 29 corners with that deck, on the work tree of commit f642a9c with the two changes to benches/bias_dc.sp (signoff 1.6c, ngspice-45, about 75 s on 7 cores):

- bias_iml_dc 24.3 uA at tt_nom; 20.0 uA (ss_1v62_125c) to 29.8 uA (ff_1v98_m40c) over the 21 corners, and 18.3 to 31.9 uA over the crossings. Outside 18.5 to 29.6 uA at ff_1v98_m40c (29.78 uA) and four crossings: ff_highrc_1v62_125c (18.35), ff_highrc_1v98_125c (18.50, below by 0.002 uA), ss_lowrc_1v62_m40c (31.38) and ss_lowrc_1v98_m40c (31.92).
- bias_supply 1.007 to 1.019, bias_stack_supply 1.006 to 1.018 at all 29.
- bias_static 9.80 uA at tt_nom, 9.72 uA at sf_1v62_m40c, 8.10 to 12.89 uA over the 29 corners, inside 15 uA at all.

The table below is the run on commit 52d2d36.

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
     - ring ratio
   * - tt_nom
     - 24.3
     - 1.011
     - 24.3
     - 1.01
     - 9.80
     - 669
     - 1000
     - 77
     - 2
     - 0.08
   * - tt_1v62_m40c
     - 25.6
     - 1.012
     - 25.8
     - 1.16
     - 10.38
     - 387
     - 1000
     - 1000
     - 1
     - 0.05
   * - tt_1v62_125c
     - 22.4
     - 1.009
     - 22.4
     - 1.01
     - 9.18
     - 643
     - 65
     - 82
     - 2
     - 0.03
   * - tt_1v98_m40c
     - 25.9
     - 1.012
     - 29.9
     - 1.16
     - 10.43
     - 747
     - 76
     - 76
     - 2
     - 0.03
   * - tt_1v98_125c
     - 22.6
     - 1.009
     - 22.6
     - 1.01
     - 9.36
     - 1003
     - 1000
     - 62
     - 2
     - 0.05
   * - ss_1v62_m40c
     - 22.8
     - 1.014
     - 22.8
     - 1.06
     - 9.27
     - 379
     - 1000
     - 1000
     - 13
     - 0.09
   * - ss_1v62_125c
     - 20.0
     - 1.009
     - 20.0
     - 1.01
     - 8.11
     - 638
     - 68
     - 77
     - 3
     - 0.04
   * - ss_1v98_m40c
     - 23.1
     - 1.014
     - 24.1
     - 1.06
     - 9.31
     - 739
     - 1000
     - 1000
     - 2
     - 0.07
   * - ss_1v98_125c
     - 20.2
     - 1.009
     - 20.2
     - 1.01
     - 8.19
     - 998
     - 1000
     - 71
     - 2
     - 0.06
   * - ff_1v62_m40c
     - 29.5
     - 1.010
     - 30.6
     - 1.43
     - 11.91
     - 392
     - 1000
     - 56
     - 1
     - 0.02
   * - ff_1v62_125c
     - 25.8
     - 1.009
     - 25.8
     - 1.01
     - 11.08
     - 645
     - 60
     - 1000
     - 2
     - 0.02
   * - ff_1v98_m40c
     - 29.8
     - 1.010
     - 43.8
     - 1.43
     - 11.97
     - 752
     - 70
     - 62
     - 1
     - 0.02
   * - ff_1v98_125c
     - 26.0
     - 1.009
     - 26.0
     - 1.01
     - 11.76
     - 1005
     - 1000
     - 1000
     - 2
     - 0.03
   * - sf_1v62_m40c
     - 23.7
     - 1.019
     - 23.8
     - 1.02
     - 9.72
     - 339
     - 1000
     - 1000
     - 6
     - 0.06
   * - sf_1v62_125c
     - 20.6
     - 1.012
     - 20.6
     - 1.01
     - 8.38
     - 600
     - 1000
     - 1000
     - 2
     - 0.02
   * - sf_1v98_m40c
     - 24.2
     - 1.019
     - 24.2
     - 1.02
     - 9.73
     - 699
     - 77
     - 1000
     - 1
     - 0.05
   * - sf_1v98_125c
     - 20.8
     - 1.012
     - 20.8
     - 1.01
     - 8.48
     - 960
     - 1000
     - 59
     - 2
     - 0.03
   * - fs_1v62_m40c
     - 27.4
     - 1.028
     - 27.8
     - 1.29
     - 11.04
     - 434
     - 1000
     - 74
     - 2
     - 0.03
   * - fs_1v62_125c
     - 24.2
     - 1.007
     - 24.2
     - 1.01
     - 10.27
     - 687
     - 1000
     - 1000
     - 2
     - 0.05
   * - fs_1v98_m40c
     - 28.2
     - 1.028
     - 35.8
     - 1.29
     - 11.09
     - 794
     - 1000
     - 69
     - 2
     - 0.04
   * - fs_1v98_125c
     - 24.4
     - 1.007
     - 24.4
     - 1.01
     - 10.67
     - 1047
     - 1000
     - 64
     - 2
     - 0.06
   * - ss_lowrc_1v62_m40c
     - 31.4
     - 1.017
     - 31.4
     - 1.05
     - 12.83
     - 344
     - 1000
     - 72
     - 5
     - 0.02
   * - ss_lowrc_1v62_125c
     - 27.9
     - 1.011
     - 28.3
     - 1.00
     - 11.35
     - 592
     - 81
     - 1000
     - 2
     - 0.02
   * - ss_lowrc_1v98_m40c
     - 31.9
     - 1.017
     - 32.9
     - 1.05
     - 12.89
     - 704
     - 67
     - 73
     - 2
     - 0.02
   * - ss_lowrc_1v98_125c
     - 28.2
     - 1.011
     - 28.2
     - 1.00
     - 11.45
     - 952
     - 1000
     - 65
     - 2
     - 0.03
   * - ff_highrc_1v62_m40c
     - 21.3
     - 1.008
     - 22.6
     - 1.59
     - 8.60
     - 424
     - 1000
     - 1000
     - 1
     - 0.09
   * - ff_highrc_1v62_125c
     - 18.4
     - 1.008
     - 18.4
     - 1.01
     - 8.10
     - 687
     - 1000
     - 74
     - 2
     - 0.04
   * - ff_highrc_1v98_m40c
     - 21.5
     - 1.008
     - 35.9
     - 1.59
     - 8.64
     - 783
     - 1000
     - 1000
     - 2
     - 0.07
   * - ff_highrc_1v98_125c
     - 18.5
     - 1.008
     - 18.5
     - 1.01
     - 8.76
     - 1047
     - 1000
     - 1000
     - 2
     - 0.06

- With word 1's matchline at 0.4 V, I_ML runs from 20.0 uA (ss_1v62_125c) to 29.8 uA (ff_1v98_m40c) over the 21 corners, a ratio of 1.49, and moves by 0.7 to 2.8% between 1.62 and 1.98 V. ff_1v98_m40c is 0.6% above the row's window, and three crossings fall outside it (18.4 uA at ff_highrc_1v62_125c, 31.4 and 31.9 uA at ss_lowrc); with the MKEEP of commit f642a9c and the legs' current read at the line, a fourth, ff_highrc_1v98_125c, is below it by 0.002 uA (above). At ff_1v98_m40c the figure was 29.4 uA with the first core (``signoff sim`` of bias_dc on commit 4464f9f), 29.7 uA with the mended loop (``make word-corners`` on commit bd15938) and is 29.8 uA with MEN at 2.52 um, which leaves word 1's legs more drain-source voltage.
- Into a single mismatch, which holds the matchline near 0.1 V, the 1.98 V figure is up to 1.43 times the 1.62 V one at the whole form's corners (ff_1v98_m40c) and 1.59 at ff_highrc_1v98_m40c. The reference's own current does not move, but the legs run near weak inversion and, with 1.9 V across them at -40 C, drain-induced barrier lowering adds current. In a search, where ML rises towards the trip, the word bench sees at most 7.6% over the 21 corners.
- The static current is 8.1 to 12.0 uA over the 21 corners (12.9 uA at ss_lowrc_1v98_m40c), 9.8 uA at tt_nom.
- After the 10 fC kick, VBP is back within 0.34 mV of its level over the last 40 ns at every corner; ring_ratio is 0.016 to 0.089.
- VBP does not settle within 20 ns at any corner: from VSS it takes 60 ns at best (ff_1v62_125c) and is still outside 10 mV at the end of the 84 ns bench at 21 corners; from VBP near VDD, 56 ns at best (ff_1v62_m40c) and outside at 13.
- Searches during the wake read wrong at all 29 corners, 1 to 13 of 16. The first ones run while the clamp still holds VBP at VSS, so every leg is hard on and the 1-bit-mismatch word reads as a match. Later ones fail at the cold corners because VBP is still above its level, which leaves the matched word too slow.

Wake-up
-------

A transient at tt_nom (the bias bench's deck with VBP, NR, NA and the controls written out, on the extracted block of commit a17760e) shows where the time goes. The clamp releases VBP about 5 ns after PG_EN. VBP is then far below its level, every leg of the core is hard on, and NR rises to 1.1 V against 0.68 V at the operating point. MN1 then pulls NA to VSS and MN2 turns off, and so do its 16 boost copies. The boost only adds diode legs, which charge VBP on a current that falls as VBP nears its level. At tt_nom VBP reached 0.59 V by the end of the boost (18 ns) and 0.658 V at 84 ns, against 0.670 V. The loop closes only when NR has come back down, so the last 50 to 80 mV take most of the time.

The same transient on the core with MD (commit bd15938) shows a second trap. While VBP is low, the four NA legs carry far more than MD's share, NA rises to 0.73 to 0.78 V, and the 16 MN2 copies hold VBP down until NR, slowed by its 217 kOhm, has risen far enough for MN1 to take NA back. At tt_nom VBP stood at 0.51 V at the end of the boost and 0.58 V at 78 ns, against 0.669 V.

The numbers behind the problem: VBP carries about 3.4 pF on the schematic's lumped load, and the core's diode runs at 2.4 uA, so its own time constant is about 100 ns. To come within 10 mV in 20 ns, VBP needs about 1 mS of transconductance during the wake (some 64 legs at the operating current), balanced by a sink that is right to within about 5% at every corner. Only the loop knows that current, and the loop is linear only within about 10 mV of the level, because NR moves 2 I_leg R with the current and MN1 turns fully on or off when the current is 10% off.

Before the loop was mended, the first studies had tried: a boost that copies only the diode and MN2 (the drawn form), 87 to 97 ns at tt_nom and ss_1v62_m40c, with ringing; a boost that copies the whole core with one R/16 segment, where NR sat 25% high during the boost and VBP overshot to 0.75 V; the separate-core form with a 1.7 pF cap on NA, 53 to 91 ns to start at 1.62 V; and more C_VBP (20 fingers of 5 x 5 um), which still rang by 79 mV at tt_nom. Those cores oscillated in any case.

With the mended core we made three further attempts, in plain ngspice on a schematic copy with the lumped load, at eight corners (tt_nom, ss_1v62_m40c, ss_1v62_125c, ff_1v62_m40c, ff_1v98_125c, sf_1v62_m40c, fs_1v62_m40c, fs_1v98_125c), timing the wake from VDDP at 90% to the last time VBP stood more than 10 mV from its value at 80 to 120 ns. The decks are not kept.

1. The drawn boost (diode and MN2 copies) with 0 to 32 copies, the clamp at 2 or 16 um and the boost ending 10 to 20 ns after the clamp: the slowest of the eight corners took 81 to 115 ns in every setting. With a weak clamp VBP rides up with VDDP, and at the cold corners it ends above its level, from where the loop pulls down only on MD's small current. With a strong clamp it starts from VSS, the copies hold it down as above, or, with a short boost, VBP is still low when the boost ends.
2. A boost that also copies the NR branch (its legs, and R/16 either as one short segment or as eight segments of the core's own length in parallel, which keeps NR's ratio) and five to nine copies of the NA legs with MD: the slowest corner took 91 to 94 ns. The copied NA legs hold NA high while VBP is low, and VBP is held down. Without them (NR branch, diode and MN2 copies only) the boosted loop rang, and a 20 ns boost left VBP 40 mV above its level.
3. A diode bank of 64 legs, switched off by a comparator once a fast copy of the NR branch (eight legs into R/4) shows the current at its level, with the comparator solving the core's own equation (MS, a copy of MN1, against two legs on VBP) or set by a fixed pull-up: the best setting took 8.6 to 48.9 ns over the eight corners. The comparator lags by about 1 ns, and near the level the bank still lifts VBP by about 23 mV/ns, so VBP overshoots by 10 to 40 mV and then comes down slowly.

bias_settle_low and bias_settle_high therefore stay unmet rows, printed with their figures. What we expect to work, and have not built: a replica core with small node capacitances that settles by itself within a few ns, with a diode bank and sink on VBP mirrored from it open-loop during the wake (about 90 legs for the wake only), and a compact layout that takes the long metal3 buses off NR and NA. An approach from below also reads a 1-bit mismatch as a match while VBP is low, so a wake that must not do so has to come from above or hold the searches back.

Open points
-----------

- bias_settle_low, bias_settle_high and bias_wake_errors miss, as signoff/pending lists, and so does bias_iml_dc at ff_1v98_m40c and four crossings.
- The block's area and its single column, as above.
- The start-up's pull-up is only about 70 pA at -40 C, so a core that lost its current while awake would be slow to recover. Every wake-up from sleep starts it through the clamp.
- size_ml.tcl reads fm_bias through the ramp deck since commit f642a9c: the current after the kick of the whole leg load on 18 drawn sense amplifiers, the current 3 ns later, and fm_bias's own current for the bias term (figures and sizing notes). The second simulation holds the current after the kick to the extracted fm_bias under the array load (1.075 times the figure at tt_nom).

