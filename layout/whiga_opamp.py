import sys
from collections import defaultdict

import gdstk

# device sizes as in spice/whiga_opamp.spice: MOS W, L (um) and fingers; MIM W, L; resistor W, L.
# The N half mirrors the P half, so the N-side instances are not listed.
SIZES = {
    "XMPB": (14.5, 1, 2), "XMPT": (58, 1, 8), "XMPO1": (145, 1, 20), "XMPO2": (145, 1, 20),
    "XMP1": (37.2, 0.5, 8), "XMP2": (37.2, 0.5, 8),
    "XMN1A": (0.8, 1.4, 1), "XMN1B": (0.8, 1.4, 1), "XMN2A": (0.8, 1.4, 1), "XMN2B": (0.8, 1.4, 1),
    "XMPC": (14.5, 1, 2), "XMNC": (0.8, 1.4, 1),
    "XTRP1": (0.5, 0.15, 1), "XTRP2": (1, 0.35, 1), "XTRP3": (0.5, 0.15, 1), "XTRP4": (1, 0.35, 1),
    "XTCP1": (0.5, 0.15, 1), "XTCP2": (1, 0.35, 1), "XTCP3": (0.5, 0.15, 1), "XTCP4": (1, 0.35, 1),
    "XMPR": (14.5, 1, 2), "XMPI": (18.6, 0.5, 4), "XMRB": (2.96, 0.5, 2),
    "XMAP": (7.4, 0.5, 5), "XMBP": (7.4, 0.5, 5), "XMCP": (7.4, 0.5, 5),
    "XSAP": (1, 0.15, 1), "XDAP": (0.5, 0.15, 1), "XSBP": (1, 0.15, 1), "XRBP": (1, 0.15, 1),
    "XDBP": (0.5, 0.15, 1), "XSCP": (1, 0.15, 1), "XRCP": (1, 0.15, 1), "XSR": (1, 0.15, 1),
    "XSON": (1, 0.15, 1), "XSOP": (1, 0.35, 1),
    "XPDB": (0.42, 0.15, 1), "XPDC": (0.42, 0.15, 1), "XPDM": (0.42, 0.15, 1), "XPDV": (0.42, 0.15, 1),
    "XPDAP": (0.42, 0.5, 1), "XPDBP": (0.42, 0.5, 1),
    "XCMP": (6.9, 6.9), "XCSP": (6.9, 6.9), "XCHAP": (5, 5), "XCHBP": (10, 10), "XCCP": (18.5, 18.5),
    "XCVC": (10, 10), "XRZP": (1.41, 24),
}

# second-stage order of each side: MA, MB, MC and the dummies that restore the strip parity.
# Every device gets three source-left fingers on the P side and one centroid.
SECOND_STAGE = "ABCCB-AABCC-BAABC"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
SD = 0.36          # diffusion between gates and at island ends
ISLAND_GAP = 0.5
WELL_GAP = 2.0     # islands in different n-wells
CAP_GAP = 1.6
TAP_WIDTH = 0.41
STUB = 0.26        # met1 stub width
TRACK = 0.3        # met2 track width
TRACK_PITCH = 0.7
CAP_TRACK_PITCH = 1.2
TRACK_END = {"met1": 0.17, "met3": 0.3}   # met2 beyond the outer via1 or via2
SPINE = 0.4        # met3 spine width
SPINE_PITCH = 1.2
WING_CORRIDOR = 11.0   # half width kept for spines beside a narrow row, to start with
CAP_CLEAR = 1.6    # spine centre to a capacitor's met3 plate (capm.11 asks 1.34 um to the capm)
RESISTOR_CLEAR = 1.6   # nulling resistor's centre beyond the Miller plate (capm.11 for the met3 of its strap)
AXIS_CLEAR = SPINE_PITCH / 2   # a P net's spine keeps this far left of the axis
MET2_SPACE = 0.15

# P nets and their twins in the mirrored half
TWIN = {"OUTP": "OUTN", "INP": "INN", "xp": "xn", "gap": "gan", "gbp": "gbn", "gcp": "gcn",
        "zp": "zn", "csp": "csn", "csq": "csr"}
TWIN.update({n: p for p, n in TWIN.items()})
P_NETS = {"OUTP", "INP", "xp", "gap", "gbp", "gcp", "zp", "csp", "csq"}

# held-gate spines keep two pitches from the quiet CMFB nodes
HELD = {"gap", "gbp", "gcp", "gan", "gbn", "gcn"}
QUIET = {"csp", "csq", "csr", "csn", "vctl"}

cell = gdstk.Cell("whiga_opamp")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(layer, x, y0, y1, size, pitch, margin):
    """a column of cuts centred in [y0, y1], keeping margin to both ends"""
    count = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1)
    first = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        square(layer, x, first + k * pitch, size)


def label(layer, net, x, y):
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def finger(name):
    width, length, count = SIZES[name]
    return width / count, length, count


# islands

