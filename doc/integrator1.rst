integrator1
===========

integrator1 is the first integrator of the modulator: a fully differential switched-capacitor integrator with bottom-plate sampling, built from its own cells. In p1 each Cin samples the input between its bottom plate and vcm_in on its top plate, and in p2 its bottom plate moves to refp or refn, chosen by the decision d, while its top plate joins the summing node, so that x1 = v(outp) - v(outn) moves by a1 (u - v) with a1 = 33/68 and v = +1 V for d = 1. The OTA is int1_ota with its bias cell and the input chopper, and vcm_in comes from the OTA's replica. The netlist is written by ``humsig integrator --out build`` and the layout by ``humsig integrator-layout --out build`` (``make integrator``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - kind
     - function
   * - inp, inn
     - analog in
     - modulator input, 0.3 V to 1.3 V each, common mode 0.8 V
   * - refp, refn
     - analog in
     - references, 1.3 V and 0.3 V
   * - vcm_out
     - analog in
     - output common mode, 0.8 V
   * - outp, outn
     - analog out
     - x1, up to +/-1.46 V differential
   * - p1, p1b, p1e
     - digital in
     - sampling phase, its complement (input gate) and its early copy (top-plate switch)
   * - p2, p2b, p2e
     - digital in
     - integrating phase, its complement (reference gates, CMFB) and its early copy (switch from the top plate to the summing node)
   * - d, db
     - digital in
     - decision, valid from p1 until p2 falls; d = 1 puts side p on refp and side n on refn
   * - ch, chb
     - digital in
     - chopper clock, toggled during p1
   * - rst
     - digital in
     - ties the summing nodes to vcm_in and the outputs to vcm_out, and shorts the OTA's first-stage outputs
   * - ibias
     - analog in
     - 10 uA into the block
   * - vdd, vss
     - supply
     - 1.6 V to 1.95 V

The complements p1eb and p2eb of the architecture's port list are not ports, because no switch takes them.

Clocks and reset
~~~~~~~~~~~~~~~~

The benches drive the clocks at fs = 1 MHz with 480 ns phases, 20 ns gaps and 1 ns edges. p1e and p2e rise with p1 and p2 and fall 5 ns earlier, so that the top plate is released before its bottom plate moves. The reference switches take p2 through the gates with d and db, which adds 0.3 ns to 0.8 ns, so p2e must not fall later than p2.

rst must be held for at least six clocks with the clocks running, and released late in p2 (the benches release it 400 ns into p2, 80 ns before p2 falls). At the start of each p1 the bottom plates move from the reference to the input, and in reset the kick that this puts on the outputs leaves them through the reset switches with a time constant of several hundred ns at ss, -40 C. Released 200 ns into p1, the extracted integrator1 started its first step 11 mV from zero at ss_cold. After power-up vcm_in needs about 2 us to 3 us to recover from the first closing of the top-plate switches (finding I3 of the design review), which six clocks of reset cover.

Cells
-----

.. list-table::
   :header-rows: 1

   * - instances
     - cell
     - connects
   * - CAPS
     - int1_caps
     - Cin (33 units) and C1f (68 units) of both sides, top plates topp, topn, summing nodes sump, sumn
   * - OTA
     - int1_ota
     - inputs sump, sumn, outputs outp, outn, vcm_in from its replica
   * - TOP_p, TOP_n
     - int1_sw_top
     - top plate to vcm_in on p1e
   * - P2_p, P2_n
     - int1_sw_p2
     - top plate to the summing node on p2e
   * - IN_p, IN_n
     - int1_sw_in
     - bottom plate to the input on p1
   * - REFP_p, REFP_n and REFN_p, REFN_n
     - int1_sw_refp, int1_sw_refn
     - bottom plate to refp or refn, from the gates
   * - NAND_p, NAND_n and NOR_p, NOR_n
     - int1_nand2, int1_nor2
     - p2 with d or db to the reference switches
   * - RSUM_p, RSUM_n and ROUT_p, ROUT_n
     - int1_sw_rsum, int1_sw_rout
     - summing node to vcm_in and output to vcm_out while rst is asserted
   * - RSTB
     - int1_inv
     - rstb for the output reset gates

The netlist has 21 instances. Flattened, it holds 750 transistors, 282 MIM units, 12 resistor segments and, after extraction, 886 wiring capacitors (``signoff extract signoff/integrator1.toml integrator1``).

Layout
------

.. image:: integrator1_layout.png

