# fusret layout: kit rules, drawing helpers and the bitcell

import argparse
import re
import sys
from pathlib import Path

import gdstk

# Device sizes in um, named as in spice/*.sp: finger width, length, fingers
SIZES = {
    "bitcell": {
        "xpu_q": (0.30, 0.40, 1),
        "xpu_qb": (0.30, 0.40, 1),
        "xpd_q": (0.45, 0.13, 1),
        "xpd_qb": (0.45, 0.13, 1),
        "xax_q": (0.20, 0.13, 1),
        "xax_qb": (0.20, 0.13, 1),
    },
}

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "thickox": (44, 0),
}
PIN = {"metal2": (10, 2), "metal3": (30, 2)}
TEXT = {"metal2": (10, 25), "metal3": (30, 25)}

# Kit rules in um
GRID = 0.005
MIN_WIDTH = 0.15
MIN_LENGTH = {"lv": 0.13, "hv": 0.40}
CONT = 0.16
CONT_SPACE = 0.18
CONT_GATE = 0.11
ACTIV_CONT = 0.07
POLY_CONT_ACTIV = 0.14
POLY_ACTIV = 0.07
POLY_WIDTH = 0.13
ENDCAP = 0.18
SD_EXTENSION = 0.23
ACTIV_SPACE = 0.21
M1_SPACE = 0.18
CUT_END = 0.05
VIA = 0.19
VIA_M1 = 0.01
M2_WIDTH = 0.20
M2_SPACE = 0.21
NWELL_PACTIV_THICK = 0.62
NWELL_PACTIV = 0.31
NWELL_NACTIV = 0.31
NWELL_TIE = 0.24
NWELL_SUBTIE = 0.24
NWELL_OTHER_NET = 1.8
THICKOX_ACTIV = 0.27
THICKOX_GATE = 0.34
PSD_ACTIV = 0.18
PSD_GATE = 0.30
PSD_GATE_THICK = 0.40
PSD_NACTIV = 0.18
PSD_TIE = 0.03

HALF = CONT / 2
CONT_PAD = CONT + 2 * ACTIV_CONT
CONT_PITCH = CONT + CONT_SPACE
VIA_PAD = 0.31
BAR = VIA + 2 * VIA_M1
TRACK = 0.30
RAIL = 0.30
EPS = 1e-9


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).name}: error: {message}")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def pitch_of(length):
    """Distance from a contact's centre to the centre of the next gate."""
    return HALF + CONT_GATE + length / 2


def read_schematic(block):
    devices = {}
    for line in (ROOT / "spice" / f"{block}.sp").read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        values = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
        if "w" in values and "l" in values:
            if float(values.get("m", 1)) != 1:
                fail(f"{block}: {words[0]} has m={values['m']}, which this layout does not draw")
            devices[words[0].lower()] = (float(values["w"]), float(values["l"]), words[5])
    return devices


def check_sizes():
    for block, table in SIZES.items():
        schematic = read_schematic(block)
        missing = set(schematic) - set(table)
        if missing:
            fail(f"{block}: no size for {', '.join(sorted(missing))}")
        for name, (width, length, fingers) in table.items():
            if name not in schematic:
                fail(f"{block}: {name} is not in spice/{block}.sp")
            total, drawn_length, model = schematic[name]
            kind = "hv" if "_hv_" in model else "lv"
            if width < MIN_WIDTH - EPS:
                fail(f"{block}: {name} finger width {width} um is under the kit's {MIN_WIDTH} um")
            if length < MIN_LENGTH[kind] - EPS:
                fail(f"{block}: {name} length {length} um is under the kit's {MIN_LENGTH[kind]} um")
            if fingers < 1 or abs(width * fingers - total) > 1e-6 or abs(length - drawn_length) > 1e-6:
                fail(f"{block}: {name} is {fingers} x {width}/{length} um here "
                     f"but {total}/{drawn_length} um in spice/{block}.sp")


def size(block, name):
    return SIZES[block][name]


