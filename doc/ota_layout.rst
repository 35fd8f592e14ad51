int1_ota layout
===============

The layout of int1_ota and its bias cell is drawn by ``humsig ota-layout build/ota/int1_ota.toml`` (``make ota``) into ``build/gds/int1_ota.gds``, one flat cell. The generator in ``humsig/layout/ota/`` reads the sizes file and writes the schematic's own netlist from it, so every finger, capacitor and resistor segment that the schematic holds is drawn, and nothing else. Every finger is one kit instance and one diffusion island of the sized width and length, so a new finger width or length in the sizes file needs no change to the generator.

Floorplan
---------

The cell is mirror-symmetric about a vertical axis, the p side on the left. From the top down it holds:

- a band of the passive devices: on each side the Miller capacitor, the CMFB sense capacitor, the two refresh capacitors and the nulling resistor, mirrored, and in the middle the three bias resistors and the vcm_in decoupling MIM;
- a channel of met2 tracks that joins the trunks falling from the band;
- the device rows, each in its own tap ring: CMFB transmission gates (two PMOS rows, two NMOS rows), second-stage loads, drivers, chopped top sources, PMOS cascodes with the top chopper at their ends, the vtop and vdump diodes, the tail, the input pair, the NMOS switch row (input chopper, fold chopper and both resets), NMOS cascodes, folding sinks, common-mode tails, common-mode pairs, and the bias cell (the ibias mirror, the vbnc and vref1 diodes, the PMOS mirror with the vbp2 and vbpc diodes, the replica in its own well).

=================  ======================================================
figure             value at the 4 um sizes
=================  ======================================================
outline            160.10 um x 279.33 um, 44,720 um2 (int1_ota.area_um2)
rows               20, none longer than 80 um
MOS instances      502, of which 36 are shorted dummies
resistor segments  12
MIM capacitors     9
=================  ======================================================

The outline and counts are those that ``humsig ota-layout build/ota/int1_ota.toml`` prints and the area that ``signoff run`` reports for int1_ota, at commit c9e2097. A row is folded only where it would pass 80 um, and at the 4 um sizes none is.

Rows
----

A row is a line of fingers, each with its source on the left and its drain on the right, every gate parallel. In a mirrored row the fingers right of the axis are flipped, so their columns mirror those of the left half. Each source and drain has a met1 stub down to a met2 track of its net below the row, and each gate a stub up to a track above it.

The tracks are ordered from the row outwards. A side pair whose p net keeps to the left half and whose n net keeps to the right half (r1pt and r1nt, outp and outn, inp and inn, fp and fn in the chopper row, ta and tb in the pcascode row) shares one depth, with the p track on the left and the n track on the right. Such pairs take the depths nearest the row. Every other net follows in order of first appearance from the left, and the bulk comes last unless a dummy has placed it earlier. A pair whose fingers alternate across the whole row (outp and outn in the load row) needs two tracks at neighbouring depths. In the CMFB rows this puts vref1 and vcm_out between the outputs and vcmfb. The generator refuses a layout in which two tracks at one depth come within 0.14 um of each other.

A net that reaches more than one track, or a port, has a vertical met3 trunk at its own column, with a via2 wherever it crosses one of its tracks. Side nets (gp and gn, fp and fn, and so on) and the clocks ch and chb have their trunks at mirrored columns. The trunks of gp, gn, fp and fn have a vss trunk in the column at each side, so the clock trunks couple to both gates alike. Trunks from the band fall from the capacitor plates and resistor terminals at their own columns, and every row track of that net reaches them.

The input pair is a common-centroid row (ABBA) with a dummy at each end. With an even finger count a side the row maps each side onto itself about the axis, and with an odd count it maps one side onto the other, with the two centroids a fifth of a finger apart. Every mirror and pair of matched sources is interdigitated with a dummy at each end of each row; side pairs are spread over the left half of the row and mirrored, so the row maps the p device onto the n device. A row longer than 80 um is folded into rows of equal length from the same half. The switches keep their fingers together, with no dummies.

Dummies are shorted: gate, drain, source and bulk are on the row's bulk net, so LVS drops them and the schematic does not hold them. The extracted netlist keeps them.

Wells and rings
---------------

Every NMOS row has a p-tap ring on vss and every PMOS row an n-tap ring in its own n-well. The input pair's well is tied to tail by its ring and holds nothing else. A second ring, of p-tap on vss, stands round it. The replica's well is on its source (rep_source). Rows stand 2 um apart, so no two wells are closer than 1.27 um. Each resistor has its own p-tap ring, since the generator draws no substrate tie.

Capacitors and resistors
------------------------

The MIMs are squares drawn by the capacitor tiler's own unit function. A bottom plate's trunk leaves the plate on met3 and a top plate's trunk starts on a via3 1.6 um below the plate, so no unrelated met3 comes within 1.34 um of a capm. The resistors are res_high_po_0p35 from the project's resistor generator. The schematic writes each in the fewest segments of at most 31 um whose length lies on the 5 nm grid, because the kit adds a contact resistance to every segment. A single-segment resistor has both terminals over one column, so its far terminal steps aside on met2 before its trunk falls.

========  ==========  ========  ===========
resistor  length um   segments  segment um
========  ==========  ========  ===========
RREP      67.0        4         16.75
RCP       100.5       4         25.125
RCN       57.4        2         28.7
RZP, RZN  9.69        1         9.69
========  ==========  ========  ===========

Verification
------------

``signoff run signoff/integrator1.toml`` passes drc (KLayout and Magic), lvs and pex for int1_ota with the other cells of integrator1. ``tests/test_ota_layout.py`` draws a two-plus-two NMOS mirror and an ABBA PMOS pair in its own well through signoff's drc and lvs, and checks on the built cell that the gate area of every device is its fingers times width times length, that the side devices' gates are mirrored about the axis, that the pair's well is its own and holds only the pair, and that every port is labelled on metal. It refuses a sizes file with a missing or garbled entry.

Not checked: antennas, and the matching of the drawn rows by simulation (no mismatch run of the extracted OTA exists yet).