integrator1 measures 179.98 um x 422.88 um, 76,111 um2 against the 120,000 um2 of the area row (integrator1.area_um2 in ``signoff run signoff/integrator1.toml`` in the CI run of commit 912a1c5). The OTA sits above the array, the summing-node switches between them and the bottom-plate switches and the gates below the array, mirrored about the axis between the two sides. The floorplan, the routing of each net and the extracted wiring are in the document integrator1 layout. Each summing node carries 374 fF of wiring in all, of which the array holds 347 fF, and the reviewer's ac runs of the extracted netlist put the feedback factor in p2 at 0.606 (tt) to 0.614 (ss_hot) against the architecture's 0.60.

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
     - asserted at 200 ns in p1 of the first reset clock, released 400 ns into p2 of the last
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
   * - 11 to 16
     - 0 (rst asserted)
     - 0
     - 0, 1, 0, ...
     - 480 ns
     -
   * - 17
     - -0.83
     - -0.7103
     - 1
     - held
     - reset_neg
   * - 18
     - -0.63
     - -0.5879
     - 0
     - 480 ns
     -
   * - 19
     - -1.46
     - -0.7103
     - 1
     - held
     - edge_neg
   * - 20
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

The deck runs at reltol = 1e-4, vntol = 1 uV and a largest time step of 5 ns, with trapezoidal integration and 1 ns clock edges. The convergence test in ``tests/test_settling_bench.py`` runs the walk up to back_pos at tt on the schematic at these settings and at reltol = 1e-5, vntol = 0.1 uV and 0.5 ns, and requires every final value within a tenth of the band and every settling time within 3 ns. At commit c5b8e27, on the schematic and with rst then released at 200 ns into p1 (``pytest tests/test_settling_bench.py -k converge``, 245 s), the final values moved by at most 0.003 of the band (edge_pos) and the settling times by at most 0.43 ns (small_pos). The test passed again in the CI run of commit 912a1c5, with rst released in p2. The whole walk, compared once in the same way on a stand-in array of the same units before int1_caps had topp and topn, moved by at most 0.016 of the band and 0.47 ns. A run at reltol = 1e-3 and 10 ns on that stand-in took 36 s against 46 s and started back_pos 1.6 mV off, two band widths, so those settings were not taken.

Results after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/integrator1.toml settling`` on the extracted integrator1 (parasitics = "c") at commit 8d943b9 for the four CI corners, and ``signoff sim signoff/characterise.toml settling --corner CROSSINGS`` at the same commit for the nine crossings. Each CI corner took 82 s to 90 s on one ngspice thread, with four runs side by side. The settling times are in ns and sum_min_v in V.

======================  =========  =========  =========  =========  =========  =========  =========  =========  =========
corner                  settle_ns  reset_pos  edge_pos   back_pos   reset_neg  edge_neg   back_neg   small_pos  sum_min_v
======================  =========  =========  =========  =========  =========  =========  =========  =========  =========
tt                      224.5      200.9      224.5      207.7      195.4      222.3      208.8      144.1      +0.201
ss_hot                  279.4      222.0      279.4      255.0      209.8      263.0      255.9      180.8      +0.150
ss_cold                 272.5      212.5      266.3      229.1      199.0      272.5      230.1      151.8      -0.178
ff_cold                 181.7      162.8      181.7      161.2      159.3      180.6      162.8      100.5      +0.273
ff_hot_1v6              258.3      194.0      258.3      219.0      183.8      250.2      220.1      149.1      +0.206
fs_hot_1v6              261.6      190.0      261.6      217.9      182.1      255.7      219.0      148.4      +0.259
fs_hot_1v95             238.4      199.4      238.4      210.6      195.0      237.3      212.1      149.0      +0.586
sf_cold_1v6             241.0      193.0      234.1      200.4      179.2      241.0      201.7      128.4      -0.177
fs_cold_1v6             224.8      185.2      215.1      197.4      174.5      224.8      198.5      126.0      -0.068
sf_room_1v6             230.9      200.7      213.7      215.2      189.6      230.9      216.4      146.6      -0.040
fs_room_1v6             213.9      197.3      163.6      212.9      189.5      193.1      213.9      145.8      +0.070
ss_hot_low_passives     231.8      168.6      231.8      176.7      176.4      224.8      177.8      114.0      +0.254
ff_cold_high_passives   268.7      208.1      261.2      230.6      187.1      268.7      231.7      155.3      -0.166
======================  =========  =========  =========  =========  =========  =========  =========  =========  =========

Every step meets the row of 500 ns at every corner and crossing. The slowest is 279.4 ns at ss_hot, into the swing edge, and the slowest crossing 268.7 ns at ff_cold_high_passives. The tail time constant of the edge steps is 46.3 ns and 41.4 ns at ss_hot (tau_ns_edge_pos, tau_ns_edge_neg), against 25.2 ns for small_pos, where the OTA's second stage is in triode at the edge. x1 starts every step within 3.7 mV of its level (small_pos at fs_hot_1v95).

The dipping summing node stays above vss at the hot corners (+0.150 V at ss_hot, +0.206 V at ff_hot_1v6, where the summing-node switches leak most) and goes to -0.178 V at ss_cold and -0.177 V at sf_cold_1v6, where an off switch leaks a few pA. The schematic, with no array wiring on the outputs, dipped to -0.35 V at ss_cold.

The summing-node common mode at the start of each step, less vcm_in and the reference-to-input common-mode difference, is in mV (finding O5, limit 20 mV):

