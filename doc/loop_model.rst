Behavioural loop
================

The behavioural loop is the second-order CRFB modulator of the reference design, stepped clock by clock in numpy. The sndr rows read its SNDR, fed with the measured figures of the extracted integrator1, and miss 90 dB at every CI corner with 72.9 dB to 78.7 dB (the integrator1 datasheet, section SNDR). ``humsig.loop`` builds the loop's ABCD matrix and transfer functions, ``humsig.model`` steps the state equations with the nonidealities of "DAISY: Delta-Sigma Analysis and Synthesis" (section 2.3), and ``humsig.spectrum`` computes the SNDR.

Loop
----

The first integrator delays and the second does not. The states are differential volts over the 1 V reference, and c2 only scales x2 ahead of the one-bit quantizer::

    x1[n+1] = x1[n] + b1 u[n] - a1 v[n]
    x2[n+1] = x2[n] + c1 x1[n+1] - a2 v[n]
    v[n]    = sign(x2[n])

``loop.check`` refuses a realisation whose peak NTF gain lies more than 0.005 from ``h_inf`` of the design file (1.5, the value synthesizeNTF was given). Reading the second integrator as delaying gives a different NTF from the same coefficients, and it is refused.

.. list-table::
   :header-rows: 1

   * - reading
     - NTF peak gain
     - poles
     - zeros
   * - second integrator delay-free (reference)
     - 1.5000
     - 0.6126 +/- 0.2573j
     - 1, 1
   * - both integrators delaying
     - 1.6997, refused
     -
     -

These figures are printed by ``humsig loop designs/reference.toml`` and held by ``tests/test_loop.py``, which also compares the denominator with its hand calculation, z^2 + (c2 (c1 a1 + a2) - 2) z + (1 - c2 a2).

Model
-----

The model steps a batch of runs together, an array of runs by clocks, so that amplitudes, corners and mismatch samples run in one call. Every number of the conditions can be a scalar or one value a run. Each run draws its noise from its own seeded streams, one a source, and finds its place on the gain grid from its own row, so a run reads the same alone as in any batch (``test_batch_equals_single_runs``, ``test_batch_reads_a_node_as_a_single_run``).

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - nonideality
     - entered as
     - conditions file
   * - finite OTA gain
     - The gain curve A(V) against differential output gives the summing-node error e(V), the integral of 1/A from 0 V. Charge conservation at the summing node is V + (1 + (Cin + Cp)/C1f) e(V) = V_old + (1 + Cp/C1f) e(V_old) + (Cin/C1f) s, solved on a 1 mV grid. A flat gain gives the gain and pole error of the integrator.
     - ``[first] gain_table`` or ``gain_db``, ``parasitic_f``
   * - output swing limit
     - Past the ends of the measured curve the gain falls 20 dB every 10 mV, by 300 dB at most, so the output is held softly at the measured range.
     - the ends of ``gain_table``
   * - finite GBW
     - A single pole of time constant tau over the 480 ns phase, with slewing at the given rate first where the step exceeds the slew rate times tau. The first integrator's tau can follow the output (Settling curve, below).
     - ``tau_s``, ``slew_v_per_s``
   * - switch resistance
     - The sampled input keeps exp(-480 ns / (R Cin)) of the previous decision's bottom-plate level.
     - ``[switch] input_ohm``
   * - capacitor mismatch
     - The coefficients come from the capacitors given, a1 = b1 = Cin/C1f (Cin is shared), c1 = C2in/C2f and a2 = C2dac/C2f.
     - ``[capacitors]``
   * - comparator offset and hysteresis
     - At x2. Inside the hysteresis band the previous decision stands.
     - ``[comparator] offset_v``, ``hysteresis_v``
   * - thermal noise
     - 4kT/Cin a clock at the first integrator's input (two phases and two sides), with the OTA's input noise added in power, and 4kT(C2in + C2dac)/C2f^2 at x2.
     - ``[noise] temp_k``, ``ota_noise_v``

