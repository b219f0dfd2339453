"""Word row and replica row, drawn with klayout.db: python3 layout/word_row.py OUTDIR."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# heights (um), the same in every cell so that neighbours abut
# A tile spans from the middle of its vss rail to the middle of its vdd rail, and alternate rows are
# mirrored, so that neighbours share the rail, its tap strip and the well or implant around it.
H = 5.2
Y_PTAP, Y_NTAP = 0.24, 4.87       # tap strips under the rails, the tile's edges
PITCH = Y_NTAP - Y_PTAP
Y_SL = 0.78                       # sl/slb gate contacts, energizer inputs
Y_B = 1.27                        # search chain and ml track
Y_WL = 1.96                       # wl track (vss in the replica)
Y_A = 2.45                        # storage nmos and access devices
Y_D, Y_DB = 2.95, 3.37            # cross-coupling gate contacts of d and db
Y_PRE = 2.95                      # replica: pre track, above its chargers and clear of the match line
Y_SLB_LOW = 3.42                  # xor: sl jumper under its pmos
Y_P = 3.91                        # storage pmos
Y_SLB_HIGH = 4.32                 # xor: slb jumper over its pmos
Y_PB = 4.12                       # pre_b gate contacts above the head's pmos
Y_PG = 4.45                       # replica: pmos gates to vdd
NWELL_BIT = 3.0                   # bottom of the bit cells' nwell
NWELL_HEAD = 1.82                 # bottom of the energizer's and head's nwell
Y_HN, Y_HP = 1.27, 2.75           # head: nmos and 0.42 um pmos rows
Y_HP0 = Y_HP - 0.21               # head: bottom of its pmos
Y_H1, Y_H2 = 1.76, 2.22           # head: gate contacts between its rows
MISS_Y = (0.9, 2.45, 4.0)         # met3 tracks of miss0..2 over the xor cells, far apart to cut their coupling

# columns of a bit cell (um)
C = (0.3, 1.0, 1.7, 2.4, 3.1)     # diffusion contacts c0..c4
G = (0.65, 1.35, 2.05, 2.75)      # gates g1..g4
XR = (3.66, 4.01, 4.36, 4.71, 5.06)  # xor pass section: c5 g5 c6 g6 c7
W_BIT, W_XOR, W_ENERGIZER, W_HEAD = 3.4, 5.4, 3.0, 7.3
DX = 0.05                         # energizer and head: their pmos 0.18 in from the nwell's edge
X_SPINE = {"active": 1.35, "vdd": 2.0, "pre_b": 3.0, "vss": 4.0}  # head's met2 spines, before DX
X_PRE = (0.5, 0.85, 1.2, 1.6)     # replica's pre inverter in its first energizer bit: vss/vdd, gate, pre, its mcon
X_SL, X_SLB = 1.2, 2.2            # nor cell's sl and slb lines
W_DATA = 0.64                     # nor cell's data devices, wider than its search devices


DRAWN = {}


def once(build):
    """Draw a cell once in a layout and hand back the same drawing after that."""
    def cached(layout, *args):
        # the layout is kept with its cells, so that its id is never handed to another
        _, cells = DRAWN.setdefault(id(layout), (layout, {}))
        key = (build.__name__, args)
        if key not in cells:
            cells[key] = build(layout, *args)
        return cells[key]
    cached.__name__ = build.__name__
    return cached


class Drawing:
    """One cell and the few shapes that make devices and wires."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.dx = 0.0  # shift of the devices and wires, not of rails and taps

    def box(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = min(x0, x1) + self.dx, max(x0, x1) + self.dx, min(y0, y1), max(y0, y1)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(name, x + self.dx, y))

    def place(self, child, x, y=0.0, mirrored=False):
        trans = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))

    # devices
    def diffusion(self, x0, x1, y, w):
        """Diffusion from contact x0 to contact x1 (or gate ends), w high, centred on y."""
        self.box("diff", x0 - 0.145, y - w / 2, x1 + 0.145, y + w / 2)

    def contact(self, x, y, w=0.42, li_down=None, li_up=None):
        """Licons in a column of diffusion w high, li over them, stretched to li_down/li_up."""
        count = max(1, int((w - 0.29) / 0.34 + 1e-9) + 1)
        first = y - (count - 1) * 0.34 / 2
        for n in range(count):
            self.square("licon", x, first + n * 0.34, 0.085)
        bottom, top = first - 0.165, first + (count - 1) * 0.34 + 0.165
        if li_down is not None:
            bottom = min(bottom, li_down - 0.085)
        if li_up is not None:
            top = max(top, li_up + 0.085)
        self.box("li", x - 0.085, bottom, x + 0.085, top)

    def gate(self, x, l, y0, y1):
        self.box("poly", x - l / 2, y0, x + l / 2, y1)

    def poly_contact(self, x, y):
        self.square("licon", x, y, 0.085)
        self.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.square("npc", x, y, 0.185)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.085)
        self.square("met1", x, y, 0.145)

    def via(self, x, y):
        self.square("via", x, y, 0.075)
        self.box("met1", x - 0.165, y - 0.13, x + 0.165, y + 0.13)
        self.box("met2", x - 0.13, y - 0.165, x + 0.13, y + 0.165)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.square("met3", x, y, 0.165)

    # wires
    def li(self, x0, y0, x1, y1):
        """A li1 wire 0.17 wide between two points on one axis."""
        self.wire("li", x0, y0, x1, y1, 0.085)

    def met1(self, x0, y0, x1, y1, half=0.145):
        self.wire("met1", x0, y0, x1, y1, half)

    def met2(self, x0, y0, x1, y1):
        self.wire("met2", x0, y0, x1, y1, 0.13)

    def met3(self, x0, y0, x1, y1):
        self.wire("met3", x0, y0, x1, y1, 0.15)

    def track(self, y, x0, x1, half=0.13):
        """A met1 track across a cell, ending flush with its sides so that it joins the neighbours'."""
        self.box("met1", x0, y - half, x1, y + half)

    def column(self, x):
        """A met2 line over the tile's whole pitch, so that stacked tiles join it."""
        self.box("met2", x - 0.13, Y_PTAP, x + 0.13, Y_NTAP)

    def wire(self, layer, x0, y0, x1, y1, half):
        if y0 == y1:
            self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            self.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)

    # wells, taps and rails
    def rails(self, width, nwell_bottom=None, nwell_right=None):
        """vss rail with a p-tap, and with an nwell a vdd rail over an n-tap, across the cell."""
        shift, self.dx = self.dx, 0.0
        self.draw_rails(width, nwell_bottom, nwell_right)
        self.dx = shift

    def draw_rails(self, width, nwell_bottom, nwell_right):
        # rails, taps and implants symmetric about the tile's edges, where a mirrored neighbour lays its own
        self.box("met1", 0, Y_PTAP - 0.24, width, Y_PTAP + 0.24)
        self.box("met1", 0, Y_NTAP - 0.24, width, Y_NTAP + 0.24)
        self.strip(width, Y_PTAP)
        self.box("psdm", 0, Y_PTAP - 0.27, width, Y_PTAP + 0.27)
        if nwell_bottom is None:
            self.box("nsdm", 0, Y_PTAP + 0.27, width, NWELL_BIT)
            return
        self.strip(width, Y_NTAP)
        self.box("nsdm", 0, Y_NTAP - 0.28, width, Y_NTAP + 0.28)
        self.box("psdm", 0, nwell_bottom, width, Y_NTAP - 0.28)
        self.box("nsdm", 0, Y_PTAP + 0.27, width, nwell_bottom)
        self.box("nwell", 0, NWELL_BIT, width, H)
        self.box("nwell", 0, nwell_bottom, nwell_right or width, H)

    def strip(self, width, y):
        """A tap 0.2 in from the cell's sides, so that it lies 0.18 inside an nwell that ends there."""
        self.box("tap", 0.2, y - 0.135, width - 0.2, y + 0.135)
        self.box("li", 0.2, y - 0.115, width - 0.2, y + 0.115)
        for n in range(int((width - 0.9) / 0.5 + 1e-9) + 1):
            self.square("licon", 0.45 + n * 0.5, y, 0.085)
            self.square("mcon", 0.45 + n * 0.5, y, 0.085)


