Input pair at half width
========================

The half_input_pair patch (``tests/faults/half_input_pair.patch``) halves the input pair's finger count after the sizing has chosen it and its replica, at the same tail current. With 4 um fingers the pair falls from 8 to 4 fingers a side, still an even count, so the layout generator draws it ABBA as before.

Predicted by the sizing
-----------------------

.. include:: half_input_pair_prediction.rst

Run on the extracted OTA
------------------------

The patch was applied to a clone of the project at commit ac43cc7 (the 4 um sizes and the layout before the track-order mend of finding X1), the OTA re-sized and redrawn with ``humsig ota`` and ``humsig ota-layout``, and the halved OTA run on its extracted netlist outside CI with ``signoff sim signoff/integrator1.toml ota_gain`` and ``signoff sim signoff/characterise.toml ota_step --corner CORNER`` at the four CI corners. Their printed output is kept in ``doc/studies/half_input_pair_runs/``. The unpatched figures are those of the same benches on the extracted OTA in ``doc/ota.rst``.

=======  ===========  ===============  =============  ===========
corner   gain_min_db  gain at -1.45 V  settle_ns_max  cm error mV
=======  ===========  ===============  =============  ===========
tt       104.13       80.6             212.1          18.4
ss_hot   102.15       76.4             258.0          9.2
ss_cold  107.22       86.5             280.3          14.9
ff_cold  104.29       83.9             172.5          21.7
=======  ===========  ===============  =============  ===========

No row moves past its limit: the least gain stays 42 dB above 60 dB and the slowest step settles in 280 ns against 500 ns. The halved pair does move the summing-node common mode at the start of a step, because the pair's source-gate voltage rises with its density while the replica keeps its own. At ff_cold the step back from the edge starts 21.7 mV from vcm_in, and the step bench fails its own 20 mV check there. The settling bench of integrator1 will hold the same check against vcm_in plus the reference-to-input difference (finding O5), so the case may be caught there once that bench exists, by 1.7 mV. Until then no [[fault]] entry can name a row that fails, and the case stays the listed miss ``tests/test_ota.py::test_half_input_pair_moves_a_row_past_its_limit`` under ``release:fault_half_input_pair``.
