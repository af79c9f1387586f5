#!/usr/bin/env python3
"""Long records and sweeps of the Verilog-A model (model/rakzdemod.va) on the
test board, outside CI. Each subcommand runs ngspice (one thread a run, at most
two runs at once), measures, prints its figures, and writes a record
(docs/records/NAME.csv, `#` header lines first) and a plot (docs/plots/NAME.png).

    respiration  benches/respiration.sp: R_e (60 ohm) moving 0.5 ohm at 0.25 Hz and
                 0.05 ohm at 1.25 Hz over 8 s; both components recovered from the
                 output (coherent DFT over whole periods, projected on R_e's own
                 record) against what the demod bench's step on the same model
                 predicts, and against the model's own parameters
    linearity    conversion gain (101 kHz at the pins to the 1 kHz IF) against the
                 pins' amplitude, the board's generator driving them, past the
                 1 dB point; beside it the transistor points of the signoff runs
                 of tools/longrec/linearity_ss.sp (extracted channel)
    carrier      conversion gain against carrier frequency, IF = |f_c - 100 kHz|,
                 and near 300 kHz also the product with the commutation's third
                 harmonic, IF = |f_c - 300 kHz|
    lo           conversion gain against LO amplitude per pin; self-mixing
                 rejection (the leak bench's definition) against the LO
                 generators' second harmonic

The card (`.model rkzm rakzdemod_va ...`) is --card, by default
build/model/card_<corner>.sp (`make model CORNER=...`); a missing card fails.
--card defaults runs the model's own defaults, and the record says so.
The model is compiled from model/rakzdemod.va by OpenVAF into the run folder.

    python3 tools/longrec/longrec.py respiration [--corner tt] [--card PATH|defaults]
    python3 tools/longrec/longrec.py respiration --post-only   # measure an existing run
    python3 tools/longrec/longrec.py linearity --corner ss --transistors build/longrec/lin_ss
    python3 tools/longrec/longrec.py carrier | lo [--corner tt]
"""

import argparse
import datetime
import hashlib
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import lrmeasure as L  # noqa: E402
from rakz import benchio, measure as m, records, spicerun  # noqa: E402
from rakz.measure import MeasureError  # noqa: E402

VA = ROOT / "model" / "rakzdemod.va"
SWEEP_DECK = HERE / "sweep.sp"
RESP_DECK = ROOT / "benches" / "respiration.sp"
RECORDS = ROOT / "docs" / "records"
PLOTS = ROOT / "docs" / "plots"
T0, T1 = 0.5e-3, 2.5e-3          # sweep runs: written over 0.49..2.5 ms, read over 0.5..2.5 ms
STEP = "40n"                     # sweep runs' fixed step (<= period/64 at 310 kHz)
STEP2 = "32n"                    # the same run at another step: the leak floor (repeatability)
N_SWEEP = round(2.5e-3 / 40e-9)  # steps of a sweep run
MAX_JOBS = 2
MODEL_NOTE = ("source: model (model/rakzdemod.va, module rakzdemod_va, Verilog-A compiled by "
              "OpenVAF): a behavioural channel; not the schematic, not the extracted layout")

# respiration (benches/respiration.sp)
RESP = {"re": 60.0, "amps": (0.5, 0.05), "freqs": (0.25, 1.25), "t0": 0.05, "t1": 8.05,
        "step": 100e-9, "step_lo": 59.5, "step_hi": 60.5, "s0": 40e-3, "s1": 42e-3}
# the step count of the record: its length over the fixed step
RESP_STEPS = round(RESP["t1"] / RESP["step"])


# ---------------------------------------------------------------- set-up

class Setup:
    """Where a subcommand runs, the compiled model, the card and what a record
    says about them."""

    def __init__(self, name, corner, card, out, argv):
        self.name, self.corner = name, corner
        self.out = Path(out)
        self.argv = argv
        self.defaults = L.va_defaults(VA)
        if card == "defaults":
            self.card_path = None
            self.card = {}
        else:
            p = Path(card) if card else ROOT / "build" / "model" / f"card_{corner}.sp"
            if not p.is_file():
                raise MeasureError(f"card {p} does not exist (make model CORNER={corner}); "
                                   "--card defaults runs the model's own defaults")
            self.card_path = p
            self.card = L.read_card(p, self.defaults)
        self.params = L.model_params(self.card, self.defaults)
        self.sha = hashlib.sha256(VA.read_bytes()).hexdigest()[:16]

    def prepare(self, clean=True):
        if clean:
            shutil.rmtree(self.out, ignore_errors=True)
        self.out.mkdir(parents=True, exist_ok=True)
        self.osdi = self.out / "rakzdemod.osdi"
        if clean or not self.osdi.is_file():
            p = subprocess.run(["openvaf", str(VA), "-o", str(self.osdi)], capture_output=True, text=True)
            if p.returncode != 0 or not self.osdi.is_file():
                raise MeasureError(f"openvaf failed on {VA}: {p.stdout[-400:]} {p.stderr[-400:]}")
        self.card_file = self.out / "card.sp"
        if self.card_path is None:
            self.card_file.write_text("* the model's defaults: no parameter given\n"
                                      f".model {L.CARD_NAME} {L.MODULE}\n")
        else:
            shutil.copyfile(self.card_path, self.card_file)

    def header(self, title, notes=()):
        rel = lambda p: os.path.relpath(p, ROOT)  # noqa: E731
        default = ROOT / "build" / "model" / f"card_{self.corner}.sp"
        how = (f"written by make model CORNER={self.corner}" if self.card_path
               and self.card_path.resolve() == default.resolve() else "given by --card")
        card = (f"{rel(self.card_path)} ({how}): {L.card_line(self.card)}"
                if self.card_path
                else f"none: the model's defaults (build/model/card_{self.corner}.sp was not there); "
                     "parameters " + L.card_line(self.params))
        args = " ".join(shlex.quote(a) for a in self.argv)
        if "--post-only" in self.argv:
            command = (f"make {self.name} (the run, in {rel(self.out)}); measured again from that run folder "
                       f"by python3 tools/longrec/longrec.py {args}")
        else:
            command = f"make {self.name} (python3 tools/longrec/longrec.py {args}; run folder {rel(self.out)})"
        meta = [("command", command),
                ("date", datetime.date.today().isoformat()),
                ("source", f"{MODEL_NOTE.removeprefix('source: ')}; model/rakzdemod.va sha256 {self.sha}"),
                ("corner", self.corner)]
        return meta, [title, f"card: {card}", "generated by tools/longrec/longrec.py; do not edit by hand",
                      *notes]