The second integrator takes the same gain and settling keys under ``[second]``. A conditions file that leaves a key out leaves that nonideality off, and unknown sections or keys, a garbled gain table and values outside plausible ranges (capacitors 1 fF to 100 pF, 200 K to 450 K, gains -40 dB to 160 dB, outputs within +/-4 V, and so on) are refused before anything runs or is written, so that a value in the wrong unit does not pass. The gain table is a CSV file with the columns ``vout_v`` and ``gain_db``, ``vout_v`` rising strictly and holding 0 V inside. ``tests/cases/loop/conditions.toml`` is an example with a nonideality of each kind.

Residual table
--------------

The sndr bench enters the first integrator as the OTA's measured gain curve together with a residual table measured on the extracted integrator1 (``humsig.residual.ResidualTable``, given as ``Conditions.table``). Each cell holds the measured end of one p2 less the end that the model gives with the gain curve alone, indexed by the ideal end (start plus step) and the step a1 (u - v). Each clock the model steps the gain curve as above and adds the table's residual at that clock's ideal end and step::

    x1[n+1] = step_curve(x1[n], b1 u[n] - a1 v[n]) + residual(x1[n] + a1 (u[n] - v[n]), a1 (u[n] - v[n]))

The table is read along straight lines on both axes, and beyond the outermost ends and steps the outermost cell is held. Cells whose start lies beyond the reach of +/-1.46 V are not measured, and each takes the value of the nearest measured end of its own step, so that every step's outermost measured end is held beyond it (finding B8).

The walk of the extracted integrator1 also finds a share of the previous clock's decision in each clock's end, which no cell of end and step can hold (finding B7). ``Conditions.memory_v`` adds it::

    x1[n+1] = ... + memory v[n-1]

with v = +1 before the first clock. The loop shapes it like a delayed part of the feedback, so it moves the SNDR little (``test_memory_of_the_previous_decision``). The run counts the clocks whose ideal end fell outside the table's ends (``Run.outside``). Because the table stands for the settling and slewing of the first integrator, a settling time constant or a slew rate under ``first`` is refused beside it, while the gain curve is expected. A batch can take one table for every run or a list of one a run, and the tables of one batch must share their ends and steps. The batch reads their cells itself, by the same rule as ``ResidualTable.residual``, because a call of that method costs several clocks of the loop (``test_batch_reads_the_tables_by_their_own_rule``).

An ideal integrator clipped at 1.5 V, just past the loop's reach, reads the ideal loop's 101.82 dB through its table, and one clipped at 1.4 V reads 43.9 dB (``test_ideal_integrator_through_the_table``). The model tests of finding V2 of the design review hold the method on finite gain and on slewing, and are listed under Figures.

Settling curve
--------------

The first integrator's settling time constant can also follow the output (``model.SettlingCurve``). The curve gives tau against the size of the output, read at the end that each clock settles to after the gain curve, along straight lines and held beyond its ends, and the slew rate stays one number. Outputs must rise strictly from at least 0 V to at most 4 V, and time constants outside 1 ps to 10 us are refused as a unit slip. The plain loop of the benchmark refuses a settling curve.

Figures of one run
------------------

``model.loop_figures`` runs the design's own tone once with a fixed seed, drops the start-up clocks and returns ``sndr_psd_db``, ``sndr_fit_db``, ``hd3_dbc``, the fitted ``dc``, the peak |x1| over the kept clocks in volts and the count of clocks outside the table. A record that is not a whole number of input periods is refused before the run. On one core of this machine a run of 102 000 clocks took 1.2 s of processor time for the ideal loop, 3.0 s with the 51 dB edge curve and 4.3 s with that curve, a residual table, kT/C, OTA noise and the switch resistance (2.0 s, 5.2 s and 8.7 s of wall-clock time on a core shared with other runs). A single run reads its table in plain floats, which gives exactly the batch's values at a fraction of the cost.

Record and SNDR
---------------

