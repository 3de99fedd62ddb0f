import sys
from collections import defaultdict

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
SD = 0.36          # diffusion between gates and at island ends
ISLAND_GAP = 0.5
WELL_GAP = 2.0     # islands in different n-wells
TAP_WIDTH = 0.41
STUB = 0.26        # met1 stub width
TRACK = 0.3        # met2 track width
TRACK_PITCH = 0.7
SPINE = 0.4        # met3 spine width
SPINE_PITCH = 1.6

PORTS = ("VDDA VSSA INP INN OUTP OUTN VCM VCMI IBIAS PD PD_B PHI1 PHI1_B PHI2 PHI2_B "
         "PHIA PHIA_DC PHIB PHIB_DC PHIC PHIC_DC PHIR").split()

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


# stub ends, per row and side: (x, net, stub layer, y where the stub starts)
pins = defaultdict(list)


def mos(x, y, strips, gates, w, l, name):
    """one diffusion island of fingers; strips[k] lies left of gates[k]"""
    pitch = l + SD
    width = len(gates) * pitch + SD
    rect("diff", x, y, x + width, y + w)
    head = max(l, 0.27)
    for k, net in enumerate(gates):
        gx = x + SD + k * pitch
        centre = gx + l / 2
        rect("poly", gx, y - 0.27, gx + l, y + w + 0.13)
        rect("poly", centre - head / 2, y - 0.6, centre + head / 2, y - 0.27)
        square("licon", centre, y - 0.435, 0.17)
        rect("li", centre - 0.085, y - 0.6, centre + 0.085, y - 0.27)
        square("mcon", centre, y - 0.435, 0.17)
        pins[(name, "below")].append((centre, net, "met1", y - 0.29))
    rect("npc", x + SD + l / 2 - 0.2, y - 0.62, x + width - SD - l / 2 + 0.2, y - 0.25)
    for k, net in enumerate(strips):
        sx = x + SD / 2 + k * pitch
        contacts(sx, y, w, 0.08)
        pins[(name, "above")].append((sx, net, "met1", y))
    return width


def contacts(x, y, w, margin):
    column("licon", x, y, y + w, 0.17, 0.34, margin)
    rect("li", x - 0.085, y, x + 0.085, y + w)
    column("mcon", x, y, y + w, 0.17, 0.36, 0.06)
    rect("met1", x - STUB / 2, y, x + STUB / 2, y + w)


def tap(x, y, w, net, name):
    rect("tap", x, y, x + TAP_WIDTH, y + w)
    contacts(x + TAP_WIDTH / 2, y, w, 0.12)
    pins[(name, "above")].append((x + TAP_WIDTH / 2, net, "met1", y))
    return TAP_WIDTH


def row(name, y, islands, pmos=False):
    """islands: ("mos", strips, gates, w, l, lvt, well) or ("tap", net, w, well)"""
    x = 0.0
    placed = []
    for k, island in enumerate(islands):
        if k:
            x += WELL_GAP if island[-1] != islands[k - 1][-1] else ISLAND_GAP
        if island[0] == "mos":
            _, strips, gates, w, l, lvt, well = island
            width = mos(x, y, strips, gates, w, l, name)
            implant = "psdm" if pmos else "nsdm"
        else:
            _, net, w, well = island
            lvt = False
            width = tap(x, y, w, net, name)
            implant = "nsdm" if pmos else "psdm"
        placed.append((x, x + width, w, lvt, well, implant))
        x += width

    # implants, threshold marker and wells reach half-way to the neighbour
    for k, (x0, x1, w, lvt, well, implant) in enumerate(placed):
        left = (x0 - placed[k - 1][1]) / 2 if k else 0.2
        right = (placed[k + 1][0] - x1) / 2 if k + 1 < len(placed) else 0.2
        rect(implant, x0 - left, y - 0.13, x1 + right, y + w + 0.13)
        if lvt:
            rect("lvtn", x0 - max(left, 0.18), y - 0.18, x1 + max(right, 0.18), y + w + 0.18)

    # one well for each run of islands on the same body net
    if pmos:
        start = 0
        for k in range(1, len(placed) + 1):
            if k == len(placed) or placed[k][4] != placed[start][4]:
                height = max(p[2] for p in placed[start:k])
                rect("nwell", placed[start][0] - 0.2, y - 0.3, placed[k - 1][1] + 0.2, y + height + 0.3)
                start = k
    return x


