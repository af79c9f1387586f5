#!/usr/bin/env python3
"""Each block's share of the channel's static offset variance (offset.vos_mv),
from runs with one block's mismatch at a time, on the schematic.

The kit scales every mismatch term of its transistors, resistors and MIM
capacitors by the parameter `mismatch_factor`. ngspice scopes a parameter
declared on a `.subckt` line over that subcircuit and all it instantiates, so a
copy of the project in which a cell's .subckt line declares `mismatch_factor=0`
simulates that cell without mismatch. For each block this script makes a copy
of the project (without .git and build) in which every other leaf cell is
zeroed, runs the offset bench on it through

    signoff sim signoff/rakzdemod.toml offset --corner tt --samples N --seed S --schematic

and reads each sample's vos_mv from the post script's log in the run folder
(spec/offset/<corner>_sample_<id>/post.log). rkz_quad is split, in the copies,
into its two switch layers (rkz_quad_bot: the devices gated by LOIP/LOIN;
rkz_quad_top: those gated by LOQP/LOQN) so that each layer can be kept alone.

Runs (every one with the same samples and seed):
  reference  the project as it is: the all-blocks figure (what `make mc` runs)
  none       the split copy with nothing zeroed: must give the reference's samples
  zero       every leaf cell zeroed: must give (near) zero spread
  one run a block, that block's cells alone keeping their mismatch

It prints, for each block, the mean and sigma of vos_mv and its share of the
all-blocks variance (sigma_block^2 / sigma_all^2; beside it the covariance
share cov(block, all) / sigma_all^2, which adds up to 100 % where the blocks
add up sample by sample), the sums of the shares, the
all-blocks sigma and mean +/- 3 sigma, and the rms of the per-sample
non-additive residual: reference_i - z - sum over blocks (block_i - z), z being
the zeroed run's (constant) value. rkz_ifcap is zeroed in every block run (it
sits across OP/ON and carries no DC); its mismatch, like any interaction, ends
up in that residual. Sigma is the sample standard deviation (n - 1), as
signoff's 3sigma statistic uses it.

Each share is printed with its error (1 sigma, first order, normally
distributed samples; `share_errors`). A variance from n samples carries a
relative error of sqrt(2/(n - 1)) (+/-26 % at n = 30), but a share's numerator
and denominator come from the same draws. With v the variance share, c the
covariance share (fractions) and r the sample correlation of the block's samples
with the all-blocks samples (r^2 = c^2/v), var(ln v) = 4 (1 - r^2)/(n - 1), so

    err(v) = 2 sqrt(v (v - c^2)/(n - 1));

c is the least-squares slope of the block's samples on the all-blocks samples,
whose standard error is

    err(c) = sqrt((v - c^2)/(n - 2)).

A block that is the whole offset (r = 1) has no error on its share; a small
block's variance share carries about sqrt(4/(n - 1)) (37 % at n = 30) of itself.
The variance shares add up to 100 % plus the blocks' sample cross-covariances,
2 sum over pairs r_ij sqrt(v_i v_j), each r_ij with spread 1/sqrt(n - 1) for
independent blocks: chance alone spreads their sum by

    err(sum) = 2 sqrt(sum over pairs i < j of v_i v_j/(n - 1)),

printed beside it. A Monte Carlo of 20,000 sets of 30 normal samples of three
independent blocks (shares 88, 11 and 1.5 %) gave an rms of err(v) and err(c)
within 2 % of the spread of v and c, and err(sum) 7 % under the spread of the
sum; tests/test_offset_shares.py repeats a smaller one.

It exits non-zero when a run fails, a sample has no figure, the zeroed run
shows spread, or the split copy does not reproduce the reference's samples.
Standard library only.

    python3 tools/offset_shares.py [--work build/offset_shares] [-j 3]
    python3 tools/offset_shares.py --read-only      # table from the existing run folders
"""

import argparse
import datetime
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/rakzdemod.toml"
BENCH = "offset"
FIGURE = "vos_mv"

QUAD = "rkz_quad"
QUAD_BOT = "rkz_quad_bot"
QUAD_TOP = "rkz_quad_top"
QUAD_BOT_GATES = {"LOIP", "LOIN"}
QUAD_TOP_GATES = {"LOQP", "LOQN"}

