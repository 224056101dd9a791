import math
import re
from dataclasses import dataclass

PROCESSES = ("TT", "FF", "SS", "SF", "FS")

_NAME = re.compile(r"^([A-Z]{2})_(\d+)p(\d+)V_(n?)(\d+)(?:p(\d+))?C$")


def _digits(value: float) -> str:
    text = f"{value:.6f}".rstrip("0")
    return text[:-1] if text.endswith(".") else text


@dataclass(frozen=True)
class Corner:
    """A process, supply (V) and temperature (C), named as the kit names its Liberty files."""

    process: str
    vdd: float
    temp: float

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"unknown process {self.process!r}, expected one of {', '.join(PROCESSES)}")
        if not (math.isfinite(self.vdd) and self.vdd > 0):
            raise ValueError(f"supply must be a positive number, got {self.vdd!r}")
        if not math.isfinite(self.temp):
            raise ValueError(f"temperature must be a finite number, got {self.temp!r}")

    @property
    def name(self) -> str:
        supply = _digits(self.vdd)
        if "." not in supply:
            supply += ".0"
        temperature = _digits(abs(self.temp))
        sign = "n" if self.temp < 0 and temperature != "0" else ""
        return f"{self.process}_{supply.replace('.', 'p')}V_{sign}{temperature.replace('.', 'p')}C"

    @property
    def extrapolated(self) -> bool:
        """True outside the -40 to 125 C range of the device models."""
        return self.temp < -40 or self.temp > 125

    def __str__(self) -> str:
        return self.name


def parse_corner(name: str) -> Corner:
    match = _NAME.match(name) if isinstance(name, str) else None
    if match is None:
        raise ValueError(f"garbled corner name {name!r}, expected a name like TT_1p8V_25C or TT_1p2V_n40C")
    process, volts, decimals, minus, degrees, fraction = match.groups()
    vdd = float(f"{volts}.{decimals}")
    temp = float(f"{degrees}.{fraction}" if fraction else degrees)
    if minus:
        temp = -temp
    try:
        corner = Corner(process, vdd, temp)
    except ValueError as error:
        raise ValueError(f"corner name {name!r}: {error}") from None
    if corner.name != name:
        raise ValueError(f"corner name {name!r} is not in canonical form, expected {corner.name!r}")
    return corner