def same(block, *names):
    first = SIZES[block][names[0]]
    for name in names[1:]:
        if SIZES[block][name][:2] != first[:2]:
            fail(f"{block}: {', '.join(names)} share one diffusion and need one width and length")
    return first


class Canvas:
    def __init__(self, cell, width=0.0):
        self.cell = cell
        self.width = width

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            return
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, side):
        x, y = snap(x), snap(y)
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def cont(self, x, y):
        self.square("cont", x, y, CONT)

    def via1(self, x, y):
        self.square("via1", x, y, VIA)

    def via2(self, x, y):
        self.square("via2", x, y, VIA)

    def poly_contact(self, x, y):
        self.square("poly", x, y, CONT_PAD)
        self.cont(x, y)

    def stack(self, x, y, m2=(0.39, 0.39), from_metal1=True):
        """Vias up to metal3 at one point, from metal1 or from a metal2 track."""
        x, y = snap(x), snap(y)
        if from_metal1:
            self.square("metal1", x, y, VIA_PAD)
            self.via1(x, y)
        self.rect("metal2", x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2)
        self.via2(x, y)
        self.square("metal3", x, y, VIA_PAD)

    def rail(self, y, name=None, overhang=0.0):
        self.rect("metal3", -overhang, y - RAIL / 2, self.width + overhang, y + RAIL / 2)
        if name:
            self.label("metal3", CONT_PAD, y, name, (0, y - RAIL / 2, 2 * CONT_PAD, y + RAIL / 2))

    def label(self, layer, x, y, text, box):
        number, datatype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))
        number, datatype = PIN[layer]
        x0, y0, x1, y1 = (snap(v) for v in box)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def row_of_contacts(c, x0, x1, y):
    count = max(1, int((x1 - x0 - CONT_PAD) / CONT_PITCH + EPS) + 1)
    first = snap((x0 + x1) / 2 - (count - 1) * CONT_PITCH / 2)
    for i in range(count):
        c.cont(first + i * CONT_PITCH, y)


def column_of_contacts(c, x, y0, y1):
    count = max(1, int((y1 - y0 - CONT_PAD) / CONT_PITCH + EPS) + 1)
    first = snap((y0 + y1) / 2 - (count - 1) * CONT_PITCH / 2)
    for i in range(count):
        c.cont(x, first + i * CONT_PITCH)
    return first - HALF, first + (count - 1) * CONT_PITCH + HALF


def diffusion(c, x0, x1, y0, y1, contacts):
    """Horizontal activ with contact columns, widened at the contacts where it is narrow."""
    c.rect("activ", x0, y0, x1, y1)
    middle = (y0 + y1) / 2
    low, high = min(y0, middle - CONT_PAD / 2), max(y1, middle + CONT_PAD / 2)
    for x in contacts:
        c.rect("activ", x - CONT_PAD / 2, low, x + CONT_PAD / 2, high)
    return [column_of_contacts(c, x, low, high) for x in contacts], (low, high)


