# fusret replica column layout


import gdstk

from drawing import *  # noqa: F403

# Replica sizes in um, named as in spice/replica_column.sp: finger width, length, fingers
SIZES.update({
    "replica_column": {
        **SIZES["bitcell"],
        "xpre": (0.40, 0.13, 1),
        "xpeq": (0.30, 0.13, 1),
        "xsa_in": (1.50, 0.13, 8),
        "xwr_en": (1.00, 0.13, 1),
        "xwr_data": (1.00, 0.13, 1),
    },
})

LAYERS.update({"via3": (49, 0), "metal4": (50, 0)})
PIN["metal4"] = (50, 2)
TEXT["metal4"] = (50, 25)

SCHEMATIC = ROOT / "spice" / "replica_column.sp"
STACK_PAD = 0.39
COLUMN_GDS = ROOT / "build" / "layout" / "column.gds"

# Metal3 starts one metal space (the same 0.21 um as metal2's) clear of bit
# 15, whose word lines end at x = 0 and whose vdda rails overhang to VIA_PAD / 2.
WL_START = M2_SPACE
VDDP_START = VIA_PAD / 2 + M2_SPACE


class NoRails(Canvas):
    """Canvas for the array ties, which leaves out their metal3 rails and labels."""

    def rect(self, layer, x0, y0, x1, y1):
        if layer != "metal3":
            super().rect(layer, x0, y0, x1, y1)

    def label(self, layer, x, y, text, box):
        pass


def column_rails(path):
    """Heights of the column's metal3 pins by name, from its GDS."""
    if not path.exists():
        fail(f"{path} is missing; the replica's rails line up with it, so build the column first")
    rails = {}
    for cell in gdstk.read_gds(str(path)).top_level():
        for label in cell.labels:
            if (label.layer, label.texttype) == TEXT["metal3"]:
                rails.setdefault(label.text, []).append(round(label.origin[1], 4))
    return rails


def stack_to_metal4(c, x, y):
    """Vias from metal1 up to metal4 at one point, with pads of the minimum metal area."""
    c.stack(x, y, m2=(STACK_PAD, STACK_PAD))
    c.square("metal3", x, y, STACK_PAD)
    c.square("via3", x, y, VIA)


def substrate_tie(c, w, tie_top, shields):
    y = tie_top - CONT_PAD / 2
    x0, x1 = 2 * ACTIV_SPACE, w - 2 * ACTIV_SPACE
    c.rect("activ", x0, tie_top - CONT_PAD, x1, tie_top)
    c.rect("psd", x0 - PSD_TIE, tie_top - CONT_PAD - PSD_TIE, x1 + PSD_TIE, tie_top + PSD_TIE)
    row_of_contacts(c, x0, x1, y)
    left = -VIA_PAD / 2 if 0 in shields else x0 + ACTIV_CONT - CUT_END
    c.rect("metal1", left, y - BAR / 2, w + VIA_PAD / 2, y + BAR / 2)
    for x in shields:
        c.via1(x, y)
    return y


def draw_replica_cell(cell, target):
    c = Canvas(target)
    h, w = cell.height, cell.width

    # Draw both halves of the bitcell, without its word line
    for turn in (lambda x, y: (x, y), lambda x, y: (w - x, h - y)):
        cell.draw_half(c, turn)

    # Tie qb to the supply strap
    x_qb = w - cell.x_pl
    c.rect("metal1", cell.xc, -BAR / 2, x_qb + HALF, BAR / 2)
    c.rect("metal1", x_qb - HALF, 0, x_qb + HALF, h - cell.y_gate_contact)


def selected_rows():
    """Replica cells whose access gates are on rwl, counted in the schematic."""
    on_rwl = [line for line in SCHEMATIC.read_text().splitlines()
              if line.split()[:1] and line.split()[0].lower().startswith("xsel")]
    if not on_rwl or any(line.split()[1:3] != ["rbl", "rwl"] for line in on_rwl):
        fail("replica_column: the schematic's Xsel cells must sit on rbl and rwl")
    return len(on_rwl)


