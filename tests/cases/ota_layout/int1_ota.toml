# the 4 um OTA sizes as humsig ota wrote them, kept for the layout tests

[bias]
reference = {fingers = 10, finger_um = 4.0, l = 2.0}
tail_sink = {fingers = 1, finger_um = 4.0, l = 2.0}
tail_diode = {fingers = 2, finger_um = 4.0, l = 1.0}
load_sink = {fingers = 2, finger_um = 4.0, l = 2.0}
load_diode = {fingers = 2, finger_um = 4.0, l = 1.0}
vref1_source = {fingers = 7, finger_um = 4.0, l = 1.0}
vref1_diode = {fingers = 1, finger_um = 4.0, l = 0.25}
replica = {fingers = 10, finger_um = 4.0, l = 0.5}
replica_sink = {fingers = 3, finger_um = 4.0, l = 2.0}
replica_resistor_um = 67.0
ncascode_source = {fingers = 7, finger_um = 4.0, l = 1.0}
ncascode_diode = {fingers = 2, finger_um = 4.0, l = 1.0}
ncascode_resistor_um = 57.4
pcascode_diode = {fingers = 3, finger_um = 4.0, l = 0.5}
pcascode_sink = {fingers = 2, finger_um = 4.0, l = 2.0}
pcascode_resistor_um = 100.5
decoupling_um = 31.6

[core]
tail = {fingers = 10, finger_um = 4.0, l = 1.0}
pair = {fingers = 8, finger_um = 4.0, l = 0.5}
sink = {fingers = 6, finger_um = 4.0, l = 2.0}
ncascode = {fingers = 2, finger_um = 4.0, l = 1.0}
pcascode = {fingers = 5, finger_um = 4.0, l = 0.5}
cm_pair = {fingers = 3, finger_um = 4.0, l = 0.5}
driver = {fingers = 5, finger_um = 4.0, l = 0.25}
load = {fingers = 18, finger_um = 4.0, l = 1.0}
top = {fingers = 15, finger_um = 4.0, l = 1.0}
cm_tail = {fingers = 2, finger_um = 4.0, l = 2.0}
cm_diode = {fingers = 8, finger_um = 4.0, l = 1.0}

[compensation]
capacitor_um = 16.96
resistor_um = 9.69

[cmfb]
sense_um = 7.0
refresh_um = 5.0

[switches]
input = {fingers = 1, finger_um = 2.8, l = 0.15}
fold = {fingers = 1, finger_um = 2.0, l = 0.15}
top = {fingers = 1, finger_um = 2.0, l = 0.15}
cmfb = {n = {fingers = 6, finger_um = 0.7, l = 0.15}, p = {fingers = 9, finger_um = 0.7, l = 0.15}}
reset = {fingers = 1, finger_um = 1.0, l = 0.15}
reset_cmfb = {fingers = 1, finger_um = 1.0, l = 0.15}

[sizing]
second_stage_ua = 18.0
notes = ["pair density limit 0.0980 uA/um for VSG 1.1 V at sf, -40 C", "Cc 586 fF, set by the edge time constant at ss_hot"]
