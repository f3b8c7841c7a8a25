#!/usr/bin/env python3
"""Type out benches/macro.sp from the sequence in scripts/macro_sequence.py."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_sequence  # noqa: E402
from gen_benches import bus, cell_ic, cell_node  # noqa: E402
import gen_netlists  # noqa: E402
from gen_netlists import AMMETERS, PERIPHERY  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PRINT_STEP_PS = 200
MAX_STEP_PS = 1000
seq = macro_sequence.MACRO

# hierarchy around the cells of signoff/fusret.toml
MACRO_INCLUDES = ["spice/fusret.sp", "spice/column.sp", "spice/column_load.sp",
                  "build/ctrl/fusret_ctrl.sp"]

# signoff/column.toml lists the drawn column alone, so its bench includes the undrawn
# blocks and the leaves of the load copies itself. It leaves out spice/column.sp, whose
# leaf includes signoff would keep and so define the leaves a second time.
COLUMN_READ_INCLUDES = ["spice/fusret.sp", "spice/column_load.sp", "build/ctrl/fusret_ctrl.sp",
                        "spice/timing.sp", "spice/row_decoder.sp", "spice/power_switch.sp",
                        "spice/replica_column.sp", "spice/bitcell.sp", "spice/precharge.sp",
                        "spice/write_driver.sp", "spice/sense_amp.sp"]

# word lines of the words read, and the header gates, for the datasheet's plots
PLOTTED = ["v(xdut.wl0)", "v(xdut.wl5)", "v(xdut.wl10)", "v(xdut.wl15)",
           "v(xdut.ha_n)", "v(xdut.hr_n)", "v(xdut.hp_n)", "v(xdut.hp2_n)"]


def pwl(points, scale="vdd"):
    """PWL text from (time_ns, level) pairs, level 0 or 1 of the bench supply."""
    body = " ".join(f"{t:.3f}n {{{level}*{scale}}}" for t, level in points)
    return f"PWL({body})"


def digital_waveform(levels):
    """Turn per-edge input levels into PWL points; a level changes after the previous edge."""
    times = seq.edge_times()
    half = seq.EDGE_NS / 2
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        start = times[index - 1] + seq.INPUT_AFTER_EDGE_NS
        points += [(start - half, levels[index - 1]), (start + half, levels[index])]
    return points


def clock_waveform():
    half = seq.EDGE_NS / 2
    points = [(0.0, 0)]
    for t in seq.edge_times():
        fall = t + seq.PERIOD_NS / 2
        points += [(t - half, 0), (t + half, 1), (fall - half, 1), (fall + half, 0)]
    return points


def input_levels():
    """Per-edge levels of ce, we, addr and din; idle edges keep the last address and data."""
    levels = {"ce": [], "we": [], "ret": []}
    levels.update({f"addr{b}": [] for b in range(4)})
    levels.update({f"din{b}": [] for b in range(seq.BITS)})
    addr, data = 0, 0
    for command in seq.COMMANDS:
        op = command.get("op")
        addr = command.get("addr", addr)
        data = command.get("data", data)
        levels["ce"].append(1 if op else 0)
        levels["we"].append(1 if op == "write" else 0)
        levels["ret"].append(command["ret"])
        for b in range(4):
            levels[f"addr{b}"].append((addr >> b) & 1)
        for b in range(seq.BITS):
            levels[f"din{b}"].append((data >> b) & 1)
    return levels


def energy_lines():
    """Energy of each block's supply over the read, write and idle cycles, into energy.txt."""
    loads = range(1, seq.BITS)
    vddp, vdda = "v(xdut.vddp)", "v(xdut.vdda)"
    power = {
        "total": "v(vdd) * -i(vdd) + v(vret) * -i(vret)",
        "array": f"{vdda} * i(v.xdut.vam_array)",
        "periphery": f"{vddp} * i(v.xdut.vam_periphery)",
        # Kirchhoff at vdd: the sequencer takes what the headers do not
        "ctrl": "v(vdd) * (-i(vdd) - i(v.xdut.vam_periphery) - i(v.xdut.vam_array) - i(vret))",
        # the headers' loss: what enters the power switch less what leaves on vddp and vdda
        "switch": ("v(vdd) * (i(v.xdut.vam_periphery) + i(v.xdut.vam_array) + i(vret)) + v(vret) * -i(vret)"
                   f" - {vddp} * i(v.xdut.vam_periphery) - {vdda} * i(v.xdut.vam_array)"),
        "clock": "v(vbench) * i(vam_clock)",
    }
    for block in ("timing", "decoder", "replica", "col0"):
        power[block] = f"{vddp} * i(v.xdut.vam_{block})"
    if set(AMMETERS) - set(power):
        raise ValueError(f"ammeters without an energy: {sorted(set(AMMETERS) - set(power))}")
    lines = ["", "* energy by block: each block's supply through its own ammeter"]
    for name, expression in power.items():
        lines.append(f"let p_{name} = {expression}")
    for block in PERIPHERY.values():
        lines.append(f"let p_{block} = 0 * time")
        for bit in loads:
            lines.append(f"let p_{block} = p_{block} + {vddp} * i(v.xdut.xcol{bit}.vam_{block})")
        power[block] = ""
    # The dout loads take their charge from vdd through the sequencer's output stages.
    lines.append("let p_dout = 0 * time")
    for bit in range(seq.BITS):
        lines.append(f"let p_dout = p_dout + v(vdd) * (i(vam_dout{bit}) + abs(i(vam_dout{bit}))) / 2")
    power["dout"] = ""
    windows = [("read", seq.read_window())]
    windows += [("write", window) for window in seq.write_windows()]
    windows += [("idle", window) for window in seq.idle_windows()]
    lines.append("echo \"kind cycles block joules\" > energy.txt")
    for number, (kind, (start, stop)) in enumerate(windows):
        cycles = seq.read_cycles() if kind == "read" else 1
        for name in power:
            lines.append(f"meas tran e{number}_{name} integ p_{name} from={start:.3f}n to={stop:.3f}n > /dev/null")
            lines.append(f"echo \"{kind} {cycles} {name} $&e{number}_{name}\" >> energy.txt")
    return lines


