#!/usr/bin/env python3
"""Type out the array benches: bitline and retention."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_netlists  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORDS = 16
BITS = 16
ROW_WIRE_FF = gen_netlists.WIRE_ROW_FF

# Bit 0 is the drawn column. At the deck's top level its cell nodes keep their
# schematic names, which signoff maps onto the flat extraction where a
# configuration lists the column's layout, so one bench serves configurations
# with and without it. Inside the macro (xdut.xcol0) signoff maps no name, so
# the macro's benches, which always simulate the extraction, name the flat nets.
BIT0_CELL = "column"


def bus(name, width):
    return " ".join(f"{name}{i}" for i in range(width))


def cell_node(prefix, column, word, node, flat=False):
    """A storage node, named as in the schematic or, for bit 0 with flat, its extraction."""
    if column == 0 and flat:
        return f"{prefix}xcol0.xcell{word}_{node}"
    return f"{prefix}xcol{column}.xcell{word}.{node}"


def cell_ic(column, states, rail, prefix="", flat=False):
    """.ic lines that set every cell of one column; states[word] is 1 for q high."""
    lines = []
    items = []
    for word, one in enumerate(states):
        q, qb = (cell_node(prefix, column, word, node, flat) for node in ("q", "qb"))
        items.append(f"v({q})={{{one}*{rail}}} v({qb})={{{1 - one}*{rail}}}")
    for start in range(0, len(items), 4):
        lines.append(".ic " + " ".join(items[start:start + 4]))
    return lines


def columns(wl, data="d"):
    lines = []
    for bit in range(BITS):
        cell = "column" if bit == 0 else "column_load"
        d = f"{data}{bit}" if data else "0"
        lines.append(f"Xcol{bit} {wl} pre_n se wr_en iso {d} q{bit} vdda vddp 0 {cell}")
    return lines


def access_devices():
    """The bitcell's two access devices, read from its schematic so the load tracks its size."""
    lines = [line.split() for line in (ROOT / "spice/bitcell.sp").read_text().splitlines()]
    devices = [fields for fields in lines if fields and fields[0].upper().startswith("X")
               and len(fields) > 2 and fields[2] == "wl"]
    if len(devices) != 2:
        raise ValueError(f"spice/bitcell.sp: expected two devices gated by wl, found {len(devices)}")
    return devices


def inverter_devices():
    """The bitcell's inverter that drives q, read from its schematic: its pull-up and pull-down."""
    lines = [line.split() for line in (ROOT / "spice/bitcell.sp").read_text().splitlines()]
    devices = [fields for fields in lines if fields and fields[0].upper().startswith("X")
               and len(fields) > 5 and fields[1] == "q" and fields[2] == "qb"]
    if len(devices) != 2:
        raise ValueError(f"spice/bitcell.sp: expected two devices from qb to q, found {len(devices)}")
    return devices


def cell_inverter():
    """The inverter of the cell whose input is the read cell's high node, for its trip point."""
    lines = [".subckt cell_inverter in out vdda vss"]
    for fields in inverter_devices():
        lines.append(" ".join([fields[0], "out", "in"] + fields[3:]))
    lines.append(".ends cell_inverter")
    return lines


def load_columns():
    """Bits 1 to 15 reduced to what loads wl, pre_n, se, wr_en and iso, as one copy.

    Each row keeps the cell's two access devices, with their storage side tied to the
    rails as a cell holding 1 would hold it, so every word line sees its 32 gates a
    column, and the periphery blocks are the real ones, typed from their schematics.
    The 15 load columns sit on the same nodes in the same state, so they are one copy
    whose every device has m=15 and every wire 15 times its value
    (gen_netlists.parallel_devices). Against 15 copies this cut a run at tt from
    21.4 to 10.3 s of CPU at the 20 ps step limit, and with a 10 ps limit both gave
    the same differential to 0.002 mV and the same wl_to_se to 0.1 ps.
    """
    copies = BITS - 1
    wl = bus("wl", WORDS)
    lines = [f".subckt bitline_loads {wl} pre_n se wr_en iso vdda vddp vss"]
    for row in range(WORDS):
        for fields in access_devices():
            bitline, node = fields[1], fields[3]
            storage = "vdda" if node == "q" else "vss"
            lines.append(" ".join([f"{fields[0]}_{row}", bitline, f"wl{row}", storage]
                                  + fields[4:] + [f"m={copies}"]))
    blocks = {
        "Xpre": ("precharge", {"bl": "bl", "blb": "blb", "pre_n": "pre_n", "vddp": "vddp"}),
        "Xwrite": ("write_driver", {"bl": "bl", "blb": "blb", "d": "vss", "wr_en": "wr_en",
                                    "vddp": "vddp", "vss": "vss"}),
        "Xsense": ("sense_amp", {"bl": "bl", "blb": "blb", "se": "se", "iso": "iso", "q": "q",
                                 "vddp": "vddp", "vss": "vss"}),
    }
    for instance, (block, connections) in blocks.items():
        lines.append(f"* {block}, typed from spice/{block}.sp")
        lines += gen_netlists.parallel_devices(block, instance, connections, copies)

    def wire(value):
        return f"{round(copies * value, 3)}f"

    lines += [
        f"Cwire_bl bl vss {wire(gen_netlists.WIRE_BITLINE_FF)}",
        f"Cwire_blb blb vss {wire(gen_netlists.WIRE_BITLINE_FF)}",
        f"Cwire_bl_blb bl blb {wire(gen_netlists.WIRE_BITLINE_COUPLING_FF)}",
        *[f"Cwire_{net} {net} vss {wire(gen_netlists.column_wire(net))}"
          for net in gen_netlists.COLUMN_NETS],
        ".ends bitline_loads",
    ]
    return lines


