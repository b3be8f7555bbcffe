Search-line driver
==================

fm_sl_driver drives one column's SL1 = K and not M and SL2 = not K and not M. The search lines are never returned to 0 V between searches, so a column spends energy only when its key or mask changes. Early in MLRST, while the control pulse EQ is high, a column whose lines hold the opposite of the new key first shorts SL1 to SL2 through an equalising nfet, so that the line going high starts from about vdd / 2, and only then drives the new value. A column whose lines already hold the new value keeps driving them and is not equalised.

.. list-table::
   :header-rows: 1

   * - Port
     - Domain
     - Meaning
   * - K
     - periphery
     - key bit, applied while EQ is high
   * - M
     - periphery
     - mask bit, 1 drives both lines low
   * - EQ
     - periphery
     - equalise window, a pulse early in MLRST shared by every column
   * - PG_EN_B
     - always-on
     - high in sleep, turns the clamps on
   * - SL1, SL2
     - always-on
     - the column's search lines, in metal2 at the x of the cell's column wires
   * - VDDP
     - periphery
     - supply of the logic and the output pfets
   * - VDD
     - always-on
     - n-well
   * - VSS
     - ground
     - nfet bodies, sources and the clamps

Circuit
-------

The driver decides from the new key and the lines as they stand. A precharged node EQL_B is held high by a pfet while EQ is low. When EQ rises, two nfet paths, SL1 and KB in series and SL2 and K in series, pull it low if the line that is high now must fall. EQL = not EQL_B then turns on the equaliser and holds both output stages off: PU1_B = NAND3(KD, MB, EQL_B) and PU2_B = NAND3(KBD, MB, EQL_B) drive the output pfets, and PD1 = AOI21(KDD, MB, EQL) and PD2 = AOI21(KBD, MB, EQL) the output nfets. EQL_B has no keeper, so the equaliser stays on until EQ falls, even when the shorted lines reach vdd / 2 and the decision paths turn weak. When EQ falls, EQL_B is precharged again and the output stages drive the new value.

The output stages take the key through an inverter chain (KB, KD, KBD, KDD), while the decision takes K and KB directly, so that EQL wins the race against the new drive and no glitch reaches the lines. The key must therefore change only while EQ is high, and EQ must stay high for as long as the lines take to equalise. With EQ held low, a rising flip of SL1 turns its pull-up on two stages before its pull-down turns off, which costs about 40 fJ of current through both on the schematic at tt_nom. Equalised flips hold both stages off while EQ is high, so they do not see it.

After a wake-up both lines sit at 0 V, held there by the clamps in sleep. Neither decision path conducts, so the first search does not equalise, and the driver charges one line from 0 V, which costs C_SL vdd^2, as an unequalised flip does. The same holds for a column whose mask has just fallen. A column that is masked while one of its lines is high has that line pulled low without equalising.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Size key
   * - key and mask inverters, n and p
     - 0.42 / 0.15
     - inv_n_w, inv_p_w
   * - decision nfets, EQ and the four path devices
     - 0.84 / 0.15
     - eqd_n_w
   * - decision precharge pfet
     - 0.42 / 0.15
     - eqd_p_w
   * - EQL inverter, n and p
     - 0.42 and 0.84 / 0.15
     - eql_n_w, eql_p_w
   * - NAND3 predrivers, n and p
     - 0.84 and 0.42 / 0.15
     - pu_n_w, pu_p_w
   * - AOI21 predrivers, n and p
     - 0.42 and 0.84 / 0.15
     - pd_n_w, pd_p_w
   * - output pfets
     - 1.68 / 0.15
     - drv_p_w
   * - output nfets
     - 0.84 / 0.15
     - drv_n_w
   * - equaliser
     - 0.84 / 0.15
     - eq_w
   * - clamps
     - 0.42 / 0.15
     - clamp_w

drv_p_w, drv_n_w and eq_w are in the array ``fm::sense`` of lib/framematch/sense_sizes.tcl, the others in ``fm::driver`` of lib/framematch/sizes.tcl. xschem/fm_sl_driver.sch reads them from there.

The EQ pulse generator is not drawn yet. It belongs to the macro's control logic, which comes with the array core (step 8). Until then the benches drive EQ from a source.

