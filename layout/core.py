"""Layout of the first-integrator core, drawn with the PDK's PCells and explicit wires."""

import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KLAYOUT_TECH
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

# The PCell library writes preprocessed modules to the temporary folder, so keep them in build/.
os.makedirs(os.path.join(ROOT, "build", "tmp"), exist_ok=True)
tempfile.tempdir = os.path.join(ROOT, "build", "tmp")

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
M1 = (8, 0)
V1 = (19, 0)
M2 = (10, 0)
V2 = (29, 0)
M3 = (30, 0)
V3 = (49, 0)
M4 = (50, 0)
V4 = (66, 0)
M5 = (67, 0)
TV1 = (125, 0)
TM1 = (126, 0)
M3_PIN = (30, 2)

METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]
SPACING = {M1: 0.18, M2: 0.21, M3: 0.21, M4: 0.21, M5: 0.21}

# routing grid
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
TRUNK_PITCH = 0.9
TRUNK_WIDTH = 0.4
STUB_WIDTH = 0.3
PAD = 0.4
VIA = 0.19
DEVICE_GAP = 1.6


class Drawing:
    """Shapes of the top cell, each tagged with its net for the short check."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.tagged = []
        self.pcells = {}

    def layer(self, spec):
        return self.layout.layer(spec[0], spec[1])

    def rect(self, spec, x0, y0, x1, y1, net=None):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(spec)).insert(box)
        if net is not None and spec in METALS:
            self.tagged.append((spec, net, box))

    def square(self, spec, x, y, size, net=None):
        self.rect(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def via(self, x, y, lower, upper, net):
        """Via stack from metal index lower to upper (1 = Metal1) with square pads."""
        for level in range(lower, upper):
            self.square(METALS[level - 1], x, y, PAD, net)
            self.square(VIAS[level - 1], x, y, VIA)
            self.square(METALS[level], x, y, PAD, net)

    def wire(self, spec, x0, y0, x1, y1, width, net):
        if x0 == x1:
            self.rect(spec, x0 - width / 2, y0, x1 + width / 2, y1, net)
        elif y0 == y1:
            self.rect(spec, x0, y0 - width / 2, x1, y1 + width / 2, net)
        else:
            raise ValueError("wires are straight")

    def label(self, net, x, y, size=0.4):
        self.square(M3_PIN, x, y, size)
        self.top.shapes(self.layer(M3_PIN)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError("no PCell " + name)
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        if mirror:
            trans = db.DTrans(db.DTrans.M90, db.DVector(x, y))
        else:
            trans = db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def check_shorts(self):
        """Different nets on one metal closer than its spacing, before any deck runs."""
        dbu = self.layout.dbu
        found = 0
        for spec in METALS:
            by_net = {}
            for layer, net, box in self.tagged:
                if layer == spec:
                    by_net.setdefault(net, db.Region()).insert(box.to_itype(dbu))
            half = int(round(SPACING[spec] / 2 / dbu)) - 1
            nets = sorted(by_net)
            grown = {net: by_net[net].sized(half) for net in nets}
            for i, first in enumerate(nets):
                for second in nets[i + 1:]:
                    overlap = grown[first] & grown[second]
                    if not overlap.is_empty():
                        box = overlap.bbox().to_dtype(dbu)
                        print(f"short: {spec} {first} / {second} at {box}")
                        found += 1
        return found


class Device:
    """A MOS PCell with its own gate bar and source and drain bars.

    Local origin is the lower left corner of the active area. Strips alternate
    source, drain, source from the left; the gate contact is left of the active
    area (right when mirrored).
    """

    def __init__(self, name, model, w, l, ng, nets, route=None, stub=None, mirror=False):
        self.name = name
        self.model = model
        self.w = w
        self.l = l
        self.ng = ng
        self.nets = nets
        self.route = {"S": "below", "D": "above", "G": "above"}
        self.route.update(route or {})
        self.stub = stub or {}
        self.mirror = mirror
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        self.height = w / ng
        self.x = 0.0

    @property
    def footprint(self):
        return (-0.8, self.width + 0.05) if not self.mirror else (-0.05, self.width + 0.8)

    def strip(self, index):
        return index * self.pitch + 0.15

    def local_x(self, x):
        return self.width - x if self.mirror else x

    def terminals(self):
        """Points where each terminal meets Metal2, in row coordinates."""
        h = self.height
        sources = [self.strip(i) for i in range(0, self.ng + 1, 2)]
        drains = [self.strip(i) for i in range(1, self.ng + 1, 2)]
        source_x = self.stub.get("S", sources[0])
        drain_x = self.stub.get("D", drains[-1])
        return {
            "S": (self.x + self.local_x(source_x), -0.45),
            "D": (self.x + self.local_x(drain_x), h + 0.95),
            "G": (self.x + self.local_x(-0.55), h + 0.30),
        }

    def draw(self, drawing, base):
        h = self.height
        model = "sg13_lv_pmos" if self.model == "pmos" else "sg13_lv_nmos"
        cell = drawing.pcell(self.model, {"model": model, "w": f"{self.w:g}u", "l": f"{self.l:g}u",
                                          "ng": str(self.ng)})
        if self.mirror:
            drawing.place(cell, self.x + self.width, base, mirror=True)
        else:
            drawing.place(cell, self.x, base)

        def rect(spec, x0, y0, x1, y1, net=None):
            drawing.rect(spec, self.x + self.local_x(x0), base + y0,
                         self.x + self.local_x(x1), base + y1, net)

        # gate bar and contact
        last_gate = (self.ng - 1) * self.pitch + 0.34 + self.l
        rect(POLY, -0.75, h + 0.12, last_gate, h + 0.42)
        rect(CONT, -0.63, h + 0.19, -0.47, h + 0.35)
        rect(M1, -0.8, h + 0.05, -0.3, h + 0.55, self.nets["G"])

        # source strips down, drain strips up
        sources = [self.strip(i) for i in range(0, self.ng + 1, 2)]
        drains = [self.strip(i) for i in range(1, self.ng + 1, 2)]
        for x in sources:
            rect(M1, x - 0.08, -0.45, x + 0.08, 0.0, self.nets["S"])
        rect(M1, sources[0] - 0.2, -0.6, sources[-1] + 0.2, -0.3, self.nets["S"])
        for x in drains:
            rect(M1, x - 0.08, h, x + 0.08, h + 0.95, self.nets["D"])
        rect(M1, drains[0] - 0.2, h + 0.8, drains[-1] + 0.2, h + 1.1, self.nets["D"])

    def requests(self):
        points = self.terminals()
        return [(self.nets[t], self.route[t], points[t]) for t in ("S", "D", "G")]


class Tap:
    """An ntap1 or ptap1 with one Metal1 terminal."""

    def __init__(self, kind, net, route="below"):
        self.kind = kind
        self.net = net
        self.route = route
        self.width = 1.0
        self.height = 1.0 if kind == "ntap1" else 0.78
        self.x = 0.0
        self.mirror = False

    @property
    def footprint(self):
        return (0.0, self.width)

    def draw(self, drawing, base):
        length = "1u" if self.kind == "ntap1" else "0.78u"
        cell = drawing.pcell(self.kind, {"w": "1u", "l": length})
        drawing.place(cell, self.x, base)

    def requests(self):
        return [(self.net, self.route, (self.x + 0.5, self.height / 2))]


def pack(items, x, gaps=None):
    """Place items left to right from x with DEVICE_GAP between footprints."""
    gaps = gaps or {}
    for index, item in enumerate(items):
        left, right = item.footprint
        item.x = x - left
        x = item.x + right + gaps.get(index, DEVICE_GAP)
    return x - DEVICE_GAP


def row_width(items):
    return pack(items, 0.0)


# integrator_ota

OTA_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ib", "vcm", "phi1", "phi1_b", "phi2",
             "phi2_b", "g_cm1", "g_cm2"]

# trunks of these nets run right of the rows, the others left
RIGHT_NETS = {"fold2", "gb2", "outp", "top2", "inn", "ra2", "rb2"}


def nmos(name, w, l, ng, d, g, s, **options):
    return Device(name, "nmos", w, l, ng, {"D": d, "G": g, "S": s}, **options)


def pmos(name, w, l, ng, d, g, s, **options):
    return Device(name, "pmos", w, l, ng, {"D": d, "G": g, "S": s}, **options)


def quad_unit(name, net_d, net_g, source="above"):
    return pmos(name, 10, 2, 1, net_d, net_g, "tail", route={"S": source})


def draw_ota(drawing):
    up = {"S": "above"}
    all_up = {"S": "above", "D": "above", "G": "above"}

    # rows, bottom to top
    sinks = [
        Tap("ptap1", "vss"),
        nmos("xmb1n", 5, 2, 1, "gb1", "fold1", "vss"),
        nmos("xmcn1", 8, 1, 1, "outn", "gb1", "fold1", route=up),
        nmos("xmsink1", 40, 4, 5, "fold1", "nb", "vss"),
        Tap("ptap1", "vss"),
        nmos("xmsink2", 40, 4, 5, "fold2", "nb", "vss", mirror=True),
        nmos("xmcn2", 8, 1, 1, "outp", "gb2", "fold2", route=up, mirror=True),
        nmos("xmb2n", 5, 2, 1, "gb2", "fold2", "vss", mirror=True),
        Tap("ptap1", "vss"),
        nmos("xma3", 15.6, 4, 2, "nb", "nb", "vss"),
        nmos("xmc2", 4, 4, 1, "nc", "nc", "vss"),
        nmos("xmd1", 8, 4, 1, "pcas", "nc", "vss"),
        Tap("ptap1", "vss"),
    ]
    switches = [
        Tap("ptap1", "vss", route="below"),
        nmos("xsa1", 1, 0.13, 1, "ra1", "g_cm1", "vcm"),
        nmos("xsc1", 1, 0.13, 1, "ra1", "g_cm2", "outp"),
        nmos("xsb1", 1, 0.13, 1, "rb1", "g_cm1", "ib"),
        nmos("xsd1", 1, 0.13, 1, "rb1", "g_cm2", "cmfb"),
        Tap("ptap1", "vss", route="below"),
        nmos("xsa2", 1, 0.13, 1, "ra2", "g_cm1", "vcm"),
        nmos("xsc2", 1, 0.13, 1, "ra2", "g_cm2", "outn"),
        nmos("xsb2", 1, 0.13, 1, "rb2", "g_cm1", "ib"),
        nmos("xsd2", 1, 0.13, 1, "rb2", "g_cm2", "cmfb"),
        Tap("ptap1", "vss", route="below"),
    ]

    # input quad: A is xmin1, B is xmin2, each split into four 10/2 units
    quad_low = [Tap("ntap1", "tail", route="above"),
                quad_unit("xmin1a", "fold1", "inp"), quad_unit("xmin2a", "fold2", "inn"),
                quad_unit("xmin2b", "fold2", "inn"), quad_unit("xmin1b", "fold1", "inp"),
                Tap("ntap1", "tail", route="above")]
    quad_high = [Tap("ntap1", "tail"),
                 quad_unit("xmin2c", "fold2", "inn", "below"), quad_unit("xmin1c", "fold1", "inp", "below"),
                 quad_unit("xmin1d", "fold1", "inp", "below"), quad_unit("xmin2d", "fold2", "inn", "below"),
                 Tap("ntap1", "tail")]
    loads_left = [
        Tap("ntap1", "vdd"),
        pmos("xml1", 10, 2, 1, "gb1", "ib", "vdd"),
        pmos("xmtop1", 20, 2, 2, "top1", "cmfb", "vdd"),
        pmos("xmcp1", 20, 1, 2, "outn", "pcas", "top1", route=up),
    ]
    loads_right = [
        pmos("xmcp2", 20, 1, 2, "outp", "pcas", "top2", route=up, mirror=True),
        pmos("xmtop2", 20, 2, 2, "top2", "cmfb", "vdd", mirror=True),
        pmos("xml2", 10, 2, 1, "gb2", "ib", "vdd", mirror=True),
        Tap("ntap1", "vdd"),
    ]
    cascode_bias = [
        Tap("ntap1", "vdd", route="above"),
        pmos("xmc1", 10, 2, 1, "nc", "ib", "vdd", route=all_up),
        pmos("xmpcas", 1.6, 1, 1, "pcas", "pcas", "vdd", route=all_up),
    ]
    # xmtail is drawn as two halves so that a well tie sits within 20 um of every point
    mirrors = [
        Tap("ntap1", "vdd"),
        pmos("xmtail_a", 80, 2, 8, "tail", "ib", "vdd"),
        Tap("ntap1", "vdd"),
        pmos("xmtail_b", 80, 2, 8, "tail", "ib", "vdd", stub={"S": 4 * 2.38 + 0.15}),
        Tap("ntap1", "vdd"),
        pmos("xmb1", 40, 2, 4, "pd", "ib", "vdd"),
        pmos("xmb2", 40, 1, 4, "ib", "pcas", "pd", route=up),
        Tap("ntap1", "vdd"),
        pmos("xma1", 40, 2, 4, "na", "ib", "vdd"),
        pmos("xma0", 40, 1, 4, "nb", "pcas", "na", route=up),
        Tap("ntap1", "vdd"),
    ]

    # horizontal placement: the quad sits on the centre line of the sinks
    pack(sinks, 0.0)
    centre = sinks[4].x + 0.5
    quad_width = row_width(quad_low)
    quad_x = centre - quad_width / 2
    pack(quad_low, quad_x)
    pack(quad_high, quad_x)
    well_gap = 3.3
    left_width = row_width(loads_left)
    pack(loads_left, quad_x - well_gap - left_width)
    pack(loads_right, quad_x + quad_width + well_gap)
    pack(cascode_bias, quad_x - well_gap - row_width(cascode_bias))
    pack(switches, 2.0, gaps={i: 2.4 for i in range(len(switches))})
    mirror_width = row_width(mirrors)
    pack(mirrors, max(0.0, centre - mirror_width / 2))

    rows = [sinks, switches, loads_left + quad_low + loads_right, cascode_bias + quad_high, mirrors]

    # MIM capacitors below the sinks: (name, top plate, bottom plate, channel of each plate)
    capacitors = [("xcc1", "outp", "cmfb", 1, 1), ("xcr1", "ra1", "rb1", 2, 2),
                  ("xcr2", "ra2", "rb2", 2, 2), ("xcc2", "outn", "cmfb", 1, 1)]
    cap_pitch = 18.5
    cap_x0 = centre - (len(capacitors) * cap_pitch) / 2 + 4.0
    cap_terminals = []
    for index, (name, top, bottom, top_channel, bottom_channel) in enumerate(capacitors):
        x = cap_x0 + index * cap_pitch
        cap_terminals.append((bottom, bottom_channel, x - 2.6))
        cap_terminals.append((top, top_channel, x + 13.51))

    # channel contents
    channel_count = len(rows) + 1
    requests = []  # (net, channel, x, row, local y)
    for index, row in enumerate(rows):
        for item in row:
            for net, route, (x, y) in item.requests():
                channel = index if route == "below" else index + 1
                requests.append((net, channel, x, index, y))
    tracks = [[] for _ in range(channel_count)]
    for net, channel, *_ in requests:
        if net not in tracks[channel]:
            tracks[channel].append(net)
    for net, channel, _ in cap_terminals:
        if net not in tracks[channel]:
            tracks[channel].append(net)

    # vertical placement
    cap_base = 0.6
    y = cap_base + 10.6 + 1.0
    channel_base = []
    row_base = []
    for index in range(channel_count):
        channel_base.append(y)
        y += 0.6 + len(tracks[index]) * TRACK_PITCH + 0.4
        if index < len(rows):
            y += 1.1
            row_base.append(y)
            tallest = max(item.height for item in rows[index])
            y += tallest + 1.2 + 0.4
    height = y

    def track_y(net, channel):
        return channel_base[channel] + 0.8 + tracks[channel].index(net) * TRACK_PITCH

    # devices
    for index, row in enumerate(rows):
        for item in row:
            item.draw(drawing, row_base[index])

    # stubs from terminals to tracks
    extents = {}
    for net, channel, x, row, local_y in requests:
        y0 = row_base[row] + local_y
        y1 = track_y(net, channel)
        drawing.via(x, y0, 1, 2, net)
        drawing.wire(M2, x, min(y0, y1), x, max(y0, y1), STUB_WIDTH, net)
        drawing.via(x, y1, 2, 3, net)
        extents.setdefault((net, channel), []).append(x)

    # capacitors and their Metal4 risers
    for index, (name, top, bottom, _, _) in enumerate(capacitors):
        x = cap_x0 + index * cap_pitch
        cell = drawing.pcell("cmim", {"w": "10u", "l": "10u"})
        drawing.place(cell, x, cap_base)
        drawing.rect(M5, x - 3.2, cap_base + 4.5, x - 0.6, cap_base + 5.5, bottom)
        drawing.via(x - 2.6, cap_base + 5.0, 4, 5, bottom)
        drawing.rect(TM1, x + 9.0, cap_base + 4.18, x + 14.5, cap_base + 5.82)
        drawing.square(TV1, x + 13.51, cap_base + 5.0, 0.42)
        drawing.square(M5, x + 13.51, cap_base + 5.0, 0.82, top)
        drawing.via(x + 13.51, cap_base + 5.0, 4, 5, top)
    for net, channel, x in cap_terminals:
        y1 = track_y(net, channel)
        drawing.wire(M4, x, cap_base + 5.0, x, y1, TRUNK_WIDTH, net)
        drawing.via(x, y1, 3, 4, net)
        extents.setdefault((net, channel), []).append(x)

    # trunks joining a net's tracks in different channels
    channels_of = {}
    for (net, channel) in extents:
        channels_of.setdefault(net, []).append(channel)
    trunk_nets = sorted(net for net, found in channels_of.items() if len(found) > 1)
    xs = [x for values in extents.values() for x in values]
    left_edge = min(xs) - 2.0
    right_edge = max(xs) + 2.0
    left = [net for net in trunk_nets if net not in RIGHT_NETS]
    right = [net for net in trunk_nets if net in RIGHT_NETS]
    trunk_x = {}
    for index, net in enumerate(left):
        trunk_x[net] = left_edge - index * TRUNK_PITCH
    for index, net in enumerate(right):
        trunk_x[net] = right_edge + index * TRUNK_PITCH
    for net in trunk_nets:
        x = trunk_x[net]
        ys = [track_y(net, channel) for channel in channels_of[net]]
        drawing.wire(M4, x, min(ys), x, max(ys), TRUNK_WIDTH, net)
        for channel, y in zip(channels_of[net], ys):
            drawing.via(x, y, 3, 4, net)
            extents[(net, channel)].append(x)

    # tracks
    for (net, channel), values in extents.items():
        y = track_y(net, channel)
        drawing.wire(M3, min(values) - PAD / 2, y, max(values) + PAD / 2, y, TRACK_WIDTH, net)

    # wells: one for the loads and mirrors, one for the input quad
    quad_items = quad_low + quad_high
    quad_box = db.DBox(min(item.x for item in quad_items) - 0.9, row_base[2] - 0.9,
                       max(item.x + item.width for item in quad_items) + 0.9,
                       row_base[3] + 10.0 + 1.6)
    pmos_items = [item for index in (2, 3, 4) for item in rows[index]]
    well = db.DBox(min(item.x for item in pmos_items) - 1.2, row_base[2] - 0.9,
                   max(item.x + item.width for item in pmos_items) + 1.2, row_base[4] + 10.0 + 1.6)
    dbu = drawing.layout.dbu
    well_region = db.Region(well.to_itype(dbu)) - db.Region(quad_box.enlarged(1.9, 1.9).to_itype(dbu))
    well_region.insert(quad_box.to_itype(dbu))
    drawing.top.shapes(drawing.layer(NWELL)).insert(well_region)

    # port labels on the first track of each port net, loose pins for the unused clock ports
    labelled = set()
    for (net, channel), values in sorted(extents.items(), key=lambda item: item[0][1]):
        if net in OTA_PORTS and net not in labelled:
            drawing.label(net, min(values), track_y(net, channel))
            labelled.add(net)
    spare_x = min(trunk_x.values(), default=left_edge) - 2.0
    for index, net in enumerate(port for port in OTA_PORTS if port not in labelled):
        y = cap_base + 1.0 + index * 2.0
        drawing.rect(M3, spare_x - 0.5, y - 0.5, spare_x + 0.5, y + 0.5, net)
        drawing.label(net, spare_x, y)
        labelled.add(net)

    return height


def build_ota(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("integrator_ota")
    drawing = Drawing(layout, top)
    draw_ota(drawing)
    shorts = drawing.check_shorts()
    box = top.dbbox()
    print(f"integrator_ota: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, {shorts} shorts")
    layout.write(path)
    return shorts


def main():
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    shorts = build_ota(os.path.join(out, "integrator_ota.gds"))
    return 1 if shorts else 0


if __name__ == "__main__":
    sys.exit(main())
