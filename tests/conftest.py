import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def aged_models(tmp_path_factory):
    from frayguard import devices
    path = tmp_path_factory.mktemp("models") / "aged_devices.spice"
    return devices.write_aged_models(["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                      "sky130_fd_pr__special_nfet_01v8"], path)