Layout
------

fm::sl_driver (lib/framematch/blocks/sl_driver.tcl) draws the driver in five rows of the periphery's logic levels, mirrored in turn so that neighbouring rows share their rails, at the TCAM cell's column pitch of 7.23 um. From the bottom the rows hold the key and mask inverters, the decision with its precharge and the EQL inverter, the two NAND3s, the two AOI21s, and the output stage with the equaliser and the clamps. SL1 and SL2 leave the top edge in metal2 at the x of the cell's column wires (1.20 and 6.03 um into the column), so that a column of cells abuts the driver directly. K and M enter at the bottom edge in metal2, and EQ, PG_EN_B and VDDP cross the cell in metal3. cells/fm_sl_driver.tcl places one driver between two tap strips of its own, as fm_mloff_gate stands. The driver row under the array will take the column without strips (``-strips 0``), since the array's strips stand between pairs of columns.

The generator refuses a pitch narrower than its rows need, with the width that they need in the message, and a device width that its rows do not draw. tests/magic/sl_driver.test holds both refusals, a pitch at the limit and one just under it.

Column load
-----------

fm_sl_column is one column of the macro's array as its driver sees it: the 16 words and the replica row between dummy rows, 17 fm_tcam_cell rows from fm::tile with its two tap strips. Its schematic is written by tools/array_schematic.tcl from the same rows and columns, and signoff's rebuilt check compares it with the committed xschem/fm_sl_column.sch. fm_sl_column is signed off in fm_cells for DRC, LVS and extraction, and the driver bench takes its extracted netlist.

Driver bench
------------

benches/sl_driver.sp runs three drivers on the extracted fm_sl_driver from sleep through a wake, five searches at the rated 5 ns cycle and sleep entry. Driver A flips its column in every search, driver B keeps its key on a column of its own, and a twin of A drives no column, so that the twin's VDDP energy can be taken from A's. A third column, C, has no driver. Its SL1 and then its SL2 are ramped from sources for C_SL, each with the other line held. The matchlines, word lines and bit lines of the columns are held at VSS, and the stored data (1, 0 and X in turn, X in the replica row) are set with .ic.

.. list-table::
   :header-rows: 1

   * - Time
     - What happens
   * - 0 to 2 ns
     - sleep: VDDP at 0 V, PG_EN_B high, M high
   * - 2 to 3 ns
     - PG_EN_B falls and VDDP ramps up
   * - search 1 (5 ns)
     - M falls with the first key, both lines start from 0 V
   * - searches 2 and 3
     - the key of A flips while EQ is high
   * - searches 4 and 5
     - the key of A flips with EQ held low
   * - 30 ns
     - PG_EN_B rises and VDDP ramps down

MLRST rises at the start of each cycle and stays high for 1.5 ns. EQ rises with MLRST and falls 0.7 ns later, and the key changes 50 ps after MLRST rises, while EQ is high. Every settling time is taken from MLRST rising through 50% to the later of the rising line reaching 90% of vdd and the falling line reaching 10%.

tools/sl_check.tcl is the bench's post script. It reads each search's settling time, each driver's VDDP energy per cycle, the kept column's swing, the clamped levels and C_SL from run.log, and prints the worst settling time, the column's part of each flip (A less its twin), the ratio of an equalised flip to one without, and the two ratios to the hand calculation. tests/tclsh/sl_check.test holds it to figures worked by hand, to the worst of unequal values in both orders, to a case just past each bound of the rows below, and to missing, garbled and repeated figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Bound
     - Figure
   * - sl_settle
     - at most 1.5 ns
     - worst settling time of the five searches, within the 1.5 ns of MLRST
   * - sl_energy_ratio
     - at most 0.7
     - column's energy of an equalised flip over one without
   * - sl_kept
     - at most 50 mV
     - swing of either line of the kept column, searches 2 to 5
   * - sl_clamp
     - at most 50 mV
     - highest clamped line with VDDP at 0 V, before the wake and after sleep entry
   * - sl_eq_hand
     - 0.75 to 1.25
     - equalised flip over C_SL vdd^2 / 2
   * - sl_noeq_hand
     - 0.75 to 1.25
     - flip without equalisation over C_SL vdd^2

