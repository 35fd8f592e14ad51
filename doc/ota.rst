int1_ota: first-integrator OTA and bias cell
=============================================

int1_ota is the fully differential, chopped two-stage OTA of integrator1 with its bias cell. The first stage is a PMOS-input folded cascode, the second a class-A NMOS common-source stage with PMOS loads and Miller compensation. The cell exists as a schematic only, written by ``humsig ota`` from the sizes that it derives from the tool's own gm/ID tables (``humsig gmid``). It has no layout yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - inp, inn
     - in
     - summing nodes of integrator1; inp to outp is inverting
   * - outp, outn
     - out
     - x1, around vcm_out
   * - vcm_in
     - out
     - common mode of the summing nodes, from the replica in the bias cell
   * - vcm_out
     - in
     - output common mode, 0.8 V
   * - ibias
     - in
     - 10 uA into the cell
   * - ch, chb
     - in
     - chopper clock and its complement
   * - p1, p1b, p2, p2b
     - in
     - integrator phases, which refresh the CMFB
   * - rst
     - in
     - reset, asserted high; shorts the first-stage outputs together and presets the CMFB node
   * - vdd, vss
     - supply
     -

Circuit
-------

The input pair (MINP, MINN) sits at vcm_in with its n-well on the tail node. Its drains fold into NMOS sinks held near 0.2 V, and NMOS cascodes carry the signal up to the first-stage outputs o1p and o1n, which PMOS top sources feed through PMOS cascodes. Three choppers, all switched by ch and chb, modulate the signal and every current source whose mismatch reaches the output: NMOS switches at the pair gates, NMOS switches between the folding nodes and the cascode sources, and PMOS switches between the top sources and their cascodes. The only switches on a summing node are the four NMOS devices of the input chopper.

A local loop holds the first stage's common mode. Two NMOS pairs compare o1p and o1n with a reference on vcmfb and steer their tails into the diode that biases the top sources. The sensing halves drain into a dummy diode, so that both halves of each pair see the same drain voltage. The top sources carry exactly the current that the sinks leave over from the pair, as the mirrors draw them, so the pairs sit balanced.

The second stage's PMOS loads are a mirror of ibias (gate vbp2), so its current is set by the mirror and not by the drivers' gate voltage. Its output common mode is held by a switched-capacitor CMFB that moves the first stage's common-mode reference. Sense capacitors tie both outputs to vcmfb, and two refresh capacitors a side, one for each phase, are charged to vcm_out less vref1 and then placed across the outputs and vcmfb. vref1 is the gate voltage of a copy of the drivers at their current density, so vcmfb sits near vref1 when the output common mode is right. The CMFB thus closes through the first stage's local loop and the drivers, and the Miller capacitors compensate it as they do the differential loop.

While rst is asserted an NMOS switch shorts o1p to o1n, so that an offset cannot drive the open-loop stage apart and leave charge on C1f, and another ties vcmfb to vref1, because vcmfb has no DC path of its own.

Each Miller capacitor Cc has a res_high_po nulling resistor in series, sized to put the zero on the output pole at tt.

The bias cell mirrors ibias into every branch. vcm_in is the gate of a diode-connected copy of one pair device (MREP, at the pair's current density, its n-well on its source) whose source hangs from vdd through a res_high_po resistor that drops 0.2 V at the replica's current. The pair's tail therefore keeps 0.2 V at every corner, and vcm_in is vdd less the pair's source-gate voltage less 0.2 V. A MIM capacitor holds vcm_in against the charge that the Cin top plates draw at each reset. The NMOS cascode gate is a diode above a resistor that drops 0.2 V, and the PMOS cascode gate a diode below one, so that the sinks and the top sources keep 0.2 V.

Sizing
------

``humsig ota designs/reference.toml`` sizes the cell from the tables swept at the CI corners and the crossings. The targets, currents and loads are in section ``[ota]`` of the design file. Every device is drawn as whole fingers of 2 um, the width at which the tables are swept, because the kit's models choose their bin by the total width and a single wide device does not simulate as its fingers do.

* The pair's density is the highest that keeps its source-gate voltage at 1.10 V or less at sf, -40 C and 1.6 V.
* The other devices are biased at a fixed gm/ID in tt at 27 C (lengths and gm/ID in ``humsig/ota/sizing.py``).
* Cc is the largest that keeps the loop time constant at 43 ns or less for an output at the swing edge (1.46 V differential) at every CI corner at 1.6 V, with the second stage's gain at the edge read from the tables, at the high passives corner where the corner has one.
* The second stage carries (C_L + Cc) times the first stage's slew rate, so that the pull-up never limits slewing.
* Each diode that copies a device's density (vref1, vbp2, the replica, the cascode gates) takes a whole number of that device's fingers, and each branch a whole number of the ibias mirror's unit fingers. Small integers are searched so that every ratio lands within a few per cent, because a rounded 1 uA branch can be 30 % off.

The drawn sizes are in `doc/studies/ota_sizes.rst <studies/ota_sizes.rst>`_, and the sizing's own predictions at every corner and crossing in `doc/studies/ota_prediction.rst <studies/ota_prediction.rst>`_. Both are written by ``make studies``.
