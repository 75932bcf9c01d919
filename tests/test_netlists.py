import pytest

from frayguard import extract, netlists


def test_offsets_follow_the_polarity():
    assert netlists.shift_expression("p", 0.95) == "{-nbti*0.95000}"
    assert netlists.shift_expression("n", 0.68) == "{pbti*0.68000}"


def test_levels_come_from_the_locked_corners():
    assert netlists.spec_levels(["hd", "hdll"]) == {"p": [0.25, 0.30], "n": [0.10]}


def test_device_line_names_the_aged_copy():
    device = extract.parse_device("X4 a_27_297# B1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.36 pd=2.72 w=1 l=0.15")
    line = netlists.device_line(device, 0.94957)
    assert line == ("X4 a_27_297# B1 Y VPB sky130_fd_pr__pfet_01v8_hvt__aged ad=0.36 pd=2.72 w=1 l=0.15 "
                    "dvth={-nbti*0.94957}")


def test_garbled_device_line_fails():
    with pytest.raises(ValueError):
        extract.parse_device("X4 a b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15")


def test_unknown_polarity_fails():
    with pytest.raises(ValueError):
        extract.polarity("sky130_fd_pr__res_generic_po")


def test_missing_schematic_port_stops_the_build():
    with pytest.raises(RuntimeError, match="A1"):
        extract.order_ports(["A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"],
                            ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"], "a21oi_2")


def test_ports_take_the_schematic_order():
    assert extract.order_ports(["VNB", "Y", "A", "VGND", "VPB", "VPWR"], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                               "inv") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_written_netlists_keep_the_schematic_ports():
    from frayguard import kit
    for lib_name in ("hd", "hdll"):
        lib = kit.library(lib_name)
        for short in kit.CELLS:
            path = netlists.netlist_path(lib_name, lib.cell(short))
            if not path.exists():
                pytest.fail(f"{path} missing: run python -m frayguard netlists first")
            header = [line for line in path.read_text().splitlines() if line.startswith(".subckt")][0]
            assert header.split()[2:] == kit.schematic_ports(lib, lib.cell(short))


def test_capacitors_come_in_one_order():
    from frayguard import extract
    first = extract.ordered_capacitors(["C0 Y A 0.1f", "C1 VGND B 0.2f", "C2 A B 0.3f"])
    second = extract.ordered_capacitors(["C5 A B 0.3f", "C9 A Y 0.1f", "C7 B VGND 0.2f"])
    assert first == second == ["C0 A B 0.3f", "C1 A Y 0.1f", "C2 B VGND 0.2f"]
    with pytest.raises(ValueError, match="not understood"):
        extract.ordered_capacitors(["C0 A B"])


# BUILD FOLDERS

def test_build_runs_each_step_in_its_own_folder(tmp_path, monkeypatch):
    from frayguard import devices, kit
    lib = kit.library("hd")
    cell = lib.cell("a21oi_2")
    ports = kit.schematic_ports(lib, cell)
    folders = {}

    # stand-ins for magic and ngspice
    def run_magic(library, names, folder):
        folders["extract"] = folder
        raw = tmp_path / f"{cell}.raw.spice"
        raw.write_text(f".subckt {cell} {' '.join(ports)}\n"
                       "X0 Y A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
        return {cell: raw}

    def measure_distinct(keys, folder):
        folders["threshold"] = folder
        return {key: 0.5 for key in keys}

    def calibrate(thresholds, levels, folder, aged_models):
        folders["calibration"] = folder
        return {key: {"vth0": vth0, "gain": 1.0, "coefficient": vth0} for key, vth0 in thresholds.items()}

    build = tmp_path / "build"
    monkeypatch.setattr(kit, "BUILD", build)
    monkeypatch.setattr(netlists, "NETLIST_DIR", build / "netlist")
    monkeypatch.setattr(netlists, "AGED_MODELS", build / "models" / "aged_devices.spice")
    monkeypatch.setattr(netlists, "VTH_REPORT", tmp_path / "device_vth.csv")
    monkeypatch.setattr(extract, "run_magic", run_magic)
    monkeypatch.setattr(devices, "measure_distinct", measure_distinct)
    monkeypatch.setattr(devices, "calibrate", calibrate)

    netlists.build(("hd",), ["a21oi_2"])
    assert folders == {"extract": build / "runs" / "extract_hd", "threshold": build / "runs" / "threshold",
                       "calibration": build / "runs" / "calibration"}
    written = (build / "netlist" / "hd" / f"{cell}.spice").read_text()
    assert "X0 Y A1 VGND VNB sky130_fd_pr__nfet_01v8__aged w=0.65 l=0.15 dvth={pbti*0.50000}" in written
