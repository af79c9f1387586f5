"""tools/offset_shares.py without simulating: its arithmetic on run folders made
here (known sigmas in orthogonal sample patterns), its reading of a run folder
(a missing or garbled sample fails), its controls, and its netlist edits on the
project's rkz_quad."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("offset_shares", ROOT / "tools" / "offset_shares.py")
osh = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(osh)

IDS = [70001, 70002, 70003, 70004]
# zero-mean, mutually orthogonal patterns; each has sample sigma sqrt(4/3)
P = [1, -1, 1, -1]
Q = [1, 1, -1, -1]
R = [1, -1, -1, 1]
SD = math.sqrt(4 / 3)
Z = 0.5   # the zeroed run's constant value, mV


def pattern(p, s):
    """Deviations with sample sigma s."""
    return [s / SD * x for x in p]


def runs_for(sig_a, sig_b, extra=0.0):
    """Runs of two blocks a and b of sigmas sig_a and sig_b; the reference adds
    an orthogonal part of sigma `extra` that no block holds."""
    a, b, c = pattern(P, sig_a), pattern(Q, sig_b), pattern(R, extra)
    ref = {i: Z + a[k] + b[k] + c[k] for k, i in enumerate(IDS)}
    return {"reference": ref, "none": dict(ref), "zero": {i: Z for i in IDS},
            "a": {i: Z + a[k] for k, i in enumerate(IDS)},
            "b": {i: Z + b[k] for k, i in enumerate(IDS)}}


def test_shares_from_known_sigmas():
    t = osh.table(runs_for(3.0, 4.0), blocks=["a", "b"])
    (na, ma, sa, sha, csa), (nb, mb, sb, shb, csb) = t["rows"]
    assert (na, nb) == ("a", "b")
    assert sa == pytest.approx(3.0) and sb == pytest.approx(4.0)
    assert sha == pytest.approx(36.0) and shb == pytest.approx(64.0)
    assert ma == pytest.approx(Z) and mb == pytest.approx(Z)
    assert csa == pytest.approx(36.0) and csb == pytest.approx(64.0)
    assert t["share_sum"] == pytest.approx(100.0)
    assert t["cov_share_sum"] == pytest.approx(100.0)
    m, s, lo, hi = t["all"]
    assert (m, s) == (pytest.approx(Z), pytest.approx(5.0))
    assert (lo, hi) == (pytest.approx(Z - 15.0), pytest.approx(Z + 15.0))
    assert t["residual_rms"] == pytest.approx(0.0, abs=1e-12)
    assert t["n"] == 4


def test_shares_follow_their_blocks_in_both_orders():
    rows = osh.table(runs_for(4.0, 3.0), blocks=["a", "b"])["rows"]
    assert [r[0] for r in rows] == ["a", "b"]
    assert rows[0][3] == pytest.approx(64.0) and rows[1][3] == pytest.approx(36.0)
    assert rows[0][4] == pytest.approx(64.0) and rows[1][4] == pytest.approx(36.0)


def test_correlated_blocks_variance_shares_pass_100_covariance_shares_do_not():
    # a: sigma 3; b = -a/3 + an orthogonal part of sigma 4: var 17, cov(a, b) = -3;
    # a + b = 2a/3 + that part: var 20
    a = pattern(P, 3.0)
    q = pattern(Q, 4.0)
    b = [-x / 3 + y for x, y in zip(a, q)]
    ref = {i: Z + a[k] + b[k] for k, i in enumerate(IDS)}
    runs = {"reference": ref, "none": dict(ref), "zero": {i: Z for i in IDS},
            "a": {i: Z + a[k] for k, i in enumerate(IDS)},
            "b": {i: Z + b[k] for k, i in enumerate(IDS)}}
    t = osh.table(runs, blocks=["a", "b"])
    (_, _, _, va, ca), (_, _, _, vb, cb) = t["rows"]
    assert (va, vb) == (pytest.approx(45.0), pytest.approx(85.0))
    assert t["share_sum"] == pytest.approx(130.0)
    assert (ca, cb) == (pytest.approx(30.0), pytest.approx(70.0))
    assert t["cov_share_sum"] == pytest.approx(100.0)
    assert t["residual_rms"] == pytest.approx(0.0, abs=1e-12)


def test_a_part_no_block_holds_shows_in_the_sum_and_the_residual():
    t = osh.table(runs_for(3.0, 4.0, extra=1.0), blocks=["a", "b"])
    # sigma_all^2 = 9 + 16 + 1
    assert t["all"][1] == pytest.approx(math.sqrt(26.0))
    assert t["share_sum"] == pytest.approx(100 * 25 / 26)
    assert t["cov_share_sum"] == pytest.approx(100 * 25 / 26)
    # rms (population) of the extra part: its sample sigma times sqrt(3/4)
    assert t["residual_rms"] == pytest.approx(math.sqrt(3 / 4))


def test_zeroed_run_with_spread_fails():
    runs = runs_for(3.0, 4.0)
    runs["zero"] = {i: Z + 0.01 * x for i, x in zip(IDS, P)}
    with pytest.raises(osh.ShareError, match="zeroed run"):
        osh.table(runs, blocks=["a", "b"])


def test_split_copy_that_differs_from_the_reference_fails():
    runs = runs_for(3.0, 4.0)
    runs["none"][IDS[2]] += 0.01
    with pytest.raises(osh.ShareError, match="split copy"):
        osh.table(runs, blocks=["a", "b"])


def test_missing_run_or_sample_fails():
    runs = runs_for(3.0, 4.0)
    del runs["b"]
    with pytest.raises(osh.ShareError, match="runs missing: b"):
        osh.table(runs, blocks=["a", "b"])
    runs = runs_for(3.0, 4.0)
    del runs["a"][IDS[1]]
    with pytest.raises(osh.ShareError, match="other samples"):
        osh.table(runs, blocks=["a", "b"])


# ---------------------------------------------------------------- run folders

def write_run(out, values, corner="tt"):
    for i, v in values.items():
        d = out / "spec" / "offset" / f"{corner}_sample_{i}"
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"vout_dc_mv = 1.0\nsample_gain_db = 20.3\nvos_mv = {v!r}\n")


def test_read_run_reads_each_sample(tmp_path):
    vals = {i: 0.1 * k - 0.15 for k, i in enumerate(IDS)}
    write_run(tmp_path, vals)
    write_run(tmp_path, {1: 9.0}, corner="ss")   # another corner's folder is not read
    assert osh.read_run(tmp_path, "tt", 4) == pytest.approx(vals)


@pytest.mark.parametrize("garble", ["missing_log", "missing_dir", "no_figure", "nan",
                                    "text", "twice"])
def test_read_run_fails_on_a_missing_or_garbled_sample(tmp_path, garble):
    write_run(tmp_path, {i: 0.2 for i in IDS})
    d = tmp_path / "spec" / "offset" / f"tt_sample_{IDS[1]}"
    log = d / "post.log"
    if garble == "missing_log":
        log.unlink()
    elif garble == "missing_dir":
        log.unlink()
        d.rmdir()
    elif garble == "no_figure":
        log.write_text("vout_dc_mv = 1.0\n")
    elif garble == "nan":
        log.write_text("vos_mv = nan\n")
    elif garble == "text":
        log.write_text("vos_mv = 0.2mV\n")
    elif garble == "twice":
        log.write_text("vos_mv = 0.2\nvos_mv = 0.3\n")
    with pytest.raises(osh.ShareError):
        osh.read_run(tmp_path, "tt", 4)


def test_read_run_fails_without_its_folder(tmp_path):
    with pytest.raises(osh.ShareError, match="no run folder"):
        osh.read_run(tmp_path, "tt", 4)


def fake_work(work, blocks):
    a = pattern(P, 1.0)
    for name, _, _, _ in osh.plan():
        if name == "zero":
            vals = {i: Z for i in IDS}
        elif name == blocks[0] or name in ("reference", "none"):
            vals = {i: Z + a[k] for k, i in enumerate(IDS)}
        else:
            vals = {i: Z for i in IDS}
        write_run(work / "runs" / osh.run_name(name), vals)


def test_table_from_run_folders_and_a_missing_sample_fails(tmp_path, capsys):
    blocks = [b for b, _ in osh.BLOCKS]
    fake_work(tmp_path, blocks)
    assert osh.main(["--work", str(tmp_path), "--samples", "4", "--read-only"]) == 0
    out = capsys.readouterr().out
    first = next(line for line in out.splitlines() if line.startswith(blocks[0] + " "))
    assert first.split()[-2:] == ["100.0", "100.0"]
    assert "sum of shares" in out and (tmp_path / "table.txt").is_file()
    victim = tmp_path / "runs" / osh.run_name(blocks[3]) / "spec" / "offset" / f"tt_sample_{IDS[0]}"
    (victim / "post.log").unlink()
    assert osh.main(["--work", str(tmp_path), "--samples", "4", "--read-only"]) == 1


def test_work_folder_inside_the_sources_is_refused(tmp_path):
    assert osh.main(["--work", str(ROOT / "cells" / "x"), "--read-only"]) == 2


# ---------------------------------------------------------------- netlist edits

def device_lines(text, name):
    lines = text.splitlines()
    s, e = osh._subckt_span(lines, name)
    return [ln.split() for ln in lines[s + 1:e] if ln.strip() and not ln.lstrip().startswith("*")]


def test_split_quad_on_the_projects_quad():
    text = (ROOT / "cells" / "rkz_quad.sp").read_text()
    new = osh.split_quad(text)
    bot, top = device_lines(new, osh.QUAD_BOT), device_lines(new, osh.QUAD_TOP)
    assert {d[2] for d in bot} == {"LOIP", "LOIN"} and {d[2] for d in top} == {"LOQP", "LOQN"}
    assert len(bot) == 4 and len(top) == 4
    quad = device_lines(new, osh.QUAD)
    assert [d[-1] for d in quad] == [osh.QUAD_BOT, osh.QUAD_TOP]
    # every device of the original stands once, in its order
    orig = [d for d in device_lines(text, osh.QUAD)]
    assert bot + top == orig


def test_split_quad_fails_on_a_device_of_neither_layer():
    text = ".subckt rkz_quad A B LOIP LOQP NB\nXM1 A LOIP B B nfet w=1 l=1\n" \
           "XM2 A LOQP B B nfet w=1 l=1\nXM3 A NB B B nfet w=1 l=1\n.ends rkz_quad\n"
    with pytest.raises(osh.ShareError, match="neither layer"):
        osh.split_quad(text)


def test_split_quad_fails_on_interleaved_layers_and_inner_nets():
    inter = ".subckt rkz_quad A B LOIP LOQP\nXM1 A LOQP B B nfet w=1 l=1\n" \
            "XM2 A LOIP B B nfet w=1 l=1\n.ends rkz_quad\n"
    with pytest.raises(osh.ShareError, match="interleaved"):
        osh.split_quad(inter)
    inner = ".subckt rkz_quad A B LOIP LOQP\nXM1 A LOIP M B nfet w=1 l=1\n" \
            "XM2 M LOQP B B nfet w=1 l=1\n.ends rkz_quad\n"
    with pytest.raises(osh.ShareError, match="not a port"):
        osh.split_quad(inner)


def test_zero_mismatch_declares_on_its_subckt_only():
    text = ".subckt rkz_a A B\nR1 A B 1\n.ends rkz_a\n.subckt rkz_b A B\nR1 A B 1\n.ends rkz_b\n"
    new = osh.zero_mismatch(text, "rkz_b").splitlines()
    assert new[0] == ".subckt rkz_a A B"
    assert new[3] == ".subckt rkz_b A B mismatch_factor=0"
    with pytest.raises(osh.ShareError, match="already"):
        osh.zero_mismatch("\n".join(new), "rkz_b")
    with pytest.raises(osh.ShareError, match="no subckt"):
        osh.zero_mismatch(text, "nocell")
    with pytest.raises(osh.ShareError, match="continued"):
        osh.zero_mismatch(".subckt rkz_a A\n+ B\n.ends rkz_a\n", "rkz_a")
