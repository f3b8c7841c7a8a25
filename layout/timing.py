# fusret timing block layout

import math

import gdstk

from drawing import *  # noqa: F403

# Drawing choices in um
FINGER = 2.0
BODY = CONT_PAD / 2 + PSD_TIE + PSD_GATE
TIE_GAP = PSD_GATE + PSD_NACTIV + CONT_PAD / 2
NWELL_CAP = CONT_PAD / 2 + NWELL_TIE
PAD = (0.30, VIA_PAD)
PAD_CLEAR = PAD[0] / 2 + M1_SPACE + BAR / 2
PAD_LEVEL = M1_SPACE + PAD[1] / 2
JOIN_LEVEL = PAD[1] / 2 + M1_SPACE + BAR / 2
GAP = snap(PAD_LEVEL + JOIN_LEVEL + BAR / 2 + M1_SPACE)
STRIP_GAP = NWELL_NACTIV + NWELL_PACTIV
GATE_BAR = 0.20
WIRE = 0.20
PITCH = 0.48
VIA_END = VIA / 2 + CUT_END
M2_LENGTH = 0.76
EDGE = 0.30
STRAP = 0.25
LEFT = 0.90
CORRIDOR = 0.60
RISERS = 4

# Gates by row, in the order of the signal
ROWS_OF = {
    "b": ["xse_inv", "xwle1", "xwle2", "xwe1", "xwe2", "xwr1", "xwin"],
    "c": ["xin1", "xin2", "xd1.x1", "xd1.x2", "xd3.x1", "xd3.x2", "xd5.x1"],
    "d": ["xd5.x2", "xd6.x1", "xd6.x2", "xd7.x1", "xd7.x2", "xend", "xpre1", "xpre2"],
}
LEFT_PORTS = ("se", "pre_n", "wl_en", "wr_en")
BOTTOM_PORTS = ("clk_acc", "wr")


# Read the schematic

def value(text, params, key=""):
    """A parameter in um, or a bare count for ng and m."""
    text = text.strip("{}")
    if text in params:
        return params[text]
    if key in ("ng", "m"):
        return float(text)
    if text.endswith("u"):
        return float(text[:-1])
    return float(text) * 1e6


def read_subcircuits(block):
    lines = []
    for raw in (ROOT / "spice" / f"{block}.sp").read_text().lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits, body = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = {k: value(v, {}, k) for k, v in (w.split("=", 1) for w in words[2:] if "=" in w)}
            body = []
            subcircuits[words[1]] = (ports, defaults, body)
        elif words[0] == ".ends":
            body = None
        elif body is not None and words[0].startswith("x"):
            body.append(words)
    return subcircuits


