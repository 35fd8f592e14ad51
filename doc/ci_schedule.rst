CI schedule
===========

CI runs ``.ci/run`` on a clean clone: it installs the Debian packages that the flow calls, creates the Python environment and runs ``make check``, which builds every cell, runs the dummy-ring check and the tests, and runs ``signoff run signoff/integrator1.toml`` whole. Each step prints its wall time. The whole run must end within 60 minutes on two cores.

Measured step times
-------------------

Two clean clones of commit 912a1c5 ran side by side with an empty HOME, one under ``taskset -c 6,7`` (two cores) and one under ``taskset -c 1-5`` (five cores), while a single-threaded ngspice run held core 0. The test step of that commit failed on one test (the gain bench's convergence on the OTA schematic, mended in commit 8d943b9), so ``make signoff`` was run in each clone straight after, on the same cores, for the signoff step's time.

===========  ============  ============  ==================================================================
step         two cores     five cores    what runs
===========  ============  ============  ==================================================================
setup        11 s          11 s          Python environment from requirements.txt
switches     109 s         111 s         switch sizing sweeps at every corner and crossing, netlists, GDS
ota          73 s          58 s          gm/ID tables at the CI corners, OTA sizing, netlist and layout
gates        0 s           0 s           logic gate netlists and GDS
integrator   3 s           3 s           integrator1 netlist and layout
ringcheck    1 s           0 s           dummy ring of int1_caps
tests        805 s         799 s         pytest, one process, one ngspice thread at a time
signoff      997 s         416 s         drc 15 s, lvs 18 s, pex 18 s, spec 984 s, faults 11 s (two cores)
total        1999 s        1398 s        33.3 min and 23.3 min
===========  ============  ============  ==================================================================

The tests run one after the other, so they take the same time on any number of cores. The slowest are the settling bench's convergence test (234 s to 240 s, half the walk at tt on the schematic at two settings), the gain bench's convergence test on the extracted OTA (170 s, a listed miss) and on the schematic (96 s), and the stability deck at tt (54 s). signoff runs the spec benches side by side, so the spec step shrinks with cores: the gain bench takes about 5 minutes a corner and the settling bench about 100 s a corner on one thread.

Lines not yet in the schedule
-----------------------------

The settling bench on the "rc" extraction of integrator1 took 72 minutes at one corner on one thread, against 85 s on the "c" extraction (document integrator1, section Parasitic resistance), so CI extracts integrator1 with parasitics = "c". The sndr walk, the 40 mismatch samples, the loop_dc runs and the dropped_c1f_units fault are not built. The loop deck would take about 2.2 s to 2.7 s a simulated us (study Clock time of integrator1), so one 2000-clock run alone would take 73 to 89 minutes on one core, more than the whole budget. The architecture's plan of 27 core-minutes for the two loop runs holds only at 0.4 s a us.
