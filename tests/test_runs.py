"""rakz.runs (side-by-side signoff sim runs) and the crossings table: figures read
from a run folder, a garbled or missing figure, and a failed run kept in the table."""

import importlib.util
from pathlib import Path

import pytest

from rakz import runs

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings_run", ROOT / "crossings" / "run.py")
xr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xr)


def test_read_figures_known_values():
    text = "# comment\ngain_db = 20.25\nidd_ua = 131.5\nnot a figure\nvlot_op_v = 1.2509\n"
    assert runs.read_figures(text) == {"gain_db": 20.25, "idd_ua": 131.5, "vlot_op_v": 1.2509}


@pytest.mark.parametrize("bad", ["gain_db = nan\n", "gain_db = 2O.1\n", "gain_db = inf\n"])
def test_read_figures_garbled(bad):
    with pytest.raises(ValueError):
        runs.read_figures(bad)


def test_folder_figures_post_after_deck(tmp_path):
    d = tmp_path / "spec" / "leak" / "ff"
    d.mkdir(parents=True)
    (d / "run.log").write_text("vlot_op_v = 1.25\nrejection_db = 1\n")
    (d / "post.log").write_text("rejection_db = 58.8\n")
    f = runs.folder_figures(tmp_path, "leak", "ff")
    assert f == {"vlot_op_v": 1.25, "rejection_db": 58.8}


def test_missing_folder_gives_no_figure(tmp_path):
    assert runs.folder_figures(tmp_path, "gain", "tt") == {}


def test_table_keeps_a_failed_run_and_a_miss():
    xs = [("ss_162_70", 1.62, "ss", 70, "high"), ("tt_18_m10", 1.8, "tt", -10, "typ")]
    ok = runs.Result("gain", "tt_18_m10", Path("x"), 0, {"gain_db": 20.123, "idd_ua": 131.0},
                     ["row gain, met on the schematic: 20.1 dB"])
    miss = runs.Result("compression", "ss_162_70", Path("x"), 0,
                       {"p1db_mv": 48.04, "bleed_vsd_min_v": 0.1},
                       ["row p1db_crossings, missed on the schematic: 48.04 mV"])
    dead = runs.Result("gain", "ss_162_70", Path("x"), 1, {}, [], "the post of bench gain exited with 1")
    text = xr.table(xs, [ok, miss, dead], "2026-12-21", "make crossings")
    assert "| tt_18_m10 | tt | typ | 1.8 | -10 | 20.12 / 131.0 |" in text
    assert "48.0 / 0.100 / MISSED p1db_crossings" in text
    assert "FAILED: the post of bench gain exited with 1" in text
    assert "failed to run: 1; row verdicts printed: 1 met, 1 missed." in text
    assert not dead.ok and ok.ok


def test_plan_low_supply_benches():
    xs = [("a", 1.62, "ss", 70, "high"), ("b", 1.98, "ff", -10, "low")]
    p = xr.plan(xs)
    assert ("compression", "a") in p and ("leak", "a") in p
    assert ("compression", "b") not in p and ("gain", "b") in p
    assert len(p) == 5 + 2 + 5


def test_a_run_reads_no_figure_of_an_earlier_run(tmp_path, monkeypatch):
    # a folder left by an earlier run holds a post log; the new run writes nothing
    # and exits 1: its figures must be empty, not the earlier run's
    out = tmp_path / "gain-tt"
    old = out / "spec" / "gain" / "tt"
    old.mkdir(parents=True)
    (old / "post.log").write_text("gain_db = 20.2\n")

    class Done:
        returncode, stdout, stderr = 1, "gain tt: the deck failed\n", ""

    monkeypatch.setattr(runs.subprocess, "run", lambda *a, **k: Done())
    r = runs.one("cfg.toml", "gain", "tt", out)
    assert r.figures == {} and not r.ok
    assert r.error == "gain tt: the deck failed"