======================  =========  =========  =========  =========  =========  =========  =========
corner                  reset_pos  edge_pos   back_pos   reset_neg  edge_neg   back_neg   small_pos
======================  =========  =========  =========  =========  =========  =========  =========
tt                      +0.7       +0.4       +4.4       +0.9       +0.9       +4.7       -0.4
ss_hot                  -2.7       -1.5       +0.1       -1.9       +0.1       +1.1       -3.3
ss_cold                 -9.1       -11.0      -8.4       -8.9       -10.5      -8.1       -12.9
ff_cold                 +4.5       +2.9       +6.0       +4.6       +3.2       +6.2       +2.2
ff_hot_1v6              -3.7       -1.9       +0.6       -3.5       -0.9       +1.1       -3.4
fs_hot_1v6              -3.0       -1.5       +1.1       -3.7       -0.2       +1.8       -3.9
fs_hot_1v95             -3.4       -1.5       +5.3       -4.0       +0.2       +6.5       -4.8
sf_cold_1v6             +2.2       +0.6       +1.0       +2.2       +0.9       +1.2       -0.1
fs_cold_1v6             -3.0       -4.4       -2.6       -3.0       -4.1       -2.4       -5.3
sf_room_1v6             +1.6       +0.7       +1.2       +1.8       +1.1       +1.4       +0.2
fs_room_1v6             -0.8       -0.7       +0.7       -0.9       -0.2       +1.0       -1.5
ss_hot_low_passives     -2.3       -1.2       +1.4       -3.0       -0.5       +1.7       -2.9
ff_cold_high_passives   +1.0       +0.2       +0.9       +1.6       +0.9       +1.3       -0.3
======================  =========  =========  =========  =========  =========  =========  =========

The largest is -12.9 mV at ss_cold, on small_pos, and -11.0 mV on a step of the row (edge_pos at ss_cold). With the CMFB reference's reset short at 4 um rather than 1 um (commit 4ff51f6) the same runs read up to -18.7 mV at ss_cold.

Parasitic resistance
~~~~~~~~~~~~~~~~~~~~

