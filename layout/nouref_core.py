# ==============================================================================
# nouref_core.py: NOUREF core and error amplifier layout
# ==============================================================================

import os
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "nouref_core.gds"
KIT_GDS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"
PNP = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"
PORTS = ["VDD", "VSS", "EAOUT", "GATE", "IOUT", "PB", "RESUME", "PD", "SLOPE4", "SLOPE3", "SLOPE2", "SLOPE1", "SLOPE0"]

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20), "rpoly": (66, 13),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20), "via1":  (68, 44),
    "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20), "via3":  (70, 44), "met4":  (71, 20),
    "capm":  (89, 44), "urpm":  (79, 20), "nsdm":  (93, 44), "psdm":  (94, 20), "npc":   (95, 20),
    "lvtn":  (125, 44),
}
LABEL = (70, 5)

# Implants of neighbouring devices are closed over gaps below their spacing rule
CLOSED = {"nsdm": 0.2, "psdm": 0.2, "lvtn": 0.2}

# ------------------------------------------------------------------------------
# Devices, as in ip/nouref_core.spice and ip/nouref_ea.spice
# ------------------------------------------------------------------------------

N, P, PLVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

#          name     model  w    l    drain    gate     source
BIAS   = [("dummy", N,     4,   8,   "VSS",   "VSS",   "VSS"),
          ("mnb1",  N,     4,   8,   "NB",    "NB",    "VSS"),
          ("mnb2",  N,     4,   8,   "NB",    "NB",    "VSS"),
          ("mnb3",  N,     4,   8,   "NB",    "NB",    "VSS"),
          ("mnp",   N,     4,   8,   "PB",    "NB",    "VSS"),
          ("dummy", N,     4,   8,   "VSS",   "VSS",   "VSS"),
          ("mn2a",  N,     4,   8,   "EAOUT", "NB",    "VSS"),
          ("mn2b",  N,     4,   8,   "EAOUT", "NB",    "VSS"),
          ("mn2c",  N,     4,   8,   "EAOUT", "NB",    "VSS"),
          ("mn2d",  N,     4,   8,   "EAOUT", "NB",    "VSS"),
          ("dummy", N,     4,   8,   "VSS",   "VSS",   "VSS")]

# NB fingers that act only at power-up: PB's boost and the EA's copy of xmn2,
# then the replica folding side that sets the EA's tail
BOOST  = [("dummy", N,     4,   8,   "VSS",   "VSS",   "VSS"),
          ("mdn",   N,     4,   8,   "det",   "NB",    "VSS"),
          ("mcd",   N,     4,   4,   "VSS",   "det",   "VSS"),
          ("mbka",  N,     4,   8,   "boost", "NB",    "VSS"),
          ("mbkb",  N,     4,   8,   "boost", "NB",    "VSS"),
          ("mbkc",  N,     4,   8,   "boost", "NB",    "VSS"),
          ("mbkd",  N,     4,   8,   "boost", "NB",    "VSS"),
          ("mrna",  N,     4,   8,   "rep",   "NB",    "VSS"),
          ("mrnb",  N,     4,   8,   "rep",   "NB",    "VSS"),
          ("mrnc",  N,     4,   8,   "rep",   "NB",    "VSS"),
          ("mrnd",  N,     4,   8,   "rep",   "NB",    "VSS"),
          ("mtsa",  N,     4,   8,   "stc",   "NS",    "stn"),
          ("mtsb",  N,     4,   8,   "stc",   "NS",    "stn"),
          ("dummy", N,     4,   8,   "VSS",   "VSS",   "VSS"),
          ("miva",  N,     0.42, 1,  "detb",  "det",   "VSS"),
          ("mbsw",  N,     1,   1,   "PB",    "detb",  "boost"),
          ("mtca",  N,     8,   2,   "PT",    "NC",    "stc"),
          ("mtcb",  N,     8,   2,   "PT",    "NC",    "stc"),
          ("mtcc",  N,     8,   2,   "PT",    "NC",    "stc"),
          ("mtcd",  N,     8,   2,   "PT",    "NC",    "stc")]

# Sinks in the order S A B S B A S with their bias fingers (S). The cascodes
# follow as four 4/2 fingers a side in ABBA BAAB, so the row keeps the sinks'
# height.
CA     =  ("mca",   N,     4,   2,   "loada", "NC",    "folda")
CB     =  ("mcb",   N,     4,   2,   "first", "NC",    "foldb")
CD     =  ("dummy", N,     4,   2,   "VSS",   "VSS",   "VSS")
FOLD   = [("dummy", N,     4,   8,   "VSS",   "VSS",   "VSS"),
          ("mns1",  N,     4,   8,   "NS",    "NS",    "sns"),
          ("msa1",  N,     4,   8,   "folda", "NS",    "sa"),
          ("msb1",  N,     4,   8,   "foldb", "NS",    "sb"),
          ("mns2",  N,     4,   8,   "NS",    "NS",    "sns"),
          ("msb2",  N,     4,   8,   "foldb", "NS",    "sb"),
          ("msa2",  N,     4,   8,   "folda", "NS",    "sa"),
          ("mns3",  N,     4,   8,   "NS",    "NS",    "sns"),
          ("dummy", N,     4,   8,   "VSS",   "VSS",   "VSS"),
          CD, CA, CB, CB, CA, CB, CA, CA, CB, CD,
          ("mnc",   N,     1,   16,  "NC",    "NC",    "snc")]