def loads_and_precharge(c, cell, ties, rails, x_rwl):
    w, xc = cell.width, cell.xc
    x_bl, x_blb = cell.x_bl, w - cell.x_bl
    block = "replica_column"
    y_vddp = max(rails["vddp"])

    # Run the input load's vddp track between the blb track and the shield
    x_vddp = x_blb + 0.44

    # Place the write driver load, enable on vss and data on vddp
    # The stack keeps the column's heights, so rbl's drain load sits where bl's does.
    w_stack, l_en, _ = same(block, "xwr_en", "xwr_data")
    l_data = size(block, "xwr_data")[1]
    y_en = ties["bottom"] - M2_SPACE - 0.03 - RAIL / 2
    top = y_en - POLY_WIDTH / 2 - 2 * ENDCAP
    bottom = top - w_stack
    g_en, g_data = x_bl + pitch_of(l_en), xc - pitch_of(l_data)
    spans, _ = diffusion(c, x_bl - CONT_PAD / 2, xc + CONT_PAD / 2, bottom, top, (x_bl, xc))
    low, high = spans[0]
    c.rect("metal1", x_bl - BAR / 2, low - CUT_END, x_bl + BAR / 2, high + CUT_END)
    c.via1(x_bl, (low + high) / 2)

    # Take the stack's vss and the enable gate up to the rail under the array
    low, high = spans[1]
    c.rect("metal1", xc - HALF - CUT_END, low, xc + HALF + CUT_END, ties["y_vss"])
    c.stack(xc, ties["y_vss"], m2=(0.60, VIA_PAD))
    c.rect("poly", g_en - l_en / 2, bottom - ENDCAP, g_en + l_en / 2, y_en)
    c.poly_contact(g_en, y_en)
    c.rect("metal1", g_en - HALF - CUT_END, y_en - HALF, xc, y_en + HALF)

    # Take the data gate down to the vddp rail
    y_data = bottom - HALF - POLY_CONT_ACTIV
    c.rect("poly", g_data - l_data / 2, y_data, g_data + l_data / 2, top + ENDCAP)
    c.poly_contact(g_data, y_data)
    c.rect("metal1", g_data - HALF - CUT_END, y_data - HALF, g_data + HALF + CUT_END, y_data + HALF)
    c.rect("metal1", g_data - HALF, y_vddp, g_data + HALF, y_data)

    # The rwl strap ends at the lowest selected row: a word line's 32 gates are
    # matched by the selected cells alone, so rwl carries no load device
    y_rwl = cell.height / 2

    # Lay the vddp rail over an n-well tie
    tie = (x_bl - CONT_PAD / 2, x_blb + CONT_PAD / 2)
    c.rect("activ", tie[0], y_vddp - CONT_PAD / 2, tie[1], y_vddp + CONT_PAD / 2)
    row_of_contacts(c, tie[0], tie[1], y_vddp)
    c.rect("metal1", tie[0] + ACTIV_CONT - CUT_END, y_vddp - BAR / 2, x_vddp + VIA_PAD / 2, y_vddp + BAR / 2)
    c.rail(y_vddp, "vddp")

    # Join both vddp tracks at the rail
    for x in (x_blb, x_vddp):
        c.via1(x, y_vddp)
    c.rect("metal2", x_blb - TRACK / 2, y_vddp - VIA_PAD / 2, x_vddp + M2_WIDTH / 2, y_vddp + VIA_PAD / 2)
    c.via2((x_blb + x_vddp) / 2, y_vddp)

    # Place the pull-up and the equaliser's stand-in, pre_n between them
    w_up, l_up, _ = size(block, "xpre")
    w_eq, l_eq, _ = size(block, "xpeq")
    g_up = x_bl + pitch_of(l_up)
    if g_up + l_up / 2 + CONT_GATE + HALF > xc - EPS:
        fail("replica_column: the pull-up does not fit the column pitch")
    up_top = y_vddp - CONT_PAD / 2 - PSD_TIE - PSD_GATE
    up_bottom = up_top - w_up
    y_pre = up_bottom - POLY_CONT_ACTIV - HALF
    if abs(y_pre - max(rails["pre_n"])) > EPS:
        fail(f"replica_column: pre_n falls at {y_pre:.3f} um, not at the column's {max(rails['pre_n']):.3f} um")
    eq_top = y_pre - POLY_CONT_ACTIV - HALF
    eq_bottom = eq_top - w_eq
    up, _ = diffusion(c, x_bl - CONT_PAD / 2, xc + CONT_PAD / 2, up_bottom, up_top, (x_bl, xc))
    eq, eq_extent = diffusion(c, x_bl - CONT_PAD / 2, x_blb + CONT_PAD / 2, eq_bottom, eq_top, (x_bl, x_blb))
    c.rect("poly", g_up - l_up / 2, y_pre - POLY_WIDTH / 2, g_up + l_up / 2, up_top + ENDCAP)
    c.rect("poly", xc - l_eq / 2, eq_bottom - ENDCAP, xc + l_eq / 2, y_pre + POLY_WIDTH / 2)
    c.rect("poly", g_up - l_up / 2, y_pre - POLY_WIDTH / 2, xc + l_eq / 2, y_pre + POLY_WIDTH / 2)
    x_pre = (g_up + xc) / 2
    c.poly_contact(x_pre, y_pre)
    c.rail(y_pre, "pre_n")
    c.stack(x_pre, y_pre)

    # Join rbl's contacts and take vddp's up to the rail
    c.rect("metal1", x_bl - BAR / 2, eq[0][0] - CUT_END, x_bl + BAR / 2, up[0][1] + CUT_END)
    c.via1(x_bl, y_pre)
    c.rect("metal1", xc - BAR / 2, up[1][0] - CUT_END, xc + BAR / 2, y_vddp)
    c.rect("metal1", x_blb - BAR / 2, eq[1][0] - CUT_END, x_blb + BAR / 2, y_vddp)

    # Cover the pmos with implant and well
    c.rect("psd", x_bl - CONT_PAD / 2 - PSD_ACTIV, eq_bottom - PSD_GATE, x_blb + CONT_PAD / 2 + PSD_ACTIV, up_top + PSD_GATE)
    nwell_bottom = min(eq_bottom - PSD_GATE, eq_extent[0]) - NWELL_PACTIV
    margin = CONT_PAD / 2 + NWELL_PACTIV + 0.1
    nwell_top = y_vddp + CONT_PAD / 2 + NWELL_TIE
    if nwell_top + NWELL_NACTIV > bottom - EPS:
        fail("replica_column: the precharge n-well is too near the loads above it")
    c.rect("nwell", x_bl - margin, nwell_bottom, x_blb + margin, nwell_top)
    return nwell_bottom, x_vddp, y_rwl