def driver(name, source_text):
    return [f"Vin_{name} {name}_source 0 {source_text}",
            f"Xdrv_{name} {name} {name}_source vbench 0 sg13g2_buf_4"]


def bitline():
    wl = bus("wl", WORDS)
    high_node = cell_node("", 0, 0, "qb")
    # Row 0 of bit 0 holds 0, so bl falls; the other 15 rows hold 1 and leak from blb.
    states_bit0 = [0] + [1] * (WORDS - 1)
    lines = [
        "fusret bitline bench",
        "* Generated by scripts/gen_benches.py; edit the generator, not this file.",
        "",
        f".include spice/{BIT0_CELL}.sp",
        ".include spice/timing.sp",
        ".include spice/row_decoder.sp",
        ".include spice/replica_column.sp",
        "",
        "* rbl's wire, where the replica column is simulated from its schematic;",
        "* a drawn replica column's extraction holds it, so the default is none and",
        "* a configuration with the replica's schematic sets it in its row's at",
        f".param rbl_wire = 0",
        "",
        "* supplies",
        "Vddp vddp 0 {vdd}",
        "Vdda vdda 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "",
        "* access start, address 0, read",
        *driver("clk_acc", "PWL(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)"),
        *driver("a0", "0"), *driver("a1", "0"), *driver("a2", "0"), *driver("a3", "0"),
        *driver("wr", "0"),
        *driver("iso", "0"),
    ]
    for bit in range(BITS):
        lines += driver(f"d{bit}", "0")
    lines += [
        "",
        "* timing, decoder and replica column",
        "Xtiming clk_acc wr rbl pre_n wl_en se wr_en vddp 0 timing",
        f"Xdecoder {bus('a', 4)} wl_en iso {wl} rwl vddp 0 row_decoder",
        "Xreplica rwl rbl pre_n vddp 0 replica_column",
        "Cwire_rbl rbl 0 {rbl_wire}",
        "",
        "* bit 0 under test, the other 15 columns as one load on wl, se, pre_n and wr_en",
        "Xcol0 " + wl + f" pre_n se wr_en iso d0 q0 vdda vddp 0 {BIT0_CELL}",
        *load_columns(),
        f"Xloads {wl} pre_n se wr_en iso vdda vddp 0 bitline_loads",
        "",
        "* the read cell's opposite inverter alone, for its trip point",
        *cell_inverter(),
        "Vtrip_in trip_in 0 0",
        "Xtrip_inverter trip_in trip_out vdda 0 cell_inverter",
        "",
        "* q0 into its dout gate in fusret_ctrl, with 3 fF of wire",
        "Cwire_q0 q0 0 3f",
        "Xdout_gate dout0 0 q0 vbench 0 sg13g2_nor2b_2",
        "",
        "* replica word line over the 16 columns; the others lie inside the columns",
    ]
    for net in gen_netlists.ROW_NETS:
        lines.append(f"Cwire_{net} {net} 0 {ROW_WIRE_FF}f")
    # Start from set node voltages (uic) rather than an operating point, which stepped
    # through 256 forced latches for longer than the transient itself.
    lines += ["", "* stored pattern, precharged bitlines"]
    lines += cell_ic(0, states_bit0, "vdd")
    lines.append(".ic v(xcol0.bl)={vdd} v(xcol0.blb)={vdd} v(rbl)={vdd}")
    lines.append(".ic v(xloads.bl)={vdd} v(xloads.blb)={vdd}")
    lines += [
        "",
        ".option klu method=gear",
        "",
        ".control",
        "set num_threads=1",
        "save v(vddp) v(se) v(wl0) v(wl_en) v(xcol0.bl) v(xcol0.blb) v(q0) v(pre_n) v(rbl) v(rwl) i(vddp) "
        f"v({high_node}) v(trip_in) v(trip_out)",
        "* A 20 ps step limit: at 40 ps the differential at tt moved by up to 2.7 mV and",
        "* clk_to_wl by 13 ps against a 10 ps limit; at 20 ps by 2 mV and 6 ps.",
        "* The run ends at 4.6 ns: at ss, 85 C the slowest samples put se 0.4 ns after the",
        "* word line and the word line's fall past 4 ns, while the uic start still holds",
        "* the delay chain, and so wl_en, until about 2 ns.",
        "tran 10p 4.6n 0 20p uic",
        "",
        "* differential at sense enable, bit 0 reading 0",
        "meas tran vddp_level find v(vddp) at=0.1n",
        "let half = vddp_level / 2",
        "meas tran t_se when v(se)=$&half rise=1 td=1n",
        "meas tran t_wl when v(wl0)=$&half rise=1 td=1n",
        "meas tran bl_at_se find v(xcol0.bl) when v(se)=$&half rise=1 td=1n",
        "meas tran blb_at_se find v(xcol0.blb) when v(se)=$&half rise=1 td=1n",
        "meas tran q_end find v(q0) at=4.5n",
        "meas tran t_wl_en when v(wl_en)=$&half rise=1 td=1n",
        "let t_sense_end = t_se + 0.5e-9",
        "meas tran charge_window integ i(vddp) from=t_wl_en to=t_sense_end",
        "let diff = (blb_at_se - bl_at_se) * 1000",
        "let charge_fc = -charge_window * 1e15",
        "echo \"sense_charge_fc = $&charge_fc\"",
        "let wl_to_se = (t_se - t_wl) * 1e9",
        "let clk_to_wl = (t_wl - 1.05e-9) * 1e9",
        "echo \"diff_mv = $&diff\"",
        "echo \"wl_to_se_ns = $&wl_to_se\"",
        "echo \"clk_to_wl_ns = $&clk_to_wl\"",
        "echo \"q_read = $&q_end\"",
        "",
        "* lowest high node of the read cell while its word line is up",
        "* The window runs from 10% of the rising word line to 10% of the falling one,",
        "* wider than the access device's threshold on both sides.",
        "let tenth = vddp_level / 10",
        "meas tran t_wl_up when v(wl0)=$&tenth rise=1 td=1n",
        "meas tran t_wl_down when v(wl0)=$&tenth fall=1 td=1n",
        f"meas tran high_low min v({high_node}) from=t_wl_up to=t_wl_down",
        "set high_low_v = \"$&high_low\"",
        "",
        "* trip point of the opposite inverter, where its output equals its input",
        "let top = @vdda[dc]",
        "dc vtrip_in 0 $&top 20m",
        "meas dc v_trip when v(trip_out)=v(trip_in)",
        "let stability = ($high_low_v - v_trip) * 1000",
        "echo \"high_node_min_v = $high_low_v\"",
        "echo \"trip_v = $&v_trip\"",
        "echo \"read_stability_mv = $&stability\"",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def retention():
    wl = bus("wl", WORDS)
    lines = [
        "fusret retention bench",
        "* Generated by scripts/gen_benches.py; edit the generator, not this file.",
        "",
        ".include spice/column.sp",
        ".include spice/column_load.sp",
        "",
        "* supplies: the switches' vdd pin on a source of its own",
        "Vdd vdd 0 {vdd}",
        "Vret vret_source 0 {vret}",
        "Rret vret_source vret 1k",
        "Vbench vbench 0 {vdd}",
        "",
        "* header gates and iso in retention, from kit buffers on vdd",
        *driver("ha_n", "{vdd}"),
        *driver("hp_n", "{vdd}"),
        *driver("hp2_n", "{vdd}"),
        *driver("hr_n", "0"),
        *driver("iso", "{vdd}"),
        "",
        "* switches; Varray measures all current into the array rail",
        "Xswitch vdd vret vdda_switch vddp ha_n hr_n hp_n hp2_n power_switch",
        "Varray vdda_switch vdda 0",
        "",
        "* periphery unpowered: timing inputs and decoder address at 0 V",
        "Xtiming 0 0 rbl pre_n wl_en se wr_en vddp 0 timing",
        f"Xdecoder 0 0 0 0 wl_en iso {wl} rwl vddp 0 row_decoder",
        "Xreplica rwl rbl pre_n vddp 0 replica_column",
        *columns(wl, data=None),
    ]
    lines += ["", "* alternating rows, so every bitline has eight cells leaking into it"]
    for bit in range(BITS):
        lines += cell_ic(bit, [(word + bit) % 2 for word in range(WORDS)], "vret")
    lines += [
        ".ic v(vdda)={vret} v(vddp)=0",
        "",
        ".option method=gear",
        "",
        ".control",
        "set num_threads=1",
        "save i(varray) v(vdda) v(vddp) v(xcol0.bl) v(wl0)",
        "tran 1n 3u 0 20n uic",
        "",
        "* array-rail current once the floating bitlines have settled",
        "meas tran i_array avg i(varray) from=2u to=3u",
        "meas tran vdda_end find v(vdda) at=3u",
        "meas tran bl_end find v(xcol0.bl) at=3u",
        "let leak = i_array / 256 * 1e9",
        "echo \"leak_na = $&leak\"",
        "echo \"vdda_v = $&vdda_end\"",
        "echo \"bl_v = $&bl_end\"",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    for name, text in {"benches/bitline.sp": bitline(), "benches/retention.sp": retention()}.items():
        print(f"writing {name}")
        (ROOT / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