class Bitcell:
    def __init__(self):
        for name in ("pu", "pd", "ax"):
            if SIZES["bitcell"][f"x{name}_q"] != SIZES["bitcell"][f"x{name}_qb"]:
                fail(f"bitcell: x{name}_q and x{name}_qb must match")
        self.w_pu, self.l_pu, _ = size("bitcell", "xpu_q")
        self.w_pd, self.l_pd, _ = size("bitcell", "xpd_q")
        self.w_ax, self.l_ax, _ = size("bitcell", "xax_q")
        if self.w_pu < CONT_PAD - EPS:
            fail(f"bitcell: pull-up width {self.w_pu} um is under the {CONT_PAD} um its contacts need")

        # Place rows along the bitline
        self.pu_gate = (HALF + CONT_GATE, HALF + CONT_GATE + self.l_pu)
        self.y_q = self.pu_gate[1] + CONT_GATE + HALF
        self.pu_top = self.y_q + HALF + ACTIV_CONT
        self.y_gate_contact = self.pu_top + POLY_CONT_ACTIV + HALF
        self.height = snap(self.pu_top + POLY_ACTIV + self.pu_gate[1])
        if self.height < self.y_gate_contact + HALF + CUT_END + M1_SPACE + BAR / 2 - EPS:
            fail(f"bitcell: height {self.height} um leaves no metal1 space above the q contact")
        middle = sum(self.pu_gate) / 2
        self.pd_gate = (middle - self.l_pd / 2, middle + self.l_pd / 2)
        ax_top = min(self.height - HALF - CONT_GATE, self.height - CONT_PAD / 2 - POLY_ACTIV)
        self.ax_gate = (ax_top - self.l_ax, ax_top)
        if self.ax_gate[0] < self.y_q + HALF + CONT_GATE - EPS:
            fail("bitcell: the access gate does not fit between the q contact and the bitline contact")
        if self.pd_gate[1] > self.y_q - HALF - CONT_GATE + EPS:
            fail("bitcell: the pull-down gate does not fit below the q contact")
        self.y_wl = self.ax_gate[1] - CONT_PAD / 2

        # Place columns across the left half
        self.wl_strap = (TRACK / 2 + M2_SPACE, TRACK / 2 + M2_SPACE + M2_WIDTH)
        self.x_wl = sum(self.wl_strap) / 2
        self.x_bl = self.wl_strap[1] + M2_SPACE + TRACK / 2 + 0.03
        self.bl_track = (self.x_bl - TRACK / 2, self.x_bl + TRACK / 2)
        self.pd_span = max(self.w_pd, CONT_PAD)
        if self.x_bl - self.pd_span / 2 < ACTIV_SPACE / 2:
            fail(f"bitcell: pull-down width {self.w_pd} um does not fit the column edge")
        self.nwell_left = self.x_bl + self.pd_span / 2 + NWELL_NACTIV
        self.x_pl = self.nwell_left + NWELL_PACTIV_THICK + self.w_pu / 2
        self.x_pr = self.x_pl + max(self.w_pu + ACTIV_SPACE, CONT + M1_SPACE, 0.55)
        self.width = snap(self.x_pl + self.x_pr)
        self.xc = self.width / 2
        edge = self.x_pl - self.w_pu / 2
        self.thickox = (edge - THICKOX_GATE, self.width - edge + THICKOX_GATE)
        self.psd = (edge - PSD_GATE_THICK, self.width - edge + PSD_GATE_THICK)
        self.nwell = (self.nwell_left, self.width - self.nwell_left)
        if self.thickox[0] - THICKOX_GATE < self.x_bl + self.pd_span / 2 - EPS:
            fail("bitcell: the thick-oxide edge is too near the pull-down")

    def draw(self, cell):
        c = Canvas(cell)
        h, w = self.height, self.width

        # Draw the left half and the same turned about the centre
        for turn in (lambda x, y: (x, y), lambda x, y: (w - x, h - y)):
            self.draw_half(c, turn)

        # Run the word line across
        c.rect("metal3", 0, h / 2 - RAIL / 2, w, h / 2 + RAIL / 2)

    def draw_half(self, c, turn):
        h = self.height
        xn, xpl, xpr = self.x_bl, self.x_pl, self.x_pr

        def rect(layer, x0, y0, x1, y1):
            (ax, ay), (bx, by) = turn(x0, y0), turn(x1, y1)
            c.rect(layer, ax, ay, bx, by)

        def square(layer, x, y, side):
            c.square(layer, *turn(x, y), side)

        # Draw pull-down and access diffusion
        rect("activ", xn - self.pd_span / 2, -CONT_PAD / 2, xn + self.pd_span / 2, self.pd_gate[1] + SD_EXTENSION)
        rect("activ", xn - CONT_PAD / 2, self.pd_gate[1], xn + CONT_PAD / 2, self.ax_gate[0] - ACTIV_CONT)
        rect("activ", xn - self.w_ax / 2, self.ax_gate[0] - ACTIV_CONT, xn + self.w_ax / 2, h - CONT_PAD / 2)
        rect("activ", xn - CONT_PAD / 2, h - CONT_PAD / 2, xn + CONT_PAD / 2, h)

        # Draw pull-up diffusion
        rect("activ", xpl - self.w_pu / 2, -CONT_PAD / 2, xpl + self.w_pu / 2, self.pu_top)

        # Draw the inverter gate
        # The gate narrows to the thin-oxide length at the well edge, well clear of both diffusions.
        jog = self.nwell_left
        rect("poly", xn - self.pd_span / 2 - ENDCAP, self.pd_gate[0], jog, self.pd_gate[1])
        rect("poly", jog, self.pu_gate[0], xpr + CONT_PAD / 2, self.pu_gate[1])
        square("poly", xpr, h - self.y_gate_contact, CONT_PAD)
        square("cont", xpr, h - self.y_gate_contact, CONT)

        # Draw the access gate and its contact
        rect("poly", self.x_wl - CONT_PAD / 2, self.ax_gate[0], xn + self.w_ax / 2 + ENDCAP, self.ax_gate[1])
        square("poly", self.x_wl, self.y_wl, CONT_PAD)
        square("cont", self.x_wl, self.y_wl, CONT)

        # Contact vss, q, bitline, vdda and q
        for x, y in ((xn, 0), (xn, self.y_q), (xn, h), (xpl, 0), (xpl, self.y_q)):
            square("cont", x, y, CONT)

        # Join q to the other inverter's gate
        rect("metal1", xn - HALF - CUT_END, self.y_q - HALF, xpl + HALF, self.y_q + HALF)
        rect("metal1", xpl - HALF, self.y_q - HALF - CUT_END, xpl + HALF, self.y_gate_contact + HALF + CUT_END)
        square("cont", xpl, self.y_gate_contact, CONT)

        # Strap vss to the edge shield
        rect("metal1", -VIA_PAD / 2, -BAR / 2, xn + HALF + CUT_END, BAR / 2)
        square("via1", 0, 0, VIA)

        # Strap vdda to the middle track
        rect("metal1", xpl - HALF - CUT_END, -BAR / 2, self.xc + VIA_PAD / 2, BAR / 2)
        square("via1", self.xc, 0, VIA)

        # Lift the bitline contact
        square("metal1", xn, h, VIA_PAD)
        square("via1", xn, h, VIA)

        # Lift the word line to metal3
        square("metal1", self.x_wl, self.y_wl, VIA_PAD)
        square("via1", self.x_wl, self.y_wl, VIA)
        rect("metal2", self.wl_strap[0], h / 2 - VIA_PAD / 2, self.wl_strap[1], self.y_wl + VIA_PAD / 2)
        square("via2", self.x_wl, h / 2, VIA)


