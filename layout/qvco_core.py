# ------------------------------------------------------------
# qvco_core.py : drawn QVCO core for signoff
# ------------------------------------------------------------
import sys

import klayout.db as db

# ------------------------------------------------------------
# Devices of the I half and the shared bias
# ------------------------------------------------------------
# MOS: type, finger width, fingers, length, drain gate source body
# res_high_po: type, width, length, ends
# cap_mim_m3_1: type, width, length, top plate, bottom plate
DEVICES = {
    "XMBD":    ("nfet", 5.0,  8,    0.3,  "IB",    "IB",    "VSS",   "VSS"),
    "XMVB":    ("nfet", 5.0,  10,   0.15, "VBS",   "EN",    "VSS",   "VSS"),
    "XRAT":    ("res",  2.85, 1.43, "VDD",   "VGA"),
    "XRAB":    ("res",  2.85, 5.54, "VGA",   "VBS"),
    "XRBT":    ("res",  2.85, 8.5,  "VDD",   "VGB"),
    "XRBB":    ("res",  2.85, 6.55, "VGB",   "VBS"),
    "XMVH":    ("nfet", 5.0,  1,    0.15, "VHS",   "EN",    "VSS",   "VSS"),
    "XRHT":    ("res",  0.35, 9.86, "VTF",   "VTFH"),
    "XRHB":    ("res",  0.35, 19.15, "VTFH", "VHS"),
    "XMPIP":   ("pfet", 5.0,  80,   0.15, "LIP",   "LIN",   "VDD",   "VDD"),
    "XMPIN":   ("pfet", 5.0,  80,   0.15, "LIN",   "LIP",   "VDD",   "VDD"),
    "XMNIP":   ("nfet", 5.0,  40,   0.15, "LIP",   "LIN",   "TAILI", "VSS"),
    "XMNIN":   ("nfet", 5.0,  40,   0.15, "LIN",   "LIP",   "TAILI", "VSS"),
    "XMCIP":   ("nfet", 5.0,  20,   0.15, "LIP",   "GIP",   "TAILI", "VSS"),
    "XMCIN":   ("nfet", 5.0,  20,   0.15, "LIN",   "GIN",   "TAILI", "VSS"),
    "XRCIP":   ("res",  5.73, 5.47, "LQP",   "GIP"),
    "XRCIN":   ("res",  5.73, 5.47, "LQN",   "GIN"),
    "XMEI":    ("nfet", 5.0,  30,   0.15, "TAILI", "EN",    "DTI",   "VSS"),
    "XMTI":    ("nfet", 5.0,  272,  0.3,  "DTI",   "IB",    "VSS",   "VSS"),
    "XCTI":    ("mim",  22.0, 22.0, "TAILI", "VSS"),
    "XCBI":    ("mim",  41.5, 20.0, "IB",    "EN"),
    "XCVIPA1": ("mim",  30.0, 30.0, "LIP",   "VGIPA"),
    "XCVIPA2": ("mim",  30.0, 30.0, "LIP",   "VGIPA"),
    "XCVIPB1": ("mim",  30.0, 30.0, "LIP",   "VGIPB"),
    "XCVIPB2": ("mim",  30.0, 30.0, "LIP",   "VGIPB"),
    "XCVIPF":  ("mim",  30.0, 30.0, "LIP",   "VGIPF"),
    "XCVINA1": ("mim",  30.0, 30.0, "LIN",   "VGINA"),
    "XCVINA2": ("mim",  30.0, 30.0, "LIN",   "VGINA"),
    "XCVINB1": ("mim",  30.0, 30.0, "LIN",   "VGINB"),
    "XCVINB2": ("mim",  30.0, 30.0, "LIN",   "VGINB"),
    "XCVINF":  ("mim",  30.0, 30.0, "LIN",   "VGINF"),
    "XRTIPA":  ("res",  0.35, 1.645, "VGA",   "VGIPA"),
    "XRTINA":  ("res",  0.35, 1.645, "VGA",   "VGINA"),
    "XRTIPB":  ("res",  0.35, 1.645, "VGB",   "VGIPB"),
    "XRTINB":  ("res",  0.35, 1.645, "VGB",   "VGINB"),
    "XRTIPF":  ("res",  0.35, 1.645, "VGA",   "VGIPF"),
    "XRTINF":  ("res",  0.35, 1.645, "VGA",   "VGINF"),
    "XVCIPA":  ("nfet", 5.0,  48,   0.5,  "VTC",   "VGIPA", "VTC",   "VSS"),
    "XVCINA":  ("nfet", 5.0,  48,   0.5,  "VTC",   "VGINA", "VTC",   "VSS"),
    "XVCIPB":  ("nfet", 5.0,  30,   0.5,  "VTC",   "VGIPB", "VTC",   "VSS"),
    "XVCINB":  ("nfet", 5.0,  30,   0.5,  "VTC",   "VGINB", "VTC",   "VSS"),
    "XVFIPA":  ("nfet", 5.0,  10,   1.0,  "VTFH",  "VGIPF", "VTFH",  "VSS"),
    "XVFINA":  ("nfet", 5.0,  10,   1.0,  "VTFH",  "VGINF", "VTFH",  "VSS"),
    "XVFIPB":  ("nfet", 5.0,  6,    1.0,  "VTF",   "VGIPB", "VTF",   "VSS"),
    "XVFINB":  ("nfet", 5.0,  6,    1.0,  "VTF",   "VGINB", "VTF",   "VSS"),
}

