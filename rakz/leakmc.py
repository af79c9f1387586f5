"""make leak-mc: the leak bench over mismatch samples, one line a sample.

    python3 -m rakz.leakmc build/mc/leak

Reads each sample's post log (OUT/spec/leak/<corner>_sample_<n>/post.log, written by
`signoff sim ... leak --samples N`; with --bench leak_clk, the clocked channel's
command log OUT/spec/leak_clk/<corner>_sample_<n>/command.log) and prints, a sample a line, its rejection (dB),
the channel's and the Gilbert variant's self-mixing offsets and static offsets
(input-referred, uV) and the two modes' gains; then the worst rejection, the mean and
mean - 3 sigma (sample standard deviation). Exits 1 when there is no sample, or when
any sample gave no rejection (its error line is printed): a sample that can't be
measured is never dropped from the figures silently.

    python3 -m rakz.leakmc build/mc/leak --record docs/records/leak_mc.csv

also writes the record (rakz/records.py): one row a sample with its figures, its
status (measured, or not measured with the error its post log printed), and a
row "nominal" for the run folder without a sample number (signoff sim's run
without mismatch), after the header lines that name the command, the date the
post logs were written (UTC), the source (from the run folder's netlists/) and
the corner. The record is written whatever the samples' status; the exit status
is the same as without it.
"""

import argparse
import math
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

from rakz import records, runs

# bench: (its log in a run folder, the make target that runs it over samples)
BENCHES = {"leak": ("post.log", "make leak-mc"), "leak_clk": ("command.log", "make leak-mc-clk")}
COLS = ["rejection_db", "offset_channel_uv", "offset_gilbert_uv", "static_channel_uv",
        "static_gilbert_uv", "gain_channel_db", "gain_gilbert_db", "floor_uv"]


def read(post):
    """{figure: float} of one post log (rakz.runs.read_figures); raises ValueError
    on a garbled value."""
    return runs.read_figures(post.read_text(errors="replace"))


def samples(out, bench="leak"):
    base = Path(out) / "spec" / bench
    dirs = sorted(p for p in base.glob("*_sample_*") if p.is_dir()) if base.is_dir() else []
    return dirs


def summary(values):
    """(worst, mean, mean - 3 sigma) of a list of rejections; sigma is the sample one."""
    n = len(values)
    if n < 2:
        raise ValueError("at least two samples are needed for a sigma")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return min(values), mean, mean - 3 * sigma


def read_sample(d, bench="leak"):
    """(figures, error) of one sample folder. error is empty when the post log gave a
    rejection; else it says why not, and figures holds what the log did print (None
    when the log could not be read)."""
    post = d / BENCHES[bench][0]
    try:
        f = read(post)
    except (OSError, ValueError) as e:
        return None, str(e)
    if "rejection_db" not in f:
        err = [ln for ln in post.read_text(errors="replace").splitlines() if ln.startswith("error")]
        return f, err[-1] if err else "no rejection_db"
    return f, ""