# (block, subcircuits whose mismatch the block's run keeps)
BLOCKS = [
    ("gm", ["rkz_gm"]),
    ("quad bottom", [QUAD_BOT]),
    ("quad top", [QUAD_TOP]),
    ("load", ["rkz_load"]),
    ("cmfb", ["rkz_cmfb"]),
    ("buf", ["rkz_buf"]),
    ("bias", ["rkz_bias", "rkz_pinbias"]),
]
# every subcircuit with kit devices, in the split copy (rkz_ifcap: no block of its own)
LEAVES = ["rkz_bias", "rkz_pinbias", "rkz_gm", QUAD_BOT, QUAD_TOP, "rkz_load",
          "rkz_cmfb", "rkz_ifcap", "rkz_buf"]
# the file that holds each subcircuit, relative to the project's root
CELL_FILE = {name: f"cells/{name}.sp" for name in LEAVES}
CELL_FILE[QUAD_BOT] = CELL_FILE[QUAD_TOP] = f"cells/{QUAD}.sp"

# the zeroed run's spread, as a fraction of the all-blocks sigma, above which
# the mechanism is not shown to work
ZERO_REL = 1e-3
# per-sample agreement of the split copy with the reference, mV
SAME_ABS = 1e-6


class ShareError(Exception):
    """A run, a sample or a control that does not hold."""


# ---------------------------------------------------------------- netlist edits

def _subckt_span(lines, name):
    """(start, end) line indices of `.subckt name ...` and its `.ends`."""
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if start is not None:
                raise ShareError(f"subckt {name} is defined twice")
            start = i
    if start is None:
        raise ShareError(f"no subckt {name}")
    for j in range(start + 1, len(lines)):
        if lines[j].split()[:1] and lines[j].split()[0].lower() == ".ends":
            return start, j
    raise ShareError(f"subckt {name} has no .ends")


def zero_mismatch(text, name):
    """The netlist text with `mismatch_factor=0` declared on subckt name's line."""
    lines = text.splitlines()
    start, _ = _subckt_span(lines, name)
    if start + 1 < len(lines) and lines[start + 1].lstrip().startswith("+"):
        raise ShareError(f"subckt {name}: a continued .subckt line is not handled")
    if re.search(r"\bmismatch_factor\b", lines[start], re.I):
        raise ShareError(f"subckt {name} already declares mismatch_factor")
    lines[start] = lines[start].rstrip() + " mismatch_factor=0"
    return "\n".join(lines) + "\n"


def split_quad(text):
    """rkz_quad as two subcircuits, one a switch layer, with rkz_quad's ports,
    instantiated by rkz_quad in the order in which their devices stood (bottom
    first). Every device of rkz_quad must be gated by one layer's LO and touch
    only rkz_quad's ports."""
    lines = text.splitlines()
    start, end = _subckt_span(lines, QUAD)
    head = lines[start].split()
    ports = head[2:]
    if any("=" in p for p in ports):
        raise ShareError(f"subckt {QUAD} has parameters")
    portset = {p.upper() for p in ports}
    bot, top, order = [], [], []
    for line in lines[start + 1:end]:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            raise ShareError(f"{QUAD}: a continued line is not handled: {s}")
        words = s.split()
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise ShareError(f"{QUAD}: not a four-terminal device: {s}")
        nets = [w.upper() for w in words[1:5]]
        if not set(nets) <= portset:
            raise ShareError(f"{QUAD}: {words[0]} reaches a net that is not a port: {s}")
        gate = nets[1]
        if gate in QUAD_BOT_GATES:
            bot.append(line)
            order.append("bot")
        elif gate in QUAD_TOP_GATES:
            top.append(line)
            order.append("top")
        else:
            raise ShareError(f"{QUAD}: {words[0]} is gated by {gate}, neither layer's LO")
    if not bot or not top:
        raise ShareError(f"{QUAD}: a switch layer has no device")
    if order != sorted(order):   # "bot" < "top": the bottom layer stands first
        raise ShareError(f"{QUAD}: the two layers' devices are interleaved")
    p = " ".join(ports)
    new = [f".subckt {QUAD_BOT} {p}", *bot, f".ends {QUAD_BOT}",
           f".subckt {QUAD_TOP} {p}", *top, f".ends {QUAD_TOP}",
           lines[start],
           f"xbot {p} {QUAD_BOT}",
           f"xtop {p} {QUAD_TOP}",
           f".ends {QUAD}"]
    return "\n".join(lines[:start] + new + lines[end + 1:]) + "\n"


