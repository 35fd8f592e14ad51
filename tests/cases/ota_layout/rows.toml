# matched rows of the OTA layout for signoff's drc and lvs; tests/test_ota_layout.py draws them into build/tests/ota_rows
kind = "analog"
kit = "sky130"
name = "ota_rows"

[library]
cells = ["row_mirror", "row_pair"]
layout = "build/tests/ota_rows/gds/{cell}.gds"
schematic = "build/tests/ota_rows/spice/{cell}.spice"

# signoff asks an analog configuration for a typical corner and two extremes
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.6
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.95
temp = -40
