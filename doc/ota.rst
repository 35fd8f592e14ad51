int1_ota: first-integrator OTA and bias cell
=============================================

int1_ota is the fully differential, chopped two-stage OTA of integrator1 with its bias cell. The first stage is a PMOS-input folded cascode, the second a class-A NMOS common-source stage with PMOS loads and Miller compensation. Its schematic is written by ``humsig ota`` from the sizes that it derives from the tool's own gm/ID tables (``humsig gmid``), and its layout is drawn from the same sizes (document int1_ota layout).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - inp, inn
     - in
     - summing nodes of integrator1; inp to outp is inverting
   * - outp, outn
     - out
     - x1, around vcm_out
   * - vcm_in
     - out
     - common mode of the summing nodes, from the replica in the bias cell
   * - vcm_out
     - in
     - output common mode, 0.8 V
   * - ibias
     - in
     - 10 uA into the cell
   * - ch, chb
     - in
     - chopper clock and its complement
   * - p1, p1b, p2, p2b
     - in
     - integrator phases, which refresh the CMFB
   * - rst
     - in
     - reset, asserted high; shorts the first-stage outputs together and presets the CMFB node
   * - vdd, vss
     - supply
     -

Circuit
-------

The input pair (MINP, MINN) sits at vcm_in with its n-well on the tail node. Its drains fold into NMOS sinks held near 0.2 V, and NMOS cascodes carry the signal up to the first-stage outputs o1p and o1n, which PMOS top sources feed through PMOS cascodes. Three choppers, all switched by ch and chb, modulate the signal and every current source whose mismatch reaches the output: NMOS switches at the pair gates, NMOS switches between the folding nodes and the cascode sources, and PMOS switches between the top sources and their cascodes. The only switches on a summing node are the four NMOS devices of the input chopper.

A local loop holds the first stage's common mode. Two NMOS pairs compare o1p and o1n with a reference on vcmfb and steer their tails into the diode that biases the top sources. The sensing halves drain into a dummy diode, so that both halves of each pair see the same drain voltage. The top sources carry exactly the current that the sinks leave over from the pair, as the mirrors draw them, so the pairs sit balanced.

The second stage's PMOS loads are a mirror of ibias (gate vbp2), so its current is set by the mirror and not by the drivers' gate voltage. Its output common mode is held by a switched-capacitor CMFB that moves the first stage's common-mode reference. Sense capacitors tie both outputs to vcmfb, and two refresh capacitors a side, one for each phase, are charged to vcm_out less vref1 and then placed across the outputs and vcmfb. vref1 is the gate voltage of a copy of the drivers at their current density, so vcmfb sits near vref1 when the output common mode is right. The CMFB thus closes through the first stage's local loop and the drivers, and the Miller capacitors compensate it as they do the differential loop.

While rst is asserted an NMOS switch shorts o1p to o1n, so that an offset cannot drive the open-loop stage apart and leave charge on C1f, and another ties vcmfb to vref1, because vcmfb has no DC path of its own.

Each Miller capacitor Cc has a res_high_po nulling resistor in series, sized to put the zero on the output pole at tt.

