"""benches/startup.py on synthetic start-up records (design review, R4).

Each bias output rises as L (1 - exp(-t/tau)) and so enters its 1 % band at
tau ln(100); each pin's DC rises as L (1 - exp(-t/tau)) under a 50 kHz LO of 0.2 V,
so its mean over one LO period, [t - T, t], is L (1 - k exp(-t/tau)) with
k = (tau/T)(exp(T/tau) - 1), and it settles within 1 % of its last mean where
k L (exp(-t/tau) - exp(-t_end/tau)) = 0.01 x that mean.
"""

import math

import numpy as np
import pytest

from benchrec import (LEVELS, at_run, kept_load, link_run, load_script, run_fails, run_ok,
                      write_wrdata)

startup = load_script("startup")
BIAS, PINS = startup.BIAS, startup.PINS
T_LO = 20e-6
T_END = 30e-3
PIN_DC = {"inp": 0.9, "inn": 0.9, "loip": LEVELS["vlob"], "loin": LEVELS["vlob"],
          "loqp": LEVELS["vlot"], "loqn": LEVELS["vlot"]}
TAU_BIAS = {"nb": 1e-6, "vgm": 3e-6, "vlob": 2e-6, "vlot": 1.5e-6, "vcmref": 2.5e-6}
TAU_PIN = {"inp": 3.0e-3, "inn": 3.2e-3, "loip": 1e-3, "loin": 1.1e-3, "loqp": 1.2e-3, "loqn": 0.9e-3}
T_ON_100, TAU_100 = 40e-6, {"nb": 2e-6, "vgm": 2e-6, "vlob": 2e-6, "vlot": 5e-6, "vcmref": 2e-6}


@pytest.fixture
def fast_load(monkeypatch):
    monkeypatch.setattr(startup, "load_wrdata", kept_load)


def grid_1us():
    """50 ns steps over the bias start-up (60 us), then 2.5 us (8 a LO period; the
    pin means need no finer: a sine sampled evenly sums to zero over whole periods,
    and the script's 3,600 window means cost time in proportion to the record)."""
    return np.concatenate((np.linspace(0, 60e-6, 1201), np.linspace(60e-6, T_END, 11977)[1:]))


def rise(t, level, tau, t_on=0.0):
    return np.where(t > t_on, level * (1 - np.exp(-(t - t_on) / tau)), 0.0)


def rec_1us(tau_bias=TAU_BIAS, tau_pin=TAU_PIN, bump=False, **over):
    t = grid_1us()
    rec = {k: rise(t, LEVELS[k], tau_bias[k]) for k in BIAS}
    if bump:
        # a late 5 % overshoot of VLOB at 40 us, 0.1 us each side: it leaves the 1 % band
        # at 40.08 us, which is then VLOB's start-up time
        rec["vlob"] = rec["vlob"] + 0.05 * LEVELS["vlob"] * np.clip(1 - np.abs(t - 40e-6) / 0.1e-6, 0, None)
    w = 2 * math.pi / T_LO
    lo = {"inp": 0, "inn": 0, "loip": np.sin(w * t), "loin": -np.sin(w * t),
          "loqp": np.cos(w * t), "loqn": -np.cos(w * t)}
    for k in PINS:
        rec[k] = rise(t, PIN_DC[k], tau_pin[k]) + 0.2 * lo[k]
    rec.update(over)
    return t, rec


def rec_100us(**over):
    t = np.concatenate((np.linspace(0, 200e-6, 4001), np.linspace(200e-6, 3e-3, 2801)[1:]))
    rec = {k: rise(t, LEVELS[k], TAU_100[k], T_ON_100) for k in BIAS}
    rec.update(over)
    return t, rec


PMS = {"vgm": 75.0, "vlob": 68.0, "vlot": 82.0}   # level buffers' margins (deg)


def write_loops(d, pms=PMS):
    """The deck's `print K_pm_deg K_fu_mhz > startup_loop_K.txt` files."""
    for k, pm in pms.items():
        (d / f"startup_loop_{k}.txt").write_text(
            f"{k}_pm_deg = {pm:.10e}\n{k}_fu_mhz = 3.4000000000e+00\n")


def write(d, one=None, hundred=None):
    d.mkdir(parents=True, exist_ok=True)
    write_loops(d)
    if one is not False:
        t, rec = one or rec_1us()
        write_wrdata(d / "startup_1us.dat", t, BIAS + PINS, rec)
    if hundred is not False:
        t, rec = hundred or rec_100us()
        write_wrdata(d / "startup_100us.dat", t, BIAS, rec)
    return d


def t_ready(level, tau):
    """When a pin's one-period mean settles within 1 % of its last mean (s)."""
    k = tau / T_LO * math.expm1(T_LO / tau)
    final = level * (1 - k * math.exp(-T_END / tau))
    return -tau * math.log(0.01 * final / (level * k) + math.exp(-T_END / tau))


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return write(tmp_path_factory.mktemp("startup_base"))


def test_known_settling_times(base, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, base)
    f = run_ok(startup, capsys)
    for k in BIAS:
        assert f[f"t_start_{k}_us"] == pytest.approx(TAU_BIAS[k] * math.log(100) * 1e6, rel=1e-3)
        assert f[f"{k}_v"] == pytest.approx(LEVELS[k], rel=1e-6)
    assert f["t_start_us"] == pytest.approx(3e-6 * math.log(100) * 1e6, rel=1e-3)      # VGM
    assert f["t_start_100us_us"] == pytest.approx((T_ON_100 + 5e-6 * math.log(100)) * 1e6, rel=1e-3)
    assert f["t_ready_in_ms"] == pytest.approx(t_ready(0.9, 3.2e-3) * 1e3, rel=2e-3)  # INN
    assert f["t_ready_lo_ms"] == pytest.approx(t_ready(LEVELS["vlot"], 1.2e-3) * 1e3, rel=2e-3)
    assert f["t_ready_ms"] == pytest.approx(t_ready(0.9, 3.2e-3) * 1e3, rel=2e-3)
    assert f["bias_alive"] == 1
    for k, pm in PMS.items():
        assert f[f"{k}_pm_deg"] == pytest.approx(pm)
    assert list(f)[-1] == "t_start_us"


