#!/usr/bin/env python3
"""Real-number model bench: block characterisation, model run and transistor read."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_sequence  # noqa: E402
from gen_benches import bus  # noqa: E402
import gen_netlists  # noqa: E402
from gen_macro_bench import digital_waveform, clock_waveform, input_levels, pwl  # noqa: E402
import gen_macro_bench  # noqa: E402
from kit_verilog import KitError, prepare  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SEQUENCE = macro_sequence.MODEL_READ
BITS = 16
WORDS = 16
READ_EDGE = 2                  # edge of the complementary read that is timed
ROW_FIRST = 0x0
ROW_SECOND = 0xA
LADDER = [0.5 * 1.14 ** k for k in range(BITS)]   # bitline load of each sense fixture, times c_bitline
INJECT_UA = 10.0               # bitline capacitance: charge drawn from bl
INJECT_NS = 0.5
TRIP_STEP_MV = 1.0             # se trip point: rbl sweep step
RWL_LATE = 0.9                 # rwl ramp: share of vdd timed after the half swing
LOAD_FIRST_MA = 0.05           # header resistance: load on vddp
LOAD_MAIN_MA = 5.0
LEAK_STEP_C = 30.0             # leakage slopes: temperature and rail steps
LEAK_STEP_V = 0.03
TEMP_MIDDLE_C = 42.5           # the temperature step points into the 0 to 85 C range
VDDP_SETTLED = 0.98
SIM_MINUTES = 20


class BenchError(Exception):
    pass


def corner():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VRET"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set; run this bench through signoff")
        values[key] = os.environ[key]
    return {
        "header": Path(values["SIGNOFF_HEADER"]),
        "netlist": Path(values["SIGNOFF_NETLIST"]),
        "folder": Path(values["SIGNOFF_DIR"]),
        "name": values["SIGNOFF_CORNER"],
        "vdd": float(values["SIGNOFF_VDD"]),
        "temp": float(values["SIGNOFF_TEMP"]),
        "vret": float(values["SIGNOFF_VRET"]),
    }


def extracted_column(netlist):
    """The extraction of the column is flat, so its cell nodes are joined by '_'."""
    text = netlist.read_text()
    if not re.search(r"^\.subckt\s+column\s", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{netlist}: no column subcircuit")
    return "xcell0_q" in text


def cell_node(prefix, word, node, flat):
    return f"{prefix}xcell{word}_{node}" if flat else f"{prefix}xcell{word}.{node}"


def kit_cells():
    kit = Path(os.environ.get("PDK_ROOT", "")) / CELLS / "spice/sg13g2_stdcell.spice"
    if not kit.is_file():
        raise BenchError(f"kit cell netlist not found: {kit}")
    return kit


def includes(env, ctrl=False):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    if ctrl:
        lines += [f".include {kit_cells()}", f".include {ROOT / 'build/ctrl/fusret_ctrl.sp'}"]
    return lines


def decoupling():
    """The periphery's decoupling devices, as the macro netlist places them."""
    lines = [line.replace(" vss", " 0") for line in (ROOT / "spice/fusret.sp").read_text().splitlines()
             if line.lower().startswith("xdecap")]
    if not lines:
        raise BenchError("spice/fusret.sp holds no decoupling devices")
    return lines


