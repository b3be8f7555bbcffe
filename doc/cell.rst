TCAM cell
=========

fm_tcam_cell is the 16T NOR-type TCAM cell of the reference thesis (section 2.1.1). Two 6T storage halves hold D1 and D2, and two series compare stacks connect the matchline to VSS. A stored value is coded on the pair D1 D2, and a search key on the pair SL1 SL2:

.. list-table::
   :header-rows: 1

   * - D1 D2
     - Stored
     - SL1 SL2
     - Searched
   * - 1 0
     - 1
     - 1 0
     - 1
   * - 0 1
     - 0
     - 0 1
     - 0
   * - 0 0
     - X (local mask)
     - 0 0
     - X (global mask)
   * - 1 1
     - never written
     - 1 1
     - never driven

Stack A runs from ML through an nfet gated by SL1 to node NA, then through an nfet gated by D2 to VSS. Stack B runs from ML through an nfet gated by SL2 to node NB, then through an nfet gated by D1 to VSS. A stored 0 searched with 1 turns on stack A, and a stored 1 searched with 0 turns on stack B. Every other combination leaves both stacks open. The search-line device sits at the matchline end, so the capacitance that ML sees depends on the key alone (frame-match architecture, section 1.1).

The cell carries no taps. Its bodies come out as VPB and VNB, and the tap strips of the array tie them to VDD and VSS.

Devices and sizes
-----------------

Every width and length is read from the array ``fm::size`` in lib/framematch/sizes.tcl, which the layout generators read too. The values today are:

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Instance
     - Device
     - D G S B
     - Size key
     - W / L (um)
   * - fm_storage_half
     - Mpu_d, Mpu_db
     - pfet_01v8
     - D DB VDD VPB, DB D VDD VPB
     - latch_pu
     - 0.42 / 0.15
   * - fm_storage_half
     - Mpd_d, Mpd_db
     - nfet_01v8
     - D DB VSS VNB, DB D VSS VNB
     - latch_pd
     - 0.42 / 0.15
   * - fm_storage_half
     - Mpg_d, Mpg_db
     - nfet_01v8
     - BL WL D VNB, BLB WL DB VNB
     - latch_pg
     - 0.42 / 0.15
   * - fm_compare_stack
     - Msl1, Msl2
     - nfet_01v8
     - ML SL1 NA VNB, ML SL2 NB VNB
     - stack_sl
     - 0.42 / 0.15
   * - fm_compare_stack
     - Md2, Md1
     - nfet_01v8
     - NA D2 VSS VNB, NB D1 VSS VNB
     - stack_d
     - 0.42 / 0.15

Schematics
----------

The schematics and our own symbols are in xschem/. Our symbols leave m out of their format, so no m= reaches a subcircuit of ours. The kit's device symbols still write m=1 on each transistor.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports, in order
     - Contents
   * - fm_storage_half
     - WL BL BLB D DB VDD VSS VPB VNB
     - six devices of the latch
   * - fm_compare_stack
     - ML SL1 SL2 D1 D2 VSS VNB
     - four devices of stacks A and B
   * - fm_tcam_cell
     - WL ML BL1 SL1 BL1B BL2B SL2 BL2 VDD VSS VPB VNB
     - xhalf1 (D1 D1B), xhalf2 (D2 D2B), xstack
   * - fm_half_tile
     - WL BL BLB VDD VSS
     - one storage half, VPB on VDD and VNB on VSS
   * - fm_stack_tile
     - ML SL1 SL2 D1 D2 VDD VSS
     - one compare stack, VNB on VSS (VDD only reaches the tap strip)
   * - fm_tcam_tile
     - WL0 WL1 ML0 ML1 BL1_0 SL1_0 BL1B_0 BL2B_0 SL2_0 BL2_0 BL1_1 SL1_1 BL1B_1 BL2B_1 SL2_1 BL2_1 VDD VSS
     - xr0c0, xr0c1, xr1c0, xr1c1, row r on WLr and MLr, column c on the wires ending in _c

The three tiles are the cells that fm_cells signs off. Their tap strips hold no devices and are wires in LVS, so the tiles have no body ports.

``make netlist`` (xschem/netlist.mk) writes build/spice/CELL.spice for each subcircuit above, holding its .subckt and every subcircuit below it. It runs xschem once per cell, one after the other, with the kit's xschemrc and a few Tcl commands given through ``--tcl``: it sources sizes.tcl, adds xschem/ to the symbol path and asks for the top level as a .subckt. Each device's W and L attribute is written as ``tcleval($fm::size(KEY))``, so the numbers exist only in sizes.tcl. A key that sizes.tcl lacks comes out of xschem as ``W=?`` without an error, so the recipe fails when any W or L in the netlists is not a number. It creates $HOME/.xschem first, because xschem needs that folder and CI starts with an empty HOME. For editing in the GUI, xschem/xschemrc does the same setup when xschem is started from that folder.

