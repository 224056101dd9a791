"""The step rule of the read decks, the write deck and the macro model's read bench at TT 1.8 V 100 C on the
committed clock: each deck's run before the step policy, its policy run and its finer run, and the candidate
policies that were measured to choose it, run outside CI."""
import argparse
import dataclasses
import json
import math
import threading
import tomllib
from pathlib import Path

from ixcor import characterise as chz
from ixcor import decks, signoff_bench, step, write
from ixcor.corners import Corner
from ixcor.header import read_header
from ixcor.layout import far_and_near
from ixcor.raw import read_raw
from ixcor.run import SimulationError, run_all, run_deck
from ixcor.step import Policy, StepError

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "step_policy.txt"
CONFIG = ROOT / "signoff" / "ixcor.toml"
CORNER = Corner("TT", 1.8, 100)
SLEW = signoff_bench.SLEW
LOAD = signoff_bench.LOAD
BENCH_MB = 3000

TRAP = "method=trap reltol=5e-5 chgtol=1e-16"
LOOSE = "method=trap reltol=1e-4 chgtol=1e-16"
GEAR = "method=gear"
# the fixed step limits of each deck family before the policy
BEFORE = {"read": Policy(TRAP, 0.005), "write": Policy(TRAP, 0.005), "bench": Policy(GEAR, 0.01)}
POLICY = {"read": step.READ, "write": step.WRITE, "bench": step.BENCH}
TIGHT = "method=trap reltol=1e-5 chgtol=1e-16"
FIRM = "method=trap reltol=2e-5 chgtol=1e-16"
CANDIDATES = {
    "read": [Policy(TRAP, 0.005), Policy(TRAP, 0.01), Policy(TRAP, 0.02), Policy(TRAP, 0.05), Policy(TRAP, 0.1),
             Policy(TRAP, 0.5), Policy(LOOSE, 0.01), Policy(LOOSE, 0.1), Policy(TIGHT, 0.1), Policy(GEAR, 0.01),
             Policy(GEAR, 0.1), Policy(TRAP, 0.0025), Policy(FIRM, 0.005), Policy(TIGHT, 0.005),
             Policy(TIGHT, 0.01)],
    "write": [Policy(TRAP, 0.005), Policy(TRAP, 0.01), Policy(TRAP, 0.02), Policy(TRAP, 0.1), Policy(LOOSE, 0.01),
              Policy(GEAR, 0.1)],
    "bench": [Policy(GEAR, 0.01), Policy(TRAP, 0.005)],
}
# where the tolerances set the step a quarter of the step limit alone does not shorten it, so every
# finer run starts at one lowering
FIRST_LOWERING = 1

READ_FIGURES = ("access", "rise_transition", "fall_delay", "fall_transition", "time3")
WRITE_FIGURES = ("time1", "time2")
BENCH_FIGURES = tuple(f"p{port}_{kind}_ns" for port in (0, 1) for kind in signoff_bench.KINDS)


@dataclasses.dataclass(frozen=True)
class Deck:
    name: str
    family: str
    port: int = 0

    @property
    def figures(self):
        return {"read": READ_FIGURES, "write": WRITE_FIGURES, "bench": BENCH_FIGURES}[self.family]


DECKS = (Deck("read p0", "read", 0), Deck("read p1", "read", 1), Deck("write p0", "write", 0), Deck("bench", "bench"))


def policies(family, candidates=True):
    """The policies run on a family: the policy, the fixed limit before it and, with `candidates`, the
    candidates."""
    found = []
    for policy in (CANDIDATES[family] if candidates else []) + [POLICY[family], BEFORE[family]]:
        if policy not in found:
            found.append(policy)
    return found


def tried(records, family):
    """The policies whose runs and finer runs stand in the records for every deck of a family."""
    decks_of = [deck for deck in DECKS if deck.family == family]
    return [policy for policy in policies(family)
            if all(f"finer of {key(deck, policy)}" in records for deck in decks_of)]


def key(deck, policy):
    return f"{deck.name} | {policy.options} | {policy.max_step:g} ns"


def bench_verdicts(values, rows):
    """Each [[spec]] row of the read bench: whether its figure lies within its min and max."""
    verdicts = {}
    for row in rows:
        value = values[row["figure"].removeprefix("read.")]
        verdicts[row["name"]] = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
    return verdicts


