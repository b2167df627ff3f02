import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}

GRID = 0.005
ROW = 0.45           # source or drain row between gates
CUT = 0.17           # licon and mcon
GATE_COLUMN = 0.415  # diffusion edge to gate contact centre
TAP_WIDTH = 0.41
RING_GAP = 0.6       # device box to tap ring
TRACK_PITCH = 0.65
LANE_PITCH = 0.6
RISER = 0.3
UNIT_GAP = 1.0
GROUP_GAP = 2.0
PAD = 0.6
PAD_PITCH = 2.1      # 1.5 between pads


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def cut(self, layer, x, y, size=CUT):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def cuts(self, layer, start, stop, fixed, along_x, margin, pitch=0.34):
        count = max(1, int((stop - start - 2 * margin - CUT) / pitch + 1e-6) + 1)
        first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
        centres = [snap(first + i * pitch) for i in range(count)]
        for centre in centres:
            if along_x:
                self.cut(layer, centre, fixed)
            else:
                self.cut(layer, fixed, centre)
        return centres

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)


# TRANSISTOR
def transistor(sheet, x, y, width, length, fingers, side):
    """Fingers stacked upward from a source row, gate contacts on the left (side -1) or right."""
    top = y + fingers * length + (fingers + 1) * ROW
    sheet.rect("diff", x, y, x + width, top)

    rows = [snap(y + ROW / 2 + k * (ROW + length)) for k in range(fingers + 1)]
    for row in rows:
        sheet.cuts("licon", x, x + width, row, True, 0.06)
        sheet.rect("li", x, row - 0.165, x + width, row + 0.165)

    column = snap(x - GATE_COLUMN if side < 0 else x + width + GATE_COLUMN)
    pad = max(0.0, (0.33 - length) / 2)
    gate_cuts = []
    for k in range(fingers):
        bottom = y + ROW + k * (ROW + length)
        if side < 0:
            sheet.rect("poly", x - 0.25, bottom, x + width + 0.13, bottom + length)
        else:
            sheet.rect("poly", x - 0.13, bottom, x + width + 0.25, bottom + length)
        sheet.rect("poly", column - 0.165, bottom - pad, column + 0.165, bottom + length + pad)
        gate_cuts += sheet.cuts("licon", bottom - pad, bottom + length + pad, column, False, 0.08)

    low, high = min(gate_cuts), max(gate_cuts)
    sheet.rect("npc", column - 0.185, low - 0.185, column + 0.185, high + 0.185)
    sheet.rect("li", column - 0.165, low - 0.165, column + 0.165, high + 0.165)
    left = column - 0.185 if side < 0 else x - 0.13
    right = x + width + 0.13 if side < 0 else column + 0.185
    return {"rows": rows, "column": column, "gate_cut": low,
            "diff": db.DBox(x, y, x + width, top), "box": db.DBox(left, y, right, top)}


# ROW OF DEVICES
def device(name, drain, gate, source, width, length, fingers, group=None, gate_riser=True, side=-1):
    return {"name": name, "drain": drain, "gate": gate, "source": source, "width": width,
            "length": length, "fingers": fingers, "group": group, "gate_riser": gate_riser,
            "side": side}


def dummy(width, length, fingers, side):
    return device("dummy", None, "vreg", "vreg", width, length, fingers, None, False, side)


def row_nets(groups):
    nets = ["vreg"]
    for item in sum(groups, []):
        if item["drain"] is not None:
            nets += [net for net in (item["drain"], item["gate"], item["source"]) if net not in nets]
    return nets


def place_row(sheet, groups, x, y):
    """Places groups left to right; returns drawn devices and met1 risers (net, x, top)."""
    placed = []
    risers = []
    for group in groups:
        previous = None
        for item in group:
            drawn = transistor(sheet, x, y, item["width"], item["length"], item["fingers"],
                               item["side"])
            drawn.update(item)
            placed.append(drawn)

            # poly bridge between units of one gate
            if previous is not None and item["group"] and item["group"] == previous["group"]:
                for k in range(item["fingers"]):
                    bottom = y + ROW + k * (ROW + item["length"])
                    sheet.rect("poly", previous["diff"].right, bottom, x, bottom + item["length"])

            rows = drawn["rows"]
            centre = snap(x + item["width"] / 2)
            if item["fingers"] == 1:
                centre = snap(x + item["width"] - 0.3)
            if item["drain"] is None:
                box = drawn["box"]
                sheet.rect("li", box.left, rows[0] - 0.165, box.right, rows[-1] + 0.165)
            else:
                sheet.cut("mcon", centre, rows[1])
                risers.append((item["drain"], centre, rows[1] + 0.145))
                if item["source"] != "vreg":
                    source_x = snap(x + 0.3)
                    for row in rows[0::2]:
                        sheet.cut("mcon", source_x, row)
                    risers.append((item["source"], source_x, rows[-1 if item["fingers"] == 2 else 0] + 0.145))
                if item["gate_riser"]:
                    sheet.cut("mcon", drawn["column"], drawn["gate_cut"])
                    risers.append((item["gate"], drawn["column"], drawn["gate_cut"] + 0.145))

            previous = drawn
            x += item["width"] + UNIT_GAP
        x += GROUP_GAP - UNIT_GAP
    return placed, risers


