# the 2 um OTA sizes as humsig ota wrote them, kept for the layout tests

[bias]
reference = {fingers = 24, l = 2.0}
tail_sink = {fingers = 3, l = 2.0}
tail_diode = {fingers = 4, l = 1.0}
load_sink = {fingers = 5, l = 2.0}
load_diode = {fingers = 4, l = 1.0}
vref1_source = {fingers = 9, l = 1.0}
vref1_diode = {fingers = 2, l = 0.25}
replica = {fingers = 5, l = 0.5}
replica_sink = {fingers = 3, l = 2.0}
replica_resistor_um = 160.8
ncascode_source = {fingers = 7, l = 1.0}
ncascode_diode = {fingers = 4, l = 1.0}
ncascode_resistor_um = 91.9
pcascode_diode = {fingers = 5, l = 0.5}
pcascode_sink = {fingers = 4, l = 2.0}
pcascode_resistor_um = 120.6
decoupling_um = 31.6

[core]
tail = {fingers = 16, l = 1.0}
pair = {fingers = 10, l = 0.5}
sink = {fingers = 14, l = 2.0}
ncascode = {fingers = 6, l = 1.0}
pcascode = {fingers = 10, l = 0.5}
cm_pair = {fingers = 8, l = 0.5}
driver = {fingers = 14, l = 0.25}
load = {fingers = 36, l = 1.0}
top = {fingers = 16, l = 1.0}
cm_tail = {fingers = 5, l = 2.0}
cm_diode = {fingers = 10, l = 1.0}

[compensation]
capacitor_um = 16.62
resistor_um = 9.48

[cmfb]
sense_um = 7.0
refresh_um = 5.0

[switches]
input = {fingers = 1, finger_um = 2.8, l = 0.15}
fold = {fingers = 1, finger_um = 2.0, l = 0.15}
top = {fingers = 1, finger_um = 2.0, l = 0.15}
cmfb = {n = {fingers = 6, finger_um = 0.7, l = 0.15}, p = {fingers = 9, finger_um = 0.7, l = 0.15}}
reset = {fingers = 1, finger_um = 1.0, l = 0.15}

[sizing]
second_stage_ua = 19.0
notes = ["pair density limit 0.1372 uA/um for VSG 1.1 V at sf, -40 C", "Cc 562 fF, set by the edge time constant at ss_hot"]