def deck(title, includes, rbl_wire):
    words = seq.initial_words()
    lines = [
        title,
        f"* Generated by scripts/gen_macro_bench.py from the {seq.name} sequence of",
        "* scripts/macro_sequence.py;",
        "* edit those, not this file.",
        "",
        *(f".include {path}" for path in includes),
        "",
        "* rbl's wire outside a drawn replica column (spice/fusret.sp), none when it is drawn",
        f".param rbl_wire = {rbl_wire}",
        "",
        "* macro supplies",
        "Vdd vdd 0 {vdd}",
        "Vret vret_source 0 {vret}",
        "Rret vret_source vret 1k",
        "",
        "* bench supply for drivers and loads",
        "Vbench vbench 0 {vdd}",
        "",
        "* reset",
        f"Vrst_n rst_n_source 0 {pwl([(0, 0), (seq.RESET_RELEASE_NS - 0.05, 0), (seq.RESET_RELEASE_NS + 0.05, 1)])}",
        "Xdrv_rst_n rst_n rst_n_source vbench 0 sg13g2_buf_4",
        "",
        "* clock, stopped during the dwell",
        f"Vclk clk_source 0 {pwl(clock_waveform())}",
        "Xdrv_clk clk clk_source vbench_clock 0 sg13g2_buf_4",
        "Vam_clock vbench vbench_clock 0",
        "",
        "* commands",
    ]
    for name, levels in input_levels().items():
        lines.append(f"Vin_{name} {name}_source 0 {pwl(digital_waveform(levels))}")
        lines.append(f"Xdrv_{name} {name} {name}_source vbench 0 sg13g2_buf_4")
    lines += ["", "* dout loads: 20 fF and a kit buffer input, each through an ammeter"]
    for b in range(seq.BITS):
        lines.append(f"Vam_dout{b} dout{b} dout_load{b} 0")
        lines.append(f"Cload_dout{b} dout_load{b} 0 20f")
        lines.append(f"Xload_dout{b} dout_seen{b} dout_load{b} vbench 0 sg13g2_buf_1")
    lines += [
        "",
        "* macro",
        f"Xdut clk rst_n ce we ret {bus('addr', 4)}",
        f"+ {bus('din', seq.BITS)}",
        f"+ {bus('dout', seq.BITS)}",
        "+ ready vdd vret 0 fusret",
        "",
        "* decayed state of a long sleep: cells on vret, periphery at 0 V, headers in retention",
        "* The operating point holds these nodes, so fusret_ctrl settles in reset before the run.",
        "* A start from uic let its header drivers conduct for the first 0.1 ns, which left vddp",
        "* at 0.28 V before the first wake.",
        ".ic v(xdut.vdda)={vret} v(xdut.vddp)=0",
        ".ic v(xdut.ha_n)={vdd} v(xdut.hp_n)={vdd} v(xdut.hp2_n)={vdd} v(xdut.hr_n)=0 v(xdut.iso)={vdd}",
    ]
    for bit in range(seq.BITS):
        states = [(words[word] >> bit) & 1 for word in range(seq.WORDS)]
        lines += cell_ic(bit, states, "vret", prefix="xdut.", flat=True)
    saved = ["v(vdd)", "v(vret_source)", "v(clk)", "v(ret)", "v(ready)", "v(xdut.vddp)", "v(xdut.vdda)", "i(vdd)", "i(vret)",
             "v(xdut.wl_en)", "v(xdut.se)", "v(xdut.xcol0.bl)", "v(xdut.xcol0.blb)", *PLOTTED]
    saved += [f"v(dout{b})" for b in range(seq.BITS)]
    if seq.idle_windows():
        saved += ["v(vret)", "v(vbench)", "i(vam_clock)"]
        saved += [f"i(v.xdut.vam_{block})" for block in AMMETERS]
        saved += [f"i(vam_dout{b})" for b in range(seq.BITS)]
        saved += [f"i(v.xdut.xcol{bit}.vam_{block})" for bit in range(1, seq.BITS)
                  for block in PERIPHERY.values()]
    cell_nodes = [f"v({cell_node('xdut.', bit, word, 'q', flat=True)})" for bit in range(seq.BITS) for word in range(seq.WORDS)]
    lines += [
        "",
        "* Gear at the default tolerance. Against reltol = 1e-4 the tt run moved read access",
        "* by 24 ps and the vddp droop by 0.25 points, at less than half the time points.",
        ".option klu method=gear",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
    ]
    for start in range(0, len(cell_nodes), 8):
        lines.append("save " + " ".join(cell_nodes[start:start + 8]))
    lines += [
        f"tran {PRINT_STEP_PS}p {seq.stop_time():.1f}n 0 {MAX_STEP_PS}p",
        "",
        "* cell nodes before the first read of each wake",
        "echo \"check edge bit word volts\" > cells.txt",
    ]
    for check, (edge, t) in enumerate(seq.cell_check_times()):
        lines.append(f"meas tran vdda_{check} find v(xdut.vdda) at={t:.3f}n > /dev/null")
        lines.append(f"echo \"vdda {edge} $&vdda_{check}\" >> cells.txt")
        for bit in range(seq.BITS):
            for word in range(seq.WORDS):
                name = f"c{check}_{bit}_{word}"
                lines.append(f"meas tran {name} find v({cell_node('xdut.', bit, word, 'q', flat=True)}) at={t:.3f}n > /dev/null")
                lines.append(f"echo \"cell {edge} {bit} {word} $&{name}\" >> cells.txt")
    columns = ["v(clk)", "v(ret)", "v(ready)", "v(xdut.vddp)", "v(xdut.vdda)", "i(vdd)", "i(vret)",
               "v(xdut.wl_en)", "v(xdut.se)", "v(xdut.xcol0.bl)", "v(xdut.xcol0.blb)", *PLOTTED]
    columns += [f"v(dout{b})" for b in range(seq.BITS)]
    lines += [
        "",
        "* waveforms for scripts/macro_check.py",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(columns),
        "meas tran vdd_level find v(vdd) at=1n > /dev/null",
        "meas tran vret_level find v(vret_source) at=1n > /dev/null",
        "echo \"vdd $&vdd_level\" > supplies.txt",
        "echo \"vret $&vret_level\" >> supplies.txt",
        *(energy_lines() if seq.idle_windows() else []),
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    global seq
    # column_read runs in signoff/column.toml, where the replica column is a schematic
    replica_wire = f"{gen_netlists.WIRE_REPLICA_BITLINE_FF}f"
    benches = [("macro", "fusret macro bench", MACRO_INCLUDES, "0"),
               ("column_read", "fusret column read bench", COLUMN_READ_INCLUDES, replica_wire),
               ("model_read", "fusret transistor read for the model", MACRO_INCLUDES, "0")]
    for name, title, includes, rbl_wire in benches:
        seq = macro_sequence.SEQUENCES[name]
        path = ROOT / "benches" / f"{name}.sp"
        path.write_text(deck(title, includes, rbl_wire))
        print(f"wrote {path.relative_to(ROOT)}: {len(seq.COMMANDS)} edges, stop at {seq.stop_time():.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
