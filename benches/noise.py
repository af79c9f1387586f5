"""noise bench post script: input-referred noise of the channel from 1 Hz to 1 kHz.

AN ESTIMATE, NOT A SIMULATION OF THE SWITCHING CHANNEL. ngspice has no periodic noise
analysis, so benches/noise.sp runs .noise with the LO pairs held static ("frozen
states", design review R1) and this script composes the estimate from those runs:

  vn^2 = integral over 1 Hz..1 kHz of S_bb,out(f) / G(f)^2                 (baseband)
       + S_rf,in(100 kHz) * (1 kHz - 1 Hz) * (pi/2)^2                      (folded)

- Every device's output density comes from .noise (pts_per_summary). Sources ahead of
  the quad (the gm stage with R_DEG and its sinks, the pin-bias network, the electrode
  and tissue network and excitation driver of the board) are RF-side: the quad moves
  their baseband noise to 100 kHz, so it is left out, and their noise around the odd
  harmonics of 100 kHz folds to baseband. All other sources (switches, loads, bleeds,
  CMFB, buffers, bias lines, the board's output loads and LO drive) are baseband sources
  that the quad does not commutate.
- The core's devices are classed from the netlist the run simulated (cells.spice in the
  run folder, the schematic or the extraction: rakz/netclass.py): the gm stage is every
  device with a terminal on SP or SN, the top switches every nfet with its gate on LOQP
  or LOQN that is not a dummy. Each per-device density under the core is summed (in
  power) onto the netlist device it belongs to, and one that belongs to none fails the
  run. The other RF-side sources are named by instance path (RF_OTHER).
- G(f) = (2/pi) |A_frozen(f)| is the conversion gain, with A_frozen(f) = v(outp,outn) /
  v(inp,inn) from .ac in the same state, taken at the IF frequency f (1 Hz..1 kHz): the
  commutated signal current meets the IF filter at the IF, not at the carrier. This
  assumes the gm stage's transfer is the same at 100 kHz as at 1 kHz, and takes hard
  switching (no transition loss eta_sw), so it errs high on the gain, low on the noise.
- S_rf,in(100 kHz) = sum of the RF-side output densities^2 at 100 kHz / |A_frozen(100 kHz)|^2:
  the RF-side sources share the signal's path, IF filter included. A +/-1 commutation
  folds white noise from every odd harmonic band with total weight 1, which the
  fundamental's 2/pi refers to the input as (pi/2)^2; the density is taken as white
  up to the harmonics that matter.
- Switch flicker through the LO transitions: in a frozen state the on switches are
  cascodes and add almost nothing, but a top-layer switch pair steers the gm stage's DC
  current at each LOQ crossing, so its flicker reaches the output as pulses of one sign
  (the direct mechanism of Darabi and Abidi, "Noise in RF-CMOS mixers: a simple physical
  model", IEEE JSSC, January 2000). Estimated from the deck's crossing sweep (LOI held at
  +1, LOQ held at 21 levels across the transition) as the time average, over a sine LO
  of A_LO per pin, of each top switch's output density: sum c(v) p(v) dv with
  p(v) = 1 / (pi sqrt((2 A_LO)^2 - v^2)). The transfer has one sign over the period, so
  amplitudes average; the flicker is slow against the LO. This replaces the top switches'
  frozen-state share. The bottom layer's crossings fall at LOQ's peaks of alternating
  sign, so their flicker leaves baseband to first order and is not counted.
- Left out: the quad's own thermal noise during transitions at RF, the indirect
  (capacitive) switch mechanism, and the noise of the LO generators beyond their 1 kohm.

Prints vn_uvrms (worst of the three frozen states), each state's vn_sK_uvrms and, for
the worst state, vn_baseband_uvrms (of which vn_switch_uvrms is the switch term),
vn_folded_uvrms, g_conv_db (at 1 kHz),
a_frozen_100k_db, and the three largest contributors as comment lines with their
shares as top1_share_pct ... top3_share_pct. Fails (exit 1) on a missing, NaN or garbled
record, a dead bias, a held LO pair not where the deck set it, a gain of the wrong sign,
per-device densities that do not add up to the total, or a res_high_po body that makes
no thermal noise (but a dummy of the core with both ends on one net, which can make
none); on a missing or unreadable cells.spice, one with no rkz_core, no gm
stage or fewer than N_TOP_MIN top switches, a top switch of the netlist missing from a
crossing run, and a noise source in the core that is no device of the netlist.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m, netclass  # noqa: E402

F1, F2 = 1.0, 1e3          # the specified band, Hz
F_RF = 100e3               # commutation frequency, Hz (2 x the 50 kHz LO)
A_LO = 0.2                 # LO peak per pin, V (the board's lo_a)
HOLD_MIN = 0.35            # held pair's gate differential, V (design review, R1)
HOLD_TOL = 0.01            # held pins' mean against V(VLOx), and the sweep's levels, V
SUM_TOL = 1e-3             # per-device densities must add up to the total to this share
EDGE_MAX = 0.05            # crossing sweep: end densities within this share of the peak
STATES = {"s0": (1, 1), "s1": (1, -1), "s2": (-1, 1)}    # deck's frozen states (LOI, LOQ)
N_CROSS = 21
# the deck's crossing sweep, in units of the board's loq_sgn
CROSS_SGN = [-0.75, -0.625] + [(k - 10) * 0.0625 for k in range(2, 19)] + [0.625, 0.75]
# the op_*.dat rows, in the deck's order
LEVELS = ["nb", "vgm", "vlob", "vlot", "vcmref", "pg", "idd",
          "loi_cm", "loq_cm", "loi_diff", "loq_diff"]
# the core's instance path: xdut in benches/noise.sp, xcore in cells/rakzdemod.sp
CORE = "xdut.xcore"
CELLS = "cells.spice"      # the run's netlist of the cells, written by signoff
# RF-side sources outside the core (ahead of the quad), by instance path; the core's
# gm stage is found in the netlist (netclass)
RF_OTHER = ("xdut.xpin.",
            "xb.rdrp", "xb.rdrn", "xb.redp", "xb.redn", "xb.rsegp", "xb.rsegn",
            "xb.rext", "xb.rint", "xb.rgp", "xb.rgn", "xb.resp", "xb.resn")
N_TOP_MIN = 4              # the quad's top layer: four switches, each one or more fingers


# ---------------------------------------------------------------- records

def read_levels(path, n=len(LEVELS)):
    """The deck's operating-point levels (one vector 'lev' over an index scale 1..n)
    as {name: value}; raises on a missing, garbled or short file."""
    rec = m.load_wrdata(path, ["lev"])
    if rec["t"].size != n or np.any(rec["t"] != np.arange(1, n + 1)):
        raise m.MeasureError(f"{path}: expected {n} levels indexed 1..{n}")
    return dict(zip(LEVELS, (float(v) for v in rec["lev"])))


def check_levels(lev, what):
    """Bias alive (benchio.BIAS_WINDOWS) and supply current above benchio.IDD_MIN_UA."""
    for name, (lo, hi) in benchio.BIAS_WINDOWS.items():
        m.alive(f"{what} {name}", lev[name], lo, hi)
    m.alive(f"{what} idd_ua", lev["idd"] * 1e6, benchio.IDD_MIN_UA, 1e4)


def check_hold(lev, si, sq, what):
    """Design review, R1: each held pair sits at V(VLOx) and, for a frozen state,
    carries at least HOLD_MIN of gate differential with the state's sign."""
    for pair, dc, s in (("loi", "vlob", si), ("loq", "vlot", sq)):
        if abs(lev[f"{pair}_cm"] - lev[dc]) > HOLD_TOL:
            raise m.MeasureError(f"{what}: {pair} pins held at {lev[f'{pair}_cm']:.4f} V, "
                                 f"V({dc}) = {lev[dc]:.4f} V (design review, R1)")
        d = lev[f"{pair}_diff"]
        if s in (1, -1) and not (s * d >= HOLD_MIN):
            raise m.MeasureError(f"{what}: {pair} differential {d:.4f} V, state {s:+d} needs "
                                 f"{s * HOLD_MIN:+.2f} V or beyond (design review, R1)")


