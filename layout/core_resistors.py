import klayout.db as db

# LAYERS
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
RPM = (86, 20)
PSDM = (94, 20)
TAP = (65, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET2_TEXT = (69, 5)
SUBSTRATE_TEXT = (64, 59)

# STRIP GEOMETRY
PITCH = 1.5  # w 1 strips, 0.5 gap keeps poly.9 and licon.2c clear
MONITOR_PITCH = 0.85
HEAD = 2.16  # xpc must reach 2.16 past Magic's body, which is the marker less 0.08
UNIT_LENGTH = 20.0
SEGMENT_LENGTH = 4.3
CENTRE_LENGTH = 1.8
QUARTER_LENGTH = 5.0
MONITOR_WIDTH = 0.35
STUB_OFFSET = 0.25
WIRE = 0.32
TRACK_PITCH = 0.6
PAD = 1.0

# MAIN ARRAY GROUPS
# Each group is a serpentine: strips in traversal order and the side where the chain enters.
MAIN_GROUPS = [
    ("a", [6, 7], "top"),  # fixed: vref to s8
    ("a", [5, 4, 3, 2, 1, 0], "bottom"),  # lower leg
    ("a", list(range(8, 24)), "bottom"),  # r2
    ("a", [24, 25, 26], "top"),  # r1
    ("a", list(range(27, 43)), "bottom"),  # r2
    ("a", list(range(43, 51)), "bottom"),  # lower leg
    ("b", [1, 2, 3], "top"),  # ptat null
    ("b", [4, 5, 6, 7, 8], "top"),  # degeneration
    ("b", [9, 10, 11, 12, 13], "bottom"),  # lower leg
    ("b", list(range(23, 13, -1)), "bottom"),  # r2
    ("b", [24], "top"),  # r1
    ("b", [25], "top"),  # r2
    ("b", [26], "top"),  # r1
    ("b", list(range(36, 26, -1)), "top"),  # r2
    ("b", [41, 40, 39, 38, 37], "top"),  # lower leg
    ("b", [42, 43, 44, 45, 46], "bottom"),  # degeneration
    ("b", [47, 48], "top"),  # ctat null
    ("b", [49], "top"),  # replica unit
]
MAIN_DUMMIES = {"a": [-1, 51], "b": [-1, 0, 50, 51]}

# SHORT ROW AND MONITOR
SHORT_LENGTHS = [SEGMENT_LENGTH] * 15 + [CENTRE_LENGTH, QUARTER_LENGTH]
SHORT_GROUPS = [
    ("s", list(range(16)), "top"),  # segments, then the centre piece
    ("s", [16], "top"),  # quarter
]
MONITOR_GROUPS = [("m", list(range(48)), "top")]

# CONNECTIONS
# Heads are (row, position, side). Rows a and b are the unit array, s the short row, m the monitor.
NETS = {
    "vref": [("a", 6, "top")],
    "s8": [("a", 7, "top"), ("s", 0, "top")],
    "r1_top": [("a", 24, "top")],
    "r2_top": [("a", 8, "bottom")],
    "r2_link_a": [("a", 23, "bottom"), ("a", 27, "bottom")],
    "r2_link_b": [("a", 42, "bottom"), ("b", 36, "top")],
    "r2_link_c": [("b", 27, "top"), ("b", 25, "top")],
    "r2_link_d": [("b", 25, "bottom"), ("b", 23, "bottom")],
    "r1_link_a": [("a", 26, "bottom"), ("b", 26, "top")],
    "r1_link_b": [("b", 26, "bottom"), ("b", 24, "bottom")],
    "ve2": [("b", 24, "top")],
    "gain_ptat": [("b", 1, "top")],
    "comp_ptat": [("b", 3, "bottom")],
    "degenerate": [("b", 4, "top")],
    "degenerate_link": [("b", 8, "bottom"), ("b", 42, "bottom")],
    "l0": [("b", 9, "bottom"), ("s", 15, "top")],
    "lower_link_a": [("b", 13, "top"), ("a", 5, "bottom")],
    "lower_link_b": [("a", 0, "bottom"), ("a", 43, "bottom")],
    "lower_link_c": [("a", 50, "bottom"), ("b", 41, "top")],
    "gain_ctat": [("b", 47, "top")],
    "comp_ctat": [("b", 48, "top")],
    "replica_ctat_source": [("b", 49, "top")],
    "replica_ctat_piece": [("b", 49, "bottom"), ("s", 16, "top")],
    "s4": [("s", 7, "top")],
    "s2": [("s", 11, "top")],
    "s1": [("s", 13, "top")],
    "t1": [("s", 14, "bottom")],
    "replica_ctat_low": [("s", 16, "bottom")],
    "p2mon": [("m", 0, "top")],
    "vss": [("b", 14, "bottom"), ("b", 37, "bottom"), ("b", 46, "top"), ("m", 47, "top")],
}

# channel 0 above row a, 1 between a and b, 2 between b and the short row, 3 below the short row
CHANNEL_OF_SIDE = {
    ("a", "top"): 0, ("a", "bottom"): 1, ("b", "top"): 1, ("b", "bottom"): 2,
    ("s", "top"): 2, ("m", "top"): 2, ("s", "bottom"): 3,
}

# track index of each net in each channel; nets sharing an index do not overlap in x
TRACKS = {
    0: {"vref": 0, "r1_top": 0, "s8": 1},
    1: {
        "vss": 0, "lower_link_b": 1,
        "gain_ptat": 2, "r2_top": 2, "r2_link_a": 2, "r2_link_b": 2, "gain_ctat": 2,
        "degenerate": 3, "ve2": 3, "lower_link_c": 3,
        "lower_link_a": 4, "r2_link_c": 4, "comp_ctat": 4,
        "r1_link_a": 5, "replica_ctat_source": 5,
    },
    2: {
        "vss": 0, "degenerate_link": 1, "s8": 1, "replica_ctat_piece": 2, "s4": 2,
        "comp_ptat": 3, "r1_link_b": 3, "l0": 4, "r2_link_d": 4, "s2": 5, "s1": 6, "p2mon": 6,
    },
    3: {"t1": 0, "replica_ctat_low": 1},
}

# pad of each port, by the gap (between positions g and g + 1) that its riser runs in
PAD_GAPS = {
    "t1": 0, "vref": 2, "s8": 4, "gain_ptat": 6, "degenerate": 8, "comp_ptat": 10, "s4": 12,
    "s2": 14, "replica_ctat_low": 16, "s1": 18, "r2_top": 20, "r1_top": 22, "ve2": 24,
    "p2mon": 26, "gain_ctat": 44, "comp_ctat": 46, "replica_ctat_source": 48,
}


def opposite(side):
    return "bottom" if side == "top" else "top"


def draw(ly):
    cell = ly.create_cell("core_resistors")
    layers = {}

    def box(layer, left, bottom, right, top):
        if layer not in layers:
            layers[layer] = ly.layer(*layer)
        cell.shapes(layers[layer]).insert(db.DBox(left, bottom, right, top))

    def via(x, y):
        box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def mcon(x, y):
        box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    # VERTICAL PLAN
    monitor_bottom = 0.0
    band_top = monitor_bottom + UNIT_LENGTH + 2 * HEAD
    short_bottom = band_top - (QUARTER_LENGTH + 2 * HEAD)
    track_count = {channel: max(indices.values()) + 1 for channel, indices in TRACKS.items()}
    channel_base = {3: short_bottom - 0.8 - TRACK_PITCH * (track_count[3] - 1)}
    channel_base[2] = band_top + 0.8
    row_b_bottom = channel_base[2] + TRACK_PITCH * (track_count[2] - 1) + 0.8
    row_b_top = row_b_bottom + UNIT_LENGTH + 2 * HEAD
    channel_base[1] = row_b_top + 0.8
    row_a_bottom = channel_base[1] + TRACK_PITCH * (track_count[1] - 1) + 0.8
    row_a_top = row_a_bottom + UNIT_LENGTH + 2 * HEAD
    channel_base[0] = row_a_top + 0.8
    pad_bottom = channel_base[0] + TRACK_PITCH * (track_count[0] - 1) + 0.8

    def track_y(channel, net):
        return channel_base[channel] + TRACK_PITCH * TRACKS[channel][net]

    # HORIZONTAL PLAN
    def column(position):
        return (position + 1) * PITCH

    def gap_x(gap):
        return column(gap) + 1.0 + (PITCH - 1.0) / 2

    middle_tap = column(17) + 1.0 + 2.25
    monitor_left = column(17) + 1.0 + 5.0

    def monitor_column(position):
        return monitor_left + (position + 1) * MONITOR_PITCH

    # STRIPS
    strips = {}

    def strip(row, position, left, bottom, width, length):
        top = bottom + length + 2 * HEAD
        box(POLY, left, bottom, left + width, top)
        box(POLY_RESISTOR, left, bottom + HEAD, left + width, top - HEAD)
        if width > 0.5:
            slots = [(0.05, 0.24), (width - 0.24, width - 0.05)]
        else:
            slots = [(0.08, 0.27)]
        for end in (bottom, top - HEAD):
            for slot_left, slot_right in slots:
                box(LICON, left + slot_left, end + 0.08, left + slot_right, end + 2.08)
            box(LI1, left, end, left + width, end + HEAD)
        strips[(row, position)] = (left, bottom, width, top)

    for row, bottom in (("a", row_a_bottom), ("b", row_b_bottom)):
        for position in range(-1, 52):
            strip(row, position, column(position), bottom, 1.0, UNIT_LENGTH)
    for position in range(-1, 18):
        length = SHORT_LENGTHS[position] if 0 <= position < len(SHORT_LENGTHS) else SEGMENT_LENGTH
        strip("s", position, column(position), short_bottom, 1.0, length)
    for position in range(-1, 49):
        strip("m", position, monitor_column(position), monitor_bottom, MONITOR_WIDTH, UNIT_LENGTH)

    # IMPLANTS AND MARKERS
    def band(first, last):
        left = min(strips[key][0] for key in (first, last))
        right = max(strips[key][0] + strips[key][2] for key in (first, last))
        row = first[0]
        bottom = min(value[1] for key, value in strips.items() if key[0] == row)
        top = max(value[3] for key, value in strips.items() if key[0] == row)
        for layer, margin in ((RPM, 0.2), (PSDM, 0.2), (NPC, 0.1)):
            box(layer, left - margin, bottom - margin, right + margin, top + margin)

    band(("a", -1), ("a", 51))
    band(("b", -1), ("b", 51))
    band(("s", -1), ("s", 17))
    band(("m", -1), ("m", 48))

    # HEAD STRAPS
    def head_range(row, position, side):
        left, bottom, width, top = strips[(row, position)]
        return (bottom, bottom + HEAD) if side == "bottom" else (top - HEAD, top)

    def strap(row, first, second, side):
        left = min(strips[(row, first)][0], strips[(row, second)][0])
        right = max(strips[(row, key)][0] + strips[(row, key)][2] for key in (first, second))
        low, high = head_range(row, first, side)
        box(LI1, left, low, right, high)

    for row, order, entry in MAIN_GROUPS + SHORT_GROUPS + MONITOR_GROUPS:
        side = entry
        for first, second in zip(order, order[1:]):
            side = opposite(side)
            strap(row, first, second, side)

    # SUBSTRATE TAPS
    tap_bottom = monitor_bottom
    tap_top = row_a_top
    taps = {
        "left": (column(-1) - 2.0, tap_bottom, tap_top),
        "right": (column(51) + 1.0 + 1.5, tap_bottom, tap_top),
        "middle": (middle_tap, monitor_bottom, band_top),
    }
    tap_centre = {}
    for name, (left, bottom, top) in taps.items():
        box(TAP, left, bottom, left + 0.5, top)
        box(PSDM, left - 0.125, bottom - 0.125, left + 0.625, top + 0.125)
        box(LI1, left + 0.085, bottom, left + 0.415, top)
        box(MET1, left + 0.05, bottom, left + 0.45, top)
        y = bottom + 0.3
        while y < top - 0.3:
            box(LICON, left + 0.165, y - 0.085, left + 0.335, y + 0.085)
            mcon(left + 0.25, y)
            y += 1.0
        tap_centre[name] = left + 0.25

    # dummies tie to the nearest tap at both heads
    def tie(row, positions, tap):
        for side in ("top", "bottom"):
            low, high = head_range(row, positions[0], side)
            edges = [strips[(row, position)][0] for position in positions]
            edges += [strips[(row, position)][0] + strips[(row, position)][2] for position in positions]
            edges += [taps[tap][0] + 0.085, taps[tap][0] + 0.415]
            box(LI1, min(edges), low, max(edges), high)

    tie("a", [-1], "left")
    tie("a", [51], "right")
    tie("b", [-1, 0], "left")
    tie("b", [50, 51], "right")
    tie("s", [-1], "left")
    tie("s", [17], "middle")
    tie("m", [-1], "middle")
    tie("m", [48], "right")

    # STUBS
    spans = {}

    def extend(channel, net, x):
        low, high = spans.get((channel, net), (x, x))
        spans[(channel, net)] = (min(low, x), max(high, x))

    for net, heads in NETS.items():
        for row, position, side in heads:
            left, bottom, width, top = strips[(row, position)]
            centre = left + width / 2
            if row != "m":
                centre += STUB_OFFSET if side == "top" else -STUB_OFFSET
            channel = CHANNEL_OF_SIDE[(row, side)]
            y_track = track_y(channel, net)
            y_contact = top - 0.5 if side == "top" else bottom + 0.5
            mcon(centre, y_contact)
            low = min(y_contact - 0.145, y_track - 0.16)
            high = max(y_contact + 0.145, y_track + 0.16)
            box(MET1, centre - WIRE / 2, low, centre + WIRE / 2, high)
            via(centre, y_track)
            extend(channel, net, centre)

    # RISERS AND PADS
    ports = {}
    pad_y = pad_bottom + PAD / 2
    risers = {net: gap_x(gap) for net, gap in PAD_GAPS.items()}
    risers["vss"] = tap_centre["left"]
    for net, x in risers.items():
        channels = [channel for channel, indices in TRACKS.items() if net in indices]
        low = min(track_y(channel, net) for channel in channels) if net != "vss" else tap_bottom
        box(MET1, x - WIRE / 2, low - 0.16, x + WIRE / 2, pad_y + 0.16)
        for channel in channels:
            via(x, track_y(channel, net))
            extend(channel, net, x)
        via(x, pad_y)
        box(MET2, x - PAD / 2, pad_bottom, x + PAD / 2, pad_bottom + PAD)
        ports[net] = [db.DBox(x - PAD / 2, pad_bottom, x + PAD / 2, pad_bottom + PAD)]

    # vss tracks run from tap to tap
    for channel in (1, 2):
        for tap in ("left", "right"):
            extend(channel, "vss", tap_centre[tap])
            via(tap_centre[tap], track_y(channel, "vss"))
    box(MET1, tap_centre["middle"] - 0.2, band_top - 0.3, tap_centre["middle"] + 0.2, track_y(2, "vss") + 0.16)
    extend(2, "vss", tap_centre["middle"])
    via(tap_centre["middle"], track_y(2, "vss"))

    # TRACKS
    for channel, indices in TRACKS.items():
        occupied = {}
        for net, index in indices.items():
            low, high = spans[(channel, net)]
            for other_low, other_high in occupied.get(index, []):
                assert high + 0.5 < other_low or other_high + 0.5 < low, (channel, net)
            occupied.setdefault(index, []).append((low, high))
            y = track_y(channel, net)
            box(MET2, low - 0.16, y - WIRE / 2, high + 0.16, y + WIRE / 2)

    # ORIGIN AT LOWER LEFT
    frame = cell.dbbox()
    shift = db.DVector(-frame.left, -frame.bottom)
    cell.transform(db.DTrans(shift))
    ports = {net: [pad.moved(shift) for pad in pads] for net, pads in ports.items()}
    return cell, ports