# ---------------------------------------------------------------- copies and runs

def _top_level_ignore(src):
    src = Path(src).resolve()

    def ignore(folder, names):
        out = {n for n in names if n in ("__pycache__", ".pytest_cache")}
        if Path(folder).resolve() == src:
            out |= {n for n in names if n in (".git", "build", "spec")}
        return out
    return ignore


def built_models(src):
    """The compiled models that the configuration's [spice] osdi list has every
    simulation load (paths relative to the project's root). They sit under
    build/, which a copy leaves out, so make_copy carries them over."""
    cfg = Path(src) / CONFIG
    try:
        data = tomllib.loads(cfg.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ShareError(f"{cfg}: cannot read: {e}") from None
    osdi = data.get("spice", {}).get("osdi", [])
    if not isinstance(osdi, list) or not all(isinstance(x, str) for x in osdi):
        raise ShareError(f"{cfg}: [spice] osdi is not a list of paths")
    return osdi


def make_copy(src, dest, split, zeroed):
    """A copy of the project src at dest (without .git, build and caches, but
    with the compiled models of built_models); rkz_quad split into its layers if
    split; mismatch_factor=0 declared on each subcircuit in zeroed."""
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(src, dest, ignore=_top_level_ignore(src), symlinks=True)
    for rel in built_models(src):
        f = Path(src) / rel
        if not f.is_file():
            raise ShareError(f"{f}: missing; the configuration loads it in every "
                             "simulation (make osdi builds it)")
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(f, dest / rel)
    if split:
        p = dest / CELL_FILE[QUAD_BOT]
        p.write_text(split_quad(p.read_text()))
    elif set(zeroed) & {QUAD_BOT, QUAD_TOP}:
        raise ShareError("a quad layer is zeroed in a copy that is not split")
    for name in zeroed:
        p = dest / CELL_FILE[name]
        p.write_text(zero_mismatch(p.read_text(), name))


def plan():
    """(run name, split, zeroed subcircuits, block cells or None)."""
    runs = [("reference", False, [], None),
            ("none", True, [], None),
            ("zero", True, list(LEAVES), None)]
    for block, cells in BLOCKS:
        runs.append((block, True, [c for c in LEAVES if c not in cells], cells))
    return runs


def run_name(block):
    return block.replace(" ", "_")


# signoff sim's words when every sample gave the same figure: the zeroed run's
# expected outcome, which it reports with a non-zero exit
SAME_WORDS = re.compile(r"^row \S+, not measured: all \d+ samples at \S+ gave the same", re.M)


def simulate(copy, out, corner, samples, seed, jobs, log, expect_same=False):
    """Runs the bench in the copy; its time in s. A non-zero exit fails, but
    for the zeroed run (expect_same) when signoff says only that every sample
    gave the same figure."""
    cmd = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
           "--seed", str(seed), "--schematic", "-j", str(jobs), "--out", str(out)]
    t0 = time.time()
    try:
        p = subprocess.run(cmd, cwd=copy, capture_output=True, text=True)
    except FileNotFoundError:
        raise ShareError("signoff is not installed") from None
    log.write_text(" ".join(cmd) + f"\n(cwd {copy})\n--- stdout\n{p.stdout}--- stderr\n{p.stderr}")
    if p.returncode != 0 and not (expect_same and SAME_WORDS.search(p.stdout)):
        raise ShareError(f"signoff sim exited {p.returncode} (log: {log})")
    return time.time() - t0


# ---------------------------------------------------------------- reading

FIG_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE_DIR = re.compile(r"^(?P<corner>.+)_sample_(?P<id>\d+)$")


