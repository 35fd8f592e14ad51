Design review
=============

The architecture of integrator1 went through a design review before design work began, worked from the requirements and the architecture alone, with concrete cases at the worst corner. A second reading of the architecture and the specification added cases S1 to S3, a review of the changed architecture added T1 to T5, building the capacitor array added B1 and B2, a review of the built behavioural loop, from the requirements, the architecture and its code, added M1 to M9, and a review of the sized OTA, from the requirements, the architecture and its netlist, added O1 to O5, with O6 to O9 from the check of their fixes. A review of the sized and drawn switches, from the requirements, the architecture, the sizes and the extracted cells, added W1 to W8, and a review of the drawn OTA in 4 um fingers, from the requirements, the architecture, the layout and its extracted netlist, added X1 to X5. Building the resistor generator added B3, and the crossings run of the extracted OTA B4. A review of the assembled integrator1, from the requirements, the architecture and its extracted netlist, added I1 to I7, and its settling bench B5. Building the sndr bench added B6 to B8, and a review of its method V6 to V11. Each finding below keeps its failing case, its severity, the fix taken into the design and the test or run that covers it. Where the covering part is not built yet, the row of ``signoff/pending`` that keeps it open is named.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At -3 dBFS x1 reaches +/-1.46 V differential, 65 mV from each rail at 1.6 V, where a class-A second stage gives only 4 dB to 6 dB. A loop with 84 dB at mid-swing and 51 dB at the edge reads 87.8 dB, so sndr fails at ss_hot while ota_gain (held over +/-0.71 V) passes.
     - high
     - The OTA is sized for at least 60 dB at +/-1.46 V and 1.6 V, with at least 55 dB from the first stage. The gain bench measures gain against output out to +/-1.5 V at every corner and the model takes the whole curve. The ota_gain row is unchanged.
     - The behavioural loop takes a gain curve with a soft limit past its ends. Its study (``make studies``, in ``doc/loop_model.rst``) reads 88.0 dB with 40 dB at the edge and 95.8 dB with 51 dB, so the figure hangs on the shape of the measured curve. Not built yet: ``integrator1:spec:ota_gain``, ``integrator1:spec:sndr`` and ``integrator1:spec:sndr_fit``.
   * - R2
     - A Hann-windowed PSD of 2^17 clocks holds 39.32 periods of 300 Hz. The leakage of a bare tone caps the in-band figure between 43.7 dB and 82.5 dB, so sndr fails for any design and the two SNDR methods disagree.
     - high
     - The record is 100 000 clocks after 2 000 start-up clocks (30 periods), and the spectrum code refuses a record that is not a whole number of periods.
     - ``tests/test_spectrum.py`` refuses a record of 2^17 clocks and one of 100 001 clocks, and reads a bare tone above 200 dB. ``tests/test_model.py`` reads the ideal loop at 101.8 dB on the 100 000-clock record, PSD and sine fit within 1 dB. The sndr rows themselves are still pending (``integrator1:spec:sndr``).
   * - R3
     - A single-stage slew model understated settling. A Miller stage slews at I/Cc, and the C1f kick adds about 0.53 V the wrong way, so the slow side slews about 0.94 V. With a 55 ns time constant a macro-model settles in 448 ns to 516 ns.
     - high
     - The OTA targets about 10 MHz at the load, a time constant of at most 43 ns and at least 65 degrees of phase margin, with the pull-up sized for (C_L + Cc) times the slew rate.
     - The OTA is sized for a loop time constant of at most 43 ns at the swing edge at every CI corner at 1.6 V, and its second stage for (C_L + Cc) times the slew rate (``humsig ota``). The stability bench reads a loop crossover of 3.75 MHz at ss_hot with the output at +/-1.46 V (a 42.4 ns time constant) and a phase margin of at least 86.1 degrees at every CI corner, and the step bench settles in 290 ns at most (``signoff sim signoff/characterise.toml ota_stability`` and ``ota_step --schematic``, table in ``doc/ota.rst``). These run on the OTA's schematic. ``integrator1:spec:settling`` stays open until integrator1 is built.
   * - R4
     - Halving the input-pair width at fixed current costs 6 % to 29 % of gm1, so gain falls at most 3 dB and settling grows less than the 20 % margin. A fault entry names one row, so it cannot name either.
     - high
     - The OTA sizing predicts both rows with the halved pair at every CI corner. The fault names the row the prediction moves past its limit, or stays in as a listed miss with its figures. The margins are not trimmed.
     - The sizing predicts the halved pair at every CI corner at 1.6 V (``make studies``, ``doc/studies/half_input_pair.rst``). No row moves past its limit, the worst being ss_hot with 101 dB of gain against 60 dB and 379 ns of settling against 500 ns, so no fault entry can catch it. The patch is ``tests/faults/half_input_pair.patch``, and the case stays in as the listed miss ``test_half_input_pair_moves_a_row_past_its_limit`` in ``tests/test_ota.py``, named in ``release:fault_half_input_pair``.
   * - R5
     - Cin is shared, so dropping C1f units scales a1 and b1 together. Dropping 2 to 34 of 68 units without a swing limit reads 98.2 dB to 98.9 dB. With a limit, 8 units read 98.0 dB and 10 read 89.9 dB.
     - medium
     - The fault drops the count that the model predicts to fail with room at every CI corner, and the catch comes through the swing limit. The datasheet prints SNDR against units dropped.
     - The study of units dropped (``make studies``, in ``doc/loop_model.rst``) reads 97.2 dB at 8 units, 89.9 dB at 10 and 83.6 dB at 12 on a curve with 60 dB at the edge. Not built yet: ``release:fault_dropped_c1f_units``, which waits for the measured curves at every CI corner.
   * - R6
     - ss at -40 C and 1.6 V was no CI corner. The 4/8 um input gate has 268 kohm at 0.9 V there (355 ns with Cin), so a gate eight times too small passed CI. An input pair at 0.35 V leaves its tail 35 mV at sf, -40 C and 1.6 V.
     - high
     - ss_cold is a locked corner, and sf and fs at -40 C and ff at 125 C, all at 1.6 V, are crossings. The input gate is sized for R times Cin of at most 45 ns at every corner, and the input pair for a source-gate voltage of at most 1.10 V at sf, -40 C.
     - ss_cold runs in every signoff run. The ratio bench of int1_caps runs there today. The rest is not built yet: ``release:crossings``.
   * - R7
     - The loop_dc mean is set by b1/a1, which is 1 by construction. Halving C1f or C2in or doubling C2dac moves it by at most 0.001 against the 0.005 limit.
     - medium
     - loop_dc reports the absolute difference of the means, and the loop_states row holds the rms of x1 and x2 within 15 % of the model.
     - Not built yet: ``integrator1:spec:loop_dc`` and ``integrator1:spec:loop_states``.
   * - R8
     - CI did not close on 2 cores. Forty samples twenty deep took 32 minutes, benches about 20, faults at least 24 and serial steps 13, about 97 minutes against 60.
     - medium
     - The budget is kept in core-minutes from measured step times, with a short mismatch deck, faults that rebuild only the cell they touch, and the wall time of each step printed by CI.
     - CI prints the wall time of each step. The budget can only close once the benches exist.
   * - R9
     - The ideal loop reaches 102.0 dB and the kT/C noise of 1.325 pF gives 100 dB, together 97.9 dB at 27 C and 97.3 dB at 125 C before OTA noise. The 98 dB stretch row has no margin.
     - low
     - None, because Cin and the coefficients are fixed. OTA noise is budgeted against the 90 dB row and the stretch row is printed as measured.
     - The behavioural loop reads the ideal loop at 101.8 dB (third harmonic 102.1 dB below the tone) and with kT/C of Cin at 97.85 dB, the mean of eight seeds at 300 K (``tests/test_model.py``). Not built yet: ``release:sndr_stretch``.
   * - S1
     - Settling measured against the end of p2 cannot fail. With a 100 ns time constant the output is still 0.82 % from its true final value at 480 ns, but it enters the 0.1 % band of its own 480 ns value at 468 ns, inside the 500 ns limit. The settling half of mc_yield and the half_input_pair fault are blind in the same way.
     - high
     - The settling and mismatch benches hold p2 for at least 2 us, take the final value from its end and report the time from the start of p2 to the 0.1 % band.
     - The OTA's step bench (``benches/ota_step.sp``) holds p2 for 2 us, reads the final value 30 ns before the edge that ends it and times the 0.1 % band from the start of the phase. Its tests in ``tests/test_ota_benches.py`` hold the band rule on synthetic steps. Not built yet: ``integrator1:spec:settling`` and ``integrator1:spec:mc_yield``, whose pending reasons carry the rule.
   * - S2
     - The summing node is driven below vss at the start of p2. The largest bottom-plate step is 0.85 V per side, and charge sharing over Cin, C1f and 0.2 pF of parasitics moves the summing node by 0.26 V from the bottom plate alone and by 0.61 V with the 0.53 V output kick, so one side falls from 0.3 V to -0.31 V. The off switches to vcm_in and the input chopper then conduct, and 11 nA for 100 ns already loses 0.1 % of the packet. No row sees it.
     - high
     - The first fix, keeping the node above vss by a fixed vcm_in, cannot work, since holding the dip to 0.3 V would need more than 13 pF on each output. vcm_in now comes from a replica of the input pair (VDD less its source-gate voltage less 0.2 V), which keeps the dipping node at +0.16 V at ss_hot and +0.19 V at ff, 125 C and 1.6 V. At -40 C it still dips to about -0.2 V, where an off switch carries 2 pA to 8 pA. Only NMOS devices touch the summing nodes and Cin top plates, and the first integrator enters the model as its gain curve with a residual table measured on the extracted integrator, so that charge lost reaches the sndr rows.
     - vcm_in comes from the replica in the bias cell of int1_ota: 0.320 V at ss_cold, 0.629 V at ss_hot and 1.08 V at fs, 125 C and 1.95 V predicted by the sizing, with the sizing against an ngspice operating point within 25 mV at ss_cold and against a hand calculation within 2 mV at tt (``tests/test_ota.py``). The only switches of the OTA on a summing node are NMOS devices (``test_every_switch_on_a_summing_node_is_an_nmos``). The model takes the residual table (``humsig.residual.ResidualTable``, see M1). Not built yet: the switches and the sndr bench that measures the table, ``integrator1:spec:sndr``, ``integrator1:spec:settling`` and ``integrator1:spec:loop_states``.
   * - S3
     - Settling is not measured at the swing edge. At the signal peak x1 averages 0.89 V, so the largest step ends near 1.30 V to 1.47 V, where the second stage gives 4 dB to 6 dB and the Miller bandwidth falls to 0.61 to 0.67 of its mid-swing value. The 43 ns time constant becomes 65 ns to 70 ns and 0.1 % takes 450 ns to 480 ns before slewing.
     - high
     - The OTA is sized for a loop time constant of at most 43 ns on a step that ends at +/-1.46 V differential, about 1.6 times the mid-swing gm1/Cc. The settling bench also steps into +1.46 V and -1.46 V, the row is held to the slowest step, and the residual table carries settling against x1 into the model.
     - The OTA is sized at the swing edge (R3), and the step bench steps from +/-0.63 V into +/-1.46 V and back at every CI corner: 290 ns into the edge at ss_hot, the slowest step (``doc/ota.rst``). Not built yet: ``integrator1:spec:settling``, and the residual table of the sndr bench.
   * - T1
     - A table of the first integrator's output change on a 5 by 7 grid holds entries the loop never reaches, and interpolation spreads them over 18 % of the clocks. An ideal integrator clipped at 1.5 V reads 102.2 dB stepped directly and 50.5 dB through such a table.
     - high
     - The table holds the deviation from the ideal change a1 s, indexed by the ideal end output and the step, measured only where the start lies within the loop's reach, and the other entries take the nearest measured deviation.
     - ``test_ideal_integrator_through_the_table`` in ``tests/test_model.py``, now on the residual table that replaced the deviation table (M1): an ideal integrator clipped at 1.5 V reads 101.82 dB through its table, the ideal loop's figure (limit 0.5 dB), and one clipped at 1.4 V reads 43.9 dB. The sndr bench that measures the table is not built yet (``integrator1:spec:sndr``).
   * - T2
     - rst shorted C1f, so the summing nodes sat at vcm_out = 0.8 V. At ss, -40 C and 1.6 V the pair then carries 36 nA of its 19 uA, the common mode returns to vcm_in by only 30 % a clock, and the first p2 after reset cannot settle.
     - high
     - rst ties the summing nodes to vcm_in through NMOS switches and the outputs to vcm_out through transmission gates, with no switch across C1f. The benches print the summing-node common mode at the start of each measured p2 and fail beyond 20 mV from vcm_in.
     - int1_ota takes rst, which shorts its first-stage outputs and presets its CMFB node (finding O3). The step bench ties the summing nodes to vcm_in and the outputs to vcm_out during reset, with nothing across C1f, and fails when the summing-node common mode at the start of a measured step is more than 20 mV from vcm_in; the CI corners read 5.1 mV at most. Not built yet: the reset switches of integrator1 and ``integrator1:spec:settling``.
   * - T3
     - The new runs were not budgeted. At about 22 s a simulated clock, a 5 by 7 table at four corners costs 50 core-minutes, the 2 us p2 raises mismatch to about 75, and dropped_c1f_units reruns the table, about 245 core-minutes against 60 minutes on 2 cores.
     - high
     - The clock time of the extracted integrator1 is measured first and the budget redone from it. The table holds only reachable cells started from initial conditions, at most 40 a corner, and is thinned before any sample or fault is dropped.
     - Not built yet: the budget is redone when integrator1 is assembled. CI prints the wall time of each step.
   * - T4
     - A band of 0.1 % of the final value is 0.18 % of a step from 0.63 V into 1.46 V. An edge step with 160 ns of slewing and a 52 ns time constant reaches 0.1 % of its step at 519 ns but enters that band at 490 ns, and passes.
     - medium
     - The band is 0.1 % of the step, the output at the end of the 2 us p2 less the output at its start.
     - The step bench's band is 0.1 % of the step. ``tests/test_ota_benches.py`` holds it with a step from 0.63 V into 1.46 V that a band of 0.1 % of the final value would pass. Not built yet: ``integrator1:spec:settling``.
   * - T5
     - In fs the pfet is fast and the nfet slow, so vcm_in reaches 1.06 V at 125 C and 1.95 V (0.28 V at sf, -40 C, 1.6 V). A 1/0.15 NMOS passing it has 26.6 kohm there and, as the p2 switch, puts a pole at 6.4 MHz beside the 6 MHz crossover. No corner or crossing held fs at 125 C.
     - medium
     - The switches are sized over 0.28 V to 1.06 V, the p2 switch for a pole above 30 MHz there, and fs at 125 C at 1.6 V and 1.95 V joins the crossings.
     - vcm_in reaches 1.08 V at fs, 125 C and 1.95 V and 0.309 V at sf, -40 C and 1.6 V in the sizing's prediction (``doc/studies/ota_prediction.rst``). The switch bench measures every summing-node switch up to the corner's summing-node level (finding W1), and the row p2_pole holds the p2 switch's pole at 30 MHz or more: 33.0 MHz at fs, 125 C and 1.95 V (``doc/switches.rst``).
   * - B1
     - Found while building int1_caps. The planned 5.82 um pitch holds only the KLayout deck's 1.2 um between bottom plates. Magic's rules ask 1.34 um from capm to unrelated met3, and a summing-node bus on met4 between rows needs its own room beside the pads of the other side.
     - medium
     - The units sit on 6.66 um by 6.46 um. With its trunks the cell measures 12 134 um2 (the report of ``humsig caps`` in ``make``), where 13 by 21 units on the planned pitch take 9 250 um2 without trunks (a hand calculation, 21 x 5.82 um by 13 x 5.82 um). The cell takes about a tenth of the 120 000 um2 that the area row allows the whole integrator.
     - drc of int1_caps in ``signoff run``; the area row of the whole integrator1 is met there (76,111 um2).
   * - B2
     - Found in the extraction of int1_caps at tt, in the signoff run of ``make check``. Each summing node carries 56 fF to vss and substrate and 70 fF to the other summing node, about 0.2 pF in the differential half circuit, which uses all of the 0.2 pF of input parasitics allowed for in the feedback factor before the input pair and the switches add theirs. Each OTA output carries about 0.46 pF of array wiring. With the Cin top plates on met5 lines of their own (topp, topn), each summing node and its top plate carry about 0.3 pF in the half circuit, and the review's ac runs of the extracted integrator1 read a feedback factor of 0.606 at tt (section integrator1 assembly).
     - medium
     - None in the array, whose buses are already at minimum width. The OTA is sized with these extracted loads added to its own input and switch capacitance, so the feedback factor falls below 0.64 and the loop time constant is taken at the lower value.
     - Not built yet: ``integrator1:spec:settling``, held on the extracted array once the OTA and integrator1 exist.

