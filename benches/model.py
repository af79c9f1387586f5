"""model bench (a signoff command bench): the Verilog-A model's parameters from
block runs at the corner, the model on the gain bench's record, and its gain
against the transistors' on the same record (design review R5).

Block runs, each a deck of its own in the run folder, simulated through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (so the drawn core is its extraction):
  held  the channel (cells/rakzdemod.sp, with OP, ON and VGM brought out) with
        its LO held by DC in each of the four switch states (two decks, held_p
        and held_m, of two states each, run side by side):
          .op          output common mode, static offset, supply current, pin levels
          .dc          outputs shorted, differential input swept: GM and VL
          .dc          outputs free, the same inputs: the outputs' compression VOL, PL
          .ac (input)  input admittance (RPIN, CPIN); static gain, a check of GM*REFF
          .ac (OP/ON)  differential current injected: REFF, CEFF; follower gain ABUF
                       (unloaded: the model puts ROUT in series with the board's load)
          .ac (OUTP)   current injected: ROUT
  eta   rkz_gm into rkz_quad through ammeters, the quad into its own load (rkz_load,
        rkz_cmfb, rkz_ifcap), the bench's sine LO from the board (schematic: the
        quad is not drawn alone): eta_sw = |V_IF(1 kHz)| over (2/pi) |I_in(101 kHz)|
        |Z_held(1 kHz)|, so it carries what the quad loses into a load that holds
        the IF voltage (the top pair's output conductance while it crosses), and
        the LO amplitudes at the pins, from which the model's steering width VW
        is solved.
Then two runs of the gain bench's record (benches/gain.sp): the transistors
(benches/gain.py measures them) and the model with the card composed above.
Prints every parameter, eta_sw, both gains, gain_err_db (the row model_agree) and
the time of each gain run. Exits 1 when any simulation or measurement fails.

  python3 benches/model.py --osdi build/model/rakzdemod.osdi
"""

import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rakz import benchio, model as mdl, spicerun  # noqa: E402
from rakz.measure import MeasureError, dft, load_wrdata  # noqa: E402

STATES = [("pp", 1, 1), ("pm", 1, -1), ("mp", -1, 1), ("mm", -1, -1)]
GM_SPAN = 0.005      # V, small-signal fit of the shorted-output sweep
VL_SPAN = 0.15       # V, compression fit: the whole sweep (p1db is about 60 mV)
VOL_SPAN = 0.06      # V, open-output sweep: held, the outputs swing about 1.2 V there
# DC sweep step: under the kit's HSPICE compatibility (ngbehavior=hsa, as signoff
# runs every deck) ngspice solves each .dc point from scratch (gmin stepping, about
# 0.4 s a point), so the sweeps hold only the points the fits need: 5 mV puts three
# points in GM_SPAN and 61 in VL_SPAN (VL within 0.11 % of a 2.5 mV sweep's, GM within
# 0.002 %: the tt records of both, design notes)
DC_STEP = 0.005
# the four held states in two decks run side by side (each deck's own first .op)
HELD_DECKS = (("held_p", STATES[:2]), ("held_m", STATES[2:]))
F_R, F_C = 10.0, 10e3  # Hz: resistances at 10 Hz, capacitances at 10 kHz
F_IF, F_RF, F_LO = 1e3, 101e3, 50e3
ETA_T0, ETA_T1 = 0.5e-3, 1.5e-3   # one IF period after the gain bench's settling

# ---------------------------------------------------------------- decks