def read_value(post_log, figure=FIGURE):
    """The one value printed as `figure = number` in a post script's log."""
    if not post_log.is_file():
        raise ShareError(f"{post_log}: missing")
    found = []
    for line in post_log.read_text(errors="replace").splitlines():
        m = FIG_LINE.match(line)
        if m and m.group(1) == figure:
            found.append(m.group(2))
    if len(found) != 1:
        raise ShareError(f"{post_log}: {len(found)} lines of {figure}, not one")
    try:
        v = float(found[0])
    except ValueError:
        raise ShareError(f"{post_log}: {figure} = {found[0]!r} is not a number") from None
    if not math.isfinite(v):
        raise ShareError(f"{post_log}: {figure} = {found[0]}")
    return v


def read_run(out, corner, samples, bench=BENCH, figure=FIGURE):
    """{sample id: value} from a `signoff sim` out folder; exactly `samples`
    sample folders at the corner, each with its value."""
    base = Path(out) / "spec" / bench
    if not base.is_dir():
        raise ShareError(f"{base}: no run folder")
    vals = {}
    for d in sorted(base.iterdir()):
        m = SAMPLE_DIR.match(d.name)
        if d.is_dir() and m and m.group("corner") == corner:
            vals[int(m.group("id"))] = read_value(d / "post.log", figure)
    if len(vals) != samples:
        raise ShareError(f"{base}: {len(vals)} samples at {corner}, not {samples}")
    return vals


# ---------------------------------------------------------------- arithmetic

def sigma(values):
    """Sample standard deviation (n - 1)."""
    values = list(values)
    if len(values) < 2:
        raise ShareError("sigma needs two samples or more")
    return statistics.stdev(values)


def covariance(a, b):
    """Sample covariance (n - 1) of two equally long lists."""
    if len(a) != len(b) or len(a) < 2:
        raise ShareError("covariance needs two equally long lists of two samples or more")
    ma, mb = statistics.mean(a), statistics.mean(b)
    return sum((x - ma) * (y - mb) for x, y in zip(a, b)) / (len(a) - 1)


def share_errors(v, c, n):
    """1-sigma errors (fractions) of a variance share v and a covariance share c
    (fractions) from n samples: (2 sqrt(v (v - c^2)/(n - 1)), sqrt((v - c^2)/(n - 2)));
    see the module's text. v - c^2 = v (1 - r^2) >= 0 (r the block's sample
    correlation with the all-blocks samples); rounding below 0 counts as 0."""
    if n < 3:
        raise ShareError("a share's error needs three samples or more")
    if v < 0:
        raise ShareError(f"variance share {v} is negative")
    d = max(v - c * c, 0.0)
    return 2 * math.sqrt(v * d / (n - 1)), math.sqrt(d / (n - 2))


def sum_chance(shares, n):
    """Spread (1 sigma, fraction) about 1 of the sum of the variance shares
    (fractions) of independent blocks from n samples, from their sample
    cross-covariances: 2 sqrt(sum over pairs i < j of v_i v_j/(n - 1))."""
    if n < 2:
        raise ShareError("the sum's spread needs two samples or more")
    pairs = sum(a * b for k, a in enumerate(shares) for b in shares[k + 1:])
    return 2 * math.sqrt(pairs / (n - 1))


def same_samples(runs):
    """The sample ids, which every run must share."""
    ids = None
    for name, vals in runs.items():
        if ids is None:
            ids = sorted(vals)
        elif sorted(vals) != ids:
            raise ShareError(f"run {name} has other samples than the rest")
    return ids