# cells

def storage(cell, width):
    """The six devices of a bit: pmos row, cross-coupling, storage nmos and access devices, wl."""
    cell.rails(width, NWELL_BIT)
    # pmos: d | db | vdd | d | db, long pull-ups
    cell.diffusion(C[1], C[3], Y_P, 0.42)
    cell.contact(C[1], Y_P, li_down=Y_A)
    cell.contact(C[2], Y_P, li_up=Y_NTAP)
    cell.contact(C[3], Y_P, li_down=Y_A)
    # nmos: bl | wl | d | db | vss | d | db | wl | blb
    cell.diffusion(C[0], C[4], Y_A, 0.42)
    for x in (C[0], C[4]):
        cell.contact(x, Y_A)
        cell.mcon(x, Y_A)
        cell.via(x, Y_A)
    cell.contact(C[1], Y_A)
    cell.contact(C[2], Y_A, li_down=Y_PTAP)
    cell.contact(C[3], Y_A)
    for x in (G[0], G[3]):  # access gates down to the wl track
        cell.gate(x, 0.15, Y_WL, Y_A + 0.34)
        cell.poly_contact(x, Y_WL)
        cell.mcon(x, Y_WL)
    cell.track(Y_WL, 0, width, 0.145)
    # gates of d and db: 0.3 over the pmos, 0.15 below their contacts
    cell.gate(G[1], 0.3, Y_DB, Y_P + 0.34)
    cell.gate(G[2], 0.3, Y_D, Y_P + 0.34)
    cell.gate(G[1], 0.15, Y_A - 0.34, Y_DB)
    cell.gate(G[2], 0.15, Y_A - 0.34, Y_D)
    cell.poly_contact(G[1], Y_DB)
    cell.poly_contact(G[2], Y_D)
    cell.li(C[1], Y_D, G[2], Y_D)
    cell.li(C[3], Y_DB, G[1], Y_DB)
    for x, y, name in ((C[0], 2.3, "bl"), (C[4], 2.3, "blb")):
        cell.column(x)
        cell.text("met2", name, x, y)
    cell.text("met1", "vdd", 0.3, Y_NTAP)
    cell.text("met1", "vss", 0.3, Y_PTAP)
    cell.text("met1", "wl", 0.2, Y_WL)


