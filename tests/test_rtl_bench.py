"""Tests of rtl/bench.py: reading the Icarus bench's output, and the bench run
on the product, on the planted fault and without its tools."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rakz.measure import MeasureError
from rtl import bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rtl_bench"


def _case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- parse: known answers

def test_parse_pass():
    assert bench.parse(_case("pass.log")) == (0, 5, [])


def test_parse_failures_listed():
    failures, recovery, fails = bench.parse(_case("fail3.log"))
    assert (failures, recovery) == (3, 2)
    assert fails[0].startswith("FAIL 15200.0 ns first release")
    assert fails[2].endswith("(PH 0010)")


def test_parse_watchdog():
    failures, recovery, fails = bench.parse(_case("watchdog.log"))
    assert (failures, recovery) == (1, -1)
    assert "watchdog" in fails[0]


# ---------------------------------------------------------------- parse: what must fail

@pytest.mark.parametrize("old, new", [
    ("failures = 0\n", ""),                          # no summary: the bench did not finish
    ("recovery_max_clk = 5\n", ""),
    ("failures = 0", "failures = none"),             # garbled
    ("failures = 0", "failures = 0 of 2"),
    ("failures = 0", "failures = -1"),
    ("failures = 0", "failures = 0.5"),
    ("recovery_max_clk = 5", "recovery_max_clk = five"),
    ("failures = 0\n", "failures = 0\nfailures = 0\n"),  # twice
])
def test_parse_garbled_or_missing(old, new):
    text = _case("pass.log")
    assert old in text
    with pytest.raises(MeasureError):
        bench.parse(text.replace(old, new))


def test_parse_empty():
    with pytest.raises(MeasureError):
        bench.parse("")


def test_parse_count_not_listed():
    # a count that disagrees with the failure lines, either way
    text = _case("fail3.log")
    with pytest.raises(MeasureError):
        bench.parse(text.replace("failures = 3", "failures = 2"))
    with pytest.raises(MeasureError):
        bench.parse(text.replace("failures = 3", "failures = 0"))


# ---------------------------------------------------------------- the bench run

def _copy_project(dst):
    for d in ("rtl", "rakz"):
        shutil.copytree(ROOT / d, dst / d, ignore=shutil.ignore_patterns("__pycache__"))
    (dst / "tests" / "faults").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "faults" / "lo_feedback_uninverted.patch", dst / "tests" / "faults")


def _run_bench(proj, run_dir, env_extra=None):
    run_dir.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), **(env_extra or {}))
    return subprocess.run([sys.executable, str(proj / "rtl" / "bench.py")], cwd=proj,
                          env=env, capture_output=True, text=True, timeout=300)


def _figures(stdout):
    out = {}
    for line in stdout.splitlines():
        k, sep, v = line.partition(" = ")
        if sep:
            out[k] = float(v)
    return out


def test_bench_product_passes(tmp_path):
    _copy_project(tmp_path / "p")
    r = _run_bench(tmp_path / "p", tmp_path / "run")
    assert r.returncode == 0, r.stdout + r.stderr
    fig = _figures(r.stdout)
    assert fig["failures"] == 0
    assert 1 <= fig["recovery_max_clk"] <= 8


def test_bench_planted_fault_fails(tmp_path):
    proj = tmp_path / "p"
    _copy_project(proj)
    patch = proj / "tests" / "faults" / "lo_feedback_uninverted.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=proj, check=True, capture_output=True)
    r = _run_bench(proj, tmp_path / "run")
    assert r.returncode == 0, r.stdout + r.stderr
    assert _figures(r.stdout)["failures"] > 0
    assert "FAIL" in r.stderr


def test_bench_compile_error_fails(tmp_path):
    proj = tmp_path / "p"
    _copy_project(proj)
    src = proj / "rtl" / "rkz_lo.sv"
    src.write_text(src.read_text().replace("endmodule", ""))
    r = _run_bench(proj, tmp_path / "run")
    assert r.returncode != 0
    assert "failures =" not in r.stdout


def test_bench_without_tools_fails(tmp_path):
    proj = tmp_path / "p"
    _copy_project(proj)
    r = _run_bench(proj, tmp_path / "run", {"PATH": str(tmp_path / "empty")})
    assert r.returncode != 0
    assert "not found" in r.stdout
    assert "failures =" not in r.stdout


def test_bench_without_run_folder_fails(tmp_path):
    proj = tmp_path / "p"
    _copy_project(proj)
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, str(proj / "rtl" / "bench.py")], cwd=proj, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "failures =" not in r.stdout
