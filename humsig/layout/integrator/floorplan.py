"""Where the cells of integrator1 sit, in um from the axis between the two sides (p side at negative x)."""

# summing-node switches and the output reset gate, between the array and the OTA
ROW_B = {"TOP": ("int1_sw_top", -41.0), "P2": ("int1_sw_p2", -36.0), "RSUM": ("int1_sw_rsum", -31.0),
         "ROUT": ("int1_sw_rout", -62.0)}
INVERTER = ("RSTB", "int1_inv", 53.0)

# bottom-plate and input switches with their gates, below the array and flipped to face it
ROW_D = {"IN": ("int1_sw_in", -25.35), "REFP": ("int1_sw_refp", -53.3), "REFN": ("int1_sw_refn", -58.2),
         "NAND": ("int1_nand2", -66.3), "NOR": ("int1_nor2", -78.0)}

# track order from the array outwards, side pairs sharing a height
BAND_B1 = [("sump", "sumn"), ("vss",), ("topp", "topn"), ("outp", "outn"), ("vcm_in",), ("vcm_out",)]
BAND_B2 = [("vss",), ("vdd",), ("rst",), ("rstb",), ("p1e",), ("p2e",), ("ibias",)]
BAND_D1 = [("drvp", "drvn"), ("inp", "inn"), ("refp",), ("refn",)]
BAND_D2 = [("refp_gate_p", "refp_gate_n"), ("refn_gate_p", "refn_gate_n"), ("d", "db"), ("p2",), ("p2b",),
           ("p1",), ("p1b",), ("vss",), ("vdd",)]
GAPS = {"topp": 800}      # room for the via4 pads of the met5 top-plate trunks

# side columns outside the OTA, inner first
LEFT_COLUMNS = ["vss", "p2", "p2b", "rst"]
RIGHT_COLUMNS = ["vdd", "vcm_out", "p1", "p1b"]

# ports taken to the outer edge on a track: (band, net, side)
EDGE_PORTS = [("B1", "outp", -1), ("B1", "outn", 1), ("B2", "p1e", -1), ("B2", "p2e", -1), ("B2", "rst", -1),
              ("B2", "ibias", 1), ("D1", "inp", -1), ("D1", "inn", 1), ("D1", "refp", -1), ("D1", "refn", 1),
              ("D2", "d", -1), ("D2", "db", 1)]

MARGIN = 1.5              # array and OTA to the nearest track
SIDE_GAP = 2.0            # widest cell to the first side column
EXIT_ZONE = 4.3           # cell outline to the nearest track, room for five exits