@dataclasses.dataclass
class Ran:
    raw: str


class Study:
    """Runs and measures the decks, each once: a run kept in the results file is not run again."""

    def __init__(self, folder, path, netlist=None, header=None):
        self.folder = Path(folder)
        self.netlist, self.header_file = netlist, header
        self.path = Path(path)
        self.records = {}
        self.own = {}
        self.lock = threading.Lock()
        self.refresh()
        self.header = read_header(chz.shipped_liberty())
        self.timing = chz.read_timing(CORNER)
        self.bench_timing = signoff_bench.bench_timing(CORNER)
        self.bits = {port: far_and_near(port) for port in (0, 1)}
        self.lines = {}
        config = tomllib.loads(CONFIG.read_text())
        self.specs = [row for row in config["spec"] if row["figure"].startswith("read.")]
        if not self.specs:
            raise StepError(f"{CONFIG}: no [[spec]] row of the read bench")
        self.bench_seconds = 60 * next(bench["minutes"] for bench in config["bench"] if bench["name"] == "read")

    def refresh(self):
        """Runs kept by the study's other results files are taken too, so that a deck split over several
        processes is run once; the results file holds this process's own runs only."""
        with self.lock:
            if self.path.exists():
                self.own.update(json.loads(self.path.read_text()))
            self.records.update(merged(self.path.parent))
            self.records.update(self.own)

    def keep(self, name, record):
        with self.lock:
            self.records[name] = self.own[name] = record
            self.path.parent.mkdir(parents=True, exist_ok=True)
            self.path.write_text(json.dumps(self.own, indent=1) + "\n")
        return record

    def deck_lines(self, kind, bit):
        with self.lock:
            if (kind, bit) not in self.lines:
                self.lines[kind, bit] = decks.reduced_lines(bit)[0] if kind == "read" else write.write_lines(bit)[0]
            return self.lines[kind, bit]

    def bench_files(self):
        """The macro model from python3 -m ixcor.macro and the header that signoff wrote for the bench."""
        for name, path in (("netlist", self.netlist), ("header", self.header_file)):
            if path is None or not Path(path).is_file():
                raise StepError(f"the bench needs its {name}, and {path} is no file")
        return Path(self.netlist).resolve(), Path(self.header_file).resolve()

    def deck_text(self, deck, policy):
        bit = self.bits[deck.port][0]
        timing = dataclasses.replace(self.timing, max_step=policy.max_step)
        if deck.family == "read":
            return decks.read_deck(bit, CORNER, SLEW, LOAD, timing, self.deck_lines("read", bit), policy.options)
        if deck.family == "write":
            return write.write_deck(bit, CORNER, SLEW, timing, self.deck_lines("write", bit), policy.options)
        netlist, header = self.bench_files()
        timing = dataclasses.replace(self.bench_timing, max_step=policy.max_step)
        return signoff_bench.deck_text(CORNER, header, netlist, signoff_bench.port_list(netlist), timing,
                                       policy.options)

    def windows(self, deck, raw):
        time = raw.time * 1e9
        if deck.family == "read":
            bit = self.bits[deck.port][0]
            return step.read_windows(time, raw[f"clk{bit.port}"], raw[decks.pin_name(f"dout{bit.port}[{bit.bit}]")],
                                     CORNER.vdd, self.header.thresholds, self.timing.edges(SLEW)[2])
        if deck.family == "write":
            _, _, rise_1, _, rise_2, _, _ = self.timing.edges(SLEW)
            return step.write_windows(time, raw["clk0"], raw[decks.storage_node(self.bits[0][0])], CORNER.vdd,
                                      rise_1, rise_2)
        found = []
        for port in (0, 1):
            found += step.read_windows(time, raw[f"clk{port}"], raw[f"dout{port}_{self.bits[port][0].bit}"],
                                       CORNER.vdd, self.header.thresholds, self.bench_timing.edges(SLEW)[2],
                                       f"port {port} ")
        return found

    def measure(self, deck, path):
        """Figures and verdicts of one run. A read or write that measured wrong data has its verdict and
        no figures."""
        bit = self.bits[deck.port][0]
        try:
            if deck.family == "read":
                figures = chz.measure_read(path, bit, CORNER, SLEW, LOAD, self.timing, self.header)
                return figures, {"function": True, "reset edge": figures["fall_edge"]}, None
            if deck.family == "write":
                return write.measure_write(path, bit, CORNER, SLEW, self.timing), {"function": True}, None
        except chz.FunctionError as error:
            return {}, {"function": False}, str(error)
        values = signoff_bench.figures(path, CORNER, ROOT / "libs" / f"{decks.MACRO}_{CORNER.name}.lib", self.tables())
        return values, bench_verdicts(values, self.specs), None

    def table_read(self, bit):
        """A read of `bit` at the bench's point on the read decks' policy, for the bench's rows."""
        name = f"table {bit.label} | {step.READ.label}"
        if name not in self.records:
            outcome = run_deck(decks.read_deck(bit, CORNER, SLEW, LOAD, self.timing, self.deck_lines("read", bit)),
                               self.folder / "tables" / bit.label)
            figures = chz.measure_read(outcome.raw, bit, CORNER, SLEW, LOAD, self.timing, self.header)
            self.keep(name, dict(figures=figures, core_seconds=outcome.core_seconds))
        return self.records[name]

    def tables(self):
        """The read decks' figures of far and near bits of both ports at the bench's point, which its rows
        compare with while the Liberty leaves the dout tables out."""
        bits = [bit for port in (0, 1) for bit in self.bits[port]]
        result = chz.CornerResult(CORNER.name, CORNER.vdd, CORNER.temp, "step policy", [SLEW], [LOAD],
                                  [bit.label for bit in bits])
        for bit in bits:
            result.reads.append(dict(self.table_read(bit)["figures"], bit=bit.label, slew=SLEW, load=LOAD))
        return result

    def run(self, deck, policy):
        """One run, measured and kept."""
        name = key(deck, policy)
        if "verdicts" in self.records.get(name, {}) or "error" in self.records.get(name, {}):
            return self.records[name]
        # a run kept before its measurement is measured again without running
        record = self.records.get(name)
        if record is None:
            folder = self.folder / deck.name.replace(" ", "_") / f"{policy.options} {policy.max_step:g}".replace(" ", "_")
            try:
                outcome = run_deck(self.deck_text(deck, policy), folder, deck.family)
            except SimulationError as error:
                # a run that ngspice cannot finish gives no verdict, so the rule cannot hold with it
                return self.keep(name, dict(deck=deck.name, options=policy.options, max_step=policy.max_step,
                                            error=str(error).splitlines()[0]))
            record = self.keep(name, dict(deck=deck.name, options=policy.options, max_step=policy.max_step,
                                          core_seconds=outcome.core_seconds, peak_mb=outcome.peak_mb,
                                          raw=str(outcome.raw)))
        figures, verdicts, wrong = self.measure(deck, record["raw"])
        raw = read_raw(record["raw"])
        own = [] if wrong else self.windows(deck, raw)
        record = dict(record, figures={name: value for name, value in figures.items() if name != "points"},
                      verdicts=verdicts, wrong=wrong, points=raw.points,
                      windows=[dataclasses.asdict(window) for window in own],
                      counts=step.counts(raw.time * 1e9, own) if own else [])
        return self.keep(name, record)

    def finer(self, deck, policy):
        """The finer run of `policy` on `deck` by ixcor.step.finer_run, or why there is none."""
        name = "finer of " + key(deck, policy)
        self.refresh()
        if name in self.records:
            return self.records[name]
        first = self.records[key(deck, policy)]
        if "error" in first:
            return self.keep(name, dict(error=f"the policy run did not finish: {first['error']}", tried=[]))
        if first["wrong"]:
            return self.keep(name, dict(error=f"the policy run measured wrong data: {first['wrong']}", tried=[]))
        # a bench run longer than signoff allows the bench cannot be its policy, and its finer run would take
        # several times longer still
        if deck.family == "bench" and first["core_seconds"] > self.bench_seconds:
            return self.keep(name, dict(error=f"not run, because the policy run's {first['core_seconds']:.0f} "
                                              f"core-seconds exceed the {self.bench_seconds / 60:g} minutes that "
                                              "signoff gives the bench", tried=[]))
        windows = [step.Window(**window) for window in first["windows"]]
        tried = []

        def run(finer, lowerings):
            tried.append(key(deck, finer))
            record = self.run(deck, finer)
            if "error" in record:
                raise StepError(f"the finer run with {lowerings} lowerings did not finish: {record['error']}")
            return Ran(record["raw"])

        try:
            found = step.finer_run(run, policy, windows, first["counts"], FIRST_LOWERING)
        except StepError as error:
            return self.keep(name, dict(error=str(error), tried=tried))
        return self.keep(name, dict(lowerings=found.lowerings, run=key(deck, found.policy), counts=found.counts,
                                    tried=tried))


