import shutil

import liberty.parser
import pytest

from frayguard import assemble, corners, flow, kit, netlists, vthcheck
from frayguard.__main__ import main

CORNERS = [level.name for level in corners.fixed("hd")]


@pytest.fixture(autouse=True)
def calls(monkeypatch):
    """Every long command records its arguments in place of running."""
    found = []

    def recorder(name):
        return lambda *args, **keywords: found.append((name, args, keywords))

    monkeypatch.setattr(netlists, "build", recorder("netlists"))
    monkeypatch.setattr(flow, "refine_libraries", recorder("refine"))
    monkeypatch.setattr(flow, "characterise", recorder("characterise"))
    monkeypatch.setattr(flow, "refine_constraints", recorder("refine-constraints"))
    return found


def test_netlists(calls):
    assert main(["netlists"]) == 0
    assert calls == [("netlists", (), {})]


def test_refine(calls):
    assert main(["refine", "--lib", "hd", "--lib", "hdll"]) == 0
    assert calls == [("refine", (["hd", "hdll"], kit.BUILT_CELLS), {})]


def test_refine_constraints(calls):
    assert main(["refine-constraints", "--lib", "hd", "--cells", "dfrtp_1"]) == 0
    assert calls == [("refine-constraints", (["hd"], ["dfrtp_1"]), {})]


def test_check_constraints_passes_its_arguments(monkeypatch, calls):
    from frayguard import constraintcheck
    seen = []
    monkeypatch.setattr(constraintcheck, "main", lambda argv, prog: seen.append((argv, prog)) or 3)
    assert main(["check-constraints", "--lib", "hd", "--report", "out.md"]) == 3
    assert seen == [(["--lib", "hd", "--report", "out.md"], "python -m frayguard check-constraints")]


def test_characterise_every_corner(calls):
    assert main(["characterise", "--lib", "hd", "--cells", "nand3_4"]) == 0
    assert calls == [("characterise", ("hd", CORNERS, ["nand3_4"]), {})]
    assert len(CORNERS) == 4


def test_characterise_one_corner(calls):
    assert main(["characterise", "--lib", "hd", "--corner", "tt_025C_1v80"]) == 0
    assert calls == [("characterise", ("hd", ["tt_025C_1v80"], kit.BUILT_CELLS), {})]


def test_liberty_writes_every_corner(tmp_path, monkeypatch, calls):
    # a build folder of the test's own, so the committed cells are the ones written
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    monkeypatch.setattr(assemble, "BUILT", tmp_path)
    assert main(["liberty", "--lib", "hd"]) == 0
    written = sorted(tmp_path.rglob("*.lib"))
    assert [path.name for path in written] == sorted(f"sky130_fd_sc_hd__{name}.lib" for name in CORNERS)
    # a cell that missed a refinement check at a corner is left out of that corner alone
    grids, refined = flow.load_grids("hd"), flow.load_constraint_document("hd")
    names = [f"sky130_fd_sc_hd__{short}" for short in kit.BUILT_CELLS]
    missed = {name: flow.missed_corners(name, grids, "hd", refined.get(name)) for name in names}
    for path in written:
        library = liberty.parser.parse_liberty(path.read_text())
        assert kit.unquote(library.args[0]) == path.stem
        corner = path.stem.split("__", 1)[1]
        assert {kit.unquote(cell.args[0]) for cell in library.get_groups("cell")} == {
            name for name in names if corner not in missed[name]}
    assert calls == []


def test_liberty_commit_copies_what_it_wrote(tmp_path, monkeypatch, calls):
    committed = tmp_path / "liberty"
    shutil.copytree(assemble.COMMITTED / "hd", committed / "hd")
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    monkeypatch.setattr(assemble, "BUILT", tmp_path / "built")
    monkeypatch.setattr(assemble, "COMMITTED", committed)
    for path in (committed / "hd").glob("*.lib"):
        path.write_text(path.read_text() + "/* older copy */\n")
    assert main(["liberty", "--lib", "hd", "--commit"]) == 0
    for path in sorted((tmp_path / "built" / "hd").glob("*.lib")):
        assert (committed / "hd" / path.name).read_text() == path.read_text()
    assert len(list((committed / "hd").glob("*.lib"))) == len(CORNERS)


def test_check_vth(tmp_path, monkeypatch, calls):
    source = netlists.netlist_path("hd", "sky130_fd_sc_hd__nand3_4")
    assert source.exists(), f"{source} missing: run python -m frayguard netlists"
    assert netlists.AGED_MODELS.exists(), f"{netlists.AGED_MODELS} missing: run python -m frayguard netlists"
    (tmp_path / "netlist" / "hd").mkdir(parents=True)
    shutil.copyfile(source, tmp_path / "netlist" / "hd" / source.name)
    # the check wants every cell of every library; here one cell of one
    monkeypatch.setattr(kit, "CELLS", ["nand3_4"])
    monkeypatch.setattr(kit, "LIBRARIES", {"hd": kit.LIBRARIES["hd"]})
    monkeypatch.setattr(vthcheck, "RUNS", tmp_path / "runs")
    report = tmp_path / "vth_check.md"
    assert main(["check-vth", "--netlists", str(tmp_path / "netlist"), "--report", str(report),
                 "--workers", "2"]) == 0
    text = report.read_text()
    assert "on 1 netlists" in text and "Result: pass." in text
    assert all(f"| hd | {name} |" in text for name in CORNERS)
    assert calls == []


@pytest.mark.parametrize("argv", [["bogus"], ["netlists", "--bogus"], ["refine", "--lib", "hd", "--bogus"],
                                  ["characterise"], []])
def test_bad_command_line_fails(argv):
    with pytest.raises(SystemExit) as failure:
        main(argv)
    assert failure.value.code != 0
