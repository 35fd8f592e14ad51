Logic gates of integrator1
==========================

The bottom-plate switches to refp and refn take their gates from p2 gated with the decision, and the output reset gates take rst with its complement. Three static CMOS cells do this inside integrator1, two int1_nand2, two int1_nor2 and one int1_inv. Every device is an nfet_01v8 or pfet_01v8 at L = 0.15 um, written one kit instance a finger (nf = 1) as the switch cells are.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - a
     - b
     - y drives
   * - side p, refp
     - int1_nand2
     - p2
     - d
     - gb of int1_sw_refp
   * - side p, refn
     - int1_nor2
     - p2b
     - d
     - g of int1_sw_refn (high while p2 and db)
   * - side n, refp
     - int1_nand2
     - p2
     - db
     - gb of int1_sw_refp
   * - side n, refn
     - int1_nor2
     - p2b
     - db
     - g of int1_sw_refn
   * - reset
     - int1_inv
     - rst
     -
     - gb of both int1_sw_rout (rstb)

Input a drives the device next to the output in each series pair, so the clock, which arrives after the decision, switches the faster input.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - n (fingers x width)
     - p (fingers x width)
     - instances
     - drawn size
   * - int1_inv
     - a y vdd vss
     - 1 x 0.42 um
     - 1 x 0.84 um
     - 2
     - 5.71 um x 3.90 um
   * - int1_nand2
     - a b y vdd vss
     - two in series, 1 x 0.42 um
     - two in parallel, 1 x 0.42 um
     - 4
     - 9.59 um x 4.28 um
   * - int1_nor2
     - a b y vdd vss
     - two in parallel, 1 x 0.42 um
     - two in series, 1 x 0.84 um
     - 4
     - 9.59 um x 4.70 um

The sizes are kept in the design's ``[gates]`` section and written by ``humsig gates designs/reference.toml --out build`` (``make gates``), which prints the instance counts and drawn sizes above. A size that is missing, not a number, off the 5 nm grid or under 0.42 um by 0.15 um is refused with the cell and key named.

Sizing
------

Each gate is sized for an output edge of about 1 ns from 10 % to 90 % at ss, -40 C and 1.6 V, with the least widths that reach it. The hand figure takes the edge as 2.2 Reff C with Reff = 0.75 VDD / Idsat, from the saturation current at |VGS| = |VDS| = 1.6 V at that corner (286 uA/um for the 0.42 um nfet finger, 97 uA/um for the 0.84 um pfet finger and 87 uA/um for the 0.42 um pfet finger at L = 0.15 um, from single-device operating points that ``tests/test_gates.py`` holds within 5 %), halved for two devices in series. The loads are the driven switch gates, measured as their gate charge over 1.6 V (2.13 fF per 2.8 um refp finger, 1.85 fF per 3.2 um rout PMOS finger), with 10 fF of wiring.

=======  =====  ================  =======  ============  ==============
cell     edge   pulled by         load fF  hand ns       extracted ns
=======  =====  ================  =======  ============  ==============
inv      rise   p 0.84 um         21       0.69          0.61
inv      fall   n 0.42 um         21       0.46          0.40
nand2    rise   p 0.42 um         15       1.08          0.80
nand2    fall   two n 0.42 um     15       0.66          0.46
nor2     rise   two p 0.84 um     15       0.97          0.72
nor2     fall   n 0.42 um         15       0.32          0.29
=======  =====  ================  =======  ============  ==============

The nand2 and nor2 loads are taken at 15 fF in the hand figure, although the refn gate adds only about 2 fF to its wiring. The hand figure lies 10 % to 43 % above every extracted edge. An earlier hand figure took the currents of 1 um fingers (344 uA/um and 99 uA/um), which the narrow fingers do not reach. The extracted column is the output of

``signoff sim signoff/characterise.toml gate_edge --corner ss_cold``

on the netlists that signoff extracts from the drawn cells. The deck (``benches/gate_edge.sp``) drives p2 and p2b with 1 ns edges, holds d high and db low, and loads each gate with the switch cells it drives and 10 fF. At tt the same deck reads 0.49 ns and 0.38 ns for the inverter, 0.56 ns and 0.42 ns for the nand2 and 0.54 ns and 0.28 ns for the nor2 (rise and fall). The deck has no spec row and runs only through ``signoff sim``.

Layout
------

Every device is drawn by the project's device generator with its own tap ring, in one row ordered nb, na, pa, pb (n and p for the inverter). Rings of one kind share their common side, and the NMOS and PMOS rings stand 0.7 um apart as in the transmission gates. A source on the supply is tied through mcon to the ring below it, and a drain on the supply (nb of the nand2 and pb of the nor2) is carried on its met2 bus to the ring side at its right. The output joins the drains on met2 and the inner node of a series pair joins the sources on met1. Each input runs on a met2 line above the rings, reached from the gate bars by met2 stubs, with input a on the lower line because its devices are the inner pair. The ports are labelled in the top cell, a, b and y on met2 and vdd and vss on the met1 of the ring tops.

Every cell passes drc (KLayout and Magic), lvs and pex in ``signoff run signoff/integrator1.toml --only drc,lvs,pex``. Extraction with parasitics = "c" gives 3.3 fF of wiring in int1_inv, 6.3 fF in int1_nand2 and 6.8 fF in int1_nor2.

Tests
-----

``tests/test_gates.py`` checks the port order, one instance a finger and the absence of m= in each netlist, runs each gate's truth table on its schematic at tt in ngspice with 15 fF on y, checks that every port is labelled on met1 or met2, and holds that a missing or garbled size fails.

Not run
-------

The edges were measured at ss_cold and tt only, and with the gates loaded by the switch cells alone, not inside the assembled integrator. Mismatch and the charge that the switch gates inject are not simulated.
