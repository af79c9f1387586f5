"""make leak-mc: the leak bench over mismatch samples, one line a sample.

    python3 -m rakz.leakmc build/mc/leak

Reads each sample's post log (OUT/spec/leak/<corner>_sample_<n>/post.log, written by
`signoff sim ... leak --samples N`) and prints, a sample a line, its rejection (dB),
the channel's and the Gilbert variant's self-mixing offsets and static offsets
(input-referred, uV) and the two modes' gains; then the worst rejection, the mean and
mean - 3 sigma (sample standard deviation). Exits 1 when there is no sample, or when
any sample gave no rejection (its error line is printed): a sample that can't be
measured is never dropped from the figures silently.
"""

import math
import sys
from pathlib import Path

from rakz import runs

COLS = ["rejection_db", "offset_channel_uv", "offset_gilbert_uv", "static_channel_uv",
        "static_gilbert_uv", "gain_channel_db", "gain_gilbert_db", "floor_uv"]


def read(post):
    """{figure: float} of one post log (rakz.runs.read_figures); raises ValueError
    on a garbled value."""
    return runs.read_figures(post.read_text(errors="replace"))


def samples(out):
    base = Path(out) / "spec" / "leak"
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


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m rakz.leakmc OUT", file=sys.stderr)
        return 2
    dirs = samples(argv[1])
    if not dirs:
        print(f"leakmc: no sample folder under {argv[1]}/spec/leak", file=sys.stderr)
        return 1
    print("sample " + " ".join(f"{c:>18s}" for c in COLS))
    rej, bad = [], []
    for d in dirs:
        post = d / "post.log"
        try:
            f = read(post)
        except (OSError, ValueError) as e:
            bad.append((d.name, str(e)))
            continue
        if "rejection_db" not in f:
            err = [ln for ln in post.read_text(errors="replace").splitlines() if ln.startswith("error")]
            bad.append((d.name, err[-1] if err else "no rejection_db"))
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
    return 1 if bad or len(rej) < 2 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
