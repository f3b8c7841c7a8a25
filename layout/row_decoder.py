# fusret row decoder layout


import gdstk

from drawing import *  # noqa: F403

BLOCK = "row_decoder"
WORDS = 16
LENGTH = 0.13

# Decoder sizes in um, named as in spice/row_decoder.sp: finger width, length, fingers
WORD_STAGE = {
    "n1": (1.20, LENGTH, 1), "n2": (1.20, LENGTH, 1), "n3": (1.20, LENGTH, 1),
    "p1": (0.60, LENGTH, 2), "p2": (0.60, LENGTH, 1), "p3": (0.60, LENGTH, 1),
    "dn": (1.00, LENGTH, 2), "dp": (0.60, LENGTH, 5), "c": (0.30, LENGTH, 1),
}
PREDECODE_STAGE = {
    "gn1": (0.80, LENGTH, 1), "gn2": (0.80, LENGTH, 1),
    "gp1": (0.60, LENGTH, 1), "gp2": (0.60, LENGTH, 1),
    "dn": (1.00, LENGTH, 1), "dp": (0.50, LENGTH, 4),
}
SIZES["row_decoder"] = {
    **{f"xw{w}{d}": s for w in [*range(WORDS), "r"] for d, s in WORD_STAGE.items()},
    **{f"x{p}{k}{d}": s for p in ("pl", "ph") for k in range(4) for d, s in PREDECODE_STAGE.items()},
    **{f"xia{b}n": (0.50, LENGTH, 1) for b in range(4)},
    **{f"xia{b}p": (0.40, LENGTH, 2) for b in range(4)},
    "xien": (1.00, LENGTH, 1), "xiep": (1.00, LENGTH, 2),
    "xenn1": (1.00, LENGTH, 3), "xenn2": (1.00, LENGTH, 1),
    "xenp1": (2.00, LENGTH, 3), "xenp2": (2.00, LENGTH, 3),
}

ROW = Bitcell().height
PAIR = 2 * ROW
GATE = pitch_of(LENGTH)
M2_PITCH = M2_WIDTH + M2_SPACE
VIA_END = VIA / 2 + CUT_END
CONT_END = HALF + CUT_END
BAR_HALF = BAR / 2
PAD_HALF = VIA_PAD / 2
M1_AREA = 0.09
# Half length of a metal1 bar of the minimum area, for a via beside a lone contact
AREA_HALF = snap(M1_AREA / BAR / 2 + GRID)

# Keep everything but the word lines this far left of bit 0, clear of its
# shield strap, its tie diffusion and its n-well (NW.b1 to the array's vdda well).
RIGHT_EDGE = -0.50
M1_RIGHT_EDGE = -0.34

# Stage lines in metal2, measured from the vss rail
# iso runs low, clear of the neighbour's iso across the shared vss rail; en and
# the second predecoded line sit between it and the gate contact row.
ISO_V = 0.22
EN_V = 0.70
SECOND_V = 1.25
LOW = ROW / 2
HIGH = PAIR - ROW / 2

# From the nearest track to a stage's first contact column, the stage's vias
# from metal1 to metal2 on the way, and ties under the rails short of the stages
STAGE_GAP = 0.87
U_VIA = -0.41
TIE_GAP = 0.45

# Lines of the enable row in metal3, measured from its vss rail
EN_OUT_V = 2.80
ISO_JOIN_V = 0.30


class Profile:
    """Vertical bands of a row of gates: nmos from the vss rail up, pmos from the vddp rail down."""

    def __init__(self, height, n_width, p_width):
        self.height = height
        self.n_bottom = RAIL / 2 + M1_SPACE - (ACTIV_CONT - CUT_END)
        self.n_top = self.n_bottom + n_width
        self.nwell = self.n_top + NWELL_NACTIV
        self.p_bottom = self.nwell + NWELL_PACTIV
        self.p_top = self.p_bottom + p_width
        self.gate_row = snap((self.n_top + self.p_bottom) / 2)
        if self.p_top > height - self.n_bottom + EPS:
            fail(f"row_decoder: a {height} um row holds no {n_width} um nmos with a {p_width} um pmos")


WORD_ROW = Profile(PAIR, 1.20, 0.60)
ENABLE_ROW = Profile(4.24, 1.00, 2.00)