The kept-column and clamp bounds of 50 mV are our own. A line that moves by that much stays far from an nfet's threshold, so a kept low line cannot open a stack and a clamped line keeps every stack off in sleep. The energy bound of 0.7 leaves room over the ideal 0.5 for an equaliser that stops short of vdd / 2.

Sizing
------

The first drawn driver had output pfets of 1.68 um, output nfets and an equaliser of 0.84 um and a 0.42 um precharge pfet, and the bench applied the key 0.2 ns into MLRST with EQ from 0.05 to 0.7 ns. On the schematic with its ideal lines it met every row at the three CI corners (sl_settle 0.95, 1.13 and 1.00 ns at tt_nom, ss_1v62_m40c and sf_1v62_125c, ``signoff sim signoff/fm_cells.toml sl_driver --schematic`` on the work tree of commit 4721627). Drawn and extracted, on the extracted column, it did not:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_nom
     - ss_1v62_m40c
     - sf_1v62_125c
   * - sl_settle (ns)
     - 1.31
     - 1.80
     - 1.46
   * - sl_energy_ratio
     - 0.67
     - 0.88
     - 0.75
   * - sl_eq_hand
     - 1.32
     - 1.78
     - 1.48
   * - sl_noeq_hand
     - 0.99
     - 1.01
     - 0.99
   * - C_SL (fF)
     - 36.5
     - 35.9
     - 36.7
   * - twin's energy of an equalised flip (fJ)
     - 181
     - 138
     - 144

(``signoff sim signoff/fm_cells.toml sl_driver`` at each corner on the work tree of commit 4721627 with the first drawn driver.) At tt_nom the key's inverter took 0.15 ns to raise KB, the decision node took another 0.15 ns to fall, and EQL rose 0.45 ns after the key, so the equaliser was on for about 0.35 ns and left the lines at 1.08 and 0.67 V when EQ fell. The slow precharge pfet then held the drive off for another 0.2 ns. The drive itself was limited by the 1.68 um pfet on 36 fF.

We sized the driver again on a copy of the bench at ss_1v62_m40c in which the schematic driver replaced the extracted one, with the extracted driver's wiring capacitance of each net (57 fF in all, 4.7 fF on EQL, 4.3 fF on KBD and 4 fF on each search line) lumped at the node, on the extracted columns. On the first sizes this copy read 0.2 ns faster than the drawn driver (1.59 against 1.80 ns) and 0.2 lower in sl_eq_hand (1.57 against 1.78), so each choice needs that much room.

.. list-table::
   :header-rows: 1

   * - Copy
     - Change from the first sizes
     - sl_settle (ns)
     - sl_energy_ratio
     - sl_eq_hand
     - twin's flip (fJ)
   * - v0
     - none
     - 1.59
     - 0.78
     - 1.57
     - 131
   * - v1
     - outputs 3.36 and 1.68 um, equaliser 1.68 um, key at 0.1 ns
     - 1.50
     - 0.60
     - 1.18
     - 155
   * - v2
     - v1 and a 0.84 um precharge
     - 1.31
     - 0.67
     - 1.32
     - 154
   * - v3
     - v2 with EQ 0.15 ns shorter
     - 1.29
     - 0.87
     - 1.73
     - 149
   * - v4
     - v2 with a 2.52 um equaliser and EQ 0.1 ns shorter
     - 1.29
     - 0.83
     - 1.64
     - 155
   * - v5
     - v2 with a 2.52 um equaliser, a 1.26 um precharge, the first key inverter at 0.84 / 0.84 um and the EQL inverter at 0.84 / 1.68 um
     - 1.20
     - 0.56
     - 1.10
     - 173
   * - v6
     - v2 with EQ from 0.1 ns before MLRST and the key at 0.05 ns
     - 1.31
     - 0.62
     - 1.23
     - 156
   * - v7
     - v5 with EQ 0.1 ns shorter
     - 1.19
     - 0.59
     - 1.16
     - 172

A faster precharge ends the equalisation sooner, and a shorter EQ saves settling time only by leaving the lines further from vdd / 2. Only the faster decision of v5 gains on both. We drew v5's sizes and moved the key to 50 ps into MLRST with EQ rising at MLRST, which gives the decision 50 ps more than v5 had. The price is the driver's own energy, 173 fJ a flip in the copy against 131.