def open_channel():
    """cells/rakzdemod.sp as rkz_model_open, with OP, ON and VGM as ports."""
    text = (ROOT / "cells" / "rakzdemod.sp").read_text()
    head = re.search(r"(?im)^\.subckt\s+rakzdemod\s+([^\n]*)$", text)
    if not head or not re.search(r"(?im)^\.ends\s+rakzdemod\s*$", text):
        raise MeasureError("cells/rakzdemod.sp: no .subckt rakzdemod ... .ends rakzdemod")
    body = text[head.end():]
    body = body[:re.search(r"(?im)^\.ends\s+rakzdemod\s*$", body).start()]
    for node in ("OP", "ON", "VGM"):
        if not re.search(rf"(?m)\s{node}\s", body):
            raise MeasureError(f"cells/rakzdemod.sp: no node {node} inside the channel")
    return f".subckt rkz_model_open {head[1].strip()} OP ON VGM{body}.ends rkz_model_open\n"


def listed_cells(netlist):
    return {m.lower() for m in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def gain_deck_parts():
    """benches/gain.sp split into (include lines, circuit lines, tran line, option lines)."""
    lines = (ROOT / "benches" / "gain.sp").read_text().splitlines()[1:]
    incs, circ, opts, tran = [], [], [], None
    inside = False
    for ln in lines:
        low = ln.strip().lower()
        if low == ".control":
            inside = True
        elif low == ".endc":
            inside = False
        elif inside:
            if low.startswith("tran "):
                tran = ln.strip()
        elif low.startswith(".include"):
            incs.append(ln.strip())
        elif low.startswith(".option"):
            opts.append(ln.strip())
        elif low and not low.startswith("*") and low != ".end":
            circ.append(ln)
    if tran is None or not any(c.split()[0].lower() == "xdut" for c in circ if c.split()):
        raise MeasureError("benches/gain.sp: no tran line or no xdut instance")
    return incs, circ, opts, tran


def channel_deck(header, netlist):
    """The gain bench on the transistors, as signoff runs it: the deck's own
    copies of listed cells dropped, $ROOT resolved."""
    incs, circ, opts, tran = gain_deck_parts()
    cells = listed_cells(netlist)
    keep = []
    for inc in incs:
        path = inc.split(None, 1)[1].strip().strip("\"'").replace("$ROOT", str(ROOT))
        if Path(path).parent == ROOT / "cells" and Path(path).stem.lower() in cells:
            continue
        keep.append(f'.include "{path}"')
    text = (ROOT / "benches" / "gain.sp").read_text()
    control = text[text.lower().index(".control"):text.lower().index(".endc") + 5]
    return "\n".join(["* model bench: the gain bench's record on the transistors",
                      f'.include "{header}"', f'.include "{netlist}"', *keep, *circ, *opts,
                      control, ".end", ""])


def model_deck(card_path, vdd):
    """The gain bench's record with the model in place of the channel."""
    incs, circ, opts, tran = gain_deck_parts()
    board = [f'.include "{ROOT / "benches" / "board.sp"}"']
    if not any("board.sp" in i for i in incs):
        raise MeasureError("benches/gain.sp does not include the board")
    out = []
    for c in circ:
        w = c.split()
        if w and w[0].lower() == "xdut":
            if w[-1].lower() != "rakzdemod" or len(w) != 12:
                raise MeasureError(f"benches/gain.sp: xdut is not the 10-pin channel: {c}")
            out.append("N" + w[0] + " " + " ".join(w[1:-1]) + " rkzm")
        else:
            out.append(c)
    vecs = "v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn)"
    return "\n".join(["* model bench: the gain bench's record on the Verilog-A model",
                      f".param vdd={vdd}", *board, f'.include "{card_path}"', *out, *opts,
                      ".control", f"save {vecs} i(vdd)", tran, "let idd = -i(vdd)",
                      f"wrdata model.dat {vecs} idd", ".endc", ".end", ""])


def held_deck(header, netlist, states=STATES):
    st = " ".join(s for s, _, _ in states)
    si = " ".join(str(a) for _, a, _ in states)
    sq = " ".join(str(b) for _, _, b in states)
    ks = " ".join(str(k + 1) for k in range(len(states)))
    return f"""* model bench block run: the channel with its LO held (the core as the sign-off netlist gives it)
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'benches' / 'board.sp'}"
{open_channel()}
.param lidc=0 lqdc=0 lis=1 lqs=1
Vdd vdd 0 {{vdd}}
xdut vdd 0 inp inn loip loin loqp loqn outp outn op on vgm rkz_model_open
* the board: LO pairs held by DC through 1 kohm; its input network ends in 1 ohm
* and its output loads in nodes of their own (the pins are driven below, and the
* followers are read unloaded: the model puts ROUT in series with the board's load)
xb bip bin loip loin loqp loqn bop bon rkz_board exc_a=0
+ loi_hold=1 loq_hold=1 loi_dc={{lidc}} loq_dc={{lqdc}} loi_sgn={{lis}} loq_sgn={{lqs}}
Rbip bip 0 1
Rbin bin 0 1
* differential input vd about the pins' own level VGM, through ammeters
Vdp  vdp 0 DC 0 AC 0
Einp inpe vgm vdp 0 0.5
Einn inne vgm vdp 0 -0.5
Vmip inpe inp 0
Vmin inne inn 0
* a short across the core's outputs (1 mohm in the .dc runs, open otherwise) and
* the .ac test currents
Rsh  op shx 1e12
Vsh  shx on 0
Iinj on op DC 0 AC 0
Iout 0 outp DC 0 AC 0
.control
op
let vlob_op = v(xdut.vlob)
let vlot_op = v(xdut.vlot)
alterparam lidc = $&vlob_op
alterparam lqdc = $&vlot_op
destroy $curplot
set st  = ( {st} )
set sgi = ( {si} )
set sgq = ( {sq} )
foreach k {ks}
  alterparam lis = $sgi[$k]
  alterparam lqs = $sgq[$k]
  reset
  op
  let vop = v(op)
  let von = v(on)
  let voutp = v(outp)
  let voutn = v(outn)
  let idd = -i(vdd)
  let vgm_v = v(vgm)
  let vlob_v = v(xdut.vlob)
  let vlot_v = v(xdut.vlot)
  let vloi = v(loip) - v(loin)
  let vloq = v(loqp) - v(loqn)
  print vop von voutp voutn idd vgm_v vlob_v vlot_v vloi vloq > held_$st[$k]_op.txt
  destroy $curplot
  alter rsh = 1m
  dc vdp -{VL_SPAN} {VL_SPAN} {DC_STEP}
  let ish = i(vsh)
  wrdata held_$st[$k]_dc.dat ish
  destroy $curplot
  alter rsh = 1e12
  dc vdp -{VOL_SPAN} {VOL_SPAN} {DC_STEP}
  let vo = v(outp) - v(outn)
  wrdata held_$st[$k]_dco.dat vo
  destroy $curplot
  alter vdp ac = 1
  ac dec 10 10 1Meg
  let a_re = real(v(op) - v(on))
  let a_im = imag(v(op) - v(on))
  let ii_re = real(i(vmip))
  let ii_im = imag(i(vmip))
  wrdata held_$st[$k]_acv.dat a_re a_im ii_re ii_im
  destroy $curplot
  alter vdp ac = 0
  alter iinj ac = 1
  ac dec 10 10 1Meg
  let z_re = real(v(op) - v(on))
  let z_im = imag(v(op) - v(on))
  let o_re = real(v(outp) - v(outn))
  let o_im = imag(v(outp) - v(outn))
  wrdata held_$st[$k]_aci.dat z_re z_im o_re o_im
  destroy $curplot
  alter iinj ac = 0
  alter iout ac = 1
  ac dec 10 10 1Meg
  let zo_re = real(v(outp))
  let zo_im = imag(v(outp))
  wrdata held_$st[$k]_aco.dat zo_re zo_im
  destroy $curplot
  alter iout ac = 0
end
.endc
.end
"""


def eta_deck(header, netlist):
    return f"""* model bench block run: rkz_quad's switching efficiency with the bench's sine LO
* rkz_gm feeds rkz_quad through 0 V ammeters; the quad drives its own load (rkz_load
* with rkz_cmfb and rkz_ifcap, schematic); the board drives the pins (101 kHz
* carrier, 50 kHz LO through 1 kohm and 1 nF)
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'benches' / 'board.sp'}"
Vdd   vdd 0 {{vdd}}
xbias vdd 0 nb vgm vlob vlot vcmref rkz_bias
xpin  inp inn loip loin loqp loqn vgm vlob vlot 0 rkz_pinbias
xgm   inp inn dp dn nb 0 sp sn rkz_gm
Vmp   idp dp 0
Vmn   idn dn 0
xquad idp idn loip loin loqp loqn op on 0 x y rkz_quad
xload vdd op on pg vcms rkz_load
xcmfb vdd 0 vcms vcmref pg nb op on rkz_cmfb
xifc  op on rkz_ifcap
xb inp inn loip loin loqp loqn bop bon rkz_board exc_a=50u exc_f=101k
.option method=gear
.control
save i(vmp) i(vmn) v(op) v(on) v(loip) v(loin) v(loqp) v(loqn)
tran 25n {ETA_T1} 0 75n
let iin = i(vmp) - i(vmn)
let vif = v(op) - v(on)
let vloi = v(loip) - v(loin)
let vloq = v(loqp) - v(loqn)
wrdata eta.dat iin vif vloi vloq
.endc
.end
"""


# ---------------------------------------------------------------- running

def spiceinit(folder, osdi):
    """ngspice's start-up file for this bench's own runs: one thread, the kit's
    compatibility mode, the model's OSDI."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        "set ngbehavior=hsa", f"osdi '{osdi}'", ""]))
    return folder


def simulate(name, deck, work, init):
    """Run one deck in its own folder; return (folder, seconds). Raise on any error."""
    d = work / name
    d.mkdir(parents=True, exist_ok=True)
    for old in d.iterdir():
        old.unlink()
    (d / f"{name}.sp").write_text(deck)
    _, dt = spicerun.run(f"{name}.sp", d, {"SPICE_USERINIT_DIR": init}, log_name=f"{name}.log")
    return d, dt


# ---------------------------------------------------------------- measuring

def held_figures(dirs):
    """Parameters from the held runs (dirs: each state's run folder): the four states' means (GM signed by the
    (+,+) state, in which the current goes straight through)."""
    per = []
    for st, _, _ in STATES:
        d = dirs[st]
        op = benchio.read_print(d / f"held_{st}_op.txt",
                                ["vop", "von", "voutp", "voutn", "idd", "vgm_v", "vlob_v",
                                 "vlot_v", "vloi", "vloq"])
        dc = load_wrdata(d / f"held_{st}_dc.dat", ["ish"])
        gm = mdl.small_signal_slope(dc["t"], dc["ish"], GM_SPAN)
        vl = mdl.fit_compression(dc["t"], dc["ish"], gm, VL_SPAN)
        acv = load_wrdata(d / f"held_{st}_acv.dat", ["a_re", "a_im", "ii_re", "ii_im"])
        aci = load_wrdata(d / f"held_{st}_aci.dat", ["z_re", "z_im", "o_re", "o_im"])
        aco = load_wrdata(d / f"held_{st}_aco.dat", ["zo_re", "zo_im"])
        f = aci["t"]
        z = aci["z_re"] + 1j * aci["z_im"]
        reff, ceff = mdl.rc_of_admittance(f, 1 / z, F_R, F_C)
        k_if = int(np.argmin(np.abs(np.log(f / F_IF))))
        abuf = abs((aci["o_re"][k_if] + 1j * aci["o_im"][k_if]) / z[k_if])
        rout = mdl.resistance_at(aco["t"], aco["zo_re"] + 1j * aco["zo_im"], F_R)
        dco = load_wrdata(d / f"held_{st}_dco.dat", ["vo"])
        vol, pl = mdl.fit_output_limit(np.interp(dco["t"], dc["t"], dc["ish"]), dco["vo"], reff, abuf)
        # pin: the differential drive puts +vd/2 on INP; its admittance to its
        # level is twice the ratio of its current to vd
        rpin, cpin = mdl.rc_of_admittance(acv["t"], 2 * (acv["ii_re"] + 1j * acv["ii_im"]), F_R, F_RF)
        a0 = acv["a_re"][int(np.argmin(np.abs(np.log(acv["t"] / F_R))))]
        per.append(dict(state=st, op=op, gm=gm, vl=vl, vol=vol, pl=pl, reff=reff, ceff=ceff, abuf=abuf,
                        rout=rout, rpin=rpin, cpin=cpin, a0=a0))
    pp = per[0]
    if not pp["gm"] > 0:
        raise MeasureError(f"held (+,+): GM = {pp['gm']:.3g} S; with LOIP and LOQP high a positive "
                           "input must give a positive output current (rkz_quad's polarity)")
    for p in per:
        if abs(abs(p["gm"]) / pp["gm"] - 1) > 0.1:
            raise MeasureError(f"held ({p['state']}): |GM| {abs(p['gm']):.4g} S is not within 10 % of "
                               f"(+,+)'s {pp['gm']:.4g} S: a state is not held")
    mean = lambda key: float(np.mean([p[key] for p in per]))  # noqa: E731
    opm = lambda key: float(np.mean([p["op"][key] for p in per]))  # noqa: E731
    return per, {
        "GM": float(np.mean([abs(p["gm"]) for p in per])),
        "VL": mean("vl"), "VOL": mean("vol"), "PL": mean("pl"), "REFF": mean("reff"), "CEFF": mean("ceff"), "ABUF": mean("abuf"),
        "VOCM": 0.5 * (opm("voutp") + opm("voutn")), "ROUT": mean("rout"),
        "VOS": opm("voutp") - opm("voutn"), "RPIN": mean("rpin"), "CPIN": mean("cpin"),
        "VINCM": opm("vgm_v"), "VLOBCM": opm("vlob_v"), "VLOTCM": opm("vlot_v"),
        "IDD": opm("idd"),
    }


def eta_figures(d, reff, ceff):
    """eta_sw: the IF voltage across the quad's load over what a square-wave
    commutation of the same carrier current would give across the held load
    impedance (REFF || CEFF at 1 kHz). The ammeters read iin = i_p - i_n, twice
    the differential current that the held runs' short carries (GM's)."""
    rec = load_wrdata(d / "eta.dat", ["iin", "vif", "vloi", "vloq"])
    t = rec["t"]
    i_in = abs(dft(t, rec["iin"], F_RF, ETA_T0, ETA_T1)) / 2
    v_if = abs(dft(t, rec["vif"], F_IF, ETA_T0, ETA_T1))
    if i_in < 1e-8:
        raise MeasureError(f"eta run: {i_in:.3g} A of carrier current: the carrier is missing")
    a_i = abs(dft(t, rec["vloi"], F_LO, ETA_T0, ETA_T1))
    a_q = abs(dft(t, rec["vloq"], F_LO, ETA_T0, ETA_T1))
    eta = mdl.eta_of_run(v_if, i_in, reff, ceff, F_IF)
    return eta, a_i, a_q, i_in


def gain_module():
    spec = importlib.util.spec_from_file_location("gain_post", ROOT / "benches" / "gain.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def channel_gain(d):
    """The transistors' gain: benches/gain.py on the run's record."""
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "gain.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    (d / "post.log").write_text(p.stdout + p.stderr)
    figs = {}
    for ln in p.stdout.splitlines():
        k, eq, v = ln.partition("=")
        if eq:
            figs[k.strip()] = v.strip()
    if p.returncode != 0 or "gain_db" not in figs:
        raise MeasureError(f"the transistors' gain run gave no gain: {p.stdout.strip()[-200:]}")
    return 10 ** (float(figs["gain_db"]) / 20)


def model_gain(d):
    g = gain_module()
    rec = load_wrdata(d / "model.dat", benchio.CHANNEL[:9])
    gain, _, _ = benchio.if_gain(rec, g.T0, g.T1, source="excitation", run="model")
    return gain


# ---------------------------------------------------------------- the bench

def run(osdi):
    work = benchio.run_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for k, v in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not v or not Path(v).is_file():
            raise MeasureError(f"{k} is {v!r}: run through signoff")
    vdd = benchio.supply()
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise MeasureError(f"no compiled model at {osdi}: make osdi")
    need = {"rkz_core", "rkz_gm", "rkz_quad", "rkz_load", "rkz_bias", "rkz_pinbias", "rkz_cmfb", "rkz_ifcap", "rkz_buf"}
    missing = need - listed_cells(netlist)
    if missing:
        raise MeasureError(f"the bench's cells lack {', '.join(sorted(missing))}")
    init = spiceinit(work / "spice", osdi)

    decks = [(name, held_deck(header, netlist, states)) for name, states in HELD_DECKS]
    decks += [("eta", eta_deck(header, netlist)), ("chan", channel_deck(header, netlist))]
    with ThreadPoolExecutor(len(decks)) as pool:
        jobs = {name: pool.submit(simulate, name, deck, work, init) for name, deck in decks}
        done = {name: j.result() for name, j in jobs.items()}

    per, p = held_figures({st: done[name][0] for name, states in HELD_DECKS for st, _, _ in states})
    eta, a_i, a_q, i_in = eta_figures(done["eta"][0], p["REFF"], p["CEFF"])
    p["VW"] = mdl.width_for_eta(eta, a_i, a_q)
    card = mdl.card(p)
    (work / "model.card").write_text(
        "* rakzdemod_va parameters from the block runs of benches/model.py at "
        f"{os.environ.get('SIGNOFF_CORNER', '?')} (generated)\n" + card)
    dm, t_model = simulate("model", model_deck(work / "model.card", vdd), work, init)

    g_chan = channel_gain(done["chan"][0])
    g_model = model_gain(dm)
    z_if = abs(1 / (1 / p["REFF"] + 2j * math.pi * F_IF * p["CEFF"]))
    g_comp = mdl.composed_gain(p["GM"], z_if, eta, p["ABUF"])
    t_chan = done["chan"][1]

    e = benchio.emit
    e("gm_us", p["GM"] * 1e6)
    e("vl_mv", p["VL"] * 1e3)
    e("eta_sw", eta)
    e("lo_i_v", a_i)
    e("lo_q_v", a_q)
    e("vw_mv", p["VW"] * 1e3)
    e("reff_kohm", p["REFF"] * 1e-3)
    e("ceff_pf", p["CEFF"] * 1e12)
    e("vol_v", p["VOL"])
    e("pl", p["PL"])
    e("abuf", p["ABUF"])
    e("vocm_v", p["VOCM"])
    e("rout_kohm", p["ROUT"] * 1e-3)
    e("vos_mv", p["VOS"] * 1e3)
    e("rpin_mohm", p["RPIN"] * 1e-6)
    e("cpin_ff", p["CPIN"] * 1e15)
    e("idd_ua", p["IDD"] * 1e6)
    e("held_gain_check", per[0]["a0"] / (per[0]["gm"] * per[0]["reff"]))
    e("composed_gain_db", 20 * math.log10(g_comp))
    e("model_gain_db", 20 * math.log10(g_model))
    e("chan_gain_db", 20 * math.log10(g_chan))
    e("t_model_s", t_model)
    e("t_chan_s", t_chan)
    e("time_ratio", t_chan / t_model)
    e("gain_err_db", mdl.gain_err_db(g_model, g_chan))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--osdi", required=True, help="the compiled model (build/model/rakzdemod.osdi)")
    args = ap.parse_args()
    benchio.main(lambda: run(args.osdi))


if __name__ == "__main__":
    main()