# Q half: the I half mirrored about the axis, every net renamed by this map.
# The tank nets rotate (LIP to LQP to LIN to LQN) because Q drives I directly
# and I drives Q crossed.
Q_NETS = {"LIP": "LQP", "LQP": "LIN", "LIN": "LQN", "LQN": "LIP",
          "TAILI": "TAILQ", "DTI": "DTQ", "GIP": "GQP", "GIN": "GQN",
          "VGIPA": "VGQPA", "VGIPB": "VGQPB", "VGINA": "VGQNA", "VGINB": "VGQNB",
          "VGIPF": "VGQPF", "VGINF": "VGQNF"}

PORTS = ["VDD", "VSS", "LIP", "LIN", "LQP", "LQN", "VTC", "VTF", "IB", "EN"]
TANKS = ["LIP", "LIN", "LQP", "LQN"]


def blocks(order, fingers, **devices):
    return [(devices[letter], fingers) for letter in order]


# ------------------------------------------------------------
# Floorplan of the I half, top row first
# ------------------------------------------------------------
# Each row lists its elements from the axis outwards: MOS blocks (device,
# fingers), resistors and capacitors by name.
VARACTORS = {"A": "XVCIPA", "B": "XVCINA", "C": "XVCIPB", "D": "XVCINB"}
FINE = {"A": "XVFIPA", "B": "XVFINA", "C": "XVFIPB", "D": "XVFINB"}

ROWS = [
    ("pfet", blocks("ABBAABBA", 10, A="XMPIP", B="XMPIN")),
    ("pfet", blocks("BAABBAAB", 10, A="XMPIP", B="XMPIN")),
    ("nfet", blocks("ABBAABBA", 10, A="XMNIP", B="XMNIN")),
    ("nfet", ["XRCIP", "XRCIN"] + blocks("ABBA", 10, A="XMCIP", B="XMCIN")),
    ("nfet", ["XCVIPA1", "XCVINA1"]),
    ("nfet", ["XCVINB1", "XCVIPB1"]),
    ("nfet", ["XCVIPB2", "XCVINB2"]),
    ("nfet", ["XCVINA2", "XCVIPA2"]),
    ("nfet", ["XCVIPF", "XCVINF"]),
    ("nfet", blocks("AB", 8, **VARACTORS) + blocks("CDDC", 5, **VARACTORS) + blocks("BA", 8, **VARACTORS)),
    ("nfet", blocks("BA", 8, **VARACTORS) + blocks("DCCD", 5, **VARACTORS) + blocks("AB", 8, **VARACTORS)),
    ("nfet", blocks("AB", 8, **VARACTORS) + blocks("CDDC", 5, **VARACTORS) + blocks("BA", 8, **VARACTORS)),
    ("nfet", blocks("AB", 5, **FINE) + blocks("CDDC", 3, **FINE) + blocks("BA", 5, **FINE)),
    ("nfet", ["XRTIPB", "XRTINB", "XRTIPA", "XRTINA", "XRTIPF", "XRTINF"]),
    ("nfet", blocks("AAA", 10, A="XMEI") + blocks("AAAA", 17, A="XMTI")),
    ("nfet", blocks("AAAAAAAA", 17, A="XMTI")),
    ("nfet", blocks("AAAA", 17, A="XMTI") + ["XCTI", "XCBI"]),
]

