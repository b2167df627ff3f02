import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvi": (75, 20),
}

REGION = 0.29        # diffusion between or beyond gates
LEFT_MARGIN = 1.15   # tap column and gate column left of the diffusion
RIGHT_MARGIN = 0.3
TAP_BOTTOM, TAP_TOP = -1.3, -0.89
STRAP_BOTTOM, STRAP_TOP = -0.6, -0.27
IMPLANT_SPLIT = -0.445
RING_WIDTH = 1.43     # isolating n-well ring around a pocket
WELL_MARGIN = 0.4
TRACK_PITCH = 0.5

# Nets on one index do not overlap in x.
TRACKS = {  # met2 track of each net, counted up from the devices
    "vss": 0,
    # loads, gain and flat mirror
    "mirror_ptat": 1, "amp_ptat": 2, "mirror_ctat": 1, "amp_ctat": 2,
    "gain_ptat": 1, "ptat_gate": 2, "gain_ctat": 3, "ctat_gate": 4, "degenerate": 5,
    "flat_node": 5, "flat_square": 6,
    # sinks, replicas and preset
    "sink_prereg": 5, "sink_prereg_low": 5, "sink_testbuf": 7, "sink_testbuf_low": 7,
    "replica_feed": 8, "replica_ptat_low": 9, "preset": 10,
    "replica_ctat": 1, "replica_ctat_source": 8, "replica_ctat_low": 1, "preset_master": 11,
    # trim switches and drivers
    "gate3": 1, "s8": 2, "s4": 3, "gate2": 2, "s2": 4, "gate1": 3, "s1": 8, "gate0": 4,
    "t1": 9,
    "code3": 8, "bar3": 9, "code2": 10, "bar2": 11, "code1": 12, "bar1": 13,
    "code0": 14, "bar0": 15,
    # cascodes and squarer
    "vreg": 16, "ibias_prereg": 17, "ibias_testbuf": 5,
    "squarer_low": 1, "square_ptat": 2, "square": 0,
}

# Each port's pad sits on one of its verticals, counted from the left. The choice keeps
# the pads 2.18 um or more apart in x, which leaves room for via2 and met3 above them.
PADS = {
    "vreg": 2, "vss": 0, "mirror_ptat": 0, "amp_ptat": 0, "mirror_ctat": 0, "amp_ctat": 0,
    "ptat_gate": 0, "gain_ptat": 1, "ctat_gate": 0, "gain_ctat": 1, "degenerate": 0,
    "flat_node": 0, "flat_square": 0, "square_ptat": 0, "square": 0, "sink_prereg": 0,
    "sink_testbuf": 0, "ibias_prereg": 0, "ibias_testbuf": 0, "replica_feed": 0,
    "replica_ctat": 0, "replica_ctat_source": 0, "replica_ctat_low": 0, "preset": 3,
    "preset_master": 0, "s8": 0, "s4": 1, "s2": 1, "s1": 1, "t1": 1, "code3": 0, "code2": 0,
    "code1": 0, "code0": 0,
}


def snap(value):
    return round(value / 0.005) * 0.005


def alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def spread(low, high, size, pitch):
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    start = snap((low + high - size - (count - 1) * pitch) / 2)
    return [start + index * pitch for index in range(count)]


class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.verticals = []  # (x, bottom, net)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def riser(self, x, y, net):
        self.square("mcon", x, y, 0.17)
        self.verticals.append((x, y - 0.145, net))


# TRANSISTOR

def transistor(canvas, left, device, body):
    """Fingers side by side over one diffusion, gates strapped in poly below it."""
    width, length, regions = device["w"], device["l"], device["regions"]
    pitch = length + REGION
    start = left + LEFT_MARGIN
    end = start + (len(regions) - 1) * pitch + REGION
    canvas.box("diff", start, 0, end, width)

    for index in range(len(regions) - 1):
        gate = start + REGION + index * pitch
        canvas.box("poly", gate, STRAP_BOTTOM, gate + length, width + 0.13)
    canvas.box("poly", start - 0.665, STRAP_BOTTOM, end - REGION, STRAP_TOP)

    # gate contact
    gate_x, gate_y = start - 0.5, (STRAP_BOTTOM + STRAP_TOP) / 2
    canvas.square("licon", gate_x, gate_y, 0.17)
    canvas.box("npc", gate_x - 0.185, gate_y - 0.185, gate_x + 0.185, gate_y + 0.185)
    canvas.box("li1", gate_x - 0.165, gate_y - 0.105, gate_x + 0.165, gate_y + 0.105)
    canvas.riser(gate_x, gate_y, device["gate"])

    # source and drain columns
    contacts = spread(0.06, width - 0.06, 0.17, 0.34)
    for index, net in enumerate(regions):
        x = start + index * pitch + REGION / 2
        for y in contacts:
            canvas.square("licon", x, y + 0.085, 0.17)
        top = contacts[-1] + 0.17 + 0.08
        if net == body:
            canvas.box("li1", x - 0.095, TAP_TOP - 0.04, x + 0.095, top)
            continue
        canvas.box("li1", x - 0.095, contacts[0] - 0.08, x + 0.095, top)
        for y in spread(contacts[0], contacts[-1] + 0.17, 0.17, 0.38):
            canvas.square("mcon", x, y + 0.085, 0.17)
        canvas.verticals.append((x, contacts[0] - 0.06, net))

    canvas.riser(left + 0.15, (TAP_BOTTOM + TAP_TOP) / 2, body)
    if device.get("lvt"):
        canvas.box("lvtn", start - 0.25, -0.25, end + 0.25, width + 0.25)
    return end + RIGHT_MARGIN + device.get("space", 0)