def table(runs, blocks=None):
    """Figures from {run name: {sample: value}}, which holds 'reference', 'none',
    'zero' and each block's run. Returns a dict: all (mean, sigma, lo, hi),
    zero (mean, sigma), rows [(block, mean, sigma, variance share %,
    covariance share %)], errors [(error of the variance share %, error of
    the covariance share %)] in the rows' order (share_errors),
    share_sum and cov_share_sum %, share_sum_chance % (sum_chance: the
    spread of share_sum about 100 % that chance alone gives), residual_rms and
    split_err (largest |none - reference|). The variance share is
    sigma_block^2 / sigma_all^2; the covariance share cov(block, all) /
    sigma_all^2, which adds up to 100 % less the residual's part, where the
    variance shares also carry the blocks' sample cross-covariances (zero in
    expectation: the blocks' draws are independent). Raises ShareError where a
    control does not hold."""
    blocks = [b for b, _ in BLOCKS] if blocks is None else blocks
    need = ["reference", "none", "zero", *blocks]
    missing = [n for n in need if n not in runs]
    if missing:
        raise ShareError(f"runs missing: {', '.join(missing)}")
    ids = same_samples({n: runs[n] for n in need})
    ref = [runs["reference"][i] for i in ids]
    m_all, s_all = statistics.mean(ref), sigma(ref)
    if s_all <= 0:
        raise ShareError("the all-blocks run shows no spread")
    zero = [runs["zero"][i] for i in ids]
    m_zero, s_zero = statistics.mean(zero), sigma(zero)
    if s_zero > ZERO_REL * s_all:
        raise ShareError(f"the zeroed run keeps a spread of {s_zero:.4g} mV "
                         f"({s_zero / s_all:.2%} of the all-blocks sigma): "
                         "some mismatch is not zeroed")
    split_err = max(abs(runs["none"][i] - runs["reference"][i]) for i in ids)
    if split_err > SAME_ABS + 1e-6 * max(abs(v) for v in ref):
        raise ShareError(f"the split copy with nothing zeroed differs from the reference "
                         f"by up to {split_err:.4g} mV in a sample")
    rows, errors, var_sum, cov_sum = [], [], 0.0, 0.0
    n = len(ids)
    for b in blocks:
        v = [runs[b][i] for i in ids]
        s = sigma(v)
        c = covariance(v, ref)
        rows.append((b, statistics.mean(v), s, 100 * s * s / (s_all * s_all),
                     100 * c / (s_all * s_all)))
        ev, ec = share_errors(s * s / (s_all * s_all), c / (s_all * s_all), n)
        errors.append((100 * ev, 100 * ec))
        var_sum += s * s
        cov_sum += c
    resid = [runs["reference"][i] - m_zero - sum(runs[b][i] - m_zero for b in blocks)
             for i in ids]
    rms = math.sqrt(sum(r * r for r in resid) / len(resid))
    return {"all": (m_all, s_all, m_all - 3 * s_all, m_all + 3 * s_all),
            "zero": (m_zero, s_zero), "rows": rows,
            "share_sum": 100 * var_sum / (s_all * s_all),
            "cov_share_sum": 100 * cov_sum / (s_all * s_all),
            "errors": errors,
            "share_sum_chance": 100 * sum_chance([r[3] / 100 for r in rows], n),
            "residual_rms": rms, "split_err": split_err, "n": n}


def format_table(t):
    out = []
    w = max(len(b) for b, *_ in t["rows"]) + 2
    out.append(f"{'block':<{w}}{'mean mV':>10}{'sigma mV':>10}{'var share %':>13}{'+/-':>7}"
               f"{'cov share %':>13}{'+/-':>7}")
    for (b, m, s, sh, cs), (ev, ec) in zip(t["rows"], t["errors"]):
        out.append(f"{b:<{w}}{m:>+10.4f}{s:>10.4f}{sh:>13.1f}{ev:>7.1f}{cs:>13.1f}{ec:>7.1f}")
    out.append(f"{'sum of shares':<{w}}{'':>10}{'':>10}{t['share_sum']:>13.1f}"
               f"{'':>7}{t['cov_share_sum']:>13.1f}")
    out.append(f"errors: 1 sigma from {t['n']} samples (err var = 2 sqrt(v (v - c^2)/(n - 1)), "
               f"err cov = sqrt((v - c^2)/(n - 2)), v and c the two shares); chance alone "
               f"spreads the variance shares' sum about 100 % by +/-{t['share_sum_chance']:.1f} %")
    m, s, lo, hi = t["all"]
    out.append(f"all blocks: mean {m:+.4f} mV, sigma {s:.4f} mV "
               f"(+/-{100 * math.sqrt(1 / (2 * (t['n'] - 1))):.0f} %), "
               f"mean +/- 3 sigma {lo:+.3f} to {hi:+.3f} mV ({t['n']} samples)")
    zm, zs = t["zero"]
    out.append(f"control, every block zeroed: vos_mv {zm:+.3g} mV, sigma {zs:.3g} mV")
    out.append(f"control, split copy with nothing zeroed: largest difference from the "
               f"all-blocks samples {t['split_err']:.3g} mV")
    out.append(f"non-additive residual (all - sum of the blocks' deviations), rms: "
               f"{t['residual_rms']:.4f} mV ({100 * t['residual_rms'] / s:.1f} % of sigma)")
    return "\n".join(out)