integrator1 was extracted once with parasitics = "rc" (``-D parasitics=rc``), which adds 32,795 resistors to the 750 transistors, and the settling bench ran on it at ss_hot with ``signoff sim signoff/characterise.toml settling --corner ss_hot -D parasitics=rc`` at commit 912a1c5, whose "c" netlist is the one of the table above at commit 4ff51f6 (the CMFB reference's reset short then at 4 um). One corner took 72 minutes on one ngspice thread, against 85 s with "c", so CI keeps "c".

=========  =========  =========  ========  ========  =========  ========  ========  =========
netlist    settle_ns  reset_pos  edge_pos  back_pos  reset_neg  edge_neg  back_neg  sum_min_v
=========  =========  =========  ========  ========  =========  ========  ========  =========
c          279.1      222.3      279.1     255.0     210.8      263.5     256.1     +0.150
rc         286.8      222.4      286.8     256.6     210.2      273.3     257.7     +0.151
=========  =========  =========  ========  ========  =========  ========  ========  =========

The wire resistance slows the steps into the swing edge by 7.7 ns and 9.8 ns (2.8 % and 3.7 %) and the others by at most 1.6 ns, and leaves 213 ns of the 500 ns row. The first half of the walk, run once more on both netlists at commit 8d943b9 (the deck of the convergence test, ``settling_half`` in a scratch copy of the configuration), gave 287.0 ns against 279.4 ns on the slowest step, with a tail time constant of 48.3 ns against 46.3 ns. The common-mode errors moved by at most 0.3 mV and the dipping summing node by 2 mV. The "rc" netlist holds the resistance of the supply wiring too (finding I5).

Hand calculation
~~~~~~~~~~~~~~~~

The loop time constant in p2 is 1/(2 pi fu beta). The OTA sizing at tt gives fu = 11.70 MHz (``humsig ota``), and the extracted feedback factor at tt is 0.606, so tau = 22.4 ns and 0.1 % settling of a linear step takes tau ln 1000 = 155 ns. The extracted small_pos step at tt has a tail time constant of 19.6 ns and settles in 144.1 ns, 12 % and 7 % below the hand figures. The schematic, with beta = 0.658 from 93 fF of parasitic, read 22.1 ns and 154.8 ns against 20.7 ns and 142.7 ns (commit c5b8e27), and the convergence test holds the schematic's figures within 30 % of the hand values at tt, which catches a factor of 2.

Charge injected by the clocks
-----------------------------

The injection bench (deck ``benches/injection.sp``, post script ``humsig.benches.injection``, run outside CI by ``signoff sim signoff/characterise.toml injection``) clocks integrator1 as the settling bench does, with refp, refn and both inputs at 0.8 V, so that no signal charge moves. After six clocks of reset and 16 clocks for the operating point to settle, it reads x1 and the summing-node common mode 30 ns before p1 and p2 fall over 16 clocks, and prints the change over the p1 part of each clock (from the end of p2, holding the fall of p2 and p2e, the rise of p1 and p1e and the chopper and decision edges) and over the p2 part (the fall of p1 and p1e and the rise of p2, p2e and the reference gates). Each change is split into its mean and the part that changes sign with the chopper. A change of x1 by 1 uV is a differential charge of C1f x 1 uV, 2.87 fC a V at tt (the ratio bench's C1f). offset_uv is the mean change a clock over a1, the input that would move x1 as much.

Results at commit 8d943b9 (``signoff sim signoff/characterise.toml injection --corner tt,ss_hot,ss_cold,ff_cold``):

========  ===========  =============  ===========  =============  =========  =========  =========
corner    p1 mean uV   p1 chopped uV  p2 mean uV   p2 chopped uV  p1 cm mV   p2 cm mV   offset uV
========  ===========  =============  ===========  =============  =========  =========  =========
tt        -12.3        +43.4          -27.5        -22.5          -1.74      +1.74      -82.1
ss_hot    -15.1        +35.8          -17.4        +4.7           -1.27      +1.27      -67.1
ss_cold   +1.1         +12.5          -45.4        +18.1          -1.75      +1.86      -91.4
ff_cold   -6.8         +68.6          -56.7        -453.5         -2.25      +2.27      -130.8
========  ===========  =============  ===========  =============  =========  =========  =========

At tt the clocks move x1 by -39.8 uV a clock after the chopper, -0.11 fC of differential charge, and by +/-43 uV and +/-23 uV in the parts that the chopper alternates. The design review's hand estimate from the extracted capacitances of ch and chb to the input-gate nodes (0.070 fF of imbalance, at most 0.112 fC a clock, 39 uV a clock on x1, finding I7) is of the same size and sense. At ff_cold the p2 part alternates by +/-454 uV with the chopper, the integrated offset of the OTA at that corner (about 0.93 mV at the input pair, with no mismatch in the run), which the chopper cancels over two clocks. With only two clocks left for the operating point after reset (commit b5a57eb), the bench read +/-1.8 mV at ss_cold, decaying by about a third a clock, so the 16 settling clocks are needed. The summing-node common mode steps by about 2 mV in each phase and returns. What remains after the chopper, -67 uV to -131 uV at the input, already exceeds the +/-50 uV of the chopped-offset stretch row before any mismatch (``release:chopped_offset``).

SNDR
----

The sndr bench (``python3 -m humsig.benches.sndr``, run by signoff at each corner with the extracted integrator1 as its cell) measures what integrator1 does in one p2 and feeds it to the loop model of the SNDR rows. It merges the netlist's parallel fingers (1044 device instances to 436, exact with parasitics = "c") and runs one transient on one thread: six clocks of reset and eight clocks that hold x1 at 0 V, the walk through the residual table's cells, and the gain bench's staircase. The deck has no trnoise source. Its settings are reltol 1e-4, vntol 0.1 uV, abstol 0.1 pA, a 1 ns largest step and 1 ns clock edges, with gear integration, which keep x1 of the open integrator within 8.5 uV of reltol 1e-5 over 200 clocks (study Clock time of integrator1) and the staircase's gains within 0.01 dB of reltol 1e-5 at tt. A corner takes about 6 minutes. The bench then reruns its analysis from its own reads with ``python3 -m humsig.benches.sndr --replay FOLDER``, without ngspice.

x1 and the summing-node difference are read 2 ns before p2e starts to fall, 472 ns into each p2, because the charge of the top-plate switches opening still disturbs both for some 20 ns (finding B6). That charge reaches x1 before the next read, so it is counted in the next clock.

Walk and residual table
~~~~~~~~~~~~~~~~~~~~~~~

The cells are indexed by the ideal end (start plus step) and the step a1 (u - v). The steps are the loop's own, with u at -0.71 V, 0 and +0.71 V and v = +1 or -1 (+/-0.1407 V, +/-0.4852 V and +/-0.8297 V), and the ends are 0, +/-0.73 V, +/-1.1 V and +/-1.46 V, which give the 30 cells whose start lies within +/-1.46 V. The walk (``python3 -m humsig.benches.sndr.walk designs/reference.toml --out benches/sndr_walk.csv``, generated from the design's a1 and committed) starts with the hand clock from 0 V (u = +0.71 V, v = -1) and visits each cell twice, on an even and an odd clock, so that the chopper is in both states, and after moves of opposite decisions, half the cells each way round. Moving clocks carry x1 between cells with inputs within +/-0.71 V, so a start near the edge takes two or more clocks (finding V1). The walk is 130 clocks at the reference a1.

Each clock's residual is its measured end less the end that the model gives from its measured start with the gain curve alone. The cell is the mean of its two visits. Half their difference holds the chopper's alternating part and the memory of the previous decision, which a cell of end and step cannot hold (finding B7), and both are fitted to the 30 cells' half differences. The loop model adds the memory times the previous decision to each clock. The other clocks of the walk are predicted from the table, the memory and the chopper part, and the worst difference is printed as the check of the interpolation. Cells beyond the reach hold the outermost measured end of their step (finding B8).

Gain curve
~~~~~~~~~~

The staircase is the gain bench's: x1 is carried to -1.5 V through -0.75, -1.0, -1.2 and -1.4 V, then up to +1.5 V in 0.1 V steps, each level held a second clock (the bottom level a third) with the chopper held. The gain of each step is the change of x1 over the change of the summing-node difference at the last clock of each level. signoff gives a command bench its own cell's netlist only, so the curve is that of the OTA inside the extracted integrator1 at the corner's own supply. At tt and 1.8 V it matches the gain bench on the extracted int1_ota (``signoff sim signoff/integrator1.toml ota_gain --corner tt --at vdd=1.8``, commit 6095f8f) within 0.2 dB at every step: 105.82 dB and 105.8 dB in the middle, 88.36 dB and 88.6 dB at -1.45 V, 97.15 dB and 97.3 dB at -1.35 V.

Loop model
~~~~~~~~~~

The loop runs the design's tone (300 Hz at -3 dBFS) for 100 000 clocks after 2 000 start-up clocks, one run with the design's fixed seed. It takes a1 = b1 from the extracted array, Cin and C1f each as its units at the corner's MIM value plus the wiring beside them, and the summing node's other wiring as the parasitic of the gain curve's charge balance. The gain curve and the residual table come from the walk, and kT/C of Cin at the corner's temperature and the OTA's input noise enter as noise at the integrator's input. The OTA noise is an estimate, 2 k T (1 + rho) gamma beta / Cc with gamma = 1, rho = 1 and Cc = 586 fF following the MIM corner, not a .noise run (finding V9). The input gate's on-resistance is not entered on its own: the walk's ends already hold the real gate's sampling, and a gate that left part of the previous level would show in the memory term. Its own figure (0.5 ns with Cin at tt in the switch bench, 39.5 ns at worst in the switch sizing) leaves at most 5 ppm of the step after 480 ns. The second integrator and the comparator are ideal.

Results
~~~~~~~

At the four CI corners (``signoff sim signoff/integrator1.toml sndr --corner tt,ss_hot,ss_cold,ff_cold`` at commit 284a6db, the figure sndr_less_dc_db added by ``--replay`` on the same reads at commit 4b26a07), the rows read:

=======  ===========  ===========  =======  ====================  ===========  ===============  ===========
corner   sndr_psd_db  sndr_fit_db  hd3_dbc  DC at the input (uV)  dc_limit_db  sndr_less_dc_db  peak x1 (V)
=======  ===========  ===========  =======  ====================  ===========  ===============  ===========
tt       73.87        73.87        -101.2   -78.0                 73.92        95.06            1.467      
ss_hot   75.08        75.08        -102.7   -67.7                 75.15        95.08            1.456      
ss_cold  78.71        78.71        -100.9   -44.4                 78.82        95.85            1.467      
ff_cold  72.93        72.93        -99.8    -86.9                 72.98        94.60            1.461      
=======  ===========  ===========  =======  ====================  ===========  ===============  ===========

Both rows are missed at every corner by 11 dB to 17 dB. The spectrum counts the DC of the bitstream as in-band noise, as the reference document's Appendix B does (a DC of d reads (5/3) d^2), and the DC that the loop settles to is the input-referred offset of integrator1: the charge that its clocks inject and the chopper does not remove (finding I7, and the injection bench above, -82 uV at tt). dc_limit_db is the figure that this DC alone leaves, and it lies within 0.11 dB of the rows' figures. The same record less its Hann-weighted mean reads 94.6 dB to 95.9 dB. HD3 stays at -99.8 dBc or below and x1 peaks at 1.456 V to 1.467 V, inside the gain curve's measured 1.5 V. The rows stay open (``integrator1:spec:sndr``, ``integrator1:spec:sndr_fit``) until the offset comes below about 10 uV at the input at every corner (finding V6). The 98 dB stretch row reads the same figures.

.. figure:: sndr_psd.png

   PSD of the loop's record at each CI corner (``python -m humsig.plot sndr tt ss_hot ss_cold ff_cold --out doc/sndr_psd.png`` in the folder of the ``--replay`` runs above). The DC itself sits in bin 0, off the logarithmic axis, and its window skirt is the rise below 20 Hz.

The loop's inputs from the walk:

=======  =======  ========  ========  =================  ==============  ===============  ==============================
corner   a1       Cin (fF)  C1f (fF)  summing node (fF)  OTA noise (uV)  least gain (dB)  first and last read apart (dB)
=======  =======  ========  ========  =================  ==============  ===============  ==============================
tt       0.48518  1397.9    2881.2    340.0              132.8           87.88            0.18                          
ss_hot   0.48519  1614.3    3327.2    340.0              142.6           76.86            9.13                          
ss_cold  0.48519  1614.3    3327.2    340.0              109.1           86.68            0.13                          
ff_cold  0.48516  1201.9    2477.4    340.0              126.0           90.90            0.21                          
=======  =======  ========  ========  =================  ==============  ===============  ==============================

Least gain is the staircase's least step gain over +/-1.45 V. The last column is the largest difference between a level's first and last reads. At ss_hot the step into +1.5 V reads 9.1 dB apart, so the top of the curve at that corner rests on the level's second clock.

The residual tables in uV (rows are steps, columns ideal ends; the empty cells start beyond +/-1.46 V):

tt::

    step \ end      -1.46    -1.10    -0.73    +0.00    +0.73    +1.10    +1.46
    -0.8297 V        18.8     21.0     18.6     22.3
    -0.4852 V      -102.6   -101.8   -102.1   -104.3   -104.1
    -0.1407 V      -227.8   -224.4   -225.5   -228.9   -227.6   -228.4
    +0.1407 V                154.4    156.4    152.7    151.9    151.6    148.4
    +0.4852 V                          30.1     30.3     26.5     28.1     26.8
    +0.8297 V                                  -89.9    -96.1    -98.1    -97.2

ss_hot::

    step \ end      -1.46    -1.10    -0.73    +0.00    +0.73    +1.10    +1.46
    -0.8297 V        24.5     15.7     16.4     16.8
    -0.4852 V       -83.0    -89.5    -87.7    -89.2    -91.8
    -0.1407 V      -191.7   -193.6   -193.7   -193.8   -195.4   -196.6
    +0.1407 V                130.6    131.2    131.5    129.8    129.1    126.0
    +0.4852 V                          24.7     25.6     25.5     24.9     19.9
    +0.8297 V                                  -78.9    -79.4    -79.5    -88.0

ss_cold::

    step \ end      -1.46    -1.10    -0.73    +0.00    +0.73    +1.10    +1.46
    -0.8297 V        36.4     38.5     35.9     37.1
    -0.4852 V       -81.7    -79.6    -78.6    -82.1    -82.4
    -0.1407 V      -195.4   -187.9   -186.8   -188.5   -193.0   -189.3
    +0.1407 V                148.3    153.7    152.1    147.4    149.8    152.2
    +0.4852 V                          32.3     36.4     32.6     29.7     32.6
    +0.8297 V                                  -71.6    -75.3    -75.9    -75.2

ff_cold::

    step \ end      -1.46    -1.10    -0.73    +0.00    +0.73    +1.10    +1.46
    -0.8296 V        35.6     30.0     29.1     34.2
    -0.4852 V      -114.1   -113.6   -117.6   -122.4   -120.0
    -0.1407 V      -269.5   -262.6   -266.6   -273.6   -268.0   -273.6
    +0.1407 V                191.6    195.6    182.9    183.1    182.1    180.7
    +0.4852 V                          39.1     40.0     26.5     30.9     30.5
    +0.8296 V                                 -107.1   -121.0   -124.6   -124.7

Each row is nearly flat along the ends, and the rows follow the input and the decision: at tt a cell holds about -37 uV, -65 uV times v and -175 uV times u (a b1 about 360 ppm below a1). The gain curve's own share is small beside them.

Fitted figures (the memory and the chopper part from the cells' half differences; the pole error, gain error and offset from a least-squares fit of end = (1 - p) start + (1 - g) step + offset over the cells that end within +/-0.73 V; the nonlinear part is the worst distance of the cells' change of x1 from a straight line in the step, in ppm of the largest step of 0.83 V):

=======  ===========  ============  =====================  ===========  ================  ================  ===============  ===================  ===================
corner   memory (uV)  chopper (uV)  memory fit worst (uV)  offset (uV)  pole error (ppm)  gain error (ppm)  nonlinear (ppm)  worst residual (uV)  worst off-cell (uV)
=======  ===========  ============  =====================  ===========  ================  ================  ===============  ===================  ===================
tt       +239.5       -45.1         4.1                    -36.9        30.5              -9.9              574              228.9                13.7               
ss_hot   +203.2       -36.4         2.8                    -31.8        26.3              -6.1              487              196.6                8.1                
ss_cold  +215.6       -29.8         2.1                    -20.7        27.9              -4.7              506              195.4                38.8               
ff_cold  +307.3       -52.6         4.0                    -41.7        38.8              -7.2              718              273.6                12.8               
=======  ===========  ============  =====================  ===========  ================  ================  ===============  ===================  ===================

The offset of -20.7 uV to -41.7 uV a clock on x1 is the DC above, divided by a1. The memory is 0.04 % to 0.06 % of the full reference charge a1 x 1 V and follows the previous decision, not the previous step. Its cause in the circuit is not known (finding B7). The nonlinear part comes from the jump between the two decisions' rows, which a straight line in the step cannot follow, not from a curvature within either decision. The off-cell check reads 8.1 uV to 13.7 uV at three corners and 38.8 uV at ss_cold, at walk clock 110, a move from 0.943 V to 0.489 V whose step of -0.454 V lies between the table's steps. Before the eight settling clocks the walk's first clocks at ss_cold read up to 85 uV (finding V7).

At the six edge cells the gain curve's own part (the model's end with the curve less the ideal end) stands beside the residual (finding V5). A curve read with the wrong sign or twice too large would show as a residual of its own size and opposite sign.

