#!/usr/bin/env python3
# fusret_ctrl stock flow

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"
CONFIG = BUILD / "config"
DESIGN = "fusret_ctrl"
PLATFORM = "ihp-sg13g2"
THREADS = 3
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
TIME_LIMIT_S = 15 * 60


def fail(message):
    print(f"flow: error: {message}", file=sys.stderr)
    sys.exit(1)


def tool(name):
    path = shutil.which(name)
    if path is None:
        fail(f"{name} not found")
    return path


def tcl_names(names):
    # OpenDB keeps the escapes of the brackets in flattened names
    return " ".join("{" + name.replace("[", "\\[").replace("]", "\\]") + "}" for name in names)


def set_dont_touch(names, value):
    return (f"foreach name [list {tcl_names(names)}] {{\n"
            "  set inst [[ord::get_db_block] findInst $name]\n"
            '  if {$inst == "NULL"} {\n'
            '    error "kept instance $name is missing"\n'
            "  }\n"
            f"  $inst setDoNotTouch {value}\n"
            "}\n")


# Check the kit and the flow
flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
if not (flow_home / "Makefile").is_file():
    fail(f"no ORFS Makefile under {flow_home}")
if "PDK_ROOT" not in os.environ:
    fail("PDK_ROOT is not set")
kit_lib = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
liberty = {
    "slow": kit_lib / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": kit_lib / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": kit_lib / "sg13g2_stdcell_typ_1p20V_25C.lib",
}
for path in liberty.values():
    if not path.is_file():
        fail(f"missing Liberty {path}")
yosys = tool("yosys")
make = tool("make")

# Start a fresh run folder
for folder in ["logs", "objects", "reports", "results", "config"]:
    shutil.rmtree(BUILD / folder, ignore_errors=True)
CONFIG.mkdir(parents=True)

# List the kit cells that the RTL instantiates by name
print("flow: listing the kept cells of the RTL", flush=True)
elaborated = CONFIG / "elaborated.json"
result = subprocess.run(
    [yosys, "-q", "-l", str(CONFIG / "elaborate.log"), "-p",
     f"read_liberty -lib {liberty['typ']}; "
     f"read_slang {ROOT / 'rtl' / 'fusret_ctrl.sv'} --top {DESIGN}; "
     f"hierarchy -top {DESIGN}; flatten; write_json {elaborated}"])
if result.returncode != 0:
    fail(f"elaboration failed, see {CONFIG / 'elaborate.log'}")
cells = json.loads(elaborated.read_text())["modules"][DESIGN]["cells"]
kept = {name: cell["type"] for name, cell in cells.items()
        if cell["type"].startswith("sg13g2_") and int(cell["attributes"].get("keep", "0"), 2)}
if not kept:
    fail("no kept kit cell found in the RTL")
gates = [name for name, kind in sorted(kept.items()) if "gcp" in kind]
(CONFIG / "kept.txt").write_text("".join(f"{name} {kind}\n" for name, kind in sorted(kept.items())))
print(f"flow: {len(kept)} kept instances, {len(gates)} of them clock gates", flush=True)

# Keep the instantiated cells and the nets into output ports
keep = set_dont_touch(sorted(kept), 1)
(CONFIG / "keep.tcl").write_text(keep)
(CONFIG / "floorplan.tcl").write_text(keep + """
set block [ord::get_db_block]
foreach bterm [$block getBTerms] {
  if {[$bterm getIoType] == "OUTPUT"} {
    [$bterm getNet] setDoNotTouch 1
  }
}

# Keep the wide fanouts into kept cells
# The resizer stops with RSZ-3006 when it splits a net whose loads are
# dont_touch. The RTL drives these nets unbuffered on purpose (the isolation
# register into the dout gates), so they keep their fanout.
foreach net [$block getNets] {
  set loads 0
  set kept 0
  foreach iterm [$net getITerms] {
    if {[$iterm isInputSignal]} {
      incr loads
      if {[[$iterm getInst] isDoNotTouch]} {
        set kept 1
      }
    }
  }
  if {$kept && $loads > 8} {
    puts "flow: dont_touch net [$net getName], $loads loads"
    $net setDoNotTouch 1
  }
}
""")

# Release the kept cells for the power grid
# global_connect skips dont_touch instances (ODB-0383), which would leave
# their VDD and VSS pins without a net.
(CONFIG / "release.tcl").write_text(set_dont_touch(sorted(kept), 0))

# Release the clock gates for the tree builder
# CTS stops with ODB-0370 when it reconnects the CLK pin of a dont_touch
# instance, and hold repair with RSZ-3009 at a dont_touch GATE pin. The gates
# stay released from here on, which is safe because sg13g2_lgcp_1 is
# dont_use and alone in its footprint. The netlist check below confirms it.
(CONFIG / "release_gates.tcl").write_text(set_dont_touch(gates, 0))

# Report the worst slacks of each corner from the final timing
(CONFIG / "slack.tcl").write_text("""\
set report [open $::env(REPORTS_DIR)/flow_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [sta::worst_slack -corner $corner -max]"
  puts $report "$corner hold [sta::worst_slack -corner $corner -min]"
}
close $report
""")

# Align the tracks to the cell grid
tracks = "".join(f"make_tracks Metal{level} -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42\n"
                 for level in range(1, 6))
tracks += ("make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
           "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n")
(CONFIG / "make_tracks.tcl").write_text(tracks)
(CONFIG / "fastroute.tcl").write_text(
    "set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3\n"
    "set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)\n")

