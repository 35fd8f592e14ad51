Clock time of integrator1
=========================

The loop deck must simulate a microsecond in 0.4 s or less on one thread (finding V3 of the design review), and its settings must come from a convergence check run with the loop open (finding L5). Both are measured here on integrator1 driven alone for 200 clocks, on the netlist as signoff extracts it and again with its transistor fingers merged (finding L1).

The open-loop deck
------------------

``python -m humsig.benches.open_loop deck`` writes the deck at tt (1.8 V, 27 C). integrator1 is instantiated from its schematic, ``build/spice/integrator1.spice``, on top of the netlists that ``signoff extract signoff/integrator1.toml`` writes for each of its cells, since integrator1 is not laid out yet. The levels are those of the architecture: refp 1.3 V, refn 0.3 V, input and output common mode 0.8 V and 10 uA into ibias.

=========================  ==========================================================================
signal                     drive
=========================  ==========================================================================
p1, p1b                    p1 high from 10 ns to 490 ns of each 1 us clock, edges included, p1b low
p2, p2b                    p2 high from 510 ns to 990 ns, so both gaps are 20 ns, p2b low
p1e, p2e                   rise with p1 and p2, fall 5 ns earlier
ch, chb                    toggle at each rise of p1, so the chopper adds no breakpoint
rst                        high for two clocks, released at the third rise of p1
d, db                      the recorded decision of each clock, changed at its rise of p1
inp, inn                   0.8 V plus and minus half the recorded input, changed at the rise of p2 before its clock
=========================  ==========================================================================

Every edge is 1 ns. d high sends side p to refp, which is the decision v = +1 of the model, so x1 = v(outp) - v(outn) moves by a1 (u - v). x1 is read 988 ns into each clock, after p2e has opened and before p2 falls. Only outp and outn are saved.

The input and the decisions are the first 200 clocks of the ideal behavioural loop with the design's own tone (-3 dBFS, 300 Hz), kept in ``benches/integrator1_open_loop.csv`` and written by ``python -m humsig.benches.open_loop record designs/reference.toml``. A test holds the file to what the model gives. Over these clocks the ideal x1 stays between -0.49 V and +0.82 V. With reltol 1e-4 and a 1 ns step the merged integrator follows the ideal integrator within 6.75 mV after 200 clocks, and its change of x1 differs from the ideal one by at most 0.46 mV a clock (mean -34 uV), which is of the size of the CMFB refresh losses (finding O7).

The merge
---------

``python -m humsig.benches.merge NETLIST OUT`` reads a flat netlist as signoff writes it and merges instances of sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 in the same subcircuit that share gate, body, the drain and source pair and every parameter into one instance with m= their count. An instance that already has m= counts as that many. Drain and source may be swapped between two fingers, and ad, pd and nrd are then swapped with as, ps and nrs before the comparison, because both models give the drain and the source the same junction and series-resistance parameters (no cjd, jsd or rdw of their own). MIM capacitors, res_high_po resistors and the parasitic R and C elements pass through unchanged. Any other device, card, terminal count, parameter that is not a plain number, repeated name, inline comment or stray continuation line stops the merge with an error. Lines continued with '+' are joined first.

m= on the kit's subcircuit keeps each finger's width, and so its model bin, but the kit draws one mismatch sample for the whole instance at the sigma of one finger. A merged netlist is therefore for runs without mismatch, such as loop_dc at tt.

=================================  ======  ======================  ================
cell                               copies  instances as extracted  instances merged
=================================  ======  ======================  ================
int1_caps (MIM units)              1       273                     273
int1_ota (21 MIM units and         1       523                     115
resistor segments among them)
int1_sw_in                         2       204                     8
int1_sw_p2                         2       4                       2
int1_sw_refp                       2       4                       2
gates and the other switches       13      36                      36
integrator1                                1044                    436
=================================  ======  ======================  ================

In integrator1 the merge takes the transistors from 750 to 142. The 273 MIM units of the array are left alone and are 63 % of the merged count.

