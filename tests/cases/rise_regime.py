"""The rise of dout between two loads of the grid, where its transition can jump, run outside CI.

Reads port 0's far cell on the corner's committed clock with the hardest legal start at loads between the grid's
first two, and gives for each the access, the rise transition, where its 10 % passage lies against the sense
enable's rise, and the error of a table that holds only the grid's two loads."""
import argparse
from pathlib import Path

import numpy as np

from ixcor import characterise as chz
from ixcor import decks
from ixcor.corners import parse_corner
from ixcor.measure import crossing, last_crossing
from ixcor.raw import read_raw
from ixcor.run import run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]
BIT = decks.Bit(127, 63)
SLEW = 0.005
LOADS = (0.0017225, 0.0025, 0.0035, 0.0045, 0.0055, 0.00689)


def passage(raw_path, timing, vdd):
    """The 10 % passage of the read of 1 and the sense enable's 50 % rise, in ns after the falling edge."""
    raw = read_raw(raw_path)
    t = raw.time * 1e9
    _, _, rise_1, _, rise_2, _, _ = timing.edges(SLEW)
    clock = raw["clk0"]
    fall = crossing(t, clock, vdd / 2, "fall", rise_1)
    rise = crossing(t, clock, vdd / 2, "rise", fall)
    low = last_crossing(t, raw[decks.pin_name("dout0[31]")], 0.1 * vdd, "rise", fall, rise)
    sense = crossing(t, raw["s_en0"], vdd / 2, "rise", fall)
    return low - fall, sense - fall


def largest_step(loads, transitions):
    """The neighbouring loads between which the rise transition changes most, and the change."""
    if len(loads) != len(transitions) or len(loads) < 2:
        raise ValueError("the loads and transitions must pair up, at least two of each")
    steps = np.abs(np.diff(np.asarray(transitions, dtype=float)))
    worst = int(steps.argmax())
    return loads[worst], loads[worst + 1], float(steps[worst])


def grid_errors(loads, values):
    """Error in percent of the value interpolated linearly between the first and the last load against the value
    measured at each load between them."""
    if len(loads) != len(values) or len(loads) < 3:
        raise ValueError("the loads and values must pair up, with at least one load between the ends")
    if any(value <= 0 for value in values):
        raise ValueError("every measured value must be positive")
    first, last = loads[0], loads[-1]
    errors = []
    for load, value in zip(loads[1:-1], values[1:-1]):
        share = (load - first) / (last - first)
        table = values[0] + share * (values[-1] - values[0])
        errors.append(100 * (table - value) / value)
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "rise_regime"))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--corner", default="TT_1p8V_25C")
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()
    corner = parse_corner(args.corner)

    header = chz.read_header(chz.shipped_liberty())
    timing = chz.read_timing(corner)
    lines = decks.reduced_lines(BIT)[0]
    folder = Path(args.build)

    def job(load):
        def run():
            text = decks.read_deck(BIT, corner, SLEW, load, timing, lines=lines)
            outcome = run_deck(text, folder / f"c{load:g}")
            figures = chz.measure_read(outcome.raw, BIT, corner, SLEW, load, timing, header)
            low, sense = passage(outcome.raw, timing, corner.vdd)
            outcome.raw.unlink()
            return figures, low, sense, outcome.core_seconds
        return run

    outcomes = run_all([job(load) for load in LOADS], chz.PER_RUN_MB, args.workers, label="read decks")
    text = [f"Rise of dout between loads at {corner.name}, run {args.run_id}",
            "Written by tests/cases/rise_regime.py. Far cell p0_r127_c63, slew 0.005 ns, on the committed clock of "
            f"{timing.high:g} ns with the hardest legal start; times in ns after the falling clock edge.", "",
            "load (fF)   access    rise transition   last 10 % passage   s_en 50 %   core-s"]
    for load, (figures, low, sense, cost) in zip(LOADS, outcomes):
        text.append(f"{load * 1000:8.4g}   {figures['access']:.4f}   {figures['rise_transition']:.4f}"
                    f"            {low:.4f}              {sense:.4f}      {cost:.0f}")
    first, second, step = largest_step(LOADS, [figures["rise_transition"] for figures, *_ in outcomes])
    text += ["", f"largest step between neighbouring loads: {step:.4f} ns, between {first * 1000:g} and "
                 f"{second * 1000:g} fF", "",
             f"a table holding only {LOADS[0] * 1000:g} and {LOADS[-1] * 1000:g} fF, interpolated linearly, against "
             "the measured values:"]
    for name in ("access", "rise_transition"):
        errors = grid_errors(LOADS, [figures[name] for figures, *_ in outcomes])
        text.append(f"  {name:16} " + "  ".join(f"{load * 1000:g} fF {error:+.1f} %"
                                              for load, error in zip(LOADS[1:-1], errors)))
    report = ROOT / "reports" / f"rise_regime_{corner.name}.txt"
    report.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