def mim(x, y, w, l, top, bottom, name):
    """capm over a met3 plate, top plate contacted by via3 to met4; both terminals leave downwards"""
    rect("capm", x, y, x + w, y + l)
    rect("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    rect("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    columns = int((w - 0.77) / 0.4) + 1
    rows = int((l - 0.77) / 0.4) + 1
    for i in range(columns):
        for j in range(rows):
            square("via3", x + w / 2 + (i - (columns - 1) / 2) * 0.4,
                   y + l / 2 + (j - (rows - 1) / 2) * 0.4, 0.2)

    # top plate: met4 down past the plate, via3 onto its own met3
    tx = x + w - 0.5
    rect("met4", tx - 0.3, y - 1.9, tx + 0.3, y + 0.5)
    square("via3", tx, y - 1.65, 0.2)
    pins[(name, "below")].append((tx, top, "met3", y - 1.45))

    # bottom plate: a met3 tongue of the plate
    bx = x + 0.2
    pins[(name, "below")].append((bx, bottom, "met3", y - 0.2))
    return w + 0.4


def channel(side_pins, y_edge, direction, tracks, occupied, pitch=TRACK_PITCH):
    """met2 tracks beside a row; direction +1 above the row, -1 below; returns far edge"""
    nets = []
    for _, net, _, _ in side_pins:
        if net not in nets:
            nets.append(net)
    track_y = {}
    for k, net in enumerate(nets):
        track_y[net] = y_edge + direction * (0.8 + k * pitch)
    for x, net, layer, y_end in side_pins:
        ty = track_y[net]
        if layer == "met1":
            reach = ty + direction * 0.16
            rect("met1", x - STUB / 2, min(y_end, reach), x + STUB / 2, max(y_end, reach))
            square("via1", x, ty, 0.15)
        else:
            reach = ty + direction * 0.2
            rect("met3", x - SPINE / 2, min(y_end, reach), x + SPINE / 2, max(y_end, reach))
            square("via2", x, ty, 0.2)
            occupied.append((x, min(y_end, reach), max(y_end, reach)))
    for net in nets:
        xs = [x for x, n, _, _ in side_pins if n == net]
        tracks[net].append((track_y[net], min(xs), max(xs)))
    return y_edge + direction * (0.8 + len(nets) * pitch + 0.3)


def place_spine(preferred, low, high, occupied, left, right):
    """nearest free x for a met3 spine over [low, high]"""
    blocked = sorted(x for x, y0, y1 in occupied if y0 < high + 1.0 and y1 > low - 1.0)
    for step in range(0, 2000):
        for candidate in (preferred + step * 0.05, preferred - step * 0.05):
            candidate = snap(candidate)
            if left <= candidate <= right and all(abs(candidate - x) >= SPINE_PITCH for x in blocked):
                return candidate
    raise SystemExit("no room for a spine")


def draw():
    tracks = defaultdict(list)
    occupied = []

    # mim capacitors, the hold capacitors over the second-stage arrays
    caps = [
        ("XCHAP", 5, 5, "gap", "VSSA"), ("XCHBP", 5, 5, "gbp", "VSSA"),
        ("XCHBN", 5, 5, "gbn", "VSSA"), ("XCHAN", 5, 5, "gan", "VSSA"),
        ("XCSP", 6.9, 6.9, "csp", "csq"), ("XCSN", 6.9, 6.9, "csn", "csr"),
        ("XCMP", 6.9, 6.9, "OUTP", "vctl"), ("XCMN", 6.9, 6.9, "OUTN", "vctl"),
        ("XCCP", 15.5, 15.5, "OUTP", "zp"), ("XCCN", 15.5, 15.5, "OUTN", "zn"),
    ]
    x = 0.2
    for _, w, l, top, bottom in caps:
        x += mim(x, 0.0, w, l, top, bottom, "caps") + 1.6
    right = x
    # the capacitor tracks run long, so they are spaced wider
    y = channel(pins[("caps", "below")], -2.0, -1, tracks, occupied, 1.2)

    # rows, top to bottom
    # the mirror array is split at its centre by a tap, for the latch-up distance
    mirror_pairs = "O1 O2 O2 O1 O1 O2 O2 O1 T".split()
    drain = {"O1": "OUTP", "O2": "OUTN", "T": "tail"}
    load_strips = ["VDDA", "VDDA"]
    for pair in mirror_pairs:
        load_strips += [drain[pair], "VDDA"]
    load_strips.append("IBIAS")
    load_gates = ["VDDA"] + ["IBIAS"] * (2 * len(mirror_pairs) + 1)

    order = "ABCCBACABABCBCA"
    side_p = {"A": "gap", "B": "gbp", "C": "gcp"}
    side_n = {"A": "gan", "B": "gbn", "C": "gcn"}

    def second_stage(out, gates, replica):
        strips = ["vb3"] if replica else []
        gate_nets = ["vb3"] if replica else []
        strips += ["VSSA", "VSSA"]
        gate_nets += ["VSSA"]
        for k, device in enumerate(order):
            gate_nets.append(gates[device])
            strips.append(out if k % 2 == 0 else "VSSA")
        return strips, gate_nets

    # the arrays end on their outputs, so the dummy between them has a diffusion of its own
    strips_p, gates_p = second_stage("OUTP", side_p, True)
    strips_n, gates_n = second_stage("OUTN", side_n, False)

    rows = [
        ("plvt", True, [
            ("tap", "VDDA", 1.0, "VDDA"),
            ("mos", ["OUTP", "csp", "VCM", "csn", "OUTN", "OUTP"],
             ["PHI2_B", "PHI1_B", "PHI1_B", "PHI2_B", "PHI1_B"], 1.0, 0.35, True, "VDDA"),
            ("mos", ["IBIAS", "csq", "vctl", "csr", "IBIAS"],
             ["PHI1_B", "PHI2_B", "PHI2_B", "PHI1_B"], 1.0, 0.35, True, "VDDA"),
            ("mos", ["IBIAS", "VDDA", "vctl"], ["PD_B", "PD_B"], 0.42, 0.15, False, "VDDA"),
            ("mos", ["VDDA", "ncm"], ["vctl"], 7.25, 1.0, False, "VDDA"),
            ("tap", "VDDA", 1.0, "VDDA"),
        ]),
        ("nbig", False, [
            ("tap", "VSSA", 1.48, ""),
            ("mos", strips_p, gates_p, 1.48, 0.5, True, ""),
            ("mos", ["VSSA", "VSSA"], ["VSSA"], 1.48, 0.5, True, ""),
            ("tap", "VSSA", 1.48, ""),
            ("mos", ["VSSA", "VSSA"], ["VSSA"], 1.48, 0.5, True, ""),
            ("mos", strips_n[::-1], gates_n[::-1], 1.48, 0.5, True, ""),
            ("tap", "VSSA", 1.48, ""),
        ]),
        ("nswitch", False, [
            ("tap", "VSSA", 1.0, ""),
            ("mos", ["gap", "xp", "gbp", "vb3", "gcp", "xp", "xn", "gcn", "vb3", "gbn", "xn", "gan"],
             ["PHIA", "PHIB", "PHIA", "PHIC_DC", "PHIC", "PHIR", "PHIC", "PHIC_DC", "PHIA", "PHIB", "PHIA"],
             1.0, 0.15, True, ""),
            ("mos", ["OUTP", "OUTN"], ["PHI1"], 1.0, 0.15, True, ""),
            ("mos", ["OUTP", "csp", "VCM", "csn", "OUTN"], ["PHI2", "PHI1", "PHI1", "PHI2"],
             0.5, 0.15, True, ""),
            ("mos", ["IBIAS", "csq", "vctl", "csr", "IBIAS"], ["PHI1", "PHI2", "PHI2", "PHI1"],
             0.5, 0.15, True, ""),
            ("mos", ["gap", "gap"], ["PHIA_DC"], 0.5, 0.15, True, ""),
            ("mos", ["gbp", "gbp"], ["PHIB_DC"], 0.5, 0.15, True, ""),
            ("mos", ["gan", "gan"], ["PHIA_DC"], 0.5, 0.15, True, ""),
            ("mos", ["gbn", "gbn"], ["PHIB_DC"], 0.5, 0.15, True, ""),
            ("mos", ["zp", "xp"], ["PD_B"], 0.5, 0.5, True, ""),
            ("mos", ["zn", "xn"], ["PD_B"], 0.5, 0.5, True, ""),
            ("tap", "VSSA", 1.0, ""),
            ("mos", ["gap", "VSSA", "gbp"], ["PD", "PD"], 0.42, 0.5, False, ""),
            ("mos", ["gan", "VSSA", "gbn"], ["PD", "PD"], 0.42, 0.5, False, ""),
            ("tap", "VSSA", 1.0, ""),
        ]),
        ("nstd", False, [
            ("tap", "VSSA", 1.12, ""),
            ("mos", ["VSSA", "VSSA", "xp", "VSSA", "xn", "VSSA", "ncm"],
             ["VSSA", "ncm", "ncm", "ncm", "ncm", "ncm"], 1.12, 1.0, False, ""),
            ("mos", ["ncm", "VSSA", "vb3"], ["PD", "PD"], 0.42, 0.15, False, ""),
            ("tap", "VSSA", 1.12, ""),
        ]),
        ("pin", True, [
            ("tap", "tail", 2.0, "tail"),
            ("mos", ["tail", "tail", "xp", "tail", "xn", "tail", "xn", "tail", "xp", "tail", "tail"],
             ["tail", "INP", "INP", "INN", "INN", "INN", "INN", "INP", "INP", "tail"],
             4.65, 0.5, False, "tail"),
            ("tap", "tail", 2.0, "tail"),
            ("tap", "rs", 2.0, "rs"),
            ("mos", ["vb3", "rs", "vb3"], ["VCMI", "VCMI"], 4.65, 0.5, False, "rs"),
            ("tap", "rs", 2.0, "rs"),
        ]),
        ("pload", True, [
            ("tap", "VDDA", 2.0, "VDDA"),
            ("mos", load_strips, load_gates, 7.25, 1.0, False, "VDDA"),
            ("tap", "VDDA", 2.0, "VDDA"),
            ("mos", load_strips[::-1], load_gates[::-1], 7.25, 1.0, False, "VDDA"),
            ("tap", "VDDA", 2.0, "VDDA"),
            ("mos", ["rs", "VDDA"], ["IBIAS"], 7.25, 1.0, False, "VDDA"),
            ("tap", "VDDA", 2.0, "VDDA"),
        ]),
    ]
    for name, pmos, islands in rows:
        # the row is placed once its track count above is known
        above = set()
        for island in islands:
            above.update(island[1] if island[0] == "mos" else [island[1]])
        height = max(island[3] if island[0] == "mos" else island[2] for island in islands)
        top = y - (0.8 + len(above) * TRACK_PITCH + 0.3)
        bottom = top - height - 0.13
        width = row(name, bottom, islands, pmos)
        right = max(right, width)
        channel(pins[(name, "above")], bottom + height + 0.13, +1, tracks, occupied)
        y = channel(pins[(name, "below")], bottom - 0.6, -1, tracks, occupied)

    # spines join a net's tracks over the rows; single tracks stay local
    first = "xp xn gap gan gbp gbn gcp gcn zp zn vctl ncm csp csn csq csr tail vb3".split()
    for net in sorted(tracks, key=lambda n: (first.index(n) if n in first else len(first), n)):
        rows_of_net = tracks[net]
        if len(rows_of_net) == 1 and net not in PORTS:
            ty, x0, x1 = rows_of_net[0]
            rect("met2", x0 - 0.3, ty - TRACK / 2, max(x1 + 0.3, x0 + 0.6), ty + TRACK / 2)
            label("met2", net, x0, ty)
            continue
        ys = [t[0] for t in rows_of_net]
        centres = sorted((t[1] + t[2]) / 2 for t in rows_of_net)
        xs = place_spine(centres[len(centres) // 2], min(ys), max(ys), occupied, 0.5, right)
        occupied.append((xs, min(ys) - 0.3, max(ys) + 0.3))
        for ty, x0, x1 in rows_of_net:
            rect("met2", min(x0, xs) - 0.3, ty - TRACK / 2, max(x1, xs) + 0.3, ty + TRACK / 2)
            square("via2", xs, ty, 0.2)
        rect("met3", xs - SPINE / 2, min(ys) - 0.3, xs + SPINE / 2, max(ys) + 0.3)
        label("met3", net, xs, ys[0])


draw()
library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/whiga_opamp.gds")