# GROUPS

def group(canvas, left, devices, kind, body):
    """A run of devices over one tap strip; kind is n, hv, p or pocket."""
    right = left + (0.4 if kind == "p" else 0)
    for device in devices:
        right = transistor(canvas, right, device, body)
    right += 0.4 if kind == "p" else 0
    height = max(device["w"] for device in devices)

    strip_left, strip_right = (left + 0.2, right - 0.2) if kind == "p" else (left, right)
    canvas.box("tap", strip_left, TAP_BOTTOM, strip_right, TAP_TOP)
    canvas.box("li1", strip_left, TAP_BOTTOM + 0.04, strip_right, TAP_TOP - 0.04)
    for x in spread(strip_left + 0.08, strip_right - 0.08, 0.17, 0.34):
        canvas.box("licon", x, TAP_BOTTOM + 0.12, x + 0.17, TAP_TOP - 0.12)
    device_implant, tap_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    canvas.box(device_implant, left, IMPLANT_SPLIT, right, height + 0.125)
    canvas.box(tap_implant, left, TAP_BOTTOM - 0.125, right, IMPLANT_SPLIT)

    if kind == "p":
        canvas.box("nwell", left, TAP_BOTTOM - 0.2, right, height + 0.2)
    if kind == "hv":
        canvas.box("hvi", left - 0.4, TAP_BOTTOM - 0.4, right + 0.4, height + 0.5)
    if kind == "pocket":
        hole = (left - WELL_MARGIN, TAP_BOTTOM - WELL_MARGIN, right + WELL_MARGIN, height + 0.5)
        isolated_well(canvas, hole)
        return right + WELL_MARGIN + RING_WIDTH
    return right


def isolated_well(canvas, hole):
    left, bottom, right, top = hole
    canvas.box("dnwell", left - 1.03, bottom - 1.03, right + 1.03, top + 1.03)
    ring = RING_WIDTH
    canvas.box("nwell", left - ring, bottom - ring, left, top + ring)
    canvas.box("nwell", right, bottom - ring, right + ring, top + ring)
    canvas.box("nwell", left, bottom - ring, right, bottom)
    canvas.box("nwell", left, top, right, top + ring)

    # ring tap on vreg
    tap_left, tap_right = left - 0.98, left - 0.57
    canvas.box("tap", tap_left, bottom, tap_right, top)
    canvas.box("nsdm", tap_left - 0.125, bottom - 0.125, tap_right + 0.125, top + 0.125)
    canvas.box("li1", tap_left + 0.04, bottom + 0.04, tap_right - 0.04, top - 0.04)
    for y in spread(bottom + 0.08, top - 0.08, 0.17, 0.34):
        canvas.box("licon", tap_left + 0.12, y, tap_right - 0.12, y + 0.17)
    canvas.riser((tap_left + tap_right) / 2, top - 0.3, "vreg")


# DEVICES

def mos(w, l, regions, gate, **options):
    return dict(w=w, l=l, regions=regions, gate=gate, **options)


def flanked(device):
    dummy = mos(device["w"], device["l"], ["vss", "vss"], "vss")
    return [dummy, device, dummy]


def load_pair(mirror, out):
    return flanked(mos(1, 4, [mirror, "vss", out, "vss", mirror], mirror))


