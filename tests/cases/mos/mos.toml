# device generator cases for signoff's drc and lvs; tests/test_mos.py draws them into build/tests/mos
kind = "analog"
kit = "sky130"
name = "mos_cases"

[library]
cells = ["mos_n_min", "mos_n_long", "mos_p_wide", "mos_n_full"]
layout = "build/tests/mos/gds/{cell}.gds"
schematic = "build/tests/mos/spice/{cell}.spice"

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