Results
-------

The drawn driver with the sizes above, on the extracted column (``signoff sim signoff/fm_cells.toml sl_driver`` at each CI corner on the work tree of commit 4721627, signoff 1.6c, ngspice-45, "rc" parasitics):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_nom
     - ss_1v62_m40c
     - sf_1v62_125c
     - Row
   * - sl_settle (ns)
     - 1.10
     - 1.34
     - 1.19
     - at most 1.5
   * - first search after the wake (ns)
     - 0.69
     - 1.03
     - 0.82
     -
   * - equalised flips (ns)
     - 1.10
     - 1.33
     - 1.19
     -
   * - flips without equalisation (ns)
     - 0.87
     - 1.34
     - 1.02
     -
   * - sl_energy_ratio
     - 0.56
     - 0.62
     - 0.57
     - at most 0.7
   * - column's equalised flip (fJ)
     - 62.1
     - 57.8
     - 51.6
     -
   * - column's flip without equalisation (fJ)
     - 111.7
     - 93.8
     - 90.6
     -
   * - first search's column energy (fJ)
     - 114.1
     - 91.9
     - 93.8
     -
   * - C_SL (fF)
     - 36.5
     - 35.9
     - 36.7
     -
   * - sl_eq_hand
     - 1.05
     - 1.23
     - 1.07
     - 0.75 to 1.25
   * - sl_noeq_hand
     - 0.95
     - 0.99
     - 0.94
     - 0.75 to 1.25
   * - sl_kept (mV)
     - 7.6
     - 6.7
     - 7.4
     - at most 50
   * - sl_clamp (mV)
     - 0.76
     - 0.10
     - 0.77
     - at most 50
   * - PG_EN_B rising to every line below 50 mV (ns)
     - 0.87
     - 0.94
     - 0.91
     -
   * - twin's equalised flip (fJ)
     - 243
     - 190
     - 197
     -

Every row is met at the three CI corners, the settling by 0.16 ns at ss_1v62_m40c and sl_eq_hand by 0.02 there. The first search after a wake settles sooner than an equalised flip, because it does not wait for EQ, and its column energy is that of a flip without equalisation, as the circuit notes expect. An equalised flip stays above C_SL vdd^2 / 2 because the equaliser leaves the lines short of vdd / 2 when EQ falls, most at ss_1v62_m40c.

As a hand check at tt_nom: C_SL = 36.5 fF, so C_SL vdd^2 = 118.2 fJ and half of it 59.1 fJ, against the simulated 111.7 and 62.1 fJ. 17 cells at the tile's 2.03 fF a cell (csl_ff of the device figures) make 34.6 fF, and the column also carries its search-line wires through its two dummy rows.

The 21 corners and the crossings
--------------------------------

