"""rakz.leakmc on synthetic sample folders: known rejections give the known worst,
mean and mean - 3 sigma, in either order of the samples; a sample without a
rejection, a garbled value or an empty folder fails."""

import math

import pytest

from rakz import leakmc, records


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


def full_sample(root, n, rej, floor):
    """A post log with every figure the leak bench prints for the record's columns."""
    d = root / "spec" / "leak" / (f"tt_sample_{n}" if n else "tt")
    d.mkdir(parents=True)
    f = {"rejection_db": rej, "offset_channel_uv": -0.03, "offset_gilbert_uv": 119.0,
         "static_channel_uv": 250.0, "static_gilbert_uv": -180.0, "gain_channel_db": 20.23,
         "gain_gilbert_db": 21.11, "floor_uv": floor}
    (d / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in f.items()))
    (d / "run.sp").write_text(f".param MC_MM_SWITCH={0 if not n else 1}\n")
    return d


@pytest.mark.parametrize("order", [(60.0, 70.0, 65.0, 75.0), (75.0, 65.0, 70.0, 60.0)])
def test_every_sample_measured_record(tmp_path, capsys, order):
    # four samples, all measured: exit 0, the summary names no sample as not
    # measured, and each row keeps its floor (the bench's repeatability); rejections
    # 60, 65, 70, 75 in either order: mean 67.5, sample sigma 6.455, mean - 3 sigma 48.14
    run = tmp_path / "mc"
    full_sample(run, None, 72.9, 1.5e-5)
    floors = [0.02, 0.46, 0.001, 0.3]
    for i, (r, fl) in enumerate(zip(order, floors)):
        full_sample(run, 70001 + i, r, fl)
    (run / "netlists").mkdir()
    (run / "netlists" / "rkz_core.spice").write_text("*\n")
    path = tmp_path / "leak_mc.csv"
    assert leakmc.main(["leakmc", str(run), "--record", str(path)]) == 0
    out = capsys.readouterr().out
    assert "rejection over 4 samples: worst 60.00 dB, mean 67.50 dB, mean - 3 sigma 48.14 dB" in out
    rec = records.read(path)
    rows = {r["sample"]: r for r in rec.rows}
    assert [rows[str(70001 + i)]["status"] for i in range(4)] == ["measured"] * 4
    assert [float(rows[str(70001 + i)]["floor_uv"]) for i in range(4)] == floors
    assert float(rows["nominal"]["rejection_db"]) == 72.9
    summary = [n for n in rec.notes if n.startswith("summary:")]
    assert summary == ["summary: rejection over 4 of 4 samples: worst 60.00 dB, mean 67.50 dB, "
                       "mean - 3 sigma 48.14 dB"]


def test_floor_refusal_listed_in_record(tmp_path, capsys):
    # a sample the bench refused (its floor above 1 uV) stays in the record as not
    # measured with its floor, and the exit status says so
    run = tmp_path / "mc"
    full_sample(run, 70001, 60.0, 0.2)
    full_sample(run, 70002, 62.0, 0.3)
    d = run / "spec" / "leak" / "tt_sample_70003"
    d.mkdir(parents=True)
    (d / "post.log").write_text("floor_uv = 1.48\nerror: numerical floor 1.48 uV is above 1 uV\n")
    (run / "netlists").mkdir()
    (run / "netlists" / "rkz_core.spice").write_text("*\n")
    path = tmp_path / "leak_mc.csv"
    assert leakmc.main(["leakmc", str(run), "--record", str(path)]) == 1
    rows = {r["sample"]: r for r in records.read(path).rows}
    assert rows["70003"]["status"] == "not measured"
    assert rows["70003"]["floor_uv"] == "1.48"
    assert rows["70003"]["error"] == "error: numerical floor 1.48 uV is above 1 uV"
    assert any("not measured: 70003" in n for n in records.read(path).notes)


def test_clocked_bench_reads_its_command_logs(tmp_path, capsys):
    # the clocked channel's leak bench is a command bench: command.log, spec/leak_clk
    for i, r in enumerate((62.0, 48.0)):
        d = tmp_path / "spec" / "leak_clk" / f"tt_sample_{70001 + i}"
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"offset_gilbert_uv = 180\nrejection_db = {r}\n")
    assert leakmc.main(["leakmc", str(tmp_path)]) == 1          # no pin-mode samples there
    assert leakmc.main(["leakmc", str(tmp_path), "--bench", "leak_clk"]) == 0
    assert "worst 48.00 dB, mean 55.00 dB" in capsys.readouterr().out
