import argparse
import json
import math
import re
from pathlib import Path

import numpy as np

from ixcor import characterise, decks, measure, step
from ixcor.corners import Corner
from ixcor.header import read_header
from ixcor.raw import read_raw
from ixcor.run import run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "step_rule.txt"
FIGURES = ("access", "rise_transition", "fall_delay", "fall_transition")
BOUND_PS = 0.2
BUDGET_CORE_SECONDS = 60
COST_REPEATS = 3
POINTS = {
    "TT_1p8V_25C": (Corner("TT", 1.8, 25), decks.Bit(127, 63), 0.005, 0.00689),
    "TT_1p8V_100C": (Corner("TT", 1.8, 100), decks.Bit(0, 0, 1), 0.04, 0.02756),
}

# name: ngspice options, step limit in ns, print step as a fraction of the step limit
SETTINGS = {
    "gear 10 ps": ("method=gear", 0.01, 10),
    "gear 10 ps, print step 10 ps": ("method=gear", 0.01, 1),
    "gear 10 ps, trtol=1": ("method=gear trtol=1", 0.01, 10),
    "gear 10 ps, reltol=1e-4": ("method=gear reltol=1e-4", 0.01, 10),
    "gear 10 ps, abstol=1e-15 vntol=1e-9": ("method=gear abstol=1e-15 vntol=1e-9", 0.01, 10),
    "gear 2.5 ps": ("method=gear", 0.0025, 10),
    "trap 10 ps": ("method=trap", 0.01, 10),
    "trap 10 ps, chgtol=1e-17 trtol=1": ("method=trap chgtol=1e-17 trtol=1", 0.01, 10),
    "trap 5 ps, reltol=1e-4": ("method=trap reltol=1e-4", 0.005, 10),
    "trap 5 ps, reltol=1e-4 chgtol=1e-16": ("method=trap reltol=1e-4 chgtol=1e-16", 0.005, 10),
    "trap 4 ps, reltol=1e-4 chgtol=1e-16": ("method=trap reltol=1e-4 chgtol=1e-16", 0.004, 10),
    "trap 5 ps, reltol=1e-4 chgtol=1e-16 trtol=3": ("method=trap reltol=1e-4 chgtol=1e-16 trtol=3", 0.005, 10),
    "trap 5 ps, reltol=5e-5 chgtol=1e-16": ("method=trap reltol=5e-5 chgtol=1e-16", 0.005, 10),
    "trap 4 ps, reltol=5e-5 chgtol=1e-16": ("method=trap reltol=5e-5 chgtol=1e-16", 0.004, 10),
}
TODAY = "gear 10 ps"
COST = (TODAY, "trap 10 ps", "trap 5 ps, reltol=1e-4 chgtol=1e-16")


class StepRuleError(Exception):
    pass


def moves(coarse, fine, figures=FIGURES):
    """Change of each figure in ps from a run to the same run at a four times smaller step limit."""
    change = {}
    for figure in figures:
        try:
            values = float(coarse[figure]), float(fine[figure])
        except (KeyError, TypeError, ValueError) as error:
            raise StepRuleError(f"{figure}: no figure to compare ({error!r})") from error
        if not all(math.isfinite(value) for value in values):
            raise StepRuleError(f"{figure}: {values[0]!r} and {values[1]!r} are not both finite")
        change[figure] = (values[1] - values[0]) * 1e3
    return change


def largest(change):
    """The largest move in ps, of either sign."""
    if not change:
        raise StepRuleError("no move to judge")
    return max(abs(value) for value in change.values())


def holds(change):
    return largest(change) <= BOUND_PS


def committed(corner):
    """Name of the setting that the read decks use at the corner."""
    own = (step.READ.options, step.READ.max_step, 10)
    for name, values in SETTINGS.items():
        if values == own:
            return name
    raise StepRuleError(f"{corner.name}: no setting of the study is the read decks' own {own}")


def study():
    return {"TT_1p8V_25C": list(SETTINGS),
            "TT_1p8V_100C": [TODAY, committed(POINTS["TT_1p8V_100C"][0])]}


