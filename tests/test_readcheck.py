import re

import pytest

from frayguard import readcheck

import synthetic
from test_liberty_writer import FRESH
from frayguard import liberty_writer


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("read") / "hd.lib"
    return liberty_writer.write_library("hd", FRESH, [synthetic.cell_tables("hd", "ebufn_2")], path)


def without_scalars(text):
    return re.sub(r'\n\s*(rise|fall)_transition \("scalar"\) \{\n\s*values\("0"\);\n\s*\}', "", text)


def test_library_with_a_disable_arc_reads_with_no_message(library):
    text = library.read_text()
    assert 'timing_type : "three_state_disable";' in text
    assert readcheck.complaints(library) == []


def test_any_line_is_a_complaint(tmp_path, library):
    # a disable group without its scalar transitions: OpenSTA warns 1210 twice
    text = library.read_text()
    stripped = without_scalars(text)
    assert stripped.count('("scalar")') == text.count('("scalar")') - 2
    bare = tmp_path / "bare.lib"
    bare.write_text(stripped)
    lines = readcheck.complaints(bare)
    assert len(lines) == 2 and all("1210" in line for line in lines), lines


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


def test_main_fails_on_a_missing_library_and_on_any_message(tmp_path, monkeypatch, library, capsys):
    from frayguard import assemble
    monkeypatch.setattr(assemble, "built_path", lambda lib, corner: tmp_path / f"{corner}.lib")
    assert readcheck.main(["--lib", "hd"]) == 1
    assert "missing" in capsys.readouterr().out
    for corner in ("tt_025C_1v80", "tt_025C_1v80_nbti25", "tt_025C_1v80_nbti30", "tt_025C_1v80_pbti10"):
        (tmp_path / f"{corner}.lib").write_text(library.read_text())
    assert readcheck.main(["--lib", "hd"]) == 0
    assert "check-read: PASS" in capsys.readouterr().out
    (tmp_path / "tt_025C_1v80_pbti10.lib").write_text(without_scalars(library.read_text()))
    assert readcheck.main(["--lib", "hd"]) == 1
    assert "check-read: FAIL" in capsys.readouterr().out