def read_ac(path):
    """Complex transfer from a wrdata file of real and imaginary parts: (f, A)."""
    rec = m.load_wrdata(path, ["ar", "ai"])
    return rec["t"], rec["ar"] + 1j * rec["ai"]


def read_noise(path):
    """A .noise density plot written with its vector names ('wrdata all' under
    wr_vecnames): (f, {vector: density V/sqrt(Hz)})."""
    try:
        with open(path) as fh:
            head = fh.readline().split()
    except (OSError, UnicodeDecodeError) as e:
        raise m.MeasureError(f"{path}: cannot read: {e}") from None
    names = head[1::2]
    if "onoise_spectrum" not in names:
        raise m.MeasureError(f"{path}: no onoise_spectrum in the header")
    rec = m.load_wrdata(path, names)
    return rec["t"], {n: rec[n] for n in names}


def device_name(vec):
    """Instance path of one device total. ngspice (45) names them onoise.T.PATH.ELEMENT
    for a device inside a kit subcircuit (T its type letter, ELEMENT the kit's inner
    device: PATH is the instance), onoise_r.PATH for a resistor (a kit resistor's inner
    rbody / rhead is dropped) and onoise_NAME for a top-level element. The same holds
    under the extracted core: a kit fet at xdut.xcore.x13 is
    onoise.m.xdut.xcore.x13.msky130_fd_pr__nfet_01v8 (PATH xdut.xcore.x13), and a
    res_high_po_1p41 unit at xdut.xcore.x87, whose kit subcircuit holds one
    sky130_fd_pr__res_high_po x0, is onoise_r.xdut.xcore.x87.x0.rbody and .rhead (PATH
    xdut.xcore.x87.x0: by_device sums it onto x87). Seen in a .noise run of ngspice 45
    on the kit's continuous models with pts_per_summary = 1 and wr_vecnames."""
    if vec.startswith("onoise."):
        path = vec[len("onoise."):].partition(".")[2]
        return path.rsplit(".", 1)[0] if "." in path else path
    if vec.startswith("onoise_r."):
        p = vec[len("onoise_r."):]
        head, _, last = p.rpartition(".")
        return head if head and last in ("rbody", "rhead") else p
    return vec[len("onoise_"):]