# Fill before detailed routing, so that the router sees the fillers
(CONFIG / "fill.tcl").write_text("filler_placement $::env(FILL_CELLS)\ncheck_placement\n")

# Write the flow configuration
# Only the inputs get port buffers, because every output but ready already
# has a kept driver.
(CONFIG / "config.mk").write_text(f"""\
export DESIGN_NAME = {DESIGN}
export DESIGN_NICKNAME = {DESIGN}
export PLATFORM = {PLATFORM}
export VERILOG_FILES = {ROOT / 'rtl' / 'fusret_ctrl.sv'}
export SDC_FILE = {ROOT / 'scripts' / 'flow_ctrl.sdc'}
export SYNTH_HDL_FRONTEND = slang

export CORNERS = {' '.join(CORNERS)}
export SLOW_LIB_FILES = {liberty['slow']}
export FAST_LIB_FILES = {liberty['fast']}
export TYP_LIB_FILES = {liberty['typ']}

export CORE_UTILIZATION = 30
export BUFFER_PORTS_ARGS = -inputs
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60
export HOLD_SLACK_MARGIN = 0.1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export MAKE_TRACKS = {CONFIG / 'make_tracks.tcl'}
export FASTROUTE_TCL = {CONFIG / 'fastroute.tcl'}
export PRE_FLOORPLAN_TCL = {CONFIG / 'floorplan.tcl'}
export PRE_PDN_TCL = {CONFIG / 'release.tcl'}
export POST_PDN_TCL = {CONFIG / 'keep.tcl'}
export PRE_CTS_TCL = {CONFIG / 'release_gates.tcl'}
export PRE_DETAIL_ROUTE_TCL = {CONFIG / 'fill.tcl'}
export POST_FINAL_REPORT_TCL = {CONFIG / 'slack.tcl'}
""")

# Run the stages
command = [make, "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG / 'config.mk'}",
           f"WORK_HOME={BUILD}", f"FLOW_HOME={flow_home}", f"NUM_CORES={THREADS}"]
start = time.monotonic()
with open(BUILD / "flow.log", "w") as log:
    for stage in STAGES:
        stage_start = time.monotonic()
        print(f"flow: {stage}", flush=True)
        process = subprocess.Popen(command + [stage], cwd=BUILD, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=max(TIME_LIMIT_S - (stage_start - start), 1))
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"{stage} ran past the limit of {TIME_LIMIT_S // 60} minutes")
        if returncode != 0:
            fail(f"{stage} failed, see {BUILD / 'flow.log'}")
        print(f"flow: {stage} done in {time.monotonic() - stage_start:.0f} s", flush=True)
print(f"flow: whole flow {time.monotonic() - start:.0f} s", flush=True)

logs = BUILD / "logs" / PLATFORM / DESIGN / "base"
reports = BUILD / "reports" / PLATFORM / DESIGN / "base"
results = BUILD / "results" / PLATFORM / DESIGN / "base"

# Check the kept cells in the routed netlist
netlist = results / "6_final.v"
if not netlist.is_file():
    fail(f"missing {netlist}")
routed = {match.group(2): match.group(1) for match in
          re.finditer(r"^\s*(sg13g2_\w+)\s+\\?(\S+)\s*\(", netlist.read_text(), re.M)}
missing = [name for name in sorted(kept) if name not in routed]
changed = [name for name in sorted(kept) if name in routed and routed[name] != kept[name]]
for name in missing:
    print(f"flow: kept instance {name} ({kept[name]}) is missing from {netlist.name}", file=sys.stderr)
for name in changed:
    print(f"flow: kept instance {name} is {routed[name]}, not {kept[name]}", file=sys.stderr)
if missing or changed:
    fail(f"{len(missing)} kept instances missing and {len(changed)} changed")
print(f"flow: all {len(kept)} kept instances are in {netlist.name} as instantiated", flush=True)

# Count the routing violations
route_metrics = logs / "5_2_route.json"
if not route_metrics.is_file():
    fail(f"missing {route_metrics}")
route = json.loads(route_metrics.read_text())
for key in ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]:
    if key not in route:
        fail(f"no {key} in {route_metrics.name}")
drc = int(route["detailedroute__route__drc_errors"])
antenna = int(route["detailedroute__antenna__violating__nets"])
drc_report = reports / "5_route_drc.rpt"
for path in [drc_report, reports / "drt_antennas.log"]:
    if not path.is_file():
        fail(f"missing {path}")
listed = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.M))
if listed != drc:
    fail(f"{drc_report.name} lists {listed} violations against {drc} in {route_metrics.name}")
print(f"flow: {drc} DRC violations, {antenna} nets with antenna violations", flush=True)

# Read the worst slacks
slack_report = reports / "flow_slack.rpt"
if not slack_report.is_file():
    fail(f"missing {slack_report}")
slacks = {}
for line in slack_report.read_text().splitlines():
    match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", line.strip())
    if match is None:
        fail(f"unparsed line in {slack_report.name}: {line!r}")
    slacks[match.group(1), match.group(2)] = float(match.group(3))
for corner in CORNERS:
    for check in ["setup", "hold"]:
        if (corner, check) not in slacks:
            fail(f"no {check} slack for the {corner} corner in {slack_report.name}")
        print(f"flow: {corner} {check} slack {slacks[corner, check]:.3f} ns", flush=True)

# Print the figures of the flow bench
print(f"violations = {drc + antenna}")
print(f"setup_slack_ns = {min(slacks[corner, 'setup'] for corner in CORNERS):.3f}")
print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in CORNERS):.3f}")
