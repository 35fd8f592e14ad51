# sky130 GDS layer and datatype pairs
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
}

DBU = 0.001               # um per database unit
GRID = 5                  # manufacturing grid in database units
