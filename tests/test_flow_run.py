"""Tests of flow/run.py: reading OpenSTA's, the router's, KLayout's and netgen's
reports, and the bench's refusal to run without its tools or folders."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from flow import run
from rakz.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_run"


def _case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- OpenSTA

def test_worst_slacks_known():
    assert run.worst_slacks(_case("sta_slow.log")) == (2497.5029, 0.5024)


def test_worst_slacks_either_order():
    # min printed first: each slack still goes to its own check
    assert run.worst_slacks("worst slack min -0.0310\nworst slack max 12.5\n") == (12.5, -0.031)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 2497.5029\n",                                  # no hold
    "worst slack min 0.5024\n",                                     # no setup
    "worst slack max 2497.5\nworst slack min 0.5\nworst slack min 0.4\n",  # twice
    "worst slack max 2497.5\nworst slack min INF\n",                # not finite
    "worst slack max 1e+30\nworst slack min 0.5\n",                 # no path timed
    "worst slack max 2497.5\nworst slack min 0,5024\n",             # garbled
])
def test_worst_slacks_garbled_or_missing(text):
    with pytest.raises(MeasureError):
        run.worst_slacks(text)


def test_output_skew_known():
    # latest PHN[2] rise 2.4993 less earliest CREF rise 2.0452
    assert run.output_skew(_case("sta_slow.log")) == pytest.approx(0.4541, abs=1e-9)


def test_output_skew_both_orders():
    lines = [ln for ln in _case("sta_slow.log").splitlines() if ln.startswith("output ")]
    assert run.output_skew("\n".join(reversed(lines))) == pytest.approx(0.4541, abs=1e-9)
    # the extremes moved to other outputs and edges, in either order
    moved = [ln.replace("PHN[2] 2.4993", "PHN[2] 2.1000").replace("CREF 2.0452 2.1426", "CREF 2.1426 3.0000")
             for ln in lines]
    assert run.output_skew("\n".join(moved)) == pytest.approx(3.0 - 2.0969, abs=1e-9)
    assert run.output_skew("\n".join(reversed(moved))) == pytest.approx(3.0 - 2.0969, abs=1e-9)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("output PH[1] 2.1421 2.2236\n", ""),                 # an output missing
    lambda t: t + "output PH[1] 2.1421 2.2236\n",                            # twice
    lambda t: t + "output LOCK 2.0 2.0\n",                                   # not a port of rkz_lo
    lambda t: t.replace("output PH[1] 2.1421 2.2236", "output PH[1] 2.1421"),  # garbled
    lambda t: t.replace("output PH[1] 2.1421 2.2236", "output PH[1] nan 2.2236"),
])
def test_output_skew_garbled_or_missing(edit):
    with pytest.raises(MeasureError):
        run.output_skew(edit(_case("sta_slow.log")))


# ---------------------------------------------------------------- router and antennas

def test_route_drc_known():
    assert run.route_drc(_case("route_drc.rpt"), _case("route.log")) == 2


def test_route_drc_clean():
    assert run.route_drc("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_drc_report_and_log_disagree():
    with pytest.raises(MeasureError):
        run.route_drc("", _case("route.log"))
    with pytest.raises(MeasureError):
        run.route_drc(_case("route_drc.rpt"), "[INFO DRT-0199]   Number of violations = 0.\n")


def test_route_drc_log_without_count():
    with pytest.raises(MeasureError):
        run.route_drc("", "")


def test_antenna_nets_last_check():
    assert run.antenna_nets(_case("route.log")) == 3


def test_antenna_nets_missing():
    with pytest.raises(MeasureError):
        run.antenna_nets("[INFO DRT-0199]   Number of violations = 0.\n")


# ---------------------------------------------------------------- KLayout

def test_klayout_items():
    assert run.klayout_items(_case("drc_two.lyrdb")) == 2
    assert run.klayout_items(_case("drc_clean.lyrdb")) == 0


@pytest.mark.parametrize("text", [
    "",
    "<report-database><items><item>",                     # cut off
    "<?xml version='1.0'?><netlist><items/></netlist>",   # another kind of file
    "<report-database><categories/></report-database>",   # no items section
])
def test_klayout_items_garbled(text):
    with pytest.raises(MeasureError):
        run.klayout_items(text)


# ---------------------------------------------------------------- netgen

def test_lvs_match():
    assert run.lvs_errors(_case("lvs_match.out"), json.loads(_case("lvs_match.json"))) == 0


def test_lvs_mismatch():
    assert run.lvs_errors(_case("lvs_mismatch.out"), json.loads(_case("lvs_mismatch.json"))) == 1


def test_lvs_mismatch_without_listed_nets_counts_one():
    assert run.lvs_errors(_case("lvs_mismatch.out"), json.loads(_case("lvs_match.json"))) == 1


def test_lvs_property_errors_count():
    out = _case("lvs_match.out").replace("Final result:", "Property errors were found.\n\nFinal result:")
    assert run.lvs_errors(out, json.loads(_case("lvs_match.json"))) == 1


def test_lvs_match_with_bad_nets_counts_them():
    assert run.lvs_errors(_case("lvs_match.out"), json.loads(_case("lvs_mismatch.json"))) == 1


@pytest.mark.parametrize("out, result", [
    ("", [{"name": ["rkz_lo", "rkz_lo"], "badnets": [], "badelements": []}]),    # no final result
    ("Final result: Circuits match uniquely.\n", []),                            # no circuit
    ("Final result: Circuits match uniquely.\n", {"badnets": []}),               # not a list
    ("Final result: Circuits match uniquely.\n", ["rkz_lo"]),                    # garbled
])
def test_lvs_garbled_or_missing(out, result):
    with pytest.raises(MeasureError):
        run.lvs_errors(out, result)


# ---------------------------------------------------------------- netlist helpers

def test_rename_escaped():
    cdl = "XPH\\[0\\]$_DFF_PN0_ clknet_1_0__leaf_CLK nxt\\[0\\] net12 VSS\n+ VDD PH[0] sky130_fd_sc_hd__dfrtp_1\n"
    assert run.rename_escaped(cdl) == ("XPH_0___DFF_PN0_ clknet_1_0__leaf_CLK nxt_0_ net12 VSS\n"
                                       "+ VDD PH[0] sky130_fd_sc_hd__dfrtp_1\n")


def test_logic_cells():
    v = ("module rkz_lo (CLK);\n input CLK;\n"
         " sky130_fd_sc_hd__clkbuf_8 clkbuf_0_CLK (.A(CLK),\n    .X(clknet_0_CLK));\n"
         " sky130_fd_sc_hd__dfrtp_1 \\sync[0]$_DFF_PN0_  (.D(net),\n    .Q(\\sync[0] ));\n"
         " sky130_fd_sc_hd__inv_1 _06_ (.A(net9),\n    .Y(_03_));\nendmodule\n")
    assert run.logic_cells(v) == 3


# ---------------------------------------------------------------- the bench without its tools

def _bench(tmp_path, env_drop=(), env_set=None):
    d = tmp_path / "run"
    d.mkdir()
    env = {k: v for k, v in os.environ.items() if k not in env_drop}
    env["SIGNOFF_DIR"] = str(d)
    env.update(env_set or {})
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_bench_without_flow_home_fails(tmp_path):
    r = _bench(tmp_path, env_drop=("FLOW_HOME",))
    assert r.returncode != 0
    assert "FLOW_HOME" in r.stdout
    assert " = " not in r.stdout.replace("error:", "")


def test_bench_with_a_flow_home_that_is_not_there_fails(tmp_path):
    r = _bench(tmp_path, env_set={"FLOW_HOME": str(tmp_path / "nokit")})
    assert r.returncode != 0
    assert "setup_slack" not in r.stdout


def test_lvs_alone_without_a_flow_run_fails(tmp_path):
    d = tmp_path / "run"
    d.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(d), FLOW_HOME=str(tmp_path))
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--lvs"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "lvs_errors" not in r.stdout