The bias cell mirrors ibias into every branch. vcm_in is the gate of a diode-connected copy of one pair device (MREP, at the pair's current density, its n-well on its source) whose source hangs from vdd through a res_high_po resistor that drops 0.2 V at the replica's current. The pair's tail therefore keeps 0.2 V at every corner, and vcm_in is vdd less the pair's source-gate voltage less 0.2 V. A MIM capacitor holds vcm_in against the charge that the Cin top plates draw at each reset. The NMOS cascode gate is a diode above a resistor that drops 0.2 V, and the PMOS cascode gate a diode below one, so that the sinks and the top sources keep 0.2 V.

Sizing
------

``humsig ota designs/reference.toml`` sizes the cell from the tables swept at the CI corners and the crossings. The targets, currents and loads are in section ``[ota]`` of the design file, and so is the finger width, ``finger_um = 4.0``. Every device of int1_ota and int1_bias other than the switches is drawn as whole fingers of that one width, so that every mirror and every density copy has equal fingers. The switches inside the OTA (input chopper, fold and top choppers, CMFB gates and reset) keep their own sizes. Every finger is one instance after extraction, and a device wider than 8 um must be drawn in fingers of 4 um or more to hold down the time of transistor-level runs.

The kit's models choose their bin by each instance's width, so the tables are swept at the finger width and a table is refused for a device of another width. At L = 0.5 um in tt, a 4 um nfet_01v8 finger carries 12 % more current per um than a 2 um finger at 0.7 V on the gate, and a 4 um pfet_01v8 finger 16 % less at 1.1 V.

* The pair's density is the highest that keeps its source-gate voltage at 1.10 V or less at sf, -40 C and 1.6 V. Each side takes an even number of fingers, because each row of the pair is drawn ABBA.
* The other devices are biased at a fixed gm/ID in tt at 27 C (lengths and gm/ID in ``humsig/ota/sizing.py``).
* Cc is the largest that keeps the loop time constant at 43 ns or less for an output at the swing edge (1.46 V differential) at every CI corner at 1.6 V, with the second stage's gain at the edge read from the tables, at the high passives corner where the corner has one.
* The second stage carries (C_L + Cc) times the first stage's slew rate, so that the pull-up never limits slewing.
* Every device takes the fewest whole fingers that keep its density at or below its target, one at least.
* Each diode that copies a device's density (vref1, vbp2, the replica, the cascode gates) takes a whole number of that device's fingers, and each branch a whole number of the ibias mirror's unit fingers. Small integers are searched so that a branch that sets a current lands within 1 % and a diode that copies a density within 5 %, because a rounded 1 uA branch can be 30 % off. Of those, the one that spends the least branch current is drawn, and the tail and the loads may grow by up to a quarter so that their mirrors land exactly on a small branch. At 4 um the ibias mirror's unit finger carries 1 uA, twice its current at 2 um, and by the sizing's estimate the closest ratio alone would have drawn 87 uA from vdd at tt.
* The top sources are balanced against what the sinks leave over from the pair with each mirror output taken at its share of its diode's current, read from the tt tables at its own drain voltage (0.94 for the sinks, 0.96 for the tail and the top sources and 0.91 for the common-mode tails). Balanced on the ratios alone, the 4 um cell put the summing-node common mode 19.2 mV from vcm_in at ff_cold, against the 20 mV that the step bench allows.

The sizing prints the instance count of each cell, as drawn, for the netlist that it replaces and for the new one.

.. list-table::
   :header-rows: 1

   * - cell
     - MOS fingers at 2 um
     - MOS fingers at 4 um
     - resistors
     - MIMs
   * - int1_bias
     - 79
     - 52
     - 3
     - 0
   * - int1_ota, int1_bias included
     - 623
     - 466
     - 5
     - 9

The MOS counts include the switches, of which the 16 CMFB gates alone take 240 fingers.

The drawn sizes are in `doc/studies/ota_sizes.rst <studies/ota_sizes.rst>`_, and the sizing's own predictions at every corner and crossing in `doc/studies/ota_prediction.rst <studies/ota_prediction.rst>`_. Both are written by ``make studies``.

Measured on the schematic
-------------------------

The figures below come from the project's testbenches run on the schematic of int1_ota in 4 um fingers, as ``make ota`` writes it (466 MOS instances), with the extracted-layout loads of int1_caps at tt (30 fF a summing node stands in for the switches, which are not drawn yet). Each figure is from one run of ``signoff sim`` on that netlist, with the command below for each bench and corner. ota_gain always runs at 1.6 V, because its row holds there.

.. list-table::
   :header-rows: 1

   * - bench
     - what it prints
   * - ota_gain
     - the gain of each 0.1 V step of a quasi-static staircase of the output from -1.5 V to +1.5 V differential with the CMFB clocked; gain_min_db is the least over +/-0.71 V
   * - ota_current
     - idd_ua, the current from vdd with ibias, at tt and 1.8 V
   * - ota_stability
     - the loop gain in p2 broken at the outputs at 0 V and +/-1.46 V differential; the OTA's unity-gain frequency with the loop's loading, the crossover and the phase margin
   * - ota_step
     - steps of 0.83 V differential from reset and into and out of +/-1.46 V with p2 held 2 us; the time to stay within 0.1 % of the step, and the summing-node common mode less vcm_in at each step's start

.. list-table::
   :header-rows: 1

   * - bench
     - command
   * - ota_gain
     - ``signoff sim signoff/integrator1.toml ota_gain --schematic --corner CORNER`` at the CI corners, and ``signoff/characterise.toml`` in its place at the crossings
   * - ota_current
     - ``signoff sim signoff/integrator1.toml ota_current --schematic --corner tt``
   * - ota_stability
     - ``signoff sim signoff/characterise.toml ota_stability --schematic --corner CORNER``
   * - ota_step
     - ``signoff sim signoff/characterise.toml ota_step --schematic --corner CORNER``

The gain at -1.45 V is the staircase step from -1.4 V to -1.5 V, and the gain at 1.46 V is the ac gain of the stability bench at that level. The common-mode error is the one of largest size over the six steps.

At the CI corners every row holds with its design margin: the least gain is 102.6 dB against 63 dB, the phase margin at least 87.3 degrees against 65 degrees, and the slowest settling 298.4 ns at ss_hot against 400 ns.

=======  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========
corner   gain_min_db  gain at -1.45 V  gain at 1.46 V (ac)  ugf mid MHz  ugf edge MHz  pm min deg  edge crossover MHz  settle from reset ns  settle into edge ns  settle_ns_max  cm error mV
=======  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========
tt       104.1        81.0             90.7                 11.4         10.4          88.2        6.63                206.3                 209.2                209.2          6.5
ss_hot   102.6        75.5             75.1                 8.5          5.7           87.3        3.71                252.2                 298.4                298.4          -0.9
ss_cold  107.2        86.7             86.3                 12.6         10.4          91.2        6.56                220.8                 196.0                222.8          5.4
ff_cold  104.2        84.6             95.2                 16.3         15.4          87.6        9.72                162.4                 164.1                164.1          12.3
=======  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========

ota_current reads 76.78 uA at tt and 1.8 V (specification: at most 80 uA), against 74.49 uA with the 2 um fingers. The bias branches spend more, because the unit finger of the ibias mirror carries twice the current.

The crossings that ``signoff/characterise.toml`` adds were run in the same way. fs_hot_1v95 repeats fs_hot_1v6 for the gain and is left out of the table. Its step run settles in 219.8 ns with a common-mode error of -2.9 mV, but its stability run fails the bench's own check, because the loop gain at 1 Hz at +/-1.46 V has -23.9 degrees of phase (at most 10 degrees) from a pole and zero below 10 Hz. The 2 um netlist, run again with the same command, fails there in the same way (-20.6 degrees), so the bench at that crossing stays open.

=====================  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========
corner                 gain_min_db  gain at -1.45 V  gain at 1.46 V (ac)  ugf mid MHz  ugf edge MHz  pm min deg  edge crossover MHz  settle from reset ns  settle into edge ns  settle_ns_max  cm error mV
=====================  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========
ff_hot_1v6             101.0        74.1             74.2                 9.6          6.5           86.4        4.18                222.4                 265.7                265.7          -1.6
fs_hot_1v6             101.7        74.3             74.5                 9.5          6.4           85.0        4.13                217.2                 258.8                258.8          -3.0
sf_cold_1v6            105.7        85.6             85.2                 13.8         11.5          89.5        7.28                196.1                 197.4                197.4          7.4
fs_cold_1v6            106.2        86.2             85.8                 13.9         11.6          89.2        7.34                193.1                 196.3                196.3          4.5
sf_room_1v6            103.7        80.6             80.3                 11.0         8.5           88.0        5.48                212.1                 231.2                231.2          5.3
fs_room_1v6            104.4        81.3             81.0                 11.1         8.6           87.6        5.52                208.5                 226.4                226.4          2.2
ss_hot_low_passives    98.9         71.3             71.5                 10.3         7.0           81.5        4.53                189.8                 227.5                227.5          -1.4
ff_cold_high_passives  106.6        87.1             86.6                 13.1         10.7          93.0        6.69                223.1                 218.7                224.7          5.5
=====================  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========

The sizing's predictions (``doc/studies/ota_prediction.rst``) agree with these runs within 0.5 MHz on the unity-gain frequency at mid-swing and within 1.5 dB on the least gain at the CI corners, and ``tests/test_ota_benches.py`` holds the comparison at tt. The predicted settling is 10 % to 23 % slower than the measured.

The common-mode loop was last checked with the 2 um fingers, broken at the reference gates of the first stage's common-mode pairs in a scratch deck outside the project (67.2 degrees of phase margin at tt, 71.3 at ss_hot and 63.3 at ff_cold). It has not been checked with the 4 um fingers, and the project has no bench of it yet.

EXTRACTED_PLACEHOLDER