@once
def nor_cell(layout):
    cell = Drawing(layout, "nor_cell")
    storage(cell, W_BIT)
    for x in (G[1], G[2]):
        cell.gate(x, 0.15, Y_B - 0.34, Y_A)
    # ml | sl | mid_1 | db | vss | d | mid_0 | slb | ml, the data devices W_DATA wide
    cell.diffusion(C[0], C[4], Y_B, 0.42)
    cell.box("diff", C[1] - 0.145, Y_B - 0.21, C[3] + 0.145, Y_B - 0.21 + W_DATA)
    for x in (C[0], C[4]):
        cell.contact(x, Y_B)
        cell.mcon(x, Y_B)
    cell.contact(C[2], Y_B - 0.21 + W_DATA / 2, W_DATA)
    cell.track(Y_B, 0, W_BIT)
    search_gates(cell)
    cell.text("met2", "sl", X_SL, 2.3)
    cell.text("met2", "slb", X_SLB, 2.3)
    cell.text("met1", "ml", 0.2, Y_B)
    return cell


def search_gates(cell):
    """Gates of the two search devices, each tied to its line on met2."""
    for x, line in ((G[0], X_SL), (G[3], X_SLB)):
        cell.gate(x, 0.15, Y_SL, Y_B + 0.34)
        cell.poly_contact(x, Y_SL)
        cell.mcon(x, Y_SL)
        cell.met1(x, Y_SL, line, Y_SL, 0.13)
        cell.via(line, Y_SL)
        cell.column(line)