# ---------------------------------------------------------------- main

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--work", default=str(ROOT / "build" / "offset_shares"),
                    help="folder for the copies and run folders (outside the sources)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--samples", type=int, default=30)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("-j", "--jobs", type=int, default=3,
                    help="cores for each signoff sim; the runs go one after another")
    ap.add_argument("--keep-records", action="store_true",
                    help="keep each sample's waveform record (about 3 MB a sample); "
                         "by default it is deleted once the run is read")
    ap.add_argument("--read-only", action="store_true",
                    help="simulate nothing; read the run folders already in --work")
    a = ap.parse_args(argv)
    work = Path(a.work).resolve()
    if work == ROOT or (ROOT in work.parents and ROOT / "build" not in [work, *work.parents]):
        print(f"offset_shares: --work {work} is inside the sources; use build/ or another folder",
              file=sys.stderr)
        return 2
    started = datetime.datetime.now()
    print(f"offset_shares: {BENCH}.{FIGURE} at {a.corner}, {a.samples} samples, seed {a.seed}, "
          f"schematic (signoff sim --schematic); {started:%Y-%m-%d %H:%M}")
    print(f"project: {ROOT}; work: {work}")
    runs, failed, t_total = {}, [], time.time()
    if not a.read_only:
        # one snapshot of the sources; every copy is made from it before any run
        try:
            work.mkdir(parents=True, exist_ok=True)
            snap = work / "copies" / "snapshot"
            make_copy(ROOT, snap, False, [])
            for name, split, zeroed, _ in plan():
                make_copy(snap, work / "copies" / run_name(name), split, zeroed)
        except (ShareError, OSError) as e:
            print(f"offset_shares: FAILED, copies: {e}", file=sys.stderr)
            return 1
    for name, split, zeroed, cells in plan():
        rn = run_name(name)
        copy, out = work / "copies" / rn, work / "runs" / rn
        what = "every cell" if not zeroed else ("none" if cells is None else " + ".join(cells))
        try:
            if not a.read_only:
                dt = simulate(copy, out, a.corner, a.samples, a.seed, a.jobs,
                              work / "runs" / f"{rn}.log", expect_same=(name == "zero"))
                print(f"  run {name:<12} mismatch kept: {what:<24} {dt:6.0f} s", flush=True)
            runs[name] = read_run(out, a.corner, a.samples)
            if not a.read_only and not a.keep_records:
                for rec in (out / "spec" / BENCH).glob(f"{a.corner}_sample_*/{BENCH}.dat"):
                    rec.unlink()
        except ShareError as e:
            failed.append(f"{name}: {e}")
            print(f"  run {name:<12} FAILED: {e}", flush=True)
    if not a.read_only:
        print(f"simulation time: {time.time() - t_total:.0f} s")
    if failed:
        print("offset_shares: FAILED, " + "; ".join(failed), file=sys.stderr)
        return 1
    try:
        t = table(runs)
    except ShareError as e:
        print(f"offset_shares: FAILED, {e}", file=sys.stderr)
        return 1
    text = format_table(t)
    ran = datetime.datetime.fromtimestamp((work / "runs" / "reference" / "spec").stat().st_mtime)
    print(f"runs of {ran:%Y-%m-%d %H:%M} (the all-blocks run's folder)")
    print(text)
    (work / "table.txt").write_text(
        f"{BENCH}.{FIGURE}, {a.corner}, {a.samples} samples, seed {a.seed}, schematic; "
        f"runs of {ran:%Y-%m-%d %H:%M}\n{text}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