def tie_sources(sheet, placed, ring_bottom, ring_top):
    """Straps vreg sources and dummies to the tap ring in li1."""
    for drawn in placed:
        if drawn["source"] != "vreg":
            continue
        rows = drawn["rows"]
        left, right = drawn["diff"].left, drawn["diff"].right
        if drawn["drain"] is None:
            left, right = drawn["box"].left, drawn["box"].right
        sheet.rect("li", left, ring_bottom, right, rows[0])
        if len(rows) == 3:
            sheet.rect("li", left, rows[-1], right, ring_top)


# TAP RING
def tap_ring(sheet, inner):
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    strips = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for index, strip in enumerate(strips):
        sheet.rect("tap", strip.left, strip.bottom, strip.right, strip.top)
        sheet.rect("li", strip.left, strip.bottom, strip.right, strip.top)
        centre = strip.center()
        if index < 2:
            sheet.cuts("licon", strip.left, strip.right, snap(centre.y), True, 0.12, 0.6)
        else:
            sheet.cuts("licon", strip.bottom + 0.3, strip.top - 0.3, snap(centre.x), False, 0.12, 0.6)

    implant = db.Region(outer.enlarged(0.125, 0.125).to_itype(0.001))
    implant -= db.Region(inner.enlarged(-0.4, -0.4).to_itype(0.001))
    sheet.region("nsdm", implant)
    sheet.rect("psdm", inner.left + 0.4, inner.bottom + 0.4, inner.right - 0.4, inner.top - 0.4)
    return outer


# CHANNEL
class Channel:
    def __init__(self, nets, bottom):
        self.track = {net: snap(bottom + i * TRACK_PITCH) for i, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}
        self.risers = {net: [] for net in nets}
        self.top = bottom + (len(nets) - 1) * TRACK_PITCH + 0.15

    def drop(self, sheet, net, x, top):
        y = self.track[net]
        sheet.rect("met1", x - RISER / 2, y - 0.165, x + RISER / 2, top)
        sheet.cut("via", x, y, 0.15)
        self.reach[net].append(x)
        self.risers[net].append(x)

    def draw(self, sheet):
        for net, points in self.reach.items():
            y = self.track[net]
            sheet.rect("met2", min(points) - 0.35, y - 0.15, max(points) + 0.35, y + 0.15)


# PART
PTAT_ORDER = [
    ("xamp_ptat_tail", "tail_ptat"), ("xptat_testbuf", "testbuf_feed"),
    ("xptat_prereg1", "sink_prereg"), ("xptat_flat", "flat_node"), ("xptat_b1", "r1_top"),
    ("xptat_a1", "ve1"), ("xptat_string1", "vref"), ("xptat_master1", "ptat_gate"),
    ("xptat_square", "square_ptat"),
    ("xptat_master2", "ptat_gate"), ("xptat_string2", "vref"), ("xptat_a2", "ve1"),
    ("xptat_b2", "r1_top"), ("xptat_flat2", "flat_node"), ("xptat_prereg2", "sink_prereg"),
    ("xptat_testbuf2", "testbuf_feed"), ("xamp_ctat_tail", "tail_ctat"),
]
CTAT_ORDER = [
    ("xctat_flat1", "flat_node"), ("xctat_leg1", "r2_top"), ("xctat_string1", "t1"),
    ("xctat_master1", "ctat_gate"), ("xctat_string2", "t1"), ("xctat_master2", "ctat_gate"),
    ("xctat_string3", "t1"), ("xctat_leg2", "r2_top"), ("xctat_flat2", "flat_node"),
]
PORTS = [
    "vreg", "ptat_gate", "ctat_gate", "ve1", "r1_top", "r2_top", "vref", "t1", "p2mon", "square",
    "square_ptat", "flat_node", "sink_prereg", "sink_testbuf", "bufoff", "replica_feed",
    "preset_master", "replica_ctat", "vpre", "amp_ptat", "amp_ctat", "mirror_ptat", "mirror_ctat",
]
INNER = ["testbuf_feed", "tail_ptat", "tail_ctat"]

