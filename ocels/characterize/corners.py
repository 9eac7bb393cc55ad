# ------------------------------------------------------------------------------
# corners.py    characterisation corners from the specification
# ------------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ocels.limits.toml"

# The skew corner has no Liberty by the specification.
LIBERTY_CORNERS = ("typ", "slow")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    vddh:    float
    temp:    float

    @property
    def library(self):
        return f"ocels_{self.name}_{volts(self.vdd)}_{volts(self.vddh)}_{self.temp:g}C".replace("-", "m")

    def supply(self, net):
        return {"VDD": self.vdd, "VDDH": self.vddh, "VSS": 0.0}[net]


def volts(value):
    return f"{value:.2f}".replace(".", "p") + "V"


def read(path=LIMITS):
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None

    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["params"]["vddh"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
    return corners


def corner(name, path=LIMITS):
    corners = read(path)
    if name not in LIBERTY_CORNERS:
        raise CornerError(f"{name} is not a Liberty corner, only {', '.join(LIBERTY_CORNERS)} are")
    if name not in corners:
        raise CornerError(f"{path} has no corner {name}")
    return corners[name]
