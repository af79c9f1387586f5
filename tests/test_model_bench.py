"""The model bench's own parts (benches/model.py): the decks it derives from
the channel and the gain bench, and the efficiency it reads from a record with
a known answer. The simulations themselves run under signoff (bench model)."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from rakz.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
mb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mb)


def test_open_channel_is_the_channel_with_three_ports_out():
    text = mb.open_channel()
    head = text.splitlines()[0].split()
    assert head[:2] == [".subckt", "rkz_model_open"]
    assert head[-3:] == ["OP", "ON", "VGM"]
    chan = (ROOT / "cells" / "rakzdemod.sp").read_text()
    body = [ln for ln in text.splitlines()[1:-1] if ln.strip()]
    for ln in body:
        assert ln in chan


def test_channel_deck_drops_listed_cells_only(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt rkz_core A B\n.ends rkz_core\n.subckt rkz_buf A B\n.ends rkz_buf\n")
    deck = mb.channel_deck(tmp_path / "header.spice", net)
    assert "cells/rkz_core.sp" not in deck and "cells/rkz_buf.sp" not in deck
    assert "cells/rkz_cmfb.sp" in deck          # not in the netlist: the deck's copy stays
    assert "cells/rakzdemod.sp" in deck and "benches/board.sp" in deck
    assert "$ROOT" not in deck
    assert "wrdata gain.dat" in deck


def test_model_deck_puts_the_model_in_the_channels_place(tmp_path):
    deck = mb.model_deck(tmp_path / "model.card", 1.62)
    lines = deck.splitlines()
    inst = [ln for ln in lines if ln.lower().startswith("nxdut")]
    assert inst == ["Nxdut vdd 0 inp inn loip loin loqp loqn outp outn rkzm"]
    assert ".param vdd=1.62" in lines
    assert not any(ln.lower().startswith("xdut") for ln in lines)
    tran = [ln for ln in lines if ln.startswith("tran ")]
    gain_tran = [ln.strip() for ln in (ROOT / "benches" / "gain.sp").read_text().splitlines()
                 if ln.strip().startswith("tran ")]
    assert tran == gain_tran                      # the gain bench's own record


def write_eta(d, i_diff, v_if, a_lo, n_if=1):
    t = np.arange(0, mb.ETA_T1 + 1e-12, 25e-9)
    cols = [2 * i_diff * np.sin(2 * np.pi * 101e3 * t),       # i_p - i_n
            v_if * np.sin(2 * np.pi * 1e3 * n_if * t),
            a_lo * np.sin(2 * np.pi * 50e3 * t),
            a_lo * np.cos(2 * np.pi * 50e3 * t)]
    data = np.column_stack([x for c in cols for x in (t, c)])
    d.mkdir(parents=True, exist_ok=True)
    np.savetxt(d / "eta.dat", data, fmt="%.10e")


def test_eta_figures_known(tmp_path):
    reff, ceff = 144e3, 80e-12
    z = abs(1 / (1 / reff + 2j * math.pi * 1e3 * ceff))
    v_if = 0.88 * 2 / math.pi * 0.3e-6 * z
    write_eta(tmp_path, 0.3e-6, v_if, 0.4)
    eta, a_i, a_q, i_in = mb.eta_figures(tmp_path, reff, ceff)
    assert eta == pytest.approx(0.88, rel=1e-3)
    assert i_in == pytest.approx(0.3e-6, rel=1e-3)
    assert a_i == pytest.approx(0.4, rel=1e-3) and a_q == pytest.approx(0.4, rel=1e-3)


def test_eta_figures_no_if_at_1khz(tmp_path):
    # an output at 2 kHz (a wrong mixing product) leaves no IF at 1 kHz: eta is
    # then too small for any tanh width and the bench refuses it downstream
    write_eta(tmp_path, 0.3e-6, 0.02, 0.4, n_if=2)
    eta, *_ = mb.eta_figures(tmp_path, 144e3, 80e-12)
    assert eta < 1e-6
    with pytest.raises(MeasureError):
        mb.mdl.width_for_eta(eta if eta > 0 else 1e-12, 0.4, 0.4)


def test_eta_figures_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        mb.eta_figures(tmp_path, 144e3, 80e-12)
    write_eta(tmp_path, 0.3e-6, 0.02, 0.4)
    text = (tmp_path / "eta.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "eta.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        mb.eta_figures(tmp_path, 144e3, 80e-12)


def test_eta_figures_no_carrier(tmp_path):
    write_eta(tmp_path, 0.0, 0.02, 0.4)
    with pytest.raises(MeasureError, match="carrier is missing"):
        mb.eta_figures(tmp_path, 144e3, 80e-12)


def test_bench_refuses_to_run_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        mb.run(tmp_path / "none.osdi")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        mb.run(tmp_path / "none.osdi")