# CHANNEL ORDER
# Tracks from the bottom up. Each mirror gate runs beside vreg or a static net, and no loop
# node runs beside a node of its own loop, since wire coupling there cost phase margin.
LOWER_TRACKS = [
    "ctat_gate", "vpre", "vref", "p2mon", "t1", "square", "square_ptat", "sink_prereg", "flat_node",
    "vreg", "ptat_gate", "bufoff", "ve1", "sink_testbuf", "r1_top", "preset_master", "r2_top",
    "replica_feed", "amp_ptat", "replica_ctat", "amp_ctat", "mirror_ptat", "testbuf_feed",
    "mirror_ctat", "tail_ptat", "tail_ctat",
]
UPPER_TRACKS = [
    "ptat_gate", "vreg", "tail_ptat", "testbuf_feed", "sink_prereg", "flat_node", "ve1", "r1_top",
    "square_ptat", "vref", "t1", "square", "tail_ctat", "r2_top", "p2mon", "vpre", "ctat_gate",
]


def bank(order, gate, name, riser_every):
    units = [dummy(5, 10, 1, -1)]
    for index, (unit, drain) in enumerate(order):
        units.append(device(unit, drain, gate, "vreg", 5, 10, 1, name, index % riser_every == 0))
    units.append(dummy(5, 10, 1, 1))
    return units


def quad(prefix, plus_drain, minus_drain, minus_gate, tail):
    plus = lambda half: device(prefix + "_input_plus" + half, plus_drain, "ve1", tail, 5, 5, 2)
    minus = lambda half: device(prefix + "_input_minus" + half, minus_drain, minus_gate, tail, 5, 5, 2)
    return [dummy(5, 5, 2, -1), plus("a"), minus("a"), minus("b"), plus("b"), dummy(5, 5, 2, 1)]


