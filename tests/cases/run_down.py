"""How long the first read's bit line takes to run down in the long low phase of the hardest legal start,
far cell of each port on the corner's committed clock, run outside CI."""
import argparse
from pathlib import Path

import numpy as np

from ixcor import characterise as chz
from ixcor import decks
from ixcor.corners import parse_corner
from ixcor.header import read_header
from ixcor.layout import far_and_near
from ixcor.measure import crossing
from ixcor.raw import read_raw
from ixcor.run import run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "run_down.txt"


class RunDownError(Exception):
    pass


def run_down(t, raw, bit, vdd, clock_fall, next_rise):
    """Time from the clock's fall to the first of the first read's bit lines falling through 10% of vdd,
    or None when neither does before the next rising edge, and the lower line's level at that edge."""
    window = (t > clock_fall) & (t <= next_rise)
    if not window.any():
        raise RunDownError(f"no sample between the clock's fall at {clock_fall:.3f} ns and {next_rise:.3f} ns")
    times = []
    levels = []
    for line in ("bl", "br"):
        name = decks.bitline(bit.partner, line)
        values = np.asarray(raw[name], dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise RunDownError(f"{name} is garbled: {values.size} samples against {t.size} time points, "
                               "or not finite")
        levels.append(float(np.interp(next_rise, t, values)))
        if values[window].min() <= 0.1 * vdd:
            times.append(crossing(t, values, 0.1 * vdd, "fall", clock_fall))
    return (min(times) - clock_fall if times else None), min(levels)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="TT_1p8V_25C")
    parser.add_argument("--build", default=str(ROOT / "build" / "run_down"))
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    corner = parse_corner(args.corner)
    header = read_header(chz.shipped_liberty())
    template = header.templates["CELL_TABLE"]
    slew, load = template.index_1[-1], template.index_2[-1]
    timing = chz.read_timing(corner)
    bits = [far_and_near(port)[0] for port in (0, 1)]
    folder = Path(args.build)

    def job(bit):
        def run():
            text = decks.read_deck(bit, corner, slew, load, timing)
            return run_deck(text, folder / bit.label)
        return run

    outcomes = run_all([job(bit) for bit in bits], chz.PER_RUN_MB, 2, label="read decks")
    vdd = corner.vdd
    _, _, rise_1, _, _, _, _ = timing.edges(slew)
    rows = []
    missed = False
    for bit, outcome in zip(bits, outcomes):
        raw = read_raw(outcome.raw)
        t = raw.time * 1e9
        clock = raw[f"clk{bit.port}"]
        clock_fall = crossing(t, clock, 0.9 * vdd, "fall")
        took, lowest = run_down(t, raw, bit, vdd, clock_fall, rise_1)
        missed = missed or took is None
        shown = "not within the phase" if took is None else f"{took:.3f} ns"
        rows.append(f"{bit.label:12} {bit.partner.label:12} {shown:21} {lowest:.3f} V")

    text = "\n".join([
        f"Run-down of the first read's bit line in the long low phase, run {args.run_id}",
        f"Written by tests/cases/run_down.py. Read decks of the far cells at {corner.name}, clock slew {slew:g} ns, "
        f"load {load:g} pF, on the committed clock of {timing.high:g} ns high and low with the hardest legal start "
        f"(long low phase {timing.low_0:g} ns). The first read is of the partner; its run-down is timed from the "
        "clock falling through 90 % of the supply to the first of its column's bit lines falling through 10 %.",
        "",
        "far cell     first read   run-down              lower bit line at the next rising edge",
        *rows,
        "",
        "core-seconds " + ", ".join(f"{outcome.core_seconds:.0f}" for outcome in outcomes),
    ]) + "\n"
    REPORT.write_text(text)
    print(text)
    return 1 if missed else 0


if __name__ == "__main__":
    raise SystemExit(main())
