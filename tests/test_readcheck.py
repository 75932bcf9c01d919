import pytest

from frayguard import readcheck

import synthetic
from test_liberty_writer import FRESH
from frayguard import liberty_writer


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("read") / "hd.lib"
    return liberty_writer.write_library("hd", FRESH, [synthetic.cell_tables("hd", "ebufn_2")], path)


def disable_line(path):
    (line,) = readcheck.disable_lines(path.read_text())
    return line


def test_missing_disable_transitions_are_the_only_complaints(library):
    lines = readcheck.complaints(library)
    assert sorted(lines) == sorted(f"Warning 1210: {library} line {disable_line(library)}, missing {edge}_transition."
                                   for edge in ("rise", "fall"))
    assert readcheck.unexpected(library, lines) == []


def test_complaint_elsewhere_is_unexpected(library):
    line = disable_line(library)
    for other in (f"Warning 1210: {library} line {line - 20}, missing rise_transition.",
                  f"Warning 1211: {library} line {line}, missing cell_rise.",
                  f"Warning 1210: {library.with_name('other.lib')} line {line}, missing rise_transition.",
                  "Error: something else"):
        assert readcheck.unexpected(library, [other]) == [other]


def test_enable_group_is_not_a_disable_group(library):
    text = library.read_text()
    assert len(readcheck.disable_lines(text)) == 1
    assert readcheck.disable_lines(text.replace("three_state_disable", "three_state_enable")) == set()


def test_missing_and_garbled_library_fail(tmp_path, monkeypatch):
    with pytest.raises(readcheck.ReadError, match="missing"):
        readcheck.complaints(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (y) {\n")
    with pytest.raises(readcheck.ReadError, match="could not read"):
        readcheck.complaints(garbled)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(readcheck.ReadError, match="not on PATH"):
        readcheck.complaints(garbled)


def test_main_fails_on_a_missing_library_and_passes_on_allowed_warnings(tmp_path, monkeypatch, library, capsys):
    from frayguard import assemble
    monkeypatch.setattr(assemble, "built_path", lambda lib, corner: tmp_path / f"{corner}.lib")
    assert readcheck.main(["--lib", "hd"]) == 1
    assert "missing" in capsys.readouterr().out
    for corner in ("tt_025C_1v80", "tt_025C_1v80_nbti25", "tt_025C_1v80_nbti30", "tt_025C_1v80_pbti10"):
        (tmp_path / f"{corner}.lib").write_text(library.read_text())
    assert readcheck.main(["--lib", "hd"]) == 0
    assert "check-read: PASS" in capsys.readouterr().out
