CI schedule
===========

CI runs ``.ci/run`` on a clean clone: it installs the Debian packages that the flow calls, creates the Python environment and runs ``make check``, which builds every cell, runs the dummy-ring check and the tests, and runs ``signoff run signoff/integrator1.toml`` whole. Each step prints its wall time. The whole run must end within 60 minutes on two cores.

Measured step times
-------------------

A clean clone of commit 81fc288 ran alone under ``taskset -c 0,1`` (two cores) with an empty HOME and no standard input, and passed in 2563 s, 42.7 minutes. The tests run in two processes (pytest-xdist, one test file a process), and signoff runs the spec benches two at a time.

===========  ============  ==================================================================
step         two cores     what runs
===========  ============  ==================================================================
setup        11 s          Python environment from requirements.txt
switches     111 s         switch sizing sweeps at every corner and crossing, netlists, GDS
ota          80 s          gm/ID tables at the CI corners, OTA sizing, netlist and layout
gates        0 s           logic gate netlists and GDS
integrator   5 s           integrator1 netlist and layout
ringcheck    1 s           dummy ring of int1_caps
tests        740 s         pytest in two processes, one ngspice thread each
signoff      1615 s        drc 18 s, lvs and pex 390 s, spec 1603 s, faults 9 s
total        2563 s        42.7 min
===========  ============  ==================================================================

signoff reports lvs and pex each with the time until both were done, and they overlap the start of the spec benches, so the signoff step is about the spec step. The slowest tests are the gain bench's convergence test on the OTA schematic and on the extracted OTA (a listed miss), which share a file and so a process, and the settling bench's convergence test (345 s). On one thread a corner of the gain bench took 354 s to 411 s, of the sndr bench 271 s to 297 s and of the settling bench 69 s to 84 s, so the gain and sndr benches set the spec step.

Test order
----------

A clean clone of commit 1fa6be1 ran alone under ``taskset -c 0,1`` on 2026-12-24 and passed in 3611 s, 11 s over the hour: setup 15 s, switches 148 s, ota 92 s, integrator 3 s, tests 1100 s, signoff 2250 s (spec 2236 s). The host ran the same decks slower than in the run above: a corner of the gain bench took about 520 s and of the sndr bench about 400 s. pytest-xdist hands a process the files with most tests first, so the gain convergence file, with two tests and the longest, came last. The same tests on the same build, run with ``-v`` under ``taskset -c 2,3``, took 894 s, and the process that ran that file (621 s) had 891 s of tests against 505 s in the other. The test step now hands out the files in the order of their names (``--no-loadscope-reorder``), so that file starts among the first.

Lines not yet in the schedule
-----------------------------

The settling bench on the "rc" extraction of integrator1 took 72 minutes at one corner on one thread, against 85 s on the "c" extraction (document integrator1, section Parasitic resistance), so CI extracts integrator1 with parasitics = "c". The 40 mismatch samples and the loop_dc runs are not built. The dropped_c1f_units fault has no [[fault]] entry while spec:sndr fails without it; its run would add a re-extraction of integrator1 and four sndr corners, about 10 minutes on two cores. The loop deck would take about 2.2 s to 2.7 s a simulated us (study Clock time of integrator1), so one 2000-clock run alone would take 73 to 89 minutes on one core, more than the whole budget. The architecture's plan of 27 core-minutes for the two loop runs holds only at 0.4 s a us.