@pytest.mark.parametrize("low", ["vgm", "vlob", "vlot"])
def test_level_buffer_margin_below_55_fails(base, tmp_path, monkeypatch, capsys, fast_load, low):
    # one buffer at 54 deg, the others well above: whichever it is, the bench fails
    link_run(tmp_path, base, skip={f"startup_loop_{k}.txt" for k in PMS})
    write_loops(tmp_path, {k: (54.0 if k == low else 80.0) for k in PMS})
    at_run(monkeypatch, tmp_path)
    run_fails(startup, capsys, low, "phase margin")


def test_missing_loop_file_fails(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"startup_loop_vlob.txt"})
    at_run(monkeypatch, tmp_path)
    run_fails(startup, capsys, "startup_loop_vlob.txt")


def test_other_order_and_a_late_overshoot(tmp_path, monkeypatch, capsys, fast_load):
    # VCMREF the slowest rise, but VLOB leaves its band last (40.08 us); LOQN the
    # slowest pin, INP slower than INN
    tb = dict(TAU_BIAS, vcmref=4e-6)
    tp = dict(TAU_PIN, inp=3.4e-3, loqn=3.6e-3)
    write(tmp_path, one=rec_1us(tb, tp, bump=True))
    at_run(monkeypatch, tmp_path)
    f = run_ok(startup, capsys)
    assert f["t_start_vlob_us"] == pytest.approx(40.08, rel=1e-4)
    assert f["t_start_vcmref_us"] == pytest.approx(4 * math.log(100), rel=1e-3)
    assert f["t_start_us"] == pytest.approx(40.08, rel=1e-4)
    assert f["t_ready_in_ms"] == pytest.approx(t_ready(0.9, 3.4e-3) * 1e3, rel=2e-3)
    assert f["t_ready_lo_ms"] == pytest.approx(t_ready(LEVELS["vlot"], 3.6e-3) * 1e3, rel=2e-3)
    assert f["t_ready_ms"] == pytest.approx(t_ready(LEVELS["vlot"], 3.6e-3) * 1e3, rel=2e-3)


def test_dead_level(base, tmp_path, monkeypatch, capsys, fast_load):
    t, rec = rec_1us()
    rec["vcmref"] = rise(t, 0.3, 2.5e-6)
    link_run(tmp_path, base, skip={"startup_1us.dat"})
    write(tmp_path, one=(t, rec), hundred=False)
    at_run(monkeypatch, tmp_path)
    run_fails(startup, capsys, "vcmref", "bias not alive")


def test_dead_level_in_the_slow_ramp(base, tmp_path, monkeypatch, capsys, fast_load):
    t, rec = rec_100us()
    rec["nb"] = rise(t, 0.2, 2e-6, T_ON_100)
    link_run(tmp_path, base, skip={"startup_100us.dat"})
    write(tmp_path, one=False, hundred=(t, rec))
    at_run(monkeypatch, tmp_path)
    run_fails(startup, capsys, "100 us ramp", "nb", "bias not alive")


def test_bias_still_moving_at_the_end(base, tmp_path, monkeypatch, capsys, fast_load):
    # VLOT with tau = 8 ms moves 0.14 % over the last 0.5 ms: no final value
    link_run(tmp_path, base, skip={"startup_1us.dat"})
    write(tmp_path, one=rec_1us(dict(TAU_BIAS, vlot=8e-3)), hundred=False)
    at_run(monkeypatch, tmp_path)
    run_fails(startup, capsys, "vlot", "too short")


def test_pin_still_moving_at_the_end(base, tmp_path, monkeypatch, capsys, fast_load):
    # INP with tau = 8 ms: its mean moves 2 % over the last 5 ms
    link_run(tmp_path, base, skip={"startup_1us.dat"})
    write(tmp_path, one=rec_1us(tau_pin=dict(TAU_PIN, inp=8e-3)), hundred=False)
    at_run(monkeypatch, tmp_path)
    run_fails(startup, capsys, "pin inp", "too short")


def test_missing_files(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"startup_100us.dat"})
    at_run(monkeypatch, tmp_path)
    run_fails(startup, capsys, "startup_100us.dat")
    (tmp_path / "startup_1us.dat").unlink()
    run_fails(startup, capsys, "startup_1us.dat")


def test_record_without_the_pins(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"startup_1us.dat"})
    t, rec = rec_1us()
    write_wrdata(tmp_path / "startup_1us.dat", t, BIAS, rec)
    at_run(monkeypatch, tmp_path)
    run_fails(startup, capsys, "startup_1us.dat", "columns")


def test_nan(base, tmp_path, monkeypatch, capsys):
    link_run(tmp_path, base, skip={"startup_100us.dat"})
    lines = (base / "startup_100us.dat").read_text().splitlines()
    f = lines[900].split()
    f[3] = "nan"
    lines[900] = " " + " ".join(f)
    (tmp_path / "startup_100us.dat").write_text("\n".join(lines) + "\n")
    at_run(monkeypatch, tmp_path)
    run_fails(startup, capsys, "startup_100us.dat", "nan")
