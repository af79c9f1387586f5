"""rakz/netclass.py: the core's devices and classes from a run's cells.spice, on a small
hierarchical netlist (the schematic shape) and a small flat one (the extracted shape),
each written here, and on the repository's own schematic cells."""

from pathlib import Path

import pytest

from rakz import netclass
from rakz.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"   # the netlists these tests read

ROOT = Path(__file__).resolve().parents[1]

# the schematic shape: rkz_core over rkz_gm, rkz_quad, rkz_load, with another cell of
# the channel (not in the core, holding kinds of element the core has not) before it;
# names in mixed case, a continued line, inline comments, parameters
HIER = (CASES / "netclass_hier.spice").read_text()

# the flat shape of the same core: renumbered, fingers and units, dummies (an nfet
# with its gate on LOQP among them), lower-case inner nets, parasitic capacitors
FLAT = (CASES / "netclass_flat.spice").read_text()

HIER_GM = {f"xdut.xcore.xgm.{n}" for n in ("xm1", "xm2", "xrd", "xm3", "xm4")}
HIER_TOP = {f"xdut.xcore.xquad.xmt{i}" for i in range(1, 5)}
FLAT_GM = {f"xdut.xcore.x{i}" for i in (0, 1, 2, 3, 4, 5, 6, 8, 9)}
FLAT_TOP = {f"xdut.xcore.x{i}" for i in range(20, 28)}


def write(tmp_path, text, name="cells.spice"):
    p = tmp_path / name
    p.write_text(text)
    return p


def roles(cls, paths):
    """What a class is made of, whatever the shape: (kit device, gate net) of each fet,
    (kit device,) of anything else."""
    out = set()
    for p in paths:
        d = cls.devices[p]
        out.add((d.model, d.nets[1]) if "fet" in d.model else (d.model,))
    return out


def test_hierarchical_shape(tmp_path):
    cls = netclass.load(write(tmp_path, HIER))
    assert not cls.flat
    assert cls.gm == HIER_GM
    assert cls.top == HIER_TOP
    assert len(cls.devices) == 20                          # the core's kit devices only
    assert not any(p.startswith("xdut.xcore.xbias") or "xn1" in p for p in cls.devices)
    # terminals on the core's nets; a net inside a cell that is no port named by its instance
    assert cls.devices["xdut.xcore.xgm.xm1"].nets == ("idp", "inp", "sp", "vss")
    assert cls.devices["xdut.xcore.xgm.xm3"].nets == ("sp", "nb", "xgm/t3", "vss")
    assert cls.devices["xdut.xcore.xgm.xm4"].nets == ("sn", "nb", "vss", "vss")
    assert cls.devices["xdut.xcore.xquad.xmt4"].nets == ("on", "loqn", "y", "vss")
    # the cascode sink's lower half has no terminal on sp or sn: not the gm stage
    assert "xdut.xcore.xgm.xm3c" in cls.devices and "xdut.xcore.xgm.xm3c" not in cls.gm


def test_flat_shape(tmp_path):
    cls = netclass.load(write(tmp_path, FLAT))
    assert cls.flat
    assert cls.gm == FLAT_GM
    assert cls.top == FLAT_TOP
    assert "xdut.xcore.x28" in cls.devices                 # a dummy with its gate on LOQP
    assert cls.devices["xdut.xcore.x26"].nets == ("on", "loqn", "y", "vss")   # continued
    assert cls.devices["xdut.xcore.x26"].line == 28
    assert len(cls.devices) == 37                          # capacitors C0..C2 dropped


def test_both_shapes_give_the_same_classes(tmp_path):
    hier = netclass.load(write(tmp_path, HIER, "hier.spice"))
    flat = netclass.load(write(tmp_path, FLAT, "flat.spice"))
    assert roles(hier, hier.gm) == roles(flat, flat.gm) == {
        ("sky130_fd_pr__nfet_01v8", "inp"), ("sky130_fd_pr__nfet_01v8", "inn"),
        ("sky130_fd_pr__nfet_01v8", "nb"), ("sky130_fd_pr__res_high_po_1p41",)}
    assert roles(hier, hier.top) == roles(flat, flat.top) == {
        ("sky130_fd_pr__nfet_01v8", "loqp"), ("sky130_fd_pr__nfet_01v8", "loqn")}
    # the top layer's drains and sources, each finger either way round
    for cls in (hier, flat):
        assert {frozenset((cls.devices[p].nets[0], cls.devices[p].nets[2])) for p in cls.top} == {
            frozenset(s) for s in (("on", "x"), ("op", "x"), ("op", "y"), ("on", "y"))}


def test_owner(tmp_path):
    hier = netclass.load(write(tmp_path, HIER, "hier.spice"))
    flat = netclass.load(write(tmp_path, FLAT, "flat.spice"))
    # ngspice's name of a kit resistor unit's inner element, and of fets
    assert flat.owner("xdut.xcore.x4.x0") == "xdut.xcore.x4"
    assert flat.owner("xdut.xcore.x2") == "xdut.xcore.x2"
    assert flat.owner("xdut.xcore.x20") == "xdut.xcore.x20"
    assert flat.owner("XDUT.XCORE.X21") == "xdut.xcore.x21"
    assert flat.owner("xdut.xcore.x99") is None
    assert flat.owner("xdut.xcore") is None
    assert flat.owner("xdut.xbias.xn1") is None
    assert hier.owner("xdut.xcore.xgm.xrd.x0") == "xdut.xcore.xgm.xrd"
    assert hier.owner("xdut.xcore.xquad.xmt1") == "xdut.xcore.xquad.xmt1"
    assert hier.owner("xdut.xcore.xquad.xmt") is None