def xor_pass(cell, shared_gates):
    """The four pass devices right of the storage: pmos slb | g5 | miss | g6 | sl, nmos sl | g5 | miss | g6 | slb."""
    c5, g5, c6, g6, c7 = XR
    cell.diffusion(c5, c7, Y_P, 0.42)
    cell.diffusion(c5, c7, Y_A, 0.42)
    cell.contact(c6, Y_P, li_down=Y_A)
    cell.contact(c6, Y_A)
    cell.contact(c5, Y_P, li_up=Y_SLB_HIGH)  # slb over the pmos to the slb line
    cell.mcon(c5, Y_SLB_HIGH)
    cell.met1(c5, Y_SLB_HIGH, c7, Y_SLB_HIGH, 0.13)
    cell.via(c7, Y_SLB_HIGH)
    cell.contact(c7, Y_P, li_down=Y_SLB_LOW)  # sl under the pmos to the sl line
    cell.mcon(c7, Y_SLB_LOW)
    cell.met1(c7, Y_SLB_LOW, c5, Y_SLB_LOW, 0.13)
    cell.via(c5, Y_SLB_LOW)
    for x in (c5, c7):
        cell.contact(x, Y_A)
        cell.mcon(x, Y_A)
        cell.via(x, Y_A)
    for x, name in ((c5, "sl"), (c7, "slb")):
        cell.column(x)
        cell.text("met2", name, x, 2.3)
    if shared_gates:  # db at g5 and d at g6, for both rows
        cell.gate(g5, 0.15, Y_A - 0.34, Y_P + 0.34)
        cell.gate(g6, 0.15, Y_A - 0.34, Y_P + 0.34)


@once
def xor_cell(layout):
    cell = Drawing(layout, "xor_cell")
    storage(cell, W_XOR)
    _, g5, c6, g6, _ = XR
    xor_pass(cell, True)
    cell.poly_contact(g5, Y_DB)
    cell.li(C[3], Y_DB, g5, Y_DB)  # db reaches g5 on li
    cell.poly_contact(g6, Y_D)
    cell.mcon(C[2], Y_D)  # d crosses the db strap on met1
    cell.met1(C[2], Y_D, g6, Y_D)
    cell.mcon(g6, Y_D)
    cell.mcon(c6, Y_A)
    cell.via(c6, Y_A)
    cell.text("met2", "miss", c6, Y_A)
    return cell


@once
def energizer(layout):
    """Three series pmos w=1.68 from vdd to en, three nmos from en to vss; inputs on met2 stubs."""
    cell = Drawing(layout, "energizer")
    cell.dx = DX
    # the nwell stops 0.34 short of the first xor cell's nmos
    cell.rails(W_ENERGIZER, NWELL_HEAD, W_ENERGIZER - 0.2)
    x = (0.3, 0.65, 1.0, 1.35, 1.7, 2.05, 2.4)  # c0 g0 c1 g1 c2 g2 c3
    yp = 2.1 + 0.84
    cell.diffusion(x[0], x[6], yp, 1.68)
    cell.contact(x[0], yp, 1.68, li_up=Y_NTAP)
    cell.contact(x[6], yp, 1.68, li_down=Y_B)
    # nmos: vss | miss0 | en | miss1 | vss | miss2 | en
    cell.diffusion(x[0], x[6], Y_B, 0.42)
    cell.contact(x[0], Y_B, li_down=Y_PTAP)
    cell.contact(x[2], Y_B, li_up=Y_H1)
    cell.contact(x[4], Y_B, li_down=Y_PTAP)
    cell.contact(x[6], Y_B)
    cell.mcon(x[2], Y_H1)
    cell.mcon(x[6], Y_H1)
    cell.met1(0.145 - DX, Y_H1, x[6], Y_H1)  # en out to the head on the left
    cell.text("met1", "en", x[6], Y_H1)
    for n, xg in enumerate(x[1::2]):
        cell.gate(xg, 0.15, Y_SL, yp + 0.84 + 0.13)
        cell.poly_contact(xg, Y_SL)
        cell.mcon(xg, Y_SL)
        cell.via(xg, Y_SL)
        cell.text("met2", f"miss{n}", xg, Y_SL)
    cell.text("met1", "vdd", 0.3, Y_NTAP)
    cell.text("met1", "vss", 0.3, Y_PTAP)
    return cell


