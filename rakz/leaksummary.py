"""Print the leak bench's two offsets and their ratio from its post log.

Usage: python3 -m rakz.leaksummary PATH/post.log
"""

import sys

from rakz.benchio import read_print
from rakz.measure import MeasureError

ROWS = [("offset_gilbert_uv", "Gilbert variant, input-referred offset", "uV"),
        ("offset_channel_uv", "this channel (worst of LOIP, LOQP leaks)", "uV"),
        ("floor_uv", "bench floor, input-referred", "uV"),
        ("gain_gilbert_db", "Gilbert variant, 1 kHz-IF gain", "dB"),
        ("gain_channel_db", "this channel, 1 kHz-IF gain", "dB"),
        ("rejection_db", "rejection (limit >= 20 dB, stretch >= 30 dB)", "dB")]


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        v = read_print(argv[1], [k for k, _, _ in ROWS])
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, what, unit in ROWS:
        print(f"{what:48s} {v[k]:12.4g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