The test ``tests/test_merge.py`` simulates the extracted int1_sw_in before and after the merge at reltol = 1e-4. The operating point with both gates half on and the transient of the gate closing onto Cin agree to every printed digit. On the whole integrator with reltol 1e-4 and a 1 ns step, x1 of the extracted and the merged netlists agree within 7.1 uV over the 200 clocks, with no drift (mean -0.025 uV a clock).

Convergence
-----------

``python -m humsig.benches.open_loop compare CHOSEN TIGHT`` reads x1 at the end of each p2 from two runs and fails when any clock differs by more than 83 uV, a tenth of the 0.1 % settling band of the largest step (0.83 V). It also prints the worst difference in the change of x1 a clock and its mean, which judge nothing. Three sets of settings were run on the merged netlist, all with gear integration and 1 ns edges. The values of x1 of every run are kept in ``doc/studies/clock_time_runs/x1.csv``.

======  ======  ======  ======  ==================
set     reltol  vntol   abstol  largest step (ns)
======  ======  ======  ======  ==================
fast    1e-3    1e-6    1e-12   10
medium  1e-4    1e-6    1e-12   1
fine    1e-5    1e-7    1e-13   1
======  ======  ======  ======  ==================

=======  ======================================================  =================  ============  ==========
set      reference                                               worst x1           worst change  mean drift
                                                                                    a clock       a clock
=======  ======================================================  =================  ============  ==========
fast     every setting ten times tighter, edges 0.1 ns           691.7 uV, fails    47.8 uV       +2.96 uV
fast     every setting ten times tighter but the 1 ns edges      537.1 uV, fails    24.5 uV       -2.69 uV
medium   fine                                                    165.7 uV, fails    14.6 uV       +0.83 uV
medium   vntol 1e-7 and abstol 1e-13, the rest unchanged         8.5 uV             4.7 uV        +0.03 uV
medium   ten times tighter but the edges, on the stand-in array  stops at 21 us
fine     reltol 1e-6, the rest unchanged                         6.3 uV             5.5 uV        +0.03 uV
fine     reltol 1e-6 and a 0.1 ns step                           stops at 21 us
=======  ======================================================  =================  ============  ==========

The differences are not noise of the size of one clock's error but a small bias in each clock's charge, which the open integrator sums: 0.83 uV a clock between reltol 1e-4 and 1e-5 grows to 166 uV by clock 199. Holding x1 within 83 uV over 200 clocks asks for a bias below about 0.4 uV a clock, 0.5 ppm of the largest step. vntol and abstol do not matter at these levels. The fine set holds x1 within 6.3 uV against reltol 1e-6, so it is the only set whose tolerances pass, and it is taken as the chosen set.

The largest step could not be tightened. The run of the fine set's reference at 0.1 ns stops with a time step too small at the source of db at 21.01 us, the first rise of p1 at which db falls, and so does the medium set's reference (reltol 1e-5 at 0.1 ns) on the stand-in array below, so neither step has a tighter reference. At 1 ns the step forces 1000 of the 1195 to 1402 time points a microsecond.

The clock edges are not a numerical setting. With everything else ten times tighter than the fast set, 0.1 ns edges move x1 by +5.6 uV a clock against 1 ns edges, 1.13 mV by clock 199, because the switches inject a different charge. A check that tightens the edges ten times therefore fails every set, and the edges stay at the architecture's 1 ns.

Before the array with its own top plates reached the project, the settings were explored on integrator1 with a stand-in array of the same MIM units without extracted wiring. There every run with a largest step of 3 ns or 10 ns drifted by 0.5 uV to 2.2 uV a clock against the runs at 1 ns, whatever the reltol (1e-3 to 1e-5), with trtol = 1 and with the trap method, while the runs at 1 ns agreed within 17 uV to 47 uV of each other. A largest step above 1 ns is therefore not a way to a faster deck.

Clock time
----------

Every timing run ran alone on core 4 with ``OMP_NUM_THREADS=1``, ``set num_threads=1`` in the deck and the command::

    taskset -c 4 /usr/bin/time -f "%e s wall, %U s user, %M kB" ngspice -b DECK.sp