Behavioural loop
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - A transfer table measured on the model's own finite-gain integrator does not read what that integrator reads directly: flat 60 dB reads 101.93 dB directly and 100.31 dB through its table, and the 51 dB edge curve 97.77 dB against 96.59 dB. A visited cell near the loop's reach takes a corner filled from the nearest measured end, and across a step cell the start moves by a1 times the step, where the gain curve bends.
     - high
     - A straight-line fill along the end axis was tried first, which reads flat gains exactly but moves the curved case further off on a denser end grid, so it was not taken. The deviation table (``model.TransferTable``) and its tests were then removed, because the residual table over the OTA's gain curve replaced it, and the model tests of finding V2 now cover the method.
     - ``tests/test_model_v2.py``: ``test_finite_gain_through_its_residual_table`` reads 101.93 dB through the table and directly for flat 60 dB, and 97.77 dB both ways for the 51 dB edge curve. ``test_slewing_integrator_through_its_residual_table`` is a listed miss (xfail, strict): the slewing integrator reads 91.45 dB through its table against 89.47 dB directly (finding V10). The reason of ``integrator1:spec:sndr``.
   * - M2
     - DC counts as in-band noise, as in Appendix B of the reference, and the doubled one-sided sum counts it 5/3 times. 12.2 uV referred to the input alone reads 90 dB, and the 50 uV of the chopped offset stretch row would cap the figure at 77.8 dB (a hand calculation, 0.25 V2 over 5/3 of (50 uV)^2).
     - high
     - None in the spectrum, which computes the SNDR as the reference does. The fitted DC is printed as ``dc`` beside both figures, so that a DC that reaches the loop through a measured table can be told from noise.
     - ``test_dc_counts_as_noise`` in ``tests/test_spectrum.py``.
   * - M3
     - The incomplete-sampling test checked only the first clock, where the starting decision and the first decision are both +1, so a model that took the bottom plate at this clock's decision passed.
     - medium
     - The test follows three clocks in which the decision changes.
     - ``test_incomplete_sampling``.
   * - M4
     - A conditions file with capacitors in pF, a temperature in C and a gain table in mV ran and read 101.73 dB (a scratch run of the review, outside the project).
     - medium
     - Plausible ranges for every number of a conditions file, and for the gain curve's gain and output.
     - ``test_ranges_either_side`` and ``test_unit_slips_are_refused`` in ``tests/test_conditions.py``.
   * - M5
     - A reachable table entry that came back NaN or inf was marked unmeasured and filled without a word.
     - medium
     - The reachable entries are the measured mask, so a failed one stops the table.
     - ``test_table_entry_that_failed``.
   * - M6
     - The loop datasheet said that dropping C1f units leaves the NTF alone. a1 enters the NTF denominator through c2 c1 a1, and the peak gain rises to 1.517 at 8 units and 1.557 at 16 (``test_dropped_c1f_units_move_the_ntf``). The architecture says the same in its section on faults, which the project cannot change.
     - low
     - The datasheet gives the moved NTF.
     - ``doc/loop_model.rst``, section Studies.
   * - M7
     - A run in a batch found its place on the gain grid through a lifted array whose rounding (9e-13 V at run 39 of 40, the spacing of float64 at that run's lift) could put a charge just past a node into the wrong segment, so a run did not read the same alone and in a batch by construction.
     - low
     - The segment is settled on the run's own row after the lifted search, in the model and in the plain loop alike.
     - ``test_batch_reads_a_node_as_a_single_run``.
   * - M8
     - An array of parasitic ratios beside a table, or a table mask of the wrong shape, raised a bare numpy error.
     - low
     - The fields are compared one by one and the mask's shape is checked.
     - ``test_table_beside_an_array_of_parasitics`` and ``test_table_refusals``.
   * - M9
     - Past the table's last end the deviation of that end is held, so an overloaded loop escapes the clip that the table holds (x1 reached 1.568 V through the table of a 1.5 V clip with 16 units dropped, in a scratch run of the review outside the project).
     - low
     - The run counts the clocks whose ideal end fell past the table's ends, and the sndr bench must find none.
     - ``test_clocks_outside_the_table``.
   * - O1
     - Found in a review of the sized OTA. The second stage's current was not set by a mirror. The first stage's common-mode loop held o1 at vref1, and the drivers copied that voltage in weak inversion, so over 40 mismatch samples at tt and 1.8 V the supply spread from 64.8 uA to 93.4 uA (sigma 8.0 uA) and 13 samples passed 80 uA, while the nominal part passed the ota_current row.
     - medium
     - The PMOS loads are a mirror of ibias (gate vbp2), and the switched-capacitor CMFB moves the reference of the first stage's common-mode loop instead of the load gates. Every bias ratio is a whole number of unit fingers, searched so that it lands within a few per cent.
     - On the mended netlist the same 40 samples spread from 69.3 uA to 74.8 uA (sigma 1.33 uA), none above 80 uA (a scratch run of the re-check outside the project). That netlist then gained 2.5 uA with O6, and the spread was not run again. ota_current reads 74.49 uA at tt on the schematic in ``make check``.
   * - O2
     - Found in the same review. The CMFB transmission gates of 0.42/0.15 um had 4.8 Mohm at 0.8 V at ss, -40 C and 1.6 V, about 500 ns with the refresh capacitors, so the output common mode moved with the signal. The gain bench could then read no gain near mid-swing at ss_cold.
     - low
     - The gates are 1/0.15 um NMOS and 2/0.15 um PMOS.
     - The re-check reads 427 kohm to 1.2 Mohm and a refresh time constant of 30 ns to 77 ns at ss_cold. ota_gain is read at every step at ss_cold and holds there with 106.1 dB.
   * - O3
     - Found in the same review. While rst was asserted the OTA ran open loop, so its offset drove the first stage apart and C1f kept the result. A sample with +1.9 mV of offset at tt and 1.6 V started x1 at -0.495 V with 5 kohm reset switches.
     - medium
     - int1_ota takes rst, which shorts o1p to o1n. The benches release it in p1.
     - The re-check starts x1 at +7.0 mV for the same sample (+6.7 mV for the sample with the largest offset, +11.4 mV). ``test_reset_shorts_the_first_stage_and_presets_vcmfb`` holds the switches in the netlist.
   * - O4
     - Found in the same review. vcmfb has no DC path, so at power-up with rst asserted the loads turned hard on, and at ff, -40 C and 1.95 V the vcm_out source sank 326 uA.
     - medium
     - rst ties vcmfb to vref1. With the loads now a mirror (O1) they cannot run away either.
     - The re-check reads 1.4 uA in the vcm_out source at 5 us. With a 20 kohm vcm_out source the node still peaks at 1.38 V during the supply ramp and settles to 0.800 V after reset, so integrator1 must state the vcm_out drive and the shortest rst, which are not written yet.
   * - O5
     - Found in the same review. The summing-node common mode settles to vcm_in plus the reference-to-input common-mode difference, so with a legal input common mode 50 mV from the reference the 20 mV check against vcm_in fails: -42.3 mV at ss_hot and +44.4 mV at ss_cold.
     - low
     - None in the OTA, which cannot remove the charge that the difference leaves on Cin. The settling and sndr benches of integrator1 must hold the summing node against vcm_in plus that difference.
     - The OTA's step bench drives both common modes at 0.8 V. The settling bench of integrator1 prints the summing-node common mode at the start of each measured p2 less vcm_in and that difference, and fails beyond 20 mV (``tests/test_settling_bench.py``).
   * - O6
     - Found in the re-check of O1 to O5. With the CMFB moving the first stage's reference, the common-mode loop had 48.4 degrees of phase margin at ff_cold (52.7 at tt, 57.5 at ss_hot), because the diode that biases the top sources, loaded by their gates, put a pole near 17 MHz. A 2 uA kick into o1 rang through five sign changes.
     - medium
     - The common-mode pairs' tails carry 2 uA instead of 1 uA, which doubles the diode's transconductance and leaves the loop's gain unchanged. That alone moved the pairs into moderate inversion, and their offset put the summing-node common mode up to 15.4 mV from vcm_in at the start of a step over the CI corners and crossings, so the pairs are also widened to 8 fingers (gm/ID 23 in tt).
     - The loop broken at the pairs' reference gates reads 67.2 degrees at tt, 71.3 at ss_hot and 63.3 at ff_cold (a scratch run outside the project, with the re-check's deck). ss_cold found no clean operating point in that deck. The project has no bench of the common-mode loop yet.
   * - O7
     - Found in the re-check. The integrator's error per clock rose from 0.09 mV to 0.26 mV to 0.34 mV at the CI corners, about 2.2e-4 of x a clock, the same with chopping off. It arises in p1 while the summing nodes float, likely from the refresh edges stepping the first stage's reference.
     - low
     - None yet. A leak of 2.2e-4 a clock is far below pi/OSR (6.3e-3), so the loop's noise shaping keeps.
     - Not built yet: the sndr bench, whose residual table carries this error into the model (``integrator1:spec:sndr``).
   * - O8
     - Found in the re-check. With the pull-up now a fixed current, the output common mode spans 0.593 V to 0.869 V during steps and the lowest summing node dips further: 87 mV at ss_hot (from 105 mV) and 21 mV at tt and 1.6 V (from 133 mV).
     - low
     - None yet. The dip stays above vss at the hot corners, where leakage matters.
     - Not built yet: the sndr bench's residual table and the charge check at ff, 125 C and 1.6 V (``integrator1:spec:loop_states``).
   * - O9
     - Found in the re-check. rst presets vcmfb to vref1 rather than its operating value, so after reset the outputs carry the part's own common-mode error. A mismatch sample with +18 mV of output common-mode error starts its first p2 with the summing node 17 mV to 19 mV from vcm_in, near the 20 mV rule.
     - low
     - None yet.
     - The step bench reads 5.1 mV at most on the nominal part at the CI corners. Mismatch is not simulated by any project bench yet (``integrator1:spec:mc_yield``).

