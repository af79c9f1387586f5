"""The test helper's record writer: what it writes, measure.load_wrdata reads back
(to the 9 significant digits of ngspice's ' % .8e'), and the in-memory copy that
the fast_load fixture serves is that same record."""

import numpy as np
import pytest

from benchrec import _REAL_LOAD, channel, grid, kept_load, write_wrdata
from rakz import benchio


@pytest.mark.parametrize("header", [False, True])
def test_written_record_reads_back(tmp_path, header):
    t = grid(0.0, 0.2e-3, 101e3)
    rec = channel(t, 2e-3 * np.cos(2 * np.pi * 101e3 * t), -3e-3, idd=-1.5e-4)
    p = write_wrdata(tmp_path / "r.dat", t, benchio.CHANNEL, rec, header=header)
    real = _REAL_LOAD(p, benchio.CHANNEL)
    kept = kept_load(p, benchio.CHANNEL)
    assert sorted(real) == sorted(kept) == sorted(["t"] + benchio.CHANNEL)
    for k in real:
        assert np.allclose(real[k], kept[k], rtol=4e-16, atol=0), k
        want = t if k == "t" else np.broadcast_to(rec[k], t.shape)
        assert np.allclose(real[k], want, rtol=6e-9, atol=1e-300), k


def test_kept_copy_is_not_served_for_a_changed_file(tmp_path):
    t = grid(0.0, 0.1e-3, 101e3)
    p = write_wrdata(tmp_path / "r.dat", t, ["a"], {"a": np.sin(t * 1e5)})
    text = p.read_text().splitlines()
    text[3] = " " + " ".join(text[3].split()[:1] + ["nan"])
    p.write_text("\n".join(text) + "\n")
    with pytest.raises(benchio.MeasureError):
        kept_load(p, ["a"])
    with pytest.raises(benchio.MeasureError):
        kept_load(tmp_path / "absent.dat", ["a"])