def timing_of(point, max_step):
    plan = characterise.read_timing(POINTS[point][0])
    return decks.Timing(plan.warm, plan.high, plan.low, max_step)


def deck_text(point, name, max_step, lines):
    corner, bit, slew, load = POINTS[point]
    options, _, divisor = SETTINGS[name]
    text = decks.read_deck(bit, corner, slew, load, timing_of(point, max_step), lines=lines, options=options)
    text, count = re.subn(r"^\.tran \S+", f".tran {max_step / divisor:g}n", text, flags=re.MULTILINE)
    if count != 1:
        raise StepRuleError(f"{point}: expected one .tran line in the deck")
    return text


def folder_of(run_id, *parts):
    return ROOT / "build" / "step_rule" / run_id / "/".join(re.sub(r"[^\w.=-]+", "_", part) for part in parts)


def run_decks(run_id, workers):
    """Every setting of the study at its own step limit and at a quarter of it."""
    chosen = study()
    lines = {point: decks.reduced_lines(POINTS[point][1])[0] for point in chosen}
    keys = [(point, name, size) for point, names in chosen.items() for name in names
            for size in ("own", "quarter")]

    def job(point, name, size):
        step = SETTINGS[name][1] / (4 if size == "quarter" else 1)
        text = deck_text(point, name, step, lines[point])
        return lambda: run_deck(text, folder_of(run_id, point, name, size))

    outcomes = run_all([job(*key) for key in keys], characterise.PER_RUN_MB, workers, label="step rule")
    return [dict(point=point, name=name, size=size, max_step=SETTINGS[name][1] / (4 if size == "quarter" else 1),
                 raw=str(outcome.raw), core_seconds=outcome.core_seconds, peak_mb=outcome.peak_mb)
            for (point, name, size), outcome in zip(keys, outcomes)]


_linear_crossing = measure.crossing