Switches
--------

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The first sizing passed each vcm_in switch only up to the corner's vcm_in from the architecture's replica. The summing node sits up to 50 mV higher by the reference-to-input common-mode difference, and the OTA's own replica gives 1.08 V at fs, 125 C and 1.95 V against 1.06 V. At 1.11 V the 2.8 um p2 switch reads 10.5 kohm, a pole of 16.3 MHz against 30 MHz, and the 1.5 um chopper 60 MHz against 100 MHz. Above 1.06 V the resistance doubles about every 50 mV.
     - high
     - The sizing and the switch bench pass the top-plate and reset switches up to the replica's vcm_in plus 25 mV and the p2 switch and chopper up to vcm_in plus 75 mV at every corner (``replica_margin_v`` and ``summing_offset_v`` in the design file). The p2 switch grows to 2 x 4 um and the chopper to 2.8 um.
     - ``humsig switches`` (``doc/studies/switch_sizes.rst``): p2 pole 33.0 MHz and chopper 102 MHz at fs, 125 C and 1.95 V, 1.137 V. Rows p2_pole and the switch bench in ``signoff run``.
   * - W2
     - The top-plate switch had a target of its own (4.5 ns with Cin), which made it 4 um wide and let it leak 79 nA at ff, 125 C with a terminal 0.2 V below its gate, while the input gate in series with it is slowest at the cold corners, where the top-plate switch is fastest.
     - medium
     - The input gate and the top-plate switch are held in series at each corner within 45 ns (``sampling_rc_ns``), and the top-plate switch alone within 20 ns. It shrinks to 1.8 um.
     - ``humsig switches`` fails when the sum passes 45 ns; it reads 40.51 ns at ss_cold, which settles Cin to 2e-5 in 438 ns of the 480 ns of p1. ``tests/test_switches.py`` holds a case just past the limit.
   * - W3
     - A white-noise source sized from 4kT Ron at one input level gives the wrong kT/C at every other level, because the input gate's resistance moves 7.9 times over the input range at tt and 289 times at ss_cold. At tt a source sized at 0.8 V gives 4.1 kT/C at 0.3 V.
     - medium
     - The source beside each sampling switch draws once a clock with an rms of sqrt(kT/C), held for the clock, which puts kT/C on the capacitor at any resistance.
     - Row ktc_transient (``python3 -m humsig.benches.ktc`` on the extracted input gate), ``doc/switches.rst``.
   * - W4
     - .noise of the extracted input gate integrates to 0.78 to 0.83 of kT/Cin at tt and ss_hot, at 0.3 V, 0.8 V and 1.3 V. A resting RC holds kT/C at any resistance, so the shortfall is the kit's channel noise at zero drain voltage (0.71 to 0.89 of 4kT/Ron).
     - note
     - The transient sources are sized from kT/C, not from the model's density. The .noise check within 10 % stays in as a listed miss.
     - ``tests/test_ktc.py::test_gate_noise_within_tolerance`` (listed miss); ``release:ktc_noise`` keeps the figures.
   * - W5
     - The CMFB gates grew from 1 / 2 um to 6 x 0.7 um NMOS and 9 x 0.7 um PMOS. With vcmfb floating the output common mode moves 16.5 mV at ff_cold (8.1 mV at the swing edge) and 7.9 mV at tt, against 4.3 mV and 1.5 mV with the small gates.
     - low
     - None yet. The gain bench runs on the OTA with the new gates in every ``signoff run``.
     - ota_gain in ``signoff run`` (102.06 dB at least, at ss_hot). The step and stability benches were rerun with the new gates at ss_hot only (``signoff sim signoff/characterise.toml ota_step --schematic --corner ss_hot``, and ``ota_stability``): settling 289.7 ns at most (289.9 ns before), phase margin 86.7 degrees, summing-node common-mode error 2.9 mV at most (1.5 mV before). The other corners of ``doc/ota.rst`` were not rerun.
   * - W6
     - At ff, 125 C and 1.6 V the dipping summing node stays at about +0.19 V on a -3 dBFS input, where the off switches, at their sizes before W1 and W2, leak 0.15 nA in all (3 ppm of the 1.1 pC packet a clock). A full-scale step with the 50 mV common-mode difference brings it to about +0.05 V (8 ppm); at 0 V it would be 21 ppm, at -0.1 V 205 ppm. The dip depth is from the architecture's formula, not a simulation.
     - low
     - None in the switches, which are at their least width for the targets.
     - Not built yet: the charge check at ff, 125 C and 1.6 V with full-scale steps and the 50 mV difference (``integrator1:spec:loop_states``).
   * - W7
     - The 45 ns row of the input gate settles 2e-5 in 487 ns, longer than p1, and the lead of p1e over p1 is specified nowhere.
     - low
     - The series check of W2 holds 45 ns for the sum; the clock generator must leave p1 at least 11 time constants after p1e.
     - ``humsig switches``; the clock generator is a later phase (``release:modulator_tile``).
   * - W8
     - At fs, 125 C and 1.95 V the rising summing node reaches about 1.6 V, where the chopper is off and the p2 switch carries 58 uA down to 0.3 uA. The chopper's resistance adds 19 nV/rtHz to 24 nV/rtHz at each input there. These figures are at the sizes before W1.
     - note
     - None yet.
     - Not built yet: the settling bench at that crossing (``integrator1:spec:settling``) and the OTA noise budget.

