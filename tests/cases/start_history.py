"""The read deck's start against the full netlist's, run outside CI.

Runs the reduced deck of each finished full run (full_run.json of `ixcor reference --through-reset`) on that
run's clock at its point with three histories before the first read: the stated levels held in the operating
point ("held", the tables' start), the full netlist's own start ("idle": the cells held, the lines and latches
given as .nodeset, so that each line settles to its leakage balance), and that start with one read of the first
address before the first cycle ("idle, pre-read"), whose precharge leaves the lines where a run of reads leaves
them. The idle start is also run on the full netlist's settings (gear, 10 ps) and at a four times shorter step
with gear and with the read decks' own settings, which shows whether a figure follows the integration.
Writes reports/start_history_CORNER.txt."""
import argparse
import json
from dataclasses import replace
from pathlib import Path

from ixcor import characterise as chz
from ixcor import decks, reference
from ixcor.corners import parse_corner
from ixcor.header import read_header
from ixcor.run import run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ("access", "rise_transition", "fall_delay", "fall_transition", "time3")
LEVELS = ("bl", "br", "dint", "dint_bar")
OWN = (decks.READ_OPTIONS, 0.005)
# label, read start, read before the first cycle, options and step limit in ns
HISTORIES = (("held", "held", False, *OWN), ("idle", "idle", False, *OWN), ("idle, pre-read", "idle", True, *OWN),
             ("idle, gear 10 ps", "idle", False, "method=gear", 0.01),
             ("idle, gear 2.5 ps", "idle", False, "method=gear", 0.0025),
             ("idle, own 1.25 ps", "idle", False, decks.READ_OPTIONS, 0.00125))


def bit_of(label):
    port, row, column = (int(part[1:]) for part in label.split("_"))
    return decks.Bit(row, column, port)


def history_run(run, start, pre_read, options, max_step, folder, header):
    """The reduced deck on the full run's clock and point with one history and one integration."""
    corner = parse_corner(run["corner"])
    bit = bit_of(run["bit"])
    timing = replace(decks.Timing(**run["timing"]), max_step=max_step, pre_read=pre_read)
    text = decks.read_deck(bit, corner, run["slew"], run["load"], timing, lines=decks.reduced_lines(bit)[0],
                           saved=reference.full_saved(bit), options=options, start=start)
    outcome = run_deck(text, folder)
    figures = reference.measure_through_reset(outcome.raw, bit, corner, run["slew"], timing, header)
    return figures, outcome.core_seconds


def report(runs, results, run_id):
    lines = [f"Histories before the first read on the reduced deck, run {run_id}",
             "Written by tests/cases/start_history.py. Each finished full run's point and clock, the reduced deck on",
             "its own settings (trapezoidal, reltol 5e-5, chgtol 1e-16, 5 ps) with three histories: held (every stated level held",
             "in the operating point, the lines at the precharged level; the tables' start), idle (the full netlist's",
             "start: the cells held, the lines and latches as .nodeset, each line at its leakage balance) and idle",
             "with one read of the first address before the first cycle (pre-read); then the idle start on the full",
             "netlist's settings (gear at the default tolerances, 10 ps), on gear with a 2.5 ps step and on its own",
             "settings with a 1.25 ps step. Figures in ns, the difference from the full netlist's in percent; levels",
             "in V at the measured read's falling edge.", ""]
    for run, found in zip(runs, results):
        timing = run["timing"]
        lines.append(f"{run['corner']} {run['bit']}, slew {run['slew']:g} ns, load {run['load']:g} pF, "
                     f"{timing['high']:g} ns high and low, full netlist run {run.get('run', 'named in its folder')}")
        lines.append("  history          " + "".join(f"{name:>22}" for name in FIGURES) + "  core-s")
        full = run["figures"]
        lines.append("  full netlist     " + "".join(f"{full[name]:>22.4f}" for name in FIGURES))
        for (label, *_), (figures, cost) in zip(HISTORIES, found):
            cells = "".join(f"{figures[name]:>12.4f} {100 * (figures[name] - full[name]) / full[name]:+7.2f} %"
                            for name in FIGURES)
            lines.append(f"  {label:16}{cells}  {cost:6.0f}")
        lines.append("  levels           " + "".join(f"{name:>10}" for name in LEVELS))
        lines.append("  full netlist     " + "".join(f"{full['levels_at_fall'][name]:>10.3f}" for name in LEVELS))
        for (label, *_), (figures, _) in zip(HISTORIES, found):
            lines.append(f"  {label:16} " + "".join(f"{figures['levels_at_fall'][name]:>10.3f}" for name in LEVELS))
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="full_run.json files of finished runs cut after the reset")
    parser.add_argument("--build", default=str(ROOT / "build" / "start_history"))
    parser.add_argument("--run-id", required=True)
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args()
    header = read_header(chz.shipped_liberty())
    runs = []
    for path in args.runs:
        run = json.loads(Path(path).read_text())
        if not run.get("figures") or "levels_at_fall" not in run["figures"]:
            raise SystemExit(f"{path}: not a finished run cut after the reset of the read of 1")
        run["run"] = Path(path).parent.name
        runs.append(run)
    folder = Path(args.build)

    def job(index, run, number, history):
        _, start, pre_read, options, max_step = history
        return lambda: history_run(run, start, pre_read, options, max_step, folder / f"{index}_{number}", header)

    jobs = [job(i, run, n, history) for i, run in enumerate(runs) for n, history in enumerate(HISTORIES)]
    done = run_all(jobs, chz.PER_RUN_MB, args.workers, label="histories")
    results = [done[i * len(HISTORIES):(i + 1) * len(HISTORIES)] for i in range(len(runs))]
    text = report(runs, results, args.run_id)
    corner = runs[0]["corner"]
    (ROOT / "reports" / f"start_history_{corner}.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
