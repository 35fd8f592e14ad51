from dataclasses import dataclass, field

from .. import mos, resistor
from . import rows
from .devices import LayoutError

MAX_ROW = 80000           # longest row before it is folded, database units
ROW_GAP = 2000            # outline to outline, keeps separate wells 1.27 um apart
CHANNEL_GAP = 2000
BAND_GAP = 3.0            # um between the capacitors and resistors of the top band
CHANNEL_TOP = -3.0        # um below the band, first channel track
TAP_GAP = 600             # resistor implant to its p-tap ring

# the p and n sides, by base name and by net
DEVICE_SIDES = [("SIPA", "SINA"), ("SIPB", "SINB"), ("SFPA", "SFNA"), ("SFPB", "SFNB"), ("STAP", "STBN"),
                ("STAN", "STBP"), ("MINP", "MINN"), ("MSINKP", "MSINKN"), ("MNCP", "MNCN"), ("MTOPA", "MTOPB"),
                ("MPCP", "MPCN"), ("MCMTA", "MCMTB"), ("MCMPA", "MCMPB"), ("MCMRA", "MCMRB"), ("MDRP", "MDRN"),
                ("MLDP", "MLDN"), ("CCP", "CCN"), ("CSP", "CSN"), ("CR1P", "CR1N"), ("CR2P", "CR2N"), ("RZP", "RZN")]
DEVICE_SIDES += [(f"SR{phase}P{letter}{kind}", f"SR{phase}N{letter}{kind}")
                 for phase in "12" for letter in "ABCD" for kind in "np"]
NET_SIDES = [("inp", "inn"), ("gp", "gn"), ("fp", "fn"), ("cnp", "cnn"), ("cpp", "cpn"), ("o1p", "o1n"),
             ("zp", "zn"), ("outp", "outn"), ("ta", "tb"), ("cma", "cmb"), ("r1pt", "r1nt"), ("r1pb", "r1nb"),
             ("r2pt", "r2nt"), ("r2pb", "r2nb")]


# the pair's gates and drains keep a vss trunk at each side, so ch and chb couple to them alike
SHIELDS = {"gp": "vss", "gn": "vss", "fp": "vss", "fn": "vss"}


def _both(pairs):
    sides = {}
    for a, b in pairs:
        sides[a], sides[b] = b, a
    return sides


SIDES = _both(DEVICE_SIDES)
NETS = _both(NET_SIDES)

# the chopper clocks have their trunks at mirrored columns too
TRUNK_SIDES = _both(NET_SIDES + [("ch", "chb")])

# top band, from the centre outwards on the p side; the n side mirrors it
BAND_SIDE = ["CCP", "CSP", "CR1P", "CR2P", "RZP"]
BAND_CENTRE = ["RREP", "RCN", "CVCM", "RCP"]