def contributions(dens, what):
    """Per-instance output densities {path: V/sqrt(Hz) array} from a density plot.

    A vector is a device total unless its name is another vector's name plus '.' or '_'
    and a suffix (ngspice's parts: .id, .1overf, _thermal ...); totals of one instance
    (a kit resistor's head and body) add in power. Raises unless the totals add up to
    onoise_spectrum within SUM_TOL at every frequency.
    """
    vecs = [n for n in dens if n.startswith("onoise") and n != "onoise_spectrum"]
    if not vecs:
        raise m.MeasureError(f"{what}: no per-device contributions (pts_per_summary missing?)")
    vs = set(vecs)
    parts = {n for n in vecs
             if any(c in "._" and n[:i] in vs for i, c in enumerate(n))}
    out = {}
    for n in vecs:
        if n in parts:
            continue
        d = dens[n]
        if np.any(d < 0):
            raise m.MeasureError(f"{what}: {n} has a negative density")
        k = device_name(n)
        out[k] = np.sqrt(out.get(k, 0.0) ** 2 + d ** 2)
    total = dens["onoise_spectrum"]
    if np.any(total <= 0):
        raise m.MeasureError(f"{what}: total output density is not positive")
    s = np.sqrt(sum(d ** 2 for d in out.values()))
    err = float(np.max(np.abs(s / total - 1)))
    if err > SUM_TOL:
        raise m.MeasureError(f"{what}: per-device densities add up to the total only within "
                             f"{100 * err:.3g} %")
    return out


def core_classes(d):
    """The core's device classes from the run's cells.spice (netclass.load), with at
    least N_TOP_MIN top switches; raises on a missing, garbled or unclassifiable file."""
    cls = netclass.load(d / CELLS, "rkz_core", CORE)
    if len(cls.top) < N_TOP_MIN:
        raise m.MeasureError(f"{d / CELLS}: {len(cls.top)} top switches in rkz_core "
                             f"({sorted(cls.top)}), the quad has at least {N_TOP_MIN}")
    return cls