class Frame:
    """Local drawing: x = x0 + sx * u runs away from the tracks, y = y0 + sy * v from the vss rail."""

    def __init__(self, c, x0, sx, y0, sy, profile):
        self.c, self.x0, self.sx, self.y0, self.sy, self.p = c, x0, sx, y0, sy, profile

    def x(self, u):
        return self.x0 + self.sx * u

    def y(self, v):
        return self.y0 + self.sy * v

    def u(self, x):
        return (x - self.x0) * self.sx

    def rect(self, layer, u0, v0, u1, v1):
        self.c.rect(layer, self.x(u0), self.y(v0), self.x(u1), self.y(v1))

    def square(self, layer, u, v, side):
        self.c.square(layer, self.x(u), self.y(v), side)

    def via1(self, u, v):
        self.c.via1(self.x(u), self.y(v))

    def via2(self, u, v):
        self.c.via2(self.x(u), self.y(v))

    def pad(self, u, v):
        """Metal1 pad with a via1 to metal2."""
        self.square("metal1", u, v, VIA_PAD)
        self.via1(u, v)

    def poly_pad(self, u, v):
        self.square("poly", u, v, CONT_PAD)
        self.square("cont", u, v, CONT)

    def line(self, layer, u0, u1, v, half):
        self.rect(layer, min(u0, u1), v - half, max(u0, u1), v + half)

    def post(self, layer, u, v0, v1, half):
        self.rect(layer, u - half, min(v0, v1), u + half, max(v0, v1))


def contacts(f, u, v0, v1):
    """Contact column over a node spanning v0 to v1, as centres."""
    count = max(1, int((v1 - v0 - CONT_PAD) / CONT_PITCH + EPS) + 1)
    first = (v0 + v1) / 2 - (count - 1) * CONT_PITCH / 2
    centres = [first + i * CONT_PITCH for i in range(count)]
    for v in centres:
        f.square("cont", u, v, CONT)
    return centres


def diffusion(f, nodes, v0, v1):
    """Activ over node columns with contacts where a node is named; returns contact centres by node."""
    if v1 - v0 < CONT_PAD - EPS:
        fail(f"row_decoder: a {v1 - v0:.2f} um device is too narrow for its contacts")
    f.rect("activ", nodes[0][0] - CONT_PAD / 2, v0, nodes[-1][0] + CONT_PAD / 2, v1)
    return {u: contacts(f, u, v0, v1) for u, net in nodes if net}


def down(f, u, centres):
    """Node to the vss rail."""
    f.post("metal1", u, 0, max(centres) + CONT_END, HALF)


def up(f, u, centres):
    """Node to the vddp rail."""
    f.post("metal1", u, min(centres) - CONT_END, f.p.height, HALF)


def covered(f, u, centres):
    f.post("metal1", u, min(centres) - CONT_END, max(centres) + CONT_END, HALF)


def gate(f, u, v0, v1):
    f.rect("poly", u - LENGTH / 2, v0, u + LENGTH / 2, v1)


def pmos_cover(f, u0, u1, width):
    # The implant runs on to the vddp rail's centre, where it meets the mirrored
    # row's, because the two would otherwise stand 0.30 um apart (pSD.b).
    p = f.p
    f.rect("psd", u0 - CONT_PAD / 2 - PSD_ACTIV, p.p_top - width - PSD_GATE, u1 + CONT_PAD / 2 + PSD_ACTIV, p.height)


def stage_line(f, u_via, u_gate, v_line):
    """Metal2 from a via at the stage edge to a gate contact, dropped to the line at v_line."""
    gc = f.p.gate_row
    f.pad(u_gate, gc)
    f.via1(u_via, v_line)
    f.post("metal2", u_gate, v_line - M2_WIDTH / 2, gc + VIA_END, M2_WIDTH / 2)
    f.line("metal2", u_via - VIA_END, u_gate + M2_WIDTH / 2, v_line, M2_WIDTH / 2)


