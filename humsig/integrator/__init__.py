from dataclasses import dataclass

CELL = "integrator1"
PORTS = ("inp", "inn", "refp", "refn", "vcm_out", "outp", "outn", "p1", "p1b", "p1e", "p2", "p2b", "p2e",
         "d", "db", "ch", "chb", "rst", "ibias", "vdd", "vss")

# the cells that integrator1 is built from, with their port orders
CELLS = {
    "int1_caps": ("sump", "sumn", "topp", "topn", "drvp", "drvn", "outp", "outn", "vss"),
    "int1_ota": ("inp", "inn", "outp", "outn", "vcm_in", "vcm_out", "ibias", "ch", "chb", "p1", "p1b", "p2", "p2b",
                 "rst", "vdd", "vss"),
    "int1_sw_top": ("top", "vcm_in", "g", "vss"),
    "int1_sw_p2": ("top", "sum", "g", "vss"),
    "int1_sw_in": ("bot", "in", "g", "gb", "vdd", "vss"),
    "int1_sw_refp": ("bot", "refp", "gb", "vdd"),
    "int1_sw_refn": ("bot", "refn", "g", "vss"),
    "int1_sw_rsum": ("sum", "vcm_in", "g", "vss"),
    "int1_sw_rout": ("out", "vcm_out", "g", "gb", "vdd", "vss"),
    "int1_nand2": ("a", "b", "y", "vdd", "vss"),
    "int1_nor2": ("a", "b", "y", "vdd", "vss"),
    "int1_inv": ("a", "y", "vdd", "vss"),
}


class IntegratorError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict

    def line(self):
        try:
            order = CELLS[self.cell]
        except KeyError:
            raise IntegratorError(f"{self.name}: no cell {self.cell!r} in integrator1") from None
        if set(self.nets) != set(order):
            raise IntegratorError(f"{self.name}: {self.cell} has ports {' '.join(order)}, "
                                  f"not {' '.join(sorted(self.nets))}")
        return f"X{self.name} {' '.join(self.nets[port] for port in order)} {self.cell}"


def side(tag, decision):
    """The switches and gates of one side: tag p or n, decision the net that sends this side to refp."""
    top, drive, summing = f"top{tag}", f"drv{tag}", f"sum{tag}"
    refp_gate, refn_gate = f"refp_gate_{tag}", f"refn_gate_{tag}"
    return [
        Instance(f"TOP_{tag}", "int1_sw_top", {"top": top, "vcm_in": "vcm_in", "g": "p1e", "vss": "vss"}),
        Instance(f"P2_{tag}", "int1_sw_p2", {"top": top, "sum": summing, "g": "p2e", "vss": "vss"}),
        Instance(f"IN_{tag}", "int1_sw_in", {"bot": drive, "in": f"in{tag}", "g": "p1", "gb": "p1b", "vdd": "vdd",
                                              "vss": "vss"}),
        Instance(f"REFP_{tag}", "int1_sw_refp", {"bot": drive, "refp": "refp", "gb": refp_gate, "vdd": "vdd"}),
        Instance(f"REFN_{tag}", "int1_sw_refn", {"bot": drive, "refn": "refn", "g": refn_gate, "vss": "vss"}),
        Instance(f"RSUM_{tag}", "int1_sw_rsum", {"sum": summing, "vcm_in": "vcm_in", "g": "rst", "vss": "vss"}),
        Instance(f"ROUT_{tag}", "int1_sw_rout", {"out": f"out{tag}", "vcm_out": "vcm_out", "g": "rst", "gb": "rstb",
                                                 "vdd": "vdd", "vss": "vss"}),
        # refp while p2 and this side's decision, refn while p2 and the other
        Instance(f"NAND_{tag}", "int1_nand2", {"a": "p2", "b": decision, "y": refp_gate, "vdd": "vdd", "vss": "vss"}),
        Instance(f"NOR_{tag}", "int1_nor2", {"a": "p2b", "b": decision, "y": refn_gate, "vdd": "vdd", "vss": "vss"}),
    ]


def instances():
    core = [
        Instance("CAPS", "int1_caps", {"sump": "sump", "sumn": "sumn", "topp": "topp", "topn": "topn", "drvp": "drvp",
                                       "drvn": "drvn", "outp": "outp", "outn": "outn", "vss": "vss"}),
        Instance("OTA", "int1_ota", {"inp": "sump", "inn": "sumn", "outp": "outp", "outn": "outn", "vcm_in": "vcm_in",
                                     "vcm_out": "vcm_out", "ibias": "ibias", "ch": "ch", "chb": "chb", "p1": "p1",
                                     "p1b": "p1b", "p2": "p2", "p2b": "p2b", "rst": "rst", "vdd": "vdd", "vss": "vss"}),
        Instance("RSTB", "int1_inv", {"a": "rst", "y": "rstb", "vdd": "vdd", "vss": "vss"}),
    ]
    # d sends side p to refp, so x1 moves by a1 (u - v)
    return core + side("p", "d") + side("n", "db")