def by_device(c, cls, what):
    """Contributions {instance: density} with each instance under the core summed in
    power onto the netlist device it belongs to (cls.owner: a kit resistor unit's inner
    x0 onto the unit); others kept. Raises on a source under the core that is no device
    of the netlist (the run did not simulate that cells.spice)."""
    out = {}
    for k, v in c.items():
        dev = k
        if k == CORE or k.startswith(CORE + "."):
            dev = cls.owner(k)
            if dev is None:
                raise m.MeasureError(f"{what}: noise source {k} is no device of rkz_core "
                                     f"in {CELLS}")
        out[dev] = np.sqrt(out.get(dev, 0.0) ** 2 + v ** 2)
    return out


def rf_sources(keys, cls):
    """The RF-side sources among keys: the core's gm stage and RF_OTHER."""
    return {k for k in keys if k in cls.gm or k.startswith(RF_OTHER)}


def shorted(path, cls):
    """True for a resistor of the core whose two ends are on one net in the netlist (a
    layout dummy: every terminal on VSS or VDD), which puts no noise on any node."""
    if not path.startswith(CORE + "."):
        return False
    dev = cls.owner(path)
    return dev is not None and cls.devices[dev].nets[0] == cls.devices[dev].nets[1]


def check_poly(dens, what, cls):
    """res_high_po bodies in the channel (the kit's 'rbody' element under xdut) must each
    make thermal noise at every frequency, but for the core's shorted dummies (shorted);
    there must be at least one. Returns (bodies checked, shorted dummies left out)."""
    bodies = [n for n in dens if n.startswith("onoise_r.xdut.") and n.endswith(".rbody_thermal")]
    dummies = [n for n in bodies if shorted(n[len("onoise_r."):-len(".rbody_thermal")], cls)]
    live = [n for n in bodies if n not in dummies]
    if not live:
        raise m.MeasureError(f"{what}: no res_high_po body found in the channel's noise")
    for n in live:
        if not np.all(dens[n] > 0):
            raise m.MeasureError(f"{what}: {n[len('onoise_r.'):]} makes no thermal noise: "
                                 "poly resistors are silent in this run")
    return len(live), len(dummies)


def rms_sq(f, d, f1, f2):
    """Integral of d^2 over [f1, f2] (V^2); 0 for a density that is 0 everywhere."""
    if np.all(d == 0):
        return 0.0
    return m.integrate_noise(f, d, f1, f2) ** 2


# ---------------------------------------------------------------- the estimate

def lo_weight(v, a_lo):
    """Dwell-time density (1/V) of a sine LO differential of peak 2 a_lo at level v."""
    return 1.0 / (math.pi * np.sqrt((2 * a_lo) ** 2 - np.asarray(v) ** 2))


def switch_average(levels, dens_by_level, a_lo=A_LO, edge_max=EDGE_MAX):
    """Time average over a sine LO of each device's output density from a held sweep.

    levels: the held LO differential of each run (V, inside +/- 2 a_lo);
    dens_by_level: one {device: density array} per run, same devices and grid.
    Returns {device: sum over the sweep of c(v) p(v) dv} by the trapezoid rule in v;
    the levels outside the sweep are taken as hard-switched (density ~ 0), which is
    checked: at both ends of the sweep the summed density must be at most edge_max of
    its peak at every frequency. Raises on unsorted or out-of-range levels.
    """
    v = np.asarray(levels, dtype=float)
    if v.size < 5 or np.any(np.diff(v) <= 0) or np.any(np.abs(v) >= 2 * a_lo):
        raise m.MeasureError("crossing sweep: levels must rise strictly inside the LO peak")
    devs = sorted(dens_by_level[0])
    if not devs or any(sorted(d) != devs for d in dens_by_level):
        raise m.MeasureError("crossing sweep: the runs do not hold the same devices")
    c = {k: np.array([d[k] for d in dens_by_level]) for k in devs}     # level x freq
    tot = np.sqrt(sum(x ** 2 for x in c.values()))
    peak = tot.max(axis=0)
    if np.any(peak <= 0):
        raise m.MeasureError("crossing sweep: the switches make no noise at the crossing")
    if np.any(tot[0] > edge_max * peak) or np.any(tot[-1] > edge_max * peak):
        raise m.MeasureError("crossing sweep: the transition reaches past the swept levels")
    w = lo_weight(v, a_lo)[:, None]
    dv = np.diff(v)[:, None]
    out = {}
    for k, x in c.items():
        y = x * w
        out[k] = np.sum(0.5 * (y[1:] + y[:-1]) * dv, axis=0)
    return out