def energizer_gate(bit):
    return W_HEAD + DX + 0.65 + 0.7 * bit


@once
def row_head(layout):
    """Clamp nand and nmos, precharge pmos, keeper inverter and weak keeper: the row's left end."""
    cell = Drawing(layout, "row_head")
    cell.dx = DX
    cell.rails(W_HEAD, NWELL_HEAD)
    # clamp nand, x 0..2.0: pmos en_b | en | vdd | active | en_b, nmos en_b | en | clamp_s | active | vss
    cell.diffusion(0.3, 1.7, Y_HP, 0.42)
    cell.diffusion(0.3, 1.7, Y_HN, 0.42)
    cell.contact(0.3, Y_HN, li_up=Y_HP)
    cell.contact(0.3, Y_HP)
    cell.contact(1.0, Y_HP, li_up=Y_NTAP)
    cell.contact(1.7, Y_HP)
    cell.contact(1.7, Y_HN, li_down=Y_PTAP)
    for xg, y in ((0.65, Y_H1), (1.35, Y_H2)):
        cell.gate(xg, 0.15, Y_HN - 0.34, Y_HP + 0.34)
        cell.poly_contact(xg, y)
        cell.mcon(xg, y)
    cell.text("met1", "active", 1.35, Y_H2)
    cell.mcon(0.3, Y_HP)
    cell.mcon(1.7, Y_HP)
    # en from the energizer on the right to the nand and to both precharge sources
    cell.met1(0.65, Y_H1, W_HEAD - DX - 0.145, Y_H1)
    # precharge pmos, two fingers of 1.26, x 2..4.0: en | pre_b | ml | pre_b | en
    yp = Y_HP0 + 0.63
    cell.diffusion(2.3, 3.7, yp, 1.26)
    for xc in (2.3, 3.7):
        cell.contact(xc, yp, 1.26, li_down=Y_H1)
        cell.mcon(xc, Y_H1)
    cell.contact(3.0, yp, 1.26, li_down=Y_HN)
    cell.mcon(3.0, Y_HN)
    for xg in (2.65, 3.35):
        cell.gate(xg, 0.15, Y_HP0 - 0.13, Y_PB)
        cell.poly_contact(xg, Y_PB)
        cell.mcon(xg, Y_PB)
    cell.met1(2.65, Y_PB, 3.35, Y_PB)
    cell.text("met1", "pre_b", 2.65, Y_PB)
    # keeper, x 4.0..7.3: pmos ml_b | ml | vdd | ml_b (l=1) | ml, nmos ml_b | ml | vss | en_b | ml
    k = 4.0
    cell.diffusion(k + 0.3, k + 2.4, Y_HP, 0.42)
    cell.diffusion(k + 0.3, k + 2.4, Y_HN, 0.42)
    cell.contact(k + 0.3, Y_HN, li_up=Y_HP)
    cell.contact(k + 0.3, Y_HP)
    cell.contact(k + 1.0, Y_HP, li_up=Y_NTAP)
    cell.contact(k + 1.0, Y_HN, li_down=Y_PTAP)
    cell.contact(k + 2.4, Y_HN, li_up=Y_HP)
    cell.contact(k + 2.4, Y_HP)
    cell.mcon(k + 2.4, Y_HN)
    cell.gate(k + 0.65, 0.15, Y_HN - 0.34, Y_HP + 0.34)
    cell.poly_contact(k + 0.65, Y_H1)
    cell.li(k + 0.65, Y_H1, k + 2.4, Y_H1)  # ml to the inverter's gate
    cell.box("poly", k + 1.2, Y_H2 - 0.135, k + 2.2, Y_HP + 0.34)
    cell.poly_contact(k + 1.7, Y_H2)
    cell.li(k + 0.3, Y_H2, k + 1.7, Y_H2)  # ml_b to the keeper's gate
    cell.gate(k + 1.7, 0.15, Y_SL, Y_HN + 0.34)
    cell.poly_contact(k + 1.7, Y_SL)
    cell.mcon(k + 1.7, Y_SL)
    cell.via(k + 1.7, Y_SL)
    cell.met2(k + 1.7, Y_SL, k + 1.7, Y_HP)
    cell.via(k + 1.7, Y_HP)
    cell.met1(0.3, Y_HP, k + 1.7, Y_HP)  # en_b
    cell.track(Y_HN, 3.0, W_HEAD - DX)  # ml
    # spines on met2 over the pitch, joined by the rows above and below
    for name, x in X_SPINE.items():
        cell.column(x)
    cell.via(X_SPINE["active"], Y_H2)
    cell.via(X_SPINE["pre_b"], Y_PB)
    cell.via(X_SPINE["vdd"], Y_NTAP)
    cell.via(X_SPINE["vss"], Y_PTAP)
    return cell


