import tomllib
from dataclasses import dataclass

from . import kit

PARAMS = ("nbti", "pbti", "vbp", "vbn")


@dataclass(frozen=True)
class Level:
    name: str
    vdd: float
    nbti: float = 0.0
    pbti: float = 0.0
    vbp: float = 0.0
    vbn: float = 0.0
    temp: float = 25.0

    def params(self):
        return {"nbti": self.nbti, "pbti": self.pbti, "vbp": self.vbp, "vbn": self.vbn}


def fixed(lib):
    """The fixed corners of the locked specification."""
    path = kit.ROOT / "signoff" / f"{lib}.limits.toml"
    if not path.exists():
        raise FileNotFoundError(f"locked specification missing: {path}")
    spec = tomllib.loads(path.read_text())
    levels = []
    for corner in spec.get("corner", []):
        params = corner.get("params", {})
        unknown = set(params) - set(PARAMS)
        if unknown:
            raise ValueError(f"corner {corner['name']} has unknown parameters {sorted(unknown)}")
        if corner.get("process") != "tt" or corner.get("temp") != 25:
            raise ValueError(f"corner {corner['name']} is not a tt 25 C corner")
        levels.append(Level(corner["name"], float(corner["vdd"]), **{key: float(params.get(key, 0.0)) for key in PARAMS}))
    if not levels:
        raise ValueError(f"no corners in {path}")
    return levels


def by_name(lib, names):
    levels = {level.name: level for level in fixed(lib)}
    missing = [name for name in names if name not in levels]
    if missing:
        raise KeyError(f"unknown corners for {lib}: {', '.join(missing)}")
    return [levels[name] for name in names]
