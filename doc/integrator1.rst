integrator1
===========

Settling
--------

The settling bench (deck ``benches/settling.sp``, post script ``humsig.benches.settling``) clocks integrator1 through a fixed walk of x1 levels and measures each step of the row settling with its p2 held for 2 us. The final value is read 30 ns before p2 falls, and the settling time runs from the start of p2 until x1 stays within 0.1 % of the step (the final value less x1 at the start of p2) of that final value. settle_ns is the slowest of the six steps of the row.

The bench drives the block at its nominal levels at every corner: refp at 1.3 V, refn at 0.3 V, the input and vcm_out at 0.8 V common mode, 10 uA into ibias and 10 fF on each output for the sampling capacitor of the second integrator. The clocks, decisions and rst are logic levels scaled to the corner's supply.

.. list-table::
   :header-rows: 1

   * - signal
     - timing within a clock of 1 us
   * - p1
     - rises at 0 ns and falls at 479 ns, with 1 ns edges
   * - p1e
     - rises with p1 and falls 5 ns before it
   * - p2
     - rises at 500 ns and falls 480 ns later, or 2000 ns later in a held clock, which then lasts 2.52 us
   * - p2e
     - rises with p2 and falls 5 ns before it
   * - ch, chb
     - toggle at 240 ns in every p1, so the chopper runs at fs/2
   * - d, db
     - change at 250 ns, in p1
   * - rst
     - asserted or released at 200 ns, in p1
   * - input u
     - changes 10 ns before p1 rises

The advance of p1e and p2e is 5 ns, five times the clock edge, so the top-plate switches are open before the bottom plates move.

Each clock moves x1 by a1 (u - v), with a1 = 33/68 and v = +1 V for d = 1. The stimulus block of the deck is written by ``python3 -m humsig.benches.settling --stimulus``, which picks for each clock the decision against the direction of the step and the input u = step/a1 + v. A test holds the deck to that output.

.. list-table::
   :header-rows: 1

   * - clocks
     - x1 after p2 (V)
     - u (V)
     - d
     - p2
     - step
   * - 1 to 6
     - 0 (rst asserted)
     - 0
     - 0, 1, 0, ...
     - 480 ns
     -
   * - 7
     - +0.83
     - +0.7103
     - 0
     - held
     - reset_pos
   * - 8
     - +0.63
     - +0.5879
     - 1
     - held
     - small_pos
   * - 9
     - +1.46
     - +0.7103
     - 0
     - held
     - edge_pos
   * - 10
     - +0.63
     - -0.7103
     - 1
     - held
     - back_pos
   * - 11, 12
     - 0 (rst asserted)
     - 0
     - 0, 1
     - 480 ns
     -
   * - 13
     - -0.83
     - -0.7103
     - 1
     - held
     - reset_neg
   * - 14
     - -0.63
     - -0.5879
     - 0
     - 480 ns
     -
   * - 15
     - -1.46
     - -0.7103
     - 1
     - held
     - edge_neg
   * - 16
     - -0.63
     - +0.7103
     - 0
     - held
     - back_neg

small_pos is measured for the hand calculation below and is not part of the row.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - settle_ns
     - slowest settling time of the six steps of the row (row settling, at most 500 ns)
   * - settle_ns_STEP
     - settling time of each measured step
   * - tau_ns_STEP
     - time from the 1 % band into the 0.1 % band over ln 10, the time constant of the tail
   * - x1_start_v_STEP
     - x1 at the start of the step's p2
   * - cm_error_mv_STEP
     - summing-node common mode at the start of the step's p2, less vcm_in and less the reference common mode minus the input common mode (finding O5)
   * - sum_min_v
     - least voltage of either summing node during the six steps of the row

The post script exits non-zero, with the reason on stderr, when a common-mode error exceeds 20 mV or when x1 starts a step more than 5 mV from its nominal level, because such a step is not the step that the row names. It also fails when a measured p2 is held for less than 2 us, a step is missing or the waveform file is missing or unreadable.

Settings
~~~~~~~~

The deck runs at reltol = 1e-4, vntol = 1 uV and a largest time step of 5 ns, with trapezoidal integration and 1 ns clock edges. The convergence test in ``tests/test_settling_bench.py`` runs the walk up to back_pos at tt on the schematic at these settings and at reltol = 1e-5, vntol = 0.1 uV and 0.5 ns, and requires every final value within a tenth of the band and every settling time within 3 ns. At commit c5b8e27 (``pytest tests/test_settling_bench.py -k converge``, 245 s) the final values moved by at most 0.003 of the band (edge_pos) and the settling times by at most 0.43 ns (small_pos). The whole walk, compared once in the same way on a stand-in array of the same units before int1_caps had topp and topn, moved by at most 0.016 of the band and 0.47 ns. A run at reltol = 1e-3 and 10 ns on that stand-in took 36 s against 46 s and started back_pos 1.6 mV off, two band widths, so those settings were not taken.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