# shared bias below both halves, centred on the axis
CENTRE_ROW = ("nfet", ["XRBB", "XRBT", "XRAB", "XRAT", "XRHB", "XRHT", ("XMVH", 1), ("XMVB", 10), ("XMBD", 8)])

# Trunks in the channel at the axis, from the axis outwards: width, gap
# beyond. Tank trunks are metal 4, the rest metal 3. The tanks take the outer
# places, so their many wide tracks cross no other trunk. VTC separates the
# P and N gate trunks, which would otherwise couple two nodes in antiphase.
TRUNKS = [("VSS",   3.0, 0.6), ("VDD",   3.0, 0.6), ("IB",    0.8, 0.6), ("EN",    0.8, 0.6),
          ("VBS",   0.8, 0.6), ("VHS",   0.8, 0.6), ("VGA",   0.8, 0.6), ("VGB",   0.8, 0.6),
          ("VTF",   0.8, 0.6), ("VTFH",  0.8, 0.6), ("DTI",   1.2, 0.6), ("TAILI", 1.2, 0.6),
          ("VGINB", 0.8, 0.6), ("VGINA", 0.8, 0.6), ("VGINF", 0.8, 0.6), ("VTC",   0.8, 0.6),
          ("VGIPF", 0.8, 0.6), ("VGIPA", 0.8, 0.6), ("VGIPB", 0.8, 1.5), ("LQN",   1.0, 1.5),
          ("LQP",   1.0, 1.5), ("LIN",   2.0, 1.5), ("LIP",   2.0, 0.6)]

# ------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "rbody": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
LABELS = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
SD = 0.33           # source/drain strip between gates
END = 0.31          # end strip, diffusion edge to first gate
TAP_H = 0.29
TAP_GAP = 0.4       # tap to diffusion
BLOCK_GAP = 0.6
ELEMENT_GAP = 1.5
TRACK_H = 0.5
TRACK_PITCH = 0.9
ROW_GAP = 1.2
HEAD = 2.08         # res_high_po head

# ------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("qvco_core")
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
label_index = {name: layout.layer(*ld) for name, ld in LABELS.items()}
half = {name: db.Region() for name in LAYERS}
core = {name: db.Region() for name in LAYERS}


def snap(v):
    return int(round(round(v / GRID) * GRID * 1000))


def rect(target, layer, x1, y1, x2, y2):
    target[layer].insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)),
                                snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(target, layer, x1, y1, x2, y2, size, space, margin):
    # fill a box with a centred array of square cuts
    x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
    y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = x1 + (x2 - x1 - size - (nx - 1) * pitch) / 2
    y0 = y1 + (y2 - y1 - size - (ny - 1) * pitch) / 2
    x0 = round(x0 / GRID) * GRID
    y0 = round(y0 / GRID) * GRID
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(target, layer, x, y, x + size, y + size)


def licons(t, *box):
    cuts(t, "licon", *box, 0.17, 0.17, 0)


def mcons(t, *box):
    cuts(t, "mcon", *box, 0.17, 0.19, 0)


def via1s(t, *box):
    cuts(t, "via1", *box, 0.15, 0.17, 0.085)


def via2s(t, *box):
    cuts(t, "via2", *box, 0.2, 0.2, 0.1)