Cell bench
----------

benches/cell.sp instantiates fm_tcam_tile as xdut, feeds it from {vdd}, and drives every word line, bit line and search line from ideal sources with 50 ps edges. Both matchlines are held at vdd by their own sources, whose currents are the compare figures. Storage nodes are probed as the schematic names them (``v(xdut.xr0c0.d1)``), and signoff turns these into the flat names of the extracted netlist.

Every cell starts from .ic data opposite to what it will be written with, so every write flips at least one node:

.. list-table::
   :header-rows: 1

   * - Cell
     - Starts as
     - Written
   * - xr0c0
     - 0
     - 1
   * - xr0c1
     - 1
     - 0
   * - xr1c0
     - 1
     - X
   * - xr1c1
     - 0
     - X

The transient runs for 9 ns with a 20 ps step ceiling and KLU:

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Phase
     - Key (column 0, column 1)
     - ML0 (row 0 holds 1 0)
     - ML1 (row 1 holds X X)
   * - 0.2 to 1.2
     - WL0 high, row 0 written
     - masked
     -
     -
   * - 1.6 to 2.6
     - WL1 high, row 1 written
     - masked
     -
     -
   * - from 2.8
     - bit lines at 0, both word lines low until the end
     -
     -
     -
   * - 3.0 to 4.5
     - compare
     - 0, 0
     - i_mis1_ua (stored 1 searched with 0, beside a match)
     -
   * - 4.5 to 6.0
     - compare
     - 1, 1
     - i_mis0_ua (stored 0 searched with 1, beside a match)
     -
   * - 6.0 to 7.5
     - compare
     - 1, 0
     - i_leak_match_na
     - i_leak_x_na
   * - 7.5 to 9.0
     - compare
     - masked, masked
     - i_leak_mask_na
     -

Each current is the mean over the last 0.5 ns of its phase. The leakage figures are given per cell, which is half the row's current, because both cells of the row are in the same case. A write time runs from WL rising through 50% to the flipping storage node crossing 50% of vdd. Where both halves of a cell flip, the later one counts. A write that never flips its node leaves the measure empty, and signoff fails the row. At the end of the run each latch half is read as the difference between its two nodes, signed so that the written value is positive. ``v_hold_min_mv`` is the smallest of the eight, and ``held`` is 1 when it is at least 90% of vdd.

Results
-------

These figures come from ``signoff sim`` (signoff 1.6c, ngspice-45) of bench cell at the three corners of signoff/fm_cells.toml with the rows below added, on the uncommitted work tree. The schematic columns were run with ``--schematic``. The extracted columns use the tile layout that make had built in build/mag from the work tree of commit 9cdc81d, with "rc" parasitics (64 devices, 927 capacitors, 364 resistors).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_nom schematic
     - tt_nom extracted
     - ss_1v62_m40c schematic
     - ss_1v62_m40c extracted
     - sf_1v62_125c schematic
     - sf_1v62_125c extracted
   * - t_write1_ps
     - 50.1
     - 69.4
     - 74.3
     - 103.8
     - 50.7
     - 71.2
   * - t_write0_ps
     - 50.1
     - 69.1
     - 74.3
     - 102.8
     - 50.7
     - 70.8
   * - t_writex_ps
     - 30.9
     - 42.6
     - 37.6
     - 52.0
     - 29.7
     - 41.9
   * - i_mis0_ua
     - 98.7
     - 101.7
     - 64.2
     - 66.0
     - 83.4
     - 85.6
   * - i_mis1_ua
     - 98.7
     - 102.1
     - 64.2
     - 66.2
     - 83.4
     - 85.9
   * - i_leak_match_na
     - 8.60
     - 6.95
     - 8.29
     - 6.53
     - 9.47
     - 7.89
   * - i_leak_x_na
     - 8.59
     - 6.97
     - 8.28
     - 6.53
     - 9.38
     - 7.82
   * - i_leak_mask_na
     - 0.0097
     - 0.0115
     - 0.0090
     - 0.0105
     - 0.107
     - 0.101
   * - v_hold_min_mv
     - 1800
     - 1800
     - 1620
     - 1620
     - 1620
     - 1620
   * - held
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

Every proposed row is met at every corner in both runs. The extracted write times are about 40% longer than the schematic ones, which is the wiring and junction capacitance of the drawn storage nodes.

On the schematic t_write1_ps and t_write0_ps are equal, because each is set by a node rising through the same kind of half. Half of the 50 ps word-line edge (about 25 ps) is part of every write time.