def fet(strips, gates, devices, lvt=False, well="", right=None):
    """one diffusion of fingers of the named devices; strips[k] lies left of gates[k]; right maps
    nets of the mirrored copy"""
    names = [devices] if isinstance(devices, str) else list(devices)
    w, l, _ = finger(names[0])
    assert all(finger(name)[:2] == (w, l) for name in names), f"{', '.join(names)} share one finger size"
    assert len(strips) == len(gates) + 1
    return {"kind": "mos", "strips": strips, "gates": gates, "w": w, "l": l, "lvt": lvt,
            "well": well, "right": right or {}}


def tap(net, w, well=""):
    return {"kind": "tap", "net": net, "w": w, "well": well, "right": {}}


def capacitor(device, top, bottom, face=-1, style="corner"):
    """terminals leave on the face, the top plate's at one corner and the bottom plate's at the other.
    A centred capacitor has a top-plate tongue at each end and two bottom-plate pins between them, and
    a strapped one leaves its top plate to a met4 strap."""
    w, l = SIZES[device]
    return {"kind": "mim", "w": w, "l": l, "top": top, "bottom": bottom, "face": face,
            "flip": False, "style": style, "right": {}}


def twin(net, island):
    return island["right"].get(net, TWIN.get(net, net))


def mirrored(island):
    copy = dict(island)
    if island["kind"] == "mos":
        copy["strips"] = [twin(n, island) for n in reversed(island["strips"])]
        copy["gates"] = [twin(n, island) for n in reversed(island["gates"])]
    elif island["kind"] == "tap":
        copy["net"] = twin(island["net"], island)
    else:
        copy.update(top=twin(island["top"], island), bottom=twin(island["bottom"], island),
                    flip=not island["flip"])
    return copy


def straddle(strips, gates, middle, devices, lvt=False, well=""):
    """a P half of strips and gates, a middle gate on the axis and the mirrored N half"""
    half = fet(strips, gates, devices, lvt, well)
    other = mirrored(half)
    return fet(strips + other["strips"], gates + [middle] + other["gates"], devices, lvt, well)


def width(island):
    kind = island["kind"]
    if kind == "mos":
        return len(island["gates"]) * (island["l"] + SD) + SD
    if kind == "tap":
        return TAP_WIDTH
    return island["w"] + 0.4


def height(island):
    kind = island["kind"]
    if kind == "mim":
        return island["l"] + 0.4
    return island["w"]


def gap(left, right, pmos):
    kinds = {left["kind"], right["kind"]}
    if "mim" in kinds:
        return CAP_GAP
    if pmos and left["well"] != right["well"]:
        return WELL_GAP
    return ISLAND_GAP


# drawing of one island; each returns the pins above and below it as (x, net, layer, y where the stub starts)

def draw_mos(x, y, island):
    strips, gates, w, l = island["strips"], island["gates"], island["w"], island["l"]
    pitch = l + SD
    above, below = [], []
    rect("diff", x, y, x + width(island), y + w)
    head = max(l, 0.27)
    for k, net in enumerate(gates):
        gx = x + SD + k * pitch
        centre = gx + l / 2
        rect("poly", gx, y - 0.27, gx + l, y + w + 0.13)
        rect("poly", centre - head / 2, y - 0.6, centre + head / 2, y - 0.27)
        square("licon", centre, y - 0.435, 0.17)
        rect("li", centre - 0.085, y - 0.6, centre + 0.085, y - 0.27)
        square("mcon", centre, y - 0.435, 0.17)
        below.append((centre, net, "met1", y - 0.29))
    rect("npc", x + SD + l / 2 - 0.2, y - 0.62, x + width(island) - SD - l / 2 + 0.2, y - 0.25)
    for k, net in enumerate(strips):
        sx = x + SD / 2 + k * pitch
        contacts(sx, y, w, 0.08)
        above.append((sx, net, "met1", y))
    return above, below


def contacts(x, y, w, margin):
    column("licon", x, y, y + w, 0.17, 0.34, margin)
    rect("li", x - 0.085, y, x + 0.085, y + w)
    column("mcon", x, y, y + w, 0.17, 0.36, 0.06)
    rect("met1", x - STUB / 2, y, x + STUB / 2, y + w)


def draw_tap(x, y, island):
    w = island["w"]
    rect("tap", x, y, x + TAP_WIDTH, y + w)
    contacts(x + TAP_WIDTH / 2, y, w, 0.12)
    return [(x + TAP_WIDTH / 2, island["net"], "met1", y)], []


