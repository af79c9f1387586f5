"""flow bench: rkz_lo from RTL to a routed GDS on sky130hd, its timing, DRC and LVS.

Works in the run folder (SIGNOFF_DIR; `make flow` gives build/flow), never in $FLOW_HOME:
  orfs/  OpenROAD-flow-scripts: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
         finish, and the flow's CDL netlist 6_final.cdl
  sta_slow.log, sta_fast.log  OpenSTA (flow/sta.tcl) on 6_final.v with 6_final.spef and
         flow/rkz_lo.sdc (5 % derate), one corner's Liberty loaded at a time: the
         SLOW_LIB_FILES and FAST_LIB_FILES of flow/config.mk
  drc/   the kit's KLayout deck (sky130A_mr.drc: FEOL, BEOL and off-grid, one thread) on
         6_final.gds, its pin shapes (datatype 16) copied to drawing (20) first
  lvs/   Magic's extraction of 6_final.gds (flow/extract.tcl) against 6_final.cdl over the
         kit's cell netlists, in netgen with the kit's setup (flow/lvs.tcl)
Prints (name = number):
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
      worst slack of the setup and recovery checks (max) and of the hold and removal
      checks (min) at each corner
  drc_errors  the router's violations + nets that break the antenna rule after routing
      + the KLayout deck's items
  lvs_errors  netgen's unmatched nets and devices; at least 1 unless the circuits
      match uniquely
  and diagnostics: drc_route, drc_antenna, drc_klayout, cells (logic cells of the
  routed netlist), out_skew_slow_ns, out_skew_fast_ns (spread of the outputs' latest
  edges after CLK rises)
`--lvs` reruns the LVS alone on the routed result an earlier run left there.
Exits 1 with a message when a tool fails or runs over its time, or a report is
missing or cannot be read. The flow's own `make lvs` is not run: its deck cannot
read the resistors of the cells' CDL (sky130_fd_sc_hd__conb_1).
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio  # noqa: E402
from rakz.measure import MeasureError  # noqa: E402

FLOW = Path(__file__).resolve().parent
OUTPUTS = ["PH[0]", "PH[1]", "PH[2]", "PH[3]", "PHN[0]", "PHN[1]", "PHN[2]", "PHN[3]", "CREF"]
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
FLOW_TIMEOUT_S = 900   # the flow takes about a minute on 2 cores
TOOL_TIMEOUT_S = 300
SLACK_SANE_NS = 1e6    # OpenSTA prints a huge slack where no path is timed


def _num(s, what):
    try:
        v = float(s)
    except ValueError:
        raise MeasureError(f"{what}: {s!r} is not a number") from None
    if not math.isfinite(v):
        raise MeasureError(f"{what}: {s!r} is not finite")
    return v


# ---------------------------------------------------------------- readers (tested)

def worst_slacks(text):
    """OpenSTA's 'worst slack max X' and 'worst slack min Y' -> (setup, hold) in ns.
    Each must appear once; a slack past SLACK_SANE_NS means no path was timed."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"worst slack (max|min)\s+(\S+)\s*$", line.strip())
        if not m:
            continue
        if m.group(1) in found:
            raise MeasureError(f"worst slack {m.group(1)} printed twice")
        v = _num(m.group(2), f"worst slack {m.group(1)}")
        if abs(v) > SLACK_SANE_NS:
            raise MeasureError(f"worst slack {m.group(1)} = {v:g} ns: no path was timed")
        found[m.group(1)] = v
    for k in ("max", "min"):
        if k not in found:
            raise MeasureError(f"no 'worst slack {k}' line in the timing report")
    return found["max"], found["min"]


def output_skew(text):
    """Spread (ns) of the outputs' latest rise and fall times after CLK, from the
    'output NAME rise fall' lines: the latest less the earliest of all 18 edges.
    Every output of OUTPUTS must appear once, and no other."""
    arr = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "output":
            continue
        if len(parts) != 4:
            raise MeasureError(f"garbled output line {line!r}")
        name = parts[1]
        if name in arr:
            raise MeasureError(f"output {name} printed twice")
        arr[name] = (_num(parts[2], f"{name} rise"), _num(parts[3], f"{name} fall"))
    if sorted(arr) != sorted(OUTPUTS):
        raise MeasureError(f"outputs reported {sorted(arr)}, expected {sorted(OUTPUTS)}")
    edges = [t for pair in arr.values() for t in pair]
    if any(abs(t) > SLACK_SANE_NS for t in edges):
        raise MeasureError("an output's arrival is not timed")
    return max(edges) - min(edges)


