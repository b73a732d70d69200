import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "hvi": (75, 20), "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "label3": (70, 5),
}

GRID = 0.005
FINGER_MAX = 13.0     # finger width, so no diffusion lies 15 um from its tap
SD = 0.29             # source or drain strip: licon and 0.06 of diffusion either side
TRACK = 0.4
TRACK_WIDE = 1.2
WIDE = {"VDDH", "VSS", "OUT"}
SPINE = 0.6
SPINE_PITCH = 1.4


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer]))

    def replace(self, layer, region):
        self.cell.shapes(self.index[layer]).clear()
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, net, x, y):
        self.cell.shapes(self.index["label3"]).insert(db.DText(net, snap(x), snap(y)))

    def write(self, path):
        for layer in ("nwell", "hvi", "hvntm", "nsdm", "psdm", "npc", "rpm", "met1", "met2", "met3", "li"):
            self.replace(layer, self.region(layer).merged())
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


# vias

def via1(drawing, x, y):
    drawing.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(drawing, x, y):
    drawing.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# bands
#
# A band is drawn in its own coordinates with the bottom of its diffusion or body at y = 0 and
# x = 0 at its left. It lists drops: (net, x, y, side), an m1 line from (x, y) to a track of
# net in the channel below (side -1) or above (side +1) the band.

class Band:
    def __init__(self, kind):
        self.kind = kind
        self.shapes = []
        self.drops = []
        self.width = 0.0
        self.top = 0.0
        self.bottom = 0.0
        self.isolated = False
        self.wells = []

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, x1, y1, x2, y2))
        self.width = max(self.width, x1, x2)
        self.top = max(self.top, y1, y2)
        self.bottom = min(self.bottom, y1, y2)

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin=0.0):
        """A centred array of square cuts inside the box, kept margin from its edges."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)


def unit(source, drain, gate, fingers, length):
    """One device of an even number of fingers, source at both ends."""
    sd = [source]
    for finger in range(fingers):
        sd.append(drain if finger % 2 == 0 else source)
    return sd, [(gate, length)] * fingers


def fingers_of(width):
    """Even finger count and finger width for one device of width, on the grid where it can be."""
    least = 2 * math.ceil(width / (2 * FINGER_MAX) - 1e-9)
    for count in range(least, least + 20, 2):
        if abs(width / count / GRID - round(width / count / GRID)) < 1e-6:
            return count, width / count
    return least, width / least


def segments(sizes, entries):
    """Diffusions for entries (name, source, drain, gate[, count]), each repeated m times unless
    count is given. Consecutive units share a diffusion where finger widths and end nets agree."""
    found = []
    for name, source, drain, gate, *given in entries:
        width, length, count = (*sizes[name], 1)[:3]
        fingers, finger = fingers_of(width)
        for _ in range(given[0] if given else count):
            found.append((finger, *unit(source, drain, gate, fingers, length)))
    return join(found)


def centroid(sizes, entries):
    """Devices of one source split into two-finger units and interleaved ABBA, so each pair of
    neighbours shares its centre."""
    units = []
    for name, source, drain, gate, *given in entries:
        width, length, count = (*sizes[name], 1)[:3]
        count = given[0] if given else count
        fingers, finger = fingers_of(width)
        units.append([(finger, length, source, drain, gate)] * (count * fingers // 2))
    order = []
    while any(units):
        turn = len(order) // len(units)
        for index in (range(len(units)) if turn % 2 == 0 else reversed(range(len(units)))):
            if units[index]:
                order.append(units[index].pop())
    return join([(finger, *unit(source, drain, gate, 2, length)) for finger, length, source, drain, gate in order])


def ends(sizes, name, net, found):
    """found with a shorted dummy unit of name's size at each end."""
    width, length = sizes[name][:2]
    fingers, finger = fingers_of(width)
    sd, gates = unit(net, net, net, 2, length)
    return [(finger, sd, gates)] + found + [(finger, list(sd), list(gates))]