def sense_load(c, cell, y_top, x_vddp):
    w, xc = cell.width, cell.xc
    x_bl = cell.x_bl

    # Tie the substrate above the load
    # Its vss bar reaches both shields, as the column's does at the same height.
    substrate_tie(c, w, y_top, (0, w))

    # Place the input load, rbl on every gate and vddp on every node
    width, length, fingers = size("replica_column", "xsa_in")
    if fingers % 2:
        fail("replica_column: the input load is drawn in pairs of fingers")
    strip = Strip(c, xc, width, y_top - CONT_PAD - PSD_TIE - PSD_NACTIV)
    tokens = ["vddp"]
    for _ in range(fingers):
        tokens += [("rbl", length), "vddp"]
    nodes, gates = strip.piece(*tokens)
    for i, (y, _) in enumerate(nodes):
        strip.bar(y, x_vddp)
        if i % 2:
            strip.gate_pad(y, "left", x_bl, pair=[gates[i - 1][0], gates[i][0]])
    x_track = (x_vddp - M2_WIDTH / 2, x_vddp + M2_WIDTH / 2)

    # Tie the substrate below the load and run vss across
    # The bar stops short of the left shield, where bit 15's tail tracks come within metal1 space.
    y_tie = substrate_tie(c, w, strip.bottom - PSD_NACTIV - PSD_TIE, (w,))
    for x in (0, w):
        c.via2(x, y_tie)
    c.rail(y_tie, "vss", overhang=VIA_PAD / 2)
    bottom = y_tie - CONT_PAD / 2 - PSD_TIE
    return bottom, nodes[-1][0], x_track


