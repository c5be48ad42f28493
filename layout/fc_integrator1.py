# ------------------------------------------------------------------------------
# fc_integrator1.py    layout of the first integrator
# ------------------------------------------------------------------------------

# make layout runs this in KLayout with the kit's PCells on KLAYOUT_PATH.

import os

import klayout.db as db

OUTDIR = globals().get("outdir", "build/layout")

# ==============================================================================
# Layers
# ==============================================================================

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
NWELL    = (31, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
M4_LABEL = (50, 25)
VIA4     = (66, 0)
METAL5   = (67, 0)
TOPVIA1  = (125, 0)
TOPMET1  = (126, 0)
TOPVIA2  = (133, 0)
TOPMET2  = (134, 0)

# ==============================================================================
# Pitches and sizes, um
# ==============================================================================

GRID        = 0.005
RISER_PITCH = 0.7     # Metal3 risers, 0.3 wide
LEVEL_PITCH = 0.6     # Metal2 straps, 0.29 wide
BUS_PITCH   = 1.0     # Metal4 buses, 0.5 wide
UNIT_W      = 31.55   # 1.5 pF cap_cmim
SMALL_W     = 8.11    # CMFB capacitors
PLATE_RIM   = 0.6     # Metal5 beyond MIM in the PCell
ARRAY_PX    = 38.3
ARRAY_PY    = 36.3


def snap(value):
    return round(value / GRID) * GRID


class Drawer:
    """Shapes in um on one cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*M4_LABEL)).insert(db.DText(text, snap(x), snap(y)))

    # Via pads are long enough on one side for the minimum metal areas.
    def via1(self, x, y):
        self.square(VIA1, x, y, 0.19)
        self.box(METAL1, x - 0.145, y - 0.2, x + 0.145, y + 0.2)
        self.box(METAL2, x - 0.26, y - 0.145, x + 0.26, y + 0.145)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)
        self.box(METAL2, x - 0.26, y - 0.145, x + 0.26, y + 0.145)
        self.box(METAL3, x - 0.15, y - 0.26, x + 0.15, y + 0.26)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.19)
        self.square(METAL3, x, y, 0.3)
        self.square(METAL4, x, y, 0.3)

    def via4(self, x, y):
        self.square(VIA4, x, y, 0.19)
        self.square(METAL4, x, y, 0.3)
        self.square(METAL5, x, y, 0.3)

    def top_stack(self, x, y):
        """TopMetal2 down to Metal4."""
        self.square(TOPVIA2, x, y, 0.9)
        self.square(TOPMET1, x, y, 2.2)
        self.box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.square(METAL5, x, y, 1.0)
        self.via4(x, y)

    def place(self, pcell, x, y):
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(snap(x), snap(y))))


# ==============================================================================
# PCells
# ==============================================================================

class Device:
    """An SG13_dev PCell variant and the geometry that wiring needs, relative to its origin."""

    cache = {}

    def __init__(self, layout, name, **params):
        key = (name, tuple(sorted(params.items())))
        self.cell = Device.cache.get(key)
        if self.cell is None:
            self.cell = layout.create_cell(name, "SG13_dev", dict(params))
            Device.cache[key] = self.cell
        self.name, self.layout = name, layout
        metal1 = self._boxes(METAL1)
        poly = self._boxes(GATPOLY)
        activ = self._boxes(ACTIV)
        self.bars = sorted({(box.bottom, box.top) for box in metal1 if box.width() > 1.0})
        if activ:
            self.height = max(box.top for box in activ)
            self.width = max(box.right for box in activ)
        elif self.bars:
            self.height = max(top for _, top in self.bars)
            self.width = max(box.right for box in metal1)
        else:
            self.height, self.width = self.cell.dbbox().top, self.cell.dbbox().right
        self.stripes = sorted({box.center().x for box in metal1 if box.bottom == 0 and box.top == self.height})
        self.fingers = sorted({box.center().x for box in poly if box.bottom < 0 and box.top > self.height})

    def _boxes(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        found = []
        for shape in self.cell.each_shape(index):
            found.append(shape.dbox)
        for child in self.cell.each_inst():
            for shape in child.cell.each_shape(index):
                found.append(shape.dbox.transformed(child.dcplx_trans))
        return found


def mos(layout, kind, w, l, ng):
    return Device(layout, kind, w=f"{w}u", l=f"{l}u", ng=ng)


# ==============================================================================
# Device rows: straps, risers and buses
# ==============================================================================

class Channel:
    """Horizontal Metal4 buses, one per net, from the top down."""

    def __init__(self, drawer, nets, top):
        self.drawer, self.nets = drawer, list(nets)
        self.y = {net: snap(top - 0.5 - k * BUS_PITCH) for k, net in enumerate(self.nets)}
        self.bottom = top - len(self.nets) * BUS_PITCH
        self.used = {net: [] for net in self.nets}

    def touch(self, net, x):
        self.used[net].append(x)

    def draw(self, ports):
        """Each bus only as long as its taps, and from the left edge for a port."""
        for net in self.nets:
            reach = self.used[net] + ([0.0, 2.0] if net in ports else [])
            if reach:
                self.drawer.box(METAL4, min(reach) - 0.5, self.y[net] - 0.25, max(reach) + 0.5, self.y[net] + 0.25)

    def riser(self, net, x, y):
        """Metal3 from (x, y) to the bus of net."""
        d = self.drawer
        d.box(METAL3, x - 0.15, min(y, self.y[net]) - 0.15, x + 0.15, max(y, self.y[net]) + 0.15)
        d.via3(x, self.y[net])
        self.touch(net, x)


class Column:
    """Devices stacked in one column share one Metal3 riser per net."""

    def __init__(self, drawer, channel, x, nets):
        self.drawer, self.channel, self.x = drawer, channel, x
        self.riser_x = {net: snap(x + 0.4 + k * RISER_PITCH) for k, net in enumerate(nets)}
        self.taps = {net: [] for net in nets}

    def row(self, y, devices):
        """Place (device, x offset, {terminal: net}) at Activ bottom y and strap them.

        Source and drain nets take Metal2 levels above the row, gate nets levels
        below, in the order met. Stripes alternate d, s from the left.
        """
        d = self.drawer
        above, below = [], []
        for device, _, nets in devices:
            for terminal in ("d", "s", "b"):
                if terminal in nets and nets[terminal] not in above:
                    above.append(nets[terminal])
            for terminal in ("g", "a"):
                if terminal in nets and nets[terminal] not in below:
                    below.append(nets[terminal])
        top = max(device.height for device, _, _ in devices)
        level_y = {net: snap(y + top + 0.55 + k * LEVEL_PITCH) for k, net in enumerate(above)}
        gate_y = {net: snap(y - 0.40 - k * LEVEL_PITCH) for k, net in enumerate(below)}
        spans = {}

        def reach(net, ylevel, x):
            lo, hi = spans.get((net, ylevel), (x, x))
            spans[(net, ylevel)] = (min(lo, x), max(hi, x))

        for device, dx, nets in devices:
            x0 = self.x + dx
            d.place(device.cell, x0, y)
            if device.name == "rppd":
                self._resistor(device, x0, y, nets, level_y, gate_y, reach)
                continue
            for k, stripe in enumerate(device.stripes):
                net = nets["d" if k % 2 == 0 else "s"]
                xs, ys = x0 + stripe, level_y[net]
                d.box(METAL1, xs - 0.08, y + device.height - 0.1, xs + 0.08, ys)
                d.via1(xs, ys)
                reach(net, ys, xs)
            self._gate(device, x0, y, gate_y[nets["g"]], nets["g"], reach)

        for (net, ylevel), (lo, hi) in spans.items():
            rx = self.riser_x[net]
            d.box(METAL2, min(lo, rx) - 0.2, ylevel - 0.145, max(hi, rx) + 0.2, ylevel + 0.145)
            d.via2(rx, ylevel)
            self.taps[net].append(ylevel)

    def _gate(self, device, x0, y, ylevel, net, reach):
        d = self.drawer
        first, last = x0 + device.fingers[0], x0 + device.fingers[-1]
        d.box(GATPOLY, first - 0.15, y - 0.62, last + 0.15, y - 0.18)
        for finger in device.fingers:
            d.box(CONT, x0 + finger - 0.08, y - 0.48, x0 + finger + 0.08, y - 0.32)
        d.box(METAL1, first - 0.2, y - 0.53, last + 0.2, y - 0.27)
        middle = x0 + device.fingers[len(device.fingers) // 2]
        if ylevel < y - 0.41:
            d.box(METAL1, middle - 0.145, ylevel, middle + 0.145, y - 0.3)
        d.via1(middle, ylevel)
        reach(net, ylevel, middle)

    def _resistor(self, device, x0, y, nets, level_y, gate_y, reach):
        d = self.drawer
        (bottom_lo, bottom_hi), (top_lo, top_hi) = device.bars
        for terminal, (lo, hi), levels in (("a", (bottom_lo, bottom_hi), gate_y), ("b", (top_lo, top_hi), level_y)):
            net = nets[terminal]
            xs = x0 + device.width / 2
            ybar = y + (lo + hi) / 2
            ys = levels[net]
            d.box(METAL1, xs - 0.145, min(ybar, ys) - 0.1, xs + 0.145, max(ybar, ys) + 0.1)
            d.via1(xs, ys)
            reach(net, ys, xs)

    def rise(self):
        for net, levels in self.taps.items():
            if levels:
                start = max(levels) if min(levels) > self.channel.y[net] else min(levels)
                self.channel.riser(net, self.riser_x[net], start)


def tap_strip(drawer, x1, x2, y, well):
    """Substrate tie (pSD) or n-well tie along a row, contacts every 0.5 um."""
    drawer.box(ACTIV, x1, y - 0.3, x2, y + 0.3)
    if not well:
        drawer.box(PSD, x1 - 0.2, y - 0.5, x2 + 0.2, y + 0.5)
    x = x1 + 0.25
    while x < x2 - 0.2:
        drawer.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        x += 0.5
    drawer.box(METAL1, x1 + 0.05, y - 0.2, x2 - 0.05, y + 0.2)


def tie(drawer, channel, net, x, y):
    drawer.via1(x, y)
    drawer.via2(x, y)
    channel.riser(net, x, y)


def well_and_ties(drawer, channel, right, p_base, ntap_y, ptap_y, vss_x):
    """N-well over the PMOS rows, a tap strip above and below, and both strips tied to the channel."""
    tap_strip(drawer, 1.0, right, ntap_y, well=True)
    drawer.box(NWELL, 0.5, p_base - 0.6, right + 0.5, ntap_y + 0.8)
    tap_strip(drawer, 1.0, right, ptap_y, well=False)
    tie(drawer, channel, "VDD", 2.0, ntap_y)
    tie(drawer, channel, "VSS", vss_x, ptap_y)


def label_ports(drawer, channel, ports):
    for net in ports:
        drawer.label(net, 0.5, channel.y[net])


def column_width(group):
    riser_nets, rows = group
    widths = [dx + device.width for _, devices in rows for device, dx, _ in devices]
    return max([0.4 + len(riser_nets) * RISER_PITCH] + widths)


def columns(drawer, channel, x, groups, gap=1.0):
    """Columns side by side: groups of (nets of the risers, rows as (y, [(device, x offset, nets)]))."""
    for riser_nets, rows in groups:
        column = Column(drawer, channel, x, riser_nets)
        for y, devices in rows:
            column.row(y, devices)
        column.rise()
        x = snap(x + column_width((riser_nets, rows)) + gap)
    return x


# ==============================================================================
# OTA1
# ==============================================================================

OTA_PORTS = ["INP", "INN", "OUTP", "OUTN", "CMFB", "VBN", "VBP", "VBPC", "VBNC", "VDD", "VSS"]
# The inputs lie between VSS and VBN, away from the outputs, because any
# coupling from an output back to an input is multiplied by the gain. A net
# missing here takes a bus at the bottom of the channel.
OTA_BUSES = ["VDD", "VBP", "VBPC", "SRCP", "SRCN", "FOLDP", "FOLDN", "OUTP", "OUTN", "GKP", "GKN",
             "CMFB", "SINKP", "SINKN", "VBNC", "VIC", "DIN", "DIP", "VSS", "INP", "TAIL", "INN",
             "VBN"]

# Devices of fc_ota1, row by row from the left. Each column holds the
# devices listed under it, x offsets in um. The input pair's halves are
# placed A B B A. Each row is mirrored about the pair, so the OUTP branch
# lies on the left in both rows.
OTA_COLUMNS = [
    # row  devices: name, kind, w, l, ng, offset, d, g, s
    ("p", [("XMCP1",  "pmos",  768, 1,   96,  0.0, "OUTP",  "VBPC",  "FOLDP")]),
    ("p", [("XMFP1",  "pmos", 1382.4, 2, 96,  0.0, "FOLDP", "VBP",   "SRCP")]),
    ("p", [("XMLP1",  "pmos",   32, 2,    4,  0.0, "GKP",   "VBP",   "SRCP"),
           ("XMDP1",  "pmos",   16, 2,    4, 12.0, "VIC",   "VBP",   "SRCP")]),
    ("p", [("XRFP1",  "rppd",  7.2, 8,    1,  0.0, "SRCP",  None,    "VDD")]),
    ("p", [("XRFN1",  "rppd",  7.2, 8,    1,  0.0, "SRCN",  None,    "VDD")]),
    ("p", [("XMDN1",  "pmos",   16, 2,    4,  0.0, "VIC",   "VBP",   "SRCN"),
           ("XMLN1",  "pmos",   32, 2,    4, 12.0, "GKN",   "VBP",   "SRCN")]),
    ("p", [("XMFN1",  "pmos", 1382.4, 2, 96,  0.0, "FOLDN", "VBP",   "SRCN")]),
    ("p", [("XMCN1",  "pmos",  768, 1,   96,  0.0, "OUTN",  "VBPC",  "FOLDN")]),
    ("n", [("XMSP1",  "nmos", 50.4, 4,    6,  0.0, "SINKP", "CMFB",  "VSS")]),
    ("n", [("XMBP1",  "nmos",    7, 4,    1,  0.0, "GKP",   "SINKP", "VSS")]),
    ("n", [("XMKP1",  "nmos",  192, 2,   12,  0.0, "OUTP",  "GKP",   "SINKP")]),
    ("n", [("XMICN1", "nmos",   96, 1,   12,  0.0, "FOLDP", "VIC",   "DIP")]),
    ("n", [("XMT1",   "nmos",   72, 4,   12,  0.0, "TAIL",  "VBN",   "VSS")]),
    ("n", [("XMIP1A", "nmos",   90, 1,    9,  0.0, "DIN",   "INP",   "TAIL"),
           ("XMIN1A", "nmos",   90, 1,    9, 15.5, "DIP",   "INN",   "TAIL"),
           ("XMIN1B", "nmos",   90, 1,    9, 31.0, "DIP",   "INN",   "TAIL"),
           ("XMIP1B", "nmos",   90, 1,    9, 46.5, "DIN",   "INP",   "TAIL")]),
    ("n", [("XMD1",   "nmos",  0.3, 0.3,  1,  0.0, "VIC",   "VIC",   "TAIL")]),
    ("n", [("XMICP1", "nmos",   96, 1,   12,  0.0, "FOLDN", "VIC",   "DIN")]),
    ("n", [("XMKN1",  "nmos",  192, 2,   12,  0.0, "OUTN",  "GKN",   "SINKN")]),
    ("n", [("XMBN1",  "nmos",    7, 4,    1,  0.0, "GKN",   "SINKN", "VSS")]),
    ("n", [("XMSN1",  "nmos", 50.4, 4,    6,  0.0, "SINKN", "CMFB",  "VSS")]),
]

# Compensation capacitors above the n-well tie, one each way round between
# the outputs: top plate, bottom plate
OTA_CAP_W   = 20.0
OTA_CAPS    = [("OUTP", "OUTN"), ("OUTN", "OUTP")]
OTA_CAP_GAP = 8.0


def device_of(layout, kind, w, l, ng):
    if kind == "rppd":
        return Device(layout, "rppd", w=f"{w}u", l=f"{l}u")
    return mos(layout, kind, w, l, ng)


def column_group(layout, entries, y):
    nets, devices = [], []
    for name, kind, w, l, ng, offset, drain, gate, source in entries:
        device = device_of(layout, kind, w, l, ng)
        if kind == "rppd":
            terminals = {"b": drain, "a": source}
        else:
            terminals = {"d": drain, "g": gate, "s": source}
        devices.append((device, offset + 0.2, terminals))
        nets += [net for net in terminals.values() if net not in nets]
    return nets, [(y, devices)]


def straps(devices, terminals):
    return {nets[terminal] for _, _, nets in devices for terminal in terminals if terminal in nets}


def build_ota(layout, labels=True):
    cell = layout.create_cell("fc_ota1")
    d = Drawer(layout, cell)
    used = [net for _, entries in OTA_COLUMNS for entry in entries for net in entry[6:] if net]
    channel = Channel(d, OTA_BUSES + [net for net in dict.fromkeys(used) if net not in OTA_BUSES], 0.0)
    p_base = 2.5
    n_base = channel.bottom - 14.0
    p_groups = [column_group(layout, entries, p_base) for row, entries in OTA_COLUMNS if row == "p"]
    n_groups = [column_group(layout, entries, n_base) for row, entries in OTA_COLUMNS if row == "n"]

    # PMOS row over its n-well, NMOS row under the channel and centred below it
    x_p = columns(d, channel, 4.0, p_groups, gap=1.5)
    n_width = sum(column_width(group) + 1.5 for group in n_groups)
    x_n = columns(d, channel, snap(max(4.0, (4.0 + x_p - n_width) / 2)), n_groups, gap=1.5)
    right = max(x_p, x_n) + 1.0

    # wells and ties, clear of the deepest strap levels
    p_top = max(device.height + 0.55 + LEVEL_PITCH * (len(straps(devices, ("d", "s", "b"))) - 1)
                for _, rows in p_groups for _, devices in rows for device, _, _ in devices)
    n_levels = max(len(straps(devices, ("g", "a"))) for _, rows in n_groups for _, devices in rows)
    ntap_y = p_base + p_top + 1.2
    ptap_y = n_base - 0.40 - n_levels * LEVEL_PITCH - 1.0
    well_and_ties(d, channel, right, p_base, ntap_y, ptap_y, 2.0)

    # compensation capacitors, wired down over the PMOS row on Metal5 and TopMetal2
    cap = Device(layout, "cmim", w=f"{OTA_CAP_W}u", l=f"{OTA_CAP_W}u")
    plate = OTA_CAP_W + 2 * PLATE_RIM
    tops, bottoms = {}, {}
    x, y = 4.0, snap(ntap_y + 3.0)
    for top_net, bottom_net in OTA_CAPS:
        d.place(cap.cell, x + PLATE_RIM, y + PLATE_RIM)
        top_x, bottom_x = x + plate / 2, x + plate + 1.2
        middle = unit_wiring(d, channel, x, y, OTA_CAP_W, top_x, bottom_x, top_net, bottom_net)
        tops[(top_net, top_x)] = middle
        bottoms[(bottom_net, bottom_x)] = middle
        x += plate + OTA_CAP_GAP
    lines(d, channel, tops, bottoms)
    channel.draw(OTA_PORTS)

    if labels:
        label_ports(d, channel, OTA_PORTS)
    return cell, channel, right


# ==============================================================================
# Switched-capacitor network
# ==============================================================================

SC_PORTS = ["VINP", "VINN", "VREFP", "VREFN", "VCM", "SUMP", "SUMN", "OUTP", "OUTN", "CMFB", "VBN",
            "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "DP", "DPB", "DN", "DNB", "RST",
            "VDD", "VSS"]
SC_BUSES = ["SUMN", "VSS", "SUMP", "OUTP", "OUTN", "TOPP", "TOPN", "BOTP", "BOTN", "CMFB",
            "RTOPP", "RTOPN", "RBOTP", "RBOTN", "VBN", "VCM", "VINP", "VINN", "VREFP", "VREFN",
            "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "DP", "DPB", "DN", "DNB",
            "RST", "RSTB", "VDD"]

# switch sizes: NMOS (w, l, ng), PMOS (w, l, ng)
SWITCHES = {
    "mid":  ((24, 0.5, 4), (30, 0.3, 6)),
    "refp": ((1, 0.13, 1), (12, 0.13, 4)),
    "refn": ((8, 0.13, 2), (1, 0.13, 1)),
    "cm":   ((2, 0.5, 1),  (2, 0.3, 1)),
}

# transmission gates of fc_sc1 from the left: A, B, ON, ONB, kind
SC_GATES = [
    ("VINP",  "BOTP",  "P1D", "P1DB", "mid"),
    ("VREFP", "BOTP",  "DP",  "DPB",  "refp"),
    ("VREFN", "BOTP",  "DN",  "DNB",  "refn"),
    ("TOPP",  "VCM",   "P1",  "P1B",  "mid"),
    ("TOPP",  "SUMN",  "P2",  "P2B",  "mid"),
    ("SUMN",  "OUTP",  "RST", "RSTB", "mid"),
    ("RBOTP", "OUTP",  "P1",  "P1B",  "cm"),
    ("RTOPP", "CMFB",  "P1",  "P1B",  "cm"),
    ("RBOTP", "VCM",   "P2",  "P2B",  "cm"),
    ("RTOPP", "VBN",   "P2",  "P2B",  "cm"),
    ("RTOPN", "VBN",   "P2",  "P2B",  "cm"),
    ("RBOTN", "VCM",   "P2",  "P2B",  "cm"),
    ("RTOPN", "CMFB",  "P1",  "P1B",  "cm"),
    ("RBOTN", "OUTN",  "P1",  "P1B",  "cm"),
    ("SUMP",  "OUTN",  "RST", "RSTB", "mid"),
    ("TOPN",  "SUMP",  "P2",  "P2B",  "mid"),
    ("TOPN",  "VCM",   "P1",  "P1B",  "mid"),
    ("VREFN", "BOTN",  "DP",  "DPB",  "refn"),
    ("VREFP", "BOTN",  "DN",  "DNB",  "refp"),
    ("VINN",  "BOTN",  "P1D", "P1DB", "mid"),
]

# Unit array seen from above, dummy ring not shown. A and B are Cs1 of the
# VINP and VINN halves, C and D are Ci1. Every letter has its centroid at
# the middle of the array.
ARRAY = [
    "CDCDCDCDCD",
    "DCDABBACDC",
    "CDCABBADCD",
    "DCDCDCDCDC",
]
UNIT_NETS = {"A": ("TOPP", "BOTP"), "B": ("TOPN", "BOTN"), "C": ("SUMN", "OUTP"), "D": ("SUMP", "OUTN")}

# CMFB capacitors right of the array: top plate, bottom plate
SMALL_CAPS = [("CMFB", "OUTP"), ("CMFB", "OUTP"), ("RTOPP", "RBOTP"),
              ("RTOPN", "RBOTN"), ("CMFB", "OUTN"), ("CMFB", "OUTN")]


def unit_wiring(d, channel, plate_x, plate_y, size, top_x, bottom_x, top_net, bottom_net):
    """Top plate up to a TopMetal2 line, bottom plate out to a Metal5 line on its right."""
    middle = plate_y + PLATE_RIM + size / 2
    d.square(TOPVIA2, top_x, middle, 0.9)
    edge = plate_x + size + 2 * PLATE_RIM
    d.box(METAL5, edge - 0.1, middle - 0.3, edge + 0.5, middle + 0.3)
    d.via4(edge + 0.25, middle)
    d.box(METAL4, edge + 0.1, middle - 0.2, bottom_x + 0.2, middle + 0.2)
    d.via4(bottom_x, middle)
    return middle


def lines(d, channel, tops, bottoms):
    """TopMetal2 and Metal5 lines from the highest unit down to the buses."""
    for (net, x), y in tops.items():
        d.box(TOPMET2, x - 1.1, channel.y[net] - 1.1, x + 1.1, y + 1.1)
        d.top_stack(x, channel.y[net])
        channel.touch(net, x)
    for (net, x), y in bottoms.items():
        d.box(METAL5, x - 0.25, channel.y[net] - 0.25, x + 0.25, y + 0.3)
        d.via4(x, channel.y[net])
        channel.touch(net, x)


def capacitor_array(d, layout, channel, x0, y0):
    unit = Device(layout, "cmim", w=f"{UNIT_W}u", l=f"{UNIT_W}u")
    plate = UNIT_W + 2 * PLATE_RIM
    rows, cols = len(ARRAY) + 2, len(ARRAY[0]) + 2
    tops, bottoms = {}, {}
    centre = {}
    for r in range(rows):
        for c in range(cols):
            x, y = x0 + c * ARRAY_PX, y0 + r * ARRAY_PY
            d.place(unit.cell, x + PLATE_RIM, y + PLATE_RIM)
            centre[(r, c)] = (x + plate / 2, y + plate / 2)
    for c in range(1, cols - 1):
        x = x0 + c * ARRAY_PX
        column = [ARRAY[len(ARRAY) - r][c - 1] for r in range(1, rows - 1)]
        top_nets = list(dict.fromkeys(UNIT_NETS[letter][0] for letter in column))
        bottom_nets = list(dict.fromkeys(UNIT_NETS[letter][1] for letter in column))
        top_x = {net: x + PLATE_RIM + (4.0, 11.15, 18.3)[k] for k, net in enumerate(top_nets)}
        bottom_x = {net: x + plate + 1.2 + 1.2 * k for k, net in enumerate(bottom_nets)}
        for r, letter in zip(range(1, rows - 1), column):
            top_net, bottom_net = UNIT_NETS[letter]
            y = unit_wiring(d, channel, x, y0 + r * ARRAY_PY, UNIT_W, top_x[top_net], bottom_x[bottom_net],
                            top_net, bottom_net)
            tops[(top_net, top_x[top_net])] = y
            bottoms[(bottom_net, bottom_x[bottom_net])] = y
    lines(d, channel, tops, bottoms)

    # Dummy ring, both plates on VSS: TopMetal1 joins the top plates all
    # round, Metal5 the bottom plates except along the bottom row, where the
    # Metal5 lines pass and Metal4 bridges them.
    ring = [(0, c) for c in range(cols)] + [(r, cols - 1) for r in range(1, rows)] + \
           [(rows - 1, c) for c in range(cols - 2, -1, -1)] + [(r, 0) for r in range(rows - 2, 0, -1)]
    for first, second in zip(ring, ring[1:]):
        (x1, y1), (x2, y2) = centre[first], centre[second]
        d.box(TOPMET1, min(x1, x2) - 1.5, min(y1, y2) - 1.5, max(x1, x2) + 1.5, max(y1, y2) + 1.5)
        if first[0] == 0 and second[0] == 0:
            edge = x0 + first[1] * ARRAY_PX + plate
            following = x0 + second[1] * ARRAY_PX
            d.box(METAL5, edge - 0.1, y1 - 0.3, edge + 0.5, y1 + 0.3)
            d.via4(edge + 0.25, y1)
            d.box(METAL5, following - 0.5, y1 - 0.3, following + 0.1, y1 + 0.3)
            d.via4(following - 0.25, y1)
            d.box(METAL4, edge + 0.1, y1 - 0.2, following - 0.1, y1 + 0.2)
        else:
            d.box(METAL5, min(x1, x2) - 1.5, min(y1, y2) - 1.5, max(x1, x2) + 1.5, max(y1, y2) + 1.5)

    # ring to the VSS bus on the left
    x, y = centre[(0, 0)]
    d.box(METAL5, x0 - 5.0, channel.y["VSS"] - 0.5, x0 - 2.0, y + 1.5)
    d.box(METAL5, x0 - 2.5, y - 1.5, x0 + 0.5, y + 1.5)
    d.box(TOPMET1, x0 - 5.5, y - 1.5, x, y + 1.5)
    for dx in (-0.5, 0.5):
        d.square(TOPVIA1, x0 - 3.5 + dx, y, 0.42)
    d.via4(x0 - 4.0, channel.y["VSS"])
    d.via4(x0 - 3.0, channel.y["VSS"])
    channel.touch("VSS", x0 - 3.0)

    # CMFB capacitors
    small = Device(layout, "cmim", w=f"{SMALL_W}u", l=f"{SMALL_W}u")
    small_plate = SMALL_W + 2 * PLATE_RIM
    tops, bottoms = {}, {}
    x = x0 + cols * ARRAY_PX + 2.0
    y = y0 + ARRAY_PY
    for top_net, bottom_net in SMALL_CAPS:
        d.place(small.cell, x + PLATE_RIM, y + PLATE_RIM)
        top_x, bottom_x = x + small_plate / 2, x + small_plate + 1.2
        middle = unit_wiring(d, channel, x, y, SMALL_W, top_x, bottom_x, top_net, bottom_net)
        tops[(top_net, top_x)] = middle
        bottoms[(bottom_net, bottom_x)] = middle
        x += 16.0
    lines(d, channel, tops, bottoms)
    return x


def build_sc(layout, labels=True):
    cell = layout.create_cell("fc_sc1")
    d = Drawer(layout, cell)
    channel = Channel(d, SC_BUSES, 0.0)

    # switch rows under the channel: n-well tie, PMOS row, NMOS row, substrate tie
    ntap_y = channel.bottom - 1.5
    p_base = ntap_y - 1.0 - (5.0 + 0.55 + LEVEL_PITCH + 0.3)
    n_base = p_base - 2.5 - (6.0 + 0.55 + LEVEL_PITCH + 0.3)
    ptap_y = n_base - 0.40 - 1.5

    groups = []
    for a, b, on, onb, kind in SC_GATES:
        (nw, nl, nng), (pw, pl, png) = SWITCHES[kind]
        groups.append(([a, b, on, onb], [
            (p_base, [(mos(layout, "pmos", pw, pl, png), 0.2, {"d": a, "g": onb, "s": b})]),
            (n_base, [(mos(layout, "nmos", nw, nl, nng), 0.2, {"d": a, "g": on, "s": b})]),
        ]))
    groups.append((["RSTB", "RST", "VDD", "VSS"], [
        (p_base, [(mos(layout, "pmos", 1, 0.13, 1), 0.2, {"d": "RSTB", "g": "RST", "s": "VDD"})]),
        (n_base, [(mos(layout, "nmos", 0.5, 0.13, 1), 0.2, {"d": "RSTB", "g": "RST", "s": "VSS"})]),
    ]))
    x_sw = columns(d, channel, 4.0, groups, gap=1.2)

    right = capacitor_array(d, layout, channel, 8.0, 3.0)
    right = max(right, x_sw) + 1.0
    channel.draw(SC_PORTS)

    well_and_ties(d, channel, x_sw, p_base, ntap_y, ptap_y, 3.0)
    if labels:
        label_ports(d, channel, SC_PORTS)
    return cell, channel, right


# ==============================================================================
# Integrator
# ==============================================================================

INTEGRATOR_PORTS = ["VINP", "VINN", "VREFP", "VREFN", "VCM", "OUTP", "OUTN", "VBN", "VBP", "VBPC", "VBNC",
                    "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "DP", "DPB", "DN", "DNB", "RST",
                    "VDD", "VSS"]
# network net, OTA net
JOINS = [("SUMP", "INP"), ("VSS", "VSS"), ("SUMN", "INN"), ("VDD", "VDD"),
         ("VBN", "VBN"), ("OUTP", "OUTP"), ("CMFB", "CMFB"), ("OUTN", "OUTN")]


def build_integrator(layout):
    sc, sc_channel, _ = build_sc(layout, labels=False)
    ota, ota_channel, _ = build_ota(layout, labels=False)
    cell = layout.create_cell("fc_integrator1")
    d = Drawer(layout, cell)
    d.place(sc, 0.0, 0.0)
    drop = snap(sc.dbbox().bottom - 4.0 - ota.dbbox().top)
    d.place(ota, 0.0, drop)

    # OTA to network, Metal3 down the left side
    for k, (net, ota_net) in enumerate(JOINS):
        x = -2.0 - k * RISER_PITCH * 1.5
        upper, lower = sc_channel.y[net], ota_channel.y[ota_net] + drop
        d.box(METAL4, x - 0.25, upper - 0.25, 0.5, upper + 0.25)
        d.box(METAL4, x - 0.25, lower - 0.25, 0.5, lower + 0.25)
        d.box(METAL3, x - 0.15, lower - 0.15, x + 0.15, upper + 0.15)
        d.via3(x, upper)
        d.via3(x, lower)

    for net in INTEGRATOR_PORTS:
        if net in sc_channel.y:
            d.label(net, 0.5, sc_channel.y[net])
        else:
            d.label(net, 0.5, ota_channel.y[net] + drop)
    return cell


def write(name, build):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    Device.cache = {}
    top = build(layout)
    top = top[0] if isinstance(top, tuple) else top
    os.makedirs(OUTDIR, exist_ok=True)
    layout.write(os.path.join(OUTDIR, f"{name}.gds"), db.SaveLayoutOptions())


write("fc_ota1", build_ota)
write("fc_sc1", build_sc)
write("fc_integrator1", build_integrator)