OTA layout
----------

The review worked the extracted netlist of int1_ota in 4 um fingers (``signoff extract signoff/integrator1.toml int1_ota``), summing the extracted capacitance between each pair of nets, with two scratch decks outside the project: a switched-capacitor CMFB with ideal 2 kohm switches, the typical MIM values and every extracted capacitance on the CMFB nets, and the input chopper with the 2 x 8 pair fingers and the extracted couplings on gp, gn, inp and inn. The figures after each fix are from the re-extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The met2 tracks of the CMFB rows were ordered by first appearance, so r1pt was the second track and r1nt the ninth, and vcmfb ran beside outp with outn a track further away. The refresh capacitors saw 7.49 fF (p) against 15.86 fF (n) of wiring between their plates, and vcmfb 29.77 fF to outp against 19.36 fF to outn. In the CMFB deck vcmfb settled 31.1 mV off at +/-1.46 V differential, while a 10 mV common-mode step moved it by 6.53 mV, so the output common mode moves by about 48 mV at full swing and the high output reaches 1.578 V at 1.6 V, past the 1.53 V that the switches and the gain were sized to.
     - high
     - In a mirrored row a side pair whose p net stays in the left half and whose n net in the right half shares one track depth, nearest the row, and the right half's fingers are flipped so that their contacts mirror the left. vcmfb is two tracks from both outputs. After the fix the refresh plates see 14.51 fF on both sides, vcmfb 11.98 fF to outp and 11.76 fF to outn.
     - ``tests/test_ota_layout.py`` holds the track order on a small refresh row, and a first-appearance order fails it. The CMFB deck was not rerun on the mended layout.
   * - X2
     - The gp trunk ran 0.8 um from the chb trunk for 13 um and gn beside ch for 14 um: gp-chb 1.37 fF against gp-ch 0.31 fF, and gn-ch 1.55 fF against gn-chb 0.22 fF. Each gate saw mostly one clock, and the charge that the clock edges left on the summing nodes kept its sign through chopping, 3.78 fC a clock in the chopper deck, 2.85 mV at the input, 57 times the 50 uV stretch row.
     - medium
     - ch and chb run at mirrored columns, and gp, gn, fp and fn each have a vss trunk on either side. Each gate now sees ch and chb within 0.05 fF (gp 0.21 fF and 0.20 fF, gn 0.21 fF and 0.25 fF).
     - The re-extracted couplings above. The chopped offset is not measured yet (``release:chopped_offset``).
   * - X3
     - o1p and o1n carry 83.2 fF and 81.5 fF of wiring, from 195 um met3 trunks that run from the nulling resistors in the band of passives down to the common-mode pair row, against the 40 fF that the sizing assumes at the first-stage output.
     - medium
     - None yet. Moving the nulling resistors beside the drivers would shorten the trunks.
     - The gain, stability and step benches on the extracted OTA, which carry the wiring (``doc/ota.rst``).
   * - X4
     - The same track order unbalanced the chopper row (inp on track 2 and inn on track 12, fp-vbp 3.91 fF against fn-vbp 0.17 fF) and the PMOS cascode row (ta on track 2, tb on track 7).
     - low
     - The fix of X1. fp-vbp and fn-vbp now read 0.13 fF and 0.16 fF.
     - As X1.
   * - X5
     - The mirrored rows interleave A B A B, so the two devices' centroids sit one finger pitch apart (1.13 um in the drivers, 1.88 um in the loads, top sources and NMOS cascodes, 2.88 um in the sinks and common-mode tails). The second-stage load diode sits 174 um from the loads, and the tail diode 113 um from the tail.
     - low
     - None yet. The sinks, top sources and folding nodes are chopped, and the second stage's offset is divided by the first stage's gain.
     - Not measured: no mismatch run of the extracted OTA exists (``integrator1:spec:mc_yield``).
   * - B3
     - The kit's res_high_po_0p35 adds 963 ohm at each segment (its head resistance and a 0.247 um longer body) to the sheet estimate from which the bias drops are sized. Drawn in 4, 2 and 4 segments (``build/spice/int1_ota.spice``), the replica, NMOS cascode and PMOS cascode resistors come out 5.8 %, 3.4 % and 3.8 % above their sheet values at tt, so their drops sit 7 mV to 12 mV above 0.2 V.
     - low
     - None yet in the sizing. Every bench runs on the drawn segments, so the measured figures carry it.
     - ``tests/test_resistor.py`` (extracted resistance against the sheet estimate, and the end resistance per segment).
   * - B4
     - On the extracted OTA the stability bench refuses its own run at +1.46 V differential at tt, ff_cold and fs_hot_1v95 (on the schematic only at fs_hot_1v95), because the loop gain at 1 Hz has -144.8, -120.1 and -127.0 degrees of phase against at most 10. Between 1 Hz and 60 Hz the loop gain rises from 89 dB to 91 dB at tt with its phase near -170 degrees, a doublet below 10 Hz. The bench's crossover and phase margin at +1.46 V are not read at those corners.
     - medium
     - None yet. The cause has not been found. One candidate, not checked, is the switched-capacitor CMFB, whose switches the small-signal run holds in one state.
     - ``signoff sim signoff/characterise.toml ota_stability`` on the extracted OTA (``doc/studies/ota_runs/ota_stability.txt``), listed in ``release:crossings``.

