import threading
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from frayguard import assemble, flow, spice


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


# THE SIMULATOR IN THE KEYS

BATCH = """* divider
vin in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
let out = v(out)
echo "@@ out = $&out"
.endc
.end
"""

STAND_IN_VERSION = "******\n** ngspice-0 : stand-in\n******\n"


def real_version():
    return subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True).stdout


def stand_in(folder, monkeypatch, version=None, otherwise="exit 3"):
    """An ngspice first on PATH that prints the version text for -v, if given, and runs the
    other lines otherwise."""
    folder.mkdir(parents=True)
    lines = ["#!/bin/sh"]
    if version is not None:
        (folder / "version.txt").write_text(version)
        lines += ['if [ "$1" = "-v" ]; then', f'  cat "{folder / "version.txt"}"', "  exit 0", "fi"]
    script = folder / "ngspice"
    script.write_text("\n".join(lines + [otherwise]) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return script


def once_then_fail(calls):
    """Stand-in lines that pass the first call on to the real ngspice and fail every later one."""
    real = Path(shutil.which("ngspice")).resolve()
    return f'[ -e "{calls}" ] && exit 3\necho "$@" > "{calls}"\nexec "{real}" "$@"'


def divider(folder):
    return spice.parse(spice.run(BATCH, folder / "run"), ["out"], prefix="@@ ")["out"]


@pytest.mark.parametrize("same_version", [False, True], ids=["another version", "another path"])
def test_another_ngspice_reruns_the_deck(tmp_path, monkeypatch, same_version):
    assert divider(tmp_path) == pytest.approx(0.5)
    stand_in(tmp_path / "bin", monkeypatch, real_version() if same_version else STAND_IN_VERSION)
    with pytest.raises(spice.MeasureError, match="ngspice exit 3"):
        divider(tmp_path)


@pytest.mark.parametrize("same_version", [False, True], ids=["another version", "another path"])
def test_another_ngspice_runs_the_session_live(tmp_path, monkeypatch, same_version):
    with spice.Session(DIVIDER, tmp_path) as session:
        session.send(SET)
        assert read(session.send(READ)) == pytest.approx(1.5)
    stand_in(tmp_path / "bin", monkeypatch, real_version() if same_version else STAND_IN_VERSION)
    with pytest.raises(spice.MeasureError, match="ngspice stopped"):
        with spice.Session(DIVIDER, tmp_path) as session:
            session.send(SET)


def test_a_changed_version_at_the_same_path_reruns_the_deck(tmp_path, monkeypatch):
    calls = tmp_path / "calls"
    script = stand_in(tmp_path / "bin", monkeypatch, STAND_IN_VERSION, once_then_fail(calls))
    assert divider(tmp_path) == pytest.approx(0.5)
    (script.parent / "version.txt").write_text(STAND_IN_VERSION.replace("ngspice-0", "ngspice-1"))
    # the version text is read once a process, so a new process is what sees the change
    monkeypatch.setattr(spice, "_versions", {})
    with pytest.raises(spice.MeasureError, match="ngspice exit 3"):
        divider(tmp_path)


def test_a_changed_version_at_the_same_path_runs_the_session_live(tmp_path, monkeypatch):
    calls = tmp_path / "calls"
    script = stand_in(tmp_path / "bin", monkeypatch, STAND_IN_VERSION, once_then_fail(calls))
    with spice.Session(DIVIDER, tmp_path) as session:
        session.send(SET)
    (script.parent / "version.txt").write_text(STAND_IN_VERSION.replace("ngspice-0", "ngspice-1"))
    monkeypatch.setattr(spice, "_versions", {})
    with pytest.raises(spice.MeasureError, match="ngspice stopped"):
        with spice.Session(DIVIDER, tmp_path) as session:
            session.send(SET)


def test_an_unchanged_ngspice_serves_the_deck_from_the_cache(tmp_path, monkeypatch):
    calls = tmp_path / "calls"
    stand_in(tmp_path / "bin", monkeypatch, STAND_IN_VERSION, once_then_fail(calls))
    assert divider(tmp_path) == pytest.approx(0.5)
    assert divider(tmp_path) == pytest.approx(0.5)
    assert calls.read_text().split() == ["-b", "deck.sp"]


def test_an_unchanged_ngspice_replays_the_session(tmp_path, monkeypatch):
    calls = tmp_path / "calls"
    stand_in(tmp_path / "bin", monkeypatch, STAND_IN_VERSION, once_then_fail(calls))
    for _ in range(2):
        with spice.Session(DIVIDER, tmp_path) as session:
            session.send(SET)
            assert read(session.send(READ)) == pytest.approx(1.5)
    assert calls.read_text().split() == ["-p", "session.sp"]


def test_ngspice_missing_from_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.MeasureError, match="ngspice not found"):
        spice.run(BATCH, tmp_path / "run")
    with pytest.raises(spice.MeasureError, match="ngspice not found"):
        spice.Session(DIVIDER, tmp_path / "session")
    with pytest.raises(spice.MeasureError, match="ngspice not found"):
        assemble.tables_key(flow.load("hd", "a21oi_2"))


@pytest.mark.parametrize("version, message", [(None, "ngspice -v failed"), ("", "ngspice -v printed no version")],
                         ids=["exit 3", "no text"])
def test_an_ngspice_without_a_version_fails(tmp_path, monkeypatch, version, message):
    stand_in(tmp_path / "bin", monkeypatch, version)
    with pytest.raises(spice.MeasureError, match=message):
        spice.run(BATCH, tmp_path / "run")


def test_the_table_key_follows_the_ngspice_version(tmp_path, monkeypatch):
    cell = flow.load("hd", "a21oi_2")
    # no code files in the key, so an edit to the code while this runs does not move it
    monkeypatch.setattr(assemble, "CODE", tmp_path)
    monkeypatch.setattr(spice, "simulator", lambda: "/opt/ngspice/bin/ngspice\nngspice-45\n")
    key = assemble.tables_key(cell)
    assert assemble.tables_key(cell) == key
    monkeypatch.setattr(spice, "simulator", lambda: "/opt/ngspice/bin/ngspice\nngspice-46\n")
    assert assemble.tables_key(cell) != key


def test_a_block_larger_than_the_pipes_comes_back_whole(tmp_path):
    """ngspice echoes each line it reads: a block of 200 kB must not stall the two processes."""
    block = "\n".join(f"echo \"@@ line{index} = {index}\"" for index in range(6000))
    found = {}

    def talk():
        with spice.Session(DIVIDER, tmp_path) as session:
            found["text"] = session.send(block)

    worker = threading.Thread(target=talk, daemon=True)
    worker.start()
    worker.join(120)
    assert not worker.is_alive(), "the session stalled on a large block"
    values = spice.parse(found["text"], [f"line{index}" for index in range(6000)], prefix="@@ ")
    assert values["line5999"] == 5999