def via3s(t, *box):
    cuts(t, "via3", *box, 0.2, 0.2, 0.1)


# ------------------------------------------------------------
# Devices
# ------------------------------------------------------------
# Each drawing function places its element with its right edge at x_right
# and its bottom at y. It returns its left edge, its source and drain strips
# (net, x), which vias join to the tracks overhead, and its pads, which a
# stub carries up to a track above the row.

def mos(t, device, fingers, x_right, y):
    kind, wf, _, length, drain, gate, source, _ = DEVICES[device]
    pitch = length + SD
    width = 2 * END + fingers * length + (fingers - 1) * SD
    x0 = x_right - width
    top_y = y + wf
    rect(t, "diff", x0, y, x_right, top_y)

    # source and drain strips
    strips = []
    for j in range(fingers + 1):
        cx = x0 + 0.145 + j * pitch if j < fingers else x_right - 0.145
        net = source if j % 2 == 0 else drain
        n = int((wf - 0.41 - 0.17) / 0.34 + 1e-6) + 1
        off = round((wf - (n - 1) * 0.34 - 0.17) / 2 / GRID) * GRID
        for k in range(n):
            rect(t, "licon", cx - 0.085, y + off + k * 0.34, cx + 0.085, y + off + k * 0.34 + 0.17)
        rect(t, "li", cx - 0.085, y - 0.02, cx + 0.085, top_y + 0.02)
        mcons(t, cx - 0.085, y + 0.06, cx + 0.085, top_y - 0.06)
        rect(t, "met1", cx - 0.13, y, cx + 0.13, top_y)
        strips.append((net, cx))

    # gate fingers and the contacted bar above the diffusion
    first = x0 + END
    last = x0 + END + (fingers - 1) * pitch + length
    for i in range(fingers):
        gx = first + i * pitch
        rect(t, "poly", gx, y - 0.13, gx + length, top_y + 0.49)
    mid = (first + last) / 2
    bar_l, bar_r = min(first, mid - 0.165), max(last, mid + 0.165)
    rect(t, "poly", bar_l, top_y + 0.16, bar_r, top_y + 0.49)
    n = int((bar_r - bar_l - 0.16 - 0.17) / 0.34 + 1e-6) + 1
    lx = round((mid - ((n - 1) * 0.34 + 0.17) / 2) / GRID) * GRID
    rx = lx + (n - 1) * 0.34 + 0.17
    for k in range(n):
        rect(t, "licon", lx + k * 0.34, top_y + 0.24, lx + k * 0.34 + 0.17, top_y + 0.41)
    rect(t, "npc", lx - 0.1, top_y + 0.14, rx + 0.1, top_y + 0.51)
    rect(t, "li", lx - 0.08, top_y + 0.24, rx + 0.08, top_y + 0.41)
    mcons(t, lx, top_y + 0.24, rx, top_y + 0.41)
    ml, mr = min(lx, mid - 0.2) - 0.06, max(rx, mid + 0.2) + 0.06
    rect(t, "met1", ml, top_y + 0.165, mr, top_y + 0.485)

    # implant, wide enough to merge across block gaps
    implant = "nsdm" if kind == "nfet" else "psdm"
    rect(t, implant, x0 - BLOCK_GAP / 2, y - 0.125, x_right + BLOCK_GAP / 2, top_y + 0.125)
    if kind == "pfet":
        rect(t, "nwell", x0 - BLOCK_GAP / 2, y - 0.3, x_right + BLOCK_GAP / 2, top_y + 0.6)

    pads = [(gate, mid, top_y + 0.165)]
    return x0, strips, pads


