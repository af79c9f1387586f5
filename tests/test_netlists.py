"""The cmfb bench wires the channel again with VCMS split for its loop break;
this keeps that copy equal to cells/rakzdemod.sp (but for the split)."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def body(path, name):
    text = (ROOT / path).read_text()
    m = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends {name}", text, re.S | re.M)
    assert m, f"{path}: no subckt {name}"
    lines = []
    for line in m.group(1).splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return lines


def test_cmfb_loop_is_the_channel_with_vcms_split():
    top = body("cells/rakzdemod.sp", "rakzdemod")
    loop = [re.sub(r"\bVCMS_(IN|RET)\b", "VCMS", line) for line in
            body("benches/cmfb.sp", "rkz_cmfb_loop")]
    assert sorted(loop) == sorted(top)


def test_the_split_is_where_the_bench_breaks_the_loop():
    loop = body("benches/cmfb.sp", "rkz_cmfb_loop")
    assert any(line.startswith("xcore ") and " VCMS_RET " in line for line in loop)
    assert any(line.startswith("xcmfb ") and " VCMS_IN " in line for line in loop)