def estimate(f, a_if, dens_lf, f_hf, a_hf, dens_hf, switch=None, *, rf):
    """The estimate for one frozen state.

    f, a_if: the 1 Hz..1 kHz grid and A_frozen there (complex); dens_lf: {device:
    density} on f. f_hf, a_hf, dens_hf: the same around 100 kHz (F_RF must be a point).
    switch: {device: LO-averaged density on f} replacing those devices' frozen values.
    rf: the RF-side devices (rf_sources); every other device is a baseband source.
    Returns (vn2, bb2, fold2, sw2, contrib {device: V^2 input-referred}), all in V^2.
    """
    if f.size != len(next(iter(dens_lf.values()))) or a_if.size != f.size:
        raise m.MeasureError("noise and .ac grids differ in length")
    g = 2 / math.pi * np.abs(a_if)
    if np.any(g <= 0):
        raise m.MeasureError("conversion gain is zero somewhere in the band")
    k = np.nonzero(np.isclose(f_hf, F_RF, rtol=1e-9))[0]
    if k.size != 1:
        raise m.MeasureError(f"no {F_RF:g} Hz point in the RF-side noise run")
    k = int(k[0])
    a_rf = abs(a_hf[k])
    if a_rf <= 0:
        raise m.MeasureError("A_frozen(100 kHz) is zero")
    switch = switch or {}
    contrib, bb2, fold2, sw2 = {}, 0.0, 0.0, 0.0
    fold = (F2 - F1) * (math.pi / 2) ** 2
    for dev, d in dens_lf.items():
        if dev in rf:
            if dev not in dens_hf:
                raise m.MeasureError(f"{dev} is missing from the 100 kHz run")
            p = float(dens_hf[dev][k]) ** 2 / a_rf ** 2 * fold
            fold2 += p
        else:
            p = rms_sq(f, switch.get(dev, d) / g, F1, F2)
            bb2 += p
            if dev in switch:
                sw2 += p
        contrib[dev] = p
    return bb2 + fold2, bb2, fold2, sw2, contrib


# ---------------------------------------------------------------- the bench