def bit_line_stubs(cell):
    """Bit-line columns on vss, which the match line crosses as a word's crosses its idle bit lines.

    They stop 0.2 short of the tile's edges, so that word 15's bit lines end below them.
    """
    for x in (C[0], C[4]):
        cell.box("met2", x - 0.13, Y_PTAP + 0.2, x + 0.13, Y_NTAP - 0.2)
        cell.via(x, Y_WL)


@once
def rep_xor(layout, with_pre=False):
    """An energizer bit of the replica: its four pass devices, off, on sl and slb, and vss on the wl track.

    The first one also holds the replica's pre = not pre_b (pmos w=0.84, nmos w=0.42) where a
    word's bit has its storage.
    """
    cell = Drawing(layout, "rep_xor_pre" if with_pre else "rep_xor")
    cell.rails(W_XOR, NWELL_BIT)
    _, g5, c6, g6, _ = XR
    xor_pass(cell, False)
    cell.box("li", c6 - 0.085, Y_PTAP, c6 + 0.085, Y_A)  # the common node is vss
    for xg in (g5, g6):
        cell.gate(xg, 0.15, Y_P - 0.34, Y_PG)  # pmos gates to vdd
        cell.poly_contact(xg, Y_PG)
        cell.box("li", xg - 0.085, Y_PG, xg + 0.085, Y_NTAP)
        cell.gate(xg, 0.15, Y_WL, Y_A + 0.34)  # nmos gates to vss
        cell.poly_contact(xg, Y_WL)
    cell.li(g5, Y_WL, g6, Y_WL)
    cell.track(Y_WL, 0, W_XOR, 0.145)
    cell.mcon(c6, Y_WL)
    bit_line_stubs(cell)
    if not with_pre:
        return cell
    supply, gate, out, tap = X_PRE
    y_pmos, y_gate = Y_P, 3.0
    cell.diffusion(supply, out, Y_A, 0.42)
    cell.diffusion(supply, out, y_pmos, 0.84)
    cell.contact(supply, Y_A, li_down=Y_PTAP)
    cell.contact(supply, y_pmos, 0.84, li_up=Y_NTAP)
    cell.contact(out, Y_A)
    cell.contact(out, y_pmos, 0.84, li_down=Y_A)
    cell.gate(gate, 0.15, Y_A - 0.34, y_pmos + 0.55)
    cell.poly_contact(gate, y_gate)
    cell.mcon(gate, y_gate)
    cell.met1(gate, y_gate, gate, Y_PB)  # pre_b arrives on met1 over the head and energizer
    # pre leaves on li to an mcon clear of the pre_b riser
    cell.li(out, Y_PRE, tap, Y_PRE)
    cell.box("li", tap - 0.085, Y_PRE - 0.165, tap + 0.085, Y_PRE + 0.165)
    cell.mcon(tap, Y_PRE)
    return cell


