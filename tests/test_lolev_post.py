"""benches/lolev.py: each level regulator's loop broken at one OTA gate, and the
phase margins of known loops."""

import math

import numpy as np
import pytest

from benchrec import at_run, load_script, run_fails, write_wrdata
from rakz.measure import MeasureError

lolev = load_script("lolev")

CELL = """.subckt rkz_lolev VDD VSS NB VLOB VLOT VLOBH VLOBL VLOTH VLOTL
XRBH  VLOBH FBH VSS   sky130_fd_pr__res_high_po w=0.35 l=400
XIBH  FBH NB  VSS VSS sky130_fd_pr__nfet_01v8 w=3.55 l=8
XABH  MBH FBH TBH VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XABL  MABL FBL TBL VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XATH  MTH FTH TTH VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XATL  MATL FTL TTL VSS sky130_fd_pr__nfet_01v8 w=4 l=1
.ends rkz_lolev
.subckt other A B
XAX A FBH B B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_each_loop_broken_at_its_gate():
    out = lolev.broken(CELL)
    lines = out.splitlines()
    assert "XABH MBH brk_fbh TBH VSS sky130_fd_pr__nfet_01v8 w=4 l=1" in lines
    assert "XATL MATL brk_ftl TTL VSS sky130_fd_pr__nfet_01v8 w=4 l=1" in lines
    # the resistor (FBH second) and the sink (FBH drain) are not gates; the other cell is untouched
    assert "XRBH  VLOBH FBH VSS   sky130_fd_pr__res_high_po w=0.35 l=400" in lines
    assert "XIBH  FBH NB  VSS VSS sky130_fd_pr__nfet_01v8 w=3.55 l=8" in lines
    assert "XAX A FBH B B sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    ends = lines.index(".ends rkz_lolev")
    assert lines[ends - 4:ends] == [f"Vbrk_{n} brk_{n} {n} DC 0 AC 0" for n in ("fbh", "fbl", "fth", "ftl")]


@pytest.mark.parametrize("old, new, why", [("XABL  MABL FBL", "XABL  MABL FBX", "0 MOS gates on fbl"),
                                           ("XIBH  FBH NB", "XIBH  FBH FBH", "2 MOS gates on fbh"),
                                           (".subckt rkz_lolev", ".subckt rkz_other", "no .subckt rkz_lolev")])
def test_no_single_gate_fails(old, new, why):
    with pytest.raises(MeasureError, match=why):
        lolev.broken(CELL.replace(old, new))


def loop(f, a0, p1, p2):
    """A two-pole loop gain a0 / ((1 + jf/p1)(1 + jf/p2))."""
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def write_case(d, p2s):
    f = np.logspace(2, 9, 281)
    for (node, _), p2 in zip(lolev.LOOPS.items(), p2s):
        t = loop(f, 1e4, 100.0, p2)
        write_wrdata(d / f"lolev_{node}.dat", f, ["re", "im"], {"re": t.real, "im": t.imag}, header="frequency")
    (d / "lolev_op.txt").write_text("v(vlob) = 0.84\nv(vlot) = 1.30\nv(vlobh) = 1.04\nv(vlobl) = 0.64\n"
                                    "v(vloth) = 1.40\nv(vlotl) = 1.00\n")


def pm_of(p2):
    """The two-pole loop's phase margin, solved here: |T(fc)| = 1."""
    lo, hi = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop(mid, 1e4, 100.0, p2)) > 1 else (lo, mid)
    return 180 + math.degrees(np.angle(loop(lo, 1e4, 100.0, p2)))


@pytest.mark.parametrize("p2s", [(2e6, 1e6, 4e6, 8e6), (8e6, 4e6, 1e6, 2e6)])
def test_least_margin_either_order(tmp_path, capsys, p2s):
    write_case(tmp_path, p2s)
    lolev.figures(tmp_path)
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["pm_deg"]) == pytest.approx(pm_of(1e6), abs=0.2)
    assert float(out["vlotl_offset_mv"]) == pytest.approx(-300.0, abs=1e-6)
    assert 30 < pm_of(1e6) < 60 < pm_of(8e6)


def test_missing_loop_fails(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, (2e6, 1e6, 4e6, 8e6))
    (tmp_path / "lolev_fth.dat").unlink()
    with pytest.raises(MeasureError, match="lolev_fth.dat"):
        lolev.figures(tmp_path)


def test_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    at_run(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    run_fails(lolev, capsys, "run through signoff")