def run():
    d = benchio.run_dir()
    cls = core_classes(d)

    # switch flicker through the top layer's crossings
    lv, sweep = [], []
    for kk in range(N_CROSS):
        lev = read_levels(d / f"opx_{kk}.dat")
        check_levels(lev, f"crossing {kk}")
        check_hold(lev, 1, 0, f"crossing {kk}")
        want = 2 * A_LO * CROSS_SGN[kk]
        if abs(lev["loq_diff"] - want) > HOLD_TOL:
            raise m.MeasureError(f"crossing {kk}: LOQ held at {lev['loq_diff']:.4f} V, "
                                 f"the sweep sets {want:.4f} V")
        fx, dens = read_noise(d / f"nx_{kk}.dat")
        c = by_device(contributions(dens, f"crossing {kk}"), cls, f"crossing {kk}")
        top = {k: v for k, v in c.items() if k in cls.top}
        missing = sorted(cls.top - set(top))
        if missing:
            more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
            raise m.MeasureError(f"crossing {kk}: {len(top)} top-layer switches found, "
                                 f"{CELLS} has {len(cls.top)}: missing "
                                 f"{', '.join(missing[:3])}{more}")
        lv.append(lev["loq_diff"])
        sweep.append(top)
        if kk == 0:
            fx0 = fx
        elif fx.size != fx0.size or np.any(fx != fx0):
            raise m.MeasureError(f"crossing {kk}: frequency grid differs")
    switch = switch_average(lv, sweep)

    results = {}
    for st, (si, sq) in STATES.items():
        what = f"state {st} ({si:+d},{sq:+d})"
        lev = read_levels(d / f"op_{st}.dat")
        check_levels(lev, what)
        check_hold(lev, si, sq, what)
        fa, a_if = read_ac(d / f"acl_{st}.dat")
        fh, a_hf = read_ac(d / f"ach_{st}.dat")
        fl, dl = read_noise(d / f"nl_{st}.dat")
        fn, dh = read_noise(d / f"nh_{st}.dat")
        if fa.size != fl.size or not np.allclose(fa, fl, rtol=1e-9):
            raise m.MeasureError(f"{what}: .ac and .noise grids differ")
        if fl.size != fx0.size or not np.allclose(fl, fx0, rtol=1e-9):
            raise m.MeasureError(f"{what}: crossing sweep and .noise grids differ")
        if not np.allclose(fh, fn, rtol=1e-9):
            raise m.MeasureError(f"{what}: 100 kHz .ac and .noise grids differ")
        # polarity (architecture): A_frozen has the sign of sgn(LOI) * sgn(LOQ)
        if not a_if[-1].real * si * sq > 0:
            raise m.MeasureError(f"{what}: A_frozen(1 kHz) = {a_if[-1]:.4g} has the wrong sign")
        n_poly = check_poly(dl, what, cls)
        cl = by_device(contributions(dl, what), cls, what)
        ch = by_device(contributions(dh, what + " at 100 kHz"), cls, what + " at 100 kHz")
        if not any(k in cls.gm for k in cl):
            raise m.MeasureError(f"{what}: no gm-stage device (a terminal on SP or SN in "
                                 f"{CELLS}) among the sources")
        missing = set(switch) - set(cl)
        if missing:
            raise m.MeasureError(f"{what}: top switches {sorted(missing)} missing")
        rf = rf_sources(cl, cls)
        vn2, bb2, fold2, sw2, contrib = estimate(fl, a_if, cl, fh, a_hf, ch, switch, rf=rf)
        k100 = int(np.argmin(np.abs(fh - F_RF)))
        results[st] = dict(vn2=vn2, bb2=bb2, fold2=fold2, sw2=sw2, contrib=contrib,
                           g1k=2 / math.pi * abs(a_if[-1]), a100=abs(a_hf[k100]),
                           poly=n_poly, rf=rf)

    worst = m.worst_max([math.sqrt(r["vn2"]) for r in results.values()])
    st = next(s for s, r in results.items() if math.sqrt(r["vn2"]) == worst)
    r = results[st]
    print(f"# estimate from .noise at frozen LO states (method: benches/noise.py); "
          f"worst state {st} {STATES[st]}")
    print(f"# res_high_po bodies with thermal noise: {r['poly'][0]} (shorted dummies "
          f"of the core left out: {r['poly'][1]})")
    print(f"# {CELLS}: rkz_core {'flat' if cls.flat else 'hierarchical'}, "
          f"{len(cls.devices)} devices, {len(cls.gm)} gm-stage, {len(cls.top)} top switches")
    gm2 = sum(p for dev, p in r["contrib"].items() if dev in cls.gm)
    print(f"# gm stage, all {len(cls.gm)} devices (RF side, folded): "
          f"{math.sqrt(gm2) * 1e6:.3g} uVrms")
    for s, x in results.items():
        benchio.emit(f"vn_{s}_uvrms", math.sqrt(x["vn2"]) * 1e6)
    benchio.emit("vn_baseband_uvrms", math.sqrt(r["bb2"]) * 1e6)
    benchio.emit("vn_folded_uvrms", math.sqrt(r["fold2"]) * 1e6)
    benchio.emit("vn_switch_uvrms", math.sqrt(r["sw2"]) * 1e6)
    benchio.emit("g_conv_db", 20 * math.log10(r["g1k"]))
    benchio.emit("a_frozen_100k_db", 20 * math.log10(r["a100"]))
    ranked = sorted(r["contrib"].items(), key=lambda kv: kv[1], reverse=True)[:3]
    for i, (dev, p) in enumerate(ranked, 1):
        side = "RF side, folded" if dev in r["rf"] else "baseband"
        print(f"# top{i}: {dev} ({side}) {math.sqrt(p) * 1e6:.3g} uVrms")
        benchio.emit(f"top{i}_share_pct", 100 * p / r["vn2"])
    benchio.emit("vn_uvrms", worst * 1e6)


if __name__ == "__main__":
    benchio.main(run)