A 300 Hz input at -3 dBFS is simulated for 102 000 clocks and the first 2 000 are dropped, which leaves exactly 30 periods, as in the synthesis code of "Behavioral Simulation of a Second Order Discrete Time Delta-Sigma ADC Using CppSim" (Appendix A). ``humsig.spectrum`` refuses a record that is not a whole number of input periods to within 1e-9, because a Hann window on 2^17 clocks (39.32 periods) leaks enough of the tone to cap the figure.

The PSD method follows Appendix B of that document: a periodic Hann window, the tone's bin and its neighbours above a 4.1th of the peak as signal, and the other bins below fs/(2 OSR), DC included, as noise. The sine fit is a Hann-weighted least-squares fit of a sine and DC at the input frequency, and its in-band noise is the power of the residual below fs/(2 OSR), normalised so that white noise of variance s^2 reads s^2/OSR. The tone must be the largest in-band bin, and ``hd3_dbc`` is the third harmonic's bin against the tone's.

DC counts as in-band noise in both methods, as in Appendix B, and its doubled one-sided sum over-counts it, so that a DC of d reads (5/3) d^2. A DC of 12.2 uV referred to the input alone reads 90 dB under the -3 dBFS tone (``test_dc_counts_as_noise``). The fitted DC is printed as ``dc`` beside the figures, so that an offset reaching the loop can be told from noise.

Figures
-------

.. list-table::
   :header-rows: 1

   * - run
     - sndr_psd_db
     - sndr_fit_db
     - hd3_dbc
     - peak x1
     - peak x2
   * - ideal loop
     - 101.82
     - 101.82
     - -102.1
     - 1.459
     - 0.843
   * - kT/C of Cin at 300 K, seed 1
     - 97.48
     - 97.47
     - -101.7
     - 1.464
     - 0.843
   * - the nonidealities of ``tests/cases/loop/conditions.toml``
     - 98.67
     - 98.66
     - -110.5
     - 1.457
     - 0.841

The first two rows are printed by ``make`` (``humsig loop designs/reference.toml``), the third by ``humsig loop designs/reference.toml --conditions tests/cases/loop/conditions.toml``. The reference document reads 102 dB with the third harmonic 102.3 dB below the tone for the ideal loop (section C) and 98.4 dB with kT/C noise in CppSim (Plotting Time-Domain Results, section B). Over eight seeds at 300 K the model reads 97.85 dB on average, 97.48 dB to 98.90 dB (``pytest -s tests/test_model.py -k ktc_against``), against the 97.9 dB that 102 dB and the 100 dB of kT/C give together. In the ideal loop |x1| exceeds 0.71 in 37.0 % of the clocks and 1.1 in 9.6 % (``test_ideal_states``). The ideal loop and kT/C leave the 98 dB stretch row of sndr no margin.

The residual table is held on three model integrators (``pytest -s tests/test_model_v2.py``, finding V2 of the design review). Each is walked through the sndr bench's plan of clocks (``humsig.benches.sndr.walk``) and its table is built over its gain curve alone (``humsig.benches.sndr.table``). The loop then runs the curve with the table against the integrator stepped directly, with no noise, and the two must agree within 0.5 dB. All have 0.35 pF on the summing node. The slewing integrator settles with 27 ns to 0.73 V, rising along a straight line to 43 ns at 1.46 V, and slews at 2.9 V/us, so a 0.83 V step into 1.46 V settles to 0.1 % in 458.7 ns.

.. list-table::
   :header-rows: 1

   * - integrator
     - directly (dB)
     - through its table (dB)
     - hd3 directly and through the table (dBc)
   * - flat 60 dB
     - 101.93
     - 101.93
     - -102.1, -102.1
   * - 84 dB falling to 51 dB at +/-1.46 V
     - 97.77
     - 97.77
     - -97.9, -97.9
   * - flat 84 dB, slewing, 27 ns to 43 ns
     - 89.47
     - 91.45, a listed miss
     - -89.4, -91.5

