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
     - resistor segments at 4 um
     - MIMs
   * - int1_bias
     - 79
     - 52
     - 10
     - 0
   * - int1_ota, int1_bias included
     - 623
     - 466
     - 12
     - 9

The MOS counts include the switches, of which the 16 CMFB gates alone take 240 fingers. Each resistor is drawn in straight segments, each a kit instance of its own.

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

Measured after extraction
-------------------------

The layout (document int1_ota layout, picture below) is extracted by ``signoff`` with parasitics = "c", and every figure in this section comes from the benches run on that netlist. The rows ota_gain and ota_current hold on it in ``signoff run signoff/integrator1.toml`` at every CI corner. The characterisation below was run once outside CI, on the layout of commit c9e2097, with ``signoff sim signoff/characterise.toml BENCH`` for ota_gain, ota_stability and ota_step over the CI corners and the crossings. The gain at the CI corners is from ``signoff sim signoff/integrator1.toml ota_gain`` with the final gain deck (gear integration, and rstd from a source of its own), because the earlier deck stopped at ss_hot with a time step too small. The crossings' gain comes from the earlier deck. The printed output of every run is kept in ``doc/studies/ota_runs/``.

.. image:: int1_ota_layout.png
   :width: 100%

=====================  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========
corner                 gain_min_db  gain at -1.45 V  gain at 1.46 V (ac)  ugf mid MHz  ugf edge MHz  pm min deg  edge crossover MHz  settle from reset ns  settle into edge ns  settle_ns_max  cm error mV
=====================  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========
tt                     104.32       81.2             fails check          --           --            --          --                  185.4                 223.6                223.6          -2.9
ss_hot                 102.69       77.7             75.2                 7.9          4.7           79.2        3.22                185.1                 209.5                245.5          -4.8
ss_cold                107.38       87.0             86.8                 11.7         7.3           83.3        5.85                197.2                 283.2                283.2          4.7
ff_cold                104.43       84.9             fails check          --           --            --          --                  152.1                 182.4                182.4          3.2
ff_hot_1v6             101.09       74.9             74.3                 8.8          5.1           77.5        3.57                171.2                 235.9                235.9          -6.7
fs_hot_1v6             101.86       75.3             74.6                 8.7          4.9           76.2        3.53                152.0                 236.1                236.1          -7.3
fs_hot_1v95            101.86       75.3             fails check          --           --            --          --                  172.1                 236.1                236.1          -9.1
sf_cold_1v6            105.85       85.9             85.7                 12.8         8.6           80.4        6.39                166.2                 247.4                247.4          5.3
fs_cold_1v6            106.40       86.5             86.3                 12.9         8.5           80.2        6.45                150.2                 232.8                232.8          3.4
sf_room_1v6            103.95       80.8             80.6                 10.2         7.5           79.5        4.77                168.2                 245.4                245.4          2.8
fs_room_1v6            104.63       81.6             81.3                 10.3         7.6           79.2        4.80                181.2                 219.3                219.3          -2.9
ss_hot_low_passives    99.27        71.8             71.7                 9.3          5.4           72.3        3.79                173.4                 211.8                211.8          -6.7
ff_cold_high_passives  106.76       87.3             87.1                 12.2         8.0           85.1        5.97                174.5                 276.1                276.1          4.1
=====================  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========

Every row holds with its design margin where it is read. The least gain is 102.69 dB at ss_hot among the CI corners and 99.27 dB at ss_hot_low_passives among the crossings, against 63 dB. The slowest step settles in 283 ns at ss_cold against 400 ns, and the largest common-mode error is 9.1 mV at fs_hot_1v95 against 20 mV. The phase margin is 72 degrees at ss_hot_low_passives and at least 76 degrees elsewhere, 8 to 9 degrees below the schematic's. The first-stage outputs carry about 83 fF of wiring each against the 40 fF that the sizing assumes (finding X3), a likely cause that no run has separated. At tt, ff_cold and fs_hot_1v95 the stability bench refuses its own run at +1.46 V, because the loop gain already has -145, -120 and -127 degrees of phase at 1 Hz (finding B4), so the margins there are not read. The current is 76.79 uA at tt and 1.8 V (specification: at most 80 uA), against 76.78 uA on the schematic.

.. image:: ota_gain_extracted.png
   :width: 100%

The plot is the gain of each step of the staircase against the output at the step's middle at the four CI corners, drawn by ``python -m humsig.plot gain`` with the four run folders ``build/signoff/integrator1.sim.ota_gain/spec/ota_gain/CORNER_vdd_1.6`` of that run and ``--out doc/ota_gain_extracted.png``. The gain falls below 90 dB only beyond 1.3 V differential, and stays above 77 dB at -1.45 V at every CI corner (71.8 dB at ss_hot_low_passives).

Simulation cost
---------------

Every finger is one instance after extraction. The extracted netlist holds 502 MOS instances with the 4 um fingers (466 sized fingers and 36 shorted dummies), 12 resistor segments and 9 MIMs, against 665 MOS instances (623 and 42 dummies) and 16 resistor segments with the 2 um fingers. The 16 CMFB transmission gates keep 240 fingers of 0.7 um, half of the MOS instances.

The rate was taken from the ota_current deck at tt as signoff writes it (run.sp and cells.spice of the extracted netlist) with its stop time set to 4 us and to 14 us and its measurements removed, each run alone on one core as ``OMP_NUM_THREADS=1 /usr/bin/time taskset -c 5 ngspice -b rate_14us.sp``, and the time a simulated microsecond is the difference of the two runs over 10 us. Five rounds alternated the two netlists on a machine that was running other jobs, and the spread is wide.

==============  =============  ======================  ===================
fingers         MOS instances  s per us, median of 5   range of the rounds
==============  =============  ======================  ===================
2 um            665            1.22                    0.86 to 1.40
4 um            502            0.95                    0.74 to 1.33
==============  =============  ======================  ===================

The extracted OTA alone therefore runs at about 1 s a simulated microsecond, slower than the 0.88 s that the 2 um schematic took, because the extracted netlist carries its wiring capacitance. The loop deck's 0.4 s a microsecond needs the finger merge of the loop bench and fewer CMFB fingers.

Not run: mismatch, noise and the chopped offset on the extracted OTA, the common-mode loop's own margin with the 4 um fingers, and the real switches of integrator1 at the OTA's inputs (30 fF stands in for them in every bench).