def thin_devices():
    devices = load_pair("mirror_ptat", "amp_ptat") + load_pair("mirror_ctat", "amp_ctat")
    devices += [
        mos(8, 4, ["ptat_gate", "vss"], "gain_ptat"),
        mos(1, 0.15, ["preset_master", "ptat_gate"], "preset"),
        mos(2, 0.15, ["ctat_gate", "ptat_gate"], "preset"),
        mos(8, 4, ["ctat_gate", "degenerate"], "gain_ctat"),
    ]
    devices += flanked(
        mos(2, 4, ["flat_node", "vss", "flat_square", "vss", "flat_node"], "flat_node"))
    devices += [
        mos(2, 4, ["sink_prereg", "vss", "sink_prereg_low"], "sink_prereg"),
        mos(2, 4, ["sink_testbuf", "vss", "sink_testbuf_low"], "sink_testbuf"),
        mos(8, 4, alternate("replica_feed", "replica_ptat_low", 8), "replica_feed"),
        mos(5, 0.35, ["gain_ptat", "replica_feed", "gain_ptat"], "preset", lvt=True),
        mos(2, 0.15, ["replica_ptat_low", "vss", "replica_ptat_low"], "preset"),
        mos(8, 4, alternate("replica_ctat", "replica_ctat_source", 8), "replica_ctat"),
        mos(5, 0.35, ["gain_ctat", "replica_ctat", "gain_ctat"], "preset", lvt=True),
        mos(2, 0.15, ["replica_ctat_low", "vss", "replica_ctat_low"], "preset"),
        # Each switch is followed by room for one pad, so s8 to t1 all reach the top edge.
        # The w 16 switch is two halves for the same reason.
        mos(2, 0.15, ["s8", "s4"], "gate3", space=2.0),
        mos(4, 0.15, ["s4", "s2"], "gate2", space=2.0),
        mos(8, 0.15, ["s2", "s1"], "gate1", space=2.0),
        mos(8, 0.15, ["s1", "t1"], "gate0", space=2.0),
        mos(8, 0.15, ["t1", "s1"], "gate0", space=2.0),
    ]
    for bit in (3, 2, 1, 0):
        devices.append(mos(0.42, 0.15, [f"bar{bit}", "vss"], f"code{bit}"))
        devices.append(mos(0.42, 0.15, [f"gate{bit}", "vss"], f"bar{bit}"))
    return devices


def driver_pfets():
    devices = []
    for bit in (3, 2, 1, 0):
        devices.append(mos(0.84, 0.15, [f"bar{bit}", "vreg"], f"code{bit}"))
        devices.append(mos(0.84, 0.15, [f"gate{bit}", "vreg"], f"bar{bit}"))
    return devices


CASCODES = [
    mos(1, 1, ["ibias_prereg", "sink_prereg_low"], "vreg"),
    mos(1, 1, ["ibias_testbuf", "sink_testbuf_low"], "vreg"),
]

SQUARER = [  # device and its well's net
    (mos(8, 1, alternate("squarer_low", "vss", 5), "squarer_low"), "vss"),
    (mos(8, 1, alternate("square_ptat", "squarer_low", 5), "square_ptat"), "squarer_low"),
    (mos(8, 1, alternate("vreg", "flat_square", 5), "square_ptat"), "flat_square"),
    (mos(8, 1, alternate("square", "vss", 5), "flat_square"), "vss"),
]


# WIRING

def wire(canvas, channel_bottom):
    xs = {}
    for x, _, net in canvas.verticals:
        xs.setdefault(net, []).append(x)
    track_y = {net: snap(channel_bottom + 0.16 + index * TRACK_PITCH)
               for net, index in TRACKS.items()}

    # tracks
    for net, y in track_y.items():
        canvas.box("met2", min(xs[net]) - 0.2, y - 0.16, max(xs[net]) + 0.2, y + 0.16)

    # A pad sits on one vertical of its net, carried past every track to the top edge.
    # No other vertical shares that x, so the extension crosses nothing on met1.
    pad_y = snap(channel_bottom + (max(TRACKS.values()) + 1) * TRACK_PITCH + 0.6)
    pad_x = {net: sorted(xs[net])[index] for net, index in PADS.items()}
    ports = {}
    for x, bottom, net in canvas.verticals:
        top = track_y[net]
        if pad_x.get(net) == x:
            top = pad_y
            ports[net] = [db.DBox(snap(x - 0.3), pad_y - 0.3, snap(x + 0.3), pad_y + 0.3)]
            canvas.box("met2", x - 0.3, pad_y - 0.3, x + 0.3, pad_y + 0.3)
            canvas.square("via", x, pad_y, 0.15)
        canvas.square("via", x, track_y[net], 0.15)
        canvas.box("met1", x - 0.13, bottom, x + 0.13, top + 0.16)
    return {net: ports[net] for net in PADS}


# PART

def draw(layout):
    cell = layout.create_cell("core_nmos")
    canvas = Canvas(layout, cell)

    x = group(canvas, 0, thin_devices(), "n", "vss") + 1.5
    x = group(canvas, x, CASCODES, "hv", "vss") + 1.5
    # The driver n-well stays 4.5 um from the first deep n-well, and the deep n-wells
    # stay 6.3 um apart, which sets the gaps between the rings.
    x = group(canvas, x, driver_pfets(), "p", "vreg") + 4.1
    for squarer_device, well in SQUARER:
        x = group(canvas, x + RING_WIDTH + WELL_MARGIN, [squarer_device], "pocket", well) + 5.5

    ports = wire(canvas, snap(cell.dbbox().top + 0.3))

    box = cell.dbbox()
    shift = db.DTrans(db.DVector(-box.left, -box.bottom))
    cell.transform(shift)
    ports = {net: [pad.transformed(shift) for pad in pads] for net, pads in ports.items()}
    return cell, ports

