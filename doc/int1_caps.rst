int1_caps
=========

int1_caps is the capacitor array of integrator1. It holds the sampling capacitor Cin and the integrating capacitor C1f of both sides of the fully differential integrator, built from one square cap_mim_m3_1 unit and placed in common centroid inside one ring of dummy units.

Sizing
------

Cin follows from kT/C for 100 dB at -3 dBFS (0.25 V2 of signal, so 2.5e-11 V2 of in-band noise) at 300 K and OSR 500. C1f is Cin/a1. The unit count of Cin is the smallest in the 30 fF to 100 fF unit range whose nearest C1f count gives Cin/C1f within 0.05 % of a1. The unit side is rounded up to 0.01 um so that a centred plate stays on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - capacitor
     - computed
     - drawn
   * - Cin
     - 1325.4 fF
     - 33 units, 1330.6 fF
   * - C1f
     - 2731.7 fF
     - 68 units, 2741.8 fF
   * - C2in
     - 10.0 fF
     - not in this array
   * - C2f
     - 32.9 fF
     - not in this array
   * - C2dac
     - 12.5 fF
     - not in this array

The unit is 4.34 um square, 40.32 fF at nominal passives, 34.38 fF at low and 46.88 fF at high passives, from the kit's model parameters. The counted ratio 33/68 = 0.485294 lies 0.0194 % above a1 = 0.4852. These figures are printed by ``make`` (``humsig caps designs/reference.toml``).

Placement
---------

The core is an 11 by 19 grid about one centre cell. Each group has its centroid exactly on the centre: one odd Cin group takes the centre cell, the other takes three cells whose centroid is the centre, and every other cell is paired with its mirror image about the centre. The three mirror cells of that triple and two spare pairs are dummies inside the core. One ring of dummy units surrounds the core, so the array is 13 by 21 units with 71 dummies.

Every dummy has its top plate shorted to its bottom plate through a via3 clear of capm, and both on vss.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - sump, sumn
     - met4
     - top plates of Cin and C1f, the summing nodes
   * - drvp, drvn
     - met3
     - bottom plates of Cin, driven by the input and reference switches
   * - outp, outn
     - met3
     - bottom plates of C1f, driven by the OTA outputs
   * - vss
     - met3
     - both plates of every dummy

Layout
------

Each unit places capm on its met3 bottom plate, with a via3 array under a met4 pad for the top plate. The units sit on a 6.66 um by 5.86 um pitch, which keeps the 1.2 um bottom-plate spacing of the KLayout deck and the 1.34 um capm spacing to unrelated met3 of Magic's rules.

Bottom plates connect through a met3 tab and a via2 to one of five met2 buses that run under each row, and the buses end on met3 trunks at the left (vss, outp, drvp) and right (outn, drvn) edges. Summing-node buses run on met4 in the gaps between rows, alternating sumn and sump, so every unit reaches both summing nodes with a straight stub. The sump trunk sits just left of the array and the sumn trunk just right of it, inside the met3 trunks, so that no summing node crosses a driven trunk.

The met2 buses couple to the summing-node buses by about 10 fF for each net, row by row and independent of the unit count. With the differential drive that the integrator applies, this coupling cancels between the sides and the extracted ratio stays within 0.08 % of a1. A single-ended drive would not cancel it.

Extracted figures
-----------------

The ratio bench (``humsig.benches.ratio``) measures the charge into each summing node of the extracted array, with drvp and drvn driven differentially and then outp and outn. The figures below are from ``make check`` (``signoff run signoff/integrator1.toml``) on the layout of this release.

.. list-table::
   :header-rows: 1

   * - corner
     - Cin, p / n
     - C1f, p / n
     - Cin/C1f, p / n
     - error against a1, p / n
   * - tt
     - 1389.5 / 1389.6 fF
     - 2863.9 / 2865.8 fF
     - 0.485172 / 0.484895
     - -0.006 % / -0.063 %
   * - ss_hot
     - 1605.9 / 1606.1 fF
     - 3309.9 / 3311.9 fF
     - 0.485188 / 0.484949
     - -0.002 % / -0.052 %
   * - ss_cold
     - 1605.9 / 1606.1 fF
     - 3309.9 / 3311.9 fF
     - 0.485188 / 0.484949
     - -0.002 % / -0.052 %
   * - ff_cold
     - 1193.5 / 1193.7 fF
     - 2460.1 / 2462.1 fF
     - 0.485152 / 0.484829
     - -0.010 % / -0.076 %

The worst error, 0.076 % at ff_cold, meets the 0.1 % stretch row. The extraction adds 1855 fF of wiring capacitance in all, and the cell is 147.72 um by 74.94 um (11 070 um2).

On a netlist of the counted units alone the bench gives 33/68 at tt, equal to the hand calculation of the unit counts (``tests/test_ratio_bench.py``).