def tie_row(c, cell, mirror):
    """Substrate and n-well ties below the array, or above it mirrored."""
    w = cell.width
    top = ROWS * cell.height

    def t(y):
        return top - y if mirror else y

    def rect(layer, x0, y0, x1, y1):
        c.rect(layer, x0, t(y0), x1, t(y1))

    # Tie the substrate under both shields
    n_bottom = -CONT_PAD / 2
    sub_top = n_bottom - PSD_NACTIV - PSD_TIE
    y_sub = sub_top - CONT_PAD / 2
    reach = cell.nwell[0] - NWELL_SUBTIE
    for x0, x1 in ((0, reach), (w - reach, w)):
        rect("activ", x0, sub_top - CONT_PAD, x1, sub_top)
        rect("psd", x0 - PSD_TIE, sub_top - CONT_PAD - PSD_TIE, x1 + PSD_TIE, sub_top + PSD_TIE)
        left = -VIA_PAD / 2 if x0 == 0 else x0 + ACTIV_CONT - CUT_END
        right = w + VIA_PAD / 2 if x1 == w else x1 - ACTIV_CONT + CUT_END
        rect("metal1", left, y_sub - BAR / 2, right, y_sub + BAR / 2)
        row_of_contacts(c, x0, x1, t(y_sub))
    for x in (0, w):
        c.via1(x, t(y_sub))

    # Tie the n-well outside the thick oxide
    thickox_bottom = n_bottom - THICKOX_ACTIV
    tie_top = thickox_bottom - THICKOX_ACTIV
    y_tie = tie_top - CONT_PAD / 2
    x0, x1 = cell.nwell[0] + NWELL_TIE, cell.nwell[1] - NWELL_TIE
    rect("activ", x0, tie_top - CONT_PAD, x1, tie_top)
    rect("metal1", x0 + ACTIV_CONT - CUT_END, y_tie - BAR / 2, x1 - ACTIV_CONT + CUT_END, y_tie + BAR / 2)
    row_of_contacts(c, x0, x1, t(y_tie))
    c.via1(cell.xc, t(y_tie))

    # Close the unshared bitline contact
    x_blb = w - cell.x_bl
    rect("activ", x_blb - CONT_PAD / 2, n_bottom, x_blb + CONT_PAD / 2, 0)

    # Extend wells and implants past the ties
    nwell_bottom = tie_top - CONT_PAD - NWELL_TIE
    rect("nwell", cell.nwell[0], nwell_bottom, cell.nwell[1], top / 2)
    rect("thickox", cell.thickox[0], thickox_bottom, cell.thickox[1], top / 2)
    rect("psd", cell.psd[0], n_bottom - PSD_ACTIV, cell.psd[1], top / 2)

    # Run vdda and vss rails across
    y_vss = nwell_bottom - RAIL / 2
    rect("metal3", -VIA_PAD / 2, y_tie - RAIL / 2, w + VIA_PAD / 2, y_tie + RAIL / 2)
    rect("metal3", -VIA_PAD / 2, y_vss - RAIL / 2, w + VIA_PAD / 2, y_vss + RAIL / 2)
    c.via2(cell.xc, t(y_tie))
    for x in (0, w):
        c.via2(x, t(y_vss))
    if not mirror:
        c.label("metal3", CONT_PAD, y_tie, "vdda", (0, y_tie - RAIL / 2, 2 * CONT_PAD, y_tie + RAIL / 2))
        c.label("metal3", CONT_PAD, y_vss, "vss", (0, y_vss - RAIL / 2, 2 * CONT_PAD, y_vss + RAIL / 2))
    return {"y_vdda": y_tie, "y_vss": y_vss, "nwell": nwell_bottom, "bottom": y_vss - RAIL / 2}