integrator1 assembly
--------------------

The review of the assembled integrator1 worked the extracted netlist (``signoff extract signoff/integrator1.toml integrator1`` at commit f08c93e, parasitics = "c") with 43 scratch decks outside the project on the kit's models, one ngspice thread each: ac runs for the feedback factor and the summing-node capacitance at the four CI corners, reset and first-clock transients at ss_cold and ff_cold, fixed-input and full-scale walks at the CI corners and ff_hot_1v6, a sweep of the output reset gate's resistance, and timing runs. It summed the extracted capacitance between each pair of nets. It did not run mismatch, noise, the "rc" extraction, the settling bench or the late-p2e case. Finding B5 came from the settling bench on the extracted netlist, and V3, L1 and L5 are the architecture's findings, closed or measured here.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - I1
     - The extracted integrator1 alone ran the reviewer's full-scale deck at 4.4 s a simulated us on one thread at tt, and 0.90 s with its fingers merged, against 0.4 s for the whole loop deck.
     - high
     - The merge of finding L1 is built. The loop rows are not built on a deck slower than 0.4 s a us.
     - ``doc/studies/clock_time.rst``: 6.93 s a us extracted and 1.35 s merged at the converged settings, so the loop deck comes to about 2.2 s to 2.7 s a us (``integrator1:spec:loop_dc``).
   * - I2
     - The top plates carry 68.1 fF (topp) and 76.9 fF (topn) to everything but their own summing node, drive and each other, mostly from the cross terms sump-topn 20.73 fF and sumn-topp 13.30 fF, because the p side has five rows of the array and the n side six. With the input common mode 50 mV above the reference common mode, x1 gained +139 uV to +178 uV a clock at five corners, 290 uV to 370 uV at the input, which the chopper does not remove.
     - medium
     - None yet. Balancing the top plates' exposure in int1_caps to under 1 fF would bring it under about 40 uV.
     - Not covered: the injection bench runs with equal common modes.
   * - I3
     - After power-up the first closing of the top-plate switches pulls vcm_in from 0.690 V to 0.426 V at tt and from 0.333 V to 0.128 V at ss_cold, and it is still 7.6 mV low 2.98 us later at ss_cold. Released after 1.25 us, reset left the summing-node common mode 30 mV to 35 mV below vcm_in at the first p2.
     - medium
     - The datasheet asks for at least six clocks of reset with the clocks running, and the benches hold six.
     - The settling bench: cm_error_mv of the steps from reset within 9.1 mV at every corner and crossing (``doc/integrator1.rst``).
   * - I4
     - At ss_cold each p2 in reset kicked x1 by 20 mV to 27 mV, which decayed with about 600 ns, so x1 was +12.25 mV or -14.9 mV at the release of rst, and the output common mode 24 mV to 30 mV above vcm_out. The output reset gate measures 25 kohm at 0.80 V but 47, 87 and 144 kohm at 0.82, 0.84 and 0.86 V there, and its own bench measures at 0.8 V only.
     - low
     - The fix of B5. The output reset gate keeps its size.
     - The settling bench: x1 within 0.9 mV of zero at the start of both steps from reset at ss_cold.
   * - I5
     - vdd and vss ran on 0.4 um met3 side columns of 350 um to 373 um from ports at the bottom corners to the OTA, about 43 ohm to 52 ohm a rail, 3.3 mV to 4.0 mV a rail at 77 uA (a hand calculation).
     - low
     - The supply ports sit at the OTA's end of the columns, so the OTA's current runs only on its met4 track under the OTA, at most 90 um of 0.4 um, about 11 ohm and 0.9 mV at 77 uA.
     - The settling bench on the "rc" extraction at ss_hot, which holds the supply wiring's resistance (``doc/integrator1.rst``).
   * - I6
     - The architecture gives no timing for p2e. With p2e falling 5 ns before p2 the top plate followed the summing node within 1 mV to 3 mV at every start of p2. A p2e that fell after p2 and the gates' 0.3 ns to 0.8 ns would let the reference switches' charge reach the summing node, about 1.3 fC depending on d (an estimate, not run).
     - low
     - The datasheet's clock table gives p1e and p2e falling 5 ns before p1 and p2.
     - Not run: no deck has a late p2e.
   * - I7
     - gp couples 0.208 fF to ch and 0.188 fF to chb, gn 0.204 fF and 0.254 fF. The chopper can rectify the 0.070 fF of imbalance, at most 0.112 fC a clock, 39 uV a clock on x1 and 80 uV at the input.
     - low
     - None yet. ch and chb would run as a mirrored pair to the input chopper.
     - The injection bench: -39.8 uV a clock on x1 after the chopper at tt, -82.1 uV at the input (``doc/integrator1.rst``, ``release:chopped_offset``).
   * - B5
     - The settling bench on the extracted integrator1 refused its own run at ss_cold, because x1 started the step from reset 9.8 mV from zero with the OTA's first-stage reset short at 1 um, and 11.1 mV after the second, shorter reset when rst was released 200 ns into p1.
     - medium
     - The first-stage reset short is 4 um wide, rst is released 400 ns into p2 of the last reset clock, and both resets last six clocks.
     - The settling bench at every CI corner and crossing, which fails a step that starts more than 5 mV from its level.
   * - V3
     - The CI budget added to 151 core-minutes against 120, and the loop deck's rate was assumed.
     - high
     - The CI schedule is kept from measured step times, and .ci/run is timed on a clean clone under ``taskset -c 0,1``.
     - The step times printed by .ci/run and the schedule in the document CI schedule.
   * - L1
     - 22 breakpoints a clock and about 1 100 instances put the loop deck near 0.81 s a us.
     - high
     - ``python -m humsig.benches.merge`` merges parallel kit fingers that share nets and every size and diffusion parameter into one instance with m=; the extracted integrator1 goes from 1044 to 436 instances, and x1 of the two netlists agrees within 7.1 uV over 200 clocks.
     - ``tests/test_merge.py`` (fingers that differ in one parameter or one net stay apart; the extracted input gate simulates the same before and after), and ``doc/studies/clock_time.rst``.
   * - L5
     - A convergence check on the closed loop fails converged settings at random.
     - medium
     - ``python -m humsig.benches.open_loop`` drives integrator1 open for 200 clocks from a recorded bitstream and compares x1 clock by clock within 83 uV. reltol 1e-5 with a 1 ns step passes against reltol 1e-6 (36.5 uV on the layout); reltol 1e-4 fails by 166 uV, because the open integrator sums a bias of 0.83 uV a clock. No run at a step below 1 ns finishes, and 0.1 ns edges change the switches' charge, so the step and the edges are not tightened.
     - ``tests/test_open_loop.py`` and ``doc/studies/clock_time.rst``.