def replicated(sizes, main, replica, source, count, drain, gate, copy):
    """count units of main on source with the replica's units spread in common centroid, each at
    the centre of an equal share of the array and mirrored about its middle."""
    copies = (*sizes[replica], 1)[2]
    before = [count * (2 * index + 1) // (2 * copies) for index in range(copies // 2)]
    if copies % 2:
        before.append(count // 2)
    before += [count - place for place in reversed(before[:copies // 2])]
    found, placed = [], 0
    for place in before:
        found += segments(sizes, [(main, source, drain, gate, place - placed)])
        found += segments(sizes, [(replica, source, copy, gate, 1)])
        placed = place
    return join(found + segments(sizes, [(main, source, drain, gate, count - placed)]))


def join(found):
    """Neighbouring diffusions merged where finger widths and end nets agree."""
    merged = []
    for finger, sd, gates in found:
        if merged and abs(merged[-1][0] - finger) < 1e-9 and merged[-1][1][-1] == sd[0]:
            merged[-1][1].extend(sd[1:])
            merged[-1][2].extend(gates)
        else:
            merged.append((finger, list(sd), list(gates)))
    return merged


def shares(total, parts):
    """total split into parts whole numbers that differ by one at most, larger ones first."""
    return [total // parts + (1 if part < total % parts else 0) for part in range(parts)]


def resistors(items):
    """Resistors (width, length, a, b, pieces) in series pieces joined in m1 at alternate ends:
    the entries and links of res_band."""
    entries, links = [], []
    for width, length, a, b, pieces in items:
        first = len(entries)
        for piece in range(pieces):
            top = a if piece == 0 else None
            bottom = b if pieces == 1 else None
            if pieces > 1 and piece == pieces - 1:
                if (pieces - 2) % 2 == 0:
                    top = b
                else:
                    bottom = b
            entries.append((width, length / pieces, top, bottom))
            if piece < pieces - 1:
                links.append((first + piece, first + piece + 1, -1 if piece % 2 == 0 else 1))
    return entries, links


def mos_band(kind, groups, isolated=False):
    """Fingers over tap strips. groups: (body net, diffusions), each group on a tap and in a well of
    its own; diffusions: (finger width, sd nets, (gate net, length) a finger)."""
    band = Band(kind)
    band.isolated = isolated
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    start = 0.2
    for body, diffusions in groups:
        x = start + 1.0
        tallest = 0.0
        for width, sd, gates in diffusions:
            width = snap(width)
            tallest = max(tallest, width)
            places = [x]
            for _, length in gates:
                places.append(places[-1] + SD + snap(length))
            right = places[-1] + SD
            band.rect("diff", x, 0, right, width)
            band.rect(implant, x - 0.125, -0.125, right + 0.125, width + 0.125)
            for index, net in enumerate(sd):
                left = places[index]
                centre = left + SD / 2
                rows = max(1, int((width - 0.2 - 0.17) / 0.34 + 1e-6) + 1)
                low = snap(width / 2 - ((rows - 1) * 0.34 + 0.17) / 2)
                high = snap(low + (rows - 1) * 0.34 + 0.17)
                for row in range(rows):
                    band.rect("licon", centre - 0.085, low + row * 0.34, centre + 0.085, low + row * 0.34 + 0.17)
                band.rect("li", centre - 0.085, low - 0.08, centre + 0.085, high + 0.08)
                band.cuts("mcon", centre - 0.085, low, centre + 0.085, high, 0.17, 0.19)
                band.rect("met1", centre - 0.13, low - 0.06, centre + 0.13, high + 0.06)
                band.drops.append((net, centre, high + 0.06, -1))
            for index, (net, length) in enumerate(gates):
                left = places[index] + SD
                length = snap(length)
                centre = left + length / 2
                band.rect("poly", left, -0.13, left + length, width + 0.51)
                band.rect("licon", centre - 0.085, width + 0.26, centre + 0.085, width + 0.43)
                band.rect("npc", centre - 0.185, width + 0.16, centre + 0.185, width + 0.53)
                band.rect("li", centre - 0.115, width + 0.18, centre + 0.115, width + 0.51)
                band.rect("mcon", centre - 0.085, width + 0.26, centre + 0.085, width + 0.43)
                band.rect("met1", centre - 0.13, width + 0.2, centre + 0.13, width + 0.49)
                band.drops.append((net, centre, width + 0.2, 1))
            x = right + 1.0
        right = x - 0.7
        if kind == "n":
            band.rect("hvntm", start + 1.0 - 0.185, -0.185, right - 0.3 + 0.185, tallest + 0.185)

        # body tap under the group, tied at its left end
        band.rect("tap", start, -0.69, right, -0.40)
        band.rect(tap_implant, start - 0.125, -0.815, right + 0.125, -0.275)
        band.cuts("licon", start + 0.12, -0.625, right - 0.12, -0.455, 0.17, 0.34)
        band.rect("li", start, -0.66, right, -0.43)
        band.rect("mcon", start + 0.1, -0.63, start + 0.27, -0.46)
        band.rect("met1", start + 0.055, -0.69, start + 0.315, -0.40)
        band.drops.append((body, start + 0.185, -0.40, -1))
        if kind == "p":
            band.wells.append((start - 0.33, -0.69 - 0.33, right + 0.33, tallest + 0.33))
        elif isolated:
            band.wells.append((start - 0.13, -0.69 - 0.13, right + 0.34, tallest + 0.34))
        start = right + 3.0
    return band


def res_band(bodies, links=(), gap=1.0):
    """Vertical res_high_po bodies side by side. bodies: (width, length, top net, bottom net);
    links: (first, second, side), neighbours whose ends on side (+1 top, -1 bottom) are joined in m1."""
    band = Band("r")
    x = 1.0
    heads = []
    for width, length, top_net, bottom_net in bodies:
        width, length = snap(width), snap(length)
        band.rect("poly", x, -2.08, x + width, length + 2.08)
        band.rect("polyres", x, 0, x + width, length)
        band.rect("npc", x - 0.095, -2.175, x + width + 0.095, length + 2.175)
        strips = max(1, int((width - 0.16 + 0.17) / 0.36 + 1e-6))
        pitch = (width - 0.16 - 0.19) / (strips - 1) if strips > 1 else 0
        for strip in range(strips):
            left = snap(x + 0.08 + strip * pitch) if strips > 1 else snap(x + (width - 0.19) / 2)
            band.rect("licon", left, length, left + 0.19, length + 2.0)
            band.rect("licon", left, -2.0, left + 0.19, 0)
        centre = x + width / 2
        pad = max(width, 0.35)
        for side, net in ((1, top_net), (-1, bottom_net)):
            near, far = (length, length + 2.0) if side > 0 else (0, -2.0)
            band.rect("li", centre - pad / 2, near - 0.08 * side, centre + pad / 2, far + 0.08 * side)
            band.cuts("mcon", centre - pad / 2 + 0.03, min(near, far) + 0.1, centre + pad / 2 - 0.03, max(near, far) - 0.1, 0.17, 0.19)
            band.rect("met1", centre - pad / 2, near - 0.055 * side, centre + pad / 2, far + 0.03 * side)
            if net is not None:
                band.drops.append((net, centre, far, side))
        heads.append((centre, length))
        x += width + gap
    for first, second, side in links:
        (left, length), (right, _) = heads[first], heads[second]
        y = length + 1.0 if side > 0 else -1.0
        band.rect("met1", left, y - 0.5, right, y + 0.5)
    top = max(length for _, length in heads)
    band.rect("rpm", 0.8, -2.28, x - gap + 0.2, top + 2.28)
    band.rect("psdm", 0.8, -2.28, x - gap + 0.2, top + 2.28)
    band.width = x - gap + 1.0
    return band


def cap_band(capacitors, gap=3.0):
    """MIM capacitors in a row. capacitors: (width, length, top net, bottom net). The top plate (met4)
    comes down to an m3 island 2 um below the capm edge, since Magic wants other m3 1.34 um away."""
    band = Band("c")
    x = 1.0
    for width, length, top_net, bottom_net in capacitors:
        width, length = snap(width), snap(length)
        band.rect("capm", x, 0, x + width, length)
        band.rect("met3", x - 0.2, -0.2, x + width + 0.2, length + 0.2)
        band.rect("met4", x + 0.2, 0.2, x + width - 0.2, length - 0.2)
        band.cuts("via3", x + 0.3, 0.3, x + width - 0.3, length - 0.3, 0.2, 0.8)
        # bottom plate tab, left
        band.rect("met3", x - 0.2, -2.2, x + 0.6, 0)
        band.drops.append((bottom_net, x + 0.2, -1.9, -1, "met3"))
        # top plate down to its island, right
        island = x + width - 0.6
        band.rect("met4", island - 0.4, -3.2, island + 0.4, 0.4)
        band.rect("met3", island - 0.4, -3.2, island + 0.4, -1.54 - 0.2 - 0.3)
        band.rect("via3", island - 0.1, -3.0, island + 0.1, -2.8)
        band.drops.append((top_net, island, -3.0, -1, "met3"))
        x += width + gap
    band.width = x - gap + 1.0
    band.bottom = -3.2
    return band


def tap_band(kind, net, length):
    """A lone tap strip, such as the n-tap of a deep n-well's ring."""
    band = Band("t")
    implant = "psdm" if kind == "p" else "nsdm"
    band.rect("tap", 0.2, 0, length, 0.29)
    band.rect(implant, 0.075, -0.125, length + 0.125, 0.415)
    band.cuts("licon", 0.32, 0.06, length - 0.12, 0.23, 0.17, 0.34)
    band.rect("li", 0.2, 0.03, length, 0.26)
    band.rect("mcon", 0.3, 0.06, 0.47, 0.23)
    band.rect("met1", 0.255, 0.0, 0.515, 0.29)
    band.drops.append((net, 0.385, 0.29, -1))
    band.tap = kind
    return band


class Floor:
    """Bands stacked bottom to top, each with a channel of m2 tracks below and above it, and one
    m3 spine a net at the left for every net that leaves its channel."""

    def __init__(self, name, ports, near=()):
        self.drawing = Drawing(name)
        self.ports = ports
        self.near = list(near)
        self.bands = []

    def add(self, band, gap=1.0):
        self.bands.append((band, gap))

    def finish(self):
        drawing = self.drawing
        channels = {}
        for index, (band, _) in enumerate(self.bands):
            for net, _, _, side, *_ in band.drops:
                channels.setdefault((index, side), [])
                if net not in channels[(index, side)]:
                    channels[(index, side)].append(net)
        seen = {}
        for key, nets in channels.items():
            for net in nets:
                seen.setdefault(net, set()).add(key)
        spined = list(self.ports) + sorted(net for net in seen if len(seen[net]) > 1 and net not in self.ports)
        spined = self.near + [net for net in spined if net not in self.near]
        spine_x, x = {}, -2.0
        for net in spined:
            width = SPINE * (3 if net in WIDE else 1)
            x -= width / 2
            spine_x[net] = x
            x -= width / 2 + SPINE_PITCH - SPINE

        def track_width(net):
            return TRACK_WIDE if net in WIDE else TRACK

        placed, y = [], 0.0
        for index, (band, gap) in enumerate(self.bands):
            below = channels.get((index, -1), [])
            above = channels.get((index, 1), [])
            depth = sum(track_width(net) + 0.4 for net in below) + 0.4
            base = y + gap + depth - band.bottom
            tracks = {}
            cursor = base + band.bottom - 0.4
            for net in below:
                tracks[(net, -1)] = cursor - track_width(net) / 2
                cursor -= track_width(net) + 0.4
            cursor = base + band.top + 0.4
            for net in above:
                tracks[(net, 1)] = cursor + track_width(net) / 2
                cursor += track_width(net) + 0.4
            y = cursor
            placed.append((band, base, tracks))

        wells = []
        spans = {}
        for band, base, tracks in placed:
            for layer, x1, y1, x2, y2 in band.shapes:
                drawing.rect(layer, x1, y1 + base, x2, y2 + base)
            for x1, y1, x2, y2 in band.wells:
                wells.append((band, (x1, y1 + base, x2, y2 + base)))
            for (net, side), track in tracks.items():
                xs = [drop[1] for drop in band.drops if drop[0] == net and drop[3] == side]
                if net in spine_x:
                    xs.append(spine_x[net])
                    spans.setdefault(net, []).append(track)
                half = track_width(net) / 2
                drawing.rect("met2", min(xs) - 0.3, track - half, max(xs) + 0.3, track + half)
                if net in spine_x:
                    for offset in self.offsets(net):
                        via2(drawing, spine_x[net], track + offset)
            for drop in band.drops:
                net, x, y, side = drop[:4]
                layer = drop[4] if len(drop) > 4 else "met1"
                track = tracks[(net, side)]
                offsets = self.offsets(net)
                far = track + (min(offsets) - 0.2 if side < 0 else max(offsets) + 0.2)
                if layer == "met1":
                    drawing.rect("met1", x - 0.13, y + base, x + 0.13, far)
                    for offset in offsets:
                        via1(drawing, x, track + offset)
                else:
                    drawing.rect("met3", x - 0.25, y + base, x + 0.25, far)
                    for offset in offsets:
                        via2(drawing, x, track + offset)
        for net, ys in spans.items():
            half = SPINE * (3 if net in WIDE else 1) / 2
            drawing.rect("met3", spine_x[net] - half, min(ys) - 0.8, spine_x[net] + half, max(ys) + 0.8)
            if net in self.ports:
                drawing.label(net, spine_x[net], max(ys))

        # pmos groups sit in n-wells of their own. Isolated nmos groups are holes in the n-well of one
        # deep n-well, which spans them and the n-tap bands that tie it, so those bands must be neighbours.
        holes, deep = db.Region(), db.Region()
        for band, (x1, y1, x2, y2) in wells:
            box = db.Box(*(round(value * 1000) for value in (x1, y1, x2, y2)))
            if band.kind == "p":
                drawing.cell.shapes(drawing.index["nwell"]).insert(box)
            elif band.isolated:
                holes.insert(box)
                deep.insert(box)
        for band, base, _ in placed:
            if band.kind == "t" and band.tap == "n":
                deep.insert(db.Box(200, round((base - 0.1) * 1000), round(band.width * 1000), round((base + 0.4) * 1000)))
        if not holes.is_empty():
            deep = db.Region(deep.bbox()).sized(1500)
            drawing.cell.shapes(drawing.index["dnwell"]).insert(deep)
            drawing.cell.shapes(drawing.index["nwell"]).insert(deep.sized(400) - holes)

        frontend = db.Region()
        for layer in ("diff", "tap", "poly", "nwell", "dnwell"):
            frontend += drawing.region(layer)
        drawing.cell.shapes(drawing.index["hvi"]).insert(frontend.bbox().enlarged(1000, 1000))
        return drawing

    @staticmethod
    def offsets(net):
        if net in WIDE:
            return [-0.4, 0.0, 0.4]
        return [0.0]


# cells

def fbdiv():
    sizes = {
        "R": (1, 37.29),        # every segment of both legs
        "Cu": (70, 70),
        "Cd": (68.3, 68.3),
    }
    width, length = sizes["R"]
    floor = Floor("fbdiv", ["OUT", "FB", "VSS"])

    # substrate tie, so the resistor bodies and plates see VSS and not a floating substrate
    floor.add(tap_band("p", "VSS", 20.0))

    # legs interleaved segment by segment, a dummy at each end
    upper = [("OUT", "u1"), ("u2", "u1"), ("u2", "u3"), ("FB", "u3")]
    lower = [("FB", "d1"), ("d2", "d1"), ("d2", "d3"), ("VSS", "d3")]
    segments = [(width, length, "VSS", "VSS")]
    for up, down in zip(upper, lower):
        segments += [(width, length, *up), (width, length, *down)]
    segments.append((width, length, "VSS", "VSS"))
    floor.add(res_band(segments), gap=2.0)

    floor.add(cap_band([(*sizes["Cu"], "OUT", "FB"), (*sizes["Cd"], "FB", "VSS")]), gap=2.0)
    return floor.finish()


def rsense():
    sizes = {
        # reference, offset and bias lines
        "Mr0": (10, 8), "Mr0c": (40, 1), "Mr1": (10, 8), "Mr1c": (40, 1),
        "Mr2c": (4, 1), "Mr2": (16, 2), "Mr3": (16, 2, 25), "Mr3c": (100, 1),
        "Mth": (16, 2, 2), "Mthc": (4, 1, 2),
        "Mr4": (10, 8), "Mr4c": (40, 1), "Mr5": (12, 2, 2), "Mr6": (12, 2, 2), "Mr7": (4, 2, 2),
        "Mr8": (12, 2), "Mr9": (3, 4), "Mr10": (4, 2), "Mr11": (4, 4), "Mr12": (4, 2, 4),
        "Mr13": (1.5, 5, 4), "Mr18": (4, 2), "Mr19": (2, 4), "Mr16": (4, 2), "Mr17": (1.5, 12),
        "Mr14": (12, 2, 2), "Mr15b": (9, 2), "Mr15": (9, 2), "Mr20": (9, 2), "Mr21": (4, 2, 2),
        # drain loop amplifiers, both sides alike
        "Mt_p": (12, 2), "Mpa": (20, 1), "Mpb": (20, 1), "Mt_n": (4, 2), "Mna": (10, 1), "Mnb": (10, 1),
        "Msta": (12, 2, 2), "Mstb": (12, 2, 2), "Mcpa": (12, 1, 2), "Mcpb": (12, 1, 2),
        "Mcna": (4, 1, 3), "Mcnb": (4, 1, 3), "Msa": (4, 2, 3), "Msb": (4, 2, 3),
        # replica sinks, sources and their copies
        "M1": (170, 2.8, 4), "M1c": (450, 1.5, 4), "M2": (170, 2.8), "M2c": (450, 1.5), "Mgc": (4, 1),
        "Mpd": (100, 2), "Mpdc": (100, 1), "Mpm": (100, 2), "Mpmc": (100, 1),
        "Mib1": (16, 2, 8), "Mib1c": (4, 1, 8),
        "M3": (40, 2, 4), "M3c": (40, 1, 4), "M4": (40, 2), "M4c": (40, 1), "Mgcn": (4, 1),
        "Mnd": (10, 2), "Mndc": (40, 1), "Mnm": (10, 2), "Mnmc": (40, 1),
        "Msd": (16, 2, 8), "Msdc": (4, 1, 8), "Msnd": (20, 8, 8), "Msn": (20, 8, 8), "Mcl": (200, 1),
        # resistors (width, length, m) and capacitors
        "Rr0": (2, 153), "Rr1": (2, 153), "Rr2": (2, 153), "Rr3": (2, 153, 25), "Rth": (2, 153, 2),
        "Rr4": (0.5, 38),
        "Rvr": (1, 50), "Rzp": (1, 9), "Rzn": (1, 12), "Rib1": (2, 153, 8), "Rsd": (2, 153, 8),
        "Rsa": (2, 23.38), "Rsb": (2, 4.92),
        "Cvr": (22, 22), "Cmp": (44.7, 44.7), "Cmn": (31.7, 31.7),
    }
    floor = Floor("rsense", ["REPP", "REPPS", "REPN", "REPNS", "VOUT", "VISNS", "ITH", "VDDH", "VSS", "IB"])

    def count(name):
        return (*sizes[name], 1)[2]

    # Every resistor is one body. A joint between pieces would add a contact head (160 ohm at
    # w = 2) that the schematic lacks.
    def pieces(name, a, b):
        width, total = sizes[name][:2]
        return [(width, total, a, b, 1)] * count(name)

    # substrate nmos: degenerated mirrors, bias sinks, loop amplifier inputs and tails
    floor.add(mos_band("n", [("VSS", segments(sizes, [
        ("Mr0", "sr0", "x0", "IB"), ("Mr1", "sr1", "x1", "IB"), ("Mr4", "sr4", "x4", "IB"),
        ("Mr4c", "x4", "vbp", "IB"),
        ("Mr7", "VSS", "vbn", "vbn"), ("Mr10", "VSS", "vcp", "vbn"), ("Mr12", "VSS", "vcq", "vbn"),
        ("Mr18", "VSS", "vcs", "vbn"), ("Mr16", "VSS", "vcl", "vbn"), ("Mr21", "VSS", "vcr", "vbn"),
        ("Mt_n", "VSS", "tnp", "vbn"), ("Mt_n", "VSS", "tnn", "vbn"), ("Mr9", "VSS", "vcn", "vcn"),
    ]))]))
    floor.add(mos_band("n", [("VSS", segments(sizes, [
        ("Mna", "tnp", "tap", "REPPS"), ("Mnb", "tnp", "tbp", "VOUT"),
        ("Mna", "tnn", "tan", "REPNS"), ("Mnb", "tnn", "tbn", "VOUT"),
        ("Mcna", "bap", "oap", "vcn"), ("Mcnb", "bbp", "gp", "vcn"),
        ("Mcna", "ban", "oan", "vcn"), ("Mcnb", "bbn", "gn", "vcn"),
    ]) + centroid(sizes, [("Msa", "VSS", "bap", "oap"), ("Msb", "VSS", "bbp", "oap")])
        + centroid(sizes, [("Msa", "VSS", "ban", "oan"), ("Msb", "VSS", "bbn", "oan")]))]))
    floor.add(mos_band("n", [("VSS", centroid(sizes, [("M1", "VSS", "a1", "gp", 2), ("M2", "VSS", "a2", "gp"), ("M1", "VSS", "a1", "gp", 2)])
                                + centroid(sizes, [("Mnd", "VSS", "f1", "nd"), ("Mnm", "VSS", "f2", "nd")])
                                + centroid(sizes, [("Msnd", "VSS", "vsn", "vsn"), ("Msn", "VSS", "REPN", "vsn")]))]))

    # cascodes with body on source, each in an isolated p-well of one deep n-well
    # The n-tap strip spans the widest isolated band. Magic's nwell.4 and hvi.5 checks lost the
    # ring's tap about 140 um away from a 20 um strip and took the far n-well for an untapped LV well.
    isolated = [
        mos_band("n", [
            ("a1", segments(sizes, [("M1c", "a1", "REPP", "vcr")])),
            ("a2", segments(sizes, [("M2c", "a2", "pd", "vcr")])),
        ], isolated=True),
        mos_band("n", [
            ("x0", segments(sizes, [("Mr0c", "x0", "IB", "IB")])),
            ("x1", segments(sizes, [("Mr1c", "x1", "vbo", "IB")])),
            ("f1", segments(sizes, [("Mndc", "f1", "nd", "vcn")])),
            ("f2", segments(sizes, [("Mnmc", "f2", "VISNS", "vcn")])),
        ], isolated=True),
        mos_band("n", [
            ("vcrm", segments(sizes, [("Mr15b", "vcrm", "vcrg", "vcrg")])),
            ("nvr", segments(sizes, [("Mr15", "nvr", "vcrm", "vcrm")])),
            ("vcr", segments(sizes, [("Mr20", "vcr", "VDDH", "vcrg")])),
            ("gn", segments(sizes, [("Mgcn", "gn", "VDDH", "vcp")])),
        ], isolated=True),
    ]
    floor.add(tap_band("n", "VDDH", max(20.0, max(band.width for band in isolated))), gap=6.0)
    for band in isolated:
        floor.add(band)

    # pmos on VDDH
    floor.add(mos_band("p", [("VDDH", segments(sizes, [
        ("Mr5", "VDDH", "vbp", "vbp"), ("Mr6", "VDDH", "vbn", "vbp"), ("Mr8", "VDDH", "vcn", "vbp"),
        ("Mr14", "VDDH", "vcrg", "vbp"), ("Mt_p", "VDDH", "tpp", "vbp"), ("Mt_p", "VDDH", "tpn", "vbp"),
        ("Msta", "VDDH", "tap", "vbp"), ("Mstb", "VDDH", "tbp", "vbp"),
        ("Msta", "VDDH", "tan", "vbp"), ("Mstb", "VDDH", "tbn", "vbp"),
        ("Mr11", "VDDH", "vcp", "vcp"), ("Mr13", "VDDH", "vcq", "vcq"),
        ("Mr19", "VDDH", "vcs", "vcs"), ("Mr17", "VDDH", "vcl", "vcl"),
    ]))]), gap=6.0)
    floor.add(mos_band("p", [("VDDH", segments(sizes, [
        ("Mr2", "sp2", "o2", "vbo"), ("Mr3", "sp3", "o3", "vbo"), ("Mth", "sth", "cth", "vbo"),
        ("Mib1", "si1", "c1", "vbo"), ("Msd", "si3", "c3", "vbo"),
        ("Mcpa", "tap", "oap", "vcp"), ("Mcpb", "tbp", "gp", "vcp"),
        ("Mcpa", "tan", "oan", "vcp"), ("Mcpb", "tbn", "gn", "vcp"),
    ]))]))
    floor.add(mos_band("p", [("VDDH", centroid(sizes, [("M3", "VDDH", "b3", "gn", 2), ("M4", "VDDH", "b4", "gn"), ("M3", "VDDH", "b3", "gn", 2)])
                                 + centroid(sizes, [("Mpd", "VDDH", "e1", "pd"), ("Mpm", "VDDH", "e2", "pd")]))]))

    # pmos with body on source, each in an n-well of its own
    floor.add(mos_band("p", [
        ("o2", segments(sizes, [("Mr2c", "o2", "vbo", "vcq")])),
        ("o3", segments(sizes, [("Mr3c", "o3", "VISNS", "vcq")])),
        ("cth", segments(sizes, [("Mthc", "cth", "ITH", "vcq")])),
        ("tpp", segments(sizes, [("Mpa", "tpp", "bap", "REPPS"), ("Mpb", "tpp", "bbp", "VOUT")])),
        ("tpn", segments(sizes, [("Mpa", "tpn", "ban", "REPNS"), ("Mpb", "tpn", "bbn", "VOUT")])),
        ("gp", segments(sizes, [("Mgc", "gp", "VSS", "vcn")])),
        ("c1", segments(sizes, [("Mib1c", "c1", "REPP", "vcs")])),
        ("c3", segments(sizes, [("Msdc", "c3", "vsn", "vcs")])),
    ]), gap=2.5)
    floor.add(mos_band("p", [
        ("e1", segments(sizes, [("Mpdc", "e1", "pd", "vcq")])),
        ("e2", segments(sizes, [("Mpmc", "e2", "VISNS", "vcq")])),
        ("b3", segments(sizes, [("M3c", "b3", "REPN", "vcp")])),
        ("b4", segments(sizes, [("M4c", "b4", "nd", "vcp")])),
        ("VISNS", segments(sizes, [("Mcl", "VISNS", "rsb", "vcl")])),
    ]), gap=2.5)

    # resistors: the offset unit at the centre of its 25 copies, a threshold unit either side of
    # them, the rest beside them
    offset = pieces("Rr3", "VDDH", "sp3")
    offset = offset[:12] + pieces("Rr2", "VDDH", "sp2") + offset[12:]
    threshold = pieces("Rth", "VDDH", "sth")
    offset = threshold[:1] + offset + threshold[1:]
    floor.add(res_band(*resistors(
        offset + pieces("Rr0", "sr0", "VSS") + pieces("Rr1", "sr1", "VSS") + pieces("Rib1", "VDDH", "si1")
        + pieces("Rsd", "VDDH", "si3") + pieces("Rr4", "sr4", "VSS") + pieces("Rvr", "nvr", "VSS")
        + pieces("Rzp", "zp", "REPP") + pieces("Rzn", "zn", "REPN")
        + pieces("Rsa", "VISNS", "rsb") + pieces("Rsb", "rsb", "VSS"))), gap=2.0)

    floor.add(cap_band([(*sizes["Cvr"], "vcr", "VSS"), (*sizes["Cmp"], "gp", "zp"), (*sizes["Cmn"], "gn", "zn")]), gap=2.0)
    return floor.finish()


def la():
    sizes = {
        # bias
        "Mb0": (4, 2, 2), "Mb0c": (4, 1, 2), "Mb1": (4, 2, 2), "Mb1c": (40, 1), "Mb2": (12, 2, 2),
        "Mb2c": (12, 1, 2), "Mb3": (24, 4), "Mb4": (3, 4), "Mb5": (4, 2), "Mb6": (4, 4),
        # input pair and its tail
        "Mt": (12, 2, 128), "Mtc": (12, 1, 128), "M1": (100, 1, 12), "M2": (100, 1, 12),
        # folded cascode
        "Mn3": (4, 2, 114), "Mn4": (4, 2, 114), "Mn5": (4, 1, 50), "Mn6": (4, 1, 50),
        "Mp7": (6, 1, 50), "Mp8": (6, 1, 50), "Mp9": (12, 1, 50), "Mp10": (12, 1, 50),
        # floating source and class-AB control
        "Mfp": (30, 1), "Mfn": (15, 1), "Mabp": (30, 1), "Mabn": (15, 1), "Mqp1": (9.75, 0.6),
        "Mqp2": (6, 1), "Mqs": (4, 2, 5), "Mqsc": (4, 1, 5), "Mqsp": (12, 2, 5), "Mqspc": (12, 1, 5),
        "Mqn2": (3, 1), "Mqn1": (4, 0.6),
        # output stage and replicas
        "Mpo": (9.75, 0.6, 100), "Mno": (4, 0.6, 100), "Mpr": (9.75, 0.6, 4), "Mnr": (4, 0.6, 4),
        # compensation and feed-forward (width, length, m); res_high_po under 0.51 um fails Magic's P+ poly.1a
        "Ccp": (53, 53), "Rzp": (4, 0.51), "Ccn": (44.7, 44.7), "Rzn": (8, 0.51),
        "Cf1": (57.5, 57.5), "Rf1": (1, 440), "Cf2": (57.5, 57.5), "Rf2": (1, 440),
        "Cfo": (57.5, 57.5, 2), "Rfo": (1, 440, 2),
    }
    # loop nets take the spines nearest the devices, for the shortest tracks
    floor = Floor("la", ["INP", "INN", "OUT", "REPP", "REPN", "RFF1", "RFF2", "VDDH", "VSS", "IB"],
                  near=["xp", "xn", "sr", "fr", "INN", "INP", "OUT"])

    def count(name):
        return (*sizes[name], 1)[2]

    def pieces(name, a, b, length=44.0):
        width, total = sizes[name][:2]
        return [(width, total, a, b, max(1, round(total / length)))] * count(name)

    # bias, tail and input pair at the bottom, away from the output
    floor.add(mos_band("n", [("VSS", segments(sizes, [
        ("Mb0", "VSS", "nb0", "IB"), ("Mb0c", "nb0", "IB", "vcn"),
        ("Mb1", "VSS", "nb1", "IB"), ("Mb1c", "nb1", "vbp", "IB"),
        ("Mb5", "VSS", "vcp", "IB"), ("Mqs", "VSS", "nqs", "IB"), ("Mqsc", "nqs", "vabp", "vcn"),
        ("Mb4", "VSS", "vcn", "vcn"), ("Mqn1", "VSS", "q2", "q2"), ("Mqn2", "q2", "vabn", "vabn"),
    ]))]))
    floor.add(mos_band("p", [("VDDH", segments(sizes, [
        ("Mb2", "VDDH", "nb2", "vbp"), ("Mb2c", "nb2", "vbp", "vcp"), ("Mb3", "VDDH", "vcn", "vbp"),
        ("Mb6", "VDDH", "vcp", "vcp"), ("Mqsp", "VDDH", "nqsp", "vbp"), ("Mqspc", "nqsp", "vabn", "vcp"),
        ("Mqp1", "VDDH", "q1", "q1"), ("Mqp2", "q1", "vabp", "vabp"),
    ]))]), gap=6.0)
    for share in shares(count("Mt"), 4):
        floor.add(mos_band("p", [("VDDH", segments(sizes, [("Mt", "VDDH", "t1", "vbp", share)])
                                  + segments(sizes, [("Mtc", "t1", "tail", "vcp", share)]))]))
    floor.add(mos_band("p", [("tail", ends(sizes, "M1", "tail", centroid(sizes, [
        ("M1", "tail", "fl", "INN"), ("M2", "tail", "fr", "INP")])))]), gap=2.5)

    # fold sinks, four bands in alternate order
    for row, (left, right) in enumerate(zip(shares(count("Mn3"), 4), reversed(shares(count("Mn4"), 4)))):
        pair = [("Mn3", "VSS", "fl", "IB", left), ("Mn4", "VSS", "fr", "IB", right)]
        floor.add(mos_band("n", [("VSS", ends(sizes, "Mn3", "VSS", centroid(sizes, pair[::1 - 2 * (row % 2)])))]),
                  gap=6.0 if row == 0 else 1.0)

    # loop nets from here up, each band beside the next one on its nets
    floor.add(mos_band("n", [("VSS", segments(sizes, [
        ("Mn5", "fl", "dl", "vcn"), ("Mfn", "dl", "dlp", "vabn"),
        ("Mabn", "xn", "xp", "vabn"), ("Mn6", "fr", "xn", "vcn"),
    ]))]))
    floor.add(mos_band("n", [("VSS", ends(sizes, "Mno", "VSS",
                                          replicated(sizes, "Mno", "Mnr", "VSS", count("Mno"), "OUT", "xn", "REPN")))]))
    floor.add(mos_band("p", [("VDDH", ends(sizes, "Mpo", "VDDH",
                                           replicated(sizes, "Mpo", "Mpr", "VDDH", count("Mpo"), "OUT", "xp", "REPP")))]),
              gap=6.0)
    floor.add(mos_band("p", [("VDDH", segments(sizes, [
        ("Mp9", "sl", "dlp", "vcp"), ("Mfp", "dlp", "dl", "vabp"),
        ("Mabp", "xp", "xn", "vabp"), ("Mp10", "sr", "xp", "vcp"),
    ]))]))
    floor.add(mos_band("p", [("VDDH", ends(sizes, "Mp7", "VDDH", centroid(sizes, [
        ("Mp7", "VDDH", "sl", "dlp"), ("Mp8", "VDDH", "sr", "dlp")])))]))

    # compensation and feed-forward
    floor.add(res_band(*resistors(pieces("Rzp", "ccp", "OUT") + pieces("Rzn", "ccn", "OUT")
                                  + pieces("Rf1", "f1", "xp") + pieces("Rf2", "f2", "xp")
                                  + pieces("Rfo", "fo", "dl"))), gap=2.0)
    floor.add(cap_band([(*sizes["Ccp"], "sr", "ccp"), (*sizes["Ccn"], "fr", "ccn"),
                        (*sizes["Cf1"], "RFF1", "f1"), (*sizes["Cf2"], "RFF2", "f2")]), gap=2.0)
    floor.add(cap_band([(*sizes["Cfo"][:2], "OUT", "fo")] * count("Cfo")), gap=2.0)
    return floor.finish()


def bias():
    sizes = {
        # beta multiplier; xrb stays exactly 1.41 um wide, the width that Magic extracts as
        # res_high_po_1p41 like the schematic
        "xn1": (40, 1), "xn2": (40, 1, 4), "xp1": (16, 2), "xp2": (16, 2), "xrb": (1.41, 25),
        # outputs, each a copy of xp1
        "xpout": (16, 2),
        # start-up
        "xnst": (1, 2), "xpkick": (1, 1), "xnkick": (10, 2), "xpdone": (4, 2),
        # capacitors
        "xcdone": (15, 15), "xcng": (20, 20), "xcpg": (40, 40),
    }
    floor = Floor("bias", ["VDDH", "VSS", "IREF", "IB_LA", "IB_RS", "IB_WC", "IB_MD1", "IB_MD2", "IB_PC"],
                  near=["ngate", "pgate"])

    # nmos of the loop and the start-up, with xn1 between the halves of xn2
    floor.add(mos_band("n", [("VSS", segments(sizes, [
        ("xn2", "degen", "pgate", "ngate", 2), ("xn1", "VSS", "ngate", "ngate"),
        ("xn2", "degen", "pgate", "ngate", 2),
        ("xnkick", "VSS", "kick", "ngate"), ("xnst", "VSS", "pgate", "kick"),
    ]))]))

    # pmos on VDDH, the loop pair in the middle of its copies
    outputs = ["IREF", "IB_LA", "IB_RS", "IB_WC", "IB_MD1", "IB_MD2", "IB_PC"]
    mirror = [("xpout", "VDDH", net, "pgate") for net in outputs]
    floor.add(mos_band("p", [("VDDH", segments(sizes, mirror[:4] + [
        ("xp1", "VDDH", "pgate", "pgate"), ("xp2", "VDDH", "ngate", "pgate"),
    ] + mirror[4:] + [
        ("xpdone", "VDDH", "done", "pgate"), ("xpkick", "VDDH", "kick", "done"),
    ]))]), gap=6.0)

    floor.add(res_band([(*sizes["xrb"], "degen", "VSS")]), gap=2.0)
    floor.add(cap_band([(*sizes["xcdone"], "done", "VSS"), (*sizes["xcng"], "ngate", "VSS"),
                        (*sizes["xcpg"], "VDDH", "pgate")]), gap=2.0)
    return floor.finish()


CELLS = {"la": la, "fbdiv": fbdiv, "rsense": rsense, "bias": bias}


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        draw().write(folder / f"{name}.gds")