def _seed_of(numbers):
    """The seed S of `signoff sim --seed S` when the sample numbers are S*10000 + 1..N,
    as signoff named them in this project's runs (seed 7: samples 70001 to 70010;
    no seed: 1 to 30); else None, and the record names the sample seeds alone."""
    seeds = {n // 10000 for n in numbers}
    if len(seeds) != 1 or min(numbers) < 10000:
        return None
    s = seeds.pop()
    return s if sorted(n - s * 10000 for n in numbers) == list(range(1, len(numbers) + 1)) else None


def write_record(out, path, found, bench="leak"):
    """Write the leak_mc record of run folder OUT. found: [(folder, figures, error)]
    for every sample folder, in order."""
    out = Path(out)
    log, target = BENCHES[bench]
    base = out / "spec" / bench
    corners = {d.name.split("_sample_")[0] for d, _, _ in found}
    if len(corners) != 1:
        raise records.RecordError(f"{base}: samples of more than one corner: {sorted(corners)}")
    corner = corners.pop()
    numbers = [int(d.name.rsplit("_", 1)[-1]) for d, _, _ in found]
    seed = _seed_of(numbers)
    nominal = base / corner
    rows_in = [("nominal", nominal, *read_sample(nominal, bench))] if nominal.is_dir() else []
    rows_in += [(str(n), d, f, e) for n, (d, f, e) in zip(numbers, found)]
    stamps = []
    for _, d, _, _ in rows_in:
        try:
            stamps.append((d / log).stat().st_mtime)
        except OSError:
            pass
    if not stamps:
        raise records.RecordError(f"{base}: no {log}, so the run has no date")
    t0, t1 = (datetime.fromtimestamp(t, timezone.utc) for t in (min(stamps), max(stamps)))
    day0 = "" if f"{t0:%Y-%m-%d}" == f"{t1:%Y-%m-%d}" else f"{t0:%Y-%m-%d} "
    date = f"{t1:%Y-%m-%d} ({log} files written {day0}{t0:%H:%M} to {t1:%H:%M} UTC)"
    made = (f"{target} SEED={seed}" if seed is not None else target)
    what = (f"the {bench} bench through signoff sim at {corner}, {len(found)} mismatch samples"
            + (f", seed {seed}" if seed is not None else "")
            + f", sample seeds {min(numbers)} to {max(numbers)}, run folder {out}")
    meta = [("command", f"{made} ({what}); record written by "
                        f"python3 -m rakz.leakmc {out}"
                        + (f" --bench {bench}" if bench != "leak" else "") + f" --record {path}"),
            ("date", date),
            ("source", records.describe_source(out)),
            ("corner", corner)]
    rej = [f["rejection_db"] for _, _, f, e in rows_in[-len(found):] if not e]
    missed = [n for n, _, _, e in rows_in if e and n != "nominal"]
    notes = [f"generated by rakz/leakmc.py from the run folder's {log} files; do not edit by hand",
             "columns: figures of benches/leak.py (rejection in dB, offsets input-referred in uV, "
             "gains in dB, the bench's repeatability floor in uV); status measured or not measured "
             f"(error: the {log}'s last error line; a sample not measured keeps the figures "
             "it printed before it stopped)"]
    if nominal.is_dir():
        sp = nominal / "run.sp"
        m = re.search(r"MC_MM_SWITCH\s*=\s*(\S+)", sp.read_text(errors="replace")) if sp.is_file() else None
        notes.append("row nominal: the run folder without a sample number"
                     + (f" (its run.sp sets MC_MM_SWITCH={m.group(1)})" if m else " (no run.sp read)")
                     + "; not in the summary")
    if len(rej) >= 2:
        worst, mean, m3 = summary(rej)
        notes.append(f"summary: rejection over {len(rej)} of {len(found)} samples: worst {worst:.2f} dB, "
                     f"mean {mean:.2f} dB, mean - 3 sigma {m3:.2f} dB"
                     + (f"; not measured: {', '.join(missed)}" if missed else ""))
    columns = ["sample", "status", *COLS, "error"]
    rows = []
    for name, _, f, err in rows_in:
        f = f or {}
        rows.append([name, "measured" if not err else "not measured",
                     *[f"{f[c]:.6g}" if c in f else None for c in COLS], err or None])
    records.write(path, meta, columns, rows, notes)


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m rakz.leakmc",
                                 description="the leak bench over mismatch samples, one line a sample")
    ap.add_argument("out", help="signoff sim's run folder (OUT/spec/leak/<corner>_sample_<n>/post.log)")
    ap.add_argument("--record", metavar="FILE", help="also write the per-sample record (CSV)")
    ap.add_argument("--bench", default="leak", choices=sorted(BENCHES),
                    help="the leak bench: leak (pin mode) or leak_clk (clocked channel)")
    try:
        args = ap.parse_args(argv[1:])
    except SystemExit:
        return 2
    dirs = samples(args.out, args.bench)
    if not dirs:
        print(f"leakmc: no sample folder under {args.out}/spec/{args.bench}", file=sys.stderr)
        return 1
    print("sample " + " ".join(f"{c:>18s}" for c in COLS))
    rej, bad, found = [], [], []
    for d in dirs:
        f, err = read_sample(d, args.bench)
        found.append((d, f, err))
        if err:
            bad.append((d.name, err))
            continue
        rej.append(f["rejection_db"])
        print(d.name.rsplit("_", 1)[-1] + " " +
              " ".join(f"{f[c]:18.4g}" if c in f else f"{'-':>18s}" for c in COLS))
    for name, why in bad:
        print(f"{name}: not measured: {why}")
    if len(rej) >= 2:
        worst, mean, m3 = summary(rej)
        print(f"rejection over {len(rej)} samples: worst {worst:.2f} dB, mean {mean:.2f} dB, "
              f"mean - 3 sigma {m3:.2f} dB")
    status = 1 if bad or len(rej) < 2 else 0
    if args.record:
        try:
            write_record(args.out, args.record, found, args.bench)
        except (OSError, ValueError, records.RecordError) as e:
            print(f"leakmc: record not written: {e}", file=sys.stderr)
            return 1
        print(f"record: {args.record}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
