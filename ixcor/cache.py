import hashlib
import json
from pathlib import Path

CACHE_DIR = Path(__file__).resolve().parent.parent / "reference"
STIMULUS_KEYS = ("corner", "slew", "load", "port", "pin", "edge", "clock")
ENTRY_KEYS = ("key", "stimulus", "figures", "run", "points", "core_seconds", "peak_mb")


class CacheError(Exception):
    pass


class CacheMiss(CacheError):
    pass


def deck_key(deck_text, stimulus):
    """SHA-256 of a full deck's text and its stimulus parameters. The deck's .nodeset and .ic cards are left
    out: they hold the voltages of the operating point without wire sections, which that same text fixes."""
    missing = [key for key in STIMULUS_KEYS if key not in stimulus]
    extra = sorted(set(stimulus) - set(STIMULUS_KEYS))
    if missing or extra:
        raise CacheError(f"stimulus parameters must be exactly {', '.join(STIMULUS_KEYS)}; "
                         f"missing {missing}, unknown {extra}")
    lines = [line for line in deck_text.splitlines() if not line.startswith((".nodeset ", ".ic "))]
    text = "\n".join(lines) + "\n" + json.dumps(stimulus, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def fill_command(stimulus):
    clock = stimulus["clock"]
    cut = " --through-reset" if stimulus["edge"] == "reset" else ""
    return (f"ixcor reference {stimulus['corner']} --port {stimulus['port']} --slew {stimulus['slew']:g} "
            f"--load {stimulus['load']:g} --clock {clock[0]:g} {clock[1]:g}{cut}")


def store(key, stimulus, figures, run, points, core_seconds, peak_mb, folder=None):
    folder = Path(folder or CACHE_DIR)
    folder.mkdir(parents=True, exist_ok=True)
    entry = dict(key=key, stimulus=stimulus, figures=figures, run=run, points=points,
                 core_seconds=round(core_seconds, 1), peak_mb=round(peak_mb, 1))
    path = folder / f"{key}.json"
    path.write_text(json.dumps(entry, indent=1, sort_keys=True) + "\n")
    return path


def lookup(key, stimulus, folder=None):
    """The cached entry of a full run; a miss fails with the command that fills it."""
    path = Path(folder or CACHE_DIR) / f"{key}.json"
    if not path.exists():
        raise CacheMiss(f"no full-netlist run of {stimulus['corner']} port {stimulus['port']} {stimulus['pin']} "
                        f"{stimulus['edge']} in {path.parent.name}/ ({key[:12]}); fill it with: "
                        f"{fill_command(stimulus)}")
    try:
        entry = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CacheError(f"{path}: garbled cache entry ({error})") from error
    if not isinstance(entry, dict):
        raise CacheError(f"{path}: garbled cache entry, not an object")
    missing = [name for name in ENTRY_KEYS if name not in entry]
    if missing:
        raise CacheError(f"{path}: garbled cache entry, without {', '.join(missing)}")
    if entry["key"] != key or json.dumps(entry["stimulus"], sort_keys=True) != json.dumps(stimulus, sort_keys=True):
        raise CacheError(f"{path}: the entry's key or stimulus does not match its file")
    if not isinstance(entry["figures"], dict) or not entry["figures"]:
        raise CacheError(f"{path}: garbled cache entry, no figures")
    return entry