def ngspice(deck, folder, env_extra, setup):
    """Run one ngspice deck in folder (its working directory); log in run.log.
    Raises MeasureError on a non-zero exit or an error line in the log."""
    log, _ = spicerun.run(deck, folder, dict(ROOT=ROOT, LR_OSDI=setup.osdi.resolve(),
                                             LR_CARD=setup.card_file.resolve(), **env_extra))
    return log


# ---------------------------------------------------------------- sweep runs

SWEEP_VARS = ("exa", "exf", "ga", "gf", "loa", "lif", "lqh", "cci", "ccq", "h2", "h2deg", "h2n")
SWEEP_BASE = {"exa": 50e-6, "exf": 101e3, "ga": 0.0, "gf": 101e3, "loa": 0.2, "lif": 50e3,
              "lqh": 0, "cci": 0.0, "ccq": 0.0, "h2": 0.0, "h2deg": 0.0, "h2n": 1}
VECS = ["vin", "vout", "loi", "loq", "lop", "lqp"]


def sweep_run(setup, key, step=STEP, tstop="2.5m", keep=False, **over):
    """One run of tools/longrec/sweep.sp with SWEEP_BASE changed by `over`; its
    record {t, vin, vout, loi, loq, lop, lqp} over 0.49..2.5 ms. The run's .dat is
    deleted once read unless keep."""
    bad = set(over) - set(SWEEP_VARS)
    if bad:
        raise MeasureError(f"unknown sweep parameters {sorted(bad)}")
    par = dict(SWEEP_BASE, **over)
    folder = setup.out / key
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "params.sp").write_text(".param " + " ".join(f"{k}={par[k]!r}" for k in SWEEP_VARS) + "\n")
    log = ngspice(SWEEP_DECK, folder, {"LR_PARAMS": str((folder / "params.sp").resolve()),
                                       "LR_STEP": step, "LR_TSTOP": tstop}, setup)
    n_exp = round(L.spice_number(tstop) / L.spice_number(step))
    L.timepoints(log, n_exp, rel=2e-3)
    rec = m.load_wrdata(folder / "run.dat", VECS)
    if not keep:
        (folder / "run.dat").unlink()
    rec["par"] = par
    lo_check(rec, par)
    return rec


def lo_check(rec, par):
    """Design review R2 on a sweep run: no DC on a running LO pair's differential."""
    z = np.zeros_like(rec["t"])
    m.lo_mean_ok(rec["t"], rec["loi"], z, par["loa"], T0, T1)
    if not par["lqh"]:
        m.lo_mean_ok(rec["t"], rec["loq"], z, par["loa"], T0, T1)


def run_many(setup, jobs):
    """Run {key: kwargs} jobs, at most MAX_JOBS at once; {key: record}. Any
    failure raises once every started run has ended."""
    n = max(1, min(MAX_JOBS, setup.jobs))
    with ThreadPoolExecutor(max_workers=n) as ex:
        fut = {k: ex.submit(sweep_run, setup, k, **kw) for k, kw in jobs.items()}
        return {k: f.result() for k, f in fut.items()}


# ---------------------------------------------------------------- records and plots

def write_csv(path, header, cols, rows):
    """A record (rakz/records.py): header = (meta, notes) from Setup.header, the
    column names and the rows; floats written to 6 significant digits."""
    def cell(v):
        if isinstance(v, float):
            if not math.isfinite(v):
                raise MeasureError(f"{path}: a NaN or inf in a record")
            return f"{v:.6g}"
        return v
    meta, notes = header
    try:
        records.write(path, meta, cols, [[cell(v) for v in r] for r in rows], notes)
    except records.RecordError as e:
        raise MeasureError(str(e)) from None
    print(f"wrote {os.path.relpath(path, ROOT)}")


