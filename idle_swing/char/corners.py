"""Characterisation corners."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from idle_swing import ROOT
from idle_swing.char.ngspice import KIT, pdk_root

LIMITS = ROOT / "signoff" / "idle_swing.limits.toml"
SUPPLIES = ("VDD", "VINT", "VSS")

# Map the corner's process to each model library's section; the diode library has no skewed sections
_MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
_DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}


class CornerError(RuntimeError):
    """A corner that is not in the limits file or cannot be modelled."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict[str, float] = field(default_factory=dict)

    @property
    def vint(self) -> float:
        if "vint" not in self.params:
            raise CornerError(f"corner {self.name} has no vint parameter")
        return float(self.params["vint"])

    def rail(self, supply: str) -> float:
        """Voltage of a supply port at this corner."""
        if supply not in SUPPLIES:
            raise CornerError(f"no rail named {supply}")
        return {"VDD": self.vdd, "VINT": self.vint, "VSS": 0.0}[supply]

    def header(self) -> str:
        """Model libraries, temperature and parameters for a deck."""
        if self.process not in _MOS or self.process not in _DIODE:
            raise CornerError(f"corner {self.name}: unknown process {self.process!r}")
        models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
        lines = [
            f".lib {models / 'cornerMOSlv.lib'} {_MOS[self.process]}",
            f".lib {models / 'cornerMOShv.lib'} {_MOS[self.process]}",
            f".lib {models / 'cornerRES.lib'} res_{self.res}",
            f".lib {models / 'cornerCAP.lib'} cap_{self.cap}",
            f".lib {models / 'cornerDIO.lib'} {_DIODE[self.process]}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ]
        lines += [f".param {name}={value:g}" for name, value in sorted(self.params.items())]
        return "\n".join(lines) + "\n"


def load(path: Path = LIMITS) -> dict[str, Corner]:
    """Corners of the locked limits file, by name."""
    if not path.is_file():
        raise CornerError(f"{path}: no limits file")
    corners: dict[str, Corner] = {}
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"),
                            {key: float(value) for key, value in entry.get("params", {}).items()})
        except KeyError as missing:
            raise CornerError(f"{path}: a corner lacks {missing}") from None
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path}: no [[corner]]")
    return corners


def get(name: str, path: Path = LIMITS) -> Corner:
    corners = load(path)
    if name not in corners:
        raise CornerError(f"no corner {name!r} in {path}; there are {', '.join(corners)}")
    return corners[name]
