"""Time1 and Time2 of the write deck at its own step limit and at a four times smaller one, run outside CI."""
import argparse
import dataclasses
from pathlib import Path

from ixcor import characterise as chz
from ixcor import cycle, write
from ixcor.corners import Corner
from ixcor.header import read_header
from ixcor.layout import far_and_near
from ixcor.run import run_all

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "write_step.txt"
CORNER = Corner("TT", 1.8, 100)
BOUND_PS = 0.2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "write_step"))
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    header = read_header(chz.shipped_liberty())
    slew = header.templates["CELL_TABLE"].index_1[-1]
    clock = chz.read_timing(CORNER)
    own = cycle.table_timing(clock.high, clock.low)
    quarter = dataclasses.replace(own, max_step=own.max_step / 4)
    bit = far_and_near(0)[0]
    lines = write.write_lines(bit)[0]
    folder = Path(args.build)

    def job(timing, name):
        return lambda: write.run_write(bit, CORNER, slew, timing, header, folder / name, lines)

    outcomes = run_all([job(own, "own"), job(quarter, "quarter")], chz.PER_RUN_MB, 2, label="write decks")
    for figures, wrong, _ in outcomes:
        if wrong:
            raise SystemExit(f"write_step: {wrong}")
    (first, _, cost_own), (second, _, cost_quarter) = outcomes
    rows = []
    for name in ("time1", "time2"):
        move = 1000 * (second[name] - first[name])
        rows.append(f"{name.replace('time', 'Time')}  {first[name]:.6f} ns  {second[name]:.6f} ns  {move:+.3f} ps")
    worst = max(abs(1000 * (second[n] - first[n])) for n in ("time1", "time2"))
    text = "\n".join([
        f"Write deck at two step limits, run {args.run_id}",
        f"Written by tests/cases/write_step.py. Port 0 far cell {bit.label} at {CORNER.name}, clock slew {slew:g} ns, "
        f"the committed clock of {clock.high:g} ns high and low with the hardest legal start.",
        "",
        f"figure  step {own.max_step * 1000:g} ps  step {quarter.max_step * 1000:g} ps  move",
        *rows,
        "",
        f"largest move {worst:.3f} ps against the step rule's {BOUND_PS} ps: {'holds' if worst <= BOUND_PS else 'misses'}",
        f"cost {cost_own.core_seconds:.0f} and {cost_quarter.core_seconds:.0f} core-seconds",
    ]) + "\n"
    REPORT.write_text(text)
    print(text)
    return 0 if worst <= BOUND_PS else 1


if __name__ == "__main__":
    raise SystemExit(main())
