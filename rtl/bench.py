"""rtl bench: rkz_lo in its Icarus bench (rtl/rkz_lo_tb.sv).

Compiles rtl/rkz_lo.sv and rtl/rkz_lo_tb.sv with `iverilog -g2012` into the run
folder (SIGNOFF_DIR), runs `vvp` there (logs: compile.log, rtl.log) and prints
(name = number):
  failures          the bench's failure count; the row rtl_failures holds it to 0
  recovery_max_clk  most clocks a forced state took to join the 8-state cycle
Each of the bench's failure lines is copied to stderr.
Exits 1 with a message when the bench cannot be compiled or run, when vvp ends
non-zero or runs over its time, or when the bench's output lacks a summary line,
has one twice or garbled, or lists a different number of failures than it counts.
"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio  # noqa: E402
from rakz.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "rkz_lo.sv", ROOT / "rtl" / "rkz_lo_tb.sv"]
VVP_TIMEOUT_S = 120   # the bench takes well under a second; its own watchdog ends a hang
SUMMARY = {"failures": re.compile(r"failures = (\d+)"),
           "recovery_max_clk": re.compile(r"recovery_max_clk = (-?\d+)")}


def parse(text):
    """The bench's output -> (failures, recovery_max_clk, failure lines).
    Each summary line must appear once, whole; the FAIL lines must number
    `failures`. Raise MeasureError otherwise."""
    found = {}
    fails = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL "):
            fails.append(line)
            continue
        for name, pat in SUMMARY.items():
            if line.split("=")[0].strip() != name:
                continue
            m = pat.fullmatch(line)
            if not m:
                raise MeasureError(f"garbled summary line {line!r}")
            if name in found:
                raise MeasureError(f"{name} printed twice")
            found[name] = int(m.group(1))
    for name in SUMMARY:
        if name not in found:
            raise MeasureError(f"the bench printed no '{name} = N' line: it did not finish")
    if len(fails) != found["failures"]:
        raise MeasureError(f"the bench counts {found['failures']} failures but lists {len(fails)}")
    return found["failures"], found["recovery_max_clk"], fails


def _tool(cmd, cwd, log, timeout):
    """Run one tool, its output into log; raise MeasureError unless it ends 0."""
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise MeasureError(f"{cmd[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{' '.join(cmd)} ran over {timeout} s") from None
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        tail = "\n".join((r.stdout + r.stderr).strip().splitlines()[-10:])
        raise MeasureError(f"{' '.join(cmd)} ended with status {r.returncode} ({log}):\n{tail}")
    return r.stdout


def run():
    d = benchio.run_dir()
    for src in SOURCES:
        if not src.is_file():
            raise MeasureError(f"{src} is missing")
    _tool(["iverilog", "-g2012", "-o", "rkz_lo_tb.vvp"] + [str(s) for s in SOURCES],
          d, d / "compile.log", 60)
    out = _tool(["vvp", "-n", "rkz_lo_tb.vvp"], d, d / "rtl.log", VVP_TIMEOUT_S)
    failures, recovery, fails = parse(out)
    for line in fails:
        print(line, file=sys.stderr)
    benchio.emit("failures", failures)
    benchio.emit("recovery_max_clk", recovery)


if __name__ == "__main__":
    benchio.main(run)
