"""Time1 and Time2 of the write deck at its own step limit and at a four times smaller one, run outside CI."""
import argparse
import dataclasses
import importlib.util
from pathlib import Path

from ixcor import characterise as chz
from ixcor import step, write
from ixcor.corners import Corner
from ixcor.header import read_header
from ixcor.layout import far_and_near
from ixcor.run import run_all

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "write_step.txt"
CORNER = Corner("TT", 1.8, 100)
FIGURES = ("time1", "time2")

spec = importlib.util.spec_from_file_location("step_rule", Path(__file__).parent / "step_rule.py")
step_rule = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_rule)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "write_step"))
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    header = read_header(chz.shipped_liberty())
    slew = header.templates["CELL_TABLE"].index_1[-1]
    own = dataclasses.replace(chz.read_timing(CORNER), max_step=step.WRITE.max_step)
    quarter = dataclasses.replace(own, max_step=own.max_step / 4)
    bit = far_and_near(0)[0]
    lines = write.write_lines(bit)[0]
    folder = Path(args.build)

    def job(timing, name):
        return lambda: write.run_write(bit, CORNER, slew, timing, folder / name, lines)

    outcomes = run_all([job(own, "own"), job(quarter, "quarter")], chz.PER_RUN_MB, 2, label="write decks")
    for figures, wrong, _ in outcomes:
        if wrong:
            raise SystemExit(f"write_step: {wrong}")
    (first, _, cost_own), (second, _, cost_quarter) = outcomes
    moved = step_rule.moves(first, second, FIGURES)
    worst = step_rule.largest(moved)
    verdict = step_rule.holds(moved)
    rows = [f"{name.replace('time', 'Time')}  {first[name]:.6f} ns  {second[name]:.6f} ns  {moved[name]:+.3f} ps"
            for name in FIGURES]
    text = "\n".join([
        f"Write deck at two step limits, run {args.run_id}",
        f"Written by tests/cases/write_step.py. Port 0 far cell {bit.label} at {CORNER.name}, clock slew {slew:g} ns, "
        f"the committed clock of {own.high:g} ns high and low with the hardest legal start.",
        "",
        f"figure  step {own.max_step * 1000:g} ps  step {quarter.max_step * 1000:g} ps  move",
        *rows,
        "",
        f"largest move {worst:.3f} ps against the step rule's {step_rule.BOUND_PS} ps: "
        f"{'holds' if verdict else 'misses'}",
        f"cost {cost_own.core_seconds:.0f} and {cost_quarter.core_seconds:.0f} core-seconds",
    ]) + "\n"
    REPORT.write_text(text)
    print(text)
    return 0 if verdict else 1


if __name__ == "__main__":
    raise SystemExit(main())