class Groups:
    def __init__(self, devices):
        self.fingers = devices.by_base()

    def count(self, base):
        if base not in self.fingers:
            raise LayoutError(f"the schematic has no device {base}")
        return len(self.fingers[base])

    def pitch(self, base):
        return rows.pitch(self.fingers[base][0])

    def folds(self, bases, total):
        return max(1, -(-total * max(self.pitch(base) for base in bases) // MAX_ROW))

    def mirrored(self, pairs, blocks=False, dummies=True, centre=()):
        """Rows of side pairs mirrored about the axis, each row folded from the same half."""
        counts = {}
        for a, b in pairs:
            if self.count(a) != self.count(b):
                raise LayoutError(f"{a} and {b} differ in finger count")
            counts[a] = self.count(a)
        half = rows.symmetric_half(pairs, counts, blocks)
        parts = self.folds([a for a, _ in pairs], 2 * len(half) + len(centre))
        out = []
        for index, part in enumerate(rows.chunks(half, parts)):
            middle = list(centre) if index == 0 else []
            row = part + middle + rows.swap(part, SIDES)
            out.append(rows.ends(row) if dummies else row)
        return out

    def plain(self, bases, dummies=True):
        sequence = rows.interleave([(base, self.count(base)) for base in bases])
        out = []
        for part in rows.chunks(sequence, self.folds(bases, len(sequence))):
            out.append(rows.ends(part) if dummies else part)
        return out

    def centroid(self, a, b):
        if self.count(a) != self.count(b):
            raise LayoutError(f"{a} and {b} differ in finger count")
        return [rows.ends(rows.centroid(a, b, self.count(a)))]


def _cmfb(kind):
    return [(f"SR{phase}P{letter}{kind}", f"SR{phase}N{letter}{kind}") for phase in "12" for letter in "ABCD"]


def row_slots(groups):
    """Rows from the top of the cell down, each a list of base names."""
    named = []

    def add(name, slot_rows, mirrored=True):
        for index, slots in enumerate(slot_rows):
            named.append((f"{name}{index}" if len(slot_rows) > 1 else name, slots, mirrored))

    add("cmfb_p", groups.mirrored(_cmfb("p"), blocks=True, dummies=False))
    add("cmfb_n", groups.mirrored(_cmfb("n"), blocks=True, dummies=False))
    add("load", groups.mirrored([("MLDP", "MLDN")]))
    add("driver", groups.mirrored([("MDRP", "MDRN")]))
    add("top", groups.mirrored([("MTOPA", "MTOPB")]))
    switches = ["STAP", "STAN"]
    cascodes = groups.mirrored([("MPCP", "MPCN")])
    add("pcascode", [switches + cascodes[0] + rows.swap(switches, SIDES)] + cascodes[1:])
    add("cm_diode", groups.plain(["MCMD", "MCMDD"]), mirrored=False)
    add("tail", groups.plain(["MTAIL"]), mirrored=False)
    add("pair", groups.centroid("MINP", "MINN"), mirrored=False)
    add("chopper", groups.mirrored([("SIPA", "SINA"), ("SIPB", "SINB"), ("SFPA", "SFNA"), ("SFPB", "SFNB")],
                                   blocks=True, dummies=False, centre=["SRSTO", "SRSTC"]))
    add("ncascode", groups.mirrored([("MNCP", "MNCN")]))
    add("sink", groups.mirrored([("MSINKP", "MSINKN")]))
    add("cm_tail", groups.mirrored([("MCMTA", "MCMTB")]))
    add("cm_pair", groups.mirrored([("MCMPA", "MCMPB"), ("MCMRA", "MCMRB")]))
    add("bias_n", groups.plain(["MBIN", "MBTS", "MBLS", "MREPS", "MBCPS"]), mirrored=False)
    add("bias_diodes", [groups.plain(["MBCND"])[0] + groups.plain(["MBRD"])[0]], mirrored=False)
    add("bias_p", [groups.plain(["MBTD", "MBRS", "MBCNS"])[0] + groups.plain(["MBLD"])[0]
                   + groups.plain(["MBCPD"])[0]], mirrored=False)
    add("replica", groups.plain(["MREP"]), mirrored=False)
    return named


@dataclass
class Element:
    name: str
    width_um: float
    capacitor: object = None
    resistance: object = None
    x_um: float = 0.0     # left edge of the bottom plate or of the resistor
    flipped: bool = False


@dataclass
class Plan:
    rows: list
    band: list
    channel_nets: list = field(default_factory=list)

    def channel_track(self, net):
        return round((CHANNEL_TOP - 0.5 * self.channel_nets.index(net)) * 1000)


def _element(devices, name):
    if name in devices.capacitors:
        capacitor = devices.capacitors[name]
        return Element(name, capacitor.side_um + 0.28, capacitor=capacitor)
    if name in devices.resistors:
        resistance = devices.resistors[name]
        margin = 2 * (TAP_GAP + mos.RING_WIDTH) / 1000
        return Element(name, resistor.footprint(resistance.resistor)[0] + margin, resistance=resistance)
    raise LayoutError(f"the schematic has no capacitor or resistor {name}")


def band(devices):
    centre = [_element(devices, name) for name in BAND_CENTRE]
    total = sum(element.width_um for element in centre) + BAND_GAP * (len(centre) - 1)
    x = -total / 2
    for element in centre:
        element.x_um = x
        x += element.width_um + BAND_GAP
    placed = list(centre)
    left, right = -total / 2, total / 2
    for name in BAND_SIDE:
        p, n = _element(devices, name), _element(devices, SIDES[name])
        left -= BAND_GAP + p.width_um
        p.x_um = left
        n.x_um, n.flipped = right + BAND_GAP, True
        right += BAND_GAP + n.width_um
        placed += [p, n]
    named = set(BAND_CENTRE) | set(BAND_SIDE) | {SIDES[name] for name in BAND_SIDE}
    missing = sorted((set(devices.capacitors) | set(devices.resistors)) - named)
    if missing:
        raise LayoutError(f"no place in the band for {', '.join(missing)}")
    for element in placed:
        element.x_um = round(element.x_um / 0.005) * 0.005
    return placed


def plan(devices):
    groups = Groups(devices)
    placed = []
    for name, slots, mirrored in row_slots(groups):
        row = rows.build(name, slots, groups.fingers)
        row.mirrored = mirrored
        row.order_tracks(NETS)
        placed.append(row)
    for row in placed:
        if row.name == "pair":
            row.guard = "vss"
    left = sorted(f"{base} ({len(items)})" for base, items in groups.fingers.items() if items)
    if left:
        raise LayoutError(f"no row holds {', '.join(left)}")

    elements = band(devices)
    terminals = {}
    for element in elements:
        if element.capacitor:
            nets = (element.capacitor.top, element.capacitor.bottom)
        else:
            nets = (element.resistance.one, element.resistance.two)
        for net in nets:
            terminals[net] = terminals.get(net, 0) + 1
    channel = sorted(net for net, count in terminals.items() if count > 1)

    stack(placed, round((CHANNEL_TOP - 0.5 * len(channel)) * 1000) - CHANNEL_GAP)
    return Plan(placed, elements, channel)


def stack(placed, top):
    """Rows one under the other from the given top edge down."""
    for row in placed:
        row.y = top - row.above()
        top = row.y - row.below() - ROW_GAP
    return placed