The tables of the two finite-gain integrators hold nothing, since the curve explains the whole clock. The slewing integrator's table holds 504 uV at the edge cells of the largest step and 32 uV at the next step, and its straight lines between those steps miss the error's exponential rise, so the loop reads 1.98 dB high through it (``pytest -s tests/test_model_v2.py``). The ideal end of 1 to 4 clocks of each run lies a few hundred uV past 1.46 V and takes the outermost cells.

Hand calculations
-----------------

Each nonideality is compared at one point with a hand calculation, close enough to catch a factor of two or a wrong sign. The measured values are printed by ``pytest -s tests/test_model.py``.

.. list-table::
   :header-rows: 1
   :widths: 20 48 32

   * - nonideality
     - case and hand calculation
     - test
   * - finite gain
     - A = 1000, Cin/C1f = 0.4852, Cp/C1f = 0.1. 0.5 V leaks to 0.5 (1 + 1.1e-3)/(1 + 1.5852e-3), 0.24 mV a clock, and a 0.2 V step reaches 0.2/(1 + 1.5852e-3), both within 1 nV.
     - ``test_finite_gain_pole_and_gain_error``
   * - gain curve
     - 80 dB to 0.5 V falling to 40 dB at 1 V: e(1 V) = 0.5e-4 + 1e-4 x 99/(4 ln 10) = 1.1249 mV, within 0.1 %.
     - ``test_summing_error_hand_integral``
   * - swing limit
     - Flat 60 dB to 1.5 V. A step that lands at 1.489 V follows the finite-gain formula within 1 nV, one that would land at 1.549 V stops at least 10 mV short of it, and a 2 V step ends below 1.56 V.
     - ``test_soft_limit_starts_at_the_measured_edge``
   * - finite GBW
     - tau = 200 ns leaves exp(-2.4) of the step. With tau = 40 ns a 0.8 V step reaches 0.48 V at 1 V/us, 0.8 - 0.16 exp(-8) V at 4 V/us, and settles linearly at 40 V/us, in both directions.
     - ``test_linear_settling``, ``test_slewing``
   * - switch resistance
     - 100 kohm with Cin samples 0.3 V from the previous decision's level, 0.3 + 0.7 exp(-480 ns/(100 kohm x Cin)) V from +1 V, over three clocks in which the decision changes, to 1e-9.
     - ``test_incomplete_sampling``
   * - capacitor mismatch
     - Cin 1 % high and C2dac 2 % low: 400 ideal clocks follow the ABCD matrix of the realised coefficients to 1e-12.
     - ``test_mismatch_follows_the_abcd_matrix``
   * - comparator offset
     - 50 mV of offset moves the mean of x2 by 50.3 mV (limit 45 mV to 55 mV) with a DC input of 0.1.
     - ``test_comparator_offset_moves_x2``
   * - comparator hysteresis
     - 20 mV of hysteresis: the decision changes at 11 mV and holds at 9 mV, from either side.
     - ``test_hysteresis``
   * - kT/C noise
     - Every capacitor a hundred times smaller: 2.39e-9 V2 in band against 4kT/(Cin OSR) = 2.50e-9 V2, eight seeds, limit 10 %.
     - ``test_ktc_hand_calculation``
   * - OTA noise
     - 1 mV rms a clock: 2.04e-9 V2 in band against 1e-6/500 = 2.00e-9 V2, eight seeds, limit 10 %.
     - ``test_ota_noise_hand_calculation``
   * - settling curve
     - 27 ns to 0.73 V rising to 43 ns at 1.46 V, 2.9 V/us. A 0.83 V step into 1.46 V slews for 243.2 ns and leaves 124.7 mV exp(-5.507) = 0.506 mV, within 0.2 %. Each clock reads the fixed time constant of its settled end, 27 ns, 35 ns and 43 ns, and 43 ns past the edge.
     - ``test_settling_curve_hand_value``, ``test_settling_curve_at_the_settled_end``
   * - residual table
     - One clock from 0 V with a flat 60 dB curve and a table of end x step x 1e-3, which straight lines read exactly: the curve's own end plus step^2 x 1e-3, within 1e-12 V. An ideal integrator clipped at 1.5 V reads the ideal loop's 101.82 dB through its table (limit 0.5 dB).
     - ``test_table_adds_to_the_gain_curve``, ``test_ideal_integrator_through_the_table``