def draw(ly):
    cell = ly.create_cell("core_pmos")
    sheet = Sheet(ly, cell)

    upper_groups = [
        bank(PTAT_ORDER, "ptat_gate", "ptat", 8),
        bank(CTAT_ORDER, "ctat_gate", "ctat", 4),
        [device("xsquare_string", "t1", "square", "vreg", 1, 10, 2, "square", False),
         device("xsquare_diode", "square", "square", "vreg", 1, 10, 2, "square"),
         device("xsquare_monitor", "p2mon", "square", "vreg", 1, 10, 2, "square", False)],
        [device("xprecharge", "vpre", "ptat_gate", "vreg", 0.6, 10, 1)],
    ]
    lower_groups = [
        quad("xamp_ptat", "mirror_ptat", "amp_ptat", "r1_top", "tail_ptat"),
        quad("xamp_ctat", "mirror_ctat", "amp_ctat", "r2_top", "tail_ctat"),
        [device("xptat_replica", "replica_feed", "ptat_gate", "vreg", 4, 2, 2, "replica"),
         device("xpreset_master", "preset_master", "ptat_gate", "vreg", 4, 2, 2, "replica", False),
         device("xreplica_ctat_feed", "replica_ctat", "ptat_gate", "vreg", 10, 2, 2, "replica", False)],
        [device("xtestbuf_switch", "sink_testbuf", "bufoff", "testbuf_feed", 2, 0.15, 1)],
    ]
    upper_nets = UPPER_TRACKS
    assert set(upper_nets) == set(row_nets(upper_groups))

    # LOWER CHANNEL AND ROW
    # Ports without a device in the lower row take the lowest tracks, so that their pad stubs
    # cross no riser on the way down.
    lower_nets = row_nets(lower_groups)
    lane_only = [net for net in PORTS if net not in lower_nets]
    pad_y = 0.5
    assert set(LOWER_TRACKS[:len(lane_only)]) == set(lane_only) and set(LOWER_TRACKS) == set(PORTS + INNER)
    lower = Channel(LOWER_TRACKS, pad_y + 1.2)
    ring_gap = RING_GAP + TAP_WIDTH
    lower_y = snap(lower.top + 0.8 + ring_gap)
    lower_placed, lower_risers = place_row(sheet, lower_groups, 2.0, lower_y)
    lower_box = db.DBox()
    for drawn in lower_placed:
        lower_box += drawn["box"]
    lower_inner = lower_box.enlarged(RING_GAP, RING_GAP)
    lower_outer = tap_ring(sheet, lower_inner)
    tie_sources(sheet, lower_placed, lower_inner.bottom - 0.2, lower_inner.top + 0.2)

    for start in (0, 6):
        marked = db.DBox()
        for drawn in lower_placed[start:start + 6]:
            marked += drawn["box"]
        marked = marked.enlarged(0.2, 0.2)
        sheet.rect("lvtn", marked.left, marked.bottom, marked.right, marked.top)

    # UPPER CHANNEL AND ROW
    upper = Channel(upper_nets, snap(lower_outer.top + 0.8))
    upper_y = snap(upper.top + 0.8 + ring_gap)
    upper_placed, upper_risers = place_row(sheet, upper_groups, 2.0, upper_y)
    upper_box = db.DBox()
    for drawn in upper_placed:
        upper_box += drawn["box"]
    upper_inner = upper_box.enlarged(RING_GAP, RING_GAP)
    upper_outer = tap_ring(sheet, upper_inner)
    tie_sources(sheet, upper_placed, upper_inner.bottom - 0.2, upper_inner.top + 0.2)

    # RISERS
    for net, x, top in lower_risers:
        lower.drop(sheet, net, x, top)
    for net, x, top in upper_risers:
        upper.drop(sheet, net, x, top)

    # VREG DROPS
    for outer, channel in ((lower_outer, lower), (upper_outer, upper)):
        for x in (outer.left + TAP_WIDTH / 2, outer.right - TAP_WIDTH / 2):
            x, y = snap(x), snap(outer.bottom + TAP_WIDTH / 2)
            sheet.cut("mcon", x, y)
            channel.drop(sheet, "vreg", x, y + 0.145)

    # LANES BETWEEN CHANNELS
    lane_x = snap(max(lower_outer.right, upper_outer.right) + 1.0)
    for net in upper_nets:
        low, high = lower.track[net], upper.track[net]
        sheet.rect("met1", lane_x - RISER / 2, low - 0.165, lane_x + RISER / 2, high + 0.165)
        sheet.cut("via", lane_x, low, 0.15)
        sheet.cut("via", lane_x, high, 0.15)
        lower.reach[net].append(lane_x)
        upper.reach[net].append(lane_x)
        lane_x = snap(lane_x + LANE_PITCH)

    # PADS
    # A port with a riser in the lower row extends one of them down to its pad; the others
    # drop a stub from their track at the first free place from the left.
    chosen = {}
    free = lambda x: all(abs(x - other) > PAD_PITCH - 0.001 for other in chosen.values())
    for net in sorted(lower_nets, key=lambda net: len(lower.risers[net])):
        if net not in PORTS:
            continue
        chosen[net] = next(x for x in sorted(lower.risers[net]) if free(x))
    x = 1.0
    for net in lane_only:
        while not free(x):
            x = snap(x + 0.1)
        chosen[net] = x
        sheet.cut("via", x, lower.track[net], 0.15)
        lower.reach[net].append(x)

    ports = {}
    for net, x in chosen.items():
        sheet.rect("met1", x - RISER / 2, pad_y - 0.165, x + RISER / 2, lower.track[net] + 0.165)
        sheet.cut("via", x, pad_y, 0.15)
        pad = sheet.rect("met2", x - PAD / 2, pad_y - PAD / 2, x + PAD / 2, pad_y + PAD / 2)
        ports[net] = [pad]
    lower.draw(sheet)
    upper.draw(sheet)

    # NWELL
    well = upper_outer + lower_outer
    well.left, well.bottom = 0.0, 0.0
    well.right = max(well.right, lane_x)
    well = well.enlarged(0.3, 0.3)
    sheet.rect("nwell", well.left, well.bottom, well.right, well.top)

    # ORIGIN AT LOWER LEFT
    bounds = cell.dbbox()
    shift = db.DVector(-bounds.left, -bounds.bottom)
    cell.transform(db.DTrans(shift))
    ports = {net: [pad.moved(shift) for pad in pads] for net, pads in ports.items()}
    return cell, ports

