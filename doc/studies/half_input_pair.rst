Input pair at half width
========================

The half_input_pair patch (``tests/faults/half_input_pair.patch``) halves the input pair's finger count after the sizing has chosen it and its replica, at the same tail current. With 4 um fingers the pair falls from 8 to 4 fingers a side, still an even count, so the layout generator draws it ABBA as before.

Predicted by the sizing
-----------------------

.. include:: half_input_pair_prediction.rst

Run on the extracted OTA
------------------------

The patch was applied to a clone of the project at commit 7744ee0 (the 4 um sizes and the mended layout), the OTA re-sized and redrawn with ``humsig ota`` and ``humsig ota-layout``, and the halved OTA run on its extracted netlist outside CI with ``signoff sim signoff/integrator1.toml ota_gain`` and ``signoff sim signoff/characterise.toml ota_step --corner CORNER`` at the four CI corners. At ff_cold the gain run stopped with a time step too small at the controlled source that drove rstd, so the ff_cold gain is from the same deck with rstd driven by a source of its own, as the gain bench now does. The printed output of the runs is kept in ``doc/studies/half_input_pair_runs/``. The unpatched figures are those of the same benches on the extracted OTA in ``doc/ota.rst``.

=======  ===========  ===============  =============  ===========
corner   gain_min_db  gain at -1.45 V  settle_ns_max  cm error mV
=======  ===========  ===============  =============  ===========
tt       104.20       81.4             214.4          3.0
ss_hot   102.25       77.7             246.7          -2.6
ss_cold  107.28       87.2             265.4          6.3
ff_cold  106.08       92.2             174.1          4.8
=======  ===========  ===============  =============  ===========

No row moves past its limit. The least gain stays 42 dB above 60 dB, the slowest step settles in 265 ns against 500 ns, and the summing-node common mode stays within 6.3 mV of vcm_in. The same runs on the layout before the mend of finding X1 (commit ac43cc7, output in ``doc/studies/half_input_pair_runs/ac43cc7/``) started the step back from the edge 21.7 mV from vcm_in at ff_cold, past the step bench's 20 mV check, but that came from the CMFB's unbalanced wiring and is gone with the mend. No [[fault]] entry can therefore name a row that fails, and the case stays the listed miss ``tests/test_ota.py::test_half_input_pair_moves_a_row_past_its_limit`` under ``release:fault_half_input_pair``.
