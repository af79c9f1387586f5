"""tools/offset_shares.py without simulating: its arithmetic on run folders made
here (known sigmas in orthogonal sample patterns), its reading of a run folder
(a missing or garbled sample fails), its controls, and its netlist edits on the
project's rkz_quad."""

import importlib.util
import math
from pathlib import Path

import numpy as np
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


def test_share_errors_known_answers():
    # v = c = 0.5 (an independent block with half the variance), n = 30:
    # 2 sqrt(0.5 * 0.25 / 29) and sqrt(0.25 / 28)
    ev, ec = osh.share_errors(0.5, 0.5, 30)
    assert ev == pytest.approx(0.131306, rel=1e-5)
    assert ec == pytest.approx(0.094491, rel=1e-5)
    # the same v with no correlation to the all-blocks run: larger errors
    ev, ec = osh.share_errors(0.2, 0.0, 30)
    assert ev == pytest.approx(2 * math.sqrt(0.04 / 29)) and ec == pytest.approx(math.sqrt(0.2 / 28))
    # the sign of c does not matter, its size does
    assert osh.share_errors(0.2, -0.1, 30) == osh.share_errors(0.2, 0.1, 30)
    # a block that is the whole offset: no error
    assert osh.share_errors(1.0, 1.0, 30) == (0.0, 0.0)
    with pytest.raises(osh.ShareError, match="three samples"):
        osh.share_errors(0.5, 0.5, 2)
    with pytest.raises(osh.ShareError, match="negative"):
        osh.share_errors(-0.1, 0.0, 30)


def test_sum_chance_known_answers():
    # two blocks of 36 and 64 %, 4 samples: 2 sqrt(0.36 * 0.64 / 3)
    assert osh.sum_chance([0.36, 0.64], 4) == pytest.approx(0.554256, rel=1e-5)
    # three blocks: the pairs' products add
    assert osh.sum_chance([0.5, 0.3, 0.2], 30) == pytest.approx(
        2 * math.sqrt((0.15 + 0.1 + 0.06) / 29))
    assert osh.sum_chance([1.0], 30) == 0.0


def test_table_carries_each_shares_error():
    t = osh.table(runs_for(3.0, 4.0), blocks=["a", "b"])
    # v = c = 0.36 and 0.64, n = 4
    (ea_v, ea_c), (eb_v, eb_c) = t["errors"]
    assert ea_v == pytest.approx(100 * 2 * math.sqrt(0.36 * (0.36 - 0.36 ** 2) / 3))
    assert ea_c == pytest.approx(100 * math.sqrt((0.36 - 0.36 ** 2) / 2))
    assert eb_v == pytest.approx(100 * 2 * math.sqrt(0.64 * (0.64 - 0.64 ** 2) / 3))
    assert eb_c == pytest.approx(100 * math.sqrt((0.64 - 0.64 ** 2) / 2))
    assert t["share_sum_chance"] == pytest.approx(55.4256, rel=1e-5)
    # in both orders the errors follow their blocks
    (fa_v, _), (fb_v, _) = osh.table(runs_for(4.0, 3.0), blocks=["a", "b"])["errors"]
    assert (fa_v, fb_v) == (pytest.approx(eb_v), pytest.approx(ea_v))
    text = osh.format_table(t)
    row_a = next(line for line in text.splitlines() if line.startswith("a "))
    assert row_a.split()[-4:] == ["36.0", f"{ea_v:.1f}", "36.0", f"{ea_c:.1f}"]


def test_share_errors_match_the_spread_of_the_shares():
    # Monte Carlo: 3000 sets of 30 normal samples of three independent blocks with
    # true shares 88, 11 and 1.5 %; each error's rms must match the spread of
    # its share within 10 %, the sum's within 20 %
    rng = np.random.default_rng(7)
    n, sets = 30, 3000
    sig = np.array([1.0, 0.35, 0.13])
    x = rng.standard_normal((sets, n, 3)) * sig
    a = x.sum(axis=2)
    ad = a - a.mean(axis=1, keepdims=True)
    va = (ad ** 2).sum(axis=1) / (n - 1)
    sums = np.zeros(sets)
    per = []
    for k in range(3):
        xd = x[:, :, k] - x[:, :, k].mean(axis=1, keepdims=True)
        v = (xd ** 2).sum(axis=1) / (n - 1) / va
        c = (xd * ad).sum(axis=1) / (n - 1) / va
        sums += v
        per.append(v)
        e = np.array([osh.share_errors(vi, ci, n) for vi, ci in zip(v, c)])
        assert np.sqrt(np.mean(e[:, 0] ** 2)) == pytest.approx(v.std(), rel=0.1)
        assert np.sqrt(np.mean(e[:, 1] ** 2)) == pytest.approx(c.std(), rel=0.1)
    ch = np.array([osh.sum_chance(list(s), n) for s in np.array(per).T])
    assert np.sqrt(np.mean(ch ** 2)) == pytest.approx(sums.std(), rel=0.2)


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
    # the one block is the whole offset: both shares 100 %, with no error
    assert first.split()[-4:] == ["100.0", "0.0", "100.0", "0.0"]
    assert "sum of shares" in out and "1 sigma from 4 samples" in out
    assert (tmp_path / "table.txt").is_file()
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


def fake_project(root, osdi=True):
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "rakzdemod.toml").write_text(
        '[spice]\nosdi = ["build/model/rakzdemod.osdi"]\n')
    (root / "cells").mkdir()
    (root / "cells" / "rkz_gm.sp").write_text(".subckt rkz_gm A B\nR1 A B 1\n.ends rkz_gm\n")
    (root / "build" / "layout").mkdir(parents=True)
    (root / "build" / "layout" / "big.gds").write_text("not copied")
    if osdi:
        (root / "build" / "model").mkdir(parents=True)
        (root / "build" / "model" / "rakzdemod.osdi").write_bytes(b"\x7fELF model")


def test_copy_carries_the_configurations_model_and_leaves_the_rest_of_build(tmp_path):
    src = tmp_path / "src"
    fake_project(src)
    osh.make_copy(src, tmp_path / "copy", False, ["rkz_gm"])
    copy = tmp_path / "copy"
    assert (copy / "build" / "model" / "rakzdemod.osdi").read_bytes() == b"\x7fELF model"
    assert not (copy / "build" / "layout").exists()
    assert "mismatch_factor=0" in (copy / "cells" / "rkz_gm.sp").read_text()


def test_copy_without_the_model_fails(tmp_path):
    src = tmp_path / "src"
    fake_project(src, osdi=False)
    with pytest.raises(osh.ShareError, match="make osdi"):
        osh.make_copy(src, tmp_path / "copy", False, [])
    (src / "signoff" / "rakzdemod.toml").write_text("[spice]\nosdi = [\n")
    with pytest.raises(osh.ShareError, match="cannot read"):
        osh.make_copy(src, tmp_path / "copy2", False, [])


def test_the_projects_configuration_names_its_model():
    models = osh.built_models(ROOT)
    assert models and all(m.startswith("build/") and m.endswith(".osdi") for m in models)