=======  ================  ===============  =============
corner   cell (end, step)  curve part (uV)  residual (uV)
=======  ================  ===============  =============
tt       -1.46 V, -0.14 V  +9.1             -227.8
tt       -1.46 V, -0.49 V  +12.0            -102.6
tt       -1.46 V, -0.83 V  +14.3            +18.8
tt       +1.46 V, +0.14 V  -8.7             +148.4
tt       +1.46 V, +0.49 V  -11.6            +26.8
tt       +1.46 V, +0.83 V  -13.9            -97.2
ss_hot   -1.46 V, -0.14 V  +21.1            -191.7
ss_hot   -1.46 V, -0.49 V  +26.0            -83.0
ss_hot   -1.46 V, -0.83 V  +29.2            +24.5
ss_hot   +1.46 V, +0.14 V  -21.9            +126.0
ss_hot   +1.46 V, +0.49 V  -26.6            +19.9
ss_hot   +1.46 V, +0.83 V  -29.8            -88.0
ss_cold  -1.46 V, -0.14 V  +8.3             -195.4
ss_cold  -1.46 V, -0.49 V  +10.6            -81.7
ss_cold  -1.46 V, -0.83 V  +12.3            +36.4
ss_cold  +1.46 V, +0.14 V  -8.1             +152.2
ss_cold  +1.46 V, +0.49 V  -10.4            +32.6
ss_cold  +1.46 V, +0.83 V  -12.1            -75.2
ff_cold  -1.46 V, -0.14 V  +7.3             -269.5
ff_cold  -1.46 V, -0.49 V  +9.8             -114.1
ff_cold  -1.46 V, -0.83 V  +11.9            +35.6
ff_cold  +1.46 V, +0.14 V  -7.0             +180.7
ff_cold  +1.46 V, +0.49 V  -9.5             +30.5
ff_cold  +1.46 V, +0.83 V  -11.6            -124.7
=======  ================  ===============  =============