``tests/test_benchmark.py`` also steps every nonideality in a plain Python loop, one run and one clock at a time, and requires the same bitstream as the batched model over 4 000 clocks and three runs.

Studies
-------

Both studies run the reference capacitors with kT/C of Cin at 300 K, 0.35 pF on each summing node for the array, the input pair and the switches, and four noise seeds a row. Every row runs the same seeds, and the table gives the mean, the least seed and the largest |x1|. The gain curve is flat to +/-0.73 V and falls in dB along a straight line to its edge value at +/-1.46 V and on to +/-1.5 V, where the soft limit takes over. The tables are written by ``make studies``.

SNDR against the OTA gain at +/-1.46 V, with 84 dB at mid-swing (finding R1 of the design review):

.. include:: studies/edge_gain.rst

The 90 dB row fails below about 43 dB at the edge. With 51 dB at the edge this model reads 95.8 dB, where finding R1 read 87.8 dB with a loop model of its own, so the margin depends on the shape of the curve between mid-swing and the edge, and the sndr bench must take the measured curve. Between 55 dB and 70 dB the compression at the edge cancels part of the loop's own third harmonic (-117.7 dBc at 65 dB against -102.1 dBc with a flat 84 dB), which lifts the figure above the flat curve's 97.7 dB. That lift is a property of this curve, not margin.

SNDR against the number of C1f units dropped, on the curve with 60 dB at the edge (finding R5):

.. include:: studies/c1f_drop.rst

Because Cin is shared, dropping units raises a1 and b1 together. The STF stays near one, but the NTF poles move, and the NTF peak gain rises to 1.517 at 8 units, 1.525 at 10 and 1.557 at 16, which ``loop.check`` would refuse (``test_dropped_c1f_units_move_the_ntf`` in ``tests/test_loop.py``). The figure holds while x1 stays inside the curve. Past 1.5 V the soft limit takes x1, and the figure falls from 97.2 dB at 8 units to 89.9 dB at 10 and 83.6 dB at 12. The dropped_c1f_units fault must drop a count that fails with room on the measured curves at every CI corner, so it waits for the gain bench.

Benchmark
---------

``humsig benchmark designs/reference.toml`` times one 102 000-clock run and a batch of 40 with every nonideality on (the conditions of ``benchmark.every_nonideality``: the 60 dB edge curve, tau 43 ns and 10 V/us, a 60 dB second integrator with tau 20 ns, 10 mV offset and 5 mV hysteresis, kT/C at 300 K, 50 uV of OTA noise, 1 kohm, 0.1 % capacitor spread), each against the plain Python loop on the same batch in the same run, and requires both to give the same bitstream.

.. list-table::
   :header-rows: 1

   * - runs
     - batched (clocks a second)
     - plain loop (clocks a second)
     - batched / plain
   * - 1
     - 11 828
     - 204 339
     - 0.06
   * - 40
     - 275 258
     - 184 100
     - 1.50

A clock of the batched model takes about 85 us for one run and 145 us for forty, where the plain loop takes about 5 us a run, so the batch is faster only past about 20 runs. The figures are wall-clock rates on one core of this machine and vary with its load: the run before this one gave 1.76 at 40 runs and 0.07 at one.

Not modelled
------------

The model leaves out clock jitter, reference settling apart from the integrator's own settling, flicker noise and the chopper, and the residue of incomplete settling that the OTA still transfers during the next phase. The comparator is the sign of x2 with offset and hysteresis, not the comparator schematic.
