integrator1 layout
==================

integrator1 is drawn by ``humsig integrator-layout --out build`` (``make integrator``) into ``build/gds/integrator1.gds``. It holds one instance of each cell of the integrator's netlist, placed as subcells from their own GDS in ``build/gds/``, and its own wiring on met1 to met5. Every pin is taken from the labels of its cell (text on the met*.label and met*.pin layers), so a cell that is redrawn needs no change to the assembly as long as its pins can still leave it. A cell that is missing, unreadable, named otherwise or short of a port label is refused with its name.

Floorplan
---------

The layout is mirror-symmetric about a vertical axis, the p side on the left. The axis runs midway between the array's two summing-node trunks, and the OTA's own axis is placed on it.

.. list-table::
   :header-rows: 1

   * - part
     - placement
   * - int1_ota with its bias cell
     - at the top, its bias cell facing the array
   * - int1_sw_top, int1_sw_p2, int1_sw_rsum, int1_sw_rout, int1_inv
     - one row between the array and the OTA, side cells mirrored, the inverter right of the axis
   * - int1_caps
     - in the middle, its summing-node trunks facing the OTA's inputs
   * - int1_sw_in, int1_sw_refp, int1_sw_refn, int1_nand2, int1_nor2
     - one row below the array, turned upside down so that their drains and sources face it, side cells mirrored
   * - side columns
     - met3 outside the OTA's outline on both sides, for the clocks, vcm_out, the supplies and the reset
   * - ports
     - at the left and right edges, on the ends of met4 tracks or on the side columns

=======================  ==================================================
figure                   value
=======================  ==================================================
outline                  179.98 um x 421.69 um
area                     75,895 um2 (integrator1.area_um2 is held to 120,000 um2)
instances                21 (the netlist's)
=======================  ==================================================

The outline is the one that ``humsig integrator-layout --out build`` prints.

Routing
-------

Each row of small cells has a band of met4 tracks on either side, one track a net, and a side pair (sump and sumn, outp and outn, and so on) shares one height, the p track left of the axis and the n track right of it. A pin leaves its cell straight up or down on its own metal, or one metal higher where its own metal is blocked, and ends on a met2 jog to a column of its own. Columns of one cell keep 0.9 um apart, and the rightmost jog lies nearest the cell, so that no jog lands on another pin's wire. A met3 stub runs from each column to its net's track. Drains and sources face the array, gates and bulks face away from it.

Over the array no wiring is drawn, because it uses met2 to met5 itself. Over the OTA only met4 is drawn, below its band of capacitors, since the OTA wires its trunks on met3. Tracks are met4 and run across the layout, and every other vertical wire is met3, so wires of different nets cross only at right angles.

.. list-table::
   :header-rows: 1

   * - net
     - path
   * - sump, sumn
     - array met4 trunk up to the lowest track of the band above the array (met4), along it towards the axis, met3 up through the row and the band above it, met4 up over the OTA to a met2 stub on the OTA's input pin
   * - topp, topn
     - the array's met5 line up over its top row to its track, with a via4 onto it, reaching int1_sw_top and int1_sw_p2
   * - outp, outn
     - array met3 trunk up to its track, OTA output trunk reached by met4 from its foot down over the OTA and met3 down to the same track, int1_sw_rout beside the trunk, port at the edge on the track
   * - vcm_in
     - OTA trunk run straight down out of the OTA to a track in the band above the array that reaches every top-plate and reset switch
   * - drvp, drvn
     - array met3 trunk down to its track in the band below the array, reaching the input and reference switches
   * - inp, inn, refp, refn
     - tracks in the band below the array, out to the edges
   * - p1e, p2e, rstb
     - tracks in the band under the OTA, crossing the summing-node risers at right angles
   * - p1, p1b, p2, p2b, ch, chb, vcm_out
     - met4 from the OTA's trunks out to the side columns above the output feet, so no clock runs beside a summing node; ch and chb end at the edges
   * - rst
     - met2 stub from the OTA's pin, met4 up and out to its side column, down to its track under the OTA, which crosses the summing-node risers at right angles
   * - vdd, vss
     - OTA trunks straight down to tracks under the OTA, side columns down to the band below the array
   * - ibias
     - OTA trunk straight down to its track under the OTA, port at the right edge

The wiring of the summing nodes, the top plates, the bottom plates, the outputs and the input ports is mirrored, except where the array's own trunks stand off the mirror. Its outp and drvp trunks lie 1.5 um further from the axis than its outn and drvn trunks, and its topp line 0.8 um further than its topn line, so the stubs that leave them differ by that column. Each side's track reaches both columns, so the tracks are mirror images. ``tests/test_integrator_layout.py`` checks that the rest is mirrored shape for shape.

The summing-node landing on each OTA input is the nearest point, at the same distance on both sides, where the met4 wire down to the OTA's edge passes over none of the OTA's met3 trunks.

Extracted wiring
----------------

The figures below are the wiring capacitance of each net in the extracted netlist of integrator1 (``build/signoff/integrator1/netlists/integrator1.spice``, parasitics = "c"), the sum of every Cw element on the net, read with ``python -m humsig.layout.integrator.wiring NETLIST sump sumn topp topn outp outn``. They hold the wiring of the array, the OTA and the switches as well as the assembly's. The array alone is read the same way from the netlist of int1_caps in the same run.

.. list-table::
   :header-rows: 1

   * - net, p / n
     - integrator1
     - int1_caps alone
     - largest couplings in integrator1 (p side)
   * - sump / sumn
     - 374.3 / 373.6 fF
     - 346.8 / 343.7 fF
     - outp 130.8 fF, topp 91.0 fF, vss 66.1 fF, sumn 44.3 fF
   * - topp / topn
     - 248.0 / 260.4 fF
     - 235.8 / 246.6 fF
     - sump 91.0 fF, drvp 62.8 fF, vss 43.8 fF, topn 25.5 fF
   * - outp / outn
     - 739.9 / 732.6 fF
     - 541.0 / 537.9 fF
     - vss 261.0 fF, sump 130.8 fF, drvp 90.1 fF, outn 81.9 fF

The assembly, the switches and the OTA add 27.5 and 29.9 fF to the summing nodes and 198.9 and 194.7 fF to the outputs, of which the extracted OTA alone puts 2.4 fF on each input and 169.7 and 164.7 fF on its outputs. The 2.4 fF between the two summing nodes comes from what has no mirror image: the OTA's own lower metal under the n summing node's wire (2.2 fF to vbpc, against 0.5 fF to vbp on the p side) and the vcm_in trunk right of the axis. The top plates differ by 12.4 fF, of which the array holds 10.8 fF.

Picture
-------

.. image:: integrator1_layout.png

Verification
------------

``signoff run signoff/integrator1.toml --only drc,lvs,pex`` passes drc (KLayout and Magic), lvs and pex for integrator1 with every one of its cells, with nothing waived. ``tests/test_integrator_layout.py`` builds the layout from the cells in ``build/gds/`` and checks that every instance of the netlist is placed as its own cell, that every port is labelled once on metal, that the outline is within the area row, that the side instances and the side wiring are mirror images, and that a missing, unreadable, renamed or unlabelled cell is refused.

Not checked: antennas, density, and the settling of the assembled integrator (its bench is not built yet).