Hand calculation
~~~~~~~~~~~~~~~~

The first clock of the walk starts at 0 V after the settling clocks and steps +0.83 V (u = +0.71 V, v = -1). With Cin and C1f from the array, the summing node's 340 fF and the curve's gain A at the end, its end is a1 (u - v) / (1 + (1 + (Cin + Csum)/C1f)/A). At tt: a1 = 1397.9/2881.2 = 0.48518, a1 x 1.71 V = 0.829653 V, A = 104.7 dB (1.7e5) and 1 + (1397.9 + 340.0)/2881.2 = 1.603, so the end is 0.829653/(1 + 9.3e-6) = 0.829645 V, the bench's hand_end_v. The measured end lies -54.4 uV from it. Less the start after the settling clocks (-245.3 uV) and the memory of the previous decision (+239.5 uV), -48.6 uV remain, which the cells of the same step (-89.9 uV to -98.1 uV) and the chopper part (45.1 uV) account for. A factor of 2 in a1 or a swapped sense would move the end by 0.41 V or 1.66 V.

=======  ============  ======================  =======================  ==========================
corner   hand end (V)  start after reset (uV)  measured less hand (uV)  less start and memory (uV)
=======  ============  ======================  =======================  ==========================
tt       0.829645      -245.3                  -54.4                    -48.6                     
ss_hot   0.829669      -211.1                  -49.1                    -41.2                     
ss_cold  0.829673      +185.0                  +363.3                   -37.3                     
ff_cold  0.829613      -126.4                  +118.5                   -62.4                     
=======  ============  ======================  =======================  ==========================

