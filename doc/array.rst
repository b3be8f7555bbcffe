Array tiler and taps
====================

The array is tiled from one saved cell by fm::tile (lib/framematch/primitives/tile.tcl). Rows are mirrored in turn, so that neighbours share their VDD and VSS rails, and a tap strip (fm_tap_strip) stands before every group of columns and after the last one. Dummy rows of the same size close the array at the top and bottom. The tiler returns the bounding box, the word line and matchline of every real row, the six column wires of every column, and the floorplan records of its strips, so a block places its ports and writes its floorplan without reading coordinates back out of Magic.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - -cell
     - (none)
     - the cell of the real rows, built and saved on Magic's search path
   * - -dummy_cell
     - fm_tcam_dummy
     - the cell of the dummy rows, the size of -cell
   * - -strip
     - fm_tap_strip
     - the tap strip, the height of -cell
   * - -rows, -columns
     - (none)
     - real rows and columns, at least 1
   * - -taps
     - (none)
     - columns between two strips
   * - -dummies
     - 1
     - dummy rows at each edge, at least 1
   * - -origin
     - 0 0
     - lower left corner

The tiler refuses, with a one-line error, a count below one, an unknown or unsaved cell, a cell without the array's wires, and a tap pitch whose bound on the diffusion-to-tap distance passes the kit's latch-up distance of 15 um. The bound is half the group's width plus the tap contact's inset in its strip (0.385 um), so taps 4 is allowed (14.845 um) and taps 5 is refused (18.460 um). It counts the distance across the row only, and it assumes diffusion up to the cell edge. It is a guard on the parameters and not the measurement, which tools/check_taps.tcl makes on the drawn layout.

Odd rows of the whole stack are mirrored, dummy rows included, so with one dummy row real row 0 is the mirrored one. Calling the tiler twice at the same origin of one cell places nothing the second time, because Magic refuses a use on an exact copy of itself with only a message.

Dummy rows
----------

fm_tcam_dummy is fm::tcam_cell drawn with -dummy 1. Its matchline contact is strapped in li to the VSS rail, a metal1 riser joins both search-line jumpers to that contact, and a metal1 bridge ties the word line to the rail. The jumpers stop short of the column wires, with no via1, so the dummy rows add no gate load to the search lines. The bit lines still reach the access devices, whose gates are held off.

Tap pitch
---------

Our own tap pitch is 10 um from any diffusion to a tap contact of its own well, tighter than the kit's 15 um. A group of four 7.23 um cells reached 14.24 um, so strips are placed every two columns in the array and in fm_word. The sense amplifier's source mirror was one finger row of 28.8 um between two strips, and its middle reached 14.84 um. It is now drawn in two halves of ten fingers around a strip of its own. The halves' n-wells stop 1.27 um apart (the n-well spacing) around the strip's p-tap, so each half keeps a tied-off dummy finger at both ends, and the mirror's drain line and gate pads are joined across the strip in metal1. fm_ml_sense grew from 49.2 to 53.7 um and fm_word from 168.5 to 176.2 um.

Test array
----------

fm_test_array (cells/fm_test_array.tcl) holds four words of eight bits between one dummy row at the top and one at the bottom, with a strip every two columns, five strip columns in all. It is 62.14 x 18.24 um. Its ports are WL0 to WL3, ML0 to ML3, the six column wires of each column (BL1_0 to BL2_7) and VDD and VSS. The strips carry no devices and are wires in LVS, so the array has no body ports.

tools/array_schematic.tcl writes xschem/fm_test_array.sch from the same rows and columns. make writes build/xschem/fm_test_array.sch, and signoff's rebuilt check compares it with the committed file. A dummy instance has its WL, ML, SL1 and SL2 on VSS and its bit lines on the columns.

Taps and guard rings check
--------------------------

Every block generator that draws tap strips or guard rings writes NAME.floorplan next to its layout in build/mag (lib/framematch/floorplan.tcl). One record a line, in um in the block's frame:

.. list-table::
   :header-rows: 1

   * - Record
     - Meaning
   * - ``cell NAME``
     - the block
   * - ``pitch D``
     - farthest a diffusion may lie from a tap contact of its own well
   * - ``strip NAME X1 Y1 X2 Y2``
     - a tap strip, which must hold an n-tap and a p-tap contact
   * - ``ring NAME TYPE X1 Y1 X2 Y2 WIDTH``
     - a closed p or n guard ring, by its outer box

tools/check_taps.tcl runs under Magic. It flattens the block, reads the flat layout back, and reports every strip of the floorplan without both tap contacts, every ring side that its tap diffusion does not cover across the ring's width, every n-well island without an n-tap, a substrate that holds an n-type device but no p-tap, and every diffusion that lies farther than the pitch from a tap contact of its own well. Distances are Euclidean, from any point of the diffusion to the nearest edge of a contact, and are searched to 0.1 nm. The check prints one line per finding and exits 1. A missing, unreadable or garbled layout or floorplan, a layer it does not know, or a subcell that Magic cannot find also ends in exit 1. A clean block prints one summary line with its farthest distance and exits 0.

::

    make check-taps
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        tools/check_taps.tcl build/mag/fm_word.mag build/mag/fm_word.floorplan </dev/null

``make check-taps`` runs it on every tiled block and every block with a guard ring, and ``make test`` runs it before signoff. The distance to a tap is a stand-in for the well and substrate resistance that latch-up depends on, and the check does not weigh the tap's size or the current that a block may inject.

Results
-------

From ``make check-taps`` on the work tree of commit ff724f8, against our 10 um pitch. Every block passes.

.. list-table::
   :header-rows: 1

   * - Block
     - Strips
     - Rings
     - Farthest diffusion from a tap (um)
   * - fm_half_tile
     - 1
     - 0
     - 2.641
   * - fm_stack_tile
     - 1
     - 0
     - 2.671
   * - fm_tcam_tile
     - 4
     - 0
     - 7.505
   * - fm_ml_sense
     - 4
     - 0
     - 9.269
   * - fm_word
     - 12
     - 0
     - 9.269
   * - fm_mirror_tile
     - 0
     - 1
     - 1.660
   * - fm_ring_tile
     - 0
     - 2
     - 0.696
   * - fm_test_array
     - 30
     - 0
     - 7.505
   * - fm_bias
     - 0
     - 38
     - 3.554

In fm_ml_sense and fm_word the farthest point lies in the sense amplifier's logic, an nfet between the strip after the mirror and the right strip, 18.7 um apart. Before the change the same run gave 14.843 um for both, in the middle of the source mirror.

Hand calculation
----------------

In fm_test_array the strips stand 15.32 um apart (0.86 + 2 x 7.23). The nfet diffusion of a cell starts 0.135 um in from its left edge and spans 0.83 to 1.25 um above the cell's VSS edge. A strip's p-tap contact spans 0.385 to 0.555 um across the strip and 0.47 to 0.64 um up. The corner of the second cell's nfet diffusion that lies farthest from every p-tap is its left edge at the top of the diffusion, 0.86 + 7.23 + 0.135 = 8.225 um from the group's start. The nearest contact is the right strip's, whose left edge lies at 15.32 + 0.385 = 15.705 um, so the distance is sqrt((15.705 - 8.225)^2 + (1.25 - 0.64)^2) = sqrt(7.48^2 + 0.61^2) = 7.505 um. The left strip's contact lies 8.225 - 0.555 = 7.67 um away across the row alone, so it is not the nearest. The pfet diffusion starts 0.565 um in from the cell's edge, 15.665 - 8.655 = 7.01 um from the right strip's n-tap, and is nearer. The check reports 7.505 um for fm_test_array, at x 8.225 um in the top dummy row, where the mirrored row puts the diffusion's top edge.

Planted fault
-------------

tests/faults/tap_strip_deleted.patch deletes strip s2_2, between columns 3 and 4 of the second real row, from the generated test array, while the floorplan still names it. The fault tap_strip_deleted of signoff/fm_cells.toml runs ``make check-taps`` on the patched copy and expects ``check_taps fm_test_array: strip s2_2: no n-tap``. The diffusions beside the gap stay within 10 um of the strips in the rows above and below, so only the strip record catches it. Once the macro is assembled the same fault moves to the macro configurations.

Cost
----

The costs are in doc/budget.rst.