def complete(record):
    return any(name in record for name in ("verdicts", "error", "lowerings", "figures"))


def merged(folder):
    """The runs of every results file of a study. A run kept before its measurement gives way to the
    measured one wherever another file holds it."""
    records = {}
    for path in sorted(Path(folder).glob("results_*.json")):
        for name, record in json.loads(path.read_text()).items():
            if name not in records or not complete(records[name]):
                records[name] = record
    return records


def judge(records, deck, policy):
    """The step rule on one deck and policy: the moves in ps, whether the verdicts agree, the finer run, and
    the reason it fails, if it does."""
    first = records[key(deck, policy)]
    finer = records["finer of " + key(deck, policy)]
    if "error" in finer:
        return dict(first=first, finer=None, moves={}, same=False, holds=False, reason=finer["error"],
                    cost=sum(records[name].get("core_seconds", 0.0) for name in finer["tried"]))
    second = records[finer["run"]]
    cost = sum(records[name]["core_seconds"] for name in finer["tried"])
    counts = finer["counts"]
    same = first["verdicts"] == second["verdicts"]
    if second["wrong"]:
        return dict(first=first, finer=second, moves={}, same=False, holds=False, cost=cost, counts=counts,
                    reason=f"the finer run measured wrong data: {second['wrong']}")
    moved = step.moves(first["figures"], second["figures"], deck.figures)
    largest = max(abs(value) for value in moved.values())
    holds = step.holds(moved) and same
    reason = None
    if not same:
        reason = "a verdict changes"
    elif not holds:
        reason = f"a figure moves by {largest:.3f} ps"
    return dict(first=first, finer=second, moves=moved, largest=largest, same=same, holds=holds, reason=reason,
                cost=cost, counts=counts)