def wire_estimates(nets):
    """Wire capacitors of the macro netlist on the given nets, tied to ground.

    Nets that run inside the columns get the wire of the 15 load columns, which the
    macro's load copies carry; bit 0's own comes with its extraction.
    """
    lines = {}
    for net in set(nets) & set(gen_netlists.COLUMN_NETS):
        lines[net] = f"Cwire_{net} {net} 0 {15 * gen_netlists.column_wire(net):.2f}f"
    for line in (ROOT / "spice/fusret.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("cwire_") and fields[1] in nets:
            lines[fields[1]] = f"{fields[0]} {fields[1]} 0 {fields[3]}"
    missing = sorted(set(nets) - set(lines))
    if missing:
        raise BenchError(f"spice/fusret.sp has no wire estimate on {', '.join(missing)}")
    # rbl's wire lies in the drawn replica column's extraction, which this bench runs
    parameter = [".param rbl_wire = 0"] if "rbl" in lines else []
    return parameter + [lines[net] for net in sorted(lines)]


def subcircuit_ports(text, name):
    """Ports and instance lines of one subcircuit, with continuation lines joined.

    Subcircuits defined inside it are skipped, so their devices are not its own.
    """
    joined = re.sub(r"\n\+", " ", text)
    ports, body, depth = None, [], 0
    for line in joined.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
                ports = [field.lower() for field in fields[2:] if "=" not in field]
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                return ports, body
            depth -= 1
        elif keyword.startswith("x") and depth == 0:
            body.append([field.lower() for field in fields if "=" not in field])
    raise BenchError(f"the netlist has no complete subcircuit {name}")


def replica_cells(text):
    """Replica cells whose access gates are on rwl, counted in the netlist."""
    cell_ports, _ = subcircuit_ports(text, "replica_cell")
    column_ports, instances = subcircuit_ports(text, "replica_column")
    if "rwl" not in cell_ports or "rwl" not in column_ports:
        raise BenchError("replica_cell or replica_column has no rwl port")
    gate = cell_ports.index("rwl") + 1
    count = sum(1 for fields in instances
                if fields[-1] == "replica_cell" and len(fields) == len(cell_ports) + 2
                and fields[gate] == "rwl")
    if count == 0:
        raise BenchError("replica_column has no replica cell on rwl")
    return count


def run_ngspice(folder, name, text, results=True):
    """Run one deck in its own folder; results come back as 'name value' lines."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"kit .spiceinit not found: {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    values = folder / f"{name}.txt"
    values.unlink(missing_ok=True)
    print(f"model: running {name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=SIM_MINUTES * 60,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {SIM_MINUTES} minutes")
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {done.returncode}, see {folder / name}.log")
    return read_results(values) if results else {}


def read_results(path):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path.name}: unparsed line '{line}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{path.name}: '{fields[1]}' is not a number ({fields[0]})")
    return values


def record(name, expression, results):
    """Control lines that write one measured value to the results file."""
    return [f"let {name}_value = {expression}", f"echo \"{name} $&{name}_value\" >> {results}"]


def fixture_states():
    words = SEQUENCE.initial_words()
    return words[ROW_FIRST], words[ROW_SECOND]


# Read path: sequencer, timing, decoder, replica column, sense fixtures
def read_path_deck(env, c_bitline, v_trip, flat):
    vdd = env["vdd"]
    half = vdd / 2
    gen_macro_bench.seq = SEQUENCE
    first, second = fixture_states()
    edge = SEQUENCE.edge_times()[READ_EDGE]
    after = edge - 1.0
    wake_edge = SEQUENCE.edge_times()[0]
    lines = ["model read path", *includes(env, ctrl=True), "",
             "* supplies; both rails come through the headers, as in the macro",
             "Vdd vdd 0 {vdd}", "Vret vret_source 0 {vret}", "Rret vret_source vret 1k",
             "Vbench vbench 0 {vdd}", "",
             "* inputs from kit buffers",
             f"Vrst_n rst_n_source 0 {pwl([(0, 0), (SEQUENCE.RESET_RELEASE_NS - 0.05, 0), (SEQUENCE.RESET_RELEASE_NS + 0.05, 1)])}",
             "Xdrv_rst_n rst_n rst_n_source vbench 0 sg13g2_buf_4",
             f"Vclk clk_source 0 {pwl(clock_waveform())}",
             "Xdrv_clk clk clk_source vbench 0 sg13g2_buf_4"]
    for name, levels in input_levels().items():
        lines.append(f"Vin_{name} {name}_source 0 {pwl(digital_waveform(levels))}")
        lines.append(f"Xdrv_{name} {name} {name}_source vbench 0 sg13g2_buf_4")
    lines += ["", "* dout loads: 20 fF and a kit buffer input"]
    for bit in range(BITS):
        lines.append(f"Cload_dout{bit} dout{bit} 0 20f")
        lines.append(f"Xload_dout{bit} dout_seen{bit} dout{bit} vbench 0 sg13g2_buf_1")
    lines += ["", "* sequencer, headers as its load, access timing, decoder and replica column",
              f"Xctrl clk rst_n ce we ret {bus('addr', 4)} {bus('din', BITS)} {bus('q', BITS)} "
              f"{bus('a', 4)} {bus('d', BITS)} clk_acc wr ha_n hr_n hp_n hp2_n iso ready "
              f"{bus('dout', BITS)} vdd 0 fusret_ctrl",
              "Xswitch vdd vret vdda vddp ha_n hr_n hp_n hp2_n power_switch",
              "Xtiming clk_acc wr rbl pre_n wl_en se wr_en vddp 0 timing",
              f"Xdecoder {bus('a', 4)} wl_en iso {bus('wl', WORDS)} rwl vddp 0 row_decoder",
              "Xreplica rwl rbl pre_n vddp 0 replica_column", "",
              "* periphery decoupling of the macro netlist", *decoupling(), ""]
    nets = {"clk_acc", "wr", "wl_en", "pre_n", "se", "wr_en", "iso", "rwl", "rbl"}
    nets |= {f"a{i}" for i in range(4)} | {f"d{i}" for i in range(BITS)} | {f"wl{i}" for i in range(WORDS)}
    lines += ["* wire estimates of the macro netlist", *wire_estimates(nets)]
    lines += ["", "* bit 0: the column as listed, the drawn one when its extraction is in the netlist",
              "Xcol0 " + bus("wl", WORDS) + " pre_n se wr_en iso d0 q0 vdda vddp 0 column"]
    words = SEQUENCE.initial_words()
    ics = []
    for word in range(WORDS):
        one = words[word] & 1
        q, qb = cell_node("xcol0.", word, "q", flat), cell_node("xcol0.", word, "qb", flat)
        ics.append(f".ic v({q})={{{one}*vret}} v({qb})={{{1 - one}*vret}}")
    lines += ["", "* bits 1 to 15: sense fixtures, two cells of the read rows, precharge, write",
              "* driver and latch on a bitline pair whose load steps through a ladder, so that",
              "* the latch is timed over a range of differentials"]
    for bit in range(1, BITS):
        load = LADDER[bit] * c_bitline
        lines += [f"Xpre{bit} bl{bit} blb{bit} pre_n vddp precharge",
                  f"Xwd{bit} bl{bit} blb{bit} d{bit} wr_en vddp 0 write_driver",
                  f"Xsa{bit} bl{bit} blb{bit} se iso q{bit} vddp 0 sense_amp",
                  f"Xfirst{bit} bl{bit} blb{bit} wl{ROW_FIRST} vdda 0 bitcell",
                  f"Xsecond{bit} bl{bit} blb{bit} wl{ROW_SECOND} vdda 0 bitcell",
                  f"Cbl{bit} bl{bit} 0 {load:.3f}f", f"Cblb{bit} blb{bit} 0 {load:.3f}f"]
        for cell, word in (("first", first), ("second", second)):
            one = (word >> bit) & 1
            ics.append(f".ic v(x{cell}{bit}.q)={{{one}*vret}} v(x{cell}{bit}.qb)={{{1 - one}*vret}}")
    lines += ["", *ics, "", ".option klu method=gear", "", ".control", "set num_threads=1",
              f"tran 5p {SEQUENCE.stop_time():.1f}n 0 100p", f"echo \"vdd {vdd}\" > read_path.txt"]
    out = "read_path.txt"
    lines += [f"meas tran t_first_finger trig v(clk) val={half} rise=1 td={wake_edge - 1.0}n "
              f"targ v(hp_n) val={half} fall=1 td={wake_edge - 1.0}n",
              f"meas tran t_main_finger trig v(clk) val={half} rise=1 td={wake_edge - 1.0}n "
              f"targ v(hp2_n) val={half} fall=1 td={wake_edge - 1.0}n",
              f"meas tran t_clock trig v(clk) val={half} rise=1 td={after}n "
              f"targ v(clk_acc) val={half} rise=1 td={after}n",
              f"meas tran t_wordline trig v(clk_acc) val={half} rise=1 td={after}n "
              f"targ v(wl{ROW_SECOND}) val={half} rise=1 td={after}n",
              f"meas tran t_wordline_replica trig v(clk_acc) val={half} rise=1 td={after}n "
              f"targ v(rwl) val={half} rise=1 td={after}n",
              f"meas tran t_rwl_late trig v(clk_acc) val={half} rise=1 td={after}n "
              f"targ v(rwl) val={RWL_LATE * vdd} rise=1 td={after}n",
              f"meas tran t_se_stage trig v(rbl) val={v_trip} fall=1 td={after}n "
              f"targ v(se) val={half} rise=1 td={after}n",
              f"meas tran t_se trig v(clk_acc) val={half} rise=1 td={after}n "
              f"targ v(se) val={half} rise=1 td={after}n"]
    for name in ("t_first_finger", "t_main_finger", "t_clock", "t_wordline", "t_wordline_replica",
                 "t_rwl_late", "t_se_stage", "t_se"):
        lines += record(name, f"{name} * 1e9", out)
    for bit in range(BITS):
        new = (second >> bit) & 1
        edge_word = "rise" if new else "fall"
        bitline, complement = (f"bl{bit}", f"blb{bit}") if bit else ("xcol0.bl", "xcol0.blb")
        lines += [f"let split{bit} = v({bitline}) - v({complement})",
                  f"meas tran dv{bit} find split{bit} when v(se)={half} rise=1 td={after}n",
                  f"meas tran t_sense{bit} trig v(se) val={half} rise=1 td={after}n "
                  f"targ v(q{bit}) val={half} {edge_word}=1 td={after}n",
                  f"meas tran t_out{bit} trig v(q{bit}) val={half} {edge_word}=1 td={after}n "
                  f"targ v(dout{bit}) val={half} {edge_word}=1 td={after}n",
                  f"meas tran t_access{bit} trig v(clk) val={half} rise=1 td={after}n "
                  f"targ v(dout{bit}) val={half} {edge_word}=1 td={after}n"]
        lines += record(f"dv{bit}", f"abs(dv{bit})", out)
        lines += record(f"t_sense{bit}", f"t_sense{bit} * 1e9", out)
        lines += record(f"t_out{bit}", f"t_out{bit} * 1e9", out)
        lines += record(f"t_access{bit}", f"t_access{bit} * 1e9", out)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Bitline capacitance seen by the differential
def bitline_deck(env, flat):
    vdd = env["vdd"]
    start, stop = 2.0, 2.0 + INJECT_NS
    lines = ["model bitline capacitance", *includes(env), "",
             "Vddp vddp 0 {vdd}", "Vdda vdda 0 {vdd}",
             f"Vpre pre_n 0 PWL(0 0 1n 0 1.1n {vdd})",
             "Xcol " + " ".join(["0"] * WORDS) + " pre_n 0 0 0 0 q vdda vddp 0 column", "",
             "* the cell's read current stands in as a current drawn from bl, while blb floats",
             f"Ibl xcol.bl 0 PWL(0 0 {start}n 0 {start + 0.01}n {INJECT_UA}u "
             f"{stop}n {INJECT_UA}u {stop + 0.01}n 0)"]
    for word in range(WORDS):
        one = word & 1
        q, qb = cell_node("xcol.", word, "q", flat), cell_node("xcol.", word, "qb", flat)
        lines.append(f".ic v({q})={one * vdd:.3f} v({qb})={(1 - one) * vdd:.3f}")
    lines += ["", ".control", "set num_threads=1", f"tran 5p {stop + 0.5}n",
              "let split = v(xcol.blb) - v(xcol.bl)",
              f"meas tran before find split at={start}n",
              f"meas tran after find split at={stop + 0.05}n"]
    charge = INJECT_UA * (INJECT_NS + 0.01)
    lines += record("c_bitline", f"{charge} / (after - before)", "bitline.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Cell read current
def cell_deck(env):
    lines = ["model cell read current", *includes(env), "",
             "Vbl bl 0 {vdd}", "Vblb blb 0 {vdd}", "Vwl wl 0 {vdd}", "Vdda vdda 0 {vdd}",
             "Xcell bl blb wl vdda 0 bitcell",
             ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}", "",
             ".control", "set num_threads=1", "op"]
    lines += record("i_cell", "-i(vbl) * 1e6", "cell.txt")
    lines += record("q_low", "v(xcell.q)", "cell.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Trip point of the se stage
# clk_acc and wr low hold the read window open, so se follows rbl alone.
def trip_deck(env):
    vdd = env["vdd"]
    lines = ["model se trip point", *includes(env), "",
             "Vddp vddp 0 {vdd}", "Vclk_acc clk_acc 0 0", "Vwr wr 0 0", "Vrbl rbl 0 {vdd}",
             "Xtiming clk_acc wr rbl pre_n wl_en se wr_en vddp 0 timing", "",
             ".control", "set num_threads=1", f"dc vrbl 0 {vdd} {TRIP_STEP_MV}m",
             f"meas dc trip find v(rbl) when v(se)={vdd / 2}"]
    lines += record("v_trip", "trip", "trip.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Replica bitline capacitance
# The deck draws the selected cells' own current from rbl, with rwl low, so rbl
# slews as in a read, and times its fall from vddp to the trip point. The
# timing block sits on rbl with the window open, so the se stage's input
# counts as it does in a read.
def replica_deck(env, current, v_trip):
    vdd = env["vdd"]
    start = 2.0
    lines = ["model replica bitline capacitance", *includes(env), "",
             "Vddp vddp 0 {vdd}", "Vclk_acc clk_acc 0 0", "Vwr wr 0 0",
             f"Vpre pre_n 0 PWL(0 0 1n 0 1.1n {vdd})",
             "Xreplica 0 rbl pre_n vddp 0 replica_column",
             "Xtiming clk_acc wr rbl pre_n_timing wl_en se wr_en vddp 0 timing",
             *wire_estimates({"rbl", "se"}), "",
             f"Irbl rbl 0 PWL(0 0 {start}n 0 {start + 0.01}n {current:.3f}u)", "",
             ".control", "set num_threads=1", f"tran 2p {start + 5.0}n",
             f"meas tran crossing when v(rbl)={v_trip} fall=1 td={start}n"]
    charge = f"{current:.3f} * (crossing * 1e9 - {start + 0.005})"
    lines += record("c_replica", f"{charge} / ({vdd} - {v_trip})", "replica.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leak_step(temp):
    return LEAK_STEP_C if temp < TEMP_MIDDLE_C else -LEAK_STEP_C


# Leakage a bit in retention
# The column is built from its leaves here. The extraction adds capacitance
# only, so its leakage is that of the leaves it matches by LVS.
def leakage_deck(env):
    vret, temp = env["vret"], env["temp"]
    lines = ["model retention leakage", *includes(env), "",
             "* periphery unpowered, word lines clamped, iso from the always-on rail",
             f"Vdda vdda 0 {vret}", "Vvddp vddp 0 0", "Viso iso 0 {vdd}",
             "Xpre bl blb 0 vddp precharge", "Xwrite bl blb 0 0 vddp 0 write_driver",
             "Xsense bl blb 0 iso q vddp 0 sense_amp"]
    lines += [f"Xcell{word} bl blb 0 vdda 0 bitcell" for word in range(WORDS)]
    lines += ["", "* alternating rows, as in the retention bench"]
    for word in range(WORDS):
        one = word & 1
        lines.append(f".nodeset v(xcell{word}.q)={one * vret:.3f} v(xcell{word}.qb)={(1 - one) * vret:.3f}")
    out = "leakage.txt"
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += record("i_leak", f"-i(vdda) / {WORDS} * 1e9", out)
    lines += [f"option temp={temp + leak_step(temp)}", "op"]
    lines += record("i_leak_step", f"-i(vdda) / {WORDS} * 1e9", out)
    lines += [f"option temp={temp}", f"alter vdda dc={vret + LEAK_STEP_V}", "op"]
    lines += record("i_leak_high", f"-i(vdda) / {WORDS} * 1e9", out)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Header resistance and periphery capacitance
def header_deck(env, flat, resistance):
    vdd = env["vdd"]
    lines = ["model headers" if resistance else "model periphery capacitance", *includes(env), "",
             "Vdd vdd 0 {vdd}", "Vret vret_source 0 {vret}", "Rret vret_source vret 1k",
             "Vha ha_n 0 0", "Vhr hr_n 0 {vdd}"]
    if resistance:
        lines += ["Vhp hp_n 0 0", "Vhp2 hp2_n 0 0", f"Iload vddp 0 {LOAD_MAIN_MA}m",
                  "Xswitch vdd vret vdda vddp ha_n hr_n hp_n hp2_n power_switch"]
    else:
        lines += ["Vhp hp_n 0 {vdd}", "Vhp2 hp2_n 0 {vdd}", "Vp vddp 0 dc {vdd} ac 1",
                  "Xswitch vdd vret vdda vddp ha_n hr_n hp_n hp2_n power_switch",
                  "", "* periphery on vddp: decoupling, timing, decoder and the 16 columns",
                  "Vpre pre_n 0 {vdd}", "Vse se 0 0", "Vwr_en wr_en 0 0", "Viso iso 0 0",
                  "Vclk_acc clk_acc 0 0", "Vwr wr 0 0",
                  "Xtiming clk_acc wr rbl pre_n_timing wl_en se_timing wr_en_timing vddp 0 timing",
                  f"Xdecoder 0 0 0 0 wl_en iso {bus('wl', WORDS)} rwl vddp 0 row_decoder",
                  "Xreplica rwl rbl pre_n vddp 0 replica_column",
                  *wire_estimates({"rwl", "rbl"}), *decoupling()]
        for column in range(BITS):
            lines.append(f"Xcol{column} {bus('wl', WORDS)} pre_n se wr_en iso 0 q{column} vdda vddp 0 column")
            for word in range(WORDS):
                one = (word + column) & 1
                q = cell_node(f"xcol{column}.", word, "q", flat)
                qb = cell_node(f"xcol{column}.", word, "qb", flat)
                lines.append(f".nodeset v({q})={one * vdd:.3f} v({qb})={(1 - one) * vdd:.3f}")
    out = "headers.txt" if resistance else "periphery.txt"
    lines += ["", ".control", "set num_threads=1"]
    if resistance:
        lines += ["op"]
        lines += record("r_periphery", f"({vdd} - v(vddp)) / {LOAD_MAIN_MA}e-3", out)
        lines += ["alter vhp2 dc=" + str(vdd), f"alter iload dc={LOAD_FIRST_MA}m", "op"]
        lines += record("r_first_finger", f"({vdd} - v(vddp)) / {LOAD_FIRST_MA}e-3", out)
    else:
        lines += ["ac lin 1 1meg 1meg"]
        lines += record("c_periphery", "abs(imag(i(vp))) / (2 * pi * 1e6) * 1e12", out)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def latch_fit(differentials, delays):
    """Least squares of t = t_latch + tau * ln(v_latch / dv), v_latch the geometric mean."""
    logs = [math.log(dv) for dv in differentials]
    mean_log = sum(logs) / len(logs)
    mean_t = sum(delays) / len(delays)
    spread = sum((x - mean_log) ** 2 for x in logs)
    if spread <= 0:
        raise BenchError("latch fit: the differentials do not vary")
    slope = sum((x - mean_log) * (t - mean_t) for x, t in zip(logs, delays)) / spread
    return {"t_latch": mean_t, "tau_latch": -slope, "v_latch": math.exp(mean_log)}


def characterise(env):
    folder = env["folder"] / "blocks"
    flat = extracted_column(env["netlist"])
    parameters = {"vdd": env["vdd"], "vret": env["vret"], "temp": env["temp"],
                  "vddp_settled": VDDP_SETTLED}

    parameters.update(run_ngspice(folder, "cell", cell_deck(env)))
    if parameters.pop("q_low") > 0.3 * env["vdd"]:
        raise BenchError("cell deck: the read disturbed the cell")
    parameters.update(run_ngspice(folder, "bitline", bitline_deck(env, flat)))

    # Count the replica cells, then find the trip point and the load it is reached through
    # A drawn replica column comes flat from its extraction, which LVS matched to its
    # schematic, so the cells are counted there
    netlist = env["netlist"].read_text()
    if re.search(r"^\.subckt\s+replica_cell\b", netlist, re.M | re.I):
        parameters["replica_cells"] = replica_cells(netlist)
    else:
        parameters["replica_cells"] = replica_cells((ROOT / "spice/replica_column.sp").read_text())
        print("model: the replica column is extracted; its cells counted in spice/replica_column.sp")
    print(f"model: {parameters['replica_cells']} replica cells on rwl")
    parameters.update(run_ngspice(folder, "trip", trip_deck(env)))
    if not 0 < parameters["v_trip"] < env["vdd"]:
        raise BenchError(f"trip deck: v_trip = {parameters['v_trip']} V is outside the rail")
    current = parameters["replica_cells"] * parameters["i_cell"]
    parameters.update(run_ngspice(folder, "replica", replica_deck(env, current, parameters["v_trip"])))

    read = run_ngspice(folder, "read_path", read_path_deck(env, parameters["c_bitline"],
                                                          parameters["v_trip"], flat))
    read.pop("vdd")
    measured = {"t_se": read.pop("t_se")}
    differentials = [read.pop(f"dv{bit}") for bit in range(BITS)]
    senses = [read.pop(f"t_sense{bit}") for bit in range(BITS)]
    outs = [read.pop(f"t_out{bit}") for bit in range(BITS)]
    accesses = [read.pop(f"t_access{bit}") for bit in range(BITS)]
    measured["t_access"] = accesses[0]
    late = read.pop("t_rwl_late")
    parameters.update(read)

    # Extend rwl's rise from its half swing to full swing as a straight line
    parameters["t_rwl_ramp"] = (late - parameters["t_wordline_replica"]) * 0.5 / (RWL_LATE - 0.5)

    # The ladder gives the slope of the latch delay, and the column of bit 0 its level.
    fit = latch_fit(differentials[1:], senses[1:])
    parameters["tau_latch"] = fit["tau_latch"]
    parameters["v_latch"] = differentials[0]
    parameters["t_latch"] = senses[0]
    parameters["t_out"] = max(outs)
    print("model: bit 0 column, then sense fixtures (dv mV, se to q ns, q to dout ns, clk to dout ns)")
    for bit in range(BITS):
        print(f"model:   {differentials[bit] * 1e3:7.1f} {senses[bit]:6.3f} {outs[bit]:6.3f} {accesses[bit]:6.3f}")

    leak = run_ngspice(folder, "leakage", leakage_deck(env))
    parameters["i_leak"] = leak["i_leak"]
    parameters["t_leak"] = leak_step(env["temp"]) / math.log(leak["i_leak_step"] / leak["i_leak"])
    parameters["v_leak"] = LEAK_STEP_V / math.log(leak["i_leak_high"] / leak["i_leak"])

    parameters.update(run_ngspice(folder, "headers", header_deck(env, flat, True)))
    parameters.update(run_ngspice(folder, "periphery", header_deck(env, flat, False)))
    for name, value in parameters.items():
        if not math.isfinite(value) or (name not in ("temp",) and value <= 0):
            raise BenchError(f"characterised {name} = {value} is not usable")
    return parameters, measured


def run_model(env, parameters):
    folder = env["folder"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        kit = prepare(folder)
    except KitError as error:
        raise BenchError(str(error))
    args = folder / "parameters.args"
    args.write_text("".join(f"+{name}={value:.6g}\n" for name, value in parameters.items()))
    binary = folder / "model_tb.vvp"
    sources = [ROOT / "benches/model_tb.sv", ROOT / "model/fusret_model.sv", ROOT / "rtl/fusret_ctrl.sv", *kit]
    print("model: compiling the model bench", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("iverilog failed:\n" + done.stdout + done.stderr)
    print("model: running the model bench", flush=True)
    done = subprocess.run(["vvp", "-n", str(binary), *args.read_text().split()],
                          capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / "model_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "$fatal" in done.stderr:
        raise BenchError("model bench failed:\n" + done.stdout[-2000:] + done.stderr[-2000:])
    figures = {}
    sweep = []
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(model\.\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
        elif line.startswith("leakage "):
            sweep.append(line.split()[1:])
    (env["folder"] / "leakage_sweep.csv").write_text(
        "temp_c,vret_v,leak_na\n" + "".join(",".join(row) + "\n" for row in sweep))
    for name in ("model.access_ns", "model.se_ns", "model.wake_ns", "model.leak_na", "model.errors"):
        if name not in figures:
            raise BenchError(f"model bench printed no {name}")
    return figures


def transistor_read(env):
    """One complementary read of the whole macro, at the corner of the run."""
    folder = env["folder"] / "transistor"
    text = (ROOT / "benches/model_read.sp").read_text()
    kept = []
    for line in text.splitlines():
        if line.startswith(".include spice/column.sp"):
            continue
        kept.append(re.sub(r"^\.include (spice|build)/", rf".include {ROOT}/\1/", line))
    deck = [kept[0], *includes(env), f".include {kit_cells()}", *kept[1:]]
    run_ngspice(folder, "read", "\n".join(deck) + "\n", results=False)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/macro_check.py"), "model_read"],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (folder / "check.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError("macro_check failed on the transistor read:\n" + done.stdout + done.stderr)
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    if float(values.get("errors", "nan")) != 0 or "read_access_ns" not in values:
        raise BenchError("the transistor read was wrong:\n" + done.stdout)
    return float(values["read_access_ns"])


def main():
    try:
        env = corner()
        parameters, measured = characterise(env)
        print("model: parameters at " + env["name"])
        for name, value in parameters.items():
            print(f"model:   {name:18s} {value:.5g}")
        figures = run_model(env, parameters)
        print(f"model: clk_acc to se {figures['model.se_ns']:.4g} ns, read path {measured['t_se']:.4g} ns")
        print(f"model: clk to dout {figures['model.access_ns']:.4g} ns, "
              f"read path bit 0 {measured['t_access']:.4g} ns")
        if figures["model.errors"] != 0:
            raise BenchError(f"the model read back {figures['model.errors']:.0f} wrong words")
        if env["name"] == "tt":
            transistors = transistor_read(env)
            figures["model.transistor_access_ns"] = transistors
            figures["model.access_error_pct"] = abs(figures["model.access_ns"] - transistors) / transistors * 100
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name.removeprefix('model.')} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
