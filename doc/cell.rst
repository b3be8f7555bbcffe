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

Layout
------

cells/fm_tcam_cell.tcl draws the cell with fm::tcam_cell from lib/framematch: storage half 1, the compare stacks, and storage half 2 mirrored left to right. Every row of the array shares one plan (fm::row_plan). VSS runs along the bottom edge and VDD along the top, each drawn half inside the cell, so rows are mirrored onto each other. Above VSS are the word line in metal1, the nfet row, two li tracks for the cross-coupling, and the pfet row under VDD. The cell holds no taps. Its n-well is tied by the tap strips (fm::tap_strip), which carry metal2 straps that join the rails of every row in their column.

.. list-table::
   :header-rows: 1

   * - Part
     - Width x height (um)
   * - fm_storage_half
     - 2.40 x 3.04
   * - fm_compare_stack
     - 2.43 x 3.04
   * - fm_tcam_cell
     - 7.23 x 3.04 (21.98 um2)
   * - fm_tap_strip
     - 0.86 x 3.04
   * - fm_tcam_tile (2 x 2 cells, two strips)
     - 16.18 x 6.08 (98.37 um2)

These sizes are asserted by tests/magic/primitives.test, and the tile's area is the lvs figure of fm_cells. The cell is far from the 12 um2 stretch row. Its height is set by the word-line contacts under the nfet row and the two cross-coupling tracks, and its width by the three metal1 jumper levels that carry D1, D2, SL1 and SL2 from the halves to the stack gates.

The column wires are metal2, in the order BL1, SL1, BL1B, BL2B, SL2, BL2, so the two search lines are never neighbours. The matchline is metal3 over the nfet row and drops to the one contact that the two search-line devices share. The stack is drawn as one nfet row (VSS, D1, NB, SL2, ML, SL1, NA, D2, VSS), and each gate contact sits on the jumper level of the wire it takes.


``make netlist`` (xschem/netlist.mk) writes build/spice/CELL.spice for each subcircuit above, holding its .subckt and every subcircuit below it. It runs xschem once per cell, one after the other, with the kit's xschemrc and a few Tcl commands given through ``--tcl``: it sources sizes.tcl, adds xschem/ to the symbol path and asks for the top level as a .subckt. Each device's W and L attribute is written as ``tcleval($fm::size(KEY))``, so the numbers exist only in sizes.tcl. A key that sizes.tcl lacks comes out of xschem as ``W=?`` without an error, so the recipe fails when any W or L in the netlists is not a number. It creates $HOME/.xschem first, because xschem needs that folder and CI starts with an empty HOME. For editing in the GUI, xschem/xschemrc does the same setup when xschem is started from that folder.

Cell bench
----------

benches/cell.sp instantiates fm_tcam_tile as xdut, feeds it from {vdd}, and drives every word line, bit line and search line from ideal sources with 50 ps edges. Both matchlines are held at vdd by their own sources, whose currents are the compare figures. Storage nodes are probed as the schematic names them (``v(xdut.xr0c0.d1)``), and signoff turns these into the flat names of the extracted netlist. Every cell starts from .ic data opposite to what it will be written with, so every write flips a node. Row 0 is written with 1 (column 0) and 0 (column 1), row 1 with X in both cells.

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
   * - 3.0 to 4.5
     - compare
     - 0, 0
     - i_mis1_ua (stored 1 searched with 0)
     -
   * - 4.5 to 6.0
     - compare
     - 1, 1
     - i_mis0_ua (stored 0 searched with 1)
     -
   * - 6.0 to 106
     - compare
     - 1, 0
     - i_leak_match_na
     - i_leak_x_na
   * - 106 to 206
     - compare
     - masked, masked
     - i_leak_mask_na
     -

The bit lines are at 0 and both word lines low from 2.8 ns to the end. A write time runs from WL rising through 50% to the flipping storage node crossing 50% of vdd, and where both halves of a cell flip the later one counts. The mismatch currents are the mean over the last 0.5 ns of their phases. The leakage phases are 100 ns long and read over their last 10 ns, because the inner node of a stack whose search-line device is on charges from ML with a current that falls roughly as 1/t. Over a 1.5 ns phase that charging current was 7 to 9 nA per cell, against 0.13 to 0.31 nA after 100 ns. Leakage is given per cell, half the row's current. At the end each latch half is read as the difference between its two nodes, signed so that the written value is positive, and ``held`` is 1 when the smallest of the eight is at least 90% of vdd.

