import os
import klayout.db as db
from drawing import MET1, MET2, LI, box, mcon, via1

PITCH = 6.44  # shared collector rings
COLUMNS = 8
ROWS = 5
TRACKS = {"ve2": 2.3, "vpre": 3.35, "ve1": 4.4}  # emitter heights within a row


def emitters():
    # Q1 takes the centre pair of the 3 x 6 array, which a ring of dummies surrounds.
    net = {(row, column): "vss" for row in range(ROWS) for column in range(COLUMNS)}
    for row in range(1, 4):
        for column in range(1, 7):
            net[(row, column)] = "ve2"
    net[(2, 3)] = net[(2, 4)] = "ve1"
    net[(0, 3)] = "vpre"
    return net


def draw(layout):
    kit = db.Layout()
    kit.read(os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")
    unit = layout.create_cell("sky130_fd_pr__rf_pnp_05v5_W3p40L3p40")
    unit.copy_tree(kit.cell("sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"))
    cell = layout.create_cell("core_pnp")
    right = COLUMNS * PITCH + 0.26

    # UNITS
    for (row, column), net in emitters().items():
        x, y = column * PITCH, row * PITCH
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
        box(cell, LI, x + 0.3, y + 3.0, x + 1.2, y + 3.7)  # base to collector
        if net == "vss":
            box(cell, MET1, x + 3.1, y + 0.2, x + 3.6, y + 1.9)
            mcon(cell, x + 3.35, y + 0.38)
        else:
            via1(cell, x + 3.35, y + TRACKS[net])

    # EMITTER TRACKS
    for row in range(1, 4):
        y = row * PITCH + TRACKS["ve2"]
        box(cell, MET2, -2.0, y - 0.2, right - 1.0, y + 0.2)
    box(cell, MET2, -2.0, PITCH + TRACKS["ve2"] - 0.2, -1.4, 3 * PITCH + TRACKS["ve2"] + 0.2)
    y = 2 * PITCH + TRACKS["ve1"]
    box(cell, MET2, 1.0, y - 0.2, right + 1.6, y + 0.2)
    y = TRACKS["vpre"]
    box(cell, MET2, 1.0, y - 0.2, right + 3.6, y + 0.2)

    # SUBSTRATE TIE
    x, y = 3.35, 0.38
    box(cell, MET1, x - 0.3, y - 0.2, x + 0.3, y + 1.0)
    via1(cell, x, y + 0.7)
    box(cell, MET2, -4.0, y + 0.4, x + 0.3, y + 1.0)

    # PORT PADS
    ports = {
        "ve2": [db.DBox(-2.0, 2 * PITCH + 2.0, -1.4, 2 * PITCH + 2.6)],
        "ve1": [db.DBox(right + 1.0, 2 * PITCH + 4.1, right + 1.6, 2 * PITCH + 4.7)],
        "vpre": [db.DBox(right + 3.0, TRACKS["vpre"] - 0.3, right + 3.6, TRACKS["vpre"] + 0.3)],
        "vss": [db.DBox(-4.0, y + 0.4, -3.4, y + 1.0)],
    }
    for pads in ports.values():
        for pad in pads:
            box(cell, MET2, pad.left, pad.bottom, pad.right, pad.top)
    return cell, ports