def test_prefix(tmp_path):
    devices, _ = netclass.flatten(write(tmp_path, FLAT), prefix="XB.Xother")
    assert "xb.xother.x20" in devices


def test_primitive_resistor_in_the_core_is_a_device(tmp_path):
    text = FLAT.replace("C0 sp VSS 1.21f", "R9 sp VSS 1meg")
    cls = netclass.load(write(tmp_path, text))
    assert cls.devices["xdut.xcore.r9"].nets == ("sp", "vss")
    assert "xdut.xcore.r9" in cls.gm
    assert cls.owner("xdut.xcore.r9") == "xdut.xcore.r9"


# ------------------------------------------------------------------ what cannot be classed

def cut(text, *starts):
    """text without the lines that start with any of starts."""
    return "\n".join(ln for ln in text.splitlines() if not ln.startswith(starts)) + "\n"


@pytest.mark.parametrize("text, why", [
    # classes
    (FLAT.replace(" sp ", " s1 ").replace(" sn ", " s2 "), "no gm stage"),
    (cut(FLAT, "X2", "+"), "no top switch"),
    (FLAT.replace("LOQP", "LOQX").replace("LOQN", "LOQY"), "no top switch"),
    (cut(HIER, "xgm"), "no gm stage"),
    (HIER.replace("rkz_core", "rkz_else"), "no subckt rkz_core"),
    ("", "no subckt rkz_core"),
    ("* nothing but a comment\n", "no subckt rkz_core"),
    # structure
    (FLAT[:FLAT.index("X20 ")], "no .ends"),
    (FLAT.replace(".ends rkz_core", ".ends rkz_gm"), "closes subckt rkz_core"),
    (".ends\n" + FLAT, ".ends outside"),
    ("+ w=1\n" + FLAT, "continuation line"),
    (FLAT.replace("X10 ", ".subckt inner a\n.ends inner\nX10 "), "inside .subckt"),
    (FLAT + FLAT, "defined twice"),
    (FLAT.replace("X22 OP", "#22 OP"), "unparsed line"),
    (FLAT.replace("w=6 l=0.5", "w={6 l=0.5", 1), "unbalanced"),
    # instances
    (HIER.replace("xload VDD OP ON PG VCMS", "xload VDD OP ON PG"), "has 4 nodes"),
    (HIER.replace("rkz_load\n.ends rkz_core", "rkz_lode\n.ends rkz_core"), "neither in the file"),
    (FLAT.replace("X21 x LOQP ON VSS", "X21 x LOQP ON"), "has 3 terminals"),
    (FLAT.replace("X12 x", "X12"), "has 3 terminals"),
    (FLAT.replace("C1 OP ON 0.52f", "V1 OP ON 0"), "element v1"),
    (FLAT.replace("C1 OP ON 0.52f", "M1 OP ON VSS VSS nmos"), "element m1"),
    (FLAT.replace("C1 OP ON 0.52f", "C1 OP"), "two nodes"),
    (FLAT.replace("X10 ", "XLOOP VDD VSS INP INN LOIP LOIN LOQP LOQN OP ON PG VCMS NB "
                          "rkz_core\nX10 "), "instantiates itself"),
    (FLAT.replace("X10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1", "X10"), "no nodes"),
])
def test_netlists_that_fail(tmp_path, text, why):
    with pytest.raises(MeasureError, match=why):
        netclass.load(write(tmp_path, text))


def test_missing_and_unreadable_files(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        netclass.load(tmp_path / "cells.spice")
    p = tmp_path / "cells.spice"
    p.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe\x00" * 10)
    with pytest.raises(MeasureError, match="cannot read"):
        netclass.load(p)


def test_elements_outside_the_core_are_not_classed(tmp_path):
    # rkz_bias holds a voltage source: it is read (tokens) but not walked
    cls = netclass.load(write(tmp_path, HIER))
    assert "xdut.xcore.xbias.vref" not in cls.devices


# ------------------------------------------------------------------ the repository's cells

def test_the_schematic_cells(tmp_path):
    # cells/ as signoff supplies them with --schematic: the classes the old instance
    # prefixes named (everything in rkz_gm; the quad's devices on LOQ)
    text = "".join((ROOT / "cells" / f"{c}.sp").read_text()
                   for c in ("rkz_core", "rkz_gm", "rkz_quad", "rkz_load"))
    cls = netclass.load(write(tmp_path, text))
    assert not cls.flat
    in_gm = {p for p in cls.devices if p.startswith("xdut.xcore.xgm.")}
    assert in_gm and cls.gm == in_gm
    assert len(cls.top) >= 4
    assert all(p.startswith("xdut.xcore.xquad.") for p in cls.top)
    assert cls.top == {p for p in cls.devices if p.startswith("xdut.xcore.xquad.")
                       and cls.devices[p].nets[1] in ("loqp", "loqn")}
