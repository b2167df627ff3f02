import os
import sys
from pathlib import Path
import klayout.db as db
from drawing import (TAP, PSDM, LICON, LI, MCON, MET1, MET2, MET3, MET4, CAPM, VIA3, TEXT, SUBSTRATE_TEXT, box,
                     label, via1, via2, via3)
import core_nmos
import core_pmos
import core_pnp
import core_resistors

PORTS = ("vreg vss vref ve1 ve2 r1_top p2mon t1 vpre ptat_gate preset code3 code2 code1 code0 ibias_prereg "
         "ibias_testbuf bufoff amp_ptat gain_ptat amp_ctat gain_ctat").split()

# PLACEMENT
# Part, lower-left corner, mirrored top to bottom
PARTS = [
    (core_nmos, 0.0, 0.0, False),
    (core_pnp, 4.0, 81.0, False),
    (core_pmos, 65.0, 80.0, False),
    (core_resistors, 273.0, 80.0, True),
]

# CAPACITORS
# Net of the top plate, width, length, lower-left corner; every bottom plate is on vss.
CAPACITORS = [
    ("comp_ptat", 40.0, 40.0, 11.0, -45.0),
    ("comp_ctat", 60.0, 60.0, 59.0, -65.0),
]

# TRACKS
# Each net that joins parts runs on one met4 track of the band; met3 drops reach its pads.
BAND = 26.0
TRACK_PITCH = 1.2
TRACK_ORDER = [
    "vss", "gain_ptat", "replica_feed", "vreg", "gain_ctat", "code3", "amp_ptat", "code2", "amp_ctat", "code1",
    "ptat_gate", "code0", "ctat_gate", "bufoff", "r1_top", "preset", "replica_ctat_low", "r2_top", "ibias_prereg", "ve1",
    "ibias_testbuf", "comp_ptat", "vpre", "comp_ctat", "p2mon", "mirror_ptat", "s8", "mirror_ctat",
    "s4", "degenerate", "s2", "square", "s1", "square_ptat", "t1", "flat_node", "sink_prereg",
    "sink_testbuf", "replica_ctat", "replica_ctat_source",
    "preset_master", "vref", "ve2",
]