def figure(nrows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(nrows, 1, figsize=(8, 5), dpi=100, squeeze=False)
    return plt, fig, [a[0] for a in ax]


def save_png(plt, fig, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    kb = Path(path).stat().st_size / 1024
    if kb > 150:
        raise MeasureError(f"{path}: {kb:.0f} kB, over 150 kB")
    print(f"wrote {os.path.relpath(path, ROOT)} ({kb:.0f} kB)")


# ---------------------------------------------------------------- respiration

def step_point(folder, name, vw):
    """One held-R_e run of benches/respiration.sp: the signed in-phase and
    quadrature input at 100 kHz (V), the output DC (V) and the in-phase
    fundamental of the model's commutation at the run's LO pins."""
    rec = m.load_wrdata(folder / name, ["vin", "vout", "loi", "loq"])
    t, s0, s1 = rec["t"], RESP["s0"], RESP["s1"]
    z = np.zeros_like(t)
    m.lo_mean_ok(t, rec["loi"], z, 0.2, s0, s1)
    m.lo_mean_ok(t, rec["loq"], z, 0.2, s0, s1)
    i, q = m.inphase(t, rec["vin"], rec["loi"], rec["loq"], 100e3, s0, s1)
    dc = m.mean_over(t, rec["vout"], s0, s1, 20e-6)
    c1, _ = m.inphase(t, L.commutation(rec["loi"], rec["loq"], vw), rec["loi"], rec["loq"], 100e3, s0, s1)
    return i, q, dc, c1


def respiration_measure(folder, params):
    """Figures of a respiration run folder (step_{59.5,60.5}_{100n,25n}.dat,
    record.dat, run.log): the step's prediction at the record's step (100 ns),
    the same step at 25 ns and what the model's parameters make of it, each
    component measured, and the record for the plot."""
    folder = Path(folder)
    dre = RESP["step_hi"] - RESP["step_lo"]
    f = {}
    for tag in ("100n", "25n"):
        lo = step_point(folder, f"step_{RESP['step_lo']:g}_{tag}.dat", params["VW"])
        hi = step_point(folder, f"step_{RESP['step_hi']:g}_{tag}.dat", params["VW"])
        di, dq, dout = hi[0] - lo[0], hi[1] - lo[1], hi[2] - lo[2]
        if abs(di) < 1e-7:
            raise MeasureError(f"in-phase input step {di:.3g} V at {tag}: the R_e step did not reach the pins")
        sfx = "" if tag == "100n" else "_25n"
        f.update({f"dvin_i_uv_per_ohm{sfx}": di / dre * 1e6, f"dvin_q_uv_per_ohm{sfx}": dq / dre * 1e6,
                  f"dvout_uv_per_ohm{sfx}": dout / dre * 1e6, f"gain_vv_step{sfx}": dout / di,
                  f"vin_i_mv{sfx}": 0.5 * (lo[0] + hi[0]) * 1e3, f"vin_q_mv{sfx}": 0.5 * (lo[1] + hi[1]) * 1e3,
                  f"commutation_s1{sfx}": 0.5 * (lo[3] + hi[3])})
    # what the 100 ns step costs the demodulated DC step, against 25 ns
    f["step_cost_pct"] = (f["dvout_uv_per_ohm"] / f["dvout_uv_per_ohm_25n"] - 1) * 100
    f["gain_vv_params"] = L.demod_gain_params(params, f["commutation_s1_25n"])
    try:
        log = (folder / "run.log").read_text()
    except OSError as e:
        raise MeasureError(f"{folder}/run.log: {e}") from None
    f["record_steps"], f["record_rejected"] = L.timepoints(log, RESP_STEPS)
    rec = m.load_wrdata(folder / "record.dat", ["fo", "fr"])
    t, t0, t1 = rec["t"], RESP["t0"], RESP["t1"]
    f["vout_dc_mv"] = m.mean_over(t, rec["fo"], t0, t1, 1 / RESP["freqs"][0]) * 1e3
    f["re_mean_ohm"] = m.mean_over(t, rec["fr"], t0, t1, 1 / RESP["freqs"][0])
    if abs(f["re_mean_ohm"] - RESP["re"]) > 1e-3:
        raise MeasureError(f"R_e's mean {f['re_mean_ohm']:.6g} ohm is not {RESP['re']} ohm")
    comps = []
    for name, a_nom, fr in zip(("breathing", "heart"), RESP["amps"], RESP["freqs"]):
        a_re, o_i, o_q = L.tone_on(t, rec["fo"], rec["fr"], fr, t0, t1, ref_min=0.5 * a_nom)
        # R_e's record passed the same low-pass as the output: within 0.1 % of the
        # nominal amplitude at these rates, and the ratio carries no trace of it
        if abs(a_re / a_nom - 1) > 1e-3:
            raise MeasureError(f"{name}: R_e moves {a_re:.5g} ohm at {fr} Hz, not {a_nom} ohm")
        sens = o_i / a_re                              # V/ohm, signed
        c = {"component": name, "f_hz": fr, "re_ohm": a_nom, "re_rec_ohm": a_re,
             "meas_uv": sens * a_nom * 1e6, "quad_uv": o_q / a_re * a_nom * 1e6,
             "pred_step_uv": f["dvout_uv_per_ohm"] * a_nom,
             "pred_params_uv": f["gain_vv_params"] * f["dvin_i_uv_per_ohm_25n"] * a_nom}
        c["ratio_step"] = c["meas_uv"] / c["pred_step_uv"]
        c["ratio_params"] = c["meas_uv"] / c["pred_params_uv"]
        comps.append(c)
    # the breathing's second harmonic (R_e to the pins is not exactly linear), for the record
    f["h2_breathing_uv"] = abs(m.dft(t, rec["fo"], 2 * RESP["freqs"][0], t0, t1)) * 1e6
    return f, comps, rec


def cmd_respiration(a, setup):
    folder = setup.out
    if not a.post_only:
        setup.prepare()
        print(f"running {os.path.relpath(RESP_DECK, ROOT)} in {os.path.relpath(folder, ROOT)} "
              f"({RESP_STEPS} steps; about half an hour)", flush=True)
        ngspice(RESP_DECK, folder, {}, setup)
    elif not (folder / "card.sp").is_file():
        raise MeasureError(f"{folder}: no run to measure")
    else:
        used = L.read_card(folder / "card.sp", setup.defaults)
        if used != setup.card:
            raise MeasureError(f"{folder} was run with another card than {setup.card_path or 'defaults'}")
    f, comps, rec = respiration_measure(folder, setup.params)
    for k, v in f.items():
        benchio.emit(k, v)
    for c in comps:
        for k in ("meas_uv", "quad_uv", "pred_step_uv", "pred_params_uv", "ratio_step", "ratio_params"):
            benchio.emit(f"{c['component']}_{k}", c[k])
    notes = [
        "bench: benches/respiration.sp on tools/longrec/board_lr.sp (rkz_board's network; R_e = 60 ohm "
        "+ 0.5 ohm sin(2 pi 0.25 Hz t) + 0.05 ohm sin(2 pi 1.25 Hz t)); excitation 50 uA peak at "
        "100 kHz in phase with the commutation; LO 0.2 V peak a pin at 50 kHz",
        f"record: 8 s (0.05 to 8.05 s), fixed step 100 ns, {f['record_steps']} steps accepted, "
        f"{f['record_rejected']} rejected; output differential and R_e each through the same "
        "two-pole 100 Hz low-pass, sampled every 1 ms",
        "measured: each component of the output by a coherent DFT over the 8 s (whole periods), "
        "projected on R_e's own component at that frequency (signed: positive moves with R_e)",
        f"predicted (step): the demod bench's step on the same model and board at the record's 100 ns "
        f"step, R_e held at 59.5 and 60.5 ohm, read over 40 to 42 ms: output DC step "
        f"{f['dvout_uv_per_ohm']:.5g} uV/ohm, in-phase input step {f['dvin_i_uv_per_ohm']:.5g} uV/ohm "
        f"(quadrature {f['dvin_q_uv_per_ohm']:.4g}), demodulation gain {f['gain_vv_step']:.5g} V/V",
        f"predicted (params): the model's parameters, GM*REFF*ABUF*s1/2*1M/(1M+ROUT) = "
        f"{f['gain_vv_params']:.5g} V/V (s1 = {f['commutation_s1_25n']:.5g}, the in-phase fundamental of "
        "tanh(LOI/VW)*tanh(LOQ/VW) at the run's LO pins), times the in-phase input step of the same "
        f"step run at 25 ns ({f['dvin_i_uv_per_ohm_25n']:.5g} uV/ohm), whose own demodulation gain is "
        f"{f['gain_vv_step_25n']:.5g} V/V; the 100 ns step moves the output DC step by "
        f"{f['step_cost_pct']:+.3f} % against 25 ns",
        f"output DC at 60 ohm: {f['vout_dc_mv']:.5g} mV; the breathing's 0.5 Hz harmonic at the output: "
        f"{f['h2_breathing_uv']:.3g} uV",
        "columns: amplitudes in ohm and uV peak at the outputs (differential)"]
    cols = ["component", "f_hz", "re_ohm", "re_record_ohm", "out_meas_uv", "out_quad_uv",
            "out_pred_step_uv", "out_pred_params_uv", "meas_over_pred_step", "meas_over_pred_params"]
    rows = [[c["component"], c["f_hz"], c["re_ohm"], c["re_rec_ohm"], c["meas_uv"], c["quad_uv"],
             c["pred_step_uv"], c["pred_params_uv"], c["ratio_step"], c["ratio_params"]] for c in comps]
    write_csv(a.record or RECORDS / "respiration.csv",
              setup.header("respiration: R_e moving as breathing and heart beat, model channel", notes),
              cols, rows)
    plot_respiration(a.plot or PLOTS / "respiration.png", rec, comps, f, setup)


def plot_respiration(path, rec, comps, f, setup):
    t, t0, t1 = rec["t"], RESP["t0"], RESP["t1"]
    w = (t >= t0 - 1e-9) & (t <= t1 + 1e-9)
    tt, vo, re_ = t[w], rec["fo"][w], rec["fr"][w]
    dc = f["vout_dc_mv"] * 1e-3
    # the output's 0.25 Hz component (its DFT over the record), removed to show the heart beat
    b = comps[0]
    fb = RESP["freqs"][0]
    breath = (m.dft(t, rec["fo"], fb, t0, t1) * np.exp(2j * math.pi * fb * tt)).real
    plt, fig, (ax1, ax2) = figure(2)
    ax1.plot(tt, (vo - dc) * 1e6, lw=1, color="C0", label="output - DC (model)")
    ax1.set_ylabel("uV")
    axr = ax1.twinx()
    axr.plot(tt, re_, lw=0.8, ls="--", color="k", label="R_e (right axis)")
    axr.set_ylabel("R_e, ohm")
    axr.legend(loc="upper right", fontsize=8)
    ax1.set_title(f"Respiration record, model at {setup.corner}: output DC {f['vout_dc_mv']:.3f} mV; "
                  f"breathing {b['meas_uv']:.1f} uV (pred. {b['pred_step_uv']:.1f})", fontsize=9)
    ax1.legend(loc="upper left", fontsize=8)
    h = comps[1]
    ax2.plot(tt, (vo - dc - breath) * 1e6, lw=1, color="C0", label="output - DC - its 0.25 Hz part")
    ax2.plot(tt, h["meas_uv"] * np.sin(2 * math.pi * h["f_hz"] * tt), lw=0.8, ls="--", color="k",
             label=f"heart {h['meas_uv']:.2f} uV (pred. {h['pred_step_uv']:.2f})")
    ax2.set_xlabel("time, s")
    ax2.set_ylabel("uV")
    ax2.legend(loc="upper right", fontsize=8)
    save_png(plt, fig, path)


# ---------------------------------------------------------------- linearity

LIN_GEN_MV = (3, 7, 15, 29, 44, 58, 73, 87, 102, 116, 145, 174, 218, 290, 360, 435, 580, 725, 870, 1160)


def transistor_points(folder):
    """The transistor runs of tools/longrec/linearity_ss.sp (signoff sim ...
    --at ga=...): [(ga_mv, vin_mv, gain_db, idd_ua, corner line)] sorted by
    amplitude. Raises MeasureError on no run, a run without its figures, or a
    run at another corner than its siblings."""
    base = Path(folder) / "spec" / "linearity"
    runs = sorted(base.glob("*_ga_*")) if base.is_dir() else []
    if not runs:
        raise MeasureError(f"{base}: no transistor run (make linearity runs them)")
    out, heads = [], set()
    for r in runs:
        g = re.fullmatch(r"(\w+?)_ga_(\S+)", r.name)
        if not g:
            raise MeasureError(f"{r}: not a run folder of --at ga=")
        fig = benchio.read_print(r / "post.log", ["vin_mv", "gain_db", "idd_ua"])
        try:
            head = (r / "run.sp").read_text().splitlines()[0]
        except (OSError, IndexError):
            raise MeasureError(f"{r}/run.sp: missing") from None
        heads.add(head)
        out.append((L.spice_number(g.group(2)) * 1e3, fig["vin_mv"], fig["gain_db"], fig["idd_ua"], head))
    if len(heads) != 1:
        raise MeasureError(f"{base}: runs at different corners: {sorted(heads)}")
    return sorted(out, key=lambda x: x[1])


def netlist_line(folder):
    """Which blocks a signoff run simulated from layout and which from schematic
    (the folder's netlists/)."""
    d = Path(folder) / "netlists"
    if not d.is_dir():
        raise MeasureError(f"{d}: missing, so the runs' source is unknown")
    names = sorted(p.name for p in d.iterdir())
    ext = [n.split(".")[0] for n in names if not n.endswith(".schematic.spice")]
    sch = [n.split(".")[0] for n in names if n.endswith(".schematic.spice")]
    return f"{', '.join(ext)} extracted; {', '.join(sch)} schematic"


def cmd_linearity(a, setup):
    setup.prepare()
    tr = None
    if not a.no_transistors:
        tr = transistor_points(a.transistors)
        src = netlist_line(a.transistors)
    jobs = {f"ga_{g}m": {"exa": 0.0, "ga": g * 1e-3} for g in LIN_GEN_MV}
    recs = run_many(setup, jobs)
    pts = []
    for g in LIN_GEN_MV:
        r = recs[f"ga_{g}m"]
        gain, vin, _ = L.conv_gain(r["t"], r["vin"], r["vout"], 101e3, 1e3, T0, T1)
        pts.append((float(g), vin * 1e3, 20 * math.log10(gain)))
    pts.sort(key=lambda x: x[1])
    p1 = m.p1db([p[1] for p in pts], [p[2] for p in pts])
    benchio.emit("model_gain_small_db", pts[0][2])
    benchio.emit("model_p1db_mv", p1)
    rows = [["model", setup.corner, g, v, d, d - pts[0][2]] for g, v, d in pts]
    notes = ["bench: tools/longrec/sweep.sp (model) and tools/longrec/linearity_ss.sp (transistors): "
             "the gain bench's conversion gain, 101 kHz at the pins to the 1 kHz IF at the outputs over "
             "0.5 to 2.5 ms, the board's generator (10 ohm legs at the sensed segment) driving the pins, "
             "excitation off",
             f"model: 1 dB compression at {p1:.4g} mV peak differential at the pins (interpolated; gain "
             f"referred to its smallest amplitude, {pts[0][1]:.3g} mV)"]
    tp1 = None
    if tr:
        tr_pts = [(g, v, d) for g, v, d, _, _ in tr]
        try:
            tp1 = m.p1db([p[1] for p in tr_pts], [p[2] for p in tr_pts])
            tp1_txt = f"{tp1:.4g} mV (interpolated between these points)"
            benchio.emit("transistors_p1db_mv", tp1)
        except MeasureError as e:
            tp1_txt = f"not reached by these points ({e})"
        benchio.emit("transistors_gain_small_db", tr_pts[0][2])
        notes += [f"transistors: {tr[0][4].lstrip('* ')}; {src}; command: signoff sim "
                  f"tools/longrec/longrec.toml linearity --corner ss --at ga={','.join(f'{x[0]:g}m' for x in tr)} "
                  "-j 2 --out "
                  f"{os.path.relpath(Path(a.transistors).resolve(), ROOT)}; their 1 dB point {tp1_txt}; "
                  f"supply current {min(x[3] for x in tr):.4g} to {max(x[3] for x in tr):.4g} uA"]
        rows += [["extracted", "ss", g, v, d, d - tr_pts[0][2]] for g, v, d in tr_pts]
    else:
        notes.append("transistors: not run (--no-transistors)")
    notes.append("columns: generator amplitude and pin amplitude in mV peak differential, gain in dB, "
                 "gain less that at the source's smallest amplitude in dB")
    write_csv(a.record or RECORDS / "linearity.csv",
              setup.header(f"linearity: conversion gain against input amplitude, model at {setup.corner}",
                           notes),
              ["source", "corner", "gen_mv", "vin_mv", "gain_db", "drop_db"], rows)
    plt, fig, (ax,) = figure(1)
    ax.semilogx([p[1] for p in pts], [p[2] for p in pts], "o-", ms=4, label=f"model ({setup.corner} card)")
    ax.axvline(p1, color="C0", ls=":", lw=1)
    if tr:
        ax.semilogx([p[1] for p in tr_pts], [p[2] for p in tr_pts], "s", ms=7, color="C3",
                    label="transistors, extracted core, ss")
        if tp1:
            ax.axvline(tp1, color="C3", ls=":", lw=1)
    ax.axhline(pts[0][2] - 1, color="gray", ls="--", lw=0.8, label="model's small-signal gain - 1 dB")
    ticks = [2, 5, 10, 20, 50, 100, 200, 400]
    ax.set_xticks(ticks)
    ax.set_xticklabels([str(x) for x in ticks])
    ax.minorticks_off()
    ax.set_xlabel("input amplitude at the pins, mV peak differential")
    ax.set_ylabel("conversion gain 101 kHz -> 1 kHz, dB")
    ax.set_title(f"Linearity: model P1dB {p1:.1f} mV" + (f", transistors {tp1:.1f} mV" if tp1 else ""),
                 fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    save_png(plt, fig, a.plot or PLOTS / "linearity.png")


# ---------------------------------------------------------------- carrier

CAR_FINE_KHZ = [f for f in range(80, 121) if f != 100]
CAR_COARSE_KHZ = [130, 150, 170, 190, 210, 230, 250, 270, 280, 290, 295, 299, 301, 305, 310]
H3_SPAN_KHZ = 20      # the third-harmonic product is read where |f_c - 300 kHz| <= this


def cmd_carrier(a, setup):
    setup.prepare()
    freqs = CAR_FINE_KHZ + CAR_COARSE_KHZ
    recs = run_many(setup, {f"fc_{f}k": {"exf": f * 1e3} for f in freqs})
    rows, ref = [], None
    for f in freqs:
        r = recs[f"fc_{f}k"]
        f_if = abs(f - 100) * 1e3
        g, vin, _ = L.conv_gain(r["t"], r["vin"], r["vout"], f * 1e3, f_if, T0, T1)
        g3 = ""
        if abs(f - 300) <= H3_SPAN_KHZ:
            g3v, _, _ = L.conv_gain(r["t"], r["vin"], r["vout"], f * 1e3, abs(f - 300) * 1e3, T0, T1)
            g3 = 20 * math.log10(g3v)
        rows.append([float(f), f_if / 1e3, vin * 1e3, 20 * math.log10(g), g3])
        if f == 101:
            ref = 20 * math.log10(g)
    if ref is None:
        raise MeasureError("no 101 kHz point")
    benchio.emit("gain_101k_db", ref)
    fine = [r for r in rows if 80 <= r[0] <= 120]
    benchio.emit("fine_min_db", min(r[3] for r in fine))
    benchio.emit("fine_max_db", max(r[3] for r in fine))
    # the IF bandwidth: where the gain above 100 kHz first falls 3 dB below that at 101 kHz
    up = [r for r in fine if r[0] > 100]
    bw = None
    for r0_, r1_ in zip(up, up[1:]):
        if r0_[3] > ref - 3 >= r1_[3]:
            bw = r0_[1] + (ref - 3 - r0_[3]) * (r1_[1] - r0_[1]) / (r1_[3] - r0_[3])
            break
    if bw is None:
        raise MeasureError("the gain does not fall 3 dB within 120 kHz")
    benchio.emit("if_bw_3db_khz", bw)
    h3 = [r for r in rows if r[4] != ""]
    for r in h3:
        if r[0] in (299.0, 301.0):
            benchio.emit(f"h3_{int(r[0])}k_db", r[4])
    notes = ["bench: tools/longrec/sweep.sp: excitation driver (50 uA peak) at the carrier f_c, LO 0.2 V "
             "peak a pin at 50 kHz (commutation at 100 kHz, odd harmonics only: 300 kHz next); each run "
             "2.5 ms at 40 ns fixed, read over 0.5 to 2.5 ms",
             "gain_db: |output at IF = |f_c - 100 kHz|| / |pins at f_c| (the gain bench's definition at "
             "other carriers); h3_gain_db: the same with IF = |f_c - 300 kHz|, the product with the "
             f"commutation's third harmonic, where that IF is within {H3_SPAN_KHZ} kHz",
             f"gain at 101 kHz: {ref:.4g} dB; 3 dB below it at an IF of {bw:.3g} kHz (carrier "
             f"{100 + bw:.4g} kHz, interpolated)",
             "columns: frequencies in kHz, pin amplitude in mV peak differential, gains in dB"]
    write_csv(a.record or RECORDS / "carrier.csv",
              setup.header(f"carrier: conversion gain against carrier frequency, model at {setup.corner}",
                           notes),
              ["f_carrier_khz", "f_if_khz", "vin_mv", "gain_db", "h3_gain_db"], rows)
    plt, fig, (ax1, ax2) = figure(2)
    ax1.plot([r[0] for r in fine], [r[3] for r in fine], "o-", ms=3)
    ax1.set_ylabel("gain, dB")
    ax1.set_title(f"Conversion gain against carrier, model at {setup.corner}: IF = |f_c - 100 kHz|; "
                  f"3 dB IF bandwidth {bw:.3g} kHz", fontsize=10)
    ax1.grid(True, alpha=0.3)
    ax2.plot([r[0] for r in rows], [r[3] for r in rows], "o-", ms=3, label="IF = |f_c - 100 kHz|")
    ax2.plot([r[0] for r in h3], [r[4] for r in h3], "s", ms=4, color="C3",
             label="IF = |f_c - 300 kHz| (third harmonic)")
    ax2.set_xlabel("carrier frequency, kHz")
    ax2.set_ylabel("gain, dB")
    ax2.grid(True, alpha=0.3)
    ax2.legend(fontsize=8)
    save_png(plt, fig, a.plot or PLOTS / "carrier.png")


# ---------------------------------------------------------------- LO amplitude and harmonic

LO_AMPS = (0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.35, 0.4)
H2_PCT = (0.25, 0.5, 1.0, 2.0, 3.0, 5.0)
H2_MODES = (("pair", 1), ("p_only", 0))
H2_DEG = (0.0, 45.0, 90.0, 135.0)   # 180 deg and on repeat these with the offset's sign turned
C_LEAK = 0.5e-12
# the leak bench's runs: excitation (A), leak from LOIP / LOQP (F), LOI frequency, LOQ held, step
LEAK_RUNS = {
    "s_gain": (50e-6, 0, 0, 50e3, 0, STEP), "s_floor": (0, 0, 0, 50e3, 0, STEP),
    "s_floor2": (0, 0, 0, 50e3, 0, STEP2), "s_loi": (0, C_LEAK, 0, 50e3, 0, STEP),
    "s_loq": (0, 0, C_LEAK, 50e3, 0, STEP),
    "g_gain": (50e-6, 0, 0, 100e3, 1, STEP), "g_floor": (0, 0, 0, 100e3, 1, STEP),
    "g_floor2": (0, 0, 0, 100e3, 1, STEP2), "g_loi": (0, C_LEAK, 0, 100e3, 1, STEP)}


def _board_value(name):
    """The value of element `name` (e.g. Resp) of this sweep's board, board_lr.sp."""
    for ln in (HERE / "board_lr.sp").read_text().splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0] == name:
            return L.spice_number(f[3])
    raise MeasureError(f"board_lr.sp: no value for {name}")


def expected_injection(v_lo, f):
    """LO line at INP on this sweep's board: v_lo through the 0.5 pF leak into the
    sense line (its 1 nF in series with the electrode, R || C), values read from
    board_lr.sp. (The leak bench itself takes its line from its deck's .ac.)"""
    w = 2 * math.pi * f
    z_el = 1 / (1 / _board_value("Resp") + 1j * w * _board_value("Cesp"))
    z_line = 1 / (1j * w * _board_value("Ccp")) + z_el
    return abs(v_lo * z_line / (z_line + 1 / (1j * w * C_LEAK)))


def leak_figures(r, expected_injection):
    """The leak bench's rejection (benches/leak.py) from one setting's runs r
    (keys of LEAK_RUNS, each a sweep record): each offset input-referred by its
    mode's own 1 kHz-IF gain, taken over the same mode's no-leak run; the
    floor as the no-leak run's repeatability at another step, worst of the two
    modes; each leak run's injection at INP within a factor of 2 of 0.5 pF's.
    Returns a dict of figures (V, V/V, dB)."""
    missing = [k for k in LEAK_RUNS if k not in r]
    if missing:
        raise MeasureError(f"leak runs missing: {', '.join(missing)}")
    dc = {}
    for k, rec in r.items():
        f_lo = 50e3 if k.startswith("s_") else 100e3
        dc[k] = m.mean_over(rec["t"], rec["vout"], T0, T1, 1 / f_lo)
    g_s = L.conv_gain(r["s_gain"]["t"], r["s_gain"]["vin"], r["s_gain"]["vout"], 101e3, 1e3, T0, T1)[0]
    g_g = L.conv_gain(r["g_gain"]["t"], r["g_gain"]["vin"], r["g_gain"]["vout"], 101e3, 1e3, T0, T1)[0]
    if abs(20 * math.log10(g_g / g_s)) > 1.0:
        raise MeasureError("the Gilbert variant's gain is more than 1 dB from the channel's (R1)")
    held = m.mean_over(r["g_loi"]["t"], r["g_loi"]["loq"], T0, T1, 1e-5)
    if held < 0.35:
        raise MeasureError(f"Gilbert variant: held LOQ pair only {held:.3g} V apart (R1)")
    floor = m.worst_max([abs(dc["s_floor"] - dc["s_floor2"]) / g_s,
                         abs(dc["g_floor"] - dc["g_floor2"]) / g_g])
    floor = max(floor, 1e-12)
    inj = {}
    for k, f in (("s_loi", 50e3), ("s_loq", 50e3), ("g_loi", 100e3)):
        base = "s_floor" if k.startswith("s_") else "g_floor"
        rec, fl = r[k], r[base]
        v_lo = abs(m.dft(rec["t"], rec["lqp" if k == "s_loq" else "lop"], f, T0, T1))
        v_inj = abs(m.dft(rec["t"], rec["vin"], f, T0, T1) - m.dft(fl["t"], fl["vin"], f, T0, T1))
        m.injection_ok(v_inj, expected_injection(v_lo, f))
        inj[k] = v_inj
    chan = [(dc["s_loi"] - dc["s_floor"]) / g_s, (dc["s_loq"] - dc["s_floor"]) / g_s]
    worst = m.worst_abs(chan)
    gil = (dc["g_loi"] - dc["g_floor"]) / g_g
    return {"gain_channel_db": 20 * math.log10(g_s), "gain_gilbert_db": 20 * math.log10(g_g),
            "offset_loi_uv": chan[0] * 1e6, "offset_loq_uv": chan[1] * 1e6,
            "offset_channel_uv": math.copysign(worst, max(chan, key=abs)) * 1e6,
            "offset_gilbert_uv": gil * 1e6, "floor_uv": floor * 1e6,
            "floor_limited": int(worst < floor), "inj_loi_uv": inj["s_loi"] * 1e6,
            "rejection_db": m.rejection_db(gil, worst, floor)}


def cmd_lo(a, setup):
    setup.prepare()
    # LO amplitude
    recs = run_many(setup, {f"loa_{v:g}": {"loa": v} for v in LO_AMPS})
    amp_rows = []
    for v in LO_AMPS:
        r = recs[f"loa_{v:g}"]
        g, vin, _ = L.conv_gain(r["t"], r["vin"], r["vout"], 101e3, 1e3, T0, T1)
        amp_rows.append([v, vin * 1e3, 20 * math.log10(g)])
    g02 = next(r[2] for r in amp_rows if r[0] == 0.2)
    for r in amp_rows:
        r.append(r[2] - g02)
    for r in amp_rows:
        benchio.emit(f"gain_lo_{r[0] * 1e3:g}mv_db", r[2])
    base_notes = ["bench: tools/longrec/sweep.sp; each run 2.5 ms at 40 ns fixed, read over 0.5 to 2.5 ms"]
    write_csv(a.record_amp or RECORDS / "lo_amplitude.csv",
              setup.header(f"lo_amplitude: conversion gain against LO amplitude, model at {setup.corner}",
                           base_notes + [
                               "gain: the gain bench's (excitation 50 uA peak at 101 kHz, 1 kHz IF); LO "
                               "sines at 50 kHz through the board's 1 kohm and 1 nF, amplitude per pin "
                               "(the pair's differential is twice it)",
                               "columns: LO amplitude in V peak a pin, pin amplitude in mV, gain and gain "
                               "less that at 0.2 V in dB"]),
              ["lo_a_v", "vin_mv", "gain_db", "gain_vs_0p2_db"], amp_rows)
    # LO second harmonic: the leak bench's runs at each setting
    inj = expected_injection
    settings = [("none", 1, 0.0, 0.0)] + [(mode, n, h, d) for mode, n in H2_MODES for d in H2_DEG
                                          for h in H2_PCT]
    jobs = {}
    for mode, n, h, d in settings:
        for k, (exa, cci, ccq, lif, lqh, step) in LEAK_RUNS.items():
            jobs[f"h2_{mode}_{h:g}_{d:g}_{k}"] = {"exa": exa, "exf": 101e3, "cci": cci, "ccq": ccq,
                                                 "lif": lif, "lqh": lqh, "h2": h / 100, "h2deg": d,
                                                 "h2n": n, "step": step}
    recs = run_many(setup, jobs)
    h_rows = []
    for mode, n, h, d in settings:
        r = {k: recs[f"h2_{mode}_{h:g}_{d:g}_{k}"] for k in LEAK_RUNS}
        f = leak_figures(r, inj)
        h_rows.append([mode, d, h, f["rejection_db"], f["floor_limited"], f["offset_channel_uv"],
                       f["offset_loi_uv"], f["offset_loq_uv"], f["offset_gilbert_uv"], f["floor_uv"],
                       f["gain_channel_db"], f["gain_gilbert_db"], f["inj_loi_uv"]])
    # the zero-harmonic channel offset and the start's settling: the no-leak run and the
    # LOQP leak run (the worse one above) run on to 10.5 ms and read over 8.5..10.5 ms too
    late = run_many(setup, {f"late_{k}": dict(exa=LEAK_RUNS[k][0], exf=101e3, cci=LEAK_RUNS[k][1],
                                              ccq=LEAK_RUNS[k][2], tstop="10.5m")
                            for k in ("s_gain", "s_floor", "s_loq")})
    g_late = L.conv_gain(late["late_s_gain"]["t"], late["late_s_gain"]["vin"], late["late_s_gain"]["vout"],
                         101e3, 1e3, T0, T1)[0]
    settle = {}
    for tag, (w0, w1) in (("early", (T0, T1)), ("late", (8.5e-3, 10.5e-3))):
        dcs = {k: m.mean_over(late[k]["t"], late[k]["vout"], w0, w1, 2e-5) for k in ("late_s_floor", "late_s_loq")}
        settle[f"offset_loq_{tag}_uv"] = (dcs["late_s_loq"] - dcs["late_s_floor"]) / g_late * 1e6
        settle[f"loi_mean_{tag}_mv"] = m.mean_over(late["late_s_floor"]["t"], late["late_s_floor"]["loi"],
                                                   w0, w1, 2e-5) * 1e3
    for k, v in settle.items():
        benchio.emit(k, v)
    r0 = h_rows[0]
    benchio.emit("rejection_h0_db", r0[3])
    benchio.emit("rejection_h0_floor_limited", r0[4])
    worst = {}
    for mode, _ in H2_MODES:
        for h in H2_PCT:
            pts = [r for r in h_rows if r[0] == mode and r[2] == h]
            w = min(pts, key=lambda r: r[3])
            worst[(mode, h)] = w
            benchio.emit(f"rejection_{mode}_{h:g}pct_db", w[3])
    summary = "; ".join(f"{mode}: " + ", ".join(f"{h:g} % {worst[(mode, h)][3]:.1f} dB at {worst[(mode, h)][1]:g} deg"
                                                for h in H2_PCT) for mode, _ in H2_MODES)
    notes = base_notes + [
        "THIS IS THE MODEL: it carries the commutation and the input leakage path only (no device "
        "asymmetry, no switch feedthrough), so its rejection at zero harmonic is not the transistors' "
        "figure (the leak bench on the extracted channel gives that)",
        "rejection: benches/leak.py's definition: the Gilbert variant's self-mixing offset (LOI at "
        "100 kHz, LOQ pair held by DC drive at its operating point +/- 0.2 V) over the channel's "
        "(worst of 0.5 pF from LOIP and from LOQP onto INP), each input-referred by its own 1 kHz-IF "
        "gain and taken over its no-leak run, over the bench's 0.5 to 2.5 ms; the channel's offset "
        "floored at the repeatability (the no-leak run at 32 ns against 40 ns; floor_uv 1e-06 means "
        "under 1e-12 V, clamped as leak.py does), floor_limited = 1 where the floor sets the figure; "
        "every leak run's line at INP within a factor of 2 of 0.5 pF's",
        f"at zero harmonic the model's channel offset ({r0[5]:.3g} uV, from LOQP) comes from the bench's "
        "start: the LO pairs' coupling (1 nF into the pins' 1 Mohm) is still settling a DC of the LOI "
        f"differential ({settle['loi_mean_early_mv']:.3g} mV mean over 0.5 to 2.5 ms) that breaks the "
        "commutation's half-period symmetry; the no-leak and LOQP-leak runs carried on to 10.5 ms give "
        f"{settle['offset_loq_early_uv']:.3g} uV over 0.5 to 2.5 ms and {settle['offset_loq_late_uv']:.3g} uV "
        f"over 8.5 to 10.5 ms (LOI mean {settle['loi_mean_late_mv']:.3g} mV there)",
        "LO second harmonic: each LO pin's generator carries h2_pct of its amplitude at twice its "
        "frequency, at phase h2_deg against twice the pin's fundamental phase (tools/longrec/board_lr.sp); "
        "mode pair: on all four pins (common to each pair, as from generators of one kind: it reaches "
        "INP at 100 kHz through the leak and is demodulated), mode p_only: on LOIP and LOQP alone (half "
        "of it differential: it also breaks the commutation's symmetry); the Gilbert variant's LOI "
        "generators carry the same share at 200 kHz; phases 180 to 315 deg repeat 0 to 135 deg with the "
        "offset's sign turned",
        f"worst over the phases run: {summary}",
        "columns: offsets and floor in uV input-referred, gains in dB, inj_loi_uv the 50 kHz line at "
        "the pins from LOIP"]
    write_csv(a.record or RECORDS / "lo_harmonic.csv",
              setup.header(f"lo_harmonic: self-mixing rejection against the LO's second harmonic, model "
                           f"at {setup.corner}", notes),
              ["mode", "h2_deg", "h2_pct", "rejection_db", "floor_limited", "offset_channel_uv",
               "offset_loi_uv", "offset_loq_uv", "offset_gilbert_uv", "floor_uv", "gain_channel_db",
               "gain_gilbert_db", "inj_loi_uv"], h_rows)
    plt, fig, (ax1, ax2) = figure(2)
    ax1.plot([r[0] for r in amp_rows], [r[2] for r in amp_rows], "o-", ms=4)
    ax1.set_xlabel("LO amplitude a pin, V peak")
    ax1.set_ylabel("gain, dB")
    ax1.set_title(f"Model at {setup.corner}: conversion gain against LO amplitude; rejection against "
                  "LO second harmonic", fontsize=9)
    ax1.grid(True, alpha=0.3)
    for i, (mode, _) in enumerate(H2_MODES):
        for d in H2_DEG:
            pts = [r for r in h_rows if r[0] == mode and r[1] == d]
            ax2.semilogx([r[2] for r in pts], [r[3] for r in pts], ".", ms=5, color=f"C{i}", alpha=0.5)
        ax2.semilogx(H2_PCT, [worst[(mode, h)][3] for h in H2_PCT], "o-", ms=4, color=f"C{i}",
                     label=f"{mode}: worst of {len(H2_DEG)} phases (dots: each)")
    ax2.axhline(r0[3], color="gray", ls=":", lw=1,
                label=f"no harmonic: {r0[3]:.0f} dB" + (" (numerical floor)" if r0[4] else " (bench's start)"))
    ax2.axhline(20, color="C3", ls="--", lw=0.8, label="leak row: 20 dB")
    ax2.set_xticks(list(H2_PCT))
    ax2.set_xticklabels([f"{h:g}" for h in H2_PCT])
    ax2.minorticks_off()
    ax2.set_xlabel("LO second harmonic, % of the fundamental a pin")
    ax2.set_ylabel("rejection, dB")
    ax2.grid(True, which="both", alpha=0.3)
    ax2.legend(fontsize=7, ncol=2)
    save_png(plt, fig, a.plot or PLOTS / "lo.png")


# ---------------------------------------------------------------- main

def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, corner in (("respiration", "tt"), ("linearity", "ss"), ("carrier", "tt"), ("lo", "tt")):
        p = sub.add_parser(name)
        p.add_argument("--corner", default=corner, choices=("tt", "ss", "ff"))
        p.add_argument("--card", default=None, help="card file, or 'defaults' (default "
                       "build/model/card_<corner>.sp)")
        p.add_argument("--out", default=None, help=f"run folder (default build/longrec/{name}_<corner>)")
        p.add_argument("--jobs", type=int, default=MAX_JOBS, help="runs at once (at most 2)")
        p.add_argument("--record", default=None)
        p.add_argument("--plot", default=None)
        if name == "respiration":
            p.add_argument("--post-only", action="store_true", help="measure the run folder as it is")
        if name == "linearity":
            p.add_argument("--transistors", default="build/longrec/lin_ss",
                           help="signoff sim's --out folder of the transistor runs")
            p.add_argument("--no-transistors", action="store_true")
        if name == "lo":
            p.add_argument("--record-amp", default=None)
    a = ap.parse_args(argv)
    try:
        setup = Setup(a.cmd, a.corner, a.card, a.out or ROOT / "build" / "longrec" / f"{a.cmd}_{a.corner}",
                      argv)
        setup.jobs = a.jobs
        {"respiration": cmd_respiration, "linearity": cmd_linearity, "carrier": cmd_carrier,
         "lo": cmd_lo}[a.cmd](a, setup)
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
