#!/usr/bin/env python3
"""rakzdemod datasheet: writes docs/datasheet.md, docs/summary.md and the plots
docs/plots/leak.png and docs/plots/startup.png (`make datasheet`).

    python3 tools/datasheet.py [--signoff build/signoff] [--records docs/records]
                               [--out docs/datasheet.md] [--summary docs/summary.md]
                               [--plots docs/plots] [--root .]

Inputs, all read, none written:
- the sign-off run's folders SIGNOFF/rakzdemod, SIGNOFF/core and SIGNOFF/clocked
  (`signoff run` on signoff/rakzdemod.toml, signoff/core.toml and signoff/clocked.toml):
  report.json (verdict, each row's
  status, DRC, LVS, area), spec/values.csv (each row's figure at each corner and its
  netlist column), netlists/ (which cells were extracted), and each bench run's
  spec/<bench>/<corner>/post.log (command.log for a command bench such as model)
  for the figures beside the rows, and spec/startup/<corner>/startup_1us.dat for
  the start-up plot;
- the locked limits (signoff/*.limits.toml through each configuration's include),
  signoff/pending, README.md (its opening paragraph and its block diagram section,
  copied, not rewritten), cells/rakzdemod.sp, cells/rkz_pinbias.sp and
  benches/board.sp (pins and their coupling), benches/gain.sp (the carrier);
- the records of runs made outside CI, RECORDS/*.csv (rakz/records.py), and
  docs/crossings.md: optional, each printed as "not recorded yet" when absent.

Source of each figure: signoff writes "schematic" in values.csv's netlist column for
every row of a configuration of kind models, and "layout" for a drawn block's rows.
The run's netlists/ folder says what was simulated: CELL.spice is an extraction,
CELL.schematic.spice a schematic. A row is marked "extracted core" when the run
simulated rkz_core's extraction (the other blocks schematic), "schematic" when no
cell was extracted, and a row of the model bench "model vs extracted core".

Fails (exit 1, a message naming the file) on a missing or garbled required input: a
report, a values file, a row figure missing where the row holds and is not pending,
a post log or data file whose figure it prints, a verdict other than PASS or OPEN, a
record or crossings file that is there but garbled. Output is a function of the
inputs alone (no clock is read): dates are the run folders' file times, in UTC.

Each run is named by its configuration, signoff's version, its date and the commit it
ran on, never by a folder of the machine: the commit is the report's where it holds
one, else that of the git checkout whose build/signoff the run folders are (with a
word when tracked files there differ from it), else "not known".
"""

import argparse
import csv
import hashlib
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rakz import records, runs  # noqa: E402
from rakz.leakmc import summary as mc_summary  # noqa: E402
from rakz.measure import MeasureError, load_wrdata  # noqa: E402

CONFIGS = ("rakzdemod", "core", "clocked")   # signoff/NAME.toml, run folder SIGNOFF/NAME
RUN_TAG = {"rakzdemod": "A", "core": "B", "clocked": "C"}
CORNER_ORDER = ("tt", "ss", "ff")
# the records of runs outside CI (docs/records/), what each holds, and its plot
RECORDS = [
    ("respiration.csv", "long respiration-modulated record", "respiration.png"),
    ("linearity.csv", "compression at ss: conversion gain against input amplitude", "linearity.png"),
    ("carrier.csv", "conversion gain against carrier frequency", "carrier.png"),
    ("lo_amplitude.csv", "conversion gain against LO amplitude", "lo.png"),
    ("lo_harmonic.csv", "self-mixing rejection against the LO's second harmonic", "lo.png"),
    ("leak_mc.csv", "leak bench over mismatch samples (`make leak-mc`)", "leak.png"),
    ("leak_mc_clk.csv", "the clocked channel's leak bench over mismatch samples (`make leak-mc-clk`)",
     "leak.png"),
]
# the figures that the model bench prints (benches/model.py, its command.log), with
# what each is; a name not listed here is printed with its name alone
MODEL_NAMES = {
    "gm_us": "GM, differential transconductance (uS), rkz_gm through the held quad",
    "vl_mv": "VL, the transconductor's compression voltage (mV)",
    "eta_sw": "eta_sw, the quad's switching efficiency with the bench's sine LO",
    "lo_i_v": "LOI amplitude at the pins in the eta run (V)",
    "lo_q_v": "LOQ amplitude at the pins in the eta run (V)",
    "vw_mv": "VW, each switch layer's steering width, solved from eta_sw (mV)",
    "reff_kohm": "REFF, differential load resistance OP-ON (kohm)",
    "ceff_pf": "CEFF, differential load capacitance OP-ON (pF)",
    "vol_v": "VOL, the outputs' swing limit at OP - ON (V), held core's open-output sweep",
    "pl": "PL, that limit's sharpness: vif / (1 + |vif/VOL|^PL)^(1/PL)",
    "abuf": "ABUF, follower gain (V/V)",
    "vocm_v": "VOCM, output common mode (V)",
    "rout_kohm": "ROUT, each output's resistance (kohm)",
    "vos_mv": "VOS, static output offset (mV)",
    "rpin_mohm": "RPIN, each pin's resistance to its level (Mohm)",
    "cpin_ff": "CPIN, each pin's capacitance (fF)",
    "idd_ua": "IDD, supply current of the held runs (uA)",
    "held_gain_check": "held state's static gain over GM * REFF (a check, near 1)",
    "composed_gain_db": "(2/pi) eta_sw GM |REFF || CEFF at 1 kHz| ABUF (dB)",
    "model_gain_db": "the model's conversion gain on the gain bench's record (dB)",
    "chan_gain_db": "the transistors' conversion gain on the same record (dB)",
    "gain_err_db": "model less transistors (dB): the row model_agree",
    "t_model_s": "the model's gain run time (s)",
    "t_chan_s": "the transistors' gain run time (s)",
    "time_ratio": "transistors' run time over the model's",
}
# pins of cells/rakzdemod.sp: direction and role (the subcircuit's port list must
# be exactly these); levels and coupling are read from the files named in each
PINS = {
    "VDD": ("supply", "positive supply"),
    "VSS": ("supply", "ground"),
    "INP": ("in", "sense electrode, positive"),
    "INN": ("in", "sense electrode, negative"),
    "LOIP": ("in", "LO 0 deg (bottom switch layer)"),
    "LOIN": ("in", "LO 180 deg (bottom switch layer)"),
    "LOQP": ("in", "LO 90 deg (top switch layer)"),
    "LOQN": ("in", "LO 270 deg (top switch layer)"),
    "OUTP": ("out", "buffered baseband, positive"),
    "OUTN": ("out", "buffered baseband, negative"),
}
# pins of cells/rakzdemod_clk.sp, the clocked channel
CLK_PINS = {
    "VDD": ("supply", "positive supply"),
    "VSS": ("supply", "ground"),
    "INP": ("in", "sense electrode, positive"),
    "INN": ("in", "sense electrode, negative"),
    "CLK": ("in", "clock, 8 x the LO frequency"),
    "RSTN": ("in", "reset, active low: asserted at once, released through two flops"),
    "CREF": ("out", "commutation reference, PH0 XOR PH2: high while sgn(LOI)*sgn(LOQ) is -1"),
    "OUTP": ("out", "buffered baseband, positive"),
    "OUTN": ("out", "buffered baseband, negative"),
}
# the clocked channel's benches whose logs the page reads, by corner (the logic's
# two run once, in the folder of their rows' corner)
CLK_BENCHES = ("gain_clk", "demod_clk", "leak_clk", "startup_clk", "lodrv", "lolev")
LOGIC_BENCHES = ("rtl", "flow")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}


class DatasheetError(Exception):
    """A required input that is missing or garbled; the message names the file."""


# ---------------------------------------------------------------- small helpers

def f2(v, signed=False):
    return f"{v:+.2f}" if signed else f"{v:.2f}"


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    raise DatasheetError(f"row {spec.get('name')}: no min or max in its limits")


def spice_number(text, where):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not m:
        raise DatasheetError(f"{where}: {text!r} is not a SPICE number")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def eng(v, unit):
    """1e-9 F -> '1 nF', 1e6 ohm -> '1 Mohm'."""
    for p, s in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"),
                 (1e-15, "f")):
        if abs(v) >= p * 0.999:
            return f"{v / p:g} {s}{unit}"
    return f"{v:g} {unit}"