integrator1 has no layout yet, so the bench has run on its schematic only, at the four CI corners, with ``signoff sim signoff/integrator1.toml settling --schematic --corner CORNER`` at commit c5b8e27. Each run took 47 s to 51 s on one ngspice thread. The row settling stays pending until the extracted run exists.

========  =========  =========  ========  ========  =========  ========  ========  =========  =========
corner    settle_ns  reset_pos  edge_pos  back_pos  reset_neg  edge_neg  back_neg  small_pos  sum_min_v
========  =========  =========  ========  ========  =========  ========  ========  =========  =========
tt        211.7      208.6      211.7     209.5     208.6      211.6     209.5     154.8      +0.012
ss_hot    304.4      256.7      304.4     261.9     256.7      304.4     261.8     199.9      -0.016
ss_cold   fails      225.1      218.2     225.9     223.9      218.8     226.2     158.0      -0.350
ff_cold   165.7      164.1      165.7     163.7     164.1      165.6     163.8     110.4      +0.063
========  =========  =========  ========  ========  =========  ========  ========  =========  =========

The settling times are in ns. The slowest step is the one into the swing edge at every corner but ss_cold, where the edge steps are the fastest. At ss_hot the tail time constant of the edge steps is 42.3 ns against 29.0 ns for the others, at the 43 ns that the OTA is sized for.

The common-mode errors (cm_error_mv) at the start of each step are in mV.

========  =========  ========  ========  =========  ========  ========  =========
corner    reset_pos  edge_pos  back_pos  reset_neg  edge_neg  back_neg  small_pos
========  =========  ========  ========  =========  ========  ========  =========
tt        +7.5       +7.4      +9.7      +7.8       +7.8      +9.5      +6.9
ss_hot    +1.4       +2.4      +1.8      +2.6       +3.9      +2.8      +0.9
ss_cold   +7.9       -8.3      -7.4      +5.8       -11.7     -10.3     -7.7
ff_cold   +14.9      +16.8     +17.2     +15.2      +16.8     +16.8     +15.9
========  =========  ========  ========  =========  ========  ========  =========

Every common-mode error lies within 20 mV. The largest, +17.2 mV at ff_cold, leaves 2.8 mV.

At ss_cold the post script fails the run, because x1 starts every step 5.5 mV to 9.8 mV from its level. While rst is asserted x1 sits at +15.5 mV or -18.2 mV, the sign following the chopper, and it is -9.6 mV when the first step from reset begins. The output reset gate (int1_sw_rout, about 25 kohm at ss_cold by its 89 ns with C1f and 0.8 pF) does not hold the outputs at vcm_out against the OTA. In a scratch run with an ideal switch in place of int1_sw_rout, made before the merge of int1_caps with topp and topn on a stand-in array of the same units, x1 started every step within 0.3 mV of its level and the slowest step took 227.6 ns, so the settling itself meets the row there. The times in the table at ss_cold are those of the failed run.

The summing nodes dip further than the architecture's 0.49 V, by about 0.68 V, because the schematic carries no array wiring on the outputs. With only 10 fF and the OTA on each output, the output follows the summing node through C1f, and the kick is Cin dVb/(Cin + Cp). At ss_cold the dipping node reaches -0.35 V, and at ss_hot -16 mV.

Hand calculation
~~~~~~~~~~~~~~~~

The loop time constant in p2 is 1/(2 pi fu beta), with beta = C1f/(C1f + Cin + Cp). The OTA sizing at tt (``humsig ota``) gives fu = 11.70 MHz and 63.0 fF for the input pair's gates, and the design puts 30 fF of switches on each summing node. The schematic has no array wiring, so Cp = 93 fF.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - Cin, C1f
     - 1.331 pF, 2.742 pF
   * - beta
     - 2.742/(2.742 + 1.331 + 0.093) = 0.658
   * - tau
     - 1/(2 pi x 11.70 MHz x 0.658) = 20.7 ns
   * - 0.1 % in tau ln 1000
     - 142.7 ns
   * - small_pos tail, measured at tt
     - 22.1 ns
   * - small_pos settling, measured at tt
     - 154.8 ns

The measured tail is 7 % slower than the hand value, and the stability bench's 11.4 MHz at mid-swing (document int1_ota) would close half of that. The settling time is 8 % longer than tau ln 1000, because the output first moves the wrong way with the kick, so the error at the start of p2 is larger than the step. The convergence test holds both within 30 % at tt, which catches a factor of 2.
