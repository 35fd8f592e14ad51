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

Every core row belongs to one side, because the Cin top plates of a row leave it on one met5 line. Rows are counted from the centre row (0), and a row and its mirror image belong to the same side, so mirrored pairs stay on one side.

.. list-table::
   :header-rows: 1

   * - rows
     - side
     - units
   * - 0, +-3, +-5
     - p
     - 33 cin_p in the centre cell and 16 pairs, 62 c1f_p
   * - +-1, +-2, +-4
     - n
     - 33 cin_n in the triple and 15 pairs, 68 c1f_n, 6 c1f_p, 7 dummies

The cin_n triple sits at the column and row offsets (0, -2), (1, 1) and (-1, 1). Each side's rows take its own Cin first and then as much of its own C1f as fits. The 95 cells of the p rows hold 33 cin_p and 62 c1f_p, so the other 6 c1f_p units go to the n rows. Within a side, the group furthest behind its share of that side's cells takes the next pair, row by row.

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
     - top plates of C1f, the summing nodes
   * - topp, topn
     - met5
     - top plates of Cin, switched to vcm_in in p1 and to the summing node in p2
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

Each unit places capm on its met3 bottom plate, with a via3 array under a met4 pad for the top plate. The units sit on a 6.66 um by 6.46 um pitch. Across a column the 1.24 um gap keeps the 1.2 um bottom-plate spacing of the KLayout deck and the 1.34 um capm spacing to unrelated met3 of Magic's rules. Between rows the 1.84 um gap makes room for the summing-node bus. In the row direction the met4 pad of every active unit is widened to the edges of its bottom plate, so that a met5 line above sees no bottom plate. Across the row it just covers its via3 array, so that a summing-node bus passes the pads of the other side at 1 um or more.

Bottom plates connect through a met3 tab and a via2 to one of five met2 buses that run under each row, and the buses end on met3 trunks at the left (vss, outp, drvp) and right (outn, drvn) edges. Every core row carries both output buses, even where it holds C1f units of one side only, so that outp and outn see the same bus wiring. A drive bus is drawn only in the rows of its side.

Summing-node buses run on met4 in the gaps between rows, alternating sumn and sump, so every unit reaches both summing nodes with a straight stub. The sump trunk sits just left of the array and the sumn trunk just right of it, inside the met3 trunks, so that no summing node crosses a driven trunk.

Each Cin unit has a via4 in the middle of its pad, under a 1.6 um met5 line along the middle of its row. The lines of the p rows run left to the topp trunk and those of the n rows run right to the topn trunk. Each line ends 0.31 um past the via4 of the farthest Cin unit in its row. The two trunks are 1.6 um met5 over the ring columns, where they cover only vss plates, so the array keeps its size. A Cin unit also carries the met4 stub of a C1f unit, towards the bus of its own side's summing node, but the stub stops 0.1 um past the bottom plate. Both groups then carry the same met4 over their own plates, which keeps the extracted ratio near the counted one.

The ratio depends on the wiring between a side's top plate and the drives and outputs. In the extraction of ``signoff run signoff/integrator1.toml --only drc,lvs,pex`` at commit 73edf5f, the drive couples to its own top plate by 63 fF and to the other side's top plate by 0.5 fF, and each top plate couples to the outputs by 1.9 fF to 6.7 fF. With the differential drive that the integrator applies, a coupling to the other side subtracts, and the extracted ratio stays within 0.04 % of a1. A single-ended drive would not cancel it.

Extracted figures
-----------------

The ratio bench (``humsig.benches.ratio``) holds sump, sumn, topp and topn at 0 V and drives drvp and drvn differentially, then outp and outn. Cin of a side is the charge into its top plate alone, because a drive coupled straight into a summing node moves charge in p1 and takes it back in p2 and so sets no gain. C1f of a side is the charge into its summing node and its top plate together, because the top plate joins the summing node in p2 and its coupling to the outputs then acts as feedback. The error is the signed error of Cin/C1f against a1, and the row ratio_error takes the larger magnitude of the two sides.

The figures below are from ``signoff sim signoff/integrator1.toml ratio`` on the layout of commit 73edf5f.

.. list-table::
   :header-rows: 1

   * - corner
     - Cin, p / n
     - C1f, p / n
     - Cin/C1f, p / n
     - error against a1, p / n
   * - tt
     - 1392.9 / 1393.2 fF
     - 2869.8 / 2871.7 fF
     - 0.485360 / 0.485152
     - +0.033 % / -0.010 %
   * - ss_hot
     - 1609.3 / 1609.7 fF
     - 3315.8 / 3317.7 fF
     - 0.485352 / 0.485171
     - +0.031 % / -0.006 %
   * - ss_cold
     - 1609.3 / 1609.7 fF
     - 3315.8 / 3317.7 fF
     - 0.485352 / 0.485171
     - +0.031 % / -0.006 %
   * - ff_cold
     - 1196.9 / 1197.3 fF
     - 2466.0 / 2467.9 fF
     - 0.485371 / 0.485129
     - +0.035 % / -0.015 %

The worst error, 0.035 % at ff_cold on the p side, meets the 0.1 % stretch row. The kit's MIM model carries no temperature term, so ss_hot and ss_cold read the same. In the same run as the extraction, the drc, lvs and pex checks of all eleven library cells took 10 s, 6 s and 6 s. The extracted wiring capacitance of int1_caps is 1839.5 fF in all, and the cell is 147.72 um by 82.14 um (12 134 um2).

Two hand calculations check the bench. On a netlist of the counted units alone it gives 33/68 at tt, equal to the ratio of the unit counts (``tests/test_ratio_bench.py``). On the extracted array at tt, the drawn 1330.6 fF of Cin plus the 62.8 fF from topp to drvp less the 0.5 fF from topp to drvn gives 1392.9 fF, against 1392.9 fF from the bench. The drawn 2741.8 fF of C1f plus 130.7 fF from sump to outp and 6.1 fF from topp to outp, less 6.9 fF from sump to outn and 1.9 fF from topp to outn, gives 2869.8 fF, against 2869.8 fF.

Loads for the OTA
-----------------

The extracted array at tt (the netlist of the same run) loads the OTA as follows, per side. During p2 a side's summing node is its sum net and its top net together, and the table gives them so. In the differential half circuit a capacitance between the two sides counts twice.

.. list-table::
   :header-rows: 1

   * - node
     - to vss and substrate
     - to the other side
     - to a switched node
   * - sump and topp / sumn and topn
     - 89.8 / 86.0 fF
     - 103.4 fF (207 fF in the half circuit)
     - 3.7 / 4.5 fF to the other side's drive
   * - outp / outn
     - 208.0 / 197.6 fF
     - 72.1 fF (144 fF in the half circuit)
     - 90.1 / 100.9 fF to its own drive, 24.9 / 19.5 fF to the other

Of the 103.4 fF between the summing nodes, 44.1 fF lies between sump and sumn, 25.5 fF between topp and topn, and 33.8 fF between a top net and the other side's sum net. The summing node thus carries about 0.3 pF in the half circuit, more than the 0.2 pF of input parasitics that the architecture's feedback factor allows (section Settling and current budget), before the input pair and the switches add theirs. Each output carries about 0.46 pF of array wiring. The OTA sizing must take these loads, and the settling row, which is still pending, is where they count.