def route_drc(report, log):
    """Detailed-route violations: the 'violation type:' entries of the router's
    report, which must equal the last 'Number of violations = N.' of its log."""
    n_rpt = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise MeasureError("the router's log gives no 'Number of violations'")
    if int(counts[-1]) != n_rpt:
        raise MeasureError(f"the router's report lists {n_rpt} violations, its log {counts[-1]}")
    return n_rpt


def antenna_nets(log):
    """Nets that break the antenna rule after routing: the last 'Found N net
    violations.' of the route log."""
    counts = re.findall(r"Found (\d+) net violations\.", log)
    if not counts:
        raise MeasureError("the route log gives no antenna check")
    return int(counts[-1])


def klayout_items(lyrdb):
    """Items in a KLayout report database (XML)."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as e:
        raise MeasureError(f"the DRC report is not a report database: {e}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise MeasureError("the DRC report is not a report database (no items)")
    return len(root.find("items").findall("item"))


def lvs_errors(report, result):
    """netgen's result -> mismatch count: unmatched nets and devices of every
    circuit (its JSON), at least 1 unless the report's final result is a unique
    match without property errors."""
    finals = re.findall(r"^Final result:\s*(.*)$", report, re.M)
    if not finals:
        raise MeasureError("the LVS report has no final result")
    if not isinstance(result, list) or not result:
        raise MeasureError("the LVS result (JSON) lists no circuit")
    bad = 0
    for c in result:
        if not isinstance(c, dict):
            raise MeasureError("garbled LVS result (JSON)")
        for k in ("badnets", "badelements"):
            if k in c:
                bad += len(c[k])
    match = finals[-1].strip().rstrip(".") == "Circuits match uniquely"
    if "Property errors were found" in report:
        match = False
    return bad if match else max(bad, 1)


def rename_escaped(cdl):
    """The flow's CDL with escaped names (PH\\[0\\], $) made plain: netgen would
    merge them. Port names (PH[0]) carry no escape and stay."""
    return cdl.replace("\\[", "_").replace("\\]", "_").replace("$", "_")


def logic_cells(verilog):
    """Cell instances in the routed netlist (the flow leaves out taps and fill)."""
    return len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", verilog, re.M))


# ---------------------------------------------------------------- running the tools

def _env(var):
    v = os.environ.get(var)
    if not v or not Path(v).is_dir():
        raise MeasureError(f"${var} is not set to a folder")
    return Path(v)


def _tool(cmd, cwd, log, timeout=TOOL_TIMEOUT_S, env=None):
    """Run one tool, its output into log; raise MeasureError unless it ends 0."""
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                           env=dict(os.environ, **(env or {})))
    except FileNotFoundError:
        raise MeasureError(f"{cmd[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{cmd[0]} ran over {timeout} s ({log})") from None
    Path(log).write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        tail = "\n".join((r.stdout + r.stderr).strip().splitlines()[-15:])
        raise MeasureError(f"{' '.join(map(str, cmd))} ended with status {r.returncode} ({log}):\n{tail}")
    return r.stdout + r.stderr


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from None


def _orfs(work, flow_home, targets, log, timeout=TOOL_TIMEOUT_S):
    cmd = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}"]
    return _tool(cmd + targets, work, log, timeout)


def _variables(work, flow_home, names):
    out = _orfs(work, flow_home, ["-s"] + [f"print-{n}" for n in names], work / "variables.log")
    found = {}
    for line in out.splitlines():
        k, sep, v = line.partition(": ")
        if sep and k in names:
            found[k] = v.strip()
    for n in names:
        if not found.get(n):
            raise MeasureError(f"the flow gives no {n}")
    return found


def _sta(d, corner, lib, res, timing):
    if not Path(lib).is_file():
        raise MeasureError(f"{corner} Liberty {lib} is missing")
    log = d / f"sta_{corner}.log"
    out = _tool(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], d, log,
                env={"RKZ_LIB": lib, "RKZ_NETLIST": str(res / "6_final.v"),
                     "RKZ_SPEF": str(res / "6_final.spef"), "RKZ_SDC": str(FLOW / "rkz_lo.sdc")})
    bad = [ln for ln in out.splitlines() if ln.startswith("Error")]
    if bad:
        raise MeasureError(f"OpenSTA at the {corner} corner: {bad[0]} ({log})")
    setup, hold = worst_slacks(out)
    timing[corner] = (setup, hold, output_skew(out))


def _drc_klayout(d, gds, pdk):
    import klayout.db as kdb   # $PYTHON_EXE's and python3's klayout module
    drc = d / "drc"
    drc.mkdir()
    ly = kdb.Layout()
    ly.read(str(gds))
    for li in list(ly.layer_indexes()):
        info = ly.get_info(li)
        if info.datatype == 16:
            dst = ly.layer(info.layer, 20)
            for cell in ly.each_cell():
                cell.shapes(dst).insert(cell.shapes(li))
    ly.write(str(drc / "rkz_lo_drc.gds"))
    deck = pdk / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    _tool(["klayout", "-b", "-r", str(deck), "-rd", "input=rkz_lo_drc.gds", "-rd", "report=drc.lyrdb",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"], drc, drc / "drc.log")
    return klayout_items(_read(drc / "drc.lyrdb"))


def _lvs(d, res, pdk):
    lvs = d / "lvs"
    lvs.mkdir()
    magicrc = pdk / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    _tool(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(FLOW / "extract.tcl")],
          lvs, lvs / "extract.log", env={"RKZ_GDS": str(res / "6_final.gds")})
    if not (lvs / "rkz_lo.spice").is_file():
        raise MeasureError(f"Magic wrote no extraction ({lvs / 'extract.log'})")
    (lvs / "rkz_lo_flow.cdl").write_text(rename_escaped(_read(res / "6_final.cdl")))
    cells = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    setup = pdk / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    _tool(["netgen", "-batch", "source", str(FLOW / "lvs.tcl")], lvs, lvs / "netgen.log",
          env={"RKZ_LAYOUT": "rkz_lo.spice", "RKZ_CELLS": str(cells),
               "RKZ_NETLIST": "rkz_lo_flow.cdl", "RKZ_SETUP": str(setup)})
    try:
        result = json.loads(_read(lvs / "lvs.json"))
    except json.JSONDecodeError as e:
        raise MeasureError(f"the LVS result {lvs / 'lvs.json'} is not JSON: {e}") from None
    return lvs_errors(_read(lvs / "lvs.out"), result)


def run():
    d = benchio.run_dir().resolve()
    flow_home = _env("FLOW_HOME")
    pdk = _env("PDK_ROOT")
    for sub in ("orfs", "drc", "lvs"):
        shutil.rmtree(d / sub, ignore_errors=True)
    work = d / "orfs"
    work.mkdir()

    t0 = time.monotonic()
    _orfs(work, flow_home, ["finish"], work / "flow.log", FLOW_TIMEOUT_S)
    v = _variables(work, flow_home, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + list(CORNERS.values()))
    res = work / v["RESULTS_DIR"]
    _orfs(work, flow_home, [v["RESULTS_DIR"] + "/6_final.cdl"], work / "cdl.log")
    t_flow = time.monotonic() - t0
    for f in ("6_final.v", "6_final.spef", "6_final.gds", "6_final.cdl"):
        if not (res / f).is_file():
            raise MeasureError(f"the flow left no {f} in {res}")

    timing = {}
    for corner, var in CORNERS.items():
        _sta(d, corner, v[var], res, timing)

    n_route = route_drc(_read(work / v["REPORTS_DIR"] / "5_route_drc.rpt"),
                        _read(work / v["LOG_DIR"] / "5_2_route.log"))
    n_ant = antenna_nets(_read(work / v["LOG_DIR"] / "5_2_route.log"))
    n_kl = _drc_klayout(d, res / "6_final.gds", pdk)
    n_lvs = _lvs(d, res, pdk)

    for corner in CORNERS:
        benchio.emit(f"setup_slack_{corner}_ns", timing[corner][0])
        benchio.emit(f"hold_slack_{corner}_ns", timing[corner][1])
    benchio.emit("drc_errors", n_route + n_ant + n_kl)
    benchio.emit("lvs_errors", n_lvs)
    benchio.emit("drc_route", n_route)
    benchio.emit("drc_antenna", n_ant)
    benchio.emit("drc_klayout", n_kl)
    benchio.emit("cells", logic_cells(_read(res / "6_final.v")))
    for corner in CORNERS:
        benchio.emit(f"out_skew_{corner}_ns", timing[corner][2])
    print(f"flow: {t_flow:.0f} s to the routed GDS, {time.monotonic() - t0:.0f} s in all",
          file=sys.stderr)


def run_lvs():
    """LVS alone, on the routed result that an earlier run left in the run folder."""
    d = benchio.run_dir().resolve()
    flow_home = _env("FLOW_HOME")
    pdk = _env("PDK_ROOT")
    work = d / "orfs"
    if not work.is_dir():
        raise MeasureError(f"no flow run in {d}: run the whole bench first")
    res = work / _variables(work, flow_home, ["RESULTS_DIR"])["RESULTS_DIR"]
    for f in ("6_final.gds", "6_final.cdl"):
        if not (res / f).is_file():
            raise MeasureError(f"the flow left no {f} in {res}")
    shutil.rmtree(d / "lvs", ignore_errors=True)
    benchio.emit("lvs_errors", _lvs(d, res, pdk))


if __name__ == "__main__":
    benchio.main(run_lvs if sys.argv[1:] == ["--lvs"] else run)