The match and X figures are not the DC leakage of the cell. In both cases one stack has its search-line device on and its data device off, so the inner node (NA or NB) charges from ML towards vdd minus a threshold and slows down as it goes. The current that ML supplies then falls roughly as 1/t. We ran the same deck with plain ngspice at tt_nom with 15 ns phases in place of 1.5 ns, and i_leak_match_na fell from 8.6 to 0.67 nA. A separate 1 us probe of the tile, with the data preset by .ic and the matching key held, still read about 23 pA per cell at its end. The figure that the bench prints is therefore the current that a matched cell draws from ML 1.5 to 3 ns after its key arrives. Standby leakage is judged by the macro's standby row. The masked case has both search-line devices off and shows leakage alone.

Rows
----

benches/cell_rows.toml holds the rows, for fm_cells. Each row must hold at every corner on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - cell_write1, cell_write0, cell_writex
     - t_write1_ps, t_write0_ps, t_writex_ps
     - at most 200 ps
   * - cell_mismatch0, cell_mismatch1
     - i_mis0_ua, i_mis1_ua
     - at least 40 uA
   * - cell_leak_match, cell_leak_x, cell_leak_mask
     - i_leak_match_na, i_leak_x_na, i_leak_mask_na
     - at most 50 nA
   * - cell_held
     - held
     - at least 1

The reasons for each limit are:

- Write time, 200 ps. The worst figure is 104 ps extracted at ss_1v62_m40c (74 ps on the schematic), so the limit leaves room for a denser layout of the storage nodes. It still catches a latch that is close to losing its write margin, since the write time climbs steeply as the pull-up gains on the access device. With the pull-up widened in a copy of the schematic netlist (plain ngspice, the cell deck, uncommitted work tree), t_write1_ps went 74, 81, 95, 110, 153 and 217 ps at ss_1v62_m40c for pull-up widths of 0.42, 0.84, 1.26, 1.68, 2.52 and 3.36 um, and 51, 60, 72, 87, 138 and 253 ps at sf_1v62_125c. An eightfold pull-up fails the row at both corners.
- Mismatch current, 40 uA. The worst figure is 66 uA extracted at ss_1v62_m40c (64 uA on the schematic). The design review puts I_ML near 12 uA at that corner ("Design review of the first plan", closing paragraph), so 40 uA keeps a single mismatching cell more than three times stronger than the source it must pull against, with room for a layout whose contacts or diffusion add resistance. The margin and v1mm rows of the macro judge the stack more closely. Note that doubling the stack L only brought i_mis0_ua from 64 to 54 uA at ss_1v62_m40c in the same kind of run, so this row does not catch that fault and is not meant to.
- Matched, X and masked current, 50 nA per cell. A matched word of 16 such cells then draws at most 0.8 uA, under 7% of the 12 uA I_ML at ss_1v62_m40c, and 50 nA is below 1/1000 of the weakest mismatch current. The match and X figures are 6.5 to 9.5 nA, mostly the inner-node charging described above, so the limit sits five times above them. The tail grows with the inner-node capacitance and with temperature, and the limit leaves room for both.
- Data held, 1. Every latch half must end the run with its nodes at least 90% of vdd apart in the written direction. The check comes after the second row is written while the first holds its data, and after about 6 ns with both word lines low and every bit line at 0.

Cost
----

We timed the decks that signoff wrote for tt_nom with ``/usr/bin/time`` and plain ngspice, one thread, on the uncommitted work tree. Loading is the same deck with a 10 ps transient.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Model loading
     - Whole run (9 ns)
     - Per simulated ns
     - Peak memory
   * - schematic
     - 0.20 s
     - 0.32 s
     - 0.013 s
     - 72 MB
   * - extracted, "rc"
     - 0.28 s
     - 0.62 s
     - 0.037 s
     - 74 MB

The ss_1v62_m40c extracted deck took the same 0.62 s. A ``signoff sim`` of all three corners on the extracted tile took 2.1 s of wall time at ``-j 3``.

Open points
-----------

- The extracted figures belong to the layout as built at the time of the run. The layout library was still changing, so they must be taken again from the layout that is committed.
- The bit lines, word lines and search lines are ideal sources at the tile's edge. The write time therefore covers the cell alone, without the write drivers and the RC of a 16-cell column.
- The mismatch currents are taken with ML held at vdd, where both stack devices are in saturation. The level that a mismatching line settles to under I_ML is the macro's v1mm figure, and this bench does not measure it.
- i_leak_mask_na is about 10 pA at tt_nom and ss_1v62_m40c. That is small enough for numerical noise in the source current to matter, and signoff fails a max row that is met only by a negative figure. Both runs gave positive values.
