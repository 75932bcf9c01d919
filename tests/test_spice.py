import re

import pytest

from frayguard import spice


def test_parse_reads_prefixed_lines():
    text = "noise\n@@ d1 = 1.5E-11\n@@ t1 = -2.25e-12\nother = 3\n"
    assert spice.parse(text, ["d1", "t1"], prefix="@@ ") == {"d1": 1.5e-11, "t1": -2.25e-12}


def test_garbled_measure_line_fails():
    with pytest.raises(spice.MeasureError, match="unparsed"):
        spice.parse("@@ d1 = \n", prefix="@@ ")


def test_measure_without_a_number_fails():
    with pytest.raises(spice.MeasureError, match="no number"):
        spice.parse("@@ d1 = failed\n", prefix="@@ ")


def test_missing_measure_fails():
    with pytest.raises(spice.MeasureError, match="missing measures: t1"):
        spice.parse("@@ d1 = 1e-11\n", ["d1", "t1"], prefix="@@ ")


def test_repeated_measure_fails():
    with pytest.raises(spice.MeasureError, match="twice"):
        spice.parse("@@ d1 = 1e-11\n@@ d1 = 2e-11\n", ["d1"], prefix="@@ ")


def test_non_finite_measure_fails():
    with pytest.raises(spice.MeasureError, match="finite"):
        spice.parse("@@ d1 = nan\n", ["d1"], prefix="@@ ")


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(spice.MeasureError, match="ngspice exit"):
        spice.run("* broken deck\nx1 a b nosuchsubckt\n.end\n", tmp_path)


def test_run_folder_has_the_kit_settings(tmp_path):
    folder = spice.prepare(tmp_path / "run")
    lines = (folder / ".spiceinit").read_text().split("\n")
    assert {"set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"} <= set(lines)


def test_a_changed_include_reruns_the_deck(tmp_path):
    model = tmp_path / "load.spice"
    model.write_text("r1 a 0 1k\n")
    deck = f'* cache\nv1 a 0 1\n.include "{model}"\n.control\nop\necho "@@ i = $&i(v1)"\n.endc\n.end\n'
    first = spice.parse(spice.run(deck, tmp_path / "run"), ["i"], prefix="@@ ")
    assert spice.parse(spice.run(deck, tmp_path / "run"), ["i"], prefix="@@ ") == first
    model.write_text("r1 a 0 2k\n")
    second = spice.parse(spice.run(deck, tmp_path / "run"), ["i"], prefix="@@ ")
    assert second["i"] == pytest.approx(first["i"] / 2)


def cached_current(tmp_path, model_text):
    model = tmp_path / "model.lib"
    model.write_text(model_text)
    deck = (f'* cache\nv1 a 0 1\n.lib "{model}" typical\nr2 a 0 1k\n.control\nop\n'
            'echo "@@ i = $&i(v1)"\n.endc\n.end\n')
    return spice.parse(spice.run(deck, tmp_path / "run"), ["i"], prefix="@@ ")["i"]


def test_a_changed_model_library_reruns_the_deck(tmp_path):
    library = ".lib typical\nr1 a 0 1k\n.endl typical\n"
    first = cached_current(tmp_path, library)
    assert cached_current(tmp_path, library) == first
    assert cached_current(tmp_path, library.replace("r1 a 0 1k", "r1 a 0 2k")) == pytest.approx(first * 0.75)


def test_a_changed_spiceinit_line_reruns_the_deck(tmp_path, monkeypatch):
    library = ".lib typical\nr1 a 0 1k\n.endl typical\n"
    first = cached_current(tmp_path, library)
    log = tmp_path / "run" / "deck.log"
    log.write_text(re.sub(r"@@ i = \S+", "@@ i = 42", log.read_text()))
    # the log is reused while nothing changed, so the planted figure comes back
    assert cached_current(tmp_path, library) == 42
    monkeypatch.setattr(spice.kit, "SPICEINIT", spice.kit.SPICEINIT + ["set filetype=ascii"])
    assert cached_current(tmp_path, library) == pytest.approx(first)
    assert "set filetype=ascii" in (tmp_path / "run" / ".spiceinit").read_text()


def test_a_missing_included_file_fails(tmp_path):
    deck = f'* cache\n.include "{tmp_path / "absent.spice"}"\n.end\n'
    with pytest.raises(spice.MeasureError, match="included file missing"):
        spice.run(deck, tmp_path / "run")


def test_a_refused_alter_fails(tmp_path):
    """ngspice refuses an alter with too many values and runs on with the old ones."""
    values = " ".join(f"{index}e-12 0" for index in range(1000))
    deck = f"* refused\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\nalter @v1[pwl] = [ {values} ]\nop\n.endc\n.end\n"
    with pytest.raises(spice.MeasureError, match="too many args"):
        spice.run(deck, tmp_path / "run")


# INTERACTIVE SESSIONS

DIVIDER = """* divider
vin in 0 1
r1 in out 1k
r2 out 0 1k
.control
save v(out)
.endc
.end
"""

SET = "alter vin dc = 3"
READ = 'op\nlet out = v(out)\necho "@@ out = $&out"'


def read(text):
    return spice.parse(text, ["out"], prefix="@@ ")["out"]


def test_session_replays_what_it_kept_and_goes_live_where_the_commands_differ(tmp_path):
    with spice.Session(DIVIDER, tmp_path) as session:
        session.send(SET)
        assert read(session.send(READ)) == pytest.approx(1.5)
    assert (tmp_path / "session.exchanges.json").exists()

    with spice.Session(DIVIDER, tmp_path) as session:
        session.send(SET)
        assert read(session.send(READ)) == pytest.approx(1.5)
        assert session.process is None
        # live from here, with the alter sent again first
        assert read(session.send(READ.replace("op", "op\nop"))) == pytest.approx(1.5)
        assert session.process is not None


def test_session_on_another_deck_runs_live(tmp_path):
    with spice.Session(DIVIDER, tmp_path) as session:
        session.send(SET)
    with spice.Session(DIVIDER.replace("r2 out 0 1k", "r2 out 0 3k"), tmp_path) as session:
        session.send(SET)
        assert read(session.send(READ)) == pytest.approx(2.25)


def test_session_refused_line_fails(tmp_path):
    with pytest.raises(spice.MeasureError, match="refused"):
        with spice.Session(DIVIDER, tmp_path) as session:
            session.send("let x = nothere")
    assert not (tmp_path / "session.exchanges.json").exists()