The decks simulate 202 us (two clocks of reset and 200 clocks) and were written at commit 971cbbe by ``python -m humsig.benches.open_loop deck`` with the netlists of ``signoff extract`` at that commit. The rate is the wall time over 202 us and includes reading the netlist (about 1 s merged and 8 s as extracted).

======  ==========  =========  ===========  ===========  ========  ========  ===========
set     netlist     instances  transistors  time points  wall (s)  s per us  memory (MB)
                                            a us
======  ==========  =========  ===========  ===========  ========  ========  ===========
fast    extracted   1044       750          211          222.4     1.10      788
fast    merged      436        142          211          44.0      0.218     168
medium  extracted   1044       750          1195         943.4     4.67      800
medium  merged      436        142          1195         191.9     0.950     182
fine    merged      436        142          1402         259.9     1.29      184
======  ==========  =========  ===========  ===========  ========  ========  ===========

The fine set was not run on the extracted netlist. A timing run on the stand-in array was stopped when the real array arrived and is not counted. The merge makes the deck 4.9 to 5.1 times faster, against a ratio of transistors of 5.3, and at 1195 time points a microsecond each transistor instance costs 6.2 ms (extracted) to 6.7 ms (merged) a simulated microsecond. On the same settings, x1 of the extracted and the merged netlists agree within 0.2 uV (fast) and 7.1 uV (medium) over the 200 clocks.

On the laid-out integrator1
---------------------------

Once integrator1 was laid out, ``signoff extract signoff/integrator1.toml integrator1`` wrote it as one flat netlist of 1044 device instances, which the merge takes to 436, the same counts as the schematic with its extracted cells. Its decks were written at commit 0684106.

======  ==========  =========  ===========  ===========  ========  ========  ===========
set     netlist     instances  transistors  time points  wall (s)  s per us  memory (MB)
                                            a us
======  ==========  =========  ===========  ===========  ========  ========  ===========
fine    extracted   1044       750          1426         1400.2    6.93      804
fine    merged      436        142          1427         272.3     1.35      185
======  ==========  =========  ===========  ===========  ========  ========  ===========

The merge makes this deck 5.1 times faster, and x1 of the two netlists agrees within 1.8 uV over the 200 clocks. The extracted run took 1319 s of user time in its 1400 s of wall time. The fine set holds x1 within 36.5 uV of the same run at reltol 1e-6 (worst change 5.8 uV a clock, mean drift +0.18 uV a clock), so its tolerances pass on the layout as well. The laid-out integrator follows the ideal integrator within 3.33 mV after 200 clocks (worst change 0.48 mV a clock, mean +15 uV). It differs from the schematic with extracted cells by 50 uV a clock on average, which is the top-level wiring that the schematic does not hold.

The loop deck
-------------

The loop deck adds int2 and the comparator to the merged integrator1, about 100 to 150 instances at the schematic level with m= on the kit's devices, most of them transistors. Scaled by the transistor count (142 now, 90 to 140 more) from the laid-out integrator's 1.35 s a microsecond, the fine set gives about 2.2 s to 2.7 s a microsecond, 5.5 to 6.7 times the 0.4 s target, and one 2000-clock run takes 73 to 89 minutes on one thread. The medium set gives 1.55 s to 1.9 s a microsecond, 3.9 to 4.7 times the target. This estimate holds only the instance count. The comparator's regeneration adds time points at every clock, so the deck will be slower still. The fast set would give about 0.36 s to 0.43 s a microsecond, about at the target, but it fails the convergence check by 537 uV to 692 uV.

Open items
----------

- No set passes the whole check. The fine set passes against ten times tighter tolerances, but no run at a tighter step than 1 ns finishes, and tighter edges change the circuit.
- The check asks the open integrator for 0.5 ppm of the largest step a clock, because x1 sums every clock's error. Whether it should read the change of x1 a clock (within 5.5 uV for the fine set, 15 uV for the medium and 48 uV for the fast) rather than x1 itself is a question for the architecture.
- The loop deck misses 0.4 s a microsecond by five to seven times at the fine settings, before the comparator's time points.