def inverter(f, n_name, p_name, u_pad, drain, out_v=None):
    """Inverter with its input bar contacted at u_pad and its output on a metal2 post at drain."""
    p = f.p
    w_n, l_n, n_fingers = size(BLOCK, n_name)
    w_p, l_p, p_fingers = size(BLOCK, p_name)
    if n_fingers != 1 or l_n != LENGTH or l_p != LENGTH:
        fail(f"row_decoder: {n_name} is drawn as one finger of the common length")
    nodes = [drain + 2 * GATE * i for i in range(p_fingers + 1)]
    fingers = [drain + GATE + 2 * GATE * i for i in range(p_fingers)]
    gc = p.gate_row

    # Draw both diffusions and the gates
    p_contacts = diffusion(f, [(u, "p") for u in nodes], p.p_top - w_p, p.p_top)
    n_contacts = diffusion(f, [(u, "n") for u in nodes[:2]], p.n_bottom, p.n_bottom + w_n)
    gate(f, fingers[0], p.n_bottom - ENDCAP, p.p_top + ENDCAP)
    for u in fingers[1:]:
        gate(f, u, gc - POLY_WIDTH / 2, p.p_top + ENDCAP)
    f.line("poly", u_pad, fingers[-1] + LENGTH / 2, gc, POLY_WIDTH / 2)
    f.poly_pad(u_pad, gc)
    pmos_cover(f, nodes[0], nodes[-1], w_p)

    # Wire the supplies and the output
    outputs = nodes[0::2]
    for u in nodes[1::2]:
        up(f, u, p_contacts[u])
    down(f, nodes[1], n_contacts[nodes[1]])
    v_p = p_contacts[drain][len(p_contacts[drain]) // 2]
    v_n = n_contacts[drain][len(n_contacts[drain]) // 2]
    for u in outputs:
        covered(f, u, p_contacts[u])
        f.pad(u, v_p)
    covered(f, drain, n_contacts[drain])
    f.pad(drain, v_n)
    f.line("metal2", drain - VIA_END, outputs[-1] + VIA_END, v_p, M2_WIDTH / 2)
    low = min(v_n, out_v if out_v is not None else v_n) - VIA_END
    f.post("metal2", drain, low, v_p + M2_WIDTH / 2, M2_WIDTH / 2)
    if out_v is not None:
        f.via2(drain, out_v)
    return {"end": nodes[-1] + CONT_PAD / 2, "nodes": nodes}


def word_stage(f, name, u_via, u_iso, out_v):
    """NAND3 of en and two predecoded lines, word-line driver and iso clamp."""
    p = f.p
    w_n, _, _ = same(BLOCK, f"{name}n1", f"{name}n2", f"{name}n3")
    w_p, _, _ = same(BLOCK, f"{name}p1", f"{name}p2", f"{name}p3", f"{name}dp")
    w_dn, _, n_fingers = size(BLOCK, f"{name}dn")
    p_fingers = size(BLOCK, f"{name}dp")[2]
    gc = p.gate_row
    if w_n > p.n_top - p.n_bottom + EPS or w_p > p.p_top - p.p_bottom + EPS:
        fail(f"row_decoder: {name} NAND3 does not fit the {PAIR} um row pair")
    if [size(BLOCK, f"{name}{d}")[2] for d in ("p1", "p2", "p3")] != [2, 1, 1]:
        fail(f"row_decoder: {name} NAND3 is drawn with two en pmos fingers and one for each predecoded line")
    if n_fingers != 2 or p_fingers % 2 != 1:
        fail(f"row_decoder: {name} driver is drawn with two nmos fingers and an odd count of pmos fingers")

    # Place the NAND3, first predecoded line nearest the tracks and en beside the output
    c0, g0, c1, g1, c2, g2 = (i * GATE for i in range(6))
    c3 = snap(g2 + PAD_HALF + M1_SPACE + HALF)
    g3, c4 = c3 + GATE, c3 + 2 * GATE
    # The driver's pmos continues the NAND3's diffusion from the vddp contact c4,
    # which saves the gap that a diffusion of its own would need.
    nodes = [c4 + 2 * GATE * i for i in range(p_fingers + 1)]
    fingers = [u + GATE for u in nodes[:-1]]
    outputs = nodes[1::2]
    n_contacts = diffusion(f, [(c0, "vss"), (c1, None), (c2, None), (c3, "wb")], p.n_bottom, p.n_bottom + w_n)
    p_contacts = diffusion(f, [(c0, "vddp"), (c1, "wb"), (c2, "vddp"), (c3, "wb")] + [(u, "p") for u in nodes],
                           p.p_top - w_p, p.p_top)
    for u in (g0, g1, g2):
        gate(f, u, p.n_bottom - ENDCAP, p.p_top + ENDCAP)
        f.poly_pad(u, gc)

    # Add the second en pmos finger beyond the output, fed in poly under the output's metal1
    gate(f, g3, gc - POLY_WIDTH / 2, p.p_top + ENDCAP)
    f.line("poly", g2, g3 + LENGTH / 2, gc, POLY_WIDTH / 2)

    # Take the first line in metal1 and the others up to metal2
    f.line("metal1", u_via, g0 + CONT_END, gc, BAR_HALF)
    stage_line(f, u_via, g1, SECOND_V)
    stage_line(f, u_via, g2, EN_V)

    # Join the NAND3 output
    down(f, c0, n_contacts[c0])
    up(f, c0, p_contacts[c0])
    up(f, c2, p_contacts[c2])
    v_p = p_contacts[c1][0]
    f.post("metal1", c3, min(n_contacts[c3]) - CONT_END, max(p_contacts[c3]) + CONT_END, HALF)
    covered(f, c1, p_contacts[c1])
    for u in (c1, c3):
        f.pad(u, v_p)
    f.line("metal2", c1 - VIA_END, c3 + VIA_END, v_p, M2_WIDTH / 2)

    # Place the driver's nmos under its first two fingers, vss on the outside
    n_nodes = nodes[:n_fingers + 1]
    d_contacts = diffusion(f, [(u, "n") for u in n_nodes], p.n_bottom, p.n_bottom + w_dn)
    for u in fingers[:n_fingers]:
        gate(f, u, p.n_bottom - ENDCAP, p.p_top + ENDCAP)
    for u in fingers[n_fingers:]:
        gate(f, u, gc - POLY_WIDTH / 2, p.p_top + ENDCAP)

    # Contact the driver's gates over the vss column past its output
    # The pad's poly spans the two fingers beside it, because a bare pad would
    # leave 0.04 um notches to them (Gat.b).
    u_pad = nodes[2]
    f.line("poly", fingers[0] - LENGTH / 2, fingers[-1] + LENGTH / 2, gc, POLY_WIDTH / 2)
    f.line("poly", fingers[1] - LENGTH / 2, fingers[2] + LENGTH / 2, gc, CONT_PAD / 2)
    f.poly_pad(u_pad, gc)
    f.line("metal1", c3 - HALF, u_pad + CONT_END, gc, BAR_HALF)

    # Wire the driver's supplies and carry its output to the word line
    for u in nodes[0::2]:
        up(f, u, p_contacts[u])
    for u in n_nodes[0::2]:
        down(f, u, d_contacts[u])
    drain = outputs[0]
    v_n = d_contacts[drain][len(d_contacts[drain]) // 2]
    for u in outputs:
        covered(f, u, p_contacts[u])
        f.pad(u, v_p)
    covered(f, drain, d_contacts[drain])
    f.pad(drain, v_n)
    f.post("metal2", drain, min(v_n, out_v) - VIA_END, v_p + M2_WIDTH / 2, M2_WIDTH / 2)
    f.via2(drain, out_v)
    pmos_cover(f, c0, nodes[-1], w_p)

    # Place the clamp under the driver's pmos, beyond its nmos
    w_c, _, _ = size(BLOCK, f"{name}c")
    source = snap(n_nodes[-1] + 2 * GATE)
    u_clamp = source + GATE
    line = snap(u_clamp + M2_PITCH)
    if line > nodes[-1] + EPS:
        fail(f"row_decoder: {name} clamp does not fit under the driver's pmos")
    clamp = diffusion(f, [(source, "vss"), (line, "wl")], p.n_bottom, p.n_bottom + w_c)
    v_c = clamp[line][0]
    # The gate contact stands high enough that its pad clears the vss strap beside it.
    v_pad = snap(max(clamp[source]) + CONT_END + M1_SPACE + PAD_HALF)
    gate(f, u_clamp, p.n_bottom - ENDCAP, v_pad)
    f.poly_pad(u_clamp, v_pad)
    f.pad(u_clamp, v_pad)
    down(f, source, clamp[source])
    f.line("metal1", line - AREA_HALF, line + AREA_HALF, v_c, BAR_HALF)
    f.via1(line, v_c)
    f.post("metal2", line, v_c - VIA_END, v_p, M2_WIDTH / 2)
    f.line("metal2", drain - VIA_END, max(outputs[-1] + VIA_END, line + M2_WIDTH / 2), v_p, M2_WIDTH / 2)
    f.line("metal2", u_iso, u_clamp + M2_WIDTH / 2, ISO_V, M2_WIDTH / 2)
    f.post("metal2", u_clamp, ISO_V - M2_WIDTH / 2, v_pad + VIA_END, M2_WIDTH / 2)
    return {"drain": drain, "first": g0, "end": nodes[-1] + CONT_PAD / 2}


def predecode_stage(f, name, u_via, out_v):
    """NAND2 of two address lines and its driver."""
    p = f.p
    w_n, _, _ = same(BLOCK, f"{name}gn1", f"{name}gn2")
    w_p, _, _ = same(BLOCK, f"{name}gp1", f"{name}gp2")
    gc = p.gate_row

    # Place the NAND2, second input nearest the tracks
    c0, g0, c1, g1 = (i * GATE for i in range(4))
    c2 = snap(g1 + PAD_HALF + M1_SPACE + VIA_END)
    n_contacts = diffusion(f, [(c0, "vss"), (c1, None), (c2, "out")], p.n_bottom, p.n_bottom + w_n)
    p_contacts = diffusion(f, [(c0, "vddp"), (c1, "out"), (c2, "vddp")], p.p_top - w_p, p.p_top)
    for u in (g0, g1):
        gate(f, u, p.n_bottom - ENDCAP, p.p_top + ENDCAP)
        f.poly_pad(u, gc)
    f.line("metal1", u_via, g0 + CONT_END, gc, BAR_HALF)
    stage_line(f, u_via, g1, SECOND_V)

    # Join the output, pmos to nmos in metal2 over the vddp contact
    down(f, c0, n_contacts[c0])
    up(f, c0, p_contacts[c0])
    up(f, c2, p_contacts[c2])
    v_p = p_contacts[c1][0]
    covered(f, c1, p_contacts[c1])
    f.pad(c1, v_p)
    f.line("metal2", c1 - VIA_END, c2 + M2_WIDTH / 2, v_p, M2_WIDTH / 2)
    f.post("metal2", c2, gc - VIA_END, v_p + M2_WIDTH / 2, M2_WIDTH / 2)
    f.post("metal1", c2, min(n_contacts[c2]) - CONT_END, gc, HALF)
    f.via1(c2, gc)
    drain = snap(c2 + CONT_PAD + ACTIV_SPACE)
    u_pad = snap((c2 + drain) / 2)
    f.line("metal1", c2 - VIA_END, u_pad + CONT_END, gc, BAR_HALF)

    # Place the driver
    driver = inverter(f, f"{name}dn", f"{name}dp", u_pad, drain, out_v)
    pmos_cover(f, c0, driver["nodes"][-1], w_p)
    return {"drain": drain, "first": g0, "end": driver["end"]}


def input_inverter(f, n_name, p_name, out_v):
    """Inverter whose input bar is contacted nearest the tracks."""
    drain = snap(PAD_HALF + M1_SPACE)
    driver = inverter(f, n_name, p_name, 0.0, drain, out_v)
    w_p = size(BLOCK, p_name)[0]
    pmos_cover(f, drain, driver["nodes"][-1], w_p)
    return {"drain": drain, "first": 0.0, "end": driver["end"]}


def enable_gate(f, v_en):
    """en = not (wl_en_n or iso): iso contacted nearest the tracks, wl_en_n at the far end."""
    p = f.p
    gc = p.gate_row
    w_n, _, _ = same(BLOCK, "xenn1", "xenn2")
    w_p, _, fingers = same(BLOCK, "xenp1", "xenp2")
    if fingers % 2 != 1 or size(BLOCK, "xenn1")[2] != fingers or size(BLOCK, "xenn2")[2] != 1:
        fail("row_decoder: the enable pmos and the wl_en_n nmos are drawn as the same odd count of fingers, "
             "the iso nmos as one")

    # Place the pmos stack in one diffusion, iso fingers from vddp, then wl_en_n fingers to en
    p0 = snap(PAD_HALF + M1_SPACE)
    nodes = [p0 + 2 * GATE * i for i in range(2 * fingers + 1)]
    gates = [u + GATE for u in nodes[:-1]]
    middle = nodes[fingers]
    p_nets = ["vddp" if (fingers - i) % 2 else "enm" for i in range(fingers)]
    p_nets += ["en" if (i - fingers) % 2 else "enm" for i in range(fingers, 2 * fingers + 1)]
    pc = diffusion(f, list(zip(nodes, p_nets)), p.p_top - w_p, p.p_top)

    # Place the nmos under the last iso finger and every wl_en_n finger, vss where the pmos has enm
    n_nodes = nodes[fingers - 1:]
    n_nets = ["vss" if (i - fingers) % 2 == 0 else "en" for i in range(fingers - 1, 2 * fingers + 1)]
    nc = diffusion(f, list(zip(n_nodes, n_nets)), p.n_bottom, p.n_bottom + w_n)
    for u in gates[:fingers - 1]:
        gate(f, u, gc - POLY_WIDTH / 2, p.p_top + ENDCAP)
    for u in gates[fingers - 1:]:
        gate(f, u, p.n_bottom - ENDCAP, p.p_top + ENDCAP)
    u_far = snap(nodes[-1] + HALF + M1_SPACE + PAD_HALF)
    f.line("poly", 0.0, gates[fingers - 1] + LENGTH / 2, gc, POLY_WIDTH / 2)
    f.line("poly", gates[fingers] - LENGTH / 2, u_far, gc, POLY_WIDTH / 2)
    f.poly_pad(0.0, gc)
    f.poly_pad(u_far, gc)
    f.pad(u_far, gc)
    pmos_cover(f, nodes[0], nodes[-1], w_p)

    # Wire vddp, vss and the middle node
    for u, net in zip(nodes, p_nets):
        if net == "vddp":
            up(f, u, pc[u])
    for u, net in zip(n_nodes, n_nets):
        if net == "vss":
            down(f, u, nc[u])
    v_m = pc[middle][-2]
    shared = [u for u, net in zip(nodes, p_nets) if net == "enm"]
    for u in shared:
        covered(f, u, pc[u])
        f.pad(u, v_m)
    f.line("metal2", shared[0] - VIA_END, shared[-1] + VIA_END, v_m, M2_WIDTH / 2)

    # Join en in metal1 along the gate row and take it up at the middle node
    pmos_en = [u for u, net in zip(nodes, p_nets) if net == "en"]
    nmos_en = [u for u, net in zip(n_nodes, n_nets) if net == "en"]
    for u in pmos_en:
        f.post("metal1", u, gc - BAR_HALF, max(pc[u]) + CONT_END, HALF)
    for u in nmos_en:
        f.post("metal1", u, min(nc[u]) - CONT_END, gc + BAR_HALF, HALF)
    f.line("metal1", nmos_en[0] - HALF, pmos_en[-1] + HALF, gc, BAR_HALF)
    f.via1(middle, gc)
    f.post("metal2", middle, gc - VIA_END, v_en + VIA_END, M2_WIDTH / 2)
    f.via2(middle, v_en)
    return {"first": 0.0, "en": middle, "far": u_far, "end": nodes[-1] + CONT_PAD / 2}


class Tracks:
    """Vertical metal2 tracks between the two stage columns, joined to the stages in metal1 and metal3."""

    def __init__(self, c):
        self.c = c
        self.x = {}
        self.ends = {}

    def add(self, net, x):
        self.x[net] = snap(x)

    def reach(self, net, y):
        low, high = self.ends.get(net, (y, y))
        self.ends[net] = (min(low, y), max(high, y))

    def tap(self, net, y, x_from):
        """Metal1 from x_from to the track, with a via1 on it."""
        x = self.x[net]
        self.c.rect("metal1", min(x, x_from) - VIA_END, y - BAR_HALF, max(x, x_from) + VIA_END, y + BAR_HALF)
        self.c.via1(x, y)
        self.reach(net, y)

    def land(self, net, y, x_from):
        """Metal3 from x_from to the track, with a via2 on it."""
        x = self.x[net]
        self.c.rect("metal3", min(x, x_from) - VIA_END, y - M2_WIDTH / 2, max(x, x_from) + VIA_END, y + M2_WIDTH / 2)
        self.c.via2(x, y)
        self.reach(net, y)

    def draw(self):
        for net, (low, high) in self.ends.items():
            x = self.x[net]
            self.c.rect("metal2", x - M2_WIDTH / 2, low - VIA_END, x + M2_WIDTH / 2, high + VIA_END)


class Supplies:
    """Rails shared by neighbouring rows, ties under them and the two supply straps."""

    def __init__(self, c, tracks):
        self.c, self.tracks = c, tracks
        self.spans, self.ties = {}, {}

    def row(self, f, x0, x1, tie, well):
        """Rails of one row over x0..x1, ties allowed over tie, n-well over well."""
        p = f.p
        for v, net in ((0.0, "vss"), (p.height, "vddp")):
            y = snap(f.y(v))
            low, high = self.spans.get(y, (x0, x1))
            self.spans[y] = (min(low, x0), max(high, x1))
            # A tie under a shared rail must clear the stages of both rows.
            low, high, _ = self.ties.get(y, (tie[0], tie[1], net))
            self.ties[y] = (max(low, tie[0]), min(high, tie[1]), net)
        self.c.rect("nwell", well[0], f.y(p.nwell), well[1], f.y(p.height + RAIL / 2 + NWELL_TIE + 0.1))

    def draw(self):
        c = self.c
        for y, (x0, x1) in self.spans.items():
            c.rect("metal1", x0, y - RAIL / 2, x1, y + RAIL / 2)
        for y, (x0, x1, net) in self.ties.items():
            c.rect("activ", x0, y - CONT_PAD / 2, x1, y + CONT_PAD / 2)
            if net == "vss":
                c.rect("psd", x0 - PSD_TIE, y - CONT_PAD / 2 - PSD_TIE, x1 + PSD_TIE, y + CONT_PAD / 2 + PSD_TIE)
            row_of_contacts(c, x0, x1, y)
            c.via1(self.tracks.x[net], y)
            self.tracks.reach(net, y)


def build(path):
    check_sizes()
    print("row_decoder.py: device sizes agree with spice/row_decoder.sp")
    library = gdstk.Library("fusret", unit=1e-6, precision=1e-9)
    top = library.new_cell("row_decoder")
    c = Canvas(top)
    tracks = Tracks(c)
    supplies = Supplies(c, tracks)
    p = WORD_ROW

    # Measure a word stage on a scratch cell, then place the tracks left of the stages
    scratch = gdstk.Cell("scratch")
    reach = word_stage(Frame(Canvas(scratch), 0.0, 1, 0.0, 1, p), "xw0", U_VIA, -STAGE_GAP, HIGH)["end"]
    x_b = snap(RIGHT_EDGE - reach - NWELL_PACTIV - 0.005)
    # Each en track has a free pitch on both sides, because coupling to its
    # neighbours was most of its load and slowed the word line's fall at ss.
    main = ["iso_a", None, "en_a", None, "pl0", "pl3", "vss", "ph0", "ph1", "ph2", "ph3", "vddp", "pl2", "pl1",
            None, "en_b", None, "iso_b"]
    x_last = x_b - STAGE_GAP
    for i, net in enumerate(main):
        if net:
            tracks.add(net, x_last - (len(main) - 1 - i) * M2_PITCH)
    x_first = tracks.x["iso_a"]
    x_a = snap(x_first - STAGE_GAP)
    # Address tracks sit left of the main ones below row 0, the H group one pitch
    # apart from the L group, so that lines reaching the two groups from either
    # side never meet.
    address_l = ["wl_en", "a1_n", "a1", "a0_n", "a0"]
    address_h = ["a3_n", "a3", "a2_n", "a2"]
    for i, net in enumerate(reversed(address_h)):
        tracks.add(net, x_first - (i + 1) * M2_PITCH)
    x_h = tracks.x["a3_n"]
    for i, net in enumerate(reversed(address_l)):
        tracks.add(net, x_h - (i + 2) * M2_PITCH)
    x_a_low = snap(tracks.x["wl_en"] - STAGE_GAP)
    word_ties = (x_first - TIE_GAP, x_last + TIE_GAP)
    low_ties = (tracks.x["wl_en"] - TIE_GAP, x_last + TIE_GAP)
    print(f"row_decoder.py: tracks from x = {tracks.x['wl_en']:.2f} to {x_last:.2f} um, "
          f"word stages from {x_a:.2f} and {x_b:.2f} um")

    def finish_row(f, ends, ties):
        x0 = snap(min(ends) - NWELL_PACTIV)
        x1 = snap(max(ends) + NWELL_PACTIV)
        supplies.row(f, x0, M1_RIGHT_EDGE, ties, (x0, x1))

    # Draw the word rows, two words a pair, the replica row above them
    for pair in range(WORDS // 2 + 1):
        base = pair * PAIR if pair % 2 == 0 else (pair + 1) * PAIR
        sy = 1 if pair % 2 == 0 else -1
        fa = Frame(c, x_a, -1, base, sy, p)
        fb = Frame(c, x_b, 1, base, sy, p)
        if pair < WORDS // 2:
            rows = (2 * pair, 2 * pair + 1) if sy > 0 else (2 * pair + 1, 2 * pair)
            names = [f"xw{row}" for row in rows]
            firsts = [f"pl{row & 3}" for row in rows]
            high = f"ph{pair >> 1}"
            lines = [f"wl{row}" for row in rows]
        else:
            # The replica row's address inputs are tied to vddp, so en alone selects it.
            names, firsts, high, lines = [None, "xwr"], [None, "vddp"], "vddp", [None, "rwl"]
        ends = [x_first - STAGE_GAP]
        for f, name, first, line, side, out_v in ((fa, names[0], firsts[0], lines[0], "a", LOW),
                                                  (fb, names[1], firsts[1], lines[1], "b", HIGH)):
            if name is None:
                continue
            stage = word_stage(f, name, U_VIA, f.u(tracks.x[f"iso_{side}"]), out_v)
            tracks.reach(f"iso_{side}", f.y(ISO_V))
            x_via = f.x(U_VIA)
            tracks.tap(first, f.y(SECOND_V), x_via)
            tracks.tap(f"en_{side}", f.y(EN_V), x_via)
            tracks.tap(high, f.y(p.gate_row), f.x(stage["first"]))
            y = f.y(out_v)
            c.rect("metal3", f.x(stage["drain"]) - VIA_END, y - RAIL / 2, 0.0, y + RAIL / 2)
            c.label("metal3", -CONT_PAD, y, line, (-2 * CONT_PAD, y - RAIL / 2, 0.0, y + RAIL / 2))
            ends.append(f.x(stage["end"]))
        finish_row(fb, ends, word_ties)
    print("row_decoder.py: 16 word stages and the replica row placed")

    # Draw the wl_en inverter and the enable gate under row 0, which keeps en short
    e = ENABLE_ROW
    fa = Frame(c, x_a_low, -1, 0.0, -1, e)
    fb = Frame(c, x_b, 1, 0.0, -1, e)
    inverter = input_inverter(fa, "xien", "xiep", LOW)
    tracks.tap("wl_en", fa.y(e.gate_row), fa.x(0.0))
    enable = enable_gate(fb, EN_OUT_V)
    c.rect("metal3", fa.x(inverter["drain"]) - VIA_END, fa.y(LOW) - M2_WIDTH / 2,
           fb.x(enable["far"]) + VIA_END, fa.y(LOW) + M2_WIDTH / 2)
    fb.via2(enable["far"], LOW)
    fb.post("metal2", enable["far"], LOW - VIA_END, e.gate_row + VIA_END, M2_WIDTH / 2)
    tracks.tap("iso_b", fb.y(e.gate_row), fb.x(0.0))
    for net in ("en_b", "en_a"):
        tracks.land(net, fb.y(EN_OUT_V), fb.x(enable["en"]))
    tracks.land("iso_a", fb.y(ISO_JOIN_V), tracks.x["iso_b"])
    tracks.land("iso_b", fb.y(ISO_JOIN_V), tracks.x["iso_a"])
    finish_row(fb, [fa.x(inverter["end"]), fb.x(enable["end"])], low_ties)
    print("row_decoder.py: enable gate placed")

    # Draw the predecoders and the address inverters below it
    plan = [
        (("xpl0", "a1_n", "a0_n", "pl0"), ("xph0", "a3_n", "a2_n", "ph0")),
        (("xpl1", "a1_n", "a0", "pl1"), ("xph1", "a3_n", "a2", "ph1")),
        (("xpl2", "a1", "a0_n", "pl2"), ("xph2", "a3", "a2_n", "ph2")),
        (("xpl3", "a1", "a0", "pl3"), ("xph3", "a3", "a2", "ph3")),
        (("xia0", "a0", None, "a0_n"), ("xia2", "a2", None, "a2_n")),
        (("xia1", "a1", None, "a1_n"), ("xia3", "a3", None, "a3_n")),
    ]
    top_of_rows = -e.height
    for k, row in enumerate(plan):
        base = top_of_rows - PAIR * (k + 1) if k % 2 == 0 else top_of_rows - PAIR * k
        sy = 1 if k % 2 == 0 else -1
        ends = []
        for (name, second, first, out), x0, sx, out_v in zip(row, (x_a_low, x_b), (-1, 1), (LOW, HIGH)):
            f = Frame(c, x0, sx, base, sy, p)
            if first is None:
                stage = input_inverter(f, f"{name}n", f"{name}p", out_v)
            else:
                stage = predecode_stage(f, name, U_VIA, out_v)
                tracks.tap(first, f.y(SECOND_V), f.x(U_VIA))
            tracks.tap(second, f.y(p.gate_row), f.x(stage["first"]))
            tracks.land(out, f.y(out_v), f.x(stage["drain"]))
            ends.append(f.x(stage["end"]))
        finish_row(f, ends, low_ties)
    print("row_decoder.py: predecoders and address inverters placed")

    # Bring inputs and supplies out at the bottom edge
    supplies.draw()
    bottom = snap(f.y(p.height + RAIL / 2 + NWELL_TIE + 0.1))
    for net in ("a0", "a1", "a2", "a3", "wl_en", "iso_b", "vss", "vddp"):
        tracks.reach(net, bottom + VIA_END)
        x = tracks.x[net]
        text = "iso" if net == "iso_b" else net
        c.label("metal2", x, bottom + 0.2, text, (x - M2_WIDTH / 2, bottom, x + M2_WIDTH / 2, bottom + 0.4))
    tracks.draw()

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"row_decoder.py: wrote {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um, "
          f"x {x0:.2f} to {x1:.2f}, y {y0:.2f} to {y1:.2f}")


def main():
    command_line(build, "row_decoder", "the fusret row decoder")


if __name__ == "__main__":
    main()
