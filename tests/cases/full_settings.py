"""Integration settings for the full netlist, tried on the read deck of port 0's far cell at TT 1.8 V 100 C on the
reference clock, each against the read deck's own settings at a quarter of their step limit, run outside CI.

A setting keeps the full netlist's rule when every figure moves by at most a tenth of the arc bound (5 % or 2 ps,
whichever is larger) against that finer run. Its count of time points gives its share of a full run's cost."""
import argparse
import dataclasses
from pathlib import Path

from ixcor import characterise as chz
from ixcor import decks, reference
from ixcor.corners import Corner, corner_plan
from ixcor.header import read_header
from ixcor.run import run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "full_settings.txt"
CORNER = Corner("TT", 1.8, 100)
BIT = decks.Bit(127, 63)
SLEW = 0.005
LOAD = 0.00689
FIGURES = ("access", "rise_transition", "fall_delay", "fall_transition", "time3")
BOUND_PCT = 5.0
BOUND_PS = 2.0
SHARE = 0.1
# options and step limit (ns) of each candidate; the first row is the finer run
CANDIDATES = [
    ("finer", decks.READ_OPTIONS, 0.00125),
    ("gear default 10 ps", "method=gear", 0.01),
    ("gear default 20 ps", "method=gear", 0.02),
    ("gear reltol 1e-4 20 ps", "method=gear reltol=1e-4", 0.02),
    ("gear reltol 1e-4 50 ps", "method=gear reltol=1e-4", 0.05),
    ("gear reltol 1e-4 100 ps", "method=gear reltol=1e-4", 0.1),
    ("trap reltol 1e-4 50 ps", "method=trap reltol=1e-4", 0.05),
]


def bound_ps(value_ns):
    """A tenth of the arc bound for a figure of `value_ns`, in ps."""
    return SHARE * max(BOUND_PCT / 100 * value_ns * 1000, BOUND_PS)


def verdicts(fine, figures):
    """Each figure's move against the finer run in ps, with its bound, and whether every one keeps it."""
    rows = {}
    for name in FIGURES:
        moved = 1000 * (figures[name] - fine[name])
        rows[name] = (moved, bound_ps(fine[name]))
    return rows, all(abs(moved) <= bound for moved, bound in rows.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "full_settings"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    header = read_header(chz.shipped_liberty())
    timing = reference.full_timing(corner_plan(), CORNER.name)
    lines = decks.reduced_lines(BIT)[0]
    folder = Path(args.build)

    def job(name, options, step):
        def run():
            plan = dataclasses.replace(timing, max_step=step)
            text = decks.read_deck(BIT, CORNER, SLEW, LOAD, plan, lines=lines, options=options)
            outcome = run_deck(text, folder / name.replace(" ", "_"))
            figures = chz.measure_read(outcome.raw, BIT, CORNER, SLEW, LOAD, plan, header)
            outcome.raw.unlink()
            return figures, outcome.core_seconds
        return run

    outcomes = run_all([job(*candidate) for candidate in CANDIDATES], chz.PER_RUN_MB, args.workers,
                       label="read decks")
    (fine, fine_cost), rest = outcomes[0], outcomes[1:]
    text = [f"Integration settings for the full netlist on the read deck, run {args.run_id}",
            "Written by tests/cases/full_settings.py. Far cell p0_r127_c63 at TT_1p8V_100C, slew 0.005 ns, load "
            "0.00689 pF, on the reference clock of 5 ns high and low with the hardest legal start. Each setting is "
            f"compared with the read deck's own settings ({decks.READ_OPTIONS}) at a 1.25 ps step limit, "
            f"{fine['points']} points and {fine_cost:.0f} core-seconds; its bound is a tenth of the arc bound.", ""]
    for (name, options, step), (figures, cost) in zip(CANDIDATES[1:], rest):
        rows, kept = verdicts(fine, figures)
        text.append(f"{name}: {options}, step limit {step * 1000:g} ps, {figures['points']} points, "
                    f"{cost:.0f} core-seconds, {'keeps' if kept else 'breaks'} the rule")
        for figure, (moved, bound) in rows.items():
            text.append(f"  {figure:16} {figures[figure]:.5f} ns  {moved:+8.2f} ps  (bound {bound:.1f} ps)"
                        f"{'  over' if abs(moved) > bound else ''}")
    REPORT.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