def resistor(t, device, x_right, y):
    _, w, length, end_a, end_b = DEVICES[device]
    y = y + 0.5
    x0 = x_right - 0.31 - 2 * HEAD - length
    x1 = x0 + 2 * HEAD + length
    rect(t, "poly", x0, y, x1, y + w)
    rect(t, "rbody", x0 + HEAD, y, x1 - HEAD, y + w)
    # rpm is at least 1.27 um wide, which a narrow body does not give
    rpm = max(0.2, (1.27 - w) / 2)
    rect(t, "rpm", x0 - 0.2, y - rpm, x1 + 0.2, y + w + rpm)
    rect(t, "npc", x0 - 0.095, y - 0.095, x1 + 0.095, y + w + 0.095)
    rect(t, "psdm", x0 - 0.31, y - 0.31, x1 + 0.31, y + w + 0.31)
    slots = max(1, int((w - 0.51 - 0.19) / 0.71 + 1e-6) + 1)
    sy = y + round((w - 0.19 - (slots - 1) * 0.71) / 2 / GRID) * GRID
    pads = []
    for net, ex, sign in ((end_b, x0, 1), (end_a, x1, -1)):
        inner = ex + sign * HEAD
        for k in range(slots):
            rect(t, "licon", ex + sign * 0.08, sy + k * 0.71, inner, sy + k * 0.71 + 0.19)
        rect(t, "li", ex, y, inner + sign * 0.08, y + w)
        mcons(t, ex + sign * 0.1, y + 0.1, inner - sign * 0.02, y + w - 0.1)
        rect(t, "met1", ex + sign * 0.03, y + 0.03, inner + sign * 0.05, y + w - 0.03)
        pads.append((net, (ex + inner) / 2, y + 0.03))
    return x0 - 0.31, [], pads


