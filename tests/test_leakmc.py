"""rakz.leakmc on synthetic sample folders: known rejections give the known worst,
mean and mean - 3 sigma, in either order of the samples; a sample without a
rejection, a garbled value or an empty folder fails."""

import math

import pytest

from rakz import leakmc


def sample(root, n, rej=None, extra=""):
    d = root / "spec" / "leak" / f"tt_sample_{n}"
    d.mkdir(parents=True)
    text = "gain_channel_db = 20.1\ngain_gilbert_db = 21.0\noffset_gilbert_uv = 119\n"
    if rej is not None:
        text += f"offset_channel_uv = 0.12\nrejection_db = {rej}\n"
    (d / "post.log").write_text(text + extra)
    return d


@pytest.mark.parametrize("order", [(50.0, 60.0, 70.0), (70.0, 50.0, 60.0)])
def test_known_rejections(tmp_path, capsys, order):
    for i, r in enumerate(order):
        sample(tmp_path, 70001 + i, r)
    assert leakmc.main(["leakmc", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # mean 60, sample sigma 10: mean - 3 sigma = 30
    assert "worst 50.00 dB, mean 60.00 dB, mean - 3 sigma 30.00 dB" in out


def test_summary_arithmetic():
    w, m, m3 = leakmc.summary([40.0, 44.0])
    assert (w, m) == (40.0, 42.0)
    assert m3 == pytest.approx(42.0 - 3 * math.sqrt(8.0))
    with pytest.raises(ValueError):
        leakmc.summary([40.0])


def test_sample_without_rejection_fails(tmp_path, capsys):
    sample(tmp_path, 70001, 55.0)
    sample(tmp_path, 70002, 57.0)
    sample(tmp_path, 70003, None, "error: numerical floor 3 uV is above 1 uV\n")
    assert leakmc.main(["leakmc", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "tt_sample_70003: not measured: error: numerical floor" in out


def test_garbled_value_fails(tmp_path, capsys):
    sample(tmp_path, 70001, 55.0)
    sample(tmp_path, 70002, "nan")
    assert leakmc.main(["leakmc", str(tmp_path)]) == 1


def test_no_samples_fails(tmp_path, capsys):
    assert leakmc.main(["leakmc", str(tmp_path)]) == 1
