"""rakz/multirun.py: a bench deck made into runs as signoff would run it."""

from pathlib import Path

import pytest

from rakz import multirun
from rakz.measure import MeasureError


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A small project: a deck that includes a board, a wrapper that names $ROOT,
    a listed cell and an unlisted one, and signoff's header and netlist."""
    root = tmp_path / "proj"
    (root / "benches").mkdir(parents=True)
    (root / "cells").mkdir()
    (root / "benches" / "deck.sp").write_text(
        "* a deck\n"
        ".include $ROOT/benches/board.sp\n"
        ".include $ROOT/benches/lo.sp\n"
        ".include $ROOT/cells/listed.sp\n"
        ".include $ROOT/cells/own.sp\n"
        ".param re_t=60 exa=50u stop=0.75m\n"
        "xdut a b own\n"
        ".tran 25n {stop}\n"
        ".end\n")
    (root / "benches" / "board.sp").write_text(".subckt board a b\nR1 a b 1k\n.ends board\n")
    (root / "benches" / "lo.sp").write_text('.model m d_cosim sim_args=["$ROOT/build/lo.vvp"]\n')
    (root / "benches" / "lo_other.sp").write_text("* the other LO\n")
    (root / "cells" / "listed.sp").write_text(".subckt listed a\n.ends listed\n")
    (root / "cells" / "own.sp").write_text(".subckt own a b\n.ends own\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt LISTED a\nR1 a 0 1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return root, header, netlist


def test_deck_as_signoff_runs_it(project):
    root, header, netlist = project
    text = multirun.deck(root / "benches" / "deck.sp", {"re_t": 61, "stop": "0.4m"}, root=root)
    lines = text.splitlines()
    assert lines[0] == "* a deck"
    assert lines[1] == f'.include "{header}"' and lines[2] == f'.include "{netlist}"'
    assert "R1 a b 1k" in lines                        # the board inlined
    assert f'.model m d_cosim sim_args=["{root}/build/lo.vvp"]' in lines   # $ROOT resolved
    assert ".subckt own a b" in lines                  # an unlisted cell stays
    assert ".subckt listed a" not in lines             # the listed cell is signoff's
    assert ".param re_t=61 exa=50u stop=0.4m" in lines
    assert "$ROOT" not in text and ".include $" not in text


def test_swapped_include(project):
    root, _, _ = project
    text = multirun.deck(root / "benches" / "deck.sp",
                         swap={"$ROOT/benches/lo.sp": "$ROOT/benches/lo_other.sp"}, root=root)
    assert "* the other LO" in text and "d_cosim" not in text


@pytest.mark.parametrize("params, why", [({"nope": 1}, "nope"), ({"re": 1}, "re")])
def test_unknown_parameter_fails(project, params, why):
    root, _, _ = project
    with pytest.raises(MeasureError, match=why):
        multirun.deck(root / "benches" / "deck.sp", params, root=root)


def test_parameter_on_two_lines_fails():
    with pytest.raises(MeasureError, match="2 .param lines"):
        multirun.set_params([".param a=1", ".param b=2 a=3"], {"a": 5})


def test_braced_value_replaced_whole():
    assert multirun.set_params([".param a={1/3} b=2"], {"a": 7}) == [".param a=7 b=2"]


def test_missing_include_fails(project):
    root, _, _ = project
    (root / "benches" / "board.sp").unlink()
    with pytest.raises(MeasureError, match="board.sp"):
        multirun.deck(root / "benches" / "deck.sp", root=root)


def test_include_loop_fails(tmp_path):
    (tmp_path / "a.sp").write_text(f".include {tmp_path}/b.sp\n")
    (tmp_path / "b.sp").write_text(f".include {tmp_path}/a.sp\n")
    with pytest.raises(MeasureError, match="included from itself"):
        multirun.expand(tmp_path / "a.sp", tmp_path, set())


def test_outside_signoff_fails(project, monkeypatch):
    root, _, _ = project
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        multirun.deck(root / "benches" / "deck.sp", root=root)


def test_failed_run_is_named(tmp_path, monkeypatch):
    # one good deck and one whose ngspice stops with an error: the error names the bad one
    good = "* good\nV1 a 0 1\nR1 a 0 1k\n.op\n.control\nrun\n.endc\n.end\n"
    bad = "* bad\nV1 a 0 1\nR1 a 0 1k\n.control\nnosuchcommand\n.endc\n.end\n"
    with pytest.raises(MeasureError) as e:
        multirun.run_all({"good": good, "bad": bad}, tmp_path)
    assert "bad:" in str(e.value) and "good:" not in str(e.value)
    assert Path(tmp_path / "good" / "good.log").is_file()


def test_no_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="no runs"):
        multirun.run_all({}, tmp_path)
