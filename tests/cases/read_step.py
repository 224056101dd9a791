"""The far cell's read on its committed clock at its own step limit and at a four times smaller one, run outside CI."""
import argparse
import dataclasses
import importlib.util
from pathlib import Path

from ixcor import characterise as chz
from ixcor import decks, step
from ixcor.corners import Corner
from ixcor.header import read_header
from ixcor.run import run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "read_step.txt"
CORNER = Corner("TT", 1.8, 25)
BIT = decks.Bit(127, 63)
SLEW = 0.005
LOAD = 0.00689

spec = importlib.util.spec_from_file_location("step_rule", Path(__file__).parent / "step_rule.py")
step_rule = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_rule)

FIGURES = step_rule.FIGURES + ("time3",)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "read_step"))
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    header = read_header(chz.shipped_liberty())
    own = dataclasses.replace(chz.read_timing(CORNER), max_step=step.READ.max_step)
    quarter = dataclasses.replace(own, max_step=own.max_step / 4)
    lines = decks.reduced_lines(BIT)[0]
    folder = Path(args.build)

    def job(timing, name):
        def run():
            outcome = run_deck(decks.read_deck(BIT, CORNER, SLEW, LOAD, timing, lines=lines), folder / name)
            figures = chz.measure_read(outcome.raw, BIT, CORNER, SLEW, LOAD, timing, header)
            return figures, outcome.core_seconds
        return run

    (first, cost_own), (second, cost_quarter) = run_all([job(own, "own"), job(quarter, "quarter")],
                                                        chz.PER_RUN_MB, 2, label="read decks")
    moved = step_rule.moves(first, second, FIGURES)
    worst = step_rule.largest(moved)
    verdict = step_rule.holds(moved)
    rows = [f"{name:16} {first[name]:.6f} ns  {second[name]:.6f} ns  {moved[name]:+.3f} ps" for name in FIGURES]
    text = "\n".join([
        f"Read deck at two step limits, run {args.run_id}",
        f"Written by tests/cases/read_step.py. Far cell {BIT.label} of port 0 at {CORNER.name}, slew {SLEW:g} ns, "
        f"load {LOAD:g} pF, on the committed clock of {own.high:g} ns high and low with the hardest legal start.",
        "",
        f"figure           step {own.max_step * 1000:g} ps    step {quarter.max_step * 1000:g} ps   move",
        *rows,
        "",
        f"largest move {worst:.3f} ps against the step rule's {step_rule.BOUND_PS} ps: "
        f"{'holds' if verdict else 'misses'}",
        f"edges {first['fall_edge']} and {second['fall_edge']}",
        f"cost {cost_own:.0f} and {cost_quarter:.0f} core-seconds",
    ]) + "\n"
    REPORT.write_text(text)
    print(text)
    return 0 if verdict and first["fall_edge"] == second["fall_edge"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