MIRROR = [("dummy", PLVT,  4,   8,   "VDD",   "VDD",   "VDD"),
          ("m1a",   PLVT,  4,   8,   "VA",    "GATE",  "s1"),
          ("m2a",   PLVT,  4,   8,   "VB",    "GATE",  "s2"),
          ("dummy", PLVT,  4,   8,   "VDD",   "VDD",   "VDD"),
          ("m3",    PLVT,  4,   8,   "IOUT",  "GATE",  "s3"),
          ("m4",    PLVT,  4,   8,   "NB",    "GATE",  "s4"),
          ("m5",    PLVT,  4,   8,   "NS",    "GATE",  "s5"),
          ("dummy", PLVT,  4,   8,   "VDD",   "VDD",   "VDD"),
          ("m2b",   PLVT,  4,   8,   "VB",    "GATE",  "s2"),
          ("m1b",   PLVT,  4,   8,   "VA",    "GATE",  "s1"),
          ("dummy", PLVT,  4,   8,   "VDD",   "VDD",   "VDD"),
          ("mpb",   PLVT,  2,   2,   "PB",    "PB",    "VDD"),
          ("mcg",   P,     10,  10,  "VDD",   "GATE",  "VDD"),
          ("mdet",  PLVT,  4,   2,   "det",   "PB",    "VDD"),
          ("mhold", PLVT,  8,   0.5, "first", "RESUME", "rep"),
          ("mivb",  P,     1,   1,   "detb",  "det",   "VDD")]

LOAD   = [("mpc",   PLVT,  2,   2,   "NC",    "PB",    "VDD"),
          ("dummy", PLVT,  8,   8,   "VDD",   "VDD",   "VDD"),
          ("mla",   PLVT,  8,   8,   "loada", "loada", "VDD"),
          ("mlb",   PLVT,  8,   8,   "first", "loada", "VDD"),
          ("dummy", PLVT,  8,   8,   "VDD",   "VDD",   "VDD"),
          ("mp2a",  PLVT,  8,   8,   "EAOUT", "first", "VDD"),
          ("mp2b",  PLVT,  8,   8,   "EAOUT", "first", "VDD"),
          ("mp2c",  PLVT,  8,   8,   "EAOUT", "first", "VDD"),
          ("mp2d",  PLVT,  8,   8,   "EAOUT", "first", "VDD"),
          ("dummy", PLVT,  8,   8,   "VDD",   "VDD",   "VDD"),
          ("mrepa", PLVT,  8,   8,   "rep",   "rep",   "VDD"),
          ("mrepb", PLVT,  8,   8,   "rep",   "rep",   "VDD"),
          ("mrepc", PLVT,  8,   8,   "rep",   "rep",   "VDD"),
          ("mrepd", PLVT,  8,   8,   "rep",   "rep",   "VDD"),
          ("dummy", PLVT,  8,   8,   "VDD",   "VDD",   "VDD")]

# EA tail xmt and its diode xmtd, two 8/8 fingers each in ABBA
TAIL   = [("dummy", PLVT,  8,   8,   "VDD",   "VDD",   "VDD"),
          ("mta",   PLVT,  8,   8,   "tail",  "PT",    "st"),
          ("mtda",  PLVT,  8,   8,   "PT",    "PT",    "stp"),
          ("mtdb",  PLVT,  8,   8,   "PT",    "PT",    "stp"),
          ("mtb",   PLVT,  8,   8,   "tail",  "PT",    "st"),
          ("dummy", PLVT,  8,   8,   "VDD",   "VDD",   "VDD")]

# xmpn (A) and xmpp (B) as eight fingers each, common centroid ABBA BAAB BAAB ABBA
A      =  ("mpn",   PLVT,  20,  0.5, "folda", "VA",    "tail")
B      =  ("mpp",   PLVT,  20,  0.5, "foldb", "VB",    "tail")
D      =  ("dummy", PLVT,  20,  0.5, "tail",  "tail",  "tail")
PAIR   = [D, A, B, B, A, B, A, A, B, B, A, A, B, A, B, B, A, D]

# Slope switches of R1 (a) and R2 (b), six fingers each, and their bit
# drivers. A segment hangs between the net named by its size and the next.
# Each string's switches stand in chain order from its VSS end, so that one
# net joins the drains of a switch to the sources of the next.
FINGERS = 6
SWITCH = [("wa1",   N,     10,   0.15, "a1",     "s0_bar", "VSS"),
          ("wa2",   N,     10,   0.15, "a2",     "s1_bar", "a1"),
          ("wa4",   N,     10,   0.15, "a4",     "s2_bar", "a2"),
          ("wa8",   N,     10,   0.15, "a8",     "s3_bar", "a4"),
          ("wa16",  N,     10,   0.15, "a16",    "s4_buf", "a8"),
          ("wb1",   N,     10,   0.15, "b1",     "s0_bar", "VSS"),
          ("wb2",   N,     10,   0.15, "b2",     "s1_bar", "b1"),
          ("wb4",   N,     10,   0.15, "b4",     "s2_bar", "b2"),
          ("wb8",   N,     10,   0.15, "b8",     "s3_bar", "b4"),
          ("wb16",  N,     10,   0.15, "b16",    "s4_buf", "b8")]