``signoff sim signoff/fm_word_corners.toml sl_driver -j 6`` ran the bench alone at the 21 corners of the whole form and the eight crossings on commit bb005be (the configuration that ``make word-corners`` runs, outside make test). Every row holds at all 29 corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - sl_settle (ns)
     - sl_energy_ratio
     - sl_eq_hand
     - sl_noeq_hand
     - sl_kept (mV)
     - sl_clamp (mV)
     - twin's flip (fJ)
   * - tt_nom
     - 1.10
     - 0.555
     - 1.050
     - 0.946
     - 7.6
     - 0.76
     - 243
   * - tt_1v62_m40c
     - 1.21
     - 0.582
     - 1.158
     - 0.995
     - 6.7
     - 0.10
     - 190
   * - tt_1v62_125c
     - 1.18
     - 0.609
     - 1.131
     - 0.928
     - 7.3
     - 0.63
     - 200
   * - tt_1v98_m40c
     - 1.04
     - 0.532
     - 1.013
     - 0.952
     - 8.2
     - 0.87
     - 293
   * - tt_1v98_125c
     - 1.06
     - 0.566
     - 1.003
     - 0.886
     - 8.5
     - 0.89
     - 308
   * - ss_1v62_m40c
     - 1.34
     - 0.617
     - 1.227
     - 0.995
     - 6.7
     - 0.10
     - 190
   * - ss_1v62_125c
     - 1.29
     - 0.655
     - 1.192
     - 0.910
     - 7.6
     - 1.25
     - 201
   * - ss_1v98_m40c
     - 1.10
     - 0.541
     - 1.030
     - 0.952
     - 8.3
     - 0.81
     - 296
   * - ss_1v98_125c
     - 1.12
     - 0.584
     - 1.017
     - 0.872
     - 8.6
     - 0.84
     - 310
   * - ff_1v62_m40c
     - 1.12
     - 0.560
     - 1.116
     - 0.996
     - 6.7
     - 0.62
     - 188
   * - ff_1v62_125c
     - 1.10
     - 0.586
     - 1.093
     - 0.932
     - 7.1
     - 0.66
     - 201
   * - ff_1v98_m40c
     - 0.99
     - 0.523
     - 1.000
     - 0.956
     - 8.2
     - 0.92
     - 289
   * - ff_1v98_125c
     - 1.00
     - 0.560
     - 0.997
     - 0.889
     - 8.4
     - 0.92
     - 313
   * - sf_1v62_m40c
     - 1.27
     - 0.541
     - 1.095
     - 1.013
     - 7.1
     - 0.07
     - 187
   * - sf_1v62_125c
     - 1.19
     - 0.570
     - 1.071
     - 0.941
     - 7.4
     - 0.77
     - 197
   * - sf_1v98_m40c
     - 1.06
     - 0.510
     - 0.984
     - 0.966
     - 8.7
     - 0.97
     - 291
   * - sf_1v98_125c
     - 1.06
     - 0.547
     - 0.980
     - 0.896
     - 9.0
     - 1.04
     - 303
   * - fs_1v62_m40c
     - 1.19
     - 0.641
     - 1.240
     - 0.967
     - 6.3
     - 0.39
     - 192
   * - fs_1v62_125c
     - 1.20
     - 0.669
     - 1.215
     - 0.908
     - 7.4
     - 0.86
     - 205
   * - fs_1v98_m40c
     - 1.03
     - 0.563
     - 1.050
     - 0.932
     - 7.8
     - 0.72
     - 296
   * - fs_1v98_125c
     - 1.06
     - 0.595
     - 1.039
     - 0.873
     - 8.4
     - 0.72
     - 316
   * - ss_lowrc_1v62_m40c
     - 1.34
     - 0.617
     - 1.227
     - 0.995
     - 6.7
     - 0.10
     - 190
   * - ss_lowrc_1v62_125c
     - 1.29
     - 0.655
     - 1.192
     - 0.910
     - 7.6
     - 1.25
     - 201
   * - ss_lowrc_1v98_m40c
     - 1.10
     - 0.541
     - 1.030
     - 0.952
     - 8.3
     - 0.81
     - 296
   * - ss_lowrc_1v98_125c
     - 1.12
     - 0.584
     - 1.017
     - 0.872
     - 8.6
     - 0.84
     - 310
   * - ff_highrc_1v62_m40c
     - 1.12
     - 0.560
     - 1.116
     - 0.996
     - 6.7
     - 0.62
     - 188
   * - ff_highrc_1v62_125c
     - 1.10
     - 0.586
     - 1.093
     - 0.932
     - 7.1
     - 0.66
     - 201
   * - ff_highrc_1v98_m40c
     - 0.99
     - 0.523
     - 1.000
     - 0.956
     - 8.2
     - 0.92
     - 289
   * - ff_highrc_1v98_125c
     - 1.00
     - 0.560
     - 0.997
     - 0.889
     - 8.4
     - 0.92
     - 313

The slowest corner is ss at 1.62 V and -40 C, 0.16 ns inside MLRST. The equalised flip comes closest to its bound at fs_1v62_m40c (1.240 against 1.25), which leaves little room for a slower equaliser. Each crossing reads the same as the locked corner beside it, because the bench holds no kit resistor or capacitor. The kept driver's own energy in a search (sl_energy_kept) is below 1 fJ at every corner at -40 C and up to 10.8 fJ at 125 C (ff_1v98_125c). It follows the temperature as leakage does, but we did not separate it.
