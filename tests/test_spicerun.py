"""rakz/spicerun.py: a good deck runs and leaves its log; a deck with an error, a
missing file or a bad line fails."""

import pytest

from rakz import spicerun
from rakz.measure import MeasureError

GOOD = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_good_deck_runs(tmp_path):
    (tmp_path / "d.sp").write_text(GOOD)
    log, dt = spicerun.run("d.sp", tmp_path)
    assert "v(b) = 7.5" in log.replace("0000", "")
    assert (tmp_path / "run.log").read_text() == log
    assert dt > 0


@pytest.mark.parametrize("deck", [
    GOOD.replace("R2 b 0 3k", "R2 b 0 {nothere}"),           # undefined parameter
    GOOD.replace(".include", "").replace("V1 a 0 1", ".include missing.sp\nV1 a 0 1"),
    GOOD.replace("op", "nosuchcommand"),
])
def test_bad_deck_fails(tmp_path, deck):
    (tmp_path / "d.sp").write_text(deck)
    with pytest.raises(MeasureError, match="ngspice failed"):
        spicerun.run("d.sp", tmp_path)


def test_first_error():
    assert spicerun.first_error("ok\nError: no such vector\nmore") == "Error: no such vector"
    assert spicerun.first_error("doAnalyses: TRAN:  Timestep too small") is not None
    assert spicerun.first_error("all good\nreltol = 1e-3") is None