def cubic_crossing(time, values, level, direction, start=0.0):
    """The linear crossing moved onto a cubic through the two samples either side of it."""
    linear = _linear_crossing(time, values, level, direction, start)
    time = np.asarray(time, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    index = int(np.searchsorted(time, linear)) - 1
    if index < 1 or index + 2 >= time.size:
        raise StepRuleError(f"the crossing at {linear:g} has no two samples on each side")
    origin = time[index]
    span = time[index - 1:index + 3] - origin
    fit = np.polynomial.Polynomial.fit(span, values[index - 1:index + 3] - level, 3).convert()
    roots = [root.real for root in fit.roots() if abs(root.imag) < 1e-12 and span[0] <= root.real <= span[-1]]
    if not roots:
        raise StepRuleError(f"the cubic through the samples around {linear:g} does not reach {level:g}")
    return origin + min(roots, key=lambda root: abs(origin + root - linear))


def measure_both(raw, point, timing, header):
    """The read's figures with the linear crossings of the measurement and with cubic ones."""
    corner, bit, slew, load = POINTS[point]
    linear = characterise.measure_read(raw, bit, corner, slew, load, timing, header)
    # measure_read and transition look the crossing up by module name, so both are swapped
    characterise.crossing = measure.crossing = cubic_crossing
    try:
        cubic = characterise.measure_read(raw, bit, corner, slew, load, timing, header)
    finally:
        characterise.crossing = measure.crossing = _linear_crossing
    return linear, cubic


def drift(raw, point, timing):
    """Highest dout level before the sense enable of the read of 1, and dout's slope where it
    first passes the 90 percent level."""
    corner, bit, slew, _ = POINTS[point]
    data = read_raw(raw)
    time = data.time * 1e9
    dout = np.asarray(data[decks.pin_name(f"dout{bit.port}[{bit.bit}]")])
    clock_fall = timing.edges(slew)[3]
    sense = _linear_crossing(time, data[f"s_en{bit.port}"], corner.vdd / 2, "rise", clock_fall)
    level = 0.9 * corner.vdd
    at = _linear_crossing(time, dout, level, "rise", clock_fall)
    index = int(np.searchsorted(time, at))
    slope = (dout[index] - dout[index - 1]) / (time[index] - time[index - 1])
    window = (time > clock_fall) & (time < sense)
    return dict(peak_v=float(dout[window].max()), level_v=level, slope_v_per_ns=float(slope))


def measure_decks(ran):
    header = read_header(characterise.shipped_liberty())
    runs = {}
    for deck in ran:
        timing = timing_of(deck["point"], deck["max_step"])
        linear, cubic = measure_both(deck["raw"], deck["point"], timing, header)
        entry = dict(deck, points=linear["points"], figures={f: linear[f] for f in FIGURES},
                     interpolation_ps={f: (cubic[f] - linear[f]) * 1e3 for f in FIGURES},
                     drift=drift(deck["raw"], deck["point"], timing))
        runs.setdefault(deck["point"], {}).setdefault(deck["name"], {})[deck["size"]] = entry
    return runs


def run_cost(run_id, workers):
    """The own-step read of the settings compared for cost, all at once, COST_REPEATS times over."""
    point = "TT_1p8V_25C"
    names = list(COST) + [committed(POINTS[point][0])]
    lines = decks.reduced_lines(POINTS[point][1])[0]
    cost = {name: [] for name in names}
    for repeat in range(COST_REPEATS):
        jobs = [lambda name=name: run_deck(deck_text(point, name, SETTINGS[name][1], lines),
                                           folder_of(run_id, "cost", str(repeat), name))
                for name in names]
        for name, outcome in zip(names, run_all(jobs, characterise.PER_RUN_MB, workers, label="step rule cost")):
            cost[name].append(dict(core_seconds=outcome.core_seconds, peak_mb=outcome.peak_mb,
                                   points=read_raw(outcome.raw).points))
    return cost


def table(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def corner_label(point):
    corner = POINTS[point][0]
    return f"{corner.process} {corner.vdd:g} V {corner.temp:g} C"


def report(result):
    runs, cost = result["runs"], result["cost"]
    point = "TT_1p8V_25C"
    chosen = committed(POINTS[point][0])
    lines = [f"Step rule of the read deck, written by tests/cases/step_rule.py from the runs of run {result['run_id']}",
             "",
             "Each setting below is run at its own step limit and at a four times smaller one. A move is the",
             "second run's figure less the first's, in ps. The rule holds when no figure moves by more than",
             f"{BOUND_PS:g} ps. Interp. is the largest change of a figure of the first run when every crossing is",
             "taken on a cubic through the four samples around it instead of the straight line between two.",
             "The print step is a tenth of the step limit unless named. Core-seconds, time points and peak",
             "memory are those of one read.", ""]
    rows = [["point", "corner", "bit", "slew ns", "load pF"]]
    for name in runs:
        _, bit, slew, load = POINTS[name]
        rows.append([name, corner_label(name), f"port {bit.port}, row {bit.row}, column {bit.column}",
                     f"{slew:g}", f"{load:g}"])
    lines += table(rows) + [""]

    rows = [["point", "setting", "access", "rise tr.", "fall delay", "fall tr.", "interp.", "points",
             "core-s", "core-s /4", "rule"]]
    worst = {}
    for name, settings in runs.items():
        for setting, pair in settings.items():
            own = pair["own"]
            change = moves(own["figures"], pair["quarter"]["figures"])
            worst[name, setting] = largest(change)
            rows.append([name, setting + (" (committed)" if setting == chosen else "")]
                        + [f"{change[f]:+.3f}" for f in FIGURES]
                        + [f"{max(abs(v) for v in own['interpolation_ps'].values()):.3f}", str(own["points"]),
                           f"{own['core_seconds']:.1f}", f"{pair['quarter']['core_seconds']:.1f}",
                           "holds" if holds(change) else "fails"])
    lines += table(rows)
    lines += ["", "These runs went four at a time on a machine shared with other work, so their core-seconds",
              f"scatter. The reads below were run for cost alone, the {len(cost)} settings at once, "
              f"{COST_REPEATS} times over.", ""]

    rows = [["setting", "points", "core-s mean", "core-s range", "peak MB"]]
    for setting, repeats in cost.items():
        seconds = [repeat["core_seconds"] for repeat in repeats]
        rows.append([setting + (" (committed)" if setting == chosen else ""), str(repeats[0]["points"]),
                     f"{sum(seconds) / len(seconds):.1f}", f"{min(seconds):.1f} to {max(seconds):.1f}",
                     f"{max(repeat['peak_mb'] for repeat in repeats):.0f}"])
    lines += table(rows) + [""]

    mean = {setting: sum(r["core_seconds"] for r in repeats) / len(repeats) for setting, repeats in cost.items()}
    holding = [setting for setting in cost if worst[point, setting] <= BOUND_PS]
    cheapest = min(holding, key=lambda setting: mean[setting])
    within = [setting for setting in cost if mean[setting] <= BUDGET_CORE_SECONDS]
    lines += [f"The read decks use \"{chosen}\".",
              f"Its largest move is {worst[point, chosen]:.3f} ps at {corner_label(point)} and "
              f"{worst['TT_1p8V_100C', chosen]:.3f} ps at {corner_label('TT_1p8V_100C')}.",
              f"A read at {corner_label(point)} costs {mean[chosen]:.1f} core-seconds with it and "
              f"{mean[TODAY]:.1f} with \"{TODAY}\", the setting before."]
    if cheapest != chosen:
        lines += [f"\"{cheapest}\" holds the rule at {mean[cheapest]:.1f} core-seconds, "
                  f"with a largest move of {worst[point, cheapest]:.3f} ps."]
        others = [setting for setting in runs[point] if setting != cheapest
                  and SETTINGS[setting][0] == SETTINGS[cheapest][0] and worst[point, setting] > BOUND_PS]
        if others:
            lines += [f"It was not taken because the same options fail at another step limit "
                      f"(\"{others[0]}\", {worst[point, others[0]]:.3f} ps)."]
    budget = f"the budget of {BUDGET_CORE_SECONDS} core-seconds a read (ixcor architecture, section Budgets)"
    if within:
        best = min(within, key=lambda setting: worst[point, setting])
        lines += [f"Of the settings within {budget},",
                  f"\"{best}\" moves least, by up to {worst[point, best]:.3f} ps."]
    else:
        lines += [f"No setting compared for cost stays within {budget}."]

    shape = runs[point][chosen]["own"]["drift"]
    lines += ["", f"At {corner_label(point)}, dout's drift before the sense enable peaks at "
              f"{shape['peak_v'] * 1e3:.1f} mV, {(shape['peak_v'] - shape['level_v']) * 1e3:.1f} mV above the 90",
              f"percent level, and passes that level at {shape['slope_v_per_ns']:.3f} V/ns. The end of the rise "
              f"transition there moves",
              f"by {1 / shape['slope_v_per_ns']:.1f} ps for each mV of dout, so the read decks tighten reltol."]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Step rule of the read deck")
    parser.add_argument("run_id")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--stage", choices=("all", "measure", "report"), default="all",
                        help="measure: measure the kept raw files again; report: rewrite the report only")
    args = parser.parse_args(argv)
    path = ROOT / "build" / "step_rule" / args.run_id / "results.json"
    if args.stage == "all":
        result = dict(run_id=args.run_id, bound_ps=BOUND_PS, decks=run_decks(args.run_id, args.workers))
        path.write_text(json.dumps(result, indent=1) + "\n")
        result["cost"] = run_cost(args.run_id, args.workers)
        path.write_text(json.dumps(result, indent=1) + "\n")
    else:
        result = json.loads(path.read_text())
    if args.stage != "report":
        result["runs"] = measure_decks(result["decks"])
        path.write_text(json.dumps(result, indent=1) + "\n")
    REPORT.write_text("\n".join(report(result)) + "\n")


if __name__ == "__main__":
    main()
