# fusret column layout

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
    "precharge": {
        "xpbl": (0.40, 0.13, 1),
        "xpblb": (0.40, 0.13, 1),
        "xpeq": (0.30, 0.13, 1),
    },
    "write_driver": {
        "xdin": (0.30, 0.13, 1),
        "xdip": (0.50, 0.13, 1),
        "xenbl": (1.00, 0.13, 1),
        "xdbl": (1.00, 0.13, 1),
        "xenblb": (1.00, 0.13, 1),
        "xdblb": (1.00, 0.13, 1),
    },
    "sense_amp": {
        "xtail": (1.25, 0.13, 2),
        "xin1": (1.50, 0.13, 8),
        "xin2": (1.50, 0.13, 8),
        "xln1": (1.50, 0.25, 2),
        "xln2": (1.50, 0.25, 2),
        "xlp1": (0.75, 0.13, 2),
        "xlp2": (0.75, 0.13, 2),
        "xpp1": (0.30, 0.13, 1),
        "xpp2": (0.30, 0.13, 1),
        "xdl1n": (0.30, 0.13, 1),
        "xdl1p": (0.30, 0.13, 1),
        "xdl2n": (0.30, 0.13, 1),
        "xdl2p": (0.60, 0.13, 1),
        "xpo1": (1.50, 0.13, 1),
        "xpo2": (1.50, 0.13, 1),
        "xs1n": (2.00, 0.13, 1),
        "xs1p": (0.80, 0.13, 1),
        "xr1n": (2.00, 0.13, 1),
        "xr1p": (0.80, 0.13, 1),
        "xbns": (1.00, 0.13, 2),
        "xqnr": (1.00, 0.13, 2),
        "xkqn": (0.30, 0.13, 1),
        "xkqi": (2.00, 0.13, 2),
        "xkqp": (2.00, 0.13, 2),
        "xkbn": (0.15, 0.13, 1),
        "xkbp": (0.30, 0.13, 1),
        "xqni": (0.50, 0.13, 1),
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
    sys.exit(f"column.py: error: {message}")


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


def write_and_precharge(c, cell, ties):
    w, xc = cell.width, cell.xc
    x_bl, x_blb = cell.x_bl, w - cell.x_bl

    # Place the write stacks on one diffusion: bl, wr_en, dn, vss, d, wr_en, blb
    w_stack, l_en, fingers = same("write_driver", "xenbl", "xenblb")
    w_data, l_data, _ = same("write_driver", "xdbl", "xdblb")
    if w_data != w_stack or fingers != 1 or size("write_driver", "xdbl")[2] != 1:
        fail("write_driver: the four stack devices share one diffusion, one width and one finger")
    y_en = ties["bottom"] - M2_SPACE - 0.03 - RAIL / 2
    c.rail(y_en, "wr_en")
    top = y_en - POLY_WIDTH / 2 - 2 * ENDCAP
    bottom = top - w_stack
    g_en1, g_en2 = x_bl + pitch_of(l_en), x_blb - pitch_of(l_en)
    g_dn, g_d = xc - pitch_of(l_data), xc + pitch_of(l_data)
    if g_en1 + l_en / 2 + 0.30 > g_dn - l_data / 2:
        fail("write_driver: the stacks do not fit the column pitch")
    spans, _ = diffusion(c, x_bl - CONT_PAD / 2, x_blb + CONT_PAD / 2, bottom, top, (x_bl, xc, x_blb))

    # Join both enable gates above the diffusion
    for g in (g_en1, g_en2):
        c.rect("poly", g - l_en / 2, bottom - ENDCAP, g + l_en / 2, y_en + POLY_WIDTH / 2)
    c.rect("poly", g_en1 - l_en / 2, y_en - POLY_WIDTH / 2, g_en2 + l_en / 2, y_en + POLY_WIDTH / 2)
    x_en = (g_en1 + g_dn) / 2
    c.poly_contact(x_en, y_en)
    c.stack(x_en, y_en)

    # Lift both bitline contacts
    for x, (low, high) in zip((x_bl, x_blb), (spans[0], spans[2])):
        c.rect("metal1", x - BAR / 2, low - CUT_END, x + BAR / 2, high + CUT_END)
        c.via1(x, (low + high) / 2)

    # Take vss up to the rail under the array
    # The strap is wide enough to enclose its lowest contact without an end cap, which keeps it clear of dn.
    low, high = spans[1]
    c.rect("metal1", xc - HALF - CUT_END, low, xc + HALF + CUT_END, ties["y_vss"])
    c.stack(xc, ties["y_vss"], m2=(0.60, VIA_PAD))

    # Place the data inverter under the stacks on the d gate
    w_n, l_n, _ = size("write_driver", "xdin")
    w_p, l_p, _ = size("write_driver", "xdip")
    if l_n != l_data or l_p != l_data:
        fail("write_driver: the data inverter shares the d gate and its length")
    y_dn = bottom - HALF - POLY_CONT_ACTIV
    c.rect("poly", g_dn - l_data / 2, y_dn, g_dn + l_data / 2, top + ENDCAP)
    c.poly_contact(g_dn, y_dn)
    n_top = y_dn - CONT_PAD / 2 - POLY_ACTIV
    n_bottom = n_top - w_n
    x_dn, x_source = g_d - pitch_of(l_data), g_d + pitch_of(l_data)
    spans_n, extent_n = diffusion(c, x_dn - CONT_PAD / 2, x_source + CONT_PAD / 2, n_bottom, n_top, (x_dn, x_source))
    nwell_top = extent_n[0] - NWELL_NACTIV
    if nwell_top > ties["nwell"] - NWELL_OTHER_NET:
        fail("write_driver: the periphery n-well is too near the array's")
    p_top = nwell_top - NWELL_PACTIV
    p_bottom = p_top - w_p
    spans_p, extent_p = diffusion(c, x_dn - CONT_PAD / 2, x_source + CONT_PAD / 2, p_bottom, p_top, (x_dn, x_source))
    c.rect("poly", g_d - l_data / 2, extent_p[0] - ENDCAP, g_d + l_data / 2, top + ENDCAP)

    # Join both drains to the dn gate
    c.rect("metal1", x_dn - HALF, spans_p[0][0] - CUT_END, x_dn + HALF, y_dn + HALF)
    c.rect("metal1", g_dn - HALF - CUT_END, y_dn - HALF, x_dn + HALF, y_dn + HALF)

    # Join the inverter source to the stacks' vss
    y_join = (low + high) / 2
    c.rect("metal1", x_source - HALF, spans_n[1][0] - CUT_END, x_source + HALF, y_join + HALF)
    c.rect("metal1", xc, y_join - HALF, x_source + HALF, y_join + HALF)

    # Bring d out to a metal2 pin between the inverter halves
    y_d = (extent_n[0] + extent_p[1]) / 2
    x_contact = g_d + 0.10
    x_pin = x_source + 0.16
    c.poly_contact(x_contact, y_d)
    c.rect("metal1", x_contact - HALF, y_d - HALF - CUT_END, x_pin + VIA_PAD / 2, y_d + HALF + CUT_END)
    c.via1(x_pin, y_d)
    pin = (x_pin - VIA_PAD / 2, y_d - 0.30, x_pin + VIA_PAD / 2, y_d + 0.30)
    c.rect("metal2", *pin)
    c.label("metal2", x_pin, y_d, "d", pin)

    # Lay the vddp rail over an n-well tie
    y_vddp = spans_p[0][0] - CUT_END - M1_SPACE - BAR / 2
    c.rect("metal1", x_source - HALF, spans_p[1][1] + CUT_END, x_source + HALF, y_vddp)
    tie = (x_bl - CONT_PAD / 2, x_dn - CONT_PAD / 2 - PSD_ACTIV - PSD_TIE - ACTIV_SPACE)
    c.rect("activ", tie[0], y_vddp - CONT_PAD / 2, tie[1], y_vddp + CONT_PAD / 2)
    row_of_contacts(c, tie[0], tie[1], y_vddp)
    c.rect("metal1", tie[0] + ACTIV_CONT - CUT_END, y_vddp - BAR / 2, x_source + HALF, y_vddp + BAR / 2)
    c.rail(y_vddp, "vddp")
    c.stack(max((tie[0] + tie[1]) / 2, cell.bl_track[1] + M2_SPACE + 0.195), y_vddp)

    # Place the pull-ups and the equaliser, pre_n between them
    w_up, l_up, _ = same("precharge", "xpbl", "xpblb")
    w_eq, l_eq, _ = size("precharge", "xpeq")
    g_bl, g_blb = x_bl + pitch_of(l_up), x_blb - pitch_of(l_up)
    if g_bl + l_up / 2 + CONT_GATE + HALF > xc - EPS or l_eq / 2 + CONT_GATE + HALF > xc - x_bl:
        fail("precharge: the pull-ups do not fit the column pitch")
    up_top = min(y_vddp - CONT_PAD / 2 - PSD_TIE, extent_p[0] - PSD_ACTIV) - PSD_GATE
    up_bottom = up_top - w_up
    y_pre = up_bottom - POLY_CONT_ACTIV - HALF
    eq_top = y_pre - POLY_CONT_ACTIV - HALF
    eq_bottom = eq_top - w_eq
    up, _ = diffusion(c, x_bl - CONT_PAD / 2, x_blb + CONT_PAD / 2, up_bottom, up_top, (x_bl, xc, x_blb))
    eq, eq_extent = diffusion(c, x_bl - CONT_PAD / 2, x_blb + CONT_PAD / 2, eq_bottom, eq_top, (x_bl, x_blb))
    for g in (g_bl, g_blb):
        c.rect("poly", g - l_up / 2, y_pre - POLY_WIDTH / 2, g + l_up / 2, up_top + ENDCAP)
    c.rect("poly", xc - l_eq / 2, eq_bottom - ENDCAP, xc + l_eq / 2, y_pre + POLY_WIDTH / 2)
    c.rect("poly", g_bl - l_up / 2, y_pre - POLY_WIDTH / 2, g_blb + l_up / 2, y_pre + POLY_WIDTH / 2)
    x_pre = (g_bl + xc) / 2
    c.poly_contact(x_pre, y_pre)
    c.rail(y_pre, "pre_n")
    c.stack(x_pre, y_pre)

    # Join the bitline contacts of both diffusions
    for i, x in enumerate((x_bl, x_blb)):
        c.rect("metal1", x - BAR / 2, eq[i][0] - CUT_END, x + BAR / 2, up[2 * i][1] + CUT_END)
        c.via1(x, y_pre)
    c.rect("metal1", xc - BAR / 2, up[1][0] - CUT_END, xc + BAR / 2, y_vddp)

    # Cover the pull-ups with implant and well
    c.rect("psd", x_dn - CONT_PAD / 2 - PSD_ACTIV, up_top, x_source + CONT_PAD / 2 + PSD_ACTIV, p_top + PSD_GATE)
    c.rect("psd", x_bl - CONT_PAD / 2 - PSD_ACTIV, eq_bottom - PSD_GATE, x_blb + CONT_PAD / 2 + PSD_ACTIV, up_top + PSD_GATE)
    nwell_bottom = min(eq_bottom - PSD_GATE, eq_extent[0]) - NWELL_PACTIV
    margin = CONT_PAD / 2 + NWELL_PACTIV + 0.1
    c.rect("nwell", x_bl - margin, nwell_bottom, x_blb + margin, nwell_top)
    return nwell_bottom, y_vddp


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


def sense_amp(c, cell, y_top, y_vddp):
    # Tracks are mirrored about the middle, one metal2 pitch of about 0.5 um apart,
    # so that bl and blb keep equal neighbours down to the input pair.
    w, xc = cell.width, cell.xc
    x_bl, x_blb = cell.x_bl, w - cell.x_bl
    x_se, x_p2 = x_bl + 0.50, x_bl + 1.01
    x_p1, x_mirror = w - x_p2, w - x_se
    x_tail, x_edge = x_blb + 0.48, x_bl - 0.48
    side = {"o1": x_blb, "o2": x_bl, "p1": x_p1, "p2": x_p2}

    def track(x, y0, y1, end=VIA_PAD / 2, layer="metal2"):
        c.rect(layer, x - M2_WIDTH / 2, min(y0, y1) - end, x + M2_WIDTH / 2, max(y0, y1) + end)

    def substrate_tie(tie_top):
        y = tie_top - CONT_PAD / 2
        x0, x1 = 2 * ACTIV_SPACE, w - 2 * ACTIV_SPACE
        c.rect("activ", x0, tie_top - CONT_PAD, x1, tie_top)
        c.rect("psd", x0 - PSD_TIE, tie_top - CONT_PAD - PSD_TIE, x1 + PSD_TIE, tie_top + PSD_TIE)
        row_of_contacts(c, x0, x1, y)
        c.rect("metal1", -VIA_PAD / 2, y - BAR / 2, w + VIA_PAD / 2, y + BAR / 2)
        for x in (0, w):
            c.via1(x, y)
        return y

    def well_tie(tie_top, x0, x1):
        y = tie_top - CONT_PAD / 2
        c.rect("activ", x0, tie_top - CONT_PAD, x1, tie_top)
        row_of_contacts(c, x0, x1, y)
        return y

    def single(y, name, top, gate, bottom, gate_side, x_gate, x_top, x_bottom):
        """One device on its own diffusion with both nodes out on the side away from its gate contact."""
        width, length, fingers = size("sense_amp", name)
        if fingers != 1:
            fail(f"sense_amp: {name} is drawn with one finger")
        strip = Strip(c, xc, width, y)
        nodes, gates = strip.piece(top, (gate, length), bottom)
        strip.gate_pad(gates[0][0], gate_side, x_gate)
        for (y_node, _), x in zip(nodes, (x_top, x_bottom)):
            strip.bar(y_node, x)
        return strip

    def double(y, name, outer, gate, middle, gate_side, x_gate, x_outer, x_middle):
        """Two fingers round a shared middle node, gate contact at the middle node."""
        width, length, fingers = size("sense_amp", name)
        if fingers != 2:
            fail(f"sense_amp: {name} is drawn with two fingers")
        strip = Strip(c, xc, width, y)
        nodes, gates = strip.piece(outer, (gate, length), middle, (gate, length), outer)
        strip.bar(nodes[0][0], x_outer)
        strip.bar(nodes[1][0], x_middle)
        strip.bar(nodes[2][0], x_outer)
        strip.gate_pad(nodes[1][0], gate_side, x_gate, pair=[g[0] for g in gates])
        return strip

    # Tie the substrate above the amplifier
    substrate_tie(y_top)

    # Place the tail, se contact at the vss node between its fingers
    w_tail, l_tail, n_tail = size("sense_amp", "xtail")
    if n_tail != 2:
        fail("sense_amp: xtail is drawn with two fingers")
    tail = Strip(c, xc, w_tail, y_top - CONT_PAD - PSD_TIE - PSD_NACTIV)
    nodes, gates = tail.piece("tail", ("se", l_tail), "vss", ("se", l_tail), "tail")
    tail.bar(nodes[0][0], x_edge, x_tail)
    tail.bar(nodes[2][0], x_edge, x_tail)
    y_se = nodes[1][0]
    tail.bar(y_se, w)
    tail.gate_pad(y_se, "left", x_se, pair=[g[0] for g in gates])

    # Run se across
    c.stack(x_se, y_se, m2=(M2_WIDTH, VIA_PAD))
    c.stack(x_mirror, y_se, m2=(M2_WIDTH, VIA_PAD), from_metal1=False)
    c.rail(y_se, "se")

    # Place the input pair in two-finger units ordered ABBA, dummies at both ends
    w_in, l_in, n_in = same("sense_amp", "xin1", "xin2")
    if n_in % 4:
        fail("sense_amp: the input pair is drawn in ABBA units of two fingers, so each needs a multiple of four")
    inputs = Strip(c, xc, w_in, tail.cursor)
    dummy = ("tail", l_in)
    tokens = ["tail", dummy, "tail"]
    for unit in "ABBA" * (n_in // 4):
        gate, node = (("bl", l_in), "p1") if unit == "A" else (("blb", l_in), "p2")
        tokens += [gate, node, gate, "tail"]
    nodes, gates = inputs.piece(*tokens, dummy, "tail")
    gate_y = [g[0] for g in gates]
    for i, (y, net) in enumerate(nodes):
        if net == "tail":
            inputs.bar(y, x_edge, x_tail)
        elif net == "p1":
            inputs.bar(y, x_p1)
            inputs.gate_pad(y, "left", x_bl, pair=gate_y[i - 1:i + 1])
        else:
            inputs.bar(y, x_p2)
            inputs.gate_pad(y, "right", x_blb, pair=gate_y[i - 1:i + 1])

    # Tie one dummy to each tail track, so that bl and blb each cross one
    inputs.dummy_pad(gates[0], "right", x_tail)
    inputs.dummy_pad(gates[-1], "left", x_edge)
    tail_y = [y for y, net in tail.nodes + nodes if net == "tail"]
    track(x_tail, tail_y[0], tail_y[-1])
    track(x_edge, tail_y[0], tail_y[-1])
    bl_end = min(y for y, net in nodes if net == "p1")
    p_top = max(y for y, net in nodes if net in ("p1", "p2"))

    # Place the latch nmos, ln1 split round ln2
    # Floating poly lines at both ends serve as dummies, because dummy devices there
    # would sit on p1 alone and load it more than p2.
    w_ln, l_ln, n_ln = same("sense_amp", "xln1", "xln2")
    if n_ln != 2:
        fail("sense_amp: the latch nmos have two fingers each")
    latch_n = Strip(c, xc, w_ln, inputs.cursor - 2 * (POLY_ACTIV + l_ln))
    c.rect("poly", latch_n.x0 - ENDCAP, latch_n.top + POLY_ACTIV, latch_n.x1 + ENDCAP, latch_n.top + POLY_ACTIV + l_ln)
    to_o1, to_o2 = ("o1", l_ln), ("o2", l_ln)
    first = latch_n.piece("p1", to_o2, "o1")
    middle = latch_n.piece("o2", to_o1, "p2", to_o1, "o2")
    last = latch_n.piece("o1", to_o2, "p1")
    c.rect("poly", latch_n.x0 - ENDCAP, latch_n.bottom - POLY_ACTIV - l_ln,
           latch_n.x1 + ENDCAP, latch_n.bottom - POLY_ACTIV)
    for y, net in latch_n.nodes:
        latch_n.bar(y, side[net])
    # Contact every latch gate on its own, so that o1 and o2 each have two pads
    for piece in (first, last):
        latch_n.gate_pad(piece[1][0][0], "left", x_bl)
    for gate in middle[1]:
        latch_n.gate_pad(gate[0], "right", x_blb)

    # Lengthen the short bars that end on a via post to the minimum metal1 area
    stub = 0.28

    # Place the nmos of the se delay
    # Every switching net beside o1, o2, p1 or p2 runs on a mirrored pair of tracks or
    # on the middle track, so that it couples equally into both sides. se_b therefore
    # takes the middle track, and it reaches the second gate through metal1 laid under
    # an se track, the right one here and the left one in the well.
    delay = {}
    for name in ("xdl1n", "xdl2n", "xdl1p", "xdl2p"):
        width, length, fingers = size("sense_amp", name)
        if fingers != 1:
            fail(f"sense_amp: {name} is drawn with one finger")
        delay[name] = (width, length)
    dl1n = Strip(c, xc, delay["xdl1n"][0], latch_n.cursor - POLY_ACTIV - l_ln)
    (vss, se_b), gates = dl1n.piece("vss", ("se", delay["xdl1n"][1]), "se_b")
    dl1n.bar(vss[0], w)
    dl1n.gate_pad(gates[0][0], "left", x_se)
    dl1n.bar(se_b[0], xc, reach=(x_mirror,))
    dl2n = Strip(c, xc, delay["xdl2n"][0], dl1n.cursor)
    (vss, se_late), gates = dl2n.piece("vss", ("se_b", delay["xdl2n"][1]), "se_late")
    dl2n.bar(vss[0], 0)
    dl2n.gate_pad(gates[0][0], "right", x_mirror, via=False)
    dl2n.bar(se_late[0], x_edge)
    c.rect("metal1", x_mirror - HALF, gates[0][0] - HALF, x_mirror + HALF, se_b[0] + HALF)
    se_b_top, se_late_top = se_b[0], se_late[0]

    # Tie the substrate under the core
    # The input pair makes the amplifier core long, and without this row the delay
    # nmos come within 2 um of the 20 um reach of the tie above (LU.b).
    y_core_tie = substrate_tie(dl2n.bottom - PSD_NACTIV - PSD_TIE)

    # Place the pmos of the se delay at the top of the well
    # se_b leaves the middle track above the first vddp contact, which the track takes over.
    dl1p = Strip(c, xc, delay["xdl1p"][0], y_core_tie - CONT_PAD / 2 - NWELL_SUBTIE - 0.1 - NWELL_PACTIV)
    nwell_top = dl1p.top + NWELL_PACTIV
    (se_b, vddp), gates = dl1p.piece("se_b", ("se", delay["xdl1p"][1]), "vddp")
    dl1p.bar(se_b[0], xc, reach=(x_se,))
    dl1p.gate_pad(gates[0][0], "right", x_mirror)
    dl1p.bar(vddp[0], xc, reach=(xc - stub,))
    se_b_bottom, vddp_top = se_b[0], vddp[0]
    dl2p = Strip(c, xc, delay["xdl2p"][0], dl1p.cursor)
    (vddp, se_late), gates = dl2p.piece("vddp", ("se_b", delay["xdl2p"][1]), "se_late")
    dl2p.bar(vddp[0], xc, reach=(xc + stub,))
    dl2p.gate_pad(gates[0][0], "left", x_se, via=False)
    dl2p.bar(se_late[0], x_tail)
    c.rect("metal1", x_se - HALF, gates[0][0] - HALF, x_se + HALF, se_b_bottom + HALF)

    # Place the latch pmos, lp1 split round lp2, dummies at both ends
    w_lp, l_lp, n_lp = same("sense_amp", "xlp1", "xlp2")
    if n_lp != 2:
        fail("sense_amp: the latch pmos have two fingers each")
    latch_p = Strip(c, xc, w_lp, dl2p.cursor)
    to_o1, to_o2, dummy = ("o1", l_lp), ("o2", l_lp), ("vddp", l_lp)
    first = latch_p.piece("vddp", dummy, "vddp", to_o2, "o1")
    middle = latch_p.piece("o2", to_o1, "vddp", to_o1, "o2")
    last = latch_p.piece("o1", to_o2, "vddp", dummy, "vddp")
    for piece in (first, last):
        for y, net in piece[0]:
            latch_p.bar(y, xc if net == "vddp" else x_blb)
        for gate in piece[1]:
            if gate[2] == "vddp":
                latch_p.dummy_pad(gate, "right", xc)
            else:
                latch_p.gate_pad(gate[0], "left", x_bl)
    nodes, gates = middle
    latch_p.bar(nodes[0][0], x_bl)
    latch_p.bar(nodes[1][0], xc)
    latch_p.bar(nodes[2][0], x_bl)
    for gate in gates:
        latch_p.gate_pad(gate[0], "right", x_blb)

    # Place the p-node reset
    w_pp, l_pp, _ = same("sense_amp", "xpp1", "xpp2")
    if size("sense_amp", "xpp1")[2] != 1:
        fail("sense_amp: xpp1 and xpp2 are drawn with one finger each")
    reset = Strip(c, xc, w_pp, latch_p.cursor)
    nodes, gates = reset.piece("p1", ("se", l_pp), "vddp", ("se", l_pp), "p2")
    reset.bar(nodes[0][0], x_p1)
    reset.bar(nodes[1][0], xc, reach=(xc + stub,))
    reset.bar(nodes[2][0], x_p2)
    reset.gate_pad(nodes[1][0], "left", x_se, pair=[g[0] for g in gates])
    p_bottom, se_bottom = (nodes[0][0], nodes[2][0]), nodes[1][0]

    # Place the o-node reset, released by se_late from both sides
    # The extra space keeps the o1 row from loading the p2 row above it.
    gap = 0.3
    w_po, l_po, _ = same("sense_amp", "xpo1", "xpo2")
    if size("sense_amp", "xpo1")[2] != 1:
        fail("sense_amp: xpo1 and xpo2 are drawn with one finger each")
    release = Strip(c, xc, w_po, reset.cursor - gap)
    nodes, gates = release.piece("o1", ("se_late", l_po), "vddp", ("se_late", l_po), "o2")
    release.bar(nodes[0][0], x_blb)
    release.bar(nodes[1][0], xc)
    release.bar(nodes[2][0], x_bl)
    for pad_side, x in (("left", x_edge), ("right", x_tail)):
        release.gate_pad(nodes[1][0], pad_side, x, pair=[g[0] for g in gates])
    se_late_bottom = nodes[1][0]

    # Place the pmos halves of the output inverters
    s1p = single(release.cursor, "xs1p", "vddp", "o1", "s", "right", x_blb, xc, x_se)
    r1p = single(s1p.cursor, "xr1p", "r", "o2", "vddp", "left", x_bl, x_mirror, xc)
    pmos = (dl1p, dl2p, latch_p, reset, release, s1p, r1p)
    x_low, x_high = min(s.xa0 for s in pmos), max(s.xa1 for s in pmos)
    psd_bottom = r1p.bottom - PSD_ACTIV
    c.rect("psd", x_low - PSD_GATE, psd_bottom, x_high + PSD_GATE, dl1p.top + PSD_GATE)

    # Tie the n-well and join the vddp tracks
    tie_top = psd_bottom - PSD_TIE
    y_well_tie = well_tie(tie_top, x_edge, x_tail)
    c.rect("metal1", x_edge - VIA_PAD / 2, y_well_tie - BAR / 2, x_tail + VIA_PAD / 2, y_well_tie + BAR / 2)
    for x in (x_edge, xc, x_tail):
        c.via1(x, y_well_tie)
    for x in (xc, x_tail):
        c.via2(x, y_well_tie)
    c.rail(y_well_tie, "vddp")
    nwell_bottom = tie_top - CONT_PAD - NWELL_TIE
    c.rect("nwell", x_edge - NWELL_TIE - 0.2, nwell_bottom, x_tail + NWELL_TIE + 0.2, nwell_top)

    # Place the output nmos
    y = nwell_bottom - NWELL_NACTIV
    s1n = single(y, "xs1n", "s", "o1", "vss", "right", x_blb, x_se, 0)
    r1n = single(s1n.cursor, "xr1n", "vss", "o2", "r", "left", x_bl, w, x_mirror)
    bns = double(r1n.cursor, "xbns", "qb", "s", "vss", "left", x_se, x_blb, w)
    qnr = double(bns.cursor, "xqnr", "q", "r", "vss", "right", x_mirror, x_p2, 0)
    kqn = single(qnr.cursor, "xkqn", "q", "qb", "vss", "right", x_blb, x_p2, 0)
    kbn = single(kqn.cursor, "xkbn", "qb", "q", "vss", "left", x_p2, x_blb, w)
    qni = single(kbn.cursor, "xqni", "q", "iso", "vss", "right", x_p1, x_p2, 0)

    # Tie the substrate and run vss across
    y_substrate_tie = substrate_tie(qni.bottom - PSD_NACTIV - PSD_TIE)
    for x in (0, w):
        c.via2(x, y_substrate_tie)
    c.rail(y_substrate_tie, "vss", overhang=VIA_PAD / 2)

    # Run iso across between the wells
    y_iso = y_substrate_tie - RAIL - M2_SPACE - 0.03
    c.rail(y_iso, "iso")
    c.stack(x_p1, y_iso, m2=(M2_WIDTH, VIA_PAD), from_metal1=False)
    c.stack(x_bl, y_iso, m2=(M2_WIDTH, VIA_PAD), from_metal1=False)

    # Place the output latch pmos
    y = y_iso - RAIL / 2 - NWELL_SUBTIE - NWELL_PACTIV - 0.1
    kbp = single(y, "xkbp", "qb", "q", "vddp", "left", x_p2, x_blb, x_tail)
    w_keep, l_keep, n_keep = same("sense_amp", "xkqi", "xkqp")
    if n_keep != 2:
        fail("sense_amp: xkqi and xkqp are drawn with two fingers each")
    keeper = Strip(c, xc, w_keep, kbp.cursor)
    to_iso, to_qb = ("iso", l_keep), ("qb", l_keep)
    nodes, gates = keeper.piece("vddp", to_iso, "qp", to_qb, "q", to_qb, "qp", to_iso, "vddp")
    for y, net in nodes:
        if net == "q":
            keeper.bar(y, x_p2)
            keeper.gate_pad(y, "right", x_blb, pair=[gates[1][0], gates[2][0]])
        else:
            keeper.bar(y, x_tail if net == "vddp" else x_p1)
    for y, _, net in gates:
        if net == "iso":
            keeper.gate_pad(y, "left", x_bl)
    x_low, x_high = min(kbp.xa0, keeper.xa0), max(kbp.xa1, keeper.xa1)
    psd_bottom = keeper.bottom - PSD_ACTIV
    c.rect("psd", x_low - PSD_GATE, psd_bottom, x_high + PSD_GATE, kbp.top + PSD_GATE)

    # Tie the last n-well
    tie_top = psd_bottom - PSD_TIE
    tie_right = x_tail + 0.1
    y_last_tie = well_tie(tie_top, x_mirror, tie_right)
    c.rect("metal1", x_mirror + ACTIV_CONT - CUT_END, y_last_tie - BAR / 2, x_tail + VIA_PAD / 2, y_last_tie + BAR / 2)
    c.via1(x_tail, y_last_tie)
    bottom = tie_top - CONT_PAD - NWELL_TIE
    c.rect("nwell", x_low - PSD_GATE - 0.2, bottom, tie_right + NWELL_TIE, kbp.top + NWELL_PACTIV)

    # Run the tracks of the amplifier core
    # The middle track from the precharge rail ends as a vddp shield between the p tracks.
    track(xc, y_vddp, latch_n.nodes[-1][0])
    c.via1(xc, y_vddp)
    # Stop se_b and vddp on the middle track at the short via end caps, which leaves
    # metal2 space between them, and carry vddp past se_b on metal3.
    short = VIA / 2 + CUT_END
    track(xc, se_b_top, se_b_bottom, end=short)
    track(xc, vddp_top, y_well_tie, end=short)
    track(xc, latch_n.nodes[-1][0], vddp_top, layer="metal3")
    for y in (latch_n.nodes[-1][0], vddp_top):
        c.via2(xc, y)
    track(x_p1, p_top, p_bottom[0])
    track(x_p2, p_top, p_bottom[1])
    # Give o1 and o2 tracks of one length, so that both sides load alike
    for x in (x_bl, x_blb):
        track(x, latch_n.gates[0][0], r1n.gates[0][0])
    for x in (x_se, x_mirror):
        track(x, y_se, se_bottom)
    for x in (x_edge, x_tail):
        track(x, se_late_top, se_late_bottom)
    track(x_edge, y_well_tie, r1n.gates[0][0])
    track(x_tail, y_well_tie, y_last_tie)

    # Run the tracks of the output stage
    q_y = [y for y, net in nodes if net == "q"][0]
    qp_y = [y for y, net in nodes if net == "qp"]
    # Start r level with s, since each runs beside an o track
    track(x_se, s1p.nodes[1][0], bns.nodes[1][0])
    track(x_mirror, s1p.nodes[1][0], qnr.nodes[1][0])
    track(x_blb, bns.nodes[0][0], q_y)
    track(x_p2, qnr.nodes[0][0], q_y)
    track(x_p1, qni.gates[0][0], y_iso)
    track(x_bl, y_iso, gates[-1][0])
    track(x_p1, qp_y[0], qp_y[1])
    c.label("metal2", x_p2, q_y, "q", (x_p2 - M2_WIDTH / 2, q_y - 0.1, x_p2 + M2_WIDTH / 2, q_y + 0.1))
    return bottom, bl_end


def build(path):
    check_sizes()
    print("column.py: device sizes agree with spice/*.sp")
    library = gdstk.Library("fusret", unit=1e-6, precision=1e-9)
    cell = Bitcell()
    bitcell = library.new_cell("bitcell")
    cell.draw(bitcell)
    top = library.new_cell("column")
    c = Canvas(top, cell.width)
    h = cell.height

    # Stack the cells, every other one mirrored so that neighbours share contacts
    for row in range(ROWS):
        if row % 2 == 0:
            top.add(gdstk.Reference(bitcell, (0, row * h)))
        else:
            top.add(gdstk.Reference(bitcell, (0, (row + 1) * h), x_reflection=True))
        y_wl = row * h + h / 2
        c.label("metal3", CONT_PAD, y_wl, f"wl{row}", (0, y_wl - RAIL / 2, 2 * CONT_PAD, y_wl + RAIL / 2))

    print(f"column.py: {ROWS} cells of {cell.width:.3f} x {h:.3f} um")

    # Add ties and periphery
    ties = tie_row(c, cell, mirror=False)
    tie_row(c, cell, mirror=True)
    y_periphery, y_vddp = write_and_precharge(c, cell, ties)
    print("column.py: write driver and precharge placed")
    bottom, bl_end = sense_amp(c, cell, y_periphery - NWELL_SUBTIE - 0.1, y_vddp)
    print("column.py: sense amplifier placed")

    # Run shields, bitlines and vdda down the column
    top_edge = ROWS * h - ties["bottom"]
    for x in (0, cell.width):
        c.rect("metal2", x - TRACK / 2, bottom - 1.0, x + TRACK / 2, top_edge)
    for x0, x1 in (cell.bl_track, (cell.width - cell.bl_track[1], cell.width - cell.bl_track[0])):
        c.rect("metal2", x0, bl_end - VIA_PAD / 2, x1, top_edge)
    y_vdda = ties["y_vdda"] - VIA_PAD / 2
    c.rect("metal2", cell.xc - TRACK / 2, y_vdda, cell.xc + TRACK / 2, ROWS * h - y_vdda)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    height = top_edge - bottom + 1.0
    print(f"column.py: wrote {path}, pitch {cell.width:.3f} um, height {height:.2f} um")


def main():
    parser = argparse.ArgumentParser(description="Draw the fusret column.")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "build" / "layout" / "column.gds")
    build(parser.parse_args().output)


if __name__ == "__main__":
    main()