def capacitor(t, device, x_right, y):
    _, w, length, plate_top, plate_bottom = DEVICES[device]
    x1 = x_right - 0.2
    x0 = x1 - w
    y0 = y + 0.2
    rect(t, "capm", x0, y0, x1, y0 + length)
    rect(t, "met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + length + 0.2)
    rect(t, "met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y0 + length - 0.195)
    cuts(t, "via3", x0, y0, x1, y0 + length, 0.2, 0.2, 0.35)
    # the bottom plate leaves on metal 3 at the left, the top plate on metal 4 at the right
    pads = [(plate_bottom, "met3", x0 - 0.2, x0 + 1.2, y0 + length + 0.2),
            (plate_top, "met4", x1 - 1.6, x1 - 0.195, y0 + length - 0.195)]
    return x0 - 0.2, [], pads


# ------------------------------------------------------------
# Rows
# ------------------------------------------------------------

def landing(t, net, x1, y1, x2, y2):
    # a metal 2 track onto its trunk
    via2s(t, x1, y1 - 0.04, x2, y2 + 0.04)
    if net in TANKS:
        rect(t, "met3", x1, y1 - 0.1, x2, y2 + 0.1)
        via3s(t, x1, y1 - 0.1, x2, y2 + 0.1)


def draw_row(t, kind, elements, x_right, y_base, trunk_x):
    """Draws one row and returns its top edge and its tracks (net, y1, y2)."""
    y_dev = y_base + TAP_H + TAP_GAP
    x = x_right
    strips, pads, caps = [], [], []
    device_top = y_dev
    for element in elements:
        if isinstance(element, tuple):
            device, fingers = element
            x0, s, p = mos(t, device, fingers, x, y_dev)
            strips.append((DEVICES[device][1], s))
            pads += p
            device_top = max(device_top, y_dev + DEVICES[device][1] + 0.49)
            x = x0 - BLOCK_GAP
        elif DEVICES[element][0] == "res":
            x0, _, p = resistor(t, element, x - ELEMENT_GAP + BLOCK_GAP, y_dev)
            pads += p
            device_top = max(device_top, y_dev + 0.5 + DEVICES[element][1])
            x = x0 - ELEMENT_GAP
        else:
            x0, _, p = capacitor(t, element, x - ELEMENT_GAP + BLOCK_GAP, y_dev)
            caps += p
            device_top = max(device_top, y_dev + DEVICES[element][2] + 0.6)
            x = x0 - ELEMENT_GAP
    x_left = x + BLOCK_GAP

    tracks = []

    # body tap along the row
    body = "VDD" if kind == "pfet" else "VSS"
    rect(t, "tap", x_left, y_base, x_right, y_base + TAP_H)
    cy = y_base + TAP_H / 2
    licons(t, x_left + 0.12, cy - 0.085, x_right - 0.12, cy + 0.085)
    rect(t, "li", x_left, cy - 0.085, x_right, cy + 0.085)
    mcons(t, x_left + 0.1, cy - 0.085, x_right - 0.1, cy + 0.085)
    rect(t, "met1", x_left, y_base, x_right, y_base + TAP_H)
    via1s(t, x_left, y_base - 0.015, x_right, y_base + TAP_H + 0.015)
    implant = "nsdm" if kind == "pfet" else "psdm"
    rect(t, implant, x_left - 0.125, y_base - 0.125, x_right + 0.125, y_base + TAP_H + 0.125)
    if kind == "pfet":
        rect(t, "nwell", x_left - 0.3, y_base - 0.3, x_right + 0.3, y_base + TAP_H + 0.5)
    tracks.append((body, y_base + TAP_H / 2 - 0.25, y_base + TAP_H / 2 + 0.25))

    # tracks over the diffusion, one for each source or drain net
    if strips:
        wf = strips[0][0]
        nets = []
        for _, s in strips:
            for net, _ in s:
                if net not in nets:
                    nets.append(net)
        # narrow tracks, spread evenly: less overlap with the strips of other nets
        h = min(1.0, int(((wf - (len(nets) - 1) * 0.3) / len(nets)) / GRID) * GRID)
        gap = (wf - len(nets) * h) / max(1, len(nets) - 1)
        span = {}
        for k, net in enumerate(nets):
            y1 = round((y_dev + k * (h + gap)) / GRID) * GRID
            span[net] = (y1, y1 + h)
            tracks.append((net, y1, y1 + h))
        for _, s in strips:
            for net, cx in s:
                y1, y2 = span[net]
                via1s(t, cx - 0.075, y1, cx + 0.075, y2)

    # tracks above the devices, one for each net of a gate, resistor or capacitor
    upper = []
    for pin in pads + caps:
        if pin[0] not in upper:
            upper.append(pin[0])
    span = {}
    for k, net in enumerate(upper):
        y1 = device_top + 0.35 + k * TRACK_PITCH
        span[net] = (y1, y1 + TRACK_H)
        tracks.append((net, y1, y1 + TRACK_H))
    for net, cx, y_pad in pads:
        y1, y2 = span[net]
        rect(t, "met1", cx - 0.13, y_pad, cx + 0.13, y2)
        via1s(t, cx - 0.075, y1, cx + 0.075, y2)
    for net, layer, x1, x2, y_pad in caps:
        y1, y2 = span[net]
        if layer == "met3":
            rect(t, "met3", x1, y_pad - 0.5, x2, y2)
            via2s(t, x1, y1 - 0.04, x2, y2 + 0.04)
        else:
            rect(t, "met4", x1, y_pad - 0.5, x2, y2 + 0.1)
            rect(t, "met3", x1, y1 - 0.1, x2, y2 + 0.1)
            via3s(t, x1, y1 - 0.1, x2, y2 + 0.1)
            via2s(t, x1, y1 - 0.04, x2, y2 + 0.04)

    # every track runs to its trunk, or across the row alone
    for net, y1, y2 in tracks:
        x1, x2 = x_left, x_right
        if net in trunk_x:
            t1, t2 = trunk_x[net]
            landing(t, net, t1, y1, t2, y2)
            x1, x2 = min(x1, t1), max(x2, t2)
        rect(t, "met2", x1, y1, x2, y2)
    top_y = max([y2 for _, _, y2 in tracks] + [device_top])
    return top_y, tracks


# ------------------------------------------------------------
# Core
# ------------------------------------------------------------

def build():
    # trunk positions left of the axis: (x1, x2)
    trunk_x = {}
    x = -0.5
    for net, width, gap in TRUNKS:
        trunk_x[net] = (x - width, x)
        x -= width + gap
    channel = -x + ELEMENT_GAP

    # rows of the I half, top first, built downwards
    y = 0.0
    rows = []
    for kind, elements in ROWS:
        scratch = {name: db.Region() for name in LAYERS}
        height, _ = draw_row(scratch, kind, elements, -channel, 0.0, trunk_x)
        y -= height + ROW_GAP
        _, tracks = draw_row(half, kind, elements, -channel, y, trunk_x)
        rows.append(tracks)
    bottom = y

    # shared bias on the axis below the rows, its tracks to the left trunks
    kind, elements = CENTRE_ROW
    scratch = {name: db.Region() for name in LAYERS}
    height, _ = draw_row(scratch, kind, elements, 0.0, 0.0, {})
    width = scratch["tap"].bbox().width() / 1000
    y_centre = bottom - height - 2 * ROW_GAP
    _, diode_tracks = draw_row(core, kind, elements, width / 2, y_centre, trunk_x)

    # trunks: from the lowest track of each net up to the bridges. An inner
    # net of one half stops at its highest track, because the rest of the
    # trunk would only add capacitance to the varactor gate nodes.
    low, high = {}, {}
    for net, y1, y2 in [t for tracks in rows for t in tracks] + diode_tracks:
        if net in trunk_x:
            low[net] = min(low.get(net, 0.0), y1)
            high[net] = max(high.get(net, y2), y2)
    bridge_y = 2.0
    top_edge = bridge_y + 1.5 * (len(TRUNKS) + 1) + 2.0
    for net, (x1, x2) in trunk_x.items():
        end = high[net] + 0.1 if net in Q_NETS and net not in TANKS else top_edge
        rect(half, "met4" if net in TANKS else "met3", x1, low[net] - 0.1, x2, end)

    # Q half by mirror
    mirror = db.Trans(db.Trans.M90, 0, 0)
    for name in LAYERS:
        core[name] += half[name]
        core[name] += half[name].transformed(mirror)

    # bridges across the axis between the trunks of one net on both sides.
    # The tank bridges go in oscillator pairs (LIP, LIN), then (LQP, LQN),
    # with a grounded metal 2 shield between the pairs: neighbouring bridges
    # of an I and a Q net give a coupling capacitance that the mirror does
    # not repeat with the rotated nets, and it skews the quadrature (design
    # note 43: 0.30 deg at the LO from LIN beside LQP).
    right = {Q_NETS.get(net, net): (-x2, -x1) for net, (x1, x2) in trunk_x.items()}
    order = [net for net in trunk_x if net in right and net not in TANKS]
    order += ["LIP", "LIN", "shield", "LQP", "LQN"]
    tank_x1 = min(trunk_x[net][0] for net in TANKS)
    yb = bridge_y
    for net in order:
        if net == "shield":
            x1, x2 = trunk_x["VSS"]
            rect(core, "met2", tank_x1, yb, -tank_x1, yb + 0.6)
            landing(core, "VSS", x1, yb, x2, yb + 0.6)
            landing(core, "VSS", -x2, yb, -x1, yb + 0.6)
            yb += 0.6 + 0.9
            continue
        x1, x2 = trunk_x[net]
        r1, r2 = right[net]
        width = 1.0 if net in ("VDD", "VSS") else 0.6
        rect(core, "met2", x1, yb, r2, yb + width)
        landing(core, net, x1, yb, x2, yb + width)
        landing(core, net, r1, yb, r2, yb + width)
        yb += width + 0.9

    for name, region in core.items():
        top.shapes(index[name]).insert(region.merged())

    # port labels at the top edge, every inner net on its first track
    for net in PORTS:
        x1, x2 = right[net] if net in ("LQP", "LQN") else trunk_x[net]
        text = db.DText(net, db.DTrans((x1 + x2) / 2, top_edge - 0.5))
        top.shapes(label_index["met4" if net in TANKS else "met3"]).insert(text)
    named = set(PORTS)
    x_label = channel + 2.0
    for net, y1, y2 in [t for tracks in rows for t in tracks]:
        if net not in named:
            named.add(net)
            for name, x in ((net, -x_label), (Q_NETS.get(net, net), x_label)):
                top.shapes(label_index["met2"]).insert(db.DText(name, db.DTrans(x, (y1 + y2) / 2)))
    for net, y1, y2 in diode_tracks:
        if net not in named:
            named.add(net)
            top.shapes(label_index["met2"]).insert(db.DText(net, db.DTrans(0.0, (y1 + y2) / 2)))


def plot(gds, png):
    import os
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)


MAGIC = """crashbackups stop
drc off
gds read {gds}
load qvco_core
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {spice}
quit -noprompt
"""


def q_name(name):
    k = name.rfind("I")
    return name if k < 2 else name[:k] + "Q" + name[k + 1:]


def extract(gds, out):
    # Magic's capacitance extraction, then one device for each drawn MOS
    import os
    import subprocess
    folder = os.path.dirname(os.path.abspath(out))
    fingers = os.path.join(folder, "qvco_core.fingers.spice")
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as tcl:
        tcl.write(MAGIC.format(gds=os.path.abspath(gds), spice=fingers))
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    # Magic 8.3 crashes at start-up when HOME is unset
    env = dict(os.environ)
    if not env.get("HOME"):
        env["HOME"] = folder
    with open(os.path.join(folder, "extract.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script], env=env,
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    merge(fingers, out)


def merge(extracted, merged):
    # Magic writes one MOS a finger. The fingers of each drawn MOS become one
    # device again, with summed width, fingers and junctions and the
    # schematic's name, which simulates far faster. Every other line, and so
    # every capacitor, is kept.
    names = {}
    for name, device in DEVICES.items():
        if device[0] in ("nfet", "pfet"):
            kind, _, _, length, d, g, src, b = device
            for side, rename in ((name, lambda n: n), (q_name(name), lambda n: Q_NETS.get(n, n))):
                key = ("sky130_fd_pr__" + kind + "_01v8", rename(g), b, "%g" % length) + tuple(sorted((rename(d), rename(src))))
                names[key] = (side, rename(d))
    groups, lines = {}, []
    for line in open(extracted):
        words = line.split()
        if line.startswith("X") and words[5].startswith("sky130_fd_pr__") and "fet_01v8" in words[5]:
            d, g, src, b, model = [w.upper() if i < 4 else w for i, w in enumerate(words[1:6])]
            values = dict(w.split("=") for w in words[6:])
            key = (model, g, b, "%g" % float(values["l"])) + tuple(sorted((d, src)))
            if key not in groups:
                groups[key] = {"d": d, "s": src, "w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                lines.append(key)
            group = groups[key]
            flipped = d != group["d"]
            group["w"] += float(values["w"])
            group["nf"] += 1
            for kind in ("a", "p"):
                drain_key, source_key = kind + "d", kind + "s"
                near, far = (source_key, drain_key) if flipped else (drain_key, source_key)
                group[drain_key] += float(values[near].replace("k", "e3"))
                group[source_key] += float(values[far].replace("k", "e3"))
        else:
            lines.append(line)
    with open(merged, "w") as out:
        for line in lines:
            if isinstance(line, str):
                if line.startswith(".subckt"):
                    line = ".subckt qvco_core " + " ".join(PORTS) + "\n"
                out.write(line)
                continue
            model, g, b, length = line[:4]
            group = groups[line]
            name, drain = names[line]
            if group["d"] != drain:
                group.update(d=group["s"], s=group["d"], ad=group["as"], pd=group["ps"],
                             **{"as": group["ad"], "ps": group["pd"]})
            out.write(f"{name} {group['d']} {g} {group['s']} {b} {model} l={length} w={group['w']:g} nf={group['nf']} "
                      f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}\n")


if len(sys.argv) == 4 and sys.argv[1] == "--extract":
    extract(sys.argv[2], sys.argv[3])
elif len(sys.argv) == 4 and sys.argv[1] == "--plot":
    plot(sys.argv[2], sys.argv[3])
else:
    build()
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "qvco_core.gds")