def read_devices(block):
    """Every transistor of a block's schematic with its nets, sizes and parent instance."""
    subcircuits = read_subcircuits(block)
    devices = {}

    def walk(name, prefix, nets, params):
        for words in subcircuits[name][2]:
            nodes = [w for w in words[1:] if "=" not in w]
            values = {k: value(v, params, k) for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
            model = nodes.pop()
            nodes = [nets.get(n, prefix + n) for n in nodes]
            path = prefix + words[0]
            if values.get("m", 1) != 1:
                fail(f"{block}: {path} has m={values['m']}, which this layout does not draw")
            if model in subcircuits:
                ports, defaults, _ = subcircuits[model]
                walk(model, path + ".", dict(zip(ports, nodes)), {**defaults, **values})
            else:
                devices[path] = {"model": model, "nodes": nodes, "w": values["w"], "l": values["l"],
                                 "ng": int(values.get("ng", 1)), "cell": name, "parent": prefix[:-1]}

    ports = subcircuits[block][0]
    walk(block, "", {p: p for p in ports}, {})
    return devices


def gates_of(devices):
    gates = {}
    for name, device in devices.items():
        gates.setdefault(device["parent"], {})[name] = device
    return gates


def fingers_for(*widths):
    """Fewest equal fingers, none wider than FINGER and each on the grid, for devices on shared gates."""
    count = max(math.ceil(w / FINGER - EPS) for w in widths)
    while any(abs(snap(w / count) * count - w) > 1e-6 for w in widths):
        count += 1
    return count


def fill_sizes(devices):
    """Size table of the block in finger widths, from its schematic."""
    table = {}
    for parent, members in gates_of(devices).items():
        cell = next(iter(members.values()))["cell"]
        if parent == "":
            counts = {name: d["ng"] for name, d in members.items()}
        elif cell == "timing_inv":
            count = fingers_for(*(d["w"] for d in members.values()))
            counts = {name: count for name in members}
        else:
            counts = {name: 1 for name in members}
        for name, device in members.items():
            table[name] = (snap(device["w"] / counts[name]), device["l"], counts[name])

    # Check the table against the kit and the schematic
    for name, (width, length, count) in table.items():
        kind = "hv" if "_hv_" in devices[name]["model"] else "lv"
        if width < CONT_PAD - EPS:
            fail(f"timing: {name} finger width {width} um is under the {CONT_PAD} um its contacts need")
        if length < MIN_LENGTH[kind] - EPS:
            fail(f"timing: {name} length {length} um is under the kit's {MIN_LENGTH[kind]} um")
        if devices[name]["parent"] and width > FINGER + EPS:
            fail(f"timing: {name} is {width} um a finger, wider than a logic row allows")
    for name, (total, length, _) in read_schematic("timing").items():
        width, drawn_length, count = table[name]
        if abs(width * count - total) > 1e-6 or abs(length - drawn_length) > 1e-6:
            fail(f"timing: {name} reads differently from spice/timing.sp")
    SIZES["timing"] = table


# Rows

class Row:
    """Logic row between a vss rail and a vddp rail; u runs from the vss rail towards vddp."""

    def __init__(self, c, y_vss, sign, wn, wp, gap):
        self.c, self.y_vss, self.sign = c, y_vss, sign
        self.n_top = snap(BODY + wn)
        self.p_bottom = snap(self.n_top + gap)
        self.p_top = snap(self.p_bottom + wp)
        self.u_tie = snap(self.p_top + TIE_GAP)
        self.u_pad = snap(self.n_top + PAD_LEVEL)
        self.u_join = snap(self.u_pad + JOIN_LEVEL)
        self.y_vddp = self.y(self.u_tie)
        self.p_span = None
        self.p_low = self.p_bottom

    def y(self, u):
        return snap(self.y_vss + self.sign * u)

    def rect(self, layer, x0, u0, x1, u1):
        self.c.rect(layer, x0, self.y(u0), x1, self.y(u1))

    def column(self, x, u0, u1, contacts=None):
        """Metal1 over a node from u0 to u1, with contacts over the diffusion given."""
        self.rect("metal1", x - BAR / 2, u0, x + BAR / 2, u1)
        if contacts:
            low, high = sorted((self.y(contacts[0]), self.y(contacts[1])))
            column_of_contacts(self.c, x, low, high)

    def pad(self, x, u, via=False):
        self.rect("poly", x - CONT_PAD / 2, u - CONT_PAD / 2, x + CONT_PAD / 2, u + CONT_PAD / 2)
        self.c.cont(x, self.y(u))
        self.rect("metal1", x - PAD[0] / 2, u - PAD[1] / 2, x + PAD[0] / 2, u + PAD[1] / 2)
        if via:
            self.c.via1(x, self.y(u))

    def cover_p(self, x0, x1):
        if self.p_span is None:
            self.p_span = [x0, x1]
        self.p_span = [min(self.p_span[0], x0), max(self.p_span[1], x1)]

    def wells(self, width):
        self.rect("nwell", EDGE / 3, self.n_top + NWELL_NACTIV, width - EDGE / 3, self.u_tie + NWELL_CAP)
        low, high = self.p_span
        self.rect("psd", low - PSD_ACTIV, self.p_low - PSD_GATE, high + PSD_ACTIV, self.p_top + PSD_GATE)

    def slots(self):
        top = self.u_tie - RAIL / 2 - M2_SPACE - WIRE / 2
        count = int((top - PITCH) / PITCH + EPS) + 1
        return [self.y(PITCH * (i + 1)) for i in range(count)]


def row_height(wn, wp, gap):
    return snap(BODY + wn + gap + wp + TIE_GAP)


# Logic gates

def node(n, p, out):
    kind = "out" if n == out and p == out else "join" if p == out else "plain"
    return {"n": n, "p": p, "kind": kind}


def gate(net, length, pad=True):
    return {"net": net, "length": length, "pad": pad}


def inverter(members, out):
    name, xn = next((n, d) for n, d in members.items() if "nmos" in d["model"])
    count = size("timing", name)[2]
    items = [node("vss", "vddp", out)]
    for i in range(count):
        items.append(gate(xn["nodes"][1], xn["l"], pad=(i == 0)))
        items.append(node(out, out, out) if i % 2 == 0 else node("vss", "vddp", out))
    return items


def nand(members, out):
    """Inputs from the vss end of the stack, so the output node is at the right."""
    stack = [d for d in members.values() if "nmos" in d["model"]]
    order, below = [], "vss"
    while len(order) < len(stack):
        device = next((d for d in stack if d["nodes"][2] == below), None)
        if device is None:
            fail(f"timing: the nmos stack of {out} breaks at {below}")
        order.append(device)
        below = device["nodes"][0]
    count = len(order)
    items = [node("vss", "vddp" if count % 2 else out, out)]
    for i, device in enumerate(order):
        items.append(gate(device["nodes"][1], device["l"]))
        p_net = out if (count - i) % 2 == 1 else "vddp"
        items.append(node(out if i == count - 1 else None, p_net, out))
    return items


class Gate:
    """One logic gate across a row, nmos and pmos on shared poly lines."""

    def __init__(self, name, members):
        self.name, self.members = name, members
        self.out = next(d["nodes"][0] for d in members.values() if "pmos" in d["model"])
        self.cell = next(iter(members.values()))["cell"]
        self.items = inverter(members, self.out) if self.cell == "timing_inv" else nand(members, self.out)
        widths = {kind: {size("timing", n)[0] for n, d in members.items() if kind in d["model"]}
                  for kind in ("nmos", "pmos")}
        if any(len(w) > 1 for w in widths.values()):
            fail(f"timing: {name} has one diffusion a side, so each side needs one finger width")
        self.wn, self.wp = widths["nmos"].pop(), widths["pmos"].pop()

        # Space the nodes and gates
        self.xs = [0.0]
        for before, after in zip(self.items, self.items[1:]):
            station, line = (before, after) if "kind" in before else (after, before)
            distance = HALF + CONT_GATE + line["length"] / 2
            if station["kind"] == "out" and line["pad"]:
                distance = max(distance, PAD_CLEAR)
            self.xs.append(snap(self.xs[-1] + distance))
        self.span = self.xs[-1]

    def first_input(self):
        return next(item["net"] for item in self.items if "net" in item)

    def draw(self, row, x_left, flip):
        def at(i):
            return snap(x_left + (self.span - self.xs[i] if flip else self.xs[i]))

        # Draw both diffusions, nmos on the body edge and pmos on the tie edge
        n_bottom, n_top = BODY, snap(BODY + self.wn)
        p_bottom, p_top = snap(row.p_top - self.wp), row.p_top
        self.x_left, self.x_right = sorted((at(0), at(len(self.items) - 1)))
        x0, x1 = self.x_left - CONT_PAD / 2, self.x_right + CONT_PAD / 2
        row.rect("activ", x0, n_bottom, x1, n_top)
        row.rect("activ", x0, p_bottom, x1, p_top)
        row.cover_p(x0, x1)

        # Draw the nodes
        outs, joins = [], []
        for i, item in enumerate(self.items):
            if "kind" not in item:
                continue
            x = at(i)
            if item["n"] == "vss":
                row.column(x, 0, n_top, (n_bottom, n_top))
            if item["p"] == "vddp":
                row.column(x, p_bottom, row.u_tie, (p_bottom, p_top))
            if item["kind"] == "out":
                row.column(x, n_bottom, p_top, (n_bottom, n_top))
                column_of_contacts(row.c, x, *sorted((row.y(p_bottom), row.y(p_top))))
                outs.append(x)
            elif item["kind"] == "join":
                row.column(x, row.u_join - BAR / 2, p_top, (p_bottom, p_top))
                joins.append(x)

        # Draw the gate lines
        lines = [(at(i), item) for i, item in enumerate(self.items) if "net" in item]
        for x, item in lines:
            half = item["length"] / 2
            row.rect("poly", x - half, n_bottom - ENDCAP, x + half, p_top + ENDCAP)
        if self.cell == "timing_inv":
            if len(lines) > 1:
                ends = sorted((lines[0][0], lines[-1][0]))
                row.rect("poly", ends[0], row.u_pad - POLY_WIDTH / 2, ends[1], row.u_pad + POLY_WIDTH / 2)
            self.inputs = [(lines[0][1]["net"], lines[0][0])]
        else:
            self.inputs = [(item["net"], x) for x, item in lines]

        # Join the output nodes above the pads
        if len(outs + joins) > 1:
            ends = sorted(outs + joins)
            row.rect("metal1", ends[0] - BAR / 2, row.u_join - BAR / 2, ends[-1] + BAR / 2, row.u_join + BAR / 2)
        self.x_out = outs[-1]
        self.out_range = sorted((row.y(n_bottom + VIA_END), row.y(p_top - VIA_END)))
        self.row = row


def lay_row(row, gates, x_start, flip):
    """Gates side by side from x_start, leftwards when flip, each fed by its neighbour in metal1 where it can."""
    x = x_start
    previous = None
    for g in gates:
        g.draw(row, x - g.span if flip else x, flip)
        g.local = previous is not None and g.first_input() == previous.out
        for i, (net, x_pad) in enumerate(g.inputs):
            local = g.local and i == 0
            row.pad(x_pad, row.u_pad, via=not local)
            if local:
                x0, x1 = sorted((previous.x_out, x_pad))
                row.rect("metal1", x0 - BAR / 2, row.u_pad - BAR / 2, x1 + BAR / 2, row.u_pad + BAR / 2)
        step = g.span + CONT_PAD + ACTIV_SPACE
        x = x - step if flip else x + step
        previous = g


# Supplies

def tie(c, y, width, substrate):
    x0, x1 = LEFT / 2, width - LEFT / 2
    c.rect("activ", x0, y - CONT_PAD / 2, x1, y + CONT_PAD / 2)
    if substrate:
        c.rect("psd", x0 - PSD_TIE, y - CONT_PAD / 2 - PSD_TIE, x1 + PSD_TIE, y + CONT_PAD / 2 + PSD_TIE)
    row_of_contacts(c, x0, x1, y)
    c.rect("metal1", CUT_END, y - RAIL / 2, width - CUT_END, y + RAIL / 2)
    c.rect("metal3", 0, y - RAIL / 2, width, y + RAIL / 2)


# Routing

class Router:
    """Metal3 tracks with metal2 stubs down to pins, each kept clear of every wire of another net."""

    def __init__(self, c):
        self.c = c
        self.shapes = {"metal2": [], "metal3": []}

    def clear(self, layer, box, net):
        x0, y0, x1, y1 = box
        for a0, b0, a1, b1, other in self.shapes[layer]:
            if other == net:
                continue
            dx = max(0.0, a0 - x1, x0 - a1)
            dy = max(0.0, b0 - y1, y0 - b1)
            if math.hypot(dx, dy) < M2_SPACE - EPS:
                return False
        return True

    def add(self, layer, box, net):
        x0, y0, x1, y1 = (snap(v) for v in box)
        self.shapes[layer].append((x0, y0, x1, y1, net))
        self.c.rect(layer, x0, y0, x1, y1)

    def stub(self, x, y0, y1):
        low, high = min(y0, y1) - VIA_END, max(y0, y1) + VIA_END
        if high - low < M2_LENGTH:
            middle = (low + high) / 2
            low, high = middle - M2_LENGTH / 2, middle + M2_LENGTH / 2
        return (x - WIRE / 2, low, x + WIRE / 2, high)

    def route(self, net, pins, slots, left=False, edge=None, required=True):
        """Pins are (x, y_low, y_high, via1) where a stub may land; edge is (x, y) of a metal2 port below."""
        xs = [p[0] for p in pins] + ([edge[0]] if edge else [])
        costs = sorted((sum(abs(min(max(y, p[1]), p[2]) - y) for p in pins), y) for y in slots)
        for _, y in costs:
            track = (0 if left else min(xs) - VIA_END, y - WIRE / 2, max(xs) + VIA_END, y + WIRE / 2)
            if not self.clear("metal3", track, net):
                continue
            stubs = [(p[0], min(max(y, p[1]), p[2]), p[3]) for p in pins]
            boxes = [self.stub(x, y_via, y) for x, y_via, _ in stubs]
            if edge:
                boxes.append((edge[0] - WIRE / 2, edge[1], edge[0] + WIRE / 2, y + VIA_END))
            if not all(self.clear("metal2", box, net) for box in boxes):
                continue
            self.add("metal3", track, net)
            for box in boxes:
                self.add("metal2", box, net)
            for x, y_via, via1 in stubs:
                if via1:
                    self.c.via1(x, y_via)
                self.c.via2(x, y)
            if edge:
                self.c.via2(edge[0], y)
            return y
        if required:
            fail(f"timing: no free track for {net}")
        return None


# se stage

def se_stage(c, row, x_start, x_rbl, router):
    """The NOR stage on one p diffusion, the window device at vddp and the rbl device next to se."""
    w_pw, l_pw, n_pw = size("timing", "xse_pw")
    w_pr, l_pr, n_pr = size("timing", "xse_pr")
    w_nr, l_nr, n_nr = size("timing", "xse_nr")
    w_nw, l_nw, n_nw = size("timing", "xse_nw")
    if n_nr != 1 or n_nw != 1:
        fail("timing: xse_nr and xse_nw are drawn with one finger each")
    if abs(l_nr - l_pr) > EPS or abs(l_nw - l_pw) > EPS:
        fail("timing: each se pull-down shares a gate line with its pmos and needs its length")

    # Place the nodes, se_m shared where the two devices meet
    nets = ["se_m" if (n_pr - i) % 2 == 0 else "se" for i in range(n_pr + 1)]
    nets += ["se_m" if i % 2 == 0 else "vddp" for i in range(1, n_pw + 1)]
    lengths = [l_pr] * n_pr + [l_pw] * n_pw
    xs = [x_start]
    for length in lengths:
        xs.append(snap(xs[-1] + 2 * (HALF + CONT_GATE) + length))
    joint = n_pr
    lines = [snap((xs[i] + xs[i + 1]) / 2) for i in range(len(lengths))]

    # Draw the p diffusion, both devices on the tie edge
    p_top = row.p_top
    bottoms = []
    for (first, last), width in (((0, joint), w_pr), ((joint, len(xs) - 1), w_pw)):
        row.rect("activ", xs[first] - CONT_PAD / 2, p_top - width, xs[last] + CONT_PAD / 2, p_top)
        bottoms.append(snap(p_top - width))
    row.cover_p(xs[0] - CONT_PAD / 2, xs[-1] + CONT_PAD / 2)
    row.p_low = min(bottoms)
    u_bar = snap(row.n_top + STRIP_GAP / 2)

    # Draw the p nodes, se_m joined on metal2 over the diffusion
    u_se_m = snap(p_top - 2 * VIA_PAD)
    for i, (x, net) in enumerate(zip(xs, nets)):
        bottom = bottoms[0] if i < joint else bottoms[1] if i > joint else max(bottoms)
        if net == "se":
            row.column(x, u_bar, p_top, (bottom, p_top))
        elif net == "vddp":
            row.column(x, bottom, row.u_tie, (bottom, p_top))
        else:
            row.column(x, bottom, p_top, (bottom, p_top))
            c.via1(x, row.y(u_se_m))
    se_m = [x for x, net in zip(xs, nets) if net == "se_m"]
    y_se_m = row.y(u_se_m)
    router.add("metal2", (se_m[0] - VIA_END, y_se_m - VIA_PAD / 2, se_m[-1] + VIA_END, y_se_m + VIA_PAD / 2), "se_m")

    # Draw the gate lines and the rbl and window_b bars
    for x, length in zip(lines, lengths):
        row.rect("poly", x - length / 2, u_bar, x + length / 2, p_top + ENDCAP)
    x_window = snap(xs[-1] + CONT_PAD / 2 + PSD_ACTIV + POLY_ACTIV + CONT_PAD / 2)
    row.rect("poly", x_rbl, u_bar - GATE_BAR / 2, lines[joint - 1] + l_pr / 2, u_bar + GATE_BAR / 2)
    row.rect("poly", lines[joint] - l_pw / 2, u_bar - GATE_BAR / 2, x_window, u_bar + GATE_BAR / 2)
    row.pad(x_rbl, u_bar, via=True)
    row.pad(x_window, u_bar, via=True)

    # Place the pull-downs on gate lines near the joint, each with se on one side
    k = max(i for i in range(joint) if nets[i] == "se_m" and nets[i + 1] == "se")
    m = next(i for i in range(joint, len(lengths)) if nets[i] == "vddp")
    for index, width, order in ((k, w_nr, ("vss", "se")), (m, w_nw, ("se", "vss"))):
        x0, x1 = xs[index], xs[index + 1]
        half = lengths[index] / 2
        row.rect("activ", x0 - CONT_PAD / 2, BODY, x1 + CONT_PAD / 2, BODY + width)
        row.rect("poly", lines[index] - half, BODY - ENDCAP, lines[index] + half, u_bar)
        for x, net in zip((x0, x1), order):
            if net == "vss":
                row.column(x, 0, BODY + width, (BODY, BODY + width))
            else:
                row.column(x, BODY, u_bar, (BODY, BODY + width))

    # Join se in metal1 over the gate bars
    se = [x for x, net in zip(xs, nets) if net == "se"]
    row.rect("metal1", se[0] - BAR / 2 - CUT_END, u_bar - BAR / 2, xs[m] + BAR / 2, u_bar + BAR / 2)
    return {"y_bar": row.y(u_bar), "x_window": x_window, "x_se": se[0]}


def build(path):
    check_sizes()
    devices = read_devices("timing")
    fill_sizes(devices)
    print(f"timing.py: {len(devices)} devices read from spice/timing.sp and sized")
    gates = gates_of(devices)
    unplaced = {g for g in gates if g} - {name for names in ROWS_OF.values() for name in names}
    if unplaced:
        fail(f"timing: no row for {', '.join(sorted(unplaced))}")
    logic = {key: [Gate(name, gates[name]) for name in names] for key, names in ROWS_OF.items()}
    library = gdstk.Library("fusret", unit=1e-6, precision=1e-9)
    top = library.new_cell("timing")
    c = Canvas(top)
    router = Router(c)
    x_rbl = Bitcell().x_bl

    # Stack the rows from the top edge: A the se stage, B the enables, C and D the delay chain
    # The chain starts in row C, beside the enables, because tap1 comes from a long-channel
    # inverter and every fF on it delays the word-line enable.
    w_strip = max(size("timing", "xse_pw")[0], size("timing", "xse_pr")[0])
    w_pull_down = max(size("timing", "xse_nr")[0], size("timing", "xse_nw")[0])

    def widths(key):
        return max(g.wn for g in logic[key]), max(g.wp for g in logic[key])

    y_vss_a = -(row_height(w_pull_down, w_strip, STRIP_GAP) + NWELL_CAP + EDGE)
    row_a = Row(c, y_vss_a, 1, w_pull_down, w_strip, STRIP_GAP)
    row_b = Row(c, y_vss_a, -1, *widths("b"), GAP)
    row_c = Row(c, row_b.y_vddp - row_height(*widths("c"), GAP), 1, *widths("c"), GAP)
    row_d = Row(c, row_c.y_vss, -1, *widths("d"), GAP)
    bottom = snap(row_d.y_vddp - NWELL_CAP - EDGE)
    rows = (row_a, row_b, row_c, row_d)

    # Draw the se stage at the top, next to rbl
    x_strip = snap(x_rbl + TRACK / 2 + M2_SPACE + VIA_END + 0.1)
    stage = se_stage(c, row_a, x_strip, x_rbl, router)
    fingers = size("timing", "xse_pr")[2] + size("timing", "xse_pw")[2]
    print(f"timing.py: se stage of {fingers} fingers placed")

    # Draw the logic rows, the delay chain turning back in row D
    spans = {key: sum(g.span + CONT_PAD + ACTIV_SPACE for g in logic[key]) for key in logic}
    rows_right = snap(LEFT + max(spans.values()))
    lay_row(row_b, logic["b"], LEFT, False)
    lay_row(row_c, logic["c"], LEFT, False)
    c_right = max(g.x_right for g in logic["c"])
    lay_row(row_d, logic["d"], max(c_right, LEFT + spans["d"]) - CONT_PAD / 2, True)
    placed = [g for key in logic for g in logic[key]]
    if max(g.x_right for g in placed) > rows_right + EPS or min(g.x_left for g in placed) < LEFT - EPS:
        fail("timing: a logic row runs outside its place")
    print("timing.py: logic rows placed")

    # Size the block on the se stage and the risers beside the logic rows
    risers = [snap(rows_right + CORRIDOR + i * PITCH) for i in range(RISERS)]
    width = snap(max(stage["x_window"] + STRAP + WIRE + M2_SPACE + VIA_END, risers[-1] + PITCH + STRAP))
    c.width = width
    for row in rows:
        row.wells(width)

    # Tie the substrate and the n-well under the rails
    for y in (row_a.y_vss, row_c.y_vss):
        tie(c, y, width, substrate=True)
    for y in (row_a.y_vddp, row_b.y_vddp, row_d.y_vddp):
        tie(c, y, width, substrate=False)

    # Strap the rails down both sides
    for x, rails, net in ((STRAP, (row_a.y_vddp, row_b.y_vddp, row_d.y_vddp), "vddp"),
                          (width - STRAP, (row_a.y_vss, row_c.y_vss), "vss")):
        router.add("metal2", (x - WIRE / 2, min(rails) - VIA_END, x + WIRE / 2, max(rails) + VIA_END), net)
        for y in rails:
            c.via1(x, y)
            c.via2(x, y)
        y = rails[0]
        c.label("metal3", CONT_PAD, y, net, (0, y - RAIL / 2, 2 * CONT_PAD, y + RAIL / 2))

    # Bring rbl in from the top edge
    rbl = (x_rbl - TRACK / 2, stage["y_bar"] - VIA_END, x_rbl + TRACK / 2, 0)
    router.add("metal2", rbl, "rbl")
    c.label("metal2", x_rbl, -TRACK / 2, "rbl", (rbl[0], -TRACK, rbl[2], 0))

    # Collect the pins of the nets between gates
    pins = {}
    for g in placed:
        y_pad = g.row.y(g.row.u_pad)
        for i, (net, x_pad) in enumerate(g.inputs):
            if not (g.local and i == 0):
                pins.setdefault(net, []).append((x_pad, y_pad, y_pad, True))
        pins.setdefault(g.out, []).append((g.x_out, *g.out_range, True))
    y_bar = stage["y_bar"]
    pins["se"].append((stage["x_se"], y_bar, y_bar, True))
    pins["window_b"].append((stage["x_window"], y_bar, y_bar, True))
    for net in [net for net, found in pins.items() if len(found) < 2 and net not in LEFT_PORTS + BOTTOM_PORTS]:
        del pins[net]

    # Route se and window_b first, then the nets that cross rows
    slots = sorted({y for row in rows for y in row.slots()} | {y_bar})
    corridor = iter(risers)
    router.route("se", pins.pop("se"), slots, left=True)
    router.route("window_b", pins.pop("window_b"), slots)
    for net in BOTTOM_PORTS:
        router.route(net, pins.pop(net), slots, edge=(next(corridor), bottom))
    for net in ("tap1", "tap3_b"):
        if router.route(net, pins[net], slots, required=False) is not None:
            del pins[net]
            continue
        # Split a net that finds no straight way into one track above row C and one below,
        # joined by a riser beside the logic rows.
        riser = next(corridor)
        groups = {}
        for pin in pins.pop(net):
            groups.setdefault(pin[1] > row_b.y_vddp, []).append(pin)
        ys = [router.route(net, group + [(riser, -1e9, 1e9, False)], slots) for group in groups.values()]
        router.add("metal2", (riser - WIRE / 2, min(ys) - VIA_END, riser + WIRE / 2, max(ys) + VIA_END), net)
    for net in LEFT_PORTS[1:]:
        router.route(net, pins.pop(net), slots, left=True)
    for net in sorted(pins):
        router.route(net, pins[net], slots)
    print(f"timing.py: {len(router.shapes['metal3'])} metal3 tracks routed")

    # Label the ports at the left and bottom edges
    for net in LEFT_PORTS:
        track = next(s for s in router.shapes["metal3"] if s[4] == net and s[0] == 0)
        c.label("metal3", CONT_PAD, (track[1] + track[3]) / 2, net, (0, track[1], 2 * CONT_PAD, track[3]))
    for net in BOTTOM_PORTS:
        riser = next(s for s in router.shapes["metal2"] if s[4] == net and abs(s[1] - bottom) < EPS)
        x = (riser[0] + riser[2]) / 2
        c.label("metal2", x, bottom + TRACK / 2, net, (riser[0], bottom, riser[2], bottom + TRACK))

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"timing.py: wrote {path}, {width:.2f} x {-bottom:.2f} um")


def main():
    command_line(build, "timing", "the fusret timing block")


if __name__ == "__main__":
    main()