def capacitor(cell, net, width, length, x, y):
    """MIM with its plates brought out to met3 landings for the drops."""
    box(cell, MET3, x - 0.5, y - 0.5, x + width + 0.5, y + length + 0.5)
    box(cell, CAPM, x, y, x + width, y + length)
    box(cell, MET4, x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    columns, rows = int((width - 0.8) / 0.8), int((length - 0.8) / 0.8)
    for i in range(columns):
        for j in range(rows):
            cx = x + (width - (columns - 1) * 0.8) / 2 + i * 0.8
            cy = y + (length - (rows - 1) * 0.8) / 2 + j * 0.8
            box(cell, VIA3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)

    # top plate out to the right, onto a met3 landing clear of the bottom plate
    middle = y + length / 2
    box(cell, MET4, x + width - 1.0, middle - 0.4, x + width + 3.0, middle + 0.4)
    box(cell, MET3, x + width + 2.0, middle - 0.4, x + width + 3.0, middle + 0.4)
    via3(cell, x + width + 2.5, middle)

    # bottom plate tab to the left
    box(cell, MET3, x - 3.0, middle - 0.4, x - 0.5, middle + 0.4)
    return {net: [db.DBox(x + width + 2.0, middle - 0.4, x + width + 3.0, middle + 0.4)],
            "vss": [db.DBox(x - 3.0, middle - 0.4, x - 2.0, middle + 0.4)]}


def guard_ring(cell, inner):
    """p-tap ring on vss around the whole core, strapped in li1 and met1."""
    outer = inner.enlarged(0.41, 0.41)
    sides = [db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             db.DBox(outer.left, inner.top, outer.right, outer.top),
             db.DBox(outer.left, outer.bottom, inner.left, outer.top),
             db.DBox(inner.right, outer.bottom, outer.right, outer.top)]
    for side in sides:
        box(cell, TAP, side.left, side.bottom, side.right, side.top)
        box(cell, PSDM, side.left - 0.125, side.bottom - 0.125, side.right + 0.125, side.top + 0.125)
        box(cell, LI, side.left, side.bottom, side.right, side.top)
        box(cell, MET1, side.left, side.bottom, side.right, side.top)
        horizontal = side.width() > side.height()
        length = side.width() if horizontal else side.height()
        for step in range(int((length - 2.0) / 1.0)):
            offset = (0.5 if horizontal else 1.5) + step * 1.0
            x = side.left + offset if horizontal else side.center().x
            y = side.center().y if horizontal else side.bottom + offset
            box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    x, y = outer.left + 0.205, BAND - 1.0
    via1(cell, x, y)
    box(cell, MET2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    return db.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def runs(pads):
    """met3 drops as (net, x, low, high, layer, pad), from every pad to its net's track."""
    found = []
    for net, places in pads.items():
        if net not in TRACK_ORDER:
            continue
        track = BAND + TRACK_ORDER.index(net) * TRACK_PITCH
        for layer, pad in places:
            x, y = pad.center().x, pad.center().y
            found.append((net, x, min(y, track), max(y, track), layer, pad))
    return found


def collisions(found):
    clashes = []
    for i, (net, x, low, high, _, _) in enumerate(found):
        for other, x2, low2, high2, _, _ in found[i + 1:]:
            near = abs(x - x2) < 0.8 and (other != net or abs(x - x2) > 0.001)
            if near and low < high2 + 0.4 and low2 < high + 0.4:
                clashes.append((net, other, x, x2))
    return clashes


def drops(cell, pads):
    found = runs(pads)
    for net, other, x, x2 in collisions(found):
        raise SystemExit(f"drops of {net} and {other} collide at x {x:.2f}, {x2:.2f}")
    for net, x, low, high, layer, pad in found:
        if layer == MET2:
            via2(cell, x, pad.center().y)
        box(cell, MET3, x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        via3(cell, x, BAND + TRACK_ORDER.index(net) * TRACK_PITCH)


def tracks(cell, pads):
    ends = {}
    for net, places in pads.items():
        if net in TRACK_ORDER:
            xs = [pad.center().x for _, pad in places]
            ends[net] = (min(xs), max(xs))
    for net, (left, right) in ends.items():
        y = BAND + TRACK_ORDER.index(net) * TRACK_PITCH
        box(cell, MET4, left - 0.6, y - 0.2, right + 0.6, y + 0.2)
    return ends


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("arlumo_core")
    pads = {}

    # PARTS
    for part, x, y, mirrored in PARTS:
        cell, ports = part.draw(layout)
        if mirrored:
            place = db.DTrans(db.DTrans.M0, db.DVector(x, y + cell.dbbox().top))
        else:
            place = db.DTrans(db.DVector(x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), place))
        for net, boxes in ports.items():
            pads.setdefault(net, []).extend((MET2, place * pad) for pad in boxes)

    # CAPACITORS
    for net, width, length, x, y in CAPACITORS:
        for name, places in capacitor(top, net, width, length, x, y).items():
            pads.setdefault(name, []).extend((MET3, place) for place in places)

    # GUARD RING
    pads["vss"].append((MET2, guard_ring(top, top.dbbox().enlarged(4.0, 4.0))))

    # WIRES
    drops(top, pads)
    ends = tracks(top, pads)

    # PORT LABELS
    for net in PORTS:
        if net in ends:
            label(top, TEXT[MET4], net, ends[net][0], BAND + TRACK_ORDER.index(net) * TRACK_PITCH)
    label(top, SUBSTRATE_TEXT, "vss", ends["vss"][0], BAND)
    return layout, top


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 600)


if __name__ == "__main__":
    gds = Path(sys.argv[1])
    layout, top = draw()
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    if len(sys.argv) > 2:
        picture(gds, Path(sys.argv[2]))