def shown(root, p):
    """p relative to the project's root where it lies inside it."""
    try:
        return str(Path(p).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(p)


def checkout_of(signoff):
    """(commit, clean) of the git checkout whose build/signoff folder `signoff` is,
    or None when it is not such a folder. clean: no tracked file outside build/
    differs from the commit. A run is named by its configuration, signoff's
    version, its date and this commit, never by a folder of the machine it ran on."""
    d = Path(signoff).resolve()
    top = d.parent.parent
    if d.name != "signoff" or d.parent.name != "build" or not (top / ".git").exists():
        return None
    try:
        head = subprocess.run(["git", "-C", str(top), "rev-parse", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(top), "status", "--porcelain", "--untracked-files=no",
                                "--", ".", ":(exclude)build"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise DatasheetError(f"{top}: git could not name the run's commit: {e}") from None
    if not re.fullmatch(r"[0-9a-f]{40}", head):
        raise DatasheetError(f"{top}: git printed {head!r} for the run's commit")
    return head, not dirty


def utc(ts):
    return datetime.fromtimestamp(ts, timezone.utc)


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise DatasheetError(f"{path}: cannot read: {e}") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{path}: not TOML: {e}") from None


def figures_of(path, names=()):
    """{name: float} of a log of 'name = number' lines (rakz.runs.read_figures);
    raise naming the file when it is missing, garbled or lacks one of names."""
    try:
        figs = runs.read_figures(read_text(path))
    except ValueError as e:
        raise DatasheetError(f"{path}: {e}") from None
    missing = [n for n in names if n not in figs]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return figs


def table(head, rows):
    """A Markdown table; a '|' inside a cell is escaped."""
    def cell(c):
        return str(c).replace("|", "\\|")
    out = ["| " + " | ".join(cell(h) for h in head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(cell(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


# ---------------------------------------------------------------- the sign-off runs

class Run:
    """One configuration's sign-off run folder."""

    def __init__(self, root, signoff, name):
        self.name = name
        self.tag = RUN_TAG[name]
        self.config_path = root / "signoff" / f"{name}.toml"
        self.config = read_toml(self.config_path)
        inc = self.config.get("include")
        if not inc:
            raise DatasheetError(f"{self.config_path}: no include of its locked limits")
        self.limits_path = root / inc
        self.limits = read_toml(self.limits_path)
        self.corners = {c["name"]: c for c in self.limits.get("corner", [])}
        if not self.corners:
            raise DatasheetError(f"{self.limits_path}: no [[corner]]")
        self.specs = self.limits.get("spec", [])
        if not self.specs:
            raise DatasheetError(f"{self.limits_path}: no [[spec]]")
        self.benches = {b["name"]: b for b in self.config.get("bench", [])}
        lib = self.config.get("library", {})
        self.parasitics = {c["name"]: c.get("parasitics", lib.get("parasitics", ""))
                           for c in self.config.get("cell", [])}
        self.dir = signoff / name
        rp = self.dir / "report.json"
        try:
            self.report = json.loads(read_text(rp))
        except json.JSONDecodeError as e:
            raise DatasheetError(f"{rp}: not JSON: {e}") from None
        if not isinstance(self.report, dict) or not isinstance(self.report.get("checks"), dict):
            raise DatasheetError(f"{rp}: no 'checks' in the report")
        self.verdict = self.report.get("verdict")
        if self.verdict not in ("PASS", "OPEN"):
            raise DatasheetError(f"{rp}: verdict {self.verdict!r}: a datasheet is made from a "
                                 f"sign-off run that ended PASS or OPEN")
        self.date = utc(rp.stat().st_mtime)
        self.commit = self.report.get("commit") or self.report.get("git")
        self.clean = None
        if not self.commit:
            co = checkout_of(signoff)
            if co:
                self.commit, self.clean = co
        try:
            self.source, self.extracted, self.schematic = records.netlist_source(self.dir)
        except records.RecordError as e:
            raise DatasheetError(str(e)) from None
        self._read_values()
        self._read_items()

    def _read_values(self):
        p = self.dir / "spec" / "values.csv"
        text = read_text(p)
        rd = list(csv.DictReader(text.splitlines()))
        need = {"row", "where", "value", "unit", "netlist"}
        if not rd or not need <= set(rd[0].keys()):
            raise DatasheetError(f"{p}: not a values file (columns {', '.join(sorted(need))})")
        self.values, self.where, self.netlist = {}, {}, {}
        for i, r in enumerate(rd, start=2):
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{p}: line {i}: value {r['value']!r} is not a number") from None
            if not math.isfinite(v):
                raise DatasheetError(f"{p}: line {i}: value {r['value']}")
            corner = (r["where"] or "").split(",")[0].strip()
            if corner not in self.corners:
                raise DatasheetError(f"{p}: line {i}: where {r['where']!r} names no corner of "
                                     f"{self.limits_path}")
            if r["netlist"] not in ("schematic", "layout", "configured"):
                raise DatasheetError(f"{p}: line {i}: netlist {r['netlist']!r} is none of "
                                     f"schematic, layout and configured (a command bench with no corners)")
            if r["netlist"] == "layout" and self.source != "extracted":
                raise DatasheetError(f"{p}: line {i}: netlist 'layout', but {self.dir / 'netlists'} "
                                     f"holds no extraction")
            key = (r["row"], corner)
            self.values.setdefault(key, []).append(v)
            self.where[key] = r["where"]
            self.netlist[key] = r["netlist"]
        self.values_path = p

    def _read_items(self):
        spec = self.report["checks"].get("spec")
        if not isinstance(spec, dict):
            raise DatasheetError(f"{self.dir / 'report.json'}: no spec check")
        self.items = {it.get("name"): it for it in spec.get("items", [])}
        self.notes = spec.get("notes", [])
        self.stretch_status = {}
        for n in self.notes:
            m = re.match(r"stretch row (\w+), ([^:]+):", n)
            if m:
                self.stretch_status[m.group(1)] = m.group(2)

    def row_corners(self, spec):
        """The corners a row holds: its own list, else the typical corners for a
        row over mismatch samples (signoff runs samples there), else every corner."""
        cs = spec.get("corners") or (
            [c for c, d in self.corners.items() if d.get("process") == "tt"] if spec.get("samples")
            else list(self.corners))
        return [c for c in CORNER_ORDER if c in cs] + [c for c in cs if c not in CORNER_ORDER]

    def bench_log(self, bench, corner):
        """The log holding a bench run's figures: post.log (a deck's post script) or
        command.log (a command bench), whichever the run holds; when it holds
        neither, the one the configuration names (for the error message)."""
        d = self.dir / "spec" / bench / corner
        b = self.benches.get(bench, {})
        names = ("command.log", "post.log") if "command" in b else ("post.log", "command.log")
        return next((d / n for n in names if (d / n).is_file()), d / names[0])

    def figures(self, bench, corner, names=()):
        return figures_of(self.bench_log(bench, corner), names)

    def status(self, spec):
        """(status text, pending reason or '') of a row, from the report."""
        name = spec["name"]
        if spec.get("stretch"):
            st = self.stretch_status.get(name)
            if st is None:
                raise DatasheetError(f"{self.dir / 'report.json'}: no verdict for stretch row {name}")
            word = "met" if st.startswith("met") else st
            return f"{word} (stretch, gates nothing)", ""
        it = self.items.get(name)
        if it is None:
            raise DatasheetError(f"{self.dir / 'report.json'}: no item for row {name}")
        if it.get("status") == "pass":
            return "met", ""
        pend = it.get("pending", "")
        if not pend:
            raise DatasheetError(f"{self.dir / 'report.json'}: row {name} failed and is not pending")
        return ("not met, pending" if any((name, c) in self.values for c in self.corners)
                else "not measured, pending"), pend

    def extraction(self):
        """'rkz_core's C-only extraction' (from the configuration's parasitics key)."""
        kinds = {"c": "C-only", "rc": "R and C"}
        return "; ".join(f"{c}'s {kinds.get(self.parasitics.get(c, ''), 'parasitics-unknown')} extraction"
                         for c in self.extracted)

    def source_of(self, bench):
        """How a row's figures were simulated (see the module's docstring)."""
        cells = self.benches.get(bench, {}).get("cell")
        if isinstance(cells, str):
            cells = [cells]
        if self.source == "extracted" and (cells is None or set(cells) & set(self.extracted)):
            sim = "extracted core" if self.extracted == ["rkz_core"] else \
                f"extracted {', '.join(self.extracted)}"
        else:
            sim = "schematic"
        if bench == "model":
            return f"model vs {sim}"
        if bench == "rtl":
            return "RTL (Icarus)"
        if bench == "flow":
            return "routed layout (flow)"
        return sim


# ---------------------------------------------------------------- project files

def readme_parts(root):
    p = root / "README.md"
    text = read_text(p)
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{p}: no title line")
    body = []
    for ln in lines[1:]:
        if ln.startswith("## "):
            break
        body.append(ln)
    paras = "\n".join(body).strip().split("\n\n")
    if not paras or not paras[0].strip():
        raise DatasheetError(f"{p}: no opening paragraph")
    m = re.search(r"^## Block diagram\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not m or "```" not in m.group(1):
        raise DatasheetError(f"{p}: no '## Block diagram' section with its diagram")
    return paras[0].strip(), m.group(1).strip()


def subckt_lines(path, name):
    """The element lines of .subckt NAME, continuation lines joined, comments dropped;
    and its header line's tokens."""
    text = read_text(path)
    joined = []
    for ln in text.splitlines():
        s = ln.strip()
        if s.startswith("+") and joined:
            joined[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            joined.append(s)
    head, body, inside = None, [], False
    for s in joined:
        low = s.lower()
        if low.startswith(".subckt") and s.split()[1] == name:
            head, inside = s.split(), True
        elif inside and low.startswith(".ends"):
            break
        elif inside:
            body.append(s.split())
    if head is None:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return head, body


def params_of(tokens):
    return {t.split("=", 1)[0].lower(): t.split("=", 1)[1] for t in tokens if "=" in t}


def check_ports(root, cell, pins):
    """cells/CELL.sp's port list must be exactly the datasheet's pins, in order."""
    top = root / "cells" / f"{cell}.sp"
    head, _ = subckt_lines(top, cell)
    ports = [t for t in head[2:] if "=" not in t]
    if ports != list(pins):
        raise DatasheetError(f"{top}: .subckt {cell} ports {ports} are not the datasheet's "
                             f"pins {list(pins)}")


def pin_facts(root):
    """What the pins' table needs from the cells and the board."""
    check_ports(root, "rakzdemod", PINS)
    board = root / "benches" / "board.sp"
    bhead, bbody = subckt_lines(board, "rkz_board")
    bpar = params_of(bhead)
    el = {t[0]: t for t in bbody}
    facts = {"board": {}}
    for name in ("Ccp", "Ccn", "Cxip", "Cxin", "Cxqp", "Cxqn", "Rsip", "Rsin", "Rsqp", "Rsqn",
                 "Rlp", "Rln", "Clp", "Cln"):
        if name not in el or len(el[name]) < 4:
            raise DatasheetError(f"{board}: no element {name} in .subckt rkz_board")
        facts["board"][name] = spice_number(el[name][3], f"{board}: {name}")
    for k in ("lo_a", "loi_f", "loq_f", "exc_a", "exc_f"):
        if k not in bpar:
            raise DatasheetError(f"{board}: no parameter {k} on .subckt rkz_board")
        facts[k] = spice_number(bpar[k], f"{board}: {k}")
    pb = root / "cells" / "rkz_pinbias.sp"
    phead, pbody = subckt_lines(pb, "rkz_pinbias")
    tie = {}
    for t in pbody:
        if t[0].upper().startswith("X") and len(t) >= 5:
            tie[t[1].upper()] = (t[2].upper(), t[0], params_of(t))
    for pin in ("INP", "INN", "LOIP", "LOIN", "LOQP", "LOQN"):
        if pin not in tie:
            raise DatasheetError(f"{pb}: no resistor from {pin} to its level")
    m = re.search(r"([\d.]+) Mohm at tt", read_text(pb))
    if not m:
        raise DatasheetError(f"{pb}: its header gives no 'N Mohm at tt' for the pin resistors")
    facts["tie"], facts["r_pin"] = tie, f"{m.group(1)} Mohm at tt"
    g = root / "benches" / "gain.sp"
    xb = [ln.split() for ln in read_text(g).splitlines() if "rkz_board" in ln and ln.lower().startswith("x")]
    if len(xb) != 1:
        raise DatasheetError(f"{g}: not one board instance")
    gp = params_of(xb[0])
    facts["gain_exc_f"] = spice_number(gp.get("exc_f", bpar["exc_f"]), f"{g}: exc_f")
    return facts


def clk_pin_facts(root):
    """What the clocked section needs from its cells, board, logic wrapper and demod bench."""
    check_ports(root, "rakzdemod_clk", CLK_PINS)
    board = root / "benches" / "board_clk.sp"
    bhead, _ = subckt_lines(board, "rkz_board_clk")
    bpar = params_of(bhead)
    facts = {}
    for k in ("clk_f", "clk_td", "rst_t"):
        if k not in bpar:
            raise DatasheetError(f"{board}: no parameter {k} on .subckt rkz_board_clk")
        facts[k] = spice_number(bpar[k], f"{board}: {k}")
    wrap = root / "benches" / "rkz_lo.sp"
    m = re.search(r"dac_bridge .*t_rise=(\S+) t_fall=(\S+)", read_text(wrap))
    if not m:
        raise DatasheetError(f"{wrap}: no dac_bridge with t_rise and t_fall")
    facts["t_rise"], facts["t_fall"] = (spice_number(x, f"{wrap}: dac edge") for x in m.groups())
    sdeck = root / "benches" / "startup_clk.sp"
    xb = [ln.split() for ln in read_text(sdeck).splitlines()
          if "rkz_board_clk" in ln and ln.lower().startswith("x")]
    if len(xb) != 1:
        raise DatasheetError(f"{sdeck}: not one board instance")
    facts["startup_rst_t"] = spice_number(params_of(xb[0]).get("rst_t", bpar["rst_t"]), f"{sdeck}: rst_t")
    dpath = root / "benches" / "demod_clk.py"
    spec = importlib.util.spec_from_file_location("demod_clk_post", dpath)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
        facts["resets"] = dict(mod.RESETS)
        facts["exc_after"] = float(mod.EXC_AFTER)
    except (OSError, AttributeError, SyntaxError, TypeError, ValueError) as e:
        raise DatasheetError(f"{dpath}: cannot read its RESETS and EXC_AFTER: {e}") from None
    return facts


def pending_rows(root):
    p = root / "signoff" / "pending"
    rows = []
    for i, ln in enumerate(read_text(p).splitlines(), start=1):
        s = ln.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{p}: line {i}: row {parts[0]!r} has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def crossings(root):
    """(header line, intro, body) of docs/crossings.md, or None when absent."""
    p = root / "docs" / "crossings.md"
    if not p.exists():
        return None
    text = read_text(p)
    m = re.search(r"^Generated by (.*?) on (\d{4}-\d\d-\d\d)", text, re.M)
    if not m or "\n## " not in text:
        raise DatasheetError(f"{p}: no 'Generated by ... on DATE' line or no section")
    head = text[: text.index("\n## ")]
    intro = "\n".join(ln for ln in head.splitlines()[1:] if ln.strip() and not ln.startswith("Generated by"))
    body = text[text.index("\n## ") + 1:]
    body = re.sub(r"^## ", "### ", body, flags=re.M)
    return f"{m.group(1)} on {m.group(2)}", intro.strip(), body.strip()


def load_records(rdir):
    out = {}
    for fname, _, _ in RECORDS:
        p = rdir / fname
        if p.exists():
            try:
                out[fname] = records.read(p)
            except records.RecordError as e:
                raise DatasheetError(str(e)) from None
    return out


def inputs_state(root, run):
    """Source files of the run's report 'inputs' (sha256) that differ from the tree
    now, or are not in it; built files (under build/) are not compared."""
    inputs = {k: v for k, v in (run.report.get("inputs") or {}).items() if not k.startswith("build/")}
    differ, absent = [], []
    for rel, digest in sorted(inputs.items()):
        p = root / rel
        if not p.is_file():
            absent.append(rel)
            continue
        if hashlib.sha256(p.read_bytes()).hexdigest() != digest:
            differ.append(rel)
    return len(inputs), differ, absent


# ---------------------------------------------------------------- plots

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(fig, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100, metadata={"Software": None})


def plot_leak(path, run, leak, mc):
    """Rejection per corner (sign-off run) and each mismatch sample (leak_mc record)."""
    plt = _plt()
    fig, ax = plt.subplots(figsize=(8, 5))
    cs = [c for c in CORNER_ORDER if c in leak]
    xs = list(range(len(cs)))
    vals = [leak[c]["rejection_db"] for c in cs]
    ax.bar(xs, vals, width=0.5, color="#4878a8", label=f"nominal, sign-off run {run.tag} ({run.source_of('leak')})")
    for x, v in zip(xs, vals):
        ax.text(x, v + 1, f"{v:.1f}", ha="center", fontsize=9)
    labels = [f"{c}" for c in cs]
    if mc is not None:
        x = len(cs) + 0.5
        meas = [r for r in mc.rows if r["sample"] != "nominal" and r["status"] == "measured"]
        n_miss = sum(1 for r in mc.rows if r["sample"] != "nominal" and r["status"] != "measured")
        ys = [float(r["rejection_db"]) for r in meas]
        jit = [x + 0.25 * ((i % 5) - 2) / 2 for i in range(len(ys))]
        ax.plot(jit, ys, "o", color="#c0504d", label=f"mismatch samples ({mc.source}, {mc.meta['corner']}): "
                                                     f"{len(ys)} measured, {n_miss} not")
        if len(ys) >= 2:
            worst, mean, m3 = mc_summary(ys)
            ax.hlines([mean, m3], x - 0.4, x + 0.4, colors=["#c0504d", "#c0504d"], linestyles=["-", ":"])
            ax.text(x + 0.42, mean, f"mean {mean:.1f}", va="center", fontsize=8)
            ax.text(x + 0.42, m3, f"mean - 3 sigma {m3:.1f}", va="center", fontsize=8)
        xs.append(x)
        labels.append(f"{mc.meta['corner']}, mismatch")
    ax.axhline(20, color="k", ls="--", lw=1, label="limit (row leak) 20 dB")
    ax.axhline(30, color="gray", ls=":", lw=1, label="stretch (row leak_stretch) 30 dB")
    ax.set_xticks(xs, labels)
    ax.set_xlim(-0.6, (max(xs) if xs else 0) + 1.2)
    ax.set_ylim(0, 90)
    ax.set_ylabel("self-mixing rejection against the Gilbert variant (dB)")
    ax.set_title("Leak bench: 0.5 pF from an LO line onto INP")
    ax.legend(loc="upper left", fontsize=8, ncol=2)
    fig.tight_layout()
    _save(fig, path)
    plt.close(fig)


def startup_names(root):
    """The vectors of startup_1us.dat, in the deck's wrdata order (benches/startup.py)."""
    p = root / "benches" / "startup.py"
    spec = importlib.util.spec_from_file_location("startup_post", p)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
        return list(mod.BIAS), list(mod.BIAS) + list(mod.PINS)
    except (OSError, AttributeError, SyntaxError) as e:
        raise DatasheetError(f"{p}: cannot read its BIAS and PINS: {e}") from None


def plot_startup(path, root, run, st):
    bias, names = startup_names(root)
    plt = _plt()
    fig, ax = plt.subplots(figsize=(8, 5))
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    colors = ["#4878a8", "#c0504d", "#9bbb59", "#8064a2", "#f79646"]
    t_end = 6e-6
    for c in [c for c in CORNER_ORDER if c in st]:
        f = run.dir / "spec" / "startup" / c / "startup_1us.dat"
        try:
            rec = load_wrdata(f, names)
        except MeasureError as e:
            raise DatasheetError(str(e)) from None
        keep = slice(0, int(rec["t"].searchsorted(t_end)) + 1)
        for i, n in enumerate(bias):
            ax.plot(rec["t"][keep] * 1e6, rec[n][keep], styles.get(c, "-"), color=colors[i % len(colors)],
                    lw=1.2, label=n.upper() if c == "tt" else None)
        ax.axvline(st[c]["t_start_us"], color="k", ls=styles.get(c, "-"), lw=0.8)
        ax.text(st[c]["t_start_us"], 1.83, f"{c} {st[c]['t_start_us']:.2f} us ", fontsize=8, rotation=90,
                va="top", ha="right")
    ax.plot([], [], "k-", label="tt"), ax.plot([], [], "k--", label="ss"), ax.plot([], [], "k:", label="ff")
    ax.set_xlim(0, t_end * 1e6)
    ax.set_ylim(-0.05, 1.85)
    ax.set_xlabel("time from the start of the 1 us supply ramp (us)")
    ax.set_ylabel("bias output (V)")
    ax.set_title(f"Start-up, board attached (sign-off run {run.tag}, {run.source_of('startup')}); "
                 "lines: t_start", fontsize=10)
    ax.legend(loc="lower right", fontsize=8, ncol=2)
    fig.tight_layout()
    _save(fig, path)
    plt.close(fig)


# ---------------------------------------------------------------- the page

def record_block(rec, fname, what, link):
    """Markdown for one record: where it comes from, then its rows (up to 24) or
    each numeric column's range."""
    out = [f"`docs/records/{fname}` ({what}): {rec.meta['source']}; corner {rec.meta['corner']}; "
           f"{rec.meta['date']}; made by `{rec.meta['command']}`."]
    out += [f"- {n}" for n in rec.notes]
    out.append("")
    if len(rec.rows) <= 24:
        out.append(table(rec.columns, [[r[c] for c in rec.columns] for r in rec.rows]))
    else:
        rows = []
        for c in rec.columns:
            try:
                v = rec.floats(c)
            except records.RecordError:
                continue            # a text column
            if v:
                rows.append([c, f"{min(v):.6g}", f"{max(v):.6g}", len(v)])
        out += [f"{len(rec.rows)} rows; each numeric column's range:", "",
                table(["column", "least", "greatest", "values"], rows)]
    if link:
        out += ["", link]
    return "\n".join(out)


class Sheet:
    """Everything the page prints, read (and checked) before a line is written."""

    def __init__(self, root, signoff, rdir, out, plots):
        self.root, self.signoff, self.out, self.plots = root, signoff, out, plots
        self.A = Run(root, signoff, "rakzdemod")
        self.B = Run(root, signoff, "core")
        self.C = Run(root, signoff, "clocked")
        self.runs = [self.A, self.B, self.C]
        self.intro, self.diagram = readme_parts(root)
        self.pins = pin_facts(root)
        self.pending = pending_rows(root)
        self.cross = crossings(root)
        self.recs = load_records(rdir)
        A = self.A
        self.cs = cs = [c for c in CORNER_ORDER if c in A.corners]
        self.gain = {c: A.figures("gain", c, [
            "gain_db", "idd_ua", "vin_mv", "vif_mv", "residue_pct", "nb_v", "vgm_v", "vlob_v", "vlot_v",
            "vcmref_v", "pg_v", "op_min_v", "op_max_v", "outp_min_v", "outp_max_v", "outn_min_v",
            "outn_max_v"]) for c in cs}
        self.leak = {c: A.figures("leak", c, [
            "rejection_db", "gain_channel_db", "gain_gilbert_db", "offset_channel_uv", "offset_gilbert_uv",
            "floor_uv", "inj_loip_uv", "inj_loip_expected_uv"]) for c in cs}
        self.noise = {c: A.figures("noise", c, [
            "vn_uvrms", "vn_baseband_uvrms", "vn_folded_uvrms", "vn_switch_uvrms", "g_conv_db"]) for c in cs}
        self.startup = {c: A.figures("startup", c, [
            "t_start_us", "t_start_100us_us", "t_ready_ms", "vgm_pm_deg", "vlob_pm_deg", "vlot_pm_deg"])
            for c in cs}
        self.cmfb = {c: A.figures("cmfb", c, ["pm_deg"]) for c in cs}
        p1db = [s for s in A.specs if s["name"] == "p1db"]
        self.comp_c = A.row_corners(p1db[0]) if p1db else []
        self.comp, self.sweep = {}, {}
        for c in self.comp_c:
            self.comp[c] = A.figures("compression", c, ["p1db_mv", "gain_small_db"])
            log = A.bench_log("compression", c)
            pts = re.findall(r"^# comp\d+\.dat: vin ([\d.]+) mV peak, gain ([-\d.]+) dB", read_text(log), re.M)
            if not pts:
                raise DatasheetError(f"{log}: no '# compN.dat: vin ... gain ...' line")
            self.sweep[c] = [(float(a), float(g)) for a, g in pts]
        self.model = self._model()
        self.rows = [self._row(run, spec) for run in (self.A, self.B) for spec in run.specs]
        self.crows = [self._row(self.C, spec) for spec in self.C.specs]
        self.clk = {b: {c: self._clk_figures(b, c) for c in cs} for b in CLK_BENCHES}
        self.logic = {b: self._clk_figures(b, self._one_corner(b)) for b in LOGIC_BENCHES}
        self.clk_pins = clk_pin_facts(root)

    def _one_corner(self, bench):
        """The corner folder of a bench that runs once (its rows' corner)."""
        cs = {c for sp in self.C.specs if sp["figure"].startswith(bench + ".")
              for c in self.C.row_corners(sp)}
        if len(cs) != 1:
            raise DatasheetError(f"{self.C.limits_path}: the rows of bench {bench} hold {sorted(cs)}, "
                                 f"not one corner")
        return cs.pop()

    def _clk_figures(self, bench, corner):
        """A clocked bench's figures at a corner, or None where it printed none while
        one of its rows is pending; else a missing or garbled log fails."""
        log = self.C.bench_log(bench, corner)
        try:
            return figures_of(log)
        except DatasheetError:
            rows = [sp for sp in self.C.specs if sp["figure"].startswith(bench + ".")]
            if any(self.C.status(sp)[1] for sp in rows):
                return None
            raise

    def _model(self):
        """{corner: figures} of the model bench, or None when the run holds none. A
        corner without its log is None there while the row model_agree is pending,
        else an error."""
        A = self.A
        spec = next((s for s in A.specs if s["figure"].startswith("model.")), None)
        if not (A.dir / "spec" / "model").is_dir() and not any(r == "model_agree" for r, _ in A.values):
            return None
        pending = bool(spec and A.status(spec)[1])
        out = {}
        for c in self.cs:
            try:
                out[c] = A.figures("model", c, ["gain_err_db"])
            except DatasheetError:
                if not pending:
                    raise
                out[c] = None
        return out

    def _row(self, run, spec):
        """(run, spec, {corner: cell}, status, pending reason, source, bench) of a row.
        A held corner's figure comes from values.csv; a corner the row does not
        hold shows the log's figure in parentheses where the bench ran there."""
        name = spec["name"]
        bench, fig = spec["figure"].split(".", 1)
        held = run.row_corners(spec)
        status, why = run.status(spec)
        cells = {}
        for c in self.cs:
            v = run.values.get((name, c))
            if c in held and v:
                if len(v) == 2 and spec.get("statistic"):
                    cells[c] = f"{f2(min(v), True)} to {f2(max(v), True)}"
                elif len(v) == 1:
                    cells[c] = f2(v[0])
                else:
                    raise DatasheetError(f"{run.values_path}: {len(v)} values for row {name} at {c}")
            elif c in held:
                if not why:
                    raise DatasheetError(f"{run.values_path}: no figure for row {name} at {c}, "
                                         f"and the row is not pending")
                cells[c] = "not in this run"
            else:
                log = run.bench_log(bench, c)
                printed = figures_of(log).get(fig) if log.is_file() and not spec.get("samples") else None
                cells[c] = f"({f2(printed)})" if printed is not None else "-"
        return run, spec, cells, status, why, run.source_of(bench), bench

    def link(self, png, caption, folder=None):
        p = (folder or self.plots) / png
        if not p.exists():
            return f"Plot `{png}`: not made yet."
        return f"![{caption}]({os.path.relpath(p, self.out.parent)})"

    def record(self, fname, link=True):
        _, what, png = next(r for r in RECORDS if r[0] == fname)
        if fname not in self.recs:
            return f"`docs/records/{fname}` ({what}): not recorded yet."
        return record_block(self.recs[fname], fname, what, self.link(png, what) if link else "")

    def gap(self, c):
        return self.leak[c]["gain_gilbert_db"] - self.leak[c]["gain_channel_db"]

    def per_corner(self, fmt):
        return " / ".join(fmt(c) for c in self.cs)


# ---------------------------------------------------------------- the page, a section each

def run_name(run):
    """A run by its configuration, signoff's version, date and commit."""
    c = f"commit {run.commit[:12]}" if run.commit else "commit not known"
    return (f"signoff/{run.name}.toml, signoff {run.report.get('version', '?')}, "
            f"{run.date:%Y-%m-%d %H:%M} UTC, {c}")


def sec_runs(s):
    root = s.root
    L = ["# rakzdemod datasheet", "",
         f"Generated by `make datasheet` (`python3 tools/datasheet.py`) from the sign-off runs below; "
         f"do not edit by hand. Every figure in its tables is read from the runs and records listed here; "
         f"the README's passages and the pending list's reasons are copied as they stand.", "",
         "## Runs this page is made from", ""]
    for run in s.runs:
        n, differ, absent = inputs_state(root, run)
        if not run.commit:
            commit = "commit not known: neither the report nor a checkout around its folder names one"
        elif run.clean is False:
            commit = f"commit {run.commit[:12]}, with tracked files changed in its checkout"
        else:
            commit = f"commit {run.commit[:12]}"
        nets = "; ".join(([f"{', '.join(run.extracted)} extracted (`netlists/{run.extracted[0]}.spice`)"]
                          if run.extracted else [])
                         + ([f"{', '.join(run.schematic)} schematic"] if run.schematic else []))
        if not differ and not absent:
            inputs = f"the {n} source files whose hashes the report lists equal this tree's"
        else:
            inputs = (f"of the {n} source files whose hashes the report lists, "
                      + "; ".join(([f"{', '.join(differ)} differ from this tree's"] if differ else [])
                                  + ([f"{', '.join(absent)} are not in this tree"] if absent else [])))
        L.append(f"- **{run.tag}**: sign-off run of `signoff/{run.name}.toml` (`signoff run`, signoff "
                 f"{run.report.get('version', '?')}), {run.date:%Y-%m-%d %H:%M} UTC, {commit}; "
                 f"verdict {run.verdict}. Netlists: {nets}. "
                 f"Inputs: {inputs} (built files, under build/, not compared).")
    have = "; ".join(f"`{k}` ({r.meta['source'].split()[0]}, {r.meta['date'].split()[0]})"
                     for k, r in s.recs.items()) or "none yet"
    missing = ", ".join(f"`{f}`" for f, _, _ in RECORDS if f not in s.recs) or "none"
    L.append(f"- Records of runs outside CI (`docs/records/`): {have}. Not recorded yet: {missing}.")
    L.append("- Crossings: " + (f"`docs/crossings.md` ({s.cross[0]})." if s.cross
                                else "`docs/crossings.md` not recorded yet."))
    A = s.A
    if A.extracted:
        how = (f"Run A simulates {A.extraction()} (`netlists/{A.extracted[0]}.spice` of the run; rkz_core is "
               f"rkz_gm, rkz_quad and rkz_load as drawn) in the channel, with "
               f"{', '.join(A.schematic) or 'no other block'} as schematics (the channel's wire loads "
               f"outside the core estimated in cells/rakzdemod.sp).")
    else:
        how = "Run A simulates every block as a schematic: its netlists hold no extraction."
    L += ["", f"**Source of each figure.** {how} signoff's own values file writes \"schematic\" in its "
          "netlist column for every row of the channel's configuration (kind models) and \"layout\" for a "
          "drawn block's rows; this page marks a row \"extracted core\" where its run's netlists hold the "
          "core's extraction, else \"schematic\". A row of the model bench is \"model vs\" the transistors "
          "it is compared with. A record names its own source in its header."]
    return L


def sec_intro(s):
    return ["## What it is", "",
            "From the README's opening (copied by the generator; its figures are the README's, the tables "
            "below give each figure with its run):", "", s.intro, "",
            "## Block diagram", "", s.diagram]


def summary_rows(s, rows_in):
    rows = []
    for run, spec, cells, _, _, src, _ in rows_in:
        nm = spec["name"] + (" (stretch)" if spec.get("stretch") else "") + \
            (f" (`signoff/{run.name}.toml`)" if run is not s.A else "")
        lim = f"{limit_text(spec)} {spec.get('unit', '')}".strip()
        if spec.get("corners"):
            lim += f" ({', '.join(spec['corners'])} only)"
        if spec.get("statistic"):
            lim += f", mean +/- 3 sigma of {spec.get('samples')} samples"
        rows.append([nm, lim] + [cells[c] for c in s.cs] + [f"{src} ({run.tag})"])
    return rows


def summary_table(s):
    head = ["row", "limit"] + s.cs + ["source"]
    rows = summary_rows(s, s.rows)
    crows = summary_rows(s, s.crows)
    for r, (_, spec, _, status, _, _, _) in zip(crows, s.crows):
        r[0] = spec["name"] + ("" if status == "met" else f" ({status})")
    legend = (f"Figures from sign-off run A (`signoff/rakzdemod.toml`, {s.A.date:%Y-%m-%d}) and B "
              f"(`signoff/core.toml`, {s.B.date:%Y-%m-%d}). \"extracted core\": "
              f"{s.A.extraction() or 'the core extracted'} in the channel, the other blocks schematic. A figure in parentheses is printed by "
              f"the row's bench at a corner the row does not hold. \"not in this run\": the row's bench gave "
              f"no figure in the run (`signoff/pending`).")
    clocked = (f"The clocked mode, `rakzdemod_clk` (sign-off run C, `signoff/clocked.toml`, "
               f"{s.C.date:%Y-%m-%d}, verdict {s.C.verdict}; its limits are the project's own, not locked; "
               f"a row not met says so beside its name):")
    return "\n\n".join([table(head, rows), clocked, table(head, crows)]), legend


def sec_summary(s):
    t, legend = summary_table(s)
    return ["## Summary", "", t, "", legend]


def sec_pins(s):
    g, b, pins = s.gain, s.pins["board"], s.pins
    lv = {n: s.per_corner(lambda c, k=k: f"{g[c][k]:.3f}") for n, k in
          (("VGM", "vgm_v"), ("VLOB", "vlob_v"), ("VLOT", "vlot_v"))}
    outs = s.per_corner(lambda c: f"{min(g[c]['outp_min_v'], g[c]['outn_min_v']):.3f} to "
                                  f"{max(g[c]['outp_max_v'], g[c]['outn_max_v']):.3f}")

    def tie(pin):
        net, inst, par = pins["tie"][pin]
        return net, (f"on chip {pins['r_pin']} res_high_po (w={par.get('w')} l={par.get('l')}, {inst}) "
                     f"to {net}")

    rows = []
    for pin, (d, role) in PINS.items():
        if pin == "VDD":
            level = s.per_corner(lambda c: f"{s.A.corners[c]['vdd']:g}") + " V"
            coup = f"supply current {s.per_corner(lambda c: f2(g[c]['idd_ua']))} uA (gain bench)"
        elif pin == "VSS":
            level, coup = "0 V", "ground; also the pin resistors' body"
        elif pin in ("INP", "INN"):
            net, t = tie(pin)
            level = f"DC {net}: {lv[net]} V"
            coup = f"off chip {eng(b['Ccp' if pin == 'INP' else 'Ccn'], 'F')} from the sense electrode (board); {t}"
        elif pin.startswith("LO"):
            net, t = tie(pin)
            f_lo = pins["loi_f"] if pin.startswith("LOI") else pins["loq_f"]
            level = f"DC {net}: {lv[net]} V; LO {eng(f_lo, 'Hz')}, {pins['lo_a']:g} V peak"
            coup = (f"off chip {eng(b['Cx' + pin[2:].lower()], 'F')} from a "
                    f"{eng(b['Rs' + pin[2:].lower()], 'ohm')} generator (board); {t}")
        else:
            level = f"DC {outs} V (extremes over the gain record)"
            coup = (f"source follower (rkz_buf), DC-coupled; board load {eng(b['Rlp'], 'ohm')} || "
                    f"{eng(b['Clp'], 'F')} to ground")
        rows.append([pin, d, role, level, coup])
    inner = [["NB (sink gate line)", s.per_corner(lambda c: f"{g[c]['nb_v']:.3f}")],
             ["VCMREF (output common-mode reference)", s.per_corner(lambda c: f"{g[c]['vcmref_v']:.3f}")],
             ["PG (bleed gate line, CMFB output)", s.per_corner(lambda c: f"{g[c]['pg_v']:.3f}")],
             ["OP, ON (core outputs, extremes)",
              s.per_corner(lambda c: f"{g[c]['op_min_v']:.3f} to {g[c]['op_max_v']:.3f}")]]
    return ["## Pins", "",
            f"Ports of `.subckt rakzdemod` (cells/rakzdemod.sp), in order. Levels at {' / '.join(s.cs)} from "
            f"the gain bench of run A ({s.A.source_of('gain')}); coupling from benches/board.sp (off chip) "
            f"and cells/rkz_pinbias.sp (on chip).", "",
            table(["pin", "dir", "what", f"level ({' / '.join(s.cs)})", "coupling"], rows), "",
            f"Inner levels, same runs (V, {' / '.join(s.cs)}):", "",
            table(["node", "level"], inner)]


def sec_conditions(s):
    A, b, pins = s.A, s.pins["board"], s.pins
    vdds = [d["vdd"] for d in A.corners.values()]
    temps = [d["temp"] for d in A.corners.values()]
    rows = [[c, d.get("process"), f"{d.get('vdd'):g}", f"{d.get('temp'):g}", d.get("res", "typical"),
             d.get("cap", "typical")] for c, d in A.corners.items()]
    return ["## Operating conditions", "",
            f"- Supply {min(vdds):g} to {max(vdds):g} V, temperature {min(temps):g} to {max(temps):g} C (the "
            f"corners of `{shown(s.root, A.limits_path)}`).",
            f"- LO: {eng(pins['loi_f'], 'Hz')} sines, {pins['lo_a']:g} V peak per pin, LOI at 0/180 deg and "
            f"LOQ at 90/270 deg, each pin through {eng(b['Cxip'], 'F')} from a {eng(b['Rsip'], 'ohm')} "
            f"source (benches/board.sp).",
            f"- Excitation: {eng(pins['exc_f'], 'Hz')}, {eng(pins['exc_a'], 'A')} peak push-pull current "
            f"(benches/board.sp); the gain bench runs it at {eng(pins['gain_exc_f'], 'Hz')} for a 1 kHz IF "
            f"(benches/gain.sp).", "",
            table(["corner", "process", "VDD (V)", "T (C)", "res", "cap"], rows)]


def sec_rows(s):
    rows, notes = [], []
    for run, spec, cells, status, why, src, bench in s.rows:
        rows.append([spec["name"], spec.get("about", ""), f"`{spec['figure']}`",
                     f"{limit_text(spec)} {spec.get('unit', '')}".strip(), ", ".join(run.row_corners(spec))]
                    + [cells[c] for c in s.cs] + [status, src, f"{run.tag}: {bench} bench"])
        if why:
            notes.append(f"- {spec['name']}: pending: {why}")
        if spec.get("statistic"):
            c0 = run.row_corners(spec)[0]
            v = run.values.get((spec["name"], c0), [])
            if len(v) == 2:
                lo, hi, u = min(v), max(v), spec.get("unit", "")
                notes.append(f"- {spec['name']}: {run.where[(spec['name'], c0)]}: mean {f2((lo + hi) / 2, True)} "
                             f"{u}, sigma {(hi - lo) / 6:.3f} {u} (from the row's two figures).")
    for run in (s.A, s.B):
        for n in run.notes:
            if re.match(r"\w+: ", n) and n.split(":")[0] in {sp["name"] for sp in run.specs}:
                notes.append(f"- {n} (run {run.tag}'s report).")
    return ["## Every locked row", "",
            "Each row of the locked limits with its limit and its figure at each corner; status from the "
            "run's report.", "",
            table(["row", "what", "figure", "limit", "held at"] + s.cs + ["status", "source", "run"], rows),
            ""] + notes


def sec_gain(s):
    A, g = s.A, s.gain
    L = ["## Conversion gain and compression", "",
         f"Gain bench, run A ({A.source_of('gain')}): {eng(s.pins['gain_exc_f'], 'Hz')} carrier at the pins, "
         f"1 kHz IF at the buffered outputs, 2 ms record.", "",
         table(["corner", "carrier at the pins (mV peak)", "IF out (mV peak)", "gain (dB)",
                "199/201 kHz residue (% of IF)"],
               [[c, f"{g[c]['vin_mv']:.3f}", f"{g[c]['vif_mv']:.2f}", f2(g[c]['gain_db']),
                 f"{g[c]['residue_pct']:.1f}"] for c in s.cs]), ""]
    for c in s.comp_c:
        L += [f"Compression bench at {c}, run A ({A.source_of('compression')}): 1 kHz-IF gain against the "
              f"101 kHz input amplitude; p1db {f2(s.comp[c]['p1db_mv'])} mV peak differential (small-signal "
              f"gain {f2(s.comp[c]['gain_small_db'])} dB).", "",
              table(["input (mV peak)"] + [f"{a:g}" for a, _ in s.sweep[c]],
                    [["gain (dB)"] + [f"{gg:.2f}" for _, gg in s.sweep[c]]]), ""]
    L += [s.record("carrier.csv"), "", s.record("linearity.csv")]
    return L


def sec_leak(s):
    A, lk = s.A, s.leak
    L = ["## Self-mixing against the Gilbert variant", "",
         f"Leak bench, run A ({A.source_of('leak')}): 0.5 pF from LOIP (then LOQP) onto INP, the same bench "
         f"for this channel and for its fundamental-LO Gilbert variant (LOI at 100 kHz, LOQ held); each "
         f"offset input-referred by its own mode's 1 kHz-IF gain; the channel's offset is the worse of the "
         f"LOIP and LOQP leaks; the floor is the bench's repeatability; rejection = Gilbert offset over "
         f"max(|channel offset|, floor).", "",
         table(["corner", "LO line at INP (uV; expected)", "channel offset (uV)", "Gilbert offset (uV)",
                "floor (uV)", "rejection (dB)", "channel gain (dB)", "Gilbert gain (dB)", "gain gap (dB)"],
               [[c, f"{lk[c]['inj_loip_uv']:.1f} ({lk[c]['inj_loip_expected_uv']:.1f})",
                 f"{lk[c]['offset_channel_uv']:+.3f}", f"{lk[c]['offset_gilbert_uv']:.1f}",
                 f"{lk[c]['floor_uv']:.2g}", f2(lk[c]['rejection_db']), f2(lk[c]['gain_channel_db']),
                 f2(lk[c]['gain_gilbert_db']), f2(s.gap(c))] for c in s.cs]), ""]
    mc = s.recs.get("leak_mc.csv")
    if mc is None:
        L.append("Under mismatch (`docs/records/leak_mc.csv`): not recorded yet.")
    else:
        meas = [r for r in mc.rows if r["sample"] != "nominal" and r["status"] == "measured"]
        miss = [r for r in mc.rows if r["sample"] != "nominal" and r["status"] != "measured"]
        try:
            ys = [float(r["rejection_db"]) for r in meas]
        except (KeyError, ValueError):
            raise DatasheetError(f"{mc.path}: a measured sample without a rejection_db") from None
        cols = [c for c in ("sample", "status", "rejection_db", "offset_channel_uv", "offset_gilbert_uv",
                            "static_channel_uv", "static_gilbert_uv", "gain_channel_db", "gain_gilbert_db",
                            "floor_uv", "error") if c in mc.columns]
        L += [f"Under mismatch (`docs/records/leak_mc.csv`: {mc.meta['source']}; corner {mc.meta['corner']}; "
              f"{mc.meta['date']}; `{mc.meta['command']}`):", "",
              table(cols, [[r[c] for c in cols] for r in mc.rows]), ""]
        total = len(meas) + len(miss)
        if len(ys) >= 2:
            _, mean, m3 = mc_summary(ys)
            L.append(f"{len(ys)} of {total} samples measured: rejection {min(ys):.1f} to {max(ys):.1f} dB, mean "
                     f"{mean:.1f} dB, mean - 3 sigma {m3:.1f} dB (sample sigma)."
                     + (" Not measured (listed misses, each with its bench's error): "
                        + "; ".join(f"{r['sample']}: {r.get('error', '')}" for r in miss) + "." if miss else ""))
        else:
            L.append(f"{len(ys)} of {total} samples measured: too few for a mean and sigma.")
    plot_leak(s.plots / "leak.png", A, lk, mc)
    L += ["", s.link("leak.png", "leak rejection per corner and under mismatch")]
    return L


def sec_lo(s):
    L = ["## The LO the channel needs", "", s.record("lo_amplitude.csv", False), "",
         s.record("lo_harmonic.csv", False)]
    if "lo_amplitude.csv" in s.recs or "lo_harmonic.csv" in s.recs:
        L += ["", s.link("lo.png", "the LO the channel needs")]
    return L


def sec_noise(s):
    n = s.noise
    L = ["## Noise (estimate)", "",
         f"An estimate, not a simulation of the switching channel: ngspice has no periodic noise analysis, so "
         f"the noise bench runs .noise with the LO pairs held in frozen states and composes the baseband "
         f"sources, the top switches' flicker through the LO transitions and the RF-side sources folded "
         f"from the odd harmonics (method: benches/noise.py). Run A ({s.A.source_of('noise')}); "
         f"input-referred, 1 Hz to 1 kHz.", "",
         table(["corner", "total (uVrms)", "baseband (uVrms)", "of which switch flicker (uVrms)",
                "folded RF-side (uVrms)", "conversion gain used (dB)"],
               [[c, f2(n[c]['vn_uvrms']), f2(n[c]['vn_baseband_uvrms']), f2(n[c]['vn_switch_uvrms']),
                 f2(n[c]['vn_folded_uvrms']), f2(n[c]['g_conv_db'])] for c in s.cs]), ""]
    over = {c: n[c]["g_conv_db"] - s.gain[c]["gain_db"] for c in s.cs}
    L.append("The total is referred to the input by the frozen states' gain in the last column. That gain "
             "assumes hard switching and "
             + (f"stands {s.per_corner(lambda c: f2(over[c]))} dB above the conversion gain of the gain row "
                f"at {' / '.join(s.cs)} (run A), so the estimate errs low."
                if all(v > 0 for v in over.values()) else
                f"less the conversion gain of the gain row is {s.per_corner(lambda c: f2(over[c], True))} dB "
                f"at {' / '.join(s.cs)} (run A): the estimate errs low where that is positive, high where "
                f"it is negative."))
    L.append("")
    for c in s.cs:
        tops = re.findall(r"^# top\d+: (.*)$", read_text(s.A.bench_log("noise", c)), re.M)
        if tops:
            L.append(f"- {c}, largest contributors: " + "; ".join(tops) + ".")
    return L


def sec_startup(s):
    st = s.startup
    plot_startup(s.plots / "startup.png", s.root, s.A, st)
    return ["## Start-up", "",
            f"Startup bench, run A ({s.A.source_of('startup')}), board attached: t_start from the start of a "
            f"1 us supply ramp until every bias output is within 1 % of its final value; the same for a 100 us "
            f"ramp; t_ready until every pin's mean over an LO period is within 1 % (the pins settle with the "
            f"electrode network); the phase margin of each bias-level buffer (the bench fails below 55 deg).",
            "",
            table(["corner", "t_start (us)", "t_start, 100 us ramp (us)", "t_ready (ms)",
                   "VGM / VLOB / VLOT buffer PM (deg)"],
                  [[c, f2(st[c]['t_start_us']), f"{st[c]['t_start_100us_us']:.1f}", f"{st[c]['t_ready_ms']:.1f}",
                    f"{st[c]['vgm_pm_deg']:.1f} / {st[c]['vlob_pm_deg']:.1f} / {st[c]['vlot_pm_deg']:.1f}"]
                   for c in s.cs]), "",
            s.link("startup.png", "start-up of the bias outputs"), "",
            f"CMFB loop phase margin (cmfb bench, worst of the frozen LO states), run A: "
            + ", ".join(f"{c} {s.cmfb[c]['pm_deg']:.1f} deg" for c in s.cs) + "."]


def sec_supply(s):
    return ["## Supply current", "",
            f"Gain bench, run A ({s.A.source_of('gain')}), the channel's whole supply current averaged over "
            f"the record: " + ", ".join(f"{c} {f2(s.gain[c]['idd_ua'])} uA" for c in s.cs)
            + ". The row idd holds it at tt; the crossings table below gives it at the crossings."]


def sec_core(s):
    B = s.B
    figs = B.report.get("figures") or {}
    area, wire = figs.get("rkz_core.area_um2"), figs.get("rkz_core.wiring_fF")
    if area is None:
        raise DatasheetError(f"{B.dir / 'report.json'}: no figure rkz_core.area_um2")
    rows = []
    for k in ("drc", "lvs", "pex"):
        ck = B.report["checks"].get(k)
        if not isinstance(ck, dict) or not ck.get("items"):
            raise DatasheetError(f"{B.dir / 'report.json'}: no {k} check with its items")
        rows += [[k.upper(), it.get("name"), it.get("status"), it.get("text")] for it in ck["items"]]
        rows += [[k.upper(), "", "note", n] for n in ck.get("notes", [])]
    return ["## The drawn core", "",
            f"rkz_core (rkz_gm, rkz_quad and rkz_load drawn in Magic from the kit's generators), run B "
            f"(`signoff/core.toml`, verdict {B.verdict}): area {area:,.0f} um^2"
            + (f", {wire:,.0f} fF of extracted wiring capacitance" if wire is not None else "") + ".", "",
            table(["check", "cell", "status", "text"], rows), "",
            s.link("rkz_core.png", "the drawn core", s.root / "docs")]


def sec_crossings(s):
    if not s.cross:
        return ["## Crossings", "", "`docs/crossings.md`: not recorded yet."]
    made, intro, body = s.cross
    return ["## Crossings", "", f"From `docs/crossings.md`, generated by {made} (outside CI):", "",
            "\n".join("> " + ln for ln in intro.splitlines()), "", body]


def sec_model(s):
    L = ["## Model", ""]
    if s.model is None:
        L.append("The Verilog-A model's bench (`model`) is not in this run: the row model_agree has no figure "
                 "here (`signoff/pending`).")
    else:
        names = []
        for f in s.model.values():
            names += [k for k in (f or {}) if k not in names]
        rows = [[f"`{k}`", MODEL_NAMES.get(k, "")]
                + [f"{s.model[c][k]:.6g}" if s.model[c] and k in s.model[c] else
                   ("-" if s.model[c] else "not in this run") for c in s.cs] for k in names]
        L += [f"The model bench of run A ({s.A.source_of('model')}): the model's parameters from block runs at "
              f"the corner, the model's gain and the transistors' on the gain bench's record "
              f"(`spec/model/<corner>/`, benches/model.py).", "",
              table(["figure", "what"] + s.cs, rows)]
    return L + ["", s.record("respiration.csv")]


def fig_cell(figs, k, fmt="{:.4g}"):
    if figs is None:
        return "not in this run"
    return fmt.format(figs[k]) if k in figs else "-"


def figure_table(s, bench, names=None):
    """Every figure a clocked bench printed (or those named), one row each, by corner."""
    per = s.clk[bench]
    if names is None:
        names = []
        for f in per.values():
            names += [k for k in (f or {}) if k not in names]
    return table(["figure"] + s.cs, [[f"`{k}`"] + [fig_cell(per[c], k) for c in s.cs] for k in names])


def mc_line(rec, fname):
    """One sentence on a leak_mc record: its source and its rejection's summary."""
    if rec is None:
        return f"`docs/records/{fname}`: not recorded yet."
    meas = [r for r in rec.rows if r["sample"] != "nominal" and r["status"] == "measured"]
    miss = [r["sample"] for r in rec.rows if r["sample"] != "nominal" and r["status"] != "measured"]
    try:
        ys = [float(r["rejection_db"]) for r in meas]
    except (KeyError, ValueError):
        raise DatasheetError(f"{rec.path}: a measured sample without a rejection_db") from None
    head = (f"`docs/records/{fname}` ({rec.meta['source']}; corner {rec.meta['corner']}; {rec.meta['date']}; "
            f"`{rec.meta['command']}`): ")
    if len(ys) < 2:
        return head + f"{len(ys)} samples measured, too few for a mean and sigma."
    worst, mean, m3 = mc_summary(ys)
    return (head + f"{len(ys)} of {len(ys) + len(miss)} samples measured, rejection {worst:.1f} to {max(ys):.1f} dB, "
            f"mean {mean:.1f} dB, mean - 3 sigma {m3:.1f} dB"
            + (f"; not measured: {', '.join(miss)}" if miss else "") + ".")


def sec_clocked(s):
    C, pf = s.C, s.clk_pins
    g, st, dm = s.clk["gain_clk"], s.clk["startup_clk"], s.clk["demod_clk"]
    src = C.source_of("gain_clk")
    t_clk = 1 / pf["clk_f"]
    L = ["## Clocked mode (rakzdemod_clk)", "",
         f"The I channel with its LO made on chip (cells/rakzdemod_clk.sp): the logic rkz_lo "
         f"(rtl/rkz_lo.sv) divides CLK by 8 into four phases of {eng(pf['clk_f'] / 8, 'Hz')} 45 deg apart; "
         f"LOI = PH0 and LOQ = PH2 drive the quad's layers through rkz_lodrv_b and rkz_lodrv_t, between "
         f"levels that rkz_lolev makes from the replica levels VLOB and VLOT. Sign-off run C "
         f"({run_name(C)}; verdict {C.verdict}; {src}, the logic in Icarus "
         f"through d_cosim, its outputs through dac bridges with {eng(pf['t_rise'], 's')} edges). Its "
         f"limits (`signoff/clocked.limits.toml`) are the project's own: the clocked mode lies beyond the "
         f"specification, whose locked rows hold the pin mode above.", "",
         "### Pins", "",
         table(["pin", "dir", "what"], [[p, d, w] for p, (d, w) in CLK_PINS.items()]), "",
         f"Supply current at {' / '.join(s.cs)} (gain_clk bench): "
         + s.per_corner(lambda c: fig_cell(g[c], "idd_ua", "{:.2f}")) + " uA. Outputs over the gain record: "
         + s.per_corner(lambda c: (f"{fig_cell(g[c], 'outp_min_v', '{:.3f}')} to "
                                   f"{fig_cell(g[c], 'outp_max_v', '{:.3f}')}")) + " V.", "",
         "### Clock, reset and CREF", "",
         f"- CLK {eng(pf['clk_f'], 'Hz')} (8 x f_LO), rising edges of the bench's clock from "
         f"{eng(pf['clk_td'], 's')}; the counter moves on CLK's rising edge; every output is a flop's "
         f"output (one clock-to-output delay).",
         "- RSTN low clears the counter at once (PH = 0000, PHN = 1111, CREF = 0: both layers low, the "
         "reset state); its release is taken through two flops, so the counter starts on the second CLK "
         "edge after it. PH[k] is PH[k-1] one CLK later; each phase is high 4 of 8 clocks.",
         "- CREF = PH0 XOR PH2, 100 kHz, high while the commutation sgn(LOI)*sgn(LOQ) is -1: an excitation "
         "in phase with the commutation's fundamental starts rising at a CREF falling edge. After a reset "
         "the counter, and CREF with it, may start one CLK later or earlier (a quarter of CREF's period); "
         "CREF moves with it, so an excitation timed by CREF keeps its phase (design review L1).",
         f"- Phases after reset (startup_clk bench, VDD ramped in 1 us, RSTN released at "
         f"{eng(pf['startup_rst_t'], 's')}): the first LOI edge at the gates "
         + s.per_corner(lambda c: fig_cell(st[c], "phases_clk", "{:.2f}"))
         + f" CLK after RSTN rises ({' / '.join(s.cs)}); then the layers follow the 8-step cycle to the "
           "record's end (the bench fails otherwise).",
         "- CREF's first falling edge after " + f"{pf['exc_after'] * 1e6:g} us (demod_clk bench), RSTN "
         "released at " + " and ".join(f"{t * 1e6:g} us ({k})" for k, t in pf["resets"].items()) + ": "
         + "; ".join(f"{c} " + ", ".join(fig_cell(dm[c], f"exc_start_{k}_us", "{:.3f}") + f" us ({k})"
                                         for k in pf["resets"]) for c in s.cs)
         + f". One CLK is {t_clk * 1e6:g} us.", ""]
    rows, notes = [], []
    for run, spec, cells, status, why, srcr, bench in s.crows:
        rows.append([spec["name"], spec.get("about", ""), f"`{spec['figure']}`",
                     f"{limit_text(spec)} {spec.get('unit', '')}".strip(), ", ".join(run.row_corners(spec))]
                    + [cells[c] for c in s.cs] + [status, srcr, f"{run.tag}: {bench} bench"])
        if why:
            notes.append(f"- {spec['name']}: pending: {why}")
    L += ["### Rows", "", "Each row of `signoff/clocked.limits.toml` with its figure at each corner; status "
          "from run C's report.", "",
          table(["row", "what", "figure", "limit", "held at"] + s.cs + ["status", "source", "run"], rows), ""]
    L += notes + ([""] if notes else [])
    L += ["### The LO at the switch gates", "",
          f"LO drivers' bench (lodrv), run C ({C.source_of('lodrv')}): the four lines at the quad's gates in "
          f"the channel, their levels and the drivers' and levels' currents.", "",
          figure_table(s, "lodrv"), "",
          "The levels' regulators (lolev bench, run C, schematic): each loop broken at its OTA's gate, its "
          "crossover and phase margin (the row lo_level_pm holds the least).", "",
          figure_table(s, "lolev"), "",
          "From the gain_clk bench's record (the same transient as the gain row, one 1 kHz period): LOIP's own second "
          "harmonic (the leak's carrier), each layer's duty and the layers' skew (each LOQ edge less the LOI "
          "edge a quarter period before it, worst of the record; and its mean).", "",
          figure_table(s, "gain_clk", ["loip_h1_mv", "loip_h2_dbc", "duty_loi_pct", "duty_loq_pct", "skew_ns",
                                       "skew_mean_ns"]), "",
          "### Gain, demodulation and self-mixing", "",
          figure_table(s, "gain_clk", ["vin_mv", "vif_mv", "residue_pct", "gain_db"]), "",
          "demod_clk: the excitation started at a CREF falling edge that a short run found, after each of "
          "the two reset instants; the gain is the output DC step over the input step projected on CREF's "
          "fundamental (the projection on the commutation at the gates beside it).", "",
          figure_table(s, "demod_clk"), "",
          "leak_clk: the pin mode's leak measurement (benches/leak.py) on the clocked channel, 0.5 pF from "
          "the on-chip LOIP line (then LOQP) onto INP, against the clocked Gilbert variant (bottom layer at "
          "100 kHz, top layer held, from the bench's own sources); gap_db is the Gilbert variant's "
          "1 kHz-IF gain over the channel's.", "",
          figure_table(s, "leak_clk", ["rejection_db", "offset_channel_uv", "offset_gilbert_uv", "floor_uv",
                                       "inj_loip_uv", "inj_loip_expected_uv", "gain_channel_db",
                                       "gain_gilbert_db", "gap_db"]), "",
          "Under mismatch, both modes (the leak bench and the clocked leak bench over 10 samples at tt, "
          "outside CI):", "",
          "- pin mode: " + mc_line(s.recs.get("leak_mc.csv"), "leak_mc.csv"),
          "- clocked mode: " + mc_line(s.recs.get("leak_mc_clk.csv"), "leak_mc_clk.csv"), "",
          "### The logic", "",
          "rkz_lo's Icarus bench (rtl) and its OpenROAD-flow-scripts run on sky130hd (flow: slow and fast "
          "corners with a 5 % derate, the router's and the kit's KLayout DRC, LVS by Magic and netgen "
          "against the flow's netlist), run C, each run once:", "",
          table(["figure", "value"],
                [[f"`{b}.{k}`", f"{v:.6g}"] for b in LOGIC_BENCHES for k, v in (s.logic[b] or {}).items()]
                or [["-", "not in this run"]]), "",
          s.link("rkz_lo.png", "the routed logic", s.root / "docs")]
    return L


def sec_open(s):
    rows = []
    for k, why in s.pending:
        if k == "gilbert_gap":
            why += (" (this page's run A, leak bench: gap " + s.per_corner(lambda c: f2(s.gap(c)))
                    + f" dB at {' / '.join(s.cs)})")
        rows.append([f"`{k}`", why])
    return ["## Open items", "", "Every row of `signoff/pending` (what is not met or not built yet), with its "
            "reason:", "", table(["row", "reason"], rows)]


SECTIONS = (sec_runs, sec_intro, sec_summary, sec_pins, sec_conditions, sec_rows, sec_gain, sec_leak, sec_lo,
            sec_noise, sec_startup, sec_supply, sec_core, sec_crossings, sec_model, sec_clocked, sec_open)


README_START = "<!-- summary: generated by make datasheet (tools/datasheet.py); do not edit by hand -->"
README_END = "<!-- end of the generated summary -->"


def readme_with_summary(text, block, path):
    """The README's text with the block between its two summary markers replaced."""
    a, b = text.find(README_START), text.find(README_END)
    if a < 0 or b < a:
        raise DatasheetError(f"{path}: no summary markers ({README_START!r} ... {README_END!r})")
    return text[:a + len(README_START)] + "\n\n" + block + "\n\n" + text[b:]


def generate(root, signoff, rdir, out, summary_out, plots, readme_out=None):
    s = Sheet(Path(root), Path(signoff), Path(rdir), Path(out), Path(plots))
    lines = []
    for sec in SECTIONS:
        lines += sec(s) + [""]
    s.out.parent.mkdir(parents=True, exist_ok=True)
    s.out.write_text("\n".join(lines).rstrip() + "\n")
    t, legend = summary_table(s)
    summary_out = Path(summary_out)
    summary_out.parent.mkdir(parents=True, exist_ok=True)
    summary_out.write_text(
        f"<!-- Generated by `make datasheet` (tools/datasheet.py) from the sign-off runs of "
        f"{s.A.date:%Y-%m-%d} ({run_name(s.A)}; {run_name(s.B)}; {run_name(s.C)}); do not edit by hand. -->\n\n"
        f"{t}\n\n{legend} Datasheet: `docs/datasheet.md`.\n")
    if readme_out is not None:
        readme_out = Path(readme_out)
        readme_out.write_text(readme_with_summary(read_text(readme_out), f"{t}\n\n{legend} The whole "
                                                  f"datasheet, with every figure's run: `docs/datasheet.md`.",
                                                  readme_out))
    return s.out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="tools/datasheet.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("--root", default=str(ROOT), help="the project's root (default: this tree)")
    ap.add_argument("--signoff", default="build/signoff", help="the sign-off run folders (default build/signoff)")
    ap.add_argument("--records", default="docs/records", help="records of runs outside CI")
    ap.add_argument("--out", default="docs/datasheet.md")
    ap.add_argument("--summary", default="docs/summary.md")
    ap.add_argument("--plots", default="docs/plots")
    ap.add_argument("--readme", default="README.md",
                    help="the README whose summary block (between its markers) is rewritten")
    a = ap.parse_args(argv)
    root = Path(a.root)

    def at(p):
        p = Path(p)
        return p if p.is_absolute() else root / p
    try:
        out = generate(root, at(a.signoff), at(a.records), at(a.out), at(a.summary), at(a.plots),
                       at(a.readme))
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out}, {at(a.summary)} and the plots in {at(a.plots)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