def cheapest(records, family):
    """The candidate of a family that holds on every deck of it at the least core-seconds of its policy runs,
    with each candidate's verdict and cost."""
    rows = []
    for policy in tried(records, family):
        judged = [judge(records, deck, policy) for deck in DECKS if deck.family == family]
        rows.append((policy, all(row["holds"] for row in judged), sum(row["first"]["core_seconds"] for row in judged)))
    holding = [row for row in rows if row[1]]
    return (min(holding, key=lambda row: row[2])[0] if holding else None), rows


def table(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def report(records, run_id):
    lines = [f"Step policy of the reduced decks at {CORNER.name}, run {run_id}",
             f"Written by tests/cases/step_policy.py. Far cells of both ports at slew {SLEW:g} ns and load "
             f"{LOAD:g} pF on the committed clock with the tables' held start and the hardest legal start; the write "
             "deck of port 0's far cell; the read bench of the macro model as CI runs it.",
             "",
             f"A finer run divides the policy's step limit by {step.FINER} and reltol and chgtol by {step.LOWERING} "
             f"for each lowering, from {FIRST_LOWERING} lowering on, until every window holds at least "
             f"{step.FINER} times", f"the policy run's time points; it fails after {step.LOWERINGS} lowerings. "
             f"The rule holds when no figure moves by more than {step.BOUND_PS:g} ps from the policy run",
             "to the finer run and no verdict changes. Each figure runs from a clock crossing on the deck's straight "
             "ramp, which", "lies on breakpoints in every run, to a crossing of dout or the cell, so its move is "
             "that crossing's move.", "",
             "The read windows run from the falling clock edge to the last passage of 90 percent of dout's rise "
             "(rise) and", "from the next rising edge to dout's fall through 10 percent (reset); the write "
             "windows from the clock", "falling through 90 percent to the cell's 90 percent rise (Time1) and "
             "10 percent fall (Time2).", ""]
    failed = []
    for family in ("read", "write", "bench"):
        policy, _ = cheapest(records, family)
        chosen = POLICY[family]
        lines.append(f"{family} decks: policy {chosen.label}; before it {BEFORE[family].label}.")
        if len(tried(records, family)) == 1:
            lines.append("  Only the policy was run." if policy is not None else
                         f"  Only the policy was run, and it does not hold the rule on every {family} deck.")
            if policy is None:
                failed.append(f"the {family} policy does not hold")
        elif policy is None:
            lines.append(f"  No candidate holds the rule on every {family} deck.")
            failed.append(f"no {family} candidate holds")
        elif policy == chosen:
            lines.append("  The policy is the cheapest candidate that holds the rule on every deck of the family.")
        else:
            lines.append(f"  The cheapest candidate that holds is {policy.label}, not the policy.")
            failed.append(f"the {family} policy is not the cheapest candidate that holds")
    lines.append("")

    for deck in DECKS:
        chosen = POLICY[deck.family]
        judged = judge(records, deck, chosen)
        before = records[key(deck, BEFORE[deck.family])]
        lines += [f"{deck.name}: policy {chosen.label}", ""]
        if judged["finer"] is not None and judged["first"]["windows"]:
            rows = [["window", "from ns", "to ns", "policy points", "finer points", "ratio"]]
            for window, first, second in zip(judged["first"]["windows"], judged["first"]["counts"],
                                             judged["counts"]):
                rows.append([window["name"], f"{window['start']:.4f}", f"{window['end']:.4f}", str(first),
                             str(second), f"{second / first:.2f}"])
            lines += ["  " + row for row in table(rows)] + [""]
        if judged["moves"]:
            rows = [["figure", "before ns", "policy ns", "finer ns", "move ps", "policy - before ps"]]
            for name in deck.figures:
                old = before["figures"].get(name)
                rows.append([name, f"{old:.6f}" if old is not None else "none",
                             f"{judged['first']['figures'][name]:.6f}", f"{judged['finer']['figures'][name]:.6f}",
                             f"{judged['moves'][name]:+.3f}",
                             f"{(judged['first']['figures'][name] - old) * 1e3:+.3f}" if old is not None else ""])
            lines += ["  " + row for row in table(rows)] + [""]
        verdicts = judged["first"]["verdicts"]
        other = judged["finer"]["verdicts"] if judged["finer"] is not None else {}
        lines.append("  verdicts (policy, finer, before): " + "; ".join(
            f"{name} {verdict_text(verdicts.get(name))}, {verdict_text(other.get(name))}, "
            f"{verdict_text(before['verdicts'].get(name))}" for name in verdicts))
        finer_name = records["finer of " + key(deck, chosen)]
        lowered = (f"{finer_name['lowerings']} lowerings" if "lowerings" in finer_name
                   else "no finer run reached its count")
        lines.append(f"  core-seconds: before {before['core_seconds']:.0f} ({before['points']} points), policy "
                     f"{judged['first']['core_seconds']:.0f} ({judged['first']['points']} points), finer "
                     f"{judged['cost']:.0f} over {len(finer_name['tried'])} runs ({lowered})")
        verdict = "holds" if judged["holds"] else f"fails: {judged['reason']}"
        lines += [f"  rule: {verdict}", ""]
        if not judged["holds"]:
            failed.append(f"{deck.name}: {judged['reason']}")

    lines += ["Candidates. Core-seconds are those of the policy run and of every finer run tried; the runs shared "
              "the", "study's cores with one another and the machine with other simulations, so they scatter.", ""]
    rows = [["deck", "candidate", "points", "core-s", "lowerings", "finer core-s", "least ratio", "largest move ps",
             "rule"]]
    for deck in DECKS:
        for policy in tried(records, deck.family):
            judged = judge(records, deck, policy)
            finer = judged["finer"]
            ratio = (min(second / first for first, second in zip(judged["first"]["counts"], judged["counts"]))
                     if finer is not None and judged["first"]["counts"] else None)
            finer_name = records["finer of " + key(deck, policy)]
            rows.append([deck.name, policy.label, str(judged["first"]["points"]),
                         f"{judged['first']['core_seconds']:.0f}", str(finer_name.get("lowerings", "none")),
                         f"{judged['cost']:.0f}", f"{ratio:.2f}" if ratio is not None else "none",
                         f"{judged['largest']:.3f}" if "largest" in judged else "none",
                         "holds" if judged["holds"] else f"fails ({judged['reason']})"])
    lines += table(rows) + [""]
    for family in ("read", "write", "bench"):
        _, rows = cheapest(records, family)
        lines.append(f"{family}: " + "; ".join(f"{policy.label} {'holds' if holds else 'fails'} at {cost:.0f} "
                                               "core-seconds" for policy, holds, cost in rows))
    lines.append("")
    lines.append("outcome: " + ("every deck holds the rule with its policy" if not failed else "; ".join(failed)))
    return lines, failed


def costs(records, run_id):
    """Each deck's cost before the policy, with it and in its finer runs, for ixcor bench --steps."""
    rows = []
    for deck in DECKS:
        judged = judge(records, deck, POLICY[deck.family])
        before = records[key(deck, BEFORE[deck.family])]
        rows.append(dict(deck=deck.name,
                         before=dict(settings=BEFORE[deck.family].label, core_seconds=before["core_seconds"],
                                     points=before["points"]),
                         policy=dict(settings=POLICY[deck.family].label, core_seconds=judged["first"]["core_seconds"],
                                     points=judged["first"]["points"]),
                         finer=dict(core_seconds=judged["cost"])))
    return dict(corner=CORNER.name, run=run_id, decks=rows)


def verdict_text(value):
    if value is None:
        return "none"
    if isinstance(value, bool):
        return "pass" if value else "fail"
    return str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-id", required=True)
    parser.add_argument("--build", default=str(ROOT / "build" / "step_policy"))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--decks", nargs="+", choices=[deck.name for deck in DECKS],
                        default=[deck.name for deck in DECKS], help="run these decks only, with a results file of their own")
    parser.add_argument("--report-only", action="store_true", help="write the report from the kept results")
    parser.add_argument("--candidates", action="store_true", help="run the candidate policies too")
    parser.add_argument("--ahead", type=int, default=0,
                        help="run this many lowerings of each finer run alongside the policy runs")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "macro" / f"{decks.MACRO}.sp"),
                        help="the macro model, written by python3 -m ixcor.macro")
    parser.add_argument("--header", help="header.spice that signoff wrote for the read bench")
    args = parser.parse_args(argv)
    folder = Path(args.build) / args.run_id

    if not args.report_only:
        chosen = [deck for deck in DECKS if deck.name in args.decks]
        study = Study(folder, folder / f"results_{'-'.join(deck.name.replace(' ', '') for deck in chosen)}.json",
                      args.netlist, args.header)
        jobs = [(deck, policy) for deck in chosen for policy in policies(deck.family, args.candidates)]
        # the lowerings run ahead need no window of the policy run, so they start with it, the bench's first
        # because they take longest
        ahead = [(deck, policy.finer(lowerings)) for deck, policy in jobs
                 for lowerings in range(FIRST_LOWERING, FIRST_LOWERING + args.ahead)]
        first = sorted(jobs + ahead, key=lambda job: job[0].family != "bench")
        tables = [lambda bit=bit: study.table_read(bit) for port in (0, 1) for bit in study.bits[port]]
        bench = [lambda deck=deck, policy=policy: study.run(deck, policy) for deck, policy in first
                 if deck.family == "bench"]
        rest = [lambda deck=deck, policy=policy: study.run(deck, policy) for deck, policy in first
                if deck.family != "bench"]
        run_all(bench + (tables if bench else []) + rest, BENCH_MB, args.workers, "step policy runs")
        run_all([lambda deck=deck, policy=policy: study.finer(deck, policy) for deck, policy in jobs], BENCH_MB,
                args.workers, "step policy finer runs")

    records = merged(folder)
    lines, failed = report(records, args.run_id)
    REPORT.write_text("\n".join(lines) + "\n")
    (folder / "steps.json").write_text(json.dumps(costs(records, args.run_id), indent=1) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
