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

Each unit places capm on its met3 bottom plate, with a via3 array under a met4 pad for the top plate. The units sit on a 6.66 um by 6.46 um pitch. Across a column the 1.24 um gap keeps the 1.2 um bottom-plate spacing of the KLayout deck and the 1.34 um capm spacing to unrelated met3 of Magic's rules; between rows the 1.84 um gap makes room for the summing-node bus. The met4 pad of each unit just covers its via3 array, so that a summing-node bus passes the pads of the other side at 1 um or more.

Bottom plates connect through a met3 tab and a via2 to one of five met2 buses that run under each row, and the buses end on met3 trunks at the left (vss, outp, drvp) and right (outn, drvn) edges. Summing-node buses run on met4 in the gaps between rows, alternating sumn and sump, so every unit reaches both summing nodes with a straight stub. The sump trunk sits just left of the array and the sumn trunk just right of it, inside the met3 trunks, so that no summing node crosses a driven trunk.

In the extraction of ``make check`` (``signoff run signoff/integrator1.toml``), each summing node couples to the driven nets of the other side by about 7 fF for each net, row by row and independent of the unit count. With the differential drive that the integrator applies, this coupling subtracts from both Cin and C1f of a side, and the extracted ratio stays within 0.07 % of a1. A single-ended drive would not cancel it.

Extracted figures
-----------------

The ratio bench (``humsig.benches.ratio``) measures the charge into each summing node of the extracted array, with drvp and drvn driven differentially and then outp and outn. The figures below are from ``make check`` (``signoff run signoff/integrator1.toml``, the logs of its ratio bench) on the layout of this release. The error is the signed error of Cin/C1f against a1; the row ratio_error takes the larger magnitude of the two sides.

.. list-table::
   :header-rows: 1

   * - corner
     - Cin, p / n
     - C1f, p / n
     - Cin/C1f, p / n
     - error against a1, p / n
   * - tt
     - 1387.7 / 1387.9 fF
     - 2859.8 / 2861.9 fF
     - 0.485260 / 0.484954
     - +0.012 % / -0.051 %
   * - ss_hot
     - 1604.2 / 1604.3 fF
     - 3305.8 / 3307.9 fF
     - 0.485265 / 0.484999
     - +0.013 % / -0.041 %
   * - ss_cold
     - 1604.2 / 1604.3 fF
     - 3305.8 / 3307.9 fF
     - 0.485265 / 0.484999
     - +0.013 % / -0.041 %
   * - ff_cold
     - 1191.8 / 1191.9 fF
     - 2456.0 / 2458.1 fF
     - 0.485255 / 0.484898
     - +0.011 % / -0.062 %

The worst error, 0.062 % at ff_cold on the n side, meets the 0.1 % stretch row. The kit's MIM model carries no temperature term, so ss_hot and ss_cold read the same. The extraction took 1 s (DRC 7 s, LVS 1 s in the same run). The extracted wiring capacitance is 1711 fF in all, and the cell is 147.72 um by 82.14 um (12 134 um2).

Two hand calculations check the bench. On a netlist of the counted units alone it gives 33/68 at tt, equal to the ratio of the unit counts (``tests/test_ratio_bench.py``). On the extracted array at tt, the drawn 1330.6 fF of Cin plus the 63.9 fF from sump to drvp less the 6.7 fF from sump to drvn gives 1387.8 fF, against 1387.7 fF from the bench, and the drawn 2741.8 fF of C1f plus 125.8 fF to outp less 7.8 fF to outn gives 2859.8 fF, against 2859.8 fF.

Loads for the OTA
-----------------

The extracted array at tt (the netlist of the same run) loads the OTA as follows, per side. In the differential half circuit a capacitance between the two sides counts twice.

.. list-table::
   :header-rows: 1

   * - node
     - to vss and substrate
     - to the other side
     - to a switched node
   * - sump / sumn
     - 56.3 / 51.6 fF
     - 70.0 fF (140 fF in the half circuit)
     - 6.7 / 6.8 fF to the other side's drive
   * - outp / outn
     - 187.7 / 181.6 fF
     - 67.6 fF (135 fF in the half circuit)
     - 139.2 / 137.5 fF to its own drive

The summing node alone thus carries about 0.2 pF in the half circuit, all of the 0.2 pF of input parasitics that the architecture's feedback factor allows (section Settling and current budget), before the input pair and the switches add theirs. Each output carries about 0.46 pF of array wiring. The OTA sizing must take these loads; the settling row, which is still pending, is where they count.
