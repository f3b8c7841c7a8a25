# fusret column layout


import gdstk

from drawing import *  # noqa: F403

# Periphery sizes in um, named as in spice/*.sp: finger width, length, fingers
SIZES.update({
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
})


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
    command_line(build, "column", "the fusret column")


if __name__ == "__main__":
    main()
