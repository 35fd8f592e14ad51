from dataclasses import dataclass, field

from . import rows
from .devices import LayoutError

TRUNK = 400               # met3 trunk width
COLUMN = 800              # trunk pitch
TRUNK_END = 200           # trunk beyond its outer via2
Y_MARGIN = 400            # trunks sharing a column keep this much apart in height
MET2_SPACE = 140


@dataclass
class Track:
    net: str
    y: int
    xs: list = field(default_factory=list)


@dataclass
class Trunk:
    net: str
    x: int
    top: int
    bottom: int
    fixed: bool = False


def tracks_of(pins, channel):
    found = {}
    for pin in pins:
        found.setdefault((pin.net, pin.y), Track(pin.net, pin.y)).xs.append(pin.x)
    for net, y in channel:
        found.setdefault((net, y), Track(net, y))
    by_net = {}
    for track in found.values():
        by_net.setdefault(track.net, []).append(track)
    return by_net


class Columns:
    def __init__(self, fixed):
        self.used = {}
        self.fixed = fixed

    def x(self, index):
        return (2 * index + 1) * COLUMN // 2

    def free(self, index, bottom, top):
        x = self.x(index)
        for trunk in self.fixed:
            if abs(trunk.x - x) < COLUMN and trunk.bottom - Y_MARGIN < top and bottom < trunk.top + Y_MARGIN:
                return False
        return all(not (low - Y_MARGIN < top and bottom < high + Y_MARGIN) for low, high in self.used.get(index, []))

    def take(self, index, bottom, top):
        self.used.setdefault(index, []).append((bottom, top))

    def nearest(self, x):
        centre = int(x // COLUMN)
        for step in range(4000):
            for index in (centre + step, centre - step - 1):
                yield index


def _span(tracks):
    ys = [track.y for track in tracks]
    return min(ys) - TRUNK_END, max(ys) + TRUNK_END


def _mean_x(tracks):
    xs = [x for track in tracks for x in track.xs]
    return sum(xs) / len(xs) if xs else 0.0


def _shield_span(low, high, tracks):
    """A shield trunk over low..high, stretched to the nearest track of its own net."""
    if not tracks:
        raise LayoutError("a shield net reaches no track")
    nearest = min((track.y for track in tracks), key=lambda y: 0 if low <= y <= high else min(abs(y - low), abs(y - high)))
    return min(low, nearest - TRUNK_END), max(high, nearest + TRUNK_END)


def plan_trunks(by_net, terminals, sides, shields=None):
    """Fixed trunks drop from the band's terminals; every other net on two or more tracks gets one free trunk.

    A net in shields has a trunk of its shield net on the column at each side of its own.
    """
    shields = shields or {}
    trunks = []
    for net, x, top in terminals:
        if net not in by_net:
            raise LayoutError(f"net {net} of the band reaches no track")
        trunks.append(Trunk(net, x, top, min(track.y for track in by_net[net]) - TRUNK_END, fixed=True))
    for index, one in enumerate(trunks):
        for other in trunks[index + 1:]:
            if one.net != other.net and abs(one.x - other.x) < COLUMN and \
                    one.bottom < other.top and other.bottom < one.top:
                raise LayoutError(f"trunks of {one.net} and {other.net} from the band collide")

    with_fixed = {trunk.net for trunk in trunks}
    columns = Columns(list(trunks))
    wanted = sorted((net for net, tracks in by_net.items() if net not in with_fixed and len(tracks) > 1),
                    key=lambda net: (net not in shields, -(_span(by_net[net])[1] - _span(by_net[net])[0]), net))

    def fits(index, low, high, net):
        if not columns.free(index, low, high):
            return False
        if net in shields:
            shield_low, shield_high = _shield_span(low, high, by_net.get(shields[net], []))
            return all(columns.free(beside, shield_low, shield_high) for beside in (index - 1, index + 1))
        return True

    def take(index, low, high, net):
        columns.take(index, low, high)
        trunks.append(Trunk(net, columns.x(index), high, low))
        if net in shields:
            shield_low, shield_high = _shield_span(low, high, by_net[shields[net]])
            for beside in (index - 1, index + 1):
                columns.take(beside, shield_low, shield_high)
                trunks.append(Trunk(shields[net], columns.x(beside), shield_high, shield_low))

    done = set()
    for net in wanted:
        if net in done:
            continue
        low, high = _span(by_net[net])
        partner = sides.get(net)
        if partner in wanted and partner not in done:
            other_low, other_high = _span(by_net[partner])
            preferred = (_mean_x(by_net[net]) - _mean_x(by_net[partner])) / 2
            for index in columns.nearest(preferred):
                mirror = -index - 1
                apart = abs(index - mirror) > (2 if net in shields or partner in shields else 0)
                if apart and fits(index, low, high, net) and fits(mirror, other_low, other_high, partner):
                    take(index, low, high, net)
                    take(mirror, other_low, other_high, partner)
                    break
            done |= {net, partner}
            continue
        for index in columns.nearest(_mean_x(by_net[net])):
            if fits(index, low, high, net):
                take(index, low, high, net)
                break
        done.add(net)
    missing = sorted(set(wanted) - {trunk.net for trunk in trunks})
    if missing:
        raise LayoutError(f"no column left for {', '.join(missing)}")
    return trunks


def draw(painter, by_net, trunks, ports):
    box = painter.box
    reach = {}
    for trunk in trunks:
        reach.setdefault(trunk.net, []).append(trunk)
    spans = {}
    for net, tracks in by_net.items():
        for track in tracks:
            xs = list(track.xs)
            for trunk in reach.get(net, []):
                if trunk.bottom <= track.y <= trunk.top:
                    xs.append(trunk.x)
                    painter.via2(trunk.x, track.y)
            if len(xs) < 1:
                raise LayoutError(f"track of {net} at {track.y} reaches nothing")
            half = rows.TRACK_WIDTH // 2
            box("met2", min(xs) - rows.TRACK_END, track.y - half, max(xs) + rows.TRACK_END, track.y + half)
            spans.setdefault(track.y, []).append((min(xs) - rows.TRACK_END, max(xs) + rows.TRACK_END, net))

    # side pairs share a depth, so their two tracks must keep apart along it
    for y, found in spans.items():
        found.sort()
        for (_, right, net), (left, _, other) in zip(found, found[1:]):
            if left - right < MET2_SPACE:
                raise LayoutError(f"tracks of {net} and {other} at {y} come within {left - right} of each other")
    for trunk in trunks:
        box("met3", trunk.x - TRUNK // 2, trunk.bottom, trunk.x + TRUNK // 2, trunk.top)

    for port in ports:
        if port in reach:
            trunk = min(reach[port], key=lambda item: item.bottom)
            pin = box("met3", trunk.x - TRUNK // 2, trunk.bottom, trunk.x + TRUNK // 2, trunk.bottom + 2 * TRUNK)
            painter.label("met3", port, pin)
        elif port in by_net:
            track = by_net[port][0]
            half = rows.TRACK_WIDTH // 2
            pin = box("met2", min(track.xs) - rows.TRACK_END, track.y - half, min(track.xs) + rows.TRACK_END, track.y + half)
            painter.label("met2", port, pin)
        else:
            raise LayoutError(f"port {port} is on no net of the layout")
