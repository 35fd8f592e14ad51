# resistor generator cases for signoff's drc and lvs; tests/test_resistor.py draws them into build/tests/resistor
kind = "analog"
kit = "sky130"
name = "resistor_cases"

[library]
cells = ["res_9p48", "res_160p8_s4", "res_1p53_s3"]
layout = "build/tests/resistor/gds/{cell}.gds"
schematic = "build/tests/resistor/spice/{cell}.spice"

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