The crossing where the summing-node switches leak most
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 125 C and 1.6 V (``signoff sim signoff/characterise.toml sndr --corner ff_hot_1v6``, commit 284a6db) the residual table in fC, the residual times C1f (2881.2 fF):

::

    step \ end      -1.46    -1.10    -0.73    +0.00    +0.73    +1.10    +1.46
    -0.8297 V       0.070    0.064    0.063    0.061
    -0.4852 V      -0.295   -0.292   -0.289   -0.294   -0.302
    -0.1407 V      -0.650   -0.640   -0.642   -0.642   -0.650   -0.655
    +0.1407 V                0.433    0.436    0.437    0.431    0.428    0.423
    +0.4852 V                         0.079    0.084    0.085    0.079    0.080
    +0.8297 V                                 -0.267   -0.268   -0.271   -0.279

The charge lost at each cell changes by at most 0.016 fC along the ends of one step, which is what a leak that grows with the summing-node or output level would show. The rows differ by the input and the decision, as at the CI corners. SNDR there reads 73.91 dB, 94.76 dB less the DC.

Crossings
~~~~~~~~~

The sndr bench at the crossings of ``signoff/characterise.toml`` (``signoff sim signoff/characterise.toml sndr --corner ff_hot_1v6,fs_hot_1v6,fs_hot_1v95,sf_cold_1v6,fs_cold_1v6,sf_room_1v6,fs_room_1v6,ss_hot_low_passives,ff_cold_high_passives`` at commit 284a6db, sndr_less_dc_db by ``--replay`` at commit 4b26a07):