@once
def rep_nor(layout, last=False):
    """A match-line bit of the replica: search devices, data devices off, chargers for bits 3-14.

    Its wl track carries vss, so that the match line has a static neighbour as in a word.
    """
    cell = Drawing(layout, "rep_bit15" if last else "rep_nor")
    cell.rails(W_BIT)
    cell.diffusion(C[0], C[4], Y_B, 0.42)
    for x in (C[0], C[4]):
        cell.contact(x, Y_B)
        cell.mcon(x, Y_B)
    cell.contact(C[2], Y_B, li_down=Y_PTAP)
    cell.track(Y_B, 0, W_BIT)
    search_gates(cell)
    bit_line_stubs(cell)
    if last:  # data devices l=0.40 with their gates on vdd
        for xg in (1.28, 2.12):
            cell.gate(xg, 0.40, Y_B - 0.34, Y_WL + 0.135)
            cell.square("licon", xg, Y_WL, 0.085)
            cell.square("npc", xg, Y_WL, 0.185)
        cell.box("li", 1.28 - 0.085, Y_WL - 0.165, 2.12 + 0.085, Y_WL + 0.165)
        cell.track(Y_WL, 0, W_BIT, 0.145)  # vss from bit 14, over the vdd li of the gates
        cell.box("li", C[2] - 0.085, Y_WL, C[2] + 0.085, Y_NTAP + 0.085)
        cell.mcon(C[2], Y_NTAP)
        return cell
    cell.contact(C[1], Y_B, li_up=Y_A)
    cell.contact(C[3], Y_B, li_up=Y_A)
    cell.box("li", C[2] - 0.085, Y_B, C[2] + 0.085, Y_WL + 0.085)  # vss up to the wl track
    cell.mcon(C[2], Y_WL)
    cell.track(Y_WL, 0, W_BIT, 0.145)
    for x in (G[1], G[2]):  # data gates to vss
        cell.gate(x, 0.15, Y_SL, Y_B + 0.34)
        cell.poly_contact(x, Y_SL)
    cell.li(G[1], Y_SL, G[2], Y_SL)
    # chargers: mid_1 | pre | vdd | pre | mid_0
    cell.diffusion(C[1], C[3], Y_A, 0.42)
    cell.contact(C[1], Y_A)
    cell.contact(C[3], Y_A)
    cell.contact(C[2], Y_A, li_up=Y_NTAP)
    cell.mcon(C[2], Y_NTAP)
    for x in (G[1], G[2]):
        cell.gate(x, 0.15, Y_A - 0.34, Y_PRE)
        cell.poly_contact(x, Y_PRE)
        cell.mcon(x, Y_PRE)
    cell.track(Y_PRE, 0, W_BIT)
    return cell


def xor_x(bit):
    return W_HEAD + W_ENERGIZER + bit * W_XOR


def nor_x(bit):
    return xor_x(3) + (bit - 3) * W_BIT


@once
def word_row(layout):
    cell = Drawing(layout, "word_row")
    cell.place(row_head(layout), 0)
    cell.place(energizer(layout), W_HEAD)
    xor, nor = xor_cell(layout), nor_cell(layout)
    for bit in range(3):
        cell.place(xor, xor_x(bit))
    for bit in range(3, 16):
        cell.place(nor, nor_x(bit))
    # miss wires from the bits to the energizer's inputs, on met3 over the xor cells
    for bit, y in enumerate(MISS_Y):
        gate, miss = energizer_gate(bit), xor_x(bit) + XR[2]
        cell.met2(gate, Y_SL, gate, y)
        cell.met2(miss, Y_A, miss, y)
        cell.via2(gate, y)
        cell.via2(miss, y)
        cell.met3(gate, y, miss, y)
    cell.track(Y_B, W_HEAD, xor_x(3))  # ml over the energizer and the xor cells
    labels(cell, True)
    return cell