class Strip:
    """Vertical diffusion with horizontal gates, drawn from the top down.

    Gate contacts sit beside the diffusion, either at a gate or, for two fingers of
    one net, at the node between them. Each side then alternates between node bars
    and gate pads, and every net reaches its metal2 track on one side.
    """

    def __init__(self, c, x_mid, w, y_top):
        self.c = c
        self.w = w
        self.x_mid = x_mid
        self.x0, self.x1 = x_mid - w / 2, x_mid + w / 2
        self.xa0, self.xa1 = min(self.x0, x_mid - CONT_PAD / 2), max(self.x1, x_mid + CONT_PAD / 2)
        count = max(1, int((self.xa1 - self.xa0 - CONT_PAD) / CONT_PITCH + EPS) + 1)
        span = (count - 1) * CONT_PITCH
        self.contacts = (x_mid - span / 2 - HALF, x_mid + span / 2 + HALF)
        # Pads stand off so that a pad's metal1 clears the bar of the node beside it.
        offset = HALF + CUT_END + M1_SPACE + CUT_END - ACTIV_CONT
        self.pad_x = {"left": self.xa0 - offset, "right": self.xa1 + offset}
        self.top = self.cursor = self.bottom = y_top
        self.nodes, self.gates = [], []

    def piece(self, *tokens):
        """Nodes (net names) and gates ((net, length)) in turn, with nodes at both ends."""
        c = self.c
        nodes, gates = [], []
        narrow = self.w < CONT_PAD - EPS
        extra = max(0.0, CONT_PAD / 2 + POLY_ACTIV - HALF - CONT_GATE) if narrow else 0.0
        y = self.cursor - CONT_PAD / 2
        for i, token in enumerate(tokens):
            if i % 2 == 0:
                if i:
                    y -= pitch_of(gates[-1][1]) + extra
                nodes.append((y, token))
                row_of_contacts(c, self.xa0, self.xa1, y)
                if narrow:
                    c.rect("activ", self.xa0, y - CONT_PAD / 2, self.xa1, y + CONT_PAD / 2)
            else:
                net, length = token
                y -= pitch_of(length) + extra
                gates.append((y, length, net))
                c.rect("poly", self.x0 - ENDCAP, y - length / 2, self.x1 + ENDCAP, y + length / 2)
        self.bottom = y - CONT_PAD / 2
        c.rect("activ", self.x0, self.bottom, self.x1, self.cursor)
        self.cursor = self.bottom - ACTIV_SPACE
        self.nodes += nodes
        self.gates += gates
        return nodes, gates

    def via_pad(self, x, y):
        self.c.square("metal1", x, y, VIA_PAD)
        self.c.via1(x, y)

    def bar(self, y, *tracks, reach=()):
        """Metal1 from a node's contacts out to its tracks, and on to reach without a via."""
        low = min(self.contacts[0] - CUT_END, *tracks, *reach)
        high = max(self.contacts[1] + CUT_END, *tracks, *reach)
        self.c.rect("metal1", low, y - HALF, high, y + HALF)
        for x in tracks:
            if self.contacts[0] < x < self.contacts[1]:
                # Over the contacts the via sits on a narrow post, which keeps clear of
                # a gate pad on the same row or the next.
                self.c.rect("metal1", x - VIA / 2 - VIA_M1, y - VIA / 2 - CUT_END, x + VIA / 2 + VIA_M1, y + VIA / 2 + CUT_END)
                self.c.via1(x, y)
            else:
                self.via_pad(x, y)

    def gate_pad(self, y, side, x_track=None, pair=None, via=True):
        """Poly contact beside the diffusion at y, joining the two fingers in pair if given."""
        c = self.c
        x = self.pad_x[side]
        sign = -1 if side == "left" else 1
        finger_end = self.x0 - ENDCAP if side == "left" else self.x1 + ENDCAP
        c.rect("poly", x, y - POLY_WIDTH / 2, finger_end, y + POLY_WIDTH / 2)
        if pair:
            inner = (self.xa0 if side == "left" else self.xa1) + sign * POLY_ACTIV
            outer = inner + sign * POLY_WIDTH
            lengths = {round(g[0], 4): g[1] for g in self.gates}
            for y_gate in pair:
                half = lengths[round(y_gate, 4)] / 2
                c.rect("poly", outer, y_gate - half, finger_end, y_gate + half)
            c.rect("poly", inner, min(pair), outer, max(pair))
        c.poly_contact(x, y)
        if x_track is None:
            return
        if (x_track - x) * sign < 0:
            fail(f"sense_amp: a {self.w} um diffusion does not fit the column pitch")
        c.rect("metal1", x - sign * (HALF + CUT_END), y - HALF, x_track, y + HALF)
        if via:
            self.via_pad(x_track, y)

    def dummy_pad(self, gate, side, x_track):
        """Gate pad of a dummy, tied in metal1 to the nodes on both sides, which share its net."""
        y, length, _ = gate
        self.gate_pad(y, side)
        x = self.pad_x[side]
        low, high = min(x_track, x - HALF), max(x_track, x + HALF)
        self.c.rect("metal1", low, y - pitch_of(length), high, y + pitch_of(length))


def command_line(build, name, what):
    """Draw a block with build(path) into the GDS file named by -o, build/layout/NAME.gds by default."""
    parser = argparse.ArgumentParser(description=f"Draw {what}.")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "build" / "layout" / f"{name}.gds")
    build(parser.parse_args().output)
