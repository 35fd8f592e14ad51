Switches of integrator1
=======================

integrator1 has nine switch cells, each a single device, a transmission gate or, for the input chopper, four devices in one tap ring. Every device is an nfet_01v8 or pfet_01v8 at L = 0.15 um, drawn by the project's device generator (``humsig/layout/mos.py``). Every switch whose drain or source touches a Cin top plate or a summing node is an NMOS, at about the least width that meets its target, because an off NMOS whose terminal is pulled below its gate leaks. The sizes are chosen by ``humsig switches designs/reference.toml`` from ngspice sweeps of every finger width at the four CI corners and the nine crossings, and written to ``build/switches/int1_switches.toml``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - devices (fingers x width)
     - ports
     - passes
     - load of R x C
     - target
   * - int1_sw_top
     - n 1 x 1.8 um
     - top vcm_in g vss
     - vcm_in plus 25 mV
     - Cin
     - 20 ns, and 45 ns in series with the input gate
   * - int1_sw_p2
     - n 2 x 4 um
     - top sum g vss
     - vcm_in plus 75 mV
     - Cin in series with C1f and 0.35 pF
     - pole 30 MHz
   * - int1_sw_chop
     - four n 1 x 2.8 um
     - inp inn gp gn ch chb vss
     - vcm_in plus 75 mV
     - 100 fF (one input device's gate)
     - pole 100 MHz
   * - int1_sw_rsum
     - n 1 x 1.5 um
     - sum vcm_in g vss
     - vcm_in plus 25 mV
     - Cin, C1f and 0.35 pF
     - 92 ns
   * - int1_sw_rout
     - n 3 x 3.2 um, p 3 x 3.2 um
     - out vcm_out g gb vdd vss
     - 0.8 V
     - C1f and 0.8 pF
     - 92 ns
   * - int1_sw_refn
     - n 1 x 1.2 um
     - bot refn g vss
     - 0.3 V
     - Cin
     - pole 60 MHz
   * - int1_sw_refp
     - p 2 x 2.8 um
     - bot refp gb vdd
     - 1.3 V
     - Cin
     - pole 60 MHz
   * - int1_sw_in
     - n 34 x 0.8 um, p 68 x 0.8 um
     - bot in g gb vdd vss
     - 0.3 V to 1.3 V
     - Cin
     - 40 ns (row input_gate_rc: 45 ns)
   * - int1_sw_cmfb
     - n 6 x 0.7 um, p 9 x 0.7 um
     - a b g gb vdd vss
     - 0.07 V to 1.53 V
     - 200 fF
     - 44 ns

Cin is 33 units (1330.6 fF) and C1f 68 units (2741.8 fF). The vcm_in of each corner comes from the replica of the architecture (a diode pfet_01v8 of 100/0.5 at 10 uA, VDD less its source-gate voltage and 0.2 V), computed in every sweep deck. The OTA's own replica sits up to 25 mV higher (1.08 V against 1.06 V at fs, 125 C and 1.95 V), and the summing node sits up to 50 mV above vcm_in by the difference of the reference and input common modes, so the top-plate and reset switches are held up to vcm_in plus 25 mV and the p2 switch and the chopper up to vcm_in plus 75 mV (findings W1 and T5 of the design review). The swept range below that point starts at 0.28 V. The bench also prints the worst resistance over the whole of 0.28 V to 1.06 V at each corner (``ron_range_max_kohm``), which is far higher at the cold corners, where vcm_in never comes near 1.06 V.

The input gate and the top-plate switch are in series while Cin samples. Their worst corners lie apart, the gate at the cold corners and the switch where vcm_in is highest, so each has its own target and ``humsig switches`` fails when their sum with Cin passes 45 ns at any corner. The sum is 40.51 ns at ss_cold, which settles Cin to 2e-5 in 438 ns of the 480 ns of p1. The p2 path holds a reference switch and the p2 switch in series, 6.25 kohm with Cin or 8.3 ns at fs, 125 C and 1.95 V (the sum of the two benches' figures).

The input chopper and the CMFB refresh gates sit inside int1_ota. Its netlist takes their sizes from the switch sizes (``humsig ota --switches``), so the OTA's gain row is measured with the drawn gates. The CMFB gates pass the outputs as well as vcm_out, so they are sized over the output range.

Layout
------

A device is drawn with its fingers side by side on one diffusion, sources and drains alternating and contacted on li and met1 in every column. The poly gates join in a head above the diffusion with one contact a finger, under a met1 bar. The source columns run down to a met1 bus, and the drain columns reach a met2 bus through one via1 each, so the drain is the terminal with the fewer columns on an even finger count and carries the node that must see the least junction (the summing node, the Cin top plate or the bottom plate). A tap ring on li surrounds the device (p-tap for NMOS, n-tap in an n-well for PMOS) and carries the bulk port on met1 along its top. A transmission gate puts its NMOS and PMOS rings side by side with their buses joined. The chopper shares one ring row for its four devices, joins inp and inn on met1, gn on met2 and gp and the clocks on met3. Every port is labelled on metal in the top cell.

The netlist of each cell holds one kit instance per finger (nf = 1 at the finger's width), because the kit's models pick their bin by the total width. LVS merges the fingers and compares their total width within 1 %. The generator is drawn through signoff's DRC and LVS at four sizes in ``tests/test_mos.py``: one finger of 0.42 um at L = 0.15 um, four fingers of 1 um at L = 0.5 um, six PMOS fingers of 4 um, and two fingers of 3.17 um whose contacts run to the top of the diffusion.

Every cell passes drc (KLayout and Magic), lvs and pex in ``signoff run signoff/integrator1.toml`` (``make check``).

On-resistance
-------------

The switch bench (``python3 -m humsig.benches.switches CELL``) runs on the extracted cell at each corner. It measures the small-signal on-resistance at zero drain-source voltage, from the difference of the currents at 1 mV and 0 V, at 41 points over the passed range and at the corner's vcm_in point, and prints the worst resistance times the load, or the pole for the switches whose targets are poles. The table below is the output of ``signoff sim signoff/characterise.toml BENCH`` for each of the nine benches, on the extracted cells, kept in ``doc/studies/switch_runs/``. The first four corners are those of CI, where the rows of ``signoff/integrator1.toml`` hold the same figures on every run.

=====================  =====  ======  ========  ========  ========  ========  =======  =======  =======  ========
corner                 in ns  top ns  p2 MHz    chop MHz  refn MHz  refp MHz  rsum ns  rout ns  cmfb ns  vcm_in V
=====================  =====  ======  ========  ========  ========  ========  =======  =======  =======  ========
tt                     0.504  1.7     525       1.64e+03  137       98.3      6.95     1.33     0.576    0.670   
ss_hot                 0.711  5.52    133       410       71.7      103       23.1     7.09     0.836    0.647   
ss_cold                39.5   1.01    926       2.96e+03  110       72.5      4.12     89       41.4     0.316   
ff_cold                0.295  0.841   1.21e+03  3.51e+03  222       98.3      3.39     0.52     0.338    0.698   
ff_hot_1v6             0.29   3.83    190       621       99.7      135       15.9     2.64     0.34     0.682   
fs_hot_1v6             0.395  11.8    55        167       75.6      130       51.6     4.7      0.469    0.712   
fs_hot_1v95            0.177  18      33        102       111       123       79.8     0.868    0.219    1.062   
sf_cold_1v6            20.8   0.727   1.27e+03  4.18e+03  146       64.3      2.92     11.6     21.5     0.284   
fs_cold_1v6            7.25   1.17    776       2.46e+03  115       110       4.81     87.3     7.57     0.380   
sf_room_1v6            2.29   1.18    784       2.5e+03   118       85.7      4.74     5.89     2.5      0.422   
fs_room_1v6            1.2    2.43    357       1.08e+03  94.2      120       10.2     16       1.3      0.518   
ss_hot_low_passives    0.711  5.52    133       410       71.7      103       23.1     7.09     0.836    0.647   
ff_cold_high_passives  3.94   0.778   1.32e+03  3.83e+03  154       108       3.13     12.1     3.71     0.348   
=====================  =====  ======  ========  ========  ========  ========  =======  =======  =======  ========

Every figure meets its target at every corner and crossing. The tightest are the input gate (39.5 ns at ss_cold, where both devices are near threshold at 0.85 V), the CMFB gates (41.4 ns at ss_cold), the output reset gate (89.0 ns at ss_cold), the p2 switch (33.0 MHz at fs, 125 C and 1.95 V) and the chopper (102 MHz there). The figures at ss_hot with low passives equal those at ss_hot, because the switch loads are taken at nominal passives.

A hand calculation of one 2 um NMOS at tt, 0.3 V (1.5 V of gate drive, 0.3 V of source-bulk bias, its bin's mobility, oxide, threshold with body effect, mobility degradation and series resistance) gives 477 ohm against 506 ohm from the bench, on int1_sw_refn's schematic with one 2 um finger (``tests/test_switch_bench.py``, held within 15 %).

Leakage
-------

The same bench holds each summing-node and top-plate switch off (gate at 0 V), with its dipping terminal 0.2 V and 0.3 V below the gate and the other terminal at 1.06 V, and prints the current that leaves the other terminal through the channel, in nA (0.2 V / 0.3 V):

=====================  ================  ==============  ===============  ================
corner                 top nA            p2 nA           chop nA          rsum nA         
=====================  ================  ==============  ===============  ================
tt                     0.322 / 8.11      2.18 / 49.9     0.618 / 15       0.237 / 6.12    
ss_hot                 4.33 / 55.2       29.4 / 314      8.98 / 107       3.05 / 40.3     
ss_cold                0.00213 / 0.097   0.0134 / 0.759  0.00477 / 0.216  0.00174 / 0.0654
ff_cold                0.0266 / 1.26     0.181 / 8.85    0.0429 / 2.03    0.022 / 1.03    
ff_hot_1v6             23.4 / 208        159 / 1.43e+03  40.8 / 361       18.3 / 163      
fs_hot_1v6             4.12 / 46.1       31.2 / 322      8.66 / 93        2.89 / 33       
fs_hot_1v95            4.12 / 46.1       31.2 / 322      8.66 / 93        2.89 / 33       
sf_cold_1v6            0.0275 / 1.67     0.148 / 8.19    0.0453 / 2.62    0.0225 / 1.39   
fs_cold_1v6            0.00218 / 0.0803  0.0136 / 0.707  0.00476 / 0.178  0.0018 / 0.0546 
sf_room_1v6            1.09 / 26.1       5.84 / 128      1.82 / 42.1      0.872 / 21.3    
fs_room_1v6            0.0951 / 2.49     0.813 / 19.3    0.21 / 5.27      0.0648 / 1.73   
ss_hot_low_passives    4.33 / 55.2       29.4 / 314      8.98 / 107       3.05 / 40.3     
ff_cold_high_passives  0.0266 / 1.26     0.181 / 8.85    0.0429 / 2.03    0.022 / 1.03    
=====================  ================  ==============  ===============  ================

At ff, 125 C and 1.6 V the off switches on one summing node during the dip of p2 are the top-plate switch, the reset switch and the off half of the chopper, 82 nA in all with a terminal at -0.2 V, while the p2 switch is on. The architecture puts the dipping node at about +0.19 V there, where the gates sit below their terminals and these switches leak far less (finding W6). The leakage at 0.3 V is a lone device's operating point within 5 % in ``tests/test_switch_bench.py``, and the ratio of the two levels lies between 4 and 25 at ff, 125 C.

Parasitic capacitance
---------------------

The bench measures the capacitance that each cell adds to the node it touches at 1 MHz, with every other port at ac ground, in the off and on state, at the middle of the passed range. At tt, on the extracted cells:

============  ====  ======  =====
cell          port  off fF  on fF
============  ====  ======  =====
int1_sw_top   top   1.93    2.24 
int1_sw_p2    top   8.38    9.85 
int1_sw_p2    sum   5.99    10.3 
int1_sw_chop  inp   6.07    6.56 
int1_sw_rsum  sum   1.61    2.42 
int1_sw_in    bot   55.4    82.7 
int1_sw_refn  bot   1.38    1.97 
int1_sw_refp  bot   3.01    6.45 
============  ====  ======  =====


During p2 a summing node carries the p2 switch on (10.3 fF), the chopper with one device on (6.6 fF), the top-plate switch off through the top plate (1.9 fF) and the reset switch off (1.6 fF): 20.4 fF, within the 30 fF that the OTA was sized with and within the 0.35 pF of the feedback factor. A Cin bottom plate carries the input gate on and both reference switches off in p1 (87 fF), and the input gate off with one reference switch on in p2 (about 63 fF). The off-state drain capacitance is a lone device's operating point within 10 % in ``tests/test_switch_bench.py``.

kT/C noise
----------

The kT/C bench (``python3 -m humsig.benches.ktc``, run by ``signoff run`` on the extracted input gate at each CI corner) holds the gate in its p1 state with ``in`` at 0.8 V and Cin on ``bot``, and integrates the output noise of a .noise analysis from three decades below to three decades above the pole. It then clocks the gate 1000 times (6 time constants on, 1 off) with a source in series on ``in`` that draws one value a clock of rms sqrt(kT/Cin), held for the clock, and takes the variance of the held voltage with the seed of the run.

=======  ==========  ===========  ==========  ===============  =============  ==================
corner   Ron (ohm)   noise R/Ron  kT/C (uV)   .noise / (kT/C)  held / (kT/C)  time constant (ns)
=======  ==========  ===========  ==========  ===============  =============  ==================
tt       168.7       0.852        55.81       0.810            1.006          0.224
ss_hot   534.9       0.827        64.28       0.779            1.011          0.712
ss_cold  14527       0.729        49.19       0.692            0.980          19.3
ff_cold  57.33       0.851        49.19       0.818            0.999          0.0763
=======  ==========  ===========  ==========  ===============  =============  ==================

These are the figures of the bench in ``signoff run signoff/integrator1.toml`` (seed 1, 1000 samples each).

The transient holds the drawn variance within the row ktc_transient (0.9 to 1.1 of kT/Cin). The .noise falls short of kT/Cin by 18 % to 31 %, because the kit's fet models (tnoimod = 1) give 0.71 to 0.89 of 4kT/Ron at zero drain voltage, while a resting switch must hold kT/C whatever its resistance. A resistor of the same value in its place reads 0.998 of kT/C, and the gate reads 0.78 to 0.85 at 0.3 V, 0.8 V and 1.3 V, and an nfet alone 0.86 to 0.89 at L = 0.15 um to 1 um, so no sizing brings the model within 10 % (finding W4). The .noise check stays in ``tests/test_ktc.py`` as a listed miss, and ``release:ktc_noise`` stays open with these figures.

The source is sized from kT/C and drawn once a clock, rather than as white noise of the switch's resistance, because the input gate's resistance moves by two decades over its input range and a white source sized at one level gives the wrong kT/C at every other (finding W3). trnoise cannot be seeded in this ngspice, so the source is trrandom, which repeats for a seed (``humsig.noise.sampled_source``). kT/C at 300 K and 1330.6 fF is 55.8 uV rms, which ``tests/test_ktc.py`` holds against the bench's own figure.

Not run
-------

The benches run on the cells alone, not in the assembled integrator, so the dip depth, the charge lost to leakage and the charge injected at the summing nodes are not measured yet (``integrator1:spec:settling``, ``integrator1:spec:loop_states``). The OTA's step and stability benches were rerun with the chopper and CMFB gates at these sizes at ss_hot only (finding W5), not at the other corners of ``doc/ota.rst``. Mismatch is not simulated.