@once
def replica_row(layout):
    cell = Drawing(layout, "replica_row")
    cell.place(row_head(layout), 0)
    cell.place(energizer(layout), W_HEAD)
    cell.place(rep_xor(layout, True), xor_x(0))
    for n in (1, 2):
        cell.place(rep_xor(layout), xor_x(n))
    bit = rep_nor(layout)
    for n in range(3, 15):
        cell.place(bit, nor_x(n))
    cell.place(rep_nor(layout, True), nor_x(15))
    # energizer inputs to vss
    first, last = energizer_gate(0), energizer_gate(2)
    cell.met1(first, Y_SL, last, Y_SL)
    cell.box("met1", first + 0.22, Y_PTAP, first + 0.48, Y_SL)
    # pre_b from the precharge gates to the pre inverter, pre over the energizer bits to the chargers
    # The wl track beside the match line carries vss, because pre swings at both ends of the
    # precharge window and would couple into the match line that times the strobe.
    cell.met1(DX + 3.35, Y_PB, xor_x(0) + X_PRE[1], Y_PB)
    cell.track(Y_PRE, xor_x(0) + X_PRE[3], nor_x(3))
    cell.text("met1", "pre", xor_x(1), Y_PRE)
    cell.track(Y_B, W_HEAD, xor_x(3))  # ml over the energizer and the energizer bits
    labels(cell, False)
    return cell


def labels(cell, with_storage):
    """The row's ports, and in the word row the storage nodes of every bit."""
    cell.text("met1", "vdd", 0.3, Y_NTAP)
    cell.text("met1", "vss", 0.3, Y_PTAP)
    cell.text("met1", "ml", DX + 6.0, Y_B)
    cell.text("met1", "pre_b", DX + 2.65, Y_PB)
    cell.text("met1", "active", DX + 1.35, Y_H2)
    if with_storage:
        cell.text("met1", "wl", xor_x(0) + 0.2, Y_WL)
    for bit in range(16):
        x0, sl, slb = column_x(bit)
        cell.text("met2", f"sl{bit}", x0 + sl, 2.3)
        cell.text("met2", f"slb{bit}", x0 + slb, 2.3)
        if with_storage:
            cell.text("met2", f"bl{bit}", x0 + C[0], 2.3)
            cell.text("met2", f"blb{bit}", x0 + C[4], 2.3)
            cell.text("li", f"xbit{bit}_d", x0 + C[1], Y_A)
            cell.text("li", f"xbit{bit}_db", x0 + C[3], Y_A)


def column_x(bit):
    """A bit cell's left edge and its sl and slb columns within it."""
    if bit < 3:
        return xor_x(bit), XR[0], XR[4]
    return nor_x(bit), X_SL, X_SLB


# the top of the array: words 13 to 15 and the replica, word k mirrored where k is odd
ARRAY_TOP = (("word", 13), ("word", 14), ("word", 15), ("replica", 16))


def tile_y(tile, y):
    """Where a row's own y lands in array_top; tile 0 starts at 0."""
    number = ARRAY_TOP[tile][1]
    if number % 2:
        return tile * PITCH + Y_NTAP - y
    return tile * PITCH - Y_PTAP + y


@once
def array_top(layout):
    cell = Drawing(layout, "array_top")
    rows = {"word": word_row(layout), "replica": replica_row(layout)}
    for tile, (kind, number) in enumerate(ARRAY_TOP):
        cell.place(rows[kind], 0, tile_y(tile, 0), mirrored=number % 2 == 1)
        name = f"ml{number}" if kind == "word" else "rml"
        cell.text("met1", name, DX + 6.0, tile_y(tile, Y_B))
        if kind == "word":
            cell.text("met1", f"wl{number}", xor_x(0) + 0.2, tile_y(tile, Y_WL))
    middle = tile_y(1, 2.3)
    cell.text("met1", "vdd", 0.3, tile_y(1, Y_NTAP))
    cell.text("met1", "vss", 0.3, tile_y(1, Y_PTAP))
    cell.text("met1", "pre_b", DX + 2.65, tile_y(1, Y_PB))
    cell.text("met1", "active", DX + 1.35, tile_y(1, Y_H2))
    for bit in range(16):
        x0, sl, slb = column_x(bit)
        for name, x in ((f"sl{bit}", sl), (f"slb{bit}", slb), (f"bl{bit}", C[0]), (f"blb{bit}", C[4])):
            cell.text("met2", name, x0 + x, middle)
    return cell


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for build in (xor_cell, nor_cell, energizer, word_row, replica_row, array_top):
        layout = db.Layout()
        layout.dbu = 0.001
        build(layout)
        layout.write(str(folder / f"{build.__name__}.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
