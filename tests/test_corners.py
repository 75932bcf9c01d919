import pytest

from frayguard import corners, kit
from frayguard.corners import Level

CORNER = """
[[corner]]
name = "{name}"
process = "{process}"
vdd = 1.8
temp = {temp}
params = {{{params}}}
"""


def write_limits(root, text):
    path = root / "signoff" / "hd.limits.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('kind = "models"\n' + text)


def corner(name="tt_025C_1v80_nbti25", process="tt", temp=25, params="nbti = 0.25"):
    return CORNER.format(name=name, process=process, temp=temp, params=params)


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    return tmp_path


def test_locked_hd_corners():
    assert corners.fixed("hd") == [Level("tt_025C_1v80", 1.8),
                                   Level("tt_025C_1v80_nbti25", 1.8, nbti=0.25),
                                   Level("tt_025C_1v80_nbti30", 1.8, nbti=0.30),
                                   Level("tt_025C_1v80_pbti10", 1.8, pbti=0.10)]


def test_temporary_corner_is_read(root):
    write_limits(root, corner(params="nbti = 0.25, vbn = 0.05"))
    assert corners.fixed("hd") == [Level("tt_025C_1v80_nbti25", 1.8, nbti=0.25, vbn=0.05)]


def test_unknown_parameter_fails(root):
    write_limits(root, corner(params="nbti = 0.25, vth_drift = 0.1"))
    with pytest.raises(ValueError, match="vth_drift"):
        corners.fixed("hd")


@pytest.mark.parametrize("process,temp,good", [("tt", 25, True), ("ss", 25, False), ("tt", 26, False),
                                               ("tt", 24, False)])
def test_only_tt_25_corners(root, process, temp, good):
    write_limits(root, corner(process=process, temp=temp))
    if good:
        assert corners.fixed("hd")[0].temp == 25
    else:
        with pytest.raises(ValueError, match="not a tt 25 C corner"):
            corners.fixed("hd")


def test_file_without_corners_fails(root):
    write_limits(root, "")
    with pytest.raises(ValueError, match="no corners"):
        corners.fixed("hd")


def test_garbled_file_fails(root):
    write_limits(root, corner().replace("vdd = 1.8", "vdd = "))
    with pytest.raises(ValueError):
        corners.fixed("hd")


def test_missing_file_fails(root):
    with pytest.raises(FileNotFoundError, match="hd.limits.toml"):
        corners.fixed("hd")


def test_by_name():
    assert [level.name for level in corners.by_name("hd", ["tt_025C_1v80_pbti10", "tt_025C_1v80"])] == [
        "tt_025C_1v80_pbti10", "tt_025C_1v80"]
    with pytest.raises(KeyError, match="tt_025C_1v80_nbti99"):
        corners.by_name("hd", ["tt_025C_1v80", "tt_025C_1v80_nbti99"])
