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

``humsig ota designs/reference.toml`` sizes the cell from the tables swept at the CI corners and the crossings. The targets, currents and loads are in section ``[ota]`` of the design file. Every device is drawn as whole fingers of 2 um, the width at which the tables are swept, because the kit's models choose their bin by the total width and a single wide device does not simulate as its fingers do.

* The pair's density is the highest that keeps its source-gate voltage at 1.10 V or less at sf, -40 C and 1.6 V.
* The other devices are biased at a fixed gm/ID in tt at 27 C (lengths and gm/ID in ``humsig/ota/sizing.py``).
* Cc is the largest that keeps the loop time constant at 43 ns or less for an output at the swing edge (1.46 V differential) at every CI corner at 1.6 V, with the second stage's gain at the edge read from the tables, at the high passives corner where the corner has one.
* The second stage carries (C_L + Cc) times the first stage's slew rate, so that the pull-up never limits slewing.
* Each diode that copies a device's density (vref1, vbp2, the replica, the cascode gates) takes a whole number of that device's fingers, and each branch a whole number of the ibias mirror's unit fingers. Small integers are searched so that every ratio lands within a few per cent, because a rounded 1 uA branch can be 30 % off.

The drawn sizes are in `doc/studies/ota_sizes.rst <studies/ota_sizes.rst>`_, and the sizing's own predictions at every corner and crossing in `doc/studies/ota_prediction.rst <studies/ota_prediction.rst>`_. Both are written by ``make studies``.

Measured on the schematic
-------------------------

The figures below come from the project's testbenches run on the schematic of int1_ota with the extracted-layout loads of int1_caps at tt (30 fF a summing node stands in for the switches, which are not drawn yet). Each bench was run with ``signoff sim signoff/characterise.toml BENCH --schematic --corner CORNER`` for ota_gain, ota_stability and ota_step, at the CI corners and at the crossings that ``signoff/characterise.toml`` adds. ota_gain always runs at 1.6 V, because its row holds there, so fs_hot_1v95 repeats fs_hot_1v6 for the gain.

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

The gain at -1.45 V is the staircase step from -1.4 V to -1.5 V, and the gain at 1.46 V is the ac gain of the stability bench at that level.

=====================  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========
corner                 gain_min_db  gain at -1.45 V  gain at 1.46 V (ac)  ugf mid MHz  ugf edge MHz  pm min deg  edge crossover MHz  settle from reset ns  settle into edge ns  settle_ns_max  cm error mV
=====================  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========
tt                     104.0        80.8             90.8                 11.7         10.7          87.2        6.90                196.6                 206.6                206.6          3.6        
ss_hot                 102.1        75.7             74.8                 8.4          5.7           86.5        3.75                245.7                 289.9                289.9          1.5        
ss_cold                106.2        86.0             85.8                 12.9         10.5          90.2        6.74                210.1                 204.5                211.6          4.7        
ff_cold                104.3        84.3             94.7                 16.8         15.7          86.1        10.07               153.0                 158.3                158.3          5.1        
ff_hot_1v6             100.7        74.5             74.0                 9.5          6.5           85.7        4.26                216.7                 258.8                258.8          1.1        
fs_hot_1v6             101.5        75.0             74.6                 9.4          6.4           83.3        4.21                198.7                 236.7                236.7          1.4        
fs_hot_1v95            101.5        75.0             85.0                 9.8          8.4           83.1        5.50                181.1                 205.7                205.7          2.3        
sf_cold_1v6            105.4        84.9             84.7                 14.2         11.7          88.3        7.51                186.3                 183.1                186.4          5.6        
fs_cold_1v6            106.1        85.7             85.5                 14.3         11.7          88.1        7.57                182.5                 182.8                183.6          4.0        
sf_room_1v6            103.5        80.3             80.1                 11.3         8.7           87.2        5.68                202.7                 218.1                218.1          4.5        
fs_room_1v6            104.4        81.3             81.0                 11.4         8.8           86.5        5.72                198.3                 213.9                213.9          2.6        
ss_hot_low_passives    98.7         71.7             71.4                 10.3         7.0           80.6        4.59                181.6                 223.6                223.6          1.3        
ff_cold_high_passives  106.6        86.5             86.2                 13.4         10.9          92.0        6.92                212.8                 205.2                213.5          4.6        
=====================  ===========  ===============  ===================  ===========  ============  ==========  ==================  ====================  ===================  =============  ===========

ota_current reads 74.49 uA at tt and 1.8 V in the run of ``make check`` (specification: at most 80 uA). The sizing's predictions (``doc/studies/ota_prediction.rst``) agree with these runs within 0.5 MHz on the unity-gain frequency at mid-swing and within 3 dB on the least gain at the CI corners; ``tests/test_ota_benches.py`` holds the comparison at tt. The common-mode loop, broken at the reference gates of the first stage's common-mode pairs in a scratch deck outside the project, has 67.2 degrees of phase margin at tt, 71.3 at ss_hot and 63.3 at ff_cold. The project has no bench of it yet.

The ota_gain and ota_current rows also hold on the extracted netlist of the layout in ``signoff run signoff/integrator1.toml``: the least gain is 102.13 dB at ss_hot and 1.6 V (104.20 dB at tt, 107.01 dB at ss_cold, 104.57 dB at ff_cold) and the current 74.50 uA at tt, against 74.49 uA on the schematic.

Not run: mismatch, noise and the chopped offset, the step and stability benches on the extracted OTA, and the real switches of integrator1.