sndr bench
----------

V1, V2, V4 and V5 are the architecture's findings on the table of the first integrator, closed or measured here. Building the bench on the extracted integrator1 added B6 to B8. A review of the changed method, from the requirements, the architecture's sections on the model, verification and CI time, the changed design and the measured walks at the four CI corners (numpy scripts outside the project, no reading of the project's code, no signoff or ngspice run), added V6 to V11.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - One p2 moves x1 by at most a1 x 2 V = 0.97 V, so a start of +1.46 V from reset needs 2.01 V of input. The edge pairs could not be run.
     - high
     - The walk starts from reset and reaches each cell's start through moving clocks with inputs within +/-0.71 V, two or more for starts near the edge. 130 clocks at the reference a1, 125 at 33/60 and 131 at 33/52.
     - ``tests/test_sndr_walk.py``; the sndr bench's printed cells at the four CI corners (doc/integrator1.rst, section SNDR).
   * - V2
     - A linear gain error fits any odd step error at the pairs of the first plan. An integrator that slews and settles with 27 ns at mid-swing and 43 ns at the edge loses 521 uV on the steps that end at 1.46 V.
     - high
     - The residual table beyond the gain curve over the 30 cells, straight-line interpolation, each step's outermost measured end held beyond it. Two finite-gain integrators (flat 60 dB, 84 dB to 51 dB) read their direct figures exactly (101.93 dB and 97.77 dB). The slewing integrator (2.9 V/us) reads 91.45 dB through its table against 89.47 dB directly, 1.98 dB optimistic, because straight lines between the steps of 0.49 V and 0.83 V miss the error's rise (V10).
     - ``tests/test_model_v2.py``, the slewing case a listed miss.
   * - V4
     - The trnoise sources of the transient runs put 77 uV rms a clock into the cells.
     - medium
     - The walk's deck has no trnoise source. kT/C of Cin and the OTA's noise enter the loop model on their own.
     - The deck that the sndr bench writes (``humsig/benches/sndr/deck.py``).
   * - V5
     - A gain curve read twice too high, halved or flat passed the first plan's tolerance.
     - medium
     - The table absorbs a misread curve cell by cell, and the curve's own part is printed beside the residual at the six edge cells. At tt it is +14.2 uV to -13.9 uV there, against residuals of +19.3 uV to -227.7 uV that follow the input and decision rather than the curve.
     - ``tests/test_sndr_table.py`` (a curve read with the wrong sign shows as twice its size); curve_uv_* in the sndr bench's output.
   * - B6
     - Read at the very end of p2, x1 and the summing nodes still held the kick of p2e opening the top-plate switches. The staircase read 80 dB over most of its range and 44 dB at 1.45 V, against 105.8 dB and 88.4 dB on int1_ota.
     - high
     - The walk and the staircase are read 2 ns before p2e starts to fall, 472 ns into p2. The kick's charge reaches x1 in the next clock. The staircase then matches the gain bench on int1_ota at tt and 1.8 V within 0.2 dB.
     - ``tests/test_sndr_bench.py`` (reads before p2e); the gain curve comparison in doc/integrator1.rst.
   * - B7
     - Each clock's end on the extracted integrator1 holds +239 uV times the previous clock's decision at tt (203 uV to 307 uV over the corners), which no cell of end and step can hold. With both visits of a cell after the same decision, the cells took +/-240 uV that the model then added on the wrong clocks, and the loop read 67 dB. A fit over all clocks took part of a slewing integrator's error for memory and read it 7 dB low.
     - high
     - Each cell is visited after both decisions, in opposite chopper states, half the cells each way round. The cell is the mean of its visits, and the memory and the chopper's alternating part are fitted to the 30 within-cell differences. The loop model adds the memory times the previous decision. Both finite-gain integrators give a memory of exactly 0. The cause in the circuit is not known. The review puts about 500 ppm of the reference charge arriving after the read.
     - ``tests/test_sndr_table.py``, ``tests/test_model.py`` (memory), ``tests/test_sndr_bench.py``; memory_uv at each corner.
   * - B8
     - Cells beyond the reach were first filled from the nearest step of the same end, which crosses from one decision to the other. A residual of -174 uV per volt of input read 97.0 dB for 101.8 dB.
     - medium
     - Each step's outermost measured end is held beyond it.
     - ``tests/test_residual.py`` (a residual that follows the step alone reads unchanged everywhere).
   * - V6
     - The DC of the bitstream counts as in-band noise (the reference document's Appendix B, a DC of d reads (5/3) d^2). The clocks' injected charge leaves -39 uV to -87 uV at the input, which alone limits the rows to 73.0 dB to 79.9 dB at the CI corners, while the same records less their DC read about 93 dB to 94 dB. The 90 dB row asks for 12.2 uV of offset or less, a quarter of the chopped-offset stretch row's 50 uV.
     - high
     - Open. The definition stays as the specification has it. The injected offset is design work: the balance of ch and chb on the input-gate nodes (I7) and the charge of p2's edges (the injection bench's p2 mean of -17 uV to -57 uV a clock on x1).
     - ``integrator1:spec:sndr``, ``integrator1:spec:sndr_fit``; dc_limit_db and sndr_less_dc_db in the sndr bench's output.
   * - V7
     - The first cell visits fell inside the start-up after reset: at ss_cold clocks 1 to 8 left up to +89 uV over the fit, three cells took +12 uV to +22 uV, and the off-cell check read 85 uV at clock 4.
     - medium
     - Eight clocks that hold x1 at 0 V run between the reset and the walk.
     - ``tests/test_sndr_bench.py``; offcell_worst_uv and memory_fit_worst_uv at ss_cold.
   * - V8
     - The staircase's bottom level was entered by a 0.75 V step and not settled at its first read: at ss_hot the -1.45 V step read 60.4 dB at its own clock and 77.6 dB at the next.
     - low
     - x1 is carried to -1.5 V through -1.0, -1.2 and -1.4 V, and the bottom level is held a clock longer. gain_step_read_db prints the largest difference between a level's first and last reads.
     - ``tests/test_sndr_bench.py``; gain_step_read_db.
   * - V9
     - The OTA noise took Cc = 586 fF at every corner, though Cc is a MIM capacitor: 116 uV rms a clock at ff_cold instead of about 125 uV.
     - low
     - Cc follows the array's unit at the corner. The estimate 2 k T gamma (1 + rho) beta / Cc with gamma = 1 and rho = 1 has not been compared with a .noise run of the extracted OTA.
     - ``tests/test_sndr_bench.py`` (hand value).
   * - V10
     - The slewing integrator's miss comes from the coarse step grid: the fill of the cells beyond the reach moves it by 0.17 dB only.
     - low
     - Open. More steps (+/-0.66 V and +/-0.75 V) would follow the error's rise. The measured integrator is linear in the step within 4 uV rms, so its tables are not affected.
     - ``tests/test_model_v2.py`` (listed miss).
   * - V11
     - The hand check of the first clock carries the reset clock's decision memory and the chopper part (+184 uV predicted), so it could not be held tighter than some 250 uV.
     - low
     - hand_difference_less_memory_uv takes the start and the fitted memory out of the difference.
     - ``tests/test_sndr_bench.py``; doc/integrator1.rst, section SNDR.

Checked and found to close
--------------------------

The current budget (about 60 uA against 80 uA; the built OTA reads 76.79 uA at tt with its bias cell and ibias on its extracted netlist in 4 um fingers, in ``signoff run``, and read 74.49 uA with the 2 um fingers, finding O1), the refp PMOS switch (1.1 kohm at ss and -40 C) and the 0.003 bound of loop_dc closed in the review. The capacitor units closed as planned, and the built array confirms them: 33 and 68 units of 40.32 fF give 1.331 pF and 2.742 pF, a counted ratio 0.019 % above a1. The array with its ring measures 147.72 um by 82.14 um, 12 134 um2 (``make``, the report of ``humsig caps``).
