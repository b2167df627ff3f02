import klayout.db as db

# LAYERS
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
RESISTOR = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
LVTN = (125, 44)
HVTP = (78, 44)
HVI = (75, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), LI: (67, 5)}
SUBSTRATE_TEXT = (64, 59)


# SHAPES
def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# VIAS
def mcon(cell, x, y):
    box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box(cell, MET1, x - 0.145, y - 0.145, x + 0.145, y + 0.175)


def via1(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(cell, x, y):
    box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