# bit drivers, then the power-down driver and its switches
DRIVEN = [("mbn4",  N,     0.42, 1,    "s4_bar", "SLOPE4", "VSS"),
          ("mbn3",  N,     0.42, 1,    "s3_bar", "SLOPE3", "VSS"),
          ("mbn2",  N,     0.42, 1,    "s2_bar", "SLOPE2", "VSS"),
          ("mbn1",  N,     0.42, 1,    "s1_bar", "SLOPE1", "VSS"),
          ("mbn0",  N,     0.42, 1,    "s0_bar", "SLOPE0", "VSS"),
          ("mrn4",  N,     0.42, 1,    "s4_buf", "s4_bar", "VSS"),
          ("mrn3",  N,     0.42, 1,    "s3_buf", "s3_bar", "VSS"),
          ("mrn2",  N,     0.42, 1,    "s2_buf", "s2_bar", "VSS"),
          ("mrn1",  N,     0.42, 1,    "s1_buf", "s1_bar", "VSS"),
          ("mrn0",  N,     0.42, 1,    "s0_buf", "s0_bar", "VSS"),
          ("mbnpd", N,     0.42, 1,    "pd_bar", "PD",     "VSS"),
          ("mrnpd", N,     0.42, 1,    "pd_buf", "pd_bar", "VSS"),
          ("mpdn",  N,     0.42, 1,    "NB",     "pd_buf", "VSS"),
          ("mpds",  N,     0.42, 1,    "NS",     "pd_buf", "VSS"),
          ("mpdd",  N,     0.42, 1,    "det",    "pd_buf", "VSS"),
          ("mpdo",  N,     0.42, 1,    "IOUT",   "pd_buf", "VSS")]

DRIVEP = [("mbp4",  P,     1,    1,    "s4_bar", "SLOPE4", "VDD"),
          ("mbp3",  P,     1,    1,    "s3_bar", "SLOPE3", "VDD"),
          ("mbp2",  P,     1,    1,    "s2_bar", "SLOPE2", "VDD"),
          ("mbp1",  P,     1,    1,    "s1_bar", "SLOPE1", "VDD"),
          ("mbp0",  P,     1,    1,    "s0_bar", "SLOPE0", "VDD"),
          ("mrp4",  P,     1,    1,    "s4_buf", "s4_bar", "VDD"),
          ("mrp3",  P,     1,    1,    "s3_buf", "s3_bar", "VDD"),
          ("mrp2",  P,     1,    1,    "s2_buf", "s2_bar", "VDD"),
          ("mrp1",  P,     1,    1,    "s1_buf", "s1_bar", "VDD"),
          ("mrp0",  P,     1,    1,    "s0_buf", "s0_bar", "VDD"),
          ("mbppd", P,     1,    1,    "pd_bar", "PD",     "VDD"),
          ("mrppd", P,     1,    1,    "pd_buf", "pd_bar", "VDD"),
          ("mpdg",  P,     0.42, 1,    "GATE",   "pd_bar", "VDD"),
          ("mpdp",  P,     0.42, 1,    "PB",     "pd_bar", "VDD")]

# res_xhigh_po unit, its heads, and the pitches of the array
UNIT, HEAD, SLOT, ROW = 1.41, 2.16, 2.01, 6.33

MIM_SIZE, PB_MIM_SIZE, NODE_MIM_SIZE = 75.0, 32.0, 31.0

# Trunks in met3 on the left, one column per net
TRUNK_PITCH, TRUNKS = 0.8, 53

# R1's taps rise to their switches in met4 and R2's in met3, so the two sets
# cross freely. A switch path must stay under 2 % of a unit (about 28 ohm at ss,
# 125 C, resistors low), and the switch's channel alone takes about 19 ohm.
SLOPE_LAYER = {"R1": "met4", "R2": "met3"}
SLOPE_WIDTH, SLOPE_PITCH, SWITCH_GAP = 2.0, 2.5, 2.4
LOWER_BAR, UPPER_BAR = (0.25, 4.7), (5.3, 9.75)

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001


def nm(value):
    return int(round(value * 200)) * 5


class Block:
    """A cell, its stubs to the channels above and below, and its lines to the trunks."""

    def __init__(self, name):
        self.cell = LAYOUT.create_cell(name)
        self.shapes = defaultdict(db.Region)
        self.up, self.down, self.lines, self.risers = [], [], [], []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes[layer].insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, size):
        x, y = nm(x) / 1000, nm(y) / 1000
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def done(self):
        for name, region in self.shapes.items():
            if name in CLOSED:
                region = region.sized(nm(CLOSED[name])).sized(-nm(CLOSED[name]))
            self.cell.shapes(LAYOUT.layer(*LAYERS[name])).insert(region.merged())
        return self


def grid(block, layer, size, pitch, x0, y0, x1, y1):
    """Cuts of one size on a pitch, centred in the box that they may fill."""
    columns, rows = int((x1 - x0 - size) / pitch + 1e-6) + 1, int((y1 - y0 - size) / pitch + 1e-6) + 1
    left = (x0 + x1 - (columns - 1) * pitch) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch) / 2
    for i in range(columns):
        for j in range(rows):
            block.square(layer, left + i * pitch, bottom + j * pitch, size)