=====================  ===========  ===========  =======  ====================  ===============  ===============  ===========  ===================
crossing               sndr_psd_db  sndr_fit_db  hd3_dbc  DC at the input (uV)  sndr_less_dc_db  least gain (dB)  memory (uV)  worst off-cell (uV)
=====================  ===========  ===========  =======  ====================  ===============  ===============  ===========  ===================
ff_hot_1v6             73.91        73.91        -102.8   -77.5                 94.76            74.42            +234.2       6.0                
fs_hot_1v6             73.33        73.33        -102.5   -82.9                 94.62            74.92            +235.9       9.4                
fs_hot_1v95            71.82        71.82        -102.7   -98.9                 94.63            79.41            +236.3       22.2               
sf_cold_1v6            79.23        79.23        -96.9    -41.5                 94.13            85.57            +289.4       40.1               
fs_cold_1v6            75.61        75.61        -102.1   -63.8                 96.13            85.57            +235.8       9.3                
sf_room_1v6            77.22        77.22        -99.4    -52.7                 94.72            80.32            +244.3       21.3               
fs_room_1v6            74.01        74.01        -102.2   -76.8                 95.55            80.80            +234.1       3.9                
ss_hot_low_passives    72.03        72.03        -101.8   -96.4                 93.82            71.14            +274.3       11.5               
ff_cold_high_passives  79.75        79.75        -99.5    -39.2                 95.92            86.93            +225.4       29.1               
=====================  ===========  ===========  =======  ====================  ===============  ===============  ===========  ===================

Every crossing misses the row by its DC in the same way, and less the DC every crossing reads 93.8 dB or more. The least gain over the staircase, 71.1 dB at ss_hot_low_passives, stays above the 60 dB that the architecture asks for at +/-1.46 V.

C1f units dropped
~~~~~~~~~~~~~~~~~

The fault dropped_c1f_units (``tests/faults/dropped_c1f_units.patch``: the array compiler places 52 of the 68 C1f units on each side, in schematic and layout alike, so a1 = b1 = 0.634) was run outside CI on a copy with the patch, rebuilt with ``make gds integrator`` and walked with ``signoff sim signoff/integrator1.toml sndr --corner tt,ss_hot,ss_cold,ff_cold`` (commit 284a6db):

=======  ===========  ===========  =======  ====================  ===========  ===============  ===========
corner   sndr_psd_db  sndr_fit_db  hd3_dbc  DC at the input (uV)  dc_limit_db  sndr_less_dc_db  peak x1 (V)
=======  ===========  ===========  =======  ====================  ===========  ===============  ===========
tt       70.09        70.09        -77.8    -99.6                 71.79        75.16            1.564      
ss_hot   69.95        69.95        -75.4    -90.8                 72.60        73.44            1.559      
ss_cold  74.11        74.11        -77.9    -47.5                 78.23        76.31            1.558      
ff_cold  70.76        70.75        -79.6    -101.2                71.66        78.14            1.564      
=======  ===========  ===========  =======  ====================  ===========  ===============  ===========

The walk follows the patched array (131 clocks at a1 = 33/52). x1 reaches 1.564 V, past the gain curve's measured 1.5 V, about 1 400 clocks of each run end past the table's 1.46 V, and HD3 rises to -75 dBc to -80 dBc. Less the DC the fault reads 73.4 dB to 78.1 dB against 94.6 dB to 95.9 dB without it. Without the fault spec:sndr does not pass, so no [[fault]] entry can hold the catch yet (``release:fault_dropped_c1f_units``). The count of 16 comes from the loop model with the measured gain curves of the first walk at ss_hot, ss_cold and ff_cold, without the residual table, which reads 94.1 dB to 96.1 dB with no unit dropped, 85.5 dB to 90.4 dB with 12, 80.1 dB to 80.3 dB with 14 and 73.3 dB to 75.4 dB with 16, the first count that fails the row by 14 dB or more at each of those corners (a scratch run of ``model.loop_figures``, not kept in the project).

Clock time
----------

The clock time of the extracted integrator1 and the settings that hold it are in the study Clock time of integrator1. The merge of parallel fingers (``python -m humsig.benches.merge``) takes the extracted integrator1 from 1044 instances (750 transistors) to 436 (142). At the settings that pass the open-loop convergence check (reltol 1e-5, vntol 0.1 uV, abstol 0.1 pA, 1 ns largest step and 1 ns edges) the 200-clock deck takes 6.93 s a simulated us as extracted and 1.35 s merged, alone on one core. The loop deck, with int2 and the comparator added, would take about 2.2 s to 2.7 s a us, 5.5 to 6.7 times the 0.4 s that it must reach, so the loop rows are not built on it (``integrator1:spec:loop_dc``).

Not run
-------

Mismatch and noise of the extracted integrator1 are not run. The OTA's input noise in the loop model is an estimate, not a .noise run, and the sndr bench's memory of the previous decision has no cause found in the circuit yet. The injection bench ran at the CI corners only, and with the input and reference common modes equal. The settling bench ran with 10 fF standing in for the second integrator's sampling capacitor.