def build(path):
    check_sizes()
    print("replica_column.py: device sizes agree with spice/*.sp")
    rails = column_rails(COLUMN_GDS)
    print(f"replica_column.py: rails of {COLUMN_GDS.name} read")
    library = gdstk.Library("fusret", unit=1e-6, precision=1e-9)
    cell = Bitcell()
    replica_cell = library.new_cell("replica_cell")
    draw_replica_cell(cell, replica_cell)
    top = library.new_cell("replica_column")
    c = Canvas(top, cell.width)
    h, w = cell.height, cell.width
    x_blb = w - cell.x_bl
    x_rwl = x_blb - TRACK / 2 - M2_SPACE - STACK_PAD / 2 - 0.055

    # Stack the cells, every other one mirrored
    for row in range(ROWS):
        if row % 2 == 0:
            top.add(gdstk.Reference(replica_cell, (0, row * h)))
        else:
            top.add(gdstk.Reference(replica_cell, (0, (row + 1) * h), x_reflection=True))

    # Run the selected rows' word lines to the rwl strap and the others to vss
    selected = selected_rows()
    for row in range(ROWS):
        y = row * h + h / 2
        if row < selected:
            c.rect("metal3", WL_START, y - RAIL / 2, w - WL_START, y + RAIL / 2)
            c.square("via3", x_rwl, y, VIA)
        else:
            c.rect("metal3", WL_START, y - RAIL / 2, w + VIA_PAD / 2, y + RAIL / 2)
            c.via2(w, y)
    print(f"replica_column.py: {ROWS} replica cells, {selected} on rwl")

    # Add ties with the replica's own rails
    # vddp stops short of the left edge to clear bit 15's vdda rail, while vss
    # overlaps bit 15's.
    ties = tie_row(NoRails(top, w), cell, mirror=False)
    tie_row(NoRails(top, w), cell, mirror=True)
    if abs(ties["y_vss"] - max(rails["vss"])) > EPS:
        fail(f"replica_column: vss falls at {ties['y_vss']:.3f} um, not at the column's {max(rails['vss']):.3f} um")
    top_y = ROWS * h
    for y_vddp, y_vss in ((ties["y_vdda"], ties["y_vss"]), (top_y - ties["y_vdda"], top_y - ties["y_vss"])):
        c.rect("metal3", VDDP_START, y_vddp - RAIL / 2, w + VIA_PAD / 2, y_vddp + RAIL / 2)
        c.rect("metal3", -VIA_PAD / 2, y_vss - RAIL / 2, w + VIA_PAD / 2, y_vss + RAIL / 2)
        c.via2(x_blb, y_vddp)
    y_vss = ties["y_vss"]
    c.label("metal3", CONT_PAD, y_vss, "vss", (0, y_vss - RAIL / 2, 2 * CONT_PAD, y_vss + RAIL / 2))

    # Add the periphery
    y_periphery, x_vddp, y_rwl = loads_and_precharge(c, cell, ties, rails, x_rwl)
    print("replica_column.py: write load and precharge placed")
    bottom, y_vddp_end, vddp_track = sense_load(c, cell, y_periphery - NWELL_SUBTIE - 0.1, x_vddp)
    print("replica_column.py: sense amplifier load placed")

    # Run shields, rbl and vddp down the column
    top_edge = top_y - ties["bottom"]
    for x in (0, w):
        c.rect("metal2", x - TRACK / 2, bottom, x + TRACK / 2, top_edge)
    c.rect("metal2", cell.bl_track[0], bottom, cell.bl_track[1], top_edge)
    y_vddp = max(rails["vddp"])
    c.rect("metal2", x_blb - TRACK / 2, y_vddp - VIA_PAD / 2, x_blb + TRACK / 2, top_edge)
    c.rect("metal2", vddp_track[0], y_vddp_end - VIA_PAD / 2, vddp_track[1], y_vddp)
    y_vdda = ties["y_vdda"] - VIA_PAD / 2
    c.rect("metal2", cell.xc - TRACK / 2, y_vdda, cell.xc + TRACK / 2, top_y - y_vdda)

    # Run the rwl strap up to its pin at the top
    strap = (x_rwl - TRACK / 2, y_rwl - VIA_PAD / 2, x_rwl + TRACK / 2, top_edge)
    c.rect("metal4", *strap)
    c.label("metal4", x_rwl, top_edge - RAIL / 2, "rwl", (strap[0], top_edge - RAIL, strap[2], top_edge))

    # Label rbl at the bottom edge
    pin = (cell.bl_track[0], bottom, cell.bl_track[1], bottom + RAIL)
    c.label("metal2", cell.x_bl, bottom + RAIL / 2, "rbl", pin)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"replica_column.py: wrote {path}, {w:.3f} x {top_edge - bottom:.2f} um, "
          f"y {bottom:.3f} to {top_edge:.3f} um")


def main():
    command_line(build, "replica_column", "the fusret replica column")


if __name__ == "__main__":
    main()
