"""Benches that wire a channel again keep their copy equal to the cell: the cmfb
bench (VCMS split for its loop break) to cells/rakzdemod.sp, the lodrv bench (the
drivers' and levels' supplies apart) to cells/rakzdemod_clk.sp."""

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


def test_bench_channel_is_the_clocked_channel():
    """benches/lodrv.sp wires cells/rakzdemod_clk.sp again with the level block's and
    the drivers' supply pins apart and an ammeter in each H level line."""
    top = body("cells/rakzdemod_clk.sp", "rakzdemod_clk")
    copy = [ln for ln in body("benches/lodrv.sp", "rkz_lodrv_chan") if not ln.startswith(("Vmbh ", "Vmth "))]
    copy = [re.sub(r"\bVDD_(LEV|DRVB|DRVT)\b", "VDD", re.sub(r"\b(VLOBH|VLOTH)_D\b", r"\1", ln)) for ln in copy]
    assert sorted(copy) == sorted(top)


def test_the_ammeters_sit_in_the_h_lines():
    copy = body("benches/lodrv.sp", "rkz_lodrv_chan")
    assert "Vmbh VLOBH VLOBH_D 0" in copy and "Vmth VLOTH VLOTH_D 0" in copy
    assert any(ln.startswith("xdrvb VDD_DRVB ") and " VLOBH_D " in ln for ln in copy)
    assert any(ln.startswith("xdrvt VDD_DRVT ") and " VLOTH_D " in ln for ln in copy)
    assert any(ln.startswith("xlev VDD_LEV ") for ln in copy)