def stack(block, x0, y0, x1, y1, layer):
    """met2, met3 and, for a met4 riser, met4 over a met1 box, with cuts filling it."""
    grid(block, "via1", 0.15, 0.34, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09)
    block.box("met2", x0, y0, x1, y1)
    grid(block, "via2", 0.2, 0.4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    block.box("met3", x0, y0, x1, y1)
    if layer == "met4":
        grid(block, "via3", 0.2, 0.4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        block.box("met4", x0, y0, x1, y1)


def via1(block, x, y):
    block.square("via1", x, y, 0.15)
    block.square("met1", x, y, 0.32)
    block.square("met2", x, y, 0.32)


def via2(block, x, y):
    """The met2 landing stays inside a 0.32 track, so tracks 0.46 apart can pass it."""
    block.square("via2", x, y, 0.2)
    x, y = nm(x) / 1000, nm(y) / 1000
    block.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    block.square("met3", x, y, 0.38)


def via3(block, x, y):
    block.square("via3", x, y, 0.2)
    block.square("met3", x, y, 0.4)
    block.square("met4", x, y, 0.4)


def ring(block, x0, y0, x1, y1, tap, net, width=0.41):
    """Tap ring around the inner box, tied to net from its top-left corner."""
    implant = "psdm" if tap == "p" else "nsdm"
    for a, b, c, d in ((x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                       (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)):
        block.box("tap", a, b, c, d)
        block.box("li", a, b, c, d)
        block.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    middle = width / 2
    for i in range(int((x1 - x0 - 0.37) / 0.5) + 1):
        for y in (y0 - middle, y1 + middle):
            block.square("licon", x0 + 0.285 + i * 0.5, y, 0.17)
    for i in range(int((y1 - y0 - 0.37) / 0.5) + 1):
        for x in (x0 - middle, x1 + middle):
            block.square("licon", x, y0 + 0.285 + i * 0.5, 0.17)
    block.square("mcon", x0 - middle, y1 + middle, 0.17)
    block.box("met1", x0 - middle - 0.16, y1 + middle - 0.145, x0 - middle + 0.16, y1 + middle + 0.145)
    block.up.append((net, x0 - middle, y1 + middle - 0.145, "met1", 0.32))


def mos(block, x, model, w, l, drain, gate, source):
    """One finger from (x, 0): source left, drain right, gate contacted below."""
    length = 0.58 + l
    p = model.startswith("p")
    block.box("diff", x, 0, x + length, w)
    block.box("psdm" if p else "nsdm", x - 0.125, -0.125, x + length + 0.125, w + 0.125)
    if model.endswith("lvt"):
        block.box("lvtn", x - 0.18, -0.18, x + length + 0.18, w + 0.18)

    # gate and its contact head below the diffusion
    left, right, centre = x + 0.29, x + 0.29 + l, x + 0.29 + l / 2
    block.box("poly", left, -0.55, right, w + 0.13)

    # a gate narrower than its contact widens under it
    block.box("poly", min(left, centre - 0.135), -0.55, max(right, centre + 0.135), -0.22)
    count = int((l - 0.27) / 0.34) + 1
    start = centre - (0.17 + (count - 1) * 0.34) / 2
    end = start + 0.17 + (count - 1) * 0.34
    for i in range(count):
        block.box("licon", start + i * 0.34, -0.47, start + i * 0.34 + 0.17, -0.30)
    block.box("li", start - 0.08, -0.55, end + 0.08, -0.22)
    block.box("npc", start - 0.1, -0.57, end + 0.1, -0.2)
    block.box("mcon", centre - 0.085, -0.47, centre + 0.085, -0.30)
    block.box("met1", centre - 0.16, -0.53, centre + 0.16, -0.24)
    block.down.append((gate, centre, -0.24, "met1", 0.32))

    # source and drain columns, narrower stubs on a short channel for met1 spacing
    stub = min(0.32, l + 0.11)
    rows = int((w - 0.29) / 0.34) + 1
    bottom = (w - 0.17 - (rows - 1) * 0.34) / 2
    cuts = int((rows - 1) * 0.34 / 0.36) + 1
    first = (w - 0.17 - (cuts - 1) * 0.36) / 2
    for net, column in ((source, x + 0.145), (drain, x + length - 0.145)):
        for i in range(rows):
            block.box("licon", column - 0.085, bottom + i * 0.34, column + 0.085, bottom + i * 0.34 + 0.17)
        block.box("li", column - 0.085, bottom - 0.08, column + 0.085, w - bottom + 0.08)
        for i in range(cuts):
            block.box("mcon", column - 0.085, first + i * 0.36, column + 0.085, first + i * 0.36 + 0.17)
        block.up.append((net, column, first - 0.06, "met1", stub))
    return length


def resistor(block, x, y, contacted=True):
    """One res_xhigh_po unit from (x, y); a dummy has no metal on its heads."""
    block.box("poly", x, y, x + UNIT, y + 2 * HEAD + UNIT)
    block.box("rpoly", x, y + HEAD, x + UNIT, y + HEAD + UNIT)
    for head in (y, y + HEAD + UNIT):
        for offset in (0.255, 0.965):
            block.box("licon", x + offset, head + 0.08, x + offset + 0.19, head + HEAD - 0.08)
        block.box("li", x, head, x + UNIT, head + HEAD)
        if contacted:
            for i in range(3):
                for j in range(5):
                    block.square("mcon", x + UNIT / 2 + (i - 1) * 0.36, head + HEAD / 2 + (j - 2) * 0.36, 0.17)
            block.box("met1", x + 0.05, head + 0.05, x + UNIT - 0.05, head + HEAD - 0.05)


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

def snake(rows, count, first=1):
    units = []
    for index, row in enumerate(rows):
        slots = list(range(first, first + count))
        units += [(row, slot) for slot in (slots if index % 2 == 0 else slots[::-1])]
    return units


# R1 and R2 take rows in ABBA order on either side of R0 in row 6, so the
# three strings share one centroid. Each holds 214 units in six rows of 36
# slots, so its first row starts at slot 3. Their slope segments are the
# last 31 units, in the same slots of rows 12 and 11. The strings are
# flipped, so that with 183 units above the first tap all five taps of a
# string still fall on the lower band and rise to the switches from there.
# RS2 starts on its upper head to leave the lower band of row 13 to RS1. R0 ends in four
# units in parallel. The EA's sink strings and RS5, which feeds their bias
# line, continue rows 0 to 11 from slot 37, RSA and RSB again in ABBA order
# about row 6. RSN1 and RSN2 are xmns's string above and below the tap snc,
# and RSN1 fills row 6. RSN2 ends on the upper band of row 11 to leave the
# lower one to R2's taps. The EA's tail strings take the free slots above:
# RTN, the replica sink's, beside R1's last row and the mirror strings, and
# RT and RTP in the same slots of rows 16 and 17. RTN is flipped, so that
# its line to the trunks leaves on the upper band of row 12, clear of R1's
# tap risers.
#            name    from    to       units                                   jump column  flip
STRINGS = [("R1",   "VA",   "VSS",   snake((0, 3, 4, 8, 9, 12), 36)[2:],      0,           True),
           ("R2",   "VB",   "VSS",   snake((1, 2, 5, 7, 10, 11), 36)[2:],     1,           True),
           ("R0",   "VB",   "e2",    snake((6,), 29),                         0,           False),
           ("RS1",  "VDD",  "s1",    snake((13,), 16),                        0,           False),
           ("RS2",  "VDD",  "s2",    snake((13,), 16, 17),                    0,           True),
           ("RS3",  "VDD",  "s3",    snake((14,), 32),                        0,           False),
           ("RS4",  "VDD",  "s4",    snake((15,), 32),                        0,           False),
           ("RZ",   "zero", "EAOUT", snake((16,), 8),                         0,           False),
           ("RS5",  "VDD",  "s5",    snake((0, 1), 16, 37),                   3,           False),
           ("RSA",  "sa",   "VSS",   snake((2, 5, 7, 10), 16, 37),            2,           False),
           ("RSB",  "sb",   "VSS",   snake((3, 4, 8, 9), 16, 37),             3,           False),
           ("RSN1", "sns",  "snc",   snake((6,), 22, 30),                     0,           True),
           ("RSN2", "snc",  "VSS",   snake((11,), 16, 37),                    0,           True),
           ("RTN",  "stn",  "VSS",   snake((12, 13, 14, 15), 16, 37),         2,           True),
           ("RT",   "VDD",  "st",    snake((16,), 32, 17),                    0,           False),
           ("RTP",  "VDD",  "stp",   snake((17,), 32, 17),                    0,           False)]
PARALLEL = {"R0": 4}

# slope taps, by the units above them
TAPS = {"R1": {183: "a16", 199: "a8", 207: "a4", 211: "a2", 213: "a1"},
        "R2": {183: "b16", 199: "b8", 207: "b4", 211: "b2", 213: "b1"}}


def resistor_array():
    block = Block("nouref_core_resistors")
    rows = defaultdict(list)
    for _, _, _, units, _, _ in STRINGS:
        for row, slot in units:
            rows[row].append(slot)
    last_slot = max(max(slots) for slots in rows.values()) + 1
    right = last_slot * SLOT + UNIT
    top = max(rows) * ROW + 2 * HEAD + UNIT
    tracks = defaultdict(int)

    def head(row, slot, band):
        return slot * SLOT + UNIT / 2, row * ROW + (0 if band == "bottom" else HEAD + UNIT)

    def track(row, slot, band):
        x, y = head(row, slot, band)
        tracks[row, band] += 1
        assert tracks[row, band] <= 5, f"band {row} {band} is full"
        y += 0.16 + (tracks[row, band] - 1) * 0.46
        via1(block, x, y)
        return x, y

    def strap(row, slots, band):
        _, y = head(row, 0, band)
        block.box("met1", min(slots) * SLOT + 0.05, y + 0.05, max(slots) * SLOT + UNIT - 0.05, y + HEAD - 0.05)

    def jump(here, there, band, column):
        side = -2.4 - 0.8 * column if here[1] == 1 else right + 2.4 + 0.8 * column
        ends = [track(*end, band) for end in (here, there)]
        for x, y in ends:
            block.box("met2", x, y - 0.16, side, y + 0.16)
            via1(block, side, y)
        block.box("met1", side - 0.16, ends[0][1], side + 0.16, ends[1][1])

    def terminal(net, row, slot, band):
        x, y = track(row, slot, band)
        block.lines.append((net, x, y))
        return x, y

    # A tap rises from a whole head, R1's on the tap unit's own slot and R2's
    # on the slot beside it, so R2's risers pass R1's heads.
    def riser(net, row, slot, band, layer):
        x, y = head(row, slot, band)
        stack(block, x - UNIT / 2 + 0.05, y + 0.05, x + UNIT / 2 - 0.05, y + HEAD - 0.05, layer)
        block.risers.append((net, layer, x, y + HEAD - 0.05))

    # The VSS end shares its band with lines to the trunks, so its cuts stay
    # on its own track, and met3 takes it to a VSS riser left of the array.
    def return_path(x, y, band_y, layer):
        left, right = -SLOPE_WIDTH, x + UNIT / 2 - 0.05
        block.box("met2", x - UNIT / 2 + 0.05, y - 0.16, right, y + 0.16)
        grid(block, "via1", 0.15, 0.34, x - 0.57, y - 0.075, x + 0.57, y + 0.075)
        grid(block, "via2", 0.2, 0.4, x - 0.57, y - 0.1, x + 0.57, y + 0.1)
        block.box("met3", left, band_y + 0.05, right, band_y + HEAD - 0.05)
        if layer == "met4":
            grid(block, "via3", 0.2, 0.4, left + 0.1, band_y + 0.15, -0.1, band_y + HEAD - 0.15)
            block.box("met4", left, band_y + 0.05, 0.0, band_y + HEAD - 0.05)
        block.risers.append(("VSS", layer, -SLOPE_WIDTH / 2, band_y + HEAD - 0.05))

    def band(k, flip):
        return "top" if (k % 2 == 0) != flip else "bottom"

    other = {"top": "bottom", "bottom": "top"}
    for name, start, finish, units, column, flip in STRINGS:
        for row, slot in units:
            resistor(block, slot * SLOT, row * ROW)
        group = PARALLEL.get(name, 1)
        elements = [[unit] for unit in units[:len(units) - group]] + [units[len(units) - group:]]
        for k in range(len(elements) - 1):
            here, there = elements[k], elements[k + 1]
            if here[0][0] == there[0][0]:
                strap(here[0][0], [slot for _, slot in here + there], band(k, flip))
            else:
                jump(here[-1], there[0], band(k, flip), column)
        end = other[band(len(elements) - 2, flip)]
        if group > 1:
            strap(elements[-1][0][0], [slot for _, slot in elements[-1]], end)
        terminal(start, *elements[0][0], other[band(0, flip)])
        x, y = terminal(finish, *elements[-1][-1], end)
        if name in SLOPE_LAYER:
            layer = SLOPE_LAYER[name]
            return_path(x, y, head(*elements[-1][-1], end)[1], layer)
            for above, net in TAPS[name].items():
                row, slot = elements[above if layer == "met4" else above - 1][0]
                riser(net, row, slot, band(above - 1, flip), layer)

    # end dummies, heads tied to the ring
    for row, slots in rows.items():
        for slot, edge in ((min(slots) - 1, -1.41), (max(slots) + 1, right + 1.41)):
            resistor(block, slot * SLOT, row * ROW, contacted=False)
            for band_y in (row * ROW, row * ROW + HEAD + UNIT):
                block.box("li", slot * SLOT + UNIT / 2, band_y, edge, band_y + HEAD)

    block.box("urpm", -0.2, -0.2, right + 0.2, top + 0.2)
    block.box("psdm", -0.11, -0.11, right + 0.11, top + 0.11)
    block.box("npc", -0.095, -0.095, right + 0.095, top + 0.095)
    ring(block, -1.0, -1.0, right + 1.0, top + 1.0, "p", "VSS")
    return block.done()


# ------------------------------------------------------------------------------
# Bipolar array: Q1 centred among eight Q2, sixteen dummies around
# ------------------------------------------------------------------------------

PITCH = 4.1
Q2 = [(1, 1), (2, 1), (3, 1), (1, 2), (3, 2), (1, 3), (2, 3), (3, 3)]


def bipolar_array():
    block = Block("nouref_core_bipolars")
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    unit = LAYOUT.create_cell(PNP)
    unit.copy_tree(kit.cell(PNP))
    size = 4 * PITCH + 3.98

    # units, base and collector contacts, VSS strips, dummy emitters
    for column in range(5):
        for row in range(5):
            x, y = column * PITCH, row * PITCH
            block.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            for i in range(5):
                block.box("mcon", x + 2.77, y + 1.3 + i * 0.36, x + 2.94, y + 1.47 + i * 0.36)
                block.box("mcon", x + 3.515, y + 1.3 + i * 0.36, x + 3.685, y + 1.47 + i * 0.36)
            if (column, row) not in Q2 and (column, row) != (2, 2):
                block.box("met1", x + 2.4, y + 1.85, x + 2.75, y + 2.13)
        block.box("met1", column * PITCH + 2.74, 1.24, column * PITCH + 3.715, size)
        block.up.append(("VSS", column * PITCH + 3.23, size, "met1", 0.97))
        if column < 4:
            block.box("psdm", column * PITCH + 3.98, 0, column * PITCH + PITCH, size)
            block.box("psdm", 0, column * PITCH + 3.98, size, column * PITCH + PITCH)

    # e2 square between the inner and outer units, one strap per Q2
    inner, outer = PITCH - 0.06, 4 * PITCH - 0.06
    for a, b, c, d in ((inner, inner, outer, inner), (inner, outer, outer, outer),
                       (inner, inner, inner, outer), (outer, inner, outer, outer)):
        block.box("met2", a - 0.2, b - 0.2, c + 0.2, d + 0.2)
    for column, row in Q2:
        x, y = column * PITCH + 1.99, row * PITCH + 1.99
        via1(block, x, y)
        if column != 2:
            block.box("met2", x, y - 0.2, inner if column == 1 else outer, y + 0.2)
        else:
            block.box("met2", x - 0.2, y, x + 0.2, inner if row == 1 else outer)
    exit_x = 2 * PITCH + 4.695
    via1(block, exit_x, outer)
    block.up.append(("e2", exit_x, outer, "met1", 0.32))

    # Q1 emitter in met3 over the square
    centre = 2 * PITCH + 1.99
    via1(block, centre, centre)
    via2(block, centre, centre)
    block.up.append(("VA", centre, centre, "met3", 0.4))

    ring(block, -1.0, -1.0, size + 1.0, size + 1.0, "p", "VSS")
    ring(block, -3.9, -3.9, size + 3.9, size + 3.9, "n", "VDD")
    for a, b, c, d in ((-4.71, -4.71, size + 4.71, -3.5), (-4.71, size + 3.5, size + 4.71, size + 4.71),
                       (-4.71, -4.71, -3.5, size + 4.71), (size + 3.5, -4.71, size + 4.71, size + 4.71)):
        block.box("nwell", a, b, c, d)
    return block.done()


# ------------------------------------------------------------------------------
# Transistor rows and the Miller capacitor
# ------------------------------------------------------------------------------

def mos_row(name, devices, body, well=False):
    block = Block(name)
    x, gap = 0.0, 0.8
    for index, (_, model, w, l, drain, gate, source) in enumerate(devices):
        # a regular-Vt finger stands 1.5 um clear of the lvtn beside it
        if index and model != devices[index - 1][1]:
            x += 0.7
        x += mos(block, x, model, w, l, drain, gate, source) + gap
    height = max(device[2] for device in devices)
    left, bottom, right, top = -0.79, -1.2, x - gap + 0.79, height + 0.79
    ring(block, left, bottom, right, top, "n" if well else "p", body)
    if well:
        margin = 0.41 + 0.4
        block.box("nwell", left - margin, bottom - margin, right + margin, top + margin)
    return block.done()


def slope_row():
    """Switches in chain order with wide gaps, then the bit drivers.

    Over each switch a met2 bar takes its sources (lower half) and one its
    drains (upper half). A string's nets step from one switch's drains
    through the gap to the next switch's sources on the string's own layer,
    and each reaches the bottom edge in a gap for its riser.
    """
    block = Block("nouref_core_slope")
    x, gap, spans = 0.0, 0.8, {}
    for name, model, w, l, drain, gate, source in SWITCH:
        start = x
        for _ in range(FINGERS):
            length = mos(block, x, model, w, l, drain, gate, source)
            for column, (low, high) in ((x + 0.145, LOWER_BAR), (x + length - 0.145, UPPER_BAR)):
                grid(block, "via1", 0.15, 0.5, column - 0.075, low + 0.1, column + 0.075, high - 0.1)
            x += length + gap
        spans[name] = (start, x - gap)
        for low, high in (LOWER_BAR, UPPER_BAR):
            block.box("met2", start, low, x - gap, high)
        x += SWITCH_GAP - gap
    for device in DRIVEN:
        x += mos(block, x, *device[1:]) + gap
    left, bottom, right, top = -0.79, -1.2, x - gap + 0.79, max(device[2] for device in SWITCH) + 0.79
    ring(block, left, bottom, right, top, "p", "VSS")
    edge = bottom - 0.41

    # steps of each string, from VSS to the 16-unit tap
    for string, layer in (("a", SLOPE_LAYER["R1"]), ("b", SLOPE_LAYER["R2"])):
        chain = [device for device in SWITCH if device[0][1] == string]
        nets = [chain[0][6]] + [device[4] for device in chain]
        for index, net in enumerate(nets):
            bars = []
            if index:
                start, end = spans[chain[index - 1][0]]
                bars.append((start + 0.4, UPPER_BAR[0], end, UPPER_BAR[1]))
                block.box(layer, end, edge, end + SWITCH_GAP, UPPER_BAR[1])
                landing = end + SWITCH_GAP / 2
            if index < len(chain):
                start, end = spans[chain[index][0]]
                bars.append((start, LOWER_BAR[0], end - 0.4, LOWER_BAR[1]))
                if not index:
                    block.box(layer, start, edge, end - 0.4, LOWER_BAR[0])
                    landing = start + SLOPE_WIDTH / 2 + 0.1
            for x0, y0, x1, y1 in bars:
                grid(block, "via2", 0.2, 0.4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
                block.box("met3", x0, y0, x1, y1)
                if layer == "met4":
                    grid(block, "via3", 0.2, 0.4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
                    block.box("met4", x0, y0, x1, y1)
            block.risers.append((net, layer, landing, edge))
    return block.done()


def mim(name, size, top, bottom):
    """cap_mim_m3_1: top on the top plate (capm, met4), bottom on the met3 plate."""
    block = Block(name)
    block.box("capm", 0, 0, size, size)
    block.box("met3", -0.2, -0.2, size + 0.2, size + 0.2)
    block.box("met4", 0.1, 0.1, size - 0.1, size - 0.1)
    count = int((size - 0.8) / 0.8) + 1
    for i in range(count):
        for j in range(count):
            block.box("via3", 0.3 + i * 0.8, 0.3 + j * 0.8, 0.5 + i * 0.8, 0.5 + j * 0.8)

    # bottom plate tab and top plate tab, each down to met1
    block.box("met3", 2.0, -3.0, 4.0, -0.2)
    via2(block, 3.0, -2.5)
    via1(block, 3.0, -2.5)
    block.down.append((bottom, 3.0, -2.5, "met1", 0.32))
    block.box("met4", size - 5.0, -4.5, size - 3.0, 0.1)
    block.box("met3", size - 5.2, -4.3, size - 2.8, -2.9)
    via3(block, size - 4.0, -3.6)
    via2(block, size - 4.0, -3.6)
    via1(block, size - 4.0, -3.6)
    block.down.append((top, size - 4.0, -3.6, "met1", 0.32))
    return block.done()


# ------------------------------------------------------------------------------
# Floorplan: tiers of blocks, channels between them, trunks on the left
# ------------------------------------------------------------------------------

def place(top, blocks, y, x0):
    """Place blocks side by side from y; a block with no falling stubs hangs from the tier's top."""
    height = max(block.cell.dbbox().height() for block in blocks)
    up, down, lines, x = [], [], [], x0
    for block in blocks:
        box = block.cell.dbbox()
        dx, dy = x - box.left, y - box.bottom + (0 if block.down else height - box.height())
        top.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(dx, dy)))
        up += [(net, sx + dx, sy + dy, layer, width) for net, sx, sy, layer, width in block.up]
        down += [(net, sx + dx, sy + dy, layer, width) for net, sx, sy, layer, width in block.down]
        lines += [(net, sx + dx, sy + dy) for net, sx, sy in block.lines]
        top.risers += [(net, layer, sx + dx, sy + dy) for net, layer, sx, sy in block.risers]
        x += box.width() + 3.0
    return y + height, up, down, lines


def stub(top, net, x, start, level, layer, width, tracks):
    top.box(layer, x - width / 2, start, x + width / 2, level + (0.16 if level > start else -0.16))
    (via2 if layer == "met3" else via1)(top, x, level)
    tracks.append((net, x, level))


def channel(top, stubs, y, tracks):
    """One track for each net of the stubs rising from the tier below; returns the y above them."""
    nets = sorted({net for net, *_ in stubs})
    levels = {net: y + 0.16 + k * 0.64 for k, net in enumerate(nets)}
    for net, x, start, layer, width in stubs:
        stub(top, net, x, start, levels[net], layer, width, tracks)
    return y + len(nets) * 0.64


def trunks(top, tracks):
    """Tracks in met2 run left to a met3 trunk where a net spans channels or is a port."""
    levels = defaultdict(lambda: defaultdict(list))
    for net, x, y in tracks:
        levels[net][round(y, 3)].append(x)
    trunked = sorted((net for net in levels if len(levels[net]) > 1 or net in PORTS),
                     key=lambda net: (net not in PORTS, net))
    assert len(trunked) <= TRUNKS, f"{len(trunked)} trunks do not fit in the bus"
    columns = {net: TRUNK_PITCH / 2 + index * TRUNK_PITCH for index, net in enumerate(trunked)}

    for net, rows in levels.items():
        for y, xs in rows.items():
            if net in columns:
                xs = xs + [columns[net]]
                via2(top, columns[net], y)
            top.box("met2", min(xs) - 0.2, y - 0.16, max(xs) + 0.2, y + 0.16)
    for net, column in columns.items():
        low, high = min(levels[net]) - 1.0, max(levels[net]) + 1.0
        top.box("met3", column - 0.2, low, column + 0.2, high)
        if net in PORTS:
            label = db.DText(net, db.DTrans(column, (low + high) / 2))
            top.cell.shapes(LAYOUT.layer(*LABEL)).insert(label)


def slope_wiring(top):
    """Each riser pair joined up, across, up; the jogs stack so that no two cross."""
    ends = defaultdict(list)
    for net, layer, x, y in top.risers:
        ends[layer, net].append((x, y))
    for layer in ("met3", "met4"):
        routes = [sorted(points, key=lambda point: point[1]) for (name, _), points in ends.items() if name == layer]
        assert all(len(points) == 2 for points in routes), f"{layer} risers come in pairs"
        rightward = sorted((route for route in routes if route[1][0] >= route[0][0]), key=lambda route: -route[0][0])
        leftward = sorted((route for route in routes if route[1][0] < route[0][0]), key=lambda route: route[0][0])
        base = max(low[1] for low, _ in routes) + SLOPE_PITCH
        half = SLOPE_WIDTH / 2
        for level, ((x0, y0), (x1, y1)) in enumerate(rightward + leftward):
            y = base + level * SLOPE_PITCH
            assert y + half + 0.3 < y1, f"{layer} jogs reach the switch row"
            top.box(layer, x0 - half, y0 - half, x0 + half, y + half)
            top.box(layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)
            top.box(layer, x1 - half, y - half, x1 + half, y1)


def main():
    top = Block("nouref_core")

    # The pair stands beside the capacitors because the fold tier has no room
    # left for it, and its drains reach the folding nodes over two long trunks.
    # The slope switches sit next to the array to keep the tap risers short,
    # and the drivers' PMOS moved up beside the bias row to leave them room.
    tiers = [[resistor_array(), bipolar_array()],
             [slope_row()],
             [mos_row("nouref_core_bias", BIAS, "VSS"),
              mos_row("nouref_core_slope_pmos", DRIVEP, "VDD", well=True)],
             [mos_row("nouref_core_boost", BOOST, "VSS")],
             [mos_row("nouref_core_fold", FOLD, "VSS")],
             [mos_row("nouref_core_mirror", MIRROR, "VDD", well=True)],
             [mos_row("nouref_core_load", LOAD, "VDD", well=True)],
             [mim("nouref_core_miller", MIM_SIZE, "first", "zero"),
              mim("nouref_core_pbcap", PB_MIM_SIZE, "PB", "VDD"),
              mos_row("nouref_core_pair", PAIR, "tail", well=True)],
             [mim("nouref_core_vacap", NODE_MIM_SIZE, "VA", "VSS"),
              mim("nouref_core_vbcap", NODE_MIM_SIZE, "VB", "VSS"),
              mos_row("nouref_core_tail", TAIL, "VDD", well=True)]]
    x0 = TRUNKS * TRUNK_PITCH + 3.0

    # tracks of the tier below, then of the tier above, in each channel
    tracks, rising, y = [], [], 0.0
    for index, tier in enumerate(tiers):
        if index:
            y = channel(top, rising, y + 0.8, tracks) + 0.3
        falling = sorted({net for block in tier for net, *_ in block.down})
        levels = {net: y + 0.16 + k * 0.64 for k, net in enumerate(falling)}
        y, rising, down, lines = place(top, tier, y + len(falling) * 0.64 + 0.8, x0)
        for net, x, start, layer, width in down:
            stub(top, net, x, start, levels[net], layer, width, tracks)
        tracks += lines
    channel(top, rising, y + 0.8, tracks)
    trunks(top, tracks)
    slope_wiring(top)
    top.done()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    LAYOUT.write(str(OUTPUT))


if __name__ == "__main__":
    main()