def draw_mim(x, y, island):
    """capm over a met3 plate, top plate by via3 to met4; both terminals leave on the face side"""
    w, l, face = island["w"], island["l"], island["face"]
    x += 0.2
    y += 0.2
    rect("capm", x, y, x + w, y + l)
    rect("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    rect("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    columns = int((w - 0.77) / 0.4) + 1
    rows = int((l - 0.77) / 0.4) + 1
    for i in range(columns):
        for j in range(rows):
            square("via3", x + w / 2 + (i - (columns - 1) / 2) * 0.4,
                   y + l / 2 + (j - (rows - 1) / 2) * 0.4, 0.2)

    # top plate: met4 out past the plate, via3 onto its own met3; bottom plate: a met3 tongue
    edge = y if face < 0 else y + l
    if island["style"] == "centred":
        # the bottom plate leaves off the axis: a stub on it would keep the VSSA spine away
        tops, bottoms = (x + 0.5, x + w - 0.5), (x + w / 2 - 2.5, x + w / 2 + 2.5)
    else:
        tx, bx = (x + 0.5, x + w - 0.2) if island["flip"] else (x + w - 0.5, x + 0.2)
        tops, bottoms = ((), (bx,)) if island["style"] == "strapped" else ((tx,), (bx,))
    pins = []
    for tx in tops:
        rect("met4", tx - 0.3, edge + face * 1.9, tx + 0.3, edge - face * 0.5)
        square("via3", tx, edge + face * 1.65, 0.2)
        pins.append((tx, island["top"], "met3", edge + face * 1.45))
    pins += [(bx, island["bottom"], "met3", edge + face * 0.2) for bx in bottoms]
    return (pins, []) if face > 0 else ([], pins)


def draw_resistor(x, top, device, nets):
    """res_high_po standing upright as the kit's PCell draws it without a guard ring, centred on x
    and reaching down from top; returns the pins of its upper and lower heads"""
    w, l = SIZES[device]
    y1 = top - 2.3
    y0 = y1 - l

    def across(layer, low, high, half):
        rect(layer, x - half, min(low, high), x + half, max(low, high))

    across("polyres", y0, y1, w / 2)
    across("poly", y0 - 2.1, y1 + 2.1, w / 2)
    across("psdm", y0 - 2.21, y1 + 2.21, w / 2 + 0.11)
    across("npc", y0 - 2.195, y1 + 2.195, w / 2 + 0.095)
    across("rpm", y0 - 2.3, y1 + 2.3, w / 2 + 0.2)
    pins = []
    for edge, out, net in ((y1, 1, nets[0]), (y0, -1, nets[1])):
        for offset in (-0.355, 0.355):
            rect("licon", x + offset - 0.095, min(edge + out * 0.02, edge + out * 2.02),
                 x + offset + 0.095, max(edge + out * 0.02, edge + out * 2.02))
        across("li", edge - out * 0.06, edge + out * 2.1, w / 2)
        across("met1", edge - out * 0.035, edge + out * 2.07, (w - 0.1) / 2)
        count = int(w / 0.36) + 1
        for i in range(count):
            for j in range(6):
                square("mcon", x + (i - (count - 1) / 2) * 0.36, edge + out * (0.12 + j * 0.36), 0.17)
        pins.append((x, net, "met1", edge + out * 1.035))
    return pins


def strap(pin, plate):
    """a resistor head up to met4 and across onto the top plate of the Miller capacitor whose met3
    plate ends plate from the axis"""
    x, net, _, y = pin
    for layer, size in (("via1", 0.15), ("met2", 0.4), ("via2", 0.2), ("met3", 0.5), ("via3", 0.2)):
        square(layer, x, y, size)
    side = 1 if x > 0 else -1
    rect("met4", x + side * 0.3, y - 0.3, side * (plate - 0.5), y + 0.3)
    label("met4", net, x, y)


DRAW = {"mos": draw_mos, "tap": draw_tap, "mim": draw_mim}


def row(y, left, centre, pmos):
    """the P half (outer end first), an optional island on the axis and the mirrored N half"""
    islands = left + ([centre] if centre else []) + [mirrored(island) for island in reversed(left)]
    gaps = [gap(a, b, pmos) for a, b in zip(islands, islands[1:])]
    total = sum(width(island) for island in islands) + sum(gaps)
    x = -total / 2
    top = y + max(height(island) for island in islands)
    above, below, placed = [], [], []
    for k, island in enumerate(islands):
        # capacitors facing up keep their faces level, so their terminals stay short
        lift = top - height(island) if island["kind"] == "mim" and island["face"] > 0 else y
        up, down = DRAW[island["kind"]](x, lift, island)
        above += up
        below += down
        placed.append((x, x + width(island), island))
        x += width(island) + (gaps[k] if k < len(gaps) else 0)

    # implants, threshold marker and wells reach half-way to the neighbour
    devices = [p for p in placed if p[2]["kind"] in ("mos", "tap")]
    for k, (x0, x1, island) in enumerate(devices):
        w = island["w"]
        left_reach = (x0 - devices[k - 1][1]) / 2 if k else 0.2
        right_reach = (devices[k + 1][0] - x1) / 2 if k + 1 < len(devices) else 0.2
        is_tap = island["kind"] == "tap"
        implant = "nsdm" if pmos == is_tap else "psdm"
        rect(implant, x0 - left_reach, y - 0.13, x1 + right_reach, y + w + 0.13)
        if island.get("lvt"):
            rect("lvtn", x0 - max(left_reach, 0.18), y - 0.18, x1 + max(right_reach, 0.18), y + w + 0.18)

    # one well for each run of islands on the same body net
    if pmos:
        start = 0
        for k in range(1, len(devices) + 1):
            if k == len(devices) or devices[k][2]["well"] != devices[start][2]["well"]:
                tallest = max(p[2]["w"] for p in devices[start:k])
                rect("nwell", devices[start][0] - 0.2, y - 0.3, devices[k - 1][1] + 0.2, y + tallest + 0.3)
                start = k
    return above, below, total


# routing: met1 stubs to met2 tracks beside each row, met3 spines across the rows.
# A P or N net with pins in both halves (a cross-coupled quad) gets a spine in each half,
# and the two are joined by crossover tracks, one pair of channels with the order swapped.

def side_of(net, x):
    if net not in TWIN:
        return "B"
    return "L" if x < 0 else "R"


def slots(upper, lower, crossings=()):
    """track slot of each net segment in the channel between two rows. Upper pins' stubs run down,
    lower pins' up. A net with pins on both sides takes one track between the two groups unless its
    stubs would cross those of another such net; a P segment shares its slot with its twin's mirror."""
    xs = defaultdict(set)
    for group, pins in (("upper", upper), ("lower", lower)):
        for x, net, layer, _ in pins:
            xs[(net, side_of(net, x), group)].add((snap(x), TRACK_END[layer]))

    def pins_x(key, group):
        return [x for x, _ in xs.get((key[0], key[1], group), ())]

    def crossing(first, second):
        return any(1e-6 < abs(a - b) < STUB + 0.2 or (a == b and first != second)
                   for a in pins_x(first, "upper") for b in pins_x(second, "lower"))

    # a segment and its mirror are shared together or not at all
    candidates = {(n, s) for n, s, g in xs if g == "upper" and (n, s, "lower") in xs}
    shared = []
    for key in sorted(candidates):
        mirror = (TWIN.get(key[0], key[0]), {"L": "R", "R": "L"}.get(key[1], key[1]))
        group = {key, mirror} if mirror in candidates else {key}
        if key in shared or any(crossing(k, k) for k in group):
            continue
        others = shared + sorted(group)
        if not any(crossing(k, other) or crossing(other, k) for k in group for other in others if other != k):
            shared += sorted(group)
    for net, side in shared:
        xs[(net, side, "both")] = xs.pop((net, side, "upper")) | xs.pop((net, side, "lower"))

    slot = {}
    for group in ("upper", "both", "lower"):
        if group == "lower":
            for net in crossings:
                slot[(net, "X", "both")] = len(set(slot.values()))
        keys = sorted((k for k in xs if k[2] == group), key=lambda k: (min(xs[k]), k))
        for key in keys:
            if key in slot:
                continue
            slot[key] = len(set(slot.values()))
            mirror = {(snap(-x), end) for x, end in xs[key]}
            partner = [k for k in keys if k not in slot and xs[k] == mirror and k[0] == TWIN.get(key[0])]
            if partner and max(xs[key])[0] < 0:
                slot[partner[0]] = slot[key]
    return xs, slot


def pins_of(left, centre, pmos):
    """the pins above a row and its width, drawn aside at y = 0, to plan the channel above it"""
    global cell
    kept, cell = cell, gdstk.Cell("measure")
    above, _, total = row(0.0, left, centre, pmos)
    cell = kept
    return above, total


def measured(spec):
    return pins_of(spec["left"], spec["centre"], spec["pmos"])


def extended(track, x):
    """a track's ends once it reaches a spine at x; a crossover has no pins and only spans its spines"""
    if track["x0"] is None:
        return x - 0.3, x + 0.3
    return min(track["x0"], x - 0.3), max(track["x1"], x + 0.3)


class NoRoom(Exception):
    pass


class Router:
    def __init__(self):
        self.tracks = []       # dicts: net, side, y, x0, x1, channel, slot
        self.spines = []       # (x, net, y0, y1)
        self.occupied = []     # met3 stubs (x, y0, y1)
        self.blocked = []      # capacitor plates (x0, x1, y0, y1)
        self.channels = 0

    def channel(self, upper, lower, first, pitch=TRACK_PITCH, crossings=()):
        """met2 tracks from y = first downwards between two rows"""
        xs, slot = slots(upper, lower, crossings)
        track_y = {key: first - slot[key] * pitch for key in slot}
        group = {(net, side): g for net, side, g in slot}
        for direction, pins, own in ((-1, upper, "upper"), (1, lower, "lower")):
            for x, net, layer, y_end in pins:
                side = side_of(net, x)
                ty = track_y[(net, side, "both" if group.get((net, side)) == "both" else own)]
                if layer == "met1":
                    reach = ty + direction * 0.16
                    rect("met1", x - STUB / 2, min(y_end, reach), x + STUB / 2, max(y_end, reach))
                    square("via1", x, ty, 0.15)
                else:
                    reach = ty + direction * 0.2
                    rect("met3", x - SPINE / 2, min(y_end, reach), x + SPINE / 2, max(y_end, reach))
                    square("via2", x, ty, 0.2)
                    self.occupied.append((x, min(y_end, reach), max(y_end, reach)))
        for key, ty in track_y.items():
            ends = xs.get(key)
            x0 = min(x - end for x, end in ends) if ends else None
            x1 = max(x + end for x, end in ends) if ends else None
            self.tracks.append({"net": key[0], "side": key[1], "y": ty, "x0": x0, "x1": x1,
                                "channel": self.channels, "slot": slot[key]})
        self.channels += 1

    def served(self, net, side):
        """the tracks that a spine of the net in this half (L, R, or B for the axis and mirrored pairs) joins"""
        return [t for t in self.tracks if t["net"] == net and (side == "B" or t["side"] in (side, "X"))]

    def fits(self, net, side, x):
        own = self.served(net, side)
        low, high = min(t["y"] for t in own), max(t["y"] for t in own)
        for sx, other, y0, y1 in self.spines:
            if y0 < high + 1.0 and y1 > low - 1.0:
                apart = 2 if (net in HELD and other in QUIET) or (net in QUIET and other in HELD) else 1
                if abs(x - sx) < apart * SPINE_PITCH - 1e-6:
                    return False
        for sx, y0, y1 in self.occupied:
            if y0 < high + 1.0 and y1 > low - 1.0 and abs(x - sx) < SPINE_PITCH - 1e-6:
                return False
        for x0, x1, y0, y1 in self.blocked:
            if y0 < high + CAP_CLEAR and y1 > low - CAP_CLEAR and x0 - CAP_CLEAR < x < x1 + CAP_CLEAR:
                return False
        for track in own:
            x0, x1 = extended(track, x)
            for other in self.tracks:
                if (other["channel"] == track["channel"] and other["slot"] == track["slot"]
                        and other is not track and other["x0"] is not None
                        and x0 < other["x1"] + MET2_SPACE and x1 > other["x0"] - MET2_SPACE):
                    return False
        return True

    def add_spine(self, net, side, x):
        own = self.served(net, side)
        for track in own:
            track["x0"], track["x1"] = extended(track, x)
        self.spines.append((x, net, min(t["y"] for t in own) - 0.3, max(t["y"] for t in own) + 0.3))

    def route(self, half_width):
        """P spines left of the axis with their twins mirrored; other nets on the axis or in mirrored pairs"""
        count = defaultdict(int)
        sides = defaultdict(set)
        for track in self.tracks:
            count[track["net"]] += 1
            sides[track["net"]].add(track["side"])
        spanning = [n for n in count if count[n] > 1]
        order = sorted(spanning, key=lambda n: (-count[n], n))
        done = set()
        for net in order:
            if net in done:
                continue
            done.add(net)
            if net in TWIN:
                done.add(TWIN[net])
                p_net = net if net in P_NETS else TWIN[net]
                for side in ("L", "R"):
                    if side not in sides[p_net]:
                        continue
                    own = self.served(p_net, side)
                    centres = sorted((t["x0"] + t["x1"]) / 2 for t in own if t["x0"] is not None)
                    sign = -1 if side == "L" else 1
                    preferred = sign * max(sign * centres[len(centres) // 2], AXIS_CLEAR)
                    low, high = (-half_width, -AXIS_CLEAR) if side == "L" else (AXIS_CLEAR, half_width)
                    mirror_side = "R" if side == "L" else "L"
                    place = next((x for x in self.walk(preferred, low, high)
                                  if self.fits(p_net, side, x) and self.fits(TWIN[p_net], mirror_side, -x)), None)
                    if place is None:
                        raise NoRoom(f"no room for the spines of {p_net} and {TWIN[p_net]}")
                    self.add_spine(p_net, side, place)
                    self.add_spine(TWIN[p_net], mirror_side, -place)
                continue
            if self.fits(net, "B", 0.0):
                self.add_spine(net, "B", 0.0)
                continue
            place = next((x for x in self.walk(SPINE_PITCH, SPINE_PITCH / 2, half_width)
                          if self.fits(net, "B", x) and self.fits(net, "B", -x)), None)
            if place is not None:
                self.add_spine(net, "B", place)
                self.add_spine(net, "B", -place)
                continue

            # a net of a device pair across the axis (XPDM and XPDV, say) may take one spine off the axis
            place = next((x for x in self.walk(0.0, -half_width, half_width) if self.fits(net, "B", x)), None)
            if place is None:
                raise NoRoom(f"no room for a spine of {net}")
            self.add_spine(net, "B", place)

    @staticmethod
    def walk(preferred, low, high):
        for step in range(0, 4000):
            for candidate in (preferred + step * 0.05, preferred - step * 0.05):
                candidate = snap(candidate)
                if low <= candidate <= high:
                    yield candidate

    def draw(self):
        labelled = set()
        for x, net, y0, y1 in self.spines:
            rect("met3", x - SPINE / 2, y0, x + SPINE / 2, y1)
            if net not in labelled:
                label("met3", net, x, (y0 + y1) / 2)
                labelled.add(net)
        for track in self.tracks:
            net, ty = track["net"], track["y"]
            rect("met2", track["x0"], ty - TRACK / 2, track["x1"], ty + TRACK / 2)
            for x, other, y0, y1 in self.spines:
                if other == net and y0 <= ty <= y1 and track["x0"] < x < track["x1"]:
                    square("via2", x, ty, 0.2)
            if net not in labelled:
                label("met2", net, track["x0"] + 0.2, ty)
                labelled.add(net)


# the P half of each row

def band(left, centre, pmos=False, crossings=(), wing=()):
    """a row of devices; crossings go in the channel below it, wing capacitors (from the row outwards)
    sit beside it and the rows above, their terminals in that channel"""
    return {"left": left, "centre": centre, "pmos": pmos, "crossings": crossings, "wing": wing}


def load_mirror_rows():
    """PMOS mirrors on IBIAS in two rows: the output pairs in common centroid, the tail and the bias devices"""
    _, _, outputs = finger("XMPO1")
    assert finger("XMPO2")[2] == outputs and outputs % 4 == 0, "XMPO1 and XMPO2 are drawn in drain-sharing pairs, a multiple of 4 fingers"
    # drain-sharing pairs of each device in one half; the second row takes the first's odd pair with
    # the devices swapped, so both rows together hold as many of each
    pairs = outputs // 4
    pattern = "ABBA" * (pairs // 4) + ("", "A", "AB", "ABA")[pairs % 4]
    patterns = [pattern, pattern if pairs % 4 == 0 else pattern.translate(str.maketrans("AB", "BA"))]
    drains = {"A": "OUTP", "B": "OUTN", "T": "tail"}

    # twinless devices: half the fingers each side, the tail pairs shared by both rows, odd leftovers
    # paired across the axis
    _, _, tail_count = finger("XMPT")
    tail_pairs, tail_single = divmod(tail_count // 2, 2)
    patterns[0] += "T" * (tail_pairs - tail_pairs // 2)
    patterns[1] += "T" * (tail_pairs // 2)
    extras = [[], []]
    if tail_single:
        extras[1].append(fet(["VDDA", "tail"], ["IBIAS"], "XMPT", well="VDDA"))
    leftovers = ["XMPT"] if tail_count % 2 else []
    for device, drain, gate in (("XMPB", "IBIAS", "IBIAS"), ("XMPR", "rs", "IBIAS"), ("XMPC", "ncm", "vctl")):
        _, _, count = finger(device)
        for _ in range(count // 2):
            extras[len(extras[0]) > len(extras[1])].append(fet(["VDDA", drain], [gate], device, well="VDDA"))
        if count % 2:
            leftovers.append(device)
    nets = {"XMPT": ("tail", "IBIAS"), "XMPB": ("IBIAS", "IBIAS"), "XMPR": ("rs", "IBIAS"), "XMPC": ("ncm", "vctl")}
    centres = [None, None]
    while len(leftovers) >= 2:
        first, second = leftovers.pop(0), leftovers.pop(0)
        (drain, gate), (other_drain, other_gate) = nets[first], nets[second]
        target = len(extras[0]) > len(extras[1])
        extras[target].append(fet(["VDDA", drain], [gate], first, well="VDDA",
                                  right={drain: other_drain, gate: other_gate}))
    if leftovers:
        drain, gate = nets[leftovers[0]]
        centres[1] = fet(["VDDA", drain], [gate], leftovers[0], well="VDDA")

    rows = []
    for pattern, extra, centre in zip(patterns, extras, centres):
        strips, gates = ["VDDA", "VDDA"], ["VDDA"]
        for symbol in pattern:
            strips += [drains[symbol], "VDDA"]
            gates += ["IBIAS", "IBIAS"]
        strips.append("VDDA")
        gates.append("VDDA")
        islands = [tap("VDDA", 2.0, "VDDA"), fet(strips, gates, ("XMPO1", "XMPO2", "XMPT"), well="VDDA"),
                   tap("VDDA", 2.0, "VDDA")]
        rows.append((islands + extra, centre))
    return [band(*rows[0], pmos=True, crossings=("OUTP", "OUTN")),
            band(*rows[1], pmos=True, crossings=("OUTN", "OUTP"))]


def input_rows():
    """input pair as a cross-coupled quad of drain-sharing pairs in the tail well, the VB3 replica input between"""
    _, _, count = finger("XMP1")
    assert finger("XMP2")[2] == count and count % 4 == 0, "XMP1 and XMP2 are drawn as a quad of drain-sharing pairs, a multiple of 4 fingers"
    rows = []
    for drain, gate in (("xp", "INP"), ("xn", "INN")):
        strips, gates = ["tail", "tail"], ["tail"]
        for _ in range(count // 4):
            strips += [drain, "tail"]
            gates += [gate, gate]
        strips.append("tail")
        gates.append("tail")
        rows.append([tap("tail", 2.0, "tail"), fet(strips, gates, ("XMP1", "XMP2"), well="tail"),
                     tap("tail", 2.0, "tail")])

    _, _, replica = finger("XMPI")
    assert replica % 2 == 0, "XMPI is drawn symmetric about its source, an even number of fingers"
    strips = ["vb3", "rs"] * (replica // 2) + ["vb3"]
    centre = fet(strips, ["VCMI"] * replica, "XMPI", well="rs")
    rows[0] += [tap("rs", 2.0, "rs")]
    return [band(rows[0], centre, pmos=True, crossings=("INP", "INN")),
            band(rows[1], None, pmos=True, crossings=("INN", "INP"))]


def load_rows():
    """first-stage loads and their reference in three rows around one centroid. Each row is listed
    from the axis outwards on the P side (p an xp unit, n an xn unit, d a dummy) and mirrored. An
    odd count of units a side puts an xn unit beside the reference and an xp unit at the axis of
    both outer rows, which keeps the sums of the columns of xp and xn equal."""
    count = len([name for name in SIZES if name.startswith("XMN1")])
    assert count == len([name for name in SIZES if name.startswith("XMN2")]) and count > 1
    pairs, odd = divmod(count, 2)
    if odd:
        upper = ["p"] + (["d"] + ["p"] * (pairs - 1) if pairs > 1 else [])
        lower, middle = ["p"] + ["n"] * (pairs - 1), ["d", "n"]
    else:
        upper, lower, middle = ["p"] * pairs, ["n"] * pairs, []
    units = [name for name in SIZES if name.startswith(("XMN1", "XMN2"))] + ["XMNC"]
    rows = [straddle_from_axis(*unit_strips(upper, "VSSA"), units),
            straddle_from_axis(*unit_strips(lower, "VSSA"), units)]

    # the reference has its gate on the axis and as many fingers a side as the outer rows
    side = len(rows[0]["gates"]) // 2
    middle += ["d"] * (side - len(middle) - 1)
    left_strips, left_gates = unit_strips(middle, "ncm")
    right_strips, right_gates = unit_strips(middle, "VSSA", {"p": "xn", "n": "xp"})
    reference = fet(left_strips[::-1] + right_strips, left_gates[::-1] + ["ncm"] + right_gates, units)

    unit = finger("XMNC")[0]
    power_down = fet(["ncm", "VSSA"], ["PD"], ("XPDM", "XPDV"), right={"ncm": "vb3"})

    # XCHBP, the taller hold capacitor, goes by the upper row. By the lower row it would reach up
    # across the terminals of XCHAP and be pushed out of the core.
    return [band([tap("VSSA", unit)], rows[0], crossings=("xp", "xn"), wing=[capacitor("XCHBP", "gbp", "VSSA")]),
            band([tap("VSSA", unit), power_down], reference),
            band([tap("VSSA", unit)], rows[1], crossings=("xn", "xp"), wing=[capacitor("XCHAP", "gap", "VSSA")])]


def unit_strips(slots, start, drains=None):
    """strips and gates from the axis outwards; units share sources and drains where they can,
    a dummy parts two drains, and a dummy closes the end"""
    drains = drains or {"p": "xp", "n": "xn"}
    strips, gates = [start], []
    for slot in slots + ["d"]:
        if slot != "d" and strips[-1] not in ("VSSA", drains[slot]):
            slot = "d" + slot
        for part in slot:
            if part == "d":
                gates.append("VSSA")
                strips.append("VSSA")
            else:
                gates.append("ncm")
                strips.append(drains[part] if strips[-1] == "VSSA" else "VSSA")
    return strips, gates


def straddle_from_axis(strips, gates, devices):
    """strips and gates listed from the axis outwards on the P side, mirrored about the axis strip"""
    left = fet(strips[::-1], gates[::-1], devices)
    other = mirrored(left)
    return fet(left["strips"] + other["strips"][1:], left["gates"] + other["gates"], devices)


def second_stage_row():
    """MA, MB and MC of the P side in one diffusion, a replica finger at its inner end; the N side
    mirrors it with the replica's second finger"""
    counts = {symbol: SECOND_STAGE.count(symbol) for symbol in "ABC"}
    assert all(counts[s] == finger(d)[2] for s, d in zip("ABC", ("XMAP", "XMBP", "XMCP")))
    gate = {"A": "gap", "B": "gbp", "C": "gcp"}
    strips, gates = ["VSSA", "VSSA"], ["VSSA"]
    for symbol in SECOND_STAGE + "-":
        if symbol == "-":
            gates.append("VSSA")
            strips.append("VSSA")
        else:
            gates.append(gate[symbol])
            strips.append("OUTP" if strips[-1] == "VSSA" else "VSSA")
    array = fet(strips + ["vb3"], gates + ["vb3"], ("XMAP", "XMBP", "XMCP", "XMRB"), lvt=True)
    return band([tap("VSSA", array["w"]), array], tap("VSSA", array["w"]))


def interstage_row():
    switches = straddle(["gap", "xp", "gbp", "vb3", "gcp", "xp"],
                        ["PHIA", "PHIB", "PHIA", "PHIC_DC", "PHIC"], "PHIR",
                        ("XSAP", "XSBP", "XRBP", "XSCP", "XRCP", "XSR"), lvt=True)
    return band([tap("VSSA", 1.0),
                 fet(["gap", "VSSA", "gbp"], ["PD", "PD"], ("XPDAP", "XPDBP")),
                 fet(["gap", "gap"], ["PHIA_DC"], "XDAP", lvt=True),
                 fet(["gbp", "gbp"], ["PHIB_DC"], "XDBP", lvt=True)], switches)


def cmfb_rows():
    nmos = band([tap("VSSA", 1.0),
                 fet(["IBIAS", "csq", "vctl"], ["PHI1", "PHI2"], ("XTRP3", "XTCP3"), lvt=True),
                 fet(["VCM", "csp", "OUTP"], ["PHI1", "PHI2"], ("XTRP1", "XTCP1"), lvt=True)],
                 straddle(["OUTP"], [], "PHI1", "XSON", lvt=True))
    pmos = band([tap("VDDA", 1.0, "VDDA"),
                 fet(["IBIAS", "VDDA"], ["PD_B"], ("XPDB", "XPDC"), well="VDDA", right={"IBIAS": "vctl"}),
                 fet(["IBIAS", "csq", "vctl"], ["PHI1_B", "PHI2_B"], ("XTRP4", "XTCP4"), lvt=True, well="VDDA"),
                 fet(["VCM", "csp", "OUTP"], ["PHI1_B", "PHI2_B"], ("XTRP2", "XTCP2"), lvt=True, well="VDDA")],
                straddle(["OUTP"], [], "PHI1_B", "XSOP", lvt=True, well="VDDA"), pmos=True)
    return [pmos, nmos]


def draw(corridor):
    router = Router()
    rows = [second_stage_row(), interstage_row()] + load_rows() + input_rows() + load_mirror_rows() + cmfb_rows()

    # top: Miller capacitors, capm from y = 0 up
    caps = [capacitor("XCCP", "zp", "OUTP", style="strapped")]
    _, upper, total = row(-0.2, caps, None, False)
    first, pitch = -2.8, CAP_TRACK_PITCH
    crossings = ()
    plate_top = -0.2 + height(caps[0])

    # the nulling resistors stand outside the Miller capacitors, level with their top
    resistor_x = -(total / 2 + RESISTOR_CLEAR)
    waiting = []
    for x, nets in ((resistor_x, ("zp", "xp")), (-resistor_x, ("zn", "xn"))):
        head, foot = draw_resistor(x, plate_top, "XRZP", nets)
        strap(head, total / 2)
        waiting.append(foot)
    resistor_bottom = plate_top - SIZES["XRZP"][1] - 4.6
    resistor_half = -resistor_x + SIZES["XRZP"][0] / 2 + 0.2

    # everything drawn so far as (bottom, top, half width), for the wing capacitors
    drawn = [(first, plate_top, total / 2), (resistor_bottom, plate_top, resistor_half)]
    for spec in rows:
        left, centre, pmos = spec["left"], spec["centre"], spec["pmos"]
        tallest = max(height(island) for island in left + ([centre] if centre else []))
        upper += [pin for pin in waiting if pin[3] > first]
        waiting = [pin for pin in waiting if pin[3] <= first]
        _, slot = slots(upper, measured(spec)[0], crossings)
        top = first - max(slot.values(), default=0) * pitch - 0.8
        bottom = top - tallest - 0.13
        lower, below, total = row(bottom, left, centre, pmos)
        router.channel(upper, lower, first, pitch, crossings)
        drawn.append((bottom - 0.6, top + 0.8, total / 2))

        # wing capacitors stand on the channel below the row, outside whatever they reach up to
        plate = bottom + 0.4
        for cap in spec["wing"]:
            reach = plate + height(cap)
            inner = max([corridor] + [half for low, high, half in drawn
                                           if low < reach + CAP_GAP and high > plate - CAP_GAP])
            x = -(inner + CAP_GAP + width(cap))
            below += draw_mim(x, plate, cap)[1] + draw_mim(-x - width(cap), plate, mirrored(cap))[1]
            router.blocked.append((x, -inner - CAP_GAP, plate, reach))
            router.blocked.append((inner + CAP_GAP, -x, plate, reach))

            # its terminals reach down to the channel, at most as deep as that has nets
            depth = 1.8 + TRACK_PITCH * len({net for _, net, _, _ in below})
            drawn.append((plate - depth, reach, -x))
        upper, first, pitch, crossings = below, bottom - 1.4, TRACK_PITCH, spec["crossings"]
    assert not waiting, "the nulling resistors reach below the last row"

    # bottom: sense and CMFB sampling capacitors, terminals facing up, the CMFB node's capacitor on the axis
    caps = [capacitor("XCSP", "csp", "csq", +1), capacitor("XCMP", "vctl", "OUTP", +1)]
    centre = capacitor("XCVC", "vctl", "VSSA", +1, style="centred")
    pitch = CAP_TRACK_PITCH
    _, slot = slots(upper, pins_of(caps, centre, False)[0], crossings)
    last = first - max(slot.values(), default=0) * pitch
    bottom = last - 2.8 - 0.2 - max(cap["l"] for cap in caps + [centre])
    lower, _, total = row(bottom, caps, centre, False)
    router.channel(upper, lower, first, pitch, crossings)
    drawn.append((bottom, last, total / 2))

    router.route(max(half for _, _, half in drawn))
    router.draw()


def draw_core():
    """the corridor beside the narrow rows widens by a spine pitch until every spine finds room"""
    global cell
    corridor = WING_CORRIDOR
    while corridor < WING_CORRIDOR + 4 * SPINE_PITCH:
        try:
            draw(corridor)
            return
        except NoRoom as error:
            print(f"{error} in a corridor of {corridor:.1f} um", file=sys.stderr)
        cell = gdstk.Cell("whiga_opamp")
        corridor += SPINE_PITCH
    raise SystemExit("whiga_opamp: the spines found no room")


if __name__ == "__main__":
    draw_core()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/whiga_opamp.gds")