As a hand check of the mismatch current, one nfet of 0.42/0.15 um with 1.8 V on gate and drain carries roughly 200 uA at tt, and two in series with the lower one in its linear region carry about half of that. The bench gives 102 uA at tt_nom.

Results
-------

From the fm_cells run of ``.ci/run`` on a clean clone of commit 02d0880 (signoff 1.6c, extracted netlists with "rc" parasitics):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_nom
     - ss_1v62_m40c
     - sf_1v62_125c
   * - t_write1_ps
     - 69.4
     - 103.8
     - 71.2
   * - t_write0_ps
     - 69.1
     - 102.8
     - 70.8
   * - t_writex_ps
     - 42.6
     - 52.0
     - 41.9
   * - i_mis0_ua
     - 101.7
     - 66.0
     - 85.6
   * - i_mis1_ua
     - 102.1
     - 66.2
     - 85.9
   * - i_leak_match_na
     - 0.160
     - 0.132
     - 0.308
   * - i_leak_x_na
     - 0.160
     - 0.132
     - 0.223
   * - i_leak_mask_na
     - 0.0037
     - 0.0033
     - 0.095
   * - held
     - 1
     - 1
     - 1

On the schematic the write times were about 30% shorter (50, 74 and 51 ps for t_write1_ps), which is the wiring and junction capacitance of the drawn storage nodes. The schematic runs were made on the work tree before the leakage phases were lengthened, so only their write and mismatch figures compare.

Rows
----

The rows are the project's own, in signoff/fm_cells.toml, and each must hold at every corner on the extracted netlist.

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
     - at most 5 nA
   * - cell_held
     - held
     - at least 1

- Write time, 200 ps. The worst figure is 104 ps at ss_1v62_m40c. The limit catches a latch that is close to losing its write margin, since the write time climbs steeply as the pull-up gains on the access device. With the pull-up widened in a copy of the schematic netlist (plain ngspice, the cell deck), t_write1_ps went 74, 81, 95, 110, 153 and 217 ps at ss_1v62_m40c for pull-up widths of 0.42, 0.84, 1.26, 1.68, 2.52 and 3.36 um, and 51, 60, 72, 87, 138 and 253 ps at sf_1v62_125c. An eightfold pull-up fails the row at both corners.
- Mismatch current, 40 uA. The worst figure is 66 uA at ss_1v62_m40c. The design review puts I_ML near 12 uA at that corner ("Design review of the first plan", closing paragraph), so a single mismatching cell stays more than three times stronger than the source it pulls against. Doubling the stack L brought i_mis0_ua only from 64 to 54 uA at ss_1v62_m40c on the schematic, so this row does not catch that fault and is not meant to.
- Matched, X and masked current, 5 nA per cell. A word of 16 such cells then draws at most 80 nA, under 1% of the 12 uA I_ML. The worst figure is 0.31 nA at sf_1v62_125c.
- Data held, 1. Every latch half must end the run with its nodes at least 90% of vdd apart in the written direction, after the other row was written and 200 ns with both word lines low and every bit line at 0.

Cost
----

The tt_nom deck that signoff wrote for commit 02d0880 (64 devices, 206 ns) was run again with plain ngspice, one thread, under ``/usr/bin/time``. Loading is the same deck with a 10 ps transient. The whole run took 4.8 s and 75 MB. The rates are in the run-time budget (doc/budget.rst).

Open points
-----------

- The bit lines, word lines and search lines are ideal sources at the tile's edge. The write time covers the cell alone, without the write drivers and the RC of a 16-cell column.
- The mismatch currents are taken with ML held at vdd. The level that a mismatching line settles to under I_ML is the macro's v1mm figure, and this bench does not measure it.
- i_leak_mask_na is a few pA at tt_nom and ss_1v62_m40c, close enough to numerical noise that it could come out negative, which signoff fails against a max row. It has been positive in every run so far.
- The cell is signed off inside fm_tcam_tile only. A row-cell sign-off between tap strips, which would make fm_tcam_cell.area_um2 a figure of the run, was not set up: signoff's analog lvs refuses a tap cell whose schematic holds no device, and the 0.86 um strip has no room for a tied-off device with its gate contact.
