import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("TT", "FF", "SS", "SF", "FS")
CORNERS = Path(__file__).resolve().parent.parent / "corners.toml"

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


class UsageError(Exception):
    pass


PLAN_KEYS = ("name", "sample", "ports", "far_only", "leave_out_reset", "leave_out_rise", "clock", "reference")
CLOCK_KEYS = ("high", "low", "time4", "time4_port", "run")
CLOCK_GRAIN = 0.1


def _index_pair(point):
    return (isinstance(point, list) and len(point) == 2
            and all(isinstance(index, int) and not isinstance(index, bool) and index >= 0 for index in point))


def _positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def _clock(clock, where):
    """The committed clock of a corner in ns, each value checked against the others."""
    if not isinstance(clock, dict):
        raise UsageError(f"{where}: key 'clock' must be a table {{high, low, time4, time4_port, run}}, not {clock!r}")
    unknown = sorted(set(clock) - set(CLOCK_KEYS))
    if unknown:
        raise UsageError(f"{where}: unknown key 'clock.{unknown[0]}', expected one of {', '.join(CLOCK_KEYS)}")
    missing = [key for key in CLOCK_KEYS if key not in clock]
    if missing:
        raise UsageError(f"{where}: key 'clock.{missing[0]}' is missing")
    for key in ("high", "low"):
        value = clock[key]
        if not (_positive(value) and abs(value - round(value / CLOCK_GRAIN) * CLOCK_GRAIN) <= 1e-9):
            raise UsageError(f"{where}: key 'clock.{key}' must be a positive whole multiple of "
                             f"{CLOCK_GRAIN:g} ns, not {value!r}")
    time4 = clock["time4"]
    if not _positive(time4):
        raise UsageError(f"{where}: key 'clock.time4' must be a positive number of ns, not {time4!r}")
    if time4 > clock["high"]:
        raise UsageError(f"{where}: key 'clock.time4' is {time4!r} ns, above the high phase of "
                         f"{clock['high']!r} ns")
    port = clock["time4_port"]
    if not (isinstance(port, int) and not isinstance(port, bool) and port in (0, 1)):
        raise UsageError(f"{where}: key 'clock.time4_port' must be port 0 or 1, not {port!r}")
    run = clock["run"]
    if not (isinstance(run, str) and run.strip()):
        raise UsageError(f"{where}: key 'clock.run' must name the run that measured Time4, not {run!r}")
    return {"high": float(clock["high"]), "low": float(clock["low"]), "time4": float(time4), "time4_port": port,
            "run": run}


def _reference(reference, clock, where):
    """A gate corner's reference clock: whole ns, each phase at least the committed one."""
    if not (isinstance(reference, dict) and set(reference) == {"high", "low"}):
        raise UsageError(f"{where}: key 'reference' must be a table {{high, low}}, not {reference!r}")
    for key in ("high", "low"):
        value = reference[key]
        if not (_positive(value) and value == round(value)):
            raise UsageError(f"{where}: key 'reference.{key}' must be a positive whole number of ns, not {value!r}")
        if clock is not None and value < clock[key]:
            raise UsageError(f"{where}: the committed {key} phase of {clock[key]:g} ns outgrew the reference clock's "
                             f"{value:g} ns; raise the reference clock and run every cached full run of the corner "
                             "again")
    return {"high": float(reference["high"]), "low": float(reference["low"])}


def corner_plan(path=CORNERS, text=None):
    """The characterised corners, the grid points that CI recomputes for each and its committed clock.

    `text`, when given, is read in place of the file's contents and named as `path`."""
    try:
        data = tomllib.loads(Path(path).read_text() if text is None else text)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UsageError(f"{path}: {error}") from error
    unknown = sorted(set(data) - {"corner"})
    if unknown:
        raise UsageError(f"{path}: unknown key {unknown[0]!r}; only [[corner]] tables are read")
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise UsageError(f"{path}: key 'corner' must be an array of tables, written [[corner]]")
    plan = {}
    for number, entry in enumerate(entries, 1):
        name = entry.get("name")
        where = f"{path}: [[corner]] {name if isinstance(name, str) else f'number {number}'}"
        unknown = sorted(set(entry) - set(PLAN_KEYS))
        if unknown:
            raise UsageError(f"{where}: unknown key {unknown[0]!r}, expected one of {', '.join(PLAN_KEYS)}")
        if not isinstance(name, str):
            raise UsageError(f"{where}: key 'name' must be a corner name string, not {name!r}")
        try:
            parse_corner(name)
        except ValueError as error:
            raise UsageError(f"{where}: key 'name': {error}") from error
        if name in plan:
            raise UsageError(f"{where}: key 'name' repeats a corner already planned")

        sample = entry.get("sample", "all")
        if sample not in ("all", "none") and not (isinstance(sample, list) and sample
                                                   and all(map(_index_pair, sample))):
            raise UsageError(f"{where}: key 'sample' must be \"all\", \"none\" or a list of [slew, load] index "
                             f"pairs, not {sample!r}")
        if isinstance(sample, list) and len({tuple(point) for point in sample}) != len(sample):
            raise UsageError(f"{where}: key 'sample' repeats a grid point: {sample!r}")

        ports = entry.get("ports", [0, 1])
        if not (isinstance(ports, list) and ports
                and all(isinstance(port, int) and not isinstance(port, bool) and port in (0, 1) for port in ports)
                and len(set(ports)) == len(ports)):
            raise UsageError(f"{where}: key 'ports' must be a list of distinct ports 0 and 1, not {ports!r}")

        far_only = entry.get("far_only", False)
        if not isinstance(far_only, bool):
            raise UsageError(f"{where}: key 'far_only' must be true or false, not {far_only!r}")

        left = {}
        for key in ("leave_out_reset", "leave_out_rise"):
            pins = entry.get(key, [])
            if not (isinstance(pins, list) and all(pin in ("dout0", "dout1") for pin in pins)
                    and len(set(pins)) == len(pins)):
                raise UsageError(f"{where}: key '{key}' must be a list of distinct pins dout0 and dout1, "
                                 f"not {pins!r}")
            left[key] = list(pins)

        clock = _clock(entry["clock"], where) if "clock" in entry else None
        reference = _reference(entry["reference"], clock, where) if "reference" in entry else None

        plan[name] = {"sample": sample, "ports": ports, "far_only": far_only, **left, "clock": clock,
                      "reference": reference}
    if not plan:
        raise UsageError(f"{path}: no corner")
    return plan
