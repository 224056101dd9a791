import argparse
import json
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

from . import characterise as chz
from . import reference
from .array_model import ArrayError
from .cache import CacheError
from .kit import DeckError
from .corners import CORNERS, UsageError, corner_plan, parse_corner
from .header import read_header
from .layout import far_and_near
from .listing import ListingError
from .offgrid import OffGridError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ixcor.limits.toml"


def limits(key):
    try:
        return tomllib.loads(LIMITS.read_text())["limits"][key]
    except KeyError as error:
        raise UsageError(f"{LIMITS}: no limits.{key} in the specification's limits") from error
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UsageError(f"{LIMITS}: cannot read the specification's limits ({error})") from error


def judge(result, header):
    """Whether a corner's Liberty may be written, the reasons it may not, and the kit median if any."""
    from . import median

    reasons = []
    comparison = None
    if result.errors:
        reasons.append("void: " + "; ".join(result.errors[:3]) + (" ..." if len(result.errors) > 3 else ""))
        return False, reasons, None
    figures = chz.cell_figures(result)
    if result.corner == chz.SHIPPED:
        shipped, ours = median.kit_tables(header, figures.arcs)
        comparison = median.compare(shipped, ours)
        limit = limits("reference_plain_pct")
        if not median.passes(comparison, limit):
            reasons.append(f"kit median {comparison.median_pct:.1f}% against the shipped tables, "
                           f"over the specification's {limit}%")
    return not reasons, reasons, comparison


def liberty_path(folder, corner_name):
    return Path(folder) / f"{chz.decks.MACRO}_{corner_name}.lib"


def stopped(name, failure):
    """Print a deck failure with the command's last line, which names the deck."""
    sys.stdout.flush()
    print(f"ixcor: {failure}", file=sys.stderr)
    print(f"{name}: stopped, {failure.summary}", file=sys.stderr, flush=True)
    return 1


def _status(path, name, **fields):
    status = {"corner": name, "complete": False, "miss": False, "written": False, "reasons": [], "errors": 0,
              "median_pct": None}
    status.update(fields)
    Path(path).write_text(json.dumps(status, indent=1) + "\n")


def _void(name, reason, status_path):
    _status(status_path, name, miss=True, reasons=[f"void: {reason}"], errors=1)
    print(f"{name}: not written (void: {reason})", flush=True)
    return 0


def command_corner(args):
    import time
    from . import cycle
    from .clock import write_clock

    corner = parse_corner(args.name)
    plan = corner_plan(args.corners)
    if corner.name not in plan:
        raise UsageError(f"{args.corners}: no [[corner]] {corner.name}; add one before characterising the corner")
    leave_out = plan[corner.name]["leave_out_reset"]
    leave_out_rise = plan[corner.name]["leave_out_rise"]
    points = None
    if args.points:
        points = [tuple(int(v) for v in p.split(",")) for p in args.points]
    bits = [cell for port in args.ports for cell in far_and_near(port)[:1 if args.far_only else 2]]
    folder = Path(args.build) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    status_path = folder / "status.json"
    status_path.unlink(missing_ok=True)
    run_id = args.run_id or f"{corner.name}-{time.strftime('%Y%m%d-%H%M%S')}"
    header = read_header(chz.shipped_liberty())
    template = header.templates["CELL_TABLE"]
    slew, load = template.index_1[-1], template.index_2[-1]
    try:
        if not args.committed_clock:
            clock = cycle.measure_clock(corner, folder / "clock", header, args.workers)
            text = cycle.clock_report(clock, run_id, slew, load)
            Path(args.reports).mkdir(parents=True, exist_ok=True)
            (Path(args.reports) / f"clock_{corner.name}.txt").write_text(text)
            cycle.save_clock(clock, folder / "clock.json", run_id)
            print(text, flush=True)
            if clock.void:
                return _void(corner.name, clock.void, status_path)
            fourth, port = clock.time4
            write_clock(args.corners, corner.name, {"high": clock.phase, "low": clock.phase, "time4": fourth,
                                                    "time4_port": port, "run": run_id})
            plan = corner_plan(args.corners)
        committed = plan[corner.name]["clock"]
        if committed is None:
            # a corner without a committed clock is one whose scan was void; its miss is recomputed at the
            # longest phase, and a pass there means the clock was never measured
            bit = far_and_near(0)[0]
            longest = cycle.PHASES[-1]
            passed, failure, _ = cycle.read_verdict(bit, corner, slew, load, cycle.scan_timing(longest),
                                                    folder / f"void_h{longest:g}")
            if passed:
                raise UsageError(f"{args.corners}: [[corner]] {corner.name} has no clock, yet its read passes at "
                                 f"{longest:g} ns; run 'ixcor corner {corner.name}' outside CI to measure it")
            return _void(corner.name, f"{bit.label} fails at the longest high phase, {longest:g} ns: {failure}",
                         status_path)
        timing = cycle.table_timing(committed["high"], committed["low"])
        # only both ports on the whole grid can be written, and each written reset comes from reset decks
        writable = sorted(args.ports) == [0, 1] and not args.points and not args.far_only
        reset_ports = [port for port in args.ports if writable and f"dout{port}" not in leave_out]
        result = chz.characterise(corner, folder, bits=bits, points=points, workers=args.workers, run_id=run_id,
                                  timing=timing, reset_ports=reset_ports)
    except chz.DeckFailure as failure:
        _status(status_path, corner.name, stopped=failure.summary)
        return stopped(corner.name, failure)
    report(result, header, args, leave_out, committed, timing, leave_out_rise)
    return 0


def command_clock(args):
    from . import cycle, listing
    from .clock import committed_clock

    corner = parse_corner(args.name)
    committed = committed_clock(corner_plan(args.corners), corner.name)
    header = read_header(chz.shipped_liberty())
    folder = Path(args.build) / corner.name
    try:
        results = chz.CornerResult.load(args.results) if args.results else None
        result = cycle.check_clock(corner, committed, folder / "clock_check", header, args.workers, results=results)
    except chz.DeckFailure as failure:
        return stopped(f"{corner.name} clock check", failure)
    text = cycle.check_report(result, args.run_id or "unnamed")
    Path(args.reports).mkdir(parents=True, exist_ok=True)
    (Path(args.reports) / f"clock_check_{corner.name}.txt").write_text(text)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "clock_check.json").write_text(json.dumps({"corner": corner.name, "run": args.run_id or "unnamed",
                                                         "runs": result.runs,
                                                         "core_seconds": result.core_seconds,
                                                         "problems": result.problems}, indent=1) + "\n")
    print(text, flush=True)
    # a slower long high phase that the pending list names is a listed finding, not a failure
    pending = listing.read_pending(args.pending)
    problems = [problem for problem in result.problems if problem != result.start_problem]
    problems += listing.check_start(corner.name, result.slower_start, pending)
    if result.slower_start is not None and listing.start_key(corner.name) in pending:
        print(f"ixcor clock: {corner.name}: listed as {listing.start_key(corner.name)}: the read after a long high "
              f"phase is {result.slower_start:.2f} ps slower than the table's start")
    for problem in problems:
        print(f"ixcor clock: {corner.name}: {problem}")
    return 1 if problems else 0


def report(result, header, args, leave_out=(), clock=None, timing=None, leave_out_rise=()):
    from . import median
    from .liberty import write_library

    # a miss shows on any sample, but only both ports on the whole grid can be written
    whole_grid = len(result.reads) == len(result.bits) * len(result.slews) * len(result.loads)
    both_ports = {label.split("_")[0] for label in result.bits} == {"p0", "p1"}
    if result.errors or whole_grid:
        written, reasons, comparison = judge(result, header)
    else:
        written, reasons, comparison = False, [], None
    miss = bool(reasons)
    if written and not both_ports:
        written, reasons = False, ["one port only"]
    elif not written and not reasons:
        reasons = ["partial grid"]
    print(f"{result.corner}: {len(result.reads)} reads and {len(result.resets)} reset decks, "
          f"{len(result.errors)} failed the function check, "
          f"{result.core_seconds:.0f} core-seconds, peak {result.peak_mb:.0f} MB")
    for error in result.errors:
        print(f"  {error}")
    if result.errors:
        Path(args.reports).mkdir(parents=True, exist_ok=True)
        text = chz.function_report(result, timing or chz.read_timing(parse_corner(result.corner)))
        (Path(args.reports) / f"function_{result.corner}.txt").write_text(text)
    if comparison is not None:
        text = median.report_text(comparison, result.run_id, result.corner)
        Path(args.reports).mkdir(parents=True, exist_ok=True)
        (Path(args.reports) / f"kit_median_{result.corner}.txt").write_text(text)
        print(text)
    path = None
    if written:
        path = write_library(liberty_path(args.libs, result.corner), header, parse_corner(result.corner),
                             chz.cell_figures(result, leave_out, clock, leave_out_rise))
        for pin in leave_out:
            print(f"{result.corner}: the reset tables of {pin} are left out (corners.toml)")
        for pin in leave_out_rise:
            print(f"{result.corner}: the rise tables of {pin} are left out (corners.toml)")
    status = {"corner": result.corner, "complete": whole_grid and both_ports, "miss": miss, "written": bool(written),
              "reasons": reasons, "errors": len(result.errors),
              "median_pct": None if comparison is None else comparison.median_pct}
    (Path(args.build) / result.corner / "status.json").write_text(json.dumps(status, indent=1) + "\n")
    if written:
        print(f"{result.corner}: written to {path}", flush=True)
    else:
        print(f"{result.corner}: not written ({'; '.join(reasons)})", flush=True)


def command_sample(args):
    """The fixed CI sample of corners.toml, each corner from scratch."""
    for name, entry in corner_plan(args.corners).items():
        # a corner whose decks run too long for CI is characterised outside it only
        if entry["sample"] == "none":
            continue
        argv = ["corner", name, "--corners", args.corners, "--build", args.build, "--libs", args.libs,
                "--reports", args.reports, "--run-id", f"{name}-{args.run_id}", "--ports", *map(str, entry["ports"]),
                "--committed-clock"]
        if entry["sample"] != "all":
            argv += ["--points", *(f"{a},{b}" for a, b in entry["sample"])]
        if entry["far_only"]:
            argv.append("--far-only")
        status = main(argv)
        if status:
            return status
    return 0


def command_check(args):
    from . import listing

    plan = corner_plan(args.corners)
    statuses = {}
    problems = []
    shipped = None
    for name, entry in plan.items():
        if entry["sample"] == "none":
            liberty = liberty_path(args.libs, name)
            written = liberty.exists()
            statuses[name] = written
            faults = []
            if written:
                shipped = shipped or read_header(chz.shipped_liberty())
                faults = listing.liberty_problems(liberty, parse_corner(name), shipped)
            problems += faults
            print(f"{name}: {'written' if written else 'left out'}, outside CI"
                  + (", its committed Liberty refused" if faults else ""))
            continue
        path = Path(args.build) / name / "status.json"
        try:
            status = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            problems.append(f"{name}: no status from its characterisation ({path}: {error})")
            continue
        if status.get("stopped"):
            problems.append(f"{name}: its characterisation stopped ({status['stopped']})")
            continue
        if not status["written"] and not status["miss"]:
            problems.append(f"{name}: its sample shows no miss, so it cannot show why the corner is left out")
        statuses[name] = status["written"]
        print(f"{name}: {'written' if status['written'] else 'left out'}"
              + ("" if status["written"] else f" ({'; '.join(status['reasons'])})"))
    pending = listing.read_pending(args.pending)
    configured = listing.configured_corners(args.config)
    problems += listing.check(statuses, pending, configured)
    left_out = {(name, pin, part) for name, entry in plan.items()
                for part, key in (("reset", "leave_out_reset"), ("rise", "leave_out_rise"))
                for pin in entry[key]}
    problems += listing.check_arcs(left_out, pending)
    for problem in problems:
        print(f"ixcor check: {problem}")
    return 1 if problems else 0


def command_offgrid(args):
    from . import offgrid

    corner = parse_corner(args.name)
    plan = corner_plan(args.corners)
    if corner.name not in plan:
        raise UsageError(f"{args.corners}: no [[corner]] {corner.name}, so the tables it leaves out are unknown")
    leave_out, leave_out_rise = plan[corner.name]["leave_out_reset"], plan[corner.name]["leave_out_rise"]
    liberty = liberty_path(args.libs, corner.name)
    reason = offgrid.not_applicable(liberty, leave_out, leave_out_rise)
    rows = []
    if reason is None:
        try:
            rows = offgrid.compare(liberty, corner, Path(args.build) / corner.name / "offgrid",
                                   limits("arc_error_pct"), limits("arc_error_ps"), leave_out, args.workers,
                                   args.corners, leave_out_rise)
        except chz.DeckFailure as failure:
            return stopped(f"{corner.name} off-grid", failure)
    text = offgrid.report(rows, corner.name, args.run_id or "unnamed", reason)
    Path(args.reports).mkdir(parents=True, exist_ok=True)
    (Path(args.reports) / f"offgrid_{corner.name}.txt").write_text(text)
    offgrid.save(rows, Path(args.build) / corner.name / "offgrid.json", reason)
    print(text)
    if reason is not None:
        print(f"{corner.name} off-grid: N/A, nothing compared", flush=True)
        return 0
    misses = [row for row in rows if not row["ok"]]
    for row in misses:
        if row["liberty"] is None:
            print(f"ixcor offgrid: {corner.name} {row['pin']} {row['kind']} is missing from the Liberty, "
                  "and corners.toml does not leave it out")
        else:
            print(f"ixcor offgrid: {corner.name} {row['pin']} {row['kind']} misses by {row['error_pct']:.2f} % "
                  f"({row['error_ps']:.1f} ps)")
    return 1 if misses else 0


def command_span(args):
    from . import span

    folder = Path(args.build) / "span"
    if args.from_outcomes:
        # a span stopped before its cycle times keeps its map, which is reported on its own
        result = span.load(args.from_outcomes)
    else:
        try:
            result = span.span(args.supplies, args.temps, args.phases, folder, args.workers)
        except chz.DeckFailure as failure:
            return stopped("span", failure)
        span.save(result, folder / span.OUTCOMES, args.run_id)
    text = span.report(result, args.run_id or "unnamed")
    Path(args.reports).mkdir(parents=True, exist_ok=True)
    (Path(args.reports) / "span_TT.txt").write_text(text)
    print(text)
    if result.moved:
        count = len(result.moved)
        print(f"span: a four times smaller step limit moves {count} verdict{'' if count == 1 else 's'} of the map",
              file=sys.stderr, flush=True)
        return 1
    return 0


def command_reference(args):
    from . import array_model, cycle

    corner = parse_corner(args.name)
    bit = far_and_near(args.port)[0]
    header = read_header(chz.shipped_liberty())
    template = header.templates["CELL_TABLE"]
    slew = template.index_1[-1] if args.slew is None else args.slew
    load = template.index_2[-1] if args.load is None else args.load
    stop = None
    if args.phase is not None:
        timing, kind = cycle.scan_timing(args.phase), "verdict"
    else:
        if args.clock is not None:
            high, low = args.clock
            if not (high > 0 and low > 0):
                raise UsageError(f"--clock needs two positive phases in ns, not {high:g} and {low:g}")
            timing = cycle.table_timing(high, low, reference.FULL_STEP)
        else:
            timing = reference.full_timing(corner_plan(args.corners), corner.name)
        if args.max_step is not None:
            timing = replace(timing, max_step=args.max_step)
        if args.pre_read:
            timing = replace(timing, pre_read=True)
        kind = "table"
        if args.through_reset:
            kind, stop = "reset", reference.reset_stop(timing, slew)
    if args.stop is not None:
        kind, stop = "progress", args.stop
    if args.deck:
        text, _ = reference.full_deck(bit, corner, slew, load, timing, array_model.current())
        Path(args.deck).parent.mkdir(parents=True, exist_ok=True)
        Path(args.deck).write_text(text)
        print(f"ixcor reference: {args.deck}, {text.count(chr(10))} lines")
        return 0
    label = args.run_id or ("table" if args.phase is None else f"h{args.phase:g}")
    folder = Path(args.fill or Path(args.build) / f"{corner.name}_{bit.label}_{label}")
    try:
        if args.fill:
            result = reference.measure_full(folder, bit, corner, kind)
        else:
            result = reference.run_full(bit, corner, slew, load, timing, folder, kind, stop=stop,
                                        start_kind=args.start)
    except chz.DeckFailure as failure:
        return stopped("reference", failure)
    print(json.dumps(reference.asdict(result), indent=1, default=str))
    if kind in ("table", "reset") and result.figures:
        path = reference.store_run(folder, result, bit, kind, args.run_id or folder.name)
        print(f"ixcor reference: cached as {path}")
    return 0


def command_bench(args):
    from . import bench
    return bench.main(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ixcor", description="sky130 SRAM macro characterisation")
    sub = parser.add_subparsers(dest="command", required=True)

    corner = sub.add_parser("corner", help="characterise one corner and write its Liberty when it passes")
    corner.add_argument("name", help="corner name as the shipped files give it, e.g. TT_1p2V_n40C")
    corner.add_argument("--points", nargs="*", help="grid points as slew,load index pairs (default: all)")
    corner.add_argument("--ports", type=int, nargs="+", choices=(0, 1), default=[0, 1])
    corner.add_argument("--far-only", action="store_true", help="the far cell of each port, not the near one")
    corner.add_argument("--corners", default=str(CORNERS), help="corner plan with the reset tables left out")
    corner.add_argument("--workers", type=int, default=None)
    corner.add_argument("--build", default="build/corners")
    corner.add_argument("--libs", default="libs")
    corner.add_argument("--reports", default="reports")
    corner.add_argument("--run-id", default=None)
    corner.add_argument("--committed-clock", action="store_true",
                        help="take the clock that corners.toml commits instead of measuring it (CI)")
    corner.set_defaults(func=command_corner)

    clock = sub.add_parser("clock", help="check a corner's committed clock without the scan (CI)")
    clock.add_argument("name", help="corner name")
    clock.add_argument("--corners", default=str(CORNERS))
    clock.add_argument("--build", default="build/corners")
    clock.add_argument("--reports", default="reports")
    clock.add_argument("--workers", type=int, default=None)
    clock.add_argument("--run-id", default=None)
    clock.add_argument("--results", default=None,
                       help="the corner's results.json, whose reads at the largest slew and load give Time3")
    clock.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    clock.set_defaults(func=command_clock)

    bench = sub.add_parser("bench", help="deck sizes, run counts, core-seconds and peak memory of corners")
    bench.add_argument("results", nargs="+", help="results.json files of characterised corners")
    bench.add_argument("--clocks", nargs="*", help="clock.json and clock_check.json files of the same runs")
    bench.add_argument("--machine", default=None, help="a sentence on the machine the runs shared, for the header")
    bench.add_argument("--steps", nargs="*", help="steps.json of the step policy's runs: each deck's cost before and "
                                                   "after the policy")
    bench.set_defaults(func=command_bench)

    between = sub.add_parser("offgrid", help="compare a written Liberty with read decks between its grid points")
    between.add_argument("name", help="corner name")
    between.add_argument("--libs", default="libs")
    between.add_argument("--build", default="build/corners")
    between.add_argument("--reports", default="reports")
    between.add_argument("--corners", default=str(CORNERS), help="corner plan with the reset tables left out")
    between.add_argument("--workers", type=int, default=None)
    between.add_argument("--run-id", default=None)
    between.set_defaults(func=command_offgrid)

    spread = sub.add_parser("span", help="pass and fail map and cycle time of the far cell over supply and "
                                         "temperature")
    spread.add_argument("--supplies", type=float, nargs="+", default=[1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8])
    spread.add_argument("--temps", type=float, nargs="+", default=[-40, 25, 125])
    spread.add_argument("--phases", type=float, nargs="+", default=None,
                        help="high phases of the map in ns (default: 1 to 256 doubling)")
    spread.add_argument("--build", default="build")
    spread.add_argument("--reports", default="reports")
    spread.add_argument("--workers", type=int, default=None)
    spread.add_argument("--run-id", default=None)
    spread.add_argument("--from-outcomes", default=None,
                        help="report the map of a saved span_TT.json, whose cycle times were not measured")
    spread.set_defaults(func=command_span)

    full = sub.add_parser("reference", help="the full netlist of the macro: write its deck, or run one read on it "
                                            "(outside CI)")
    full.add_argument("name", help="corner name")
    full.add_argument("--deck", default=None, help="write the deck to this file and run nothing")
    full.add_argument("--port", type=int, choices=(0, 1), default=0)
    full.add_argument("--slew", type=float, default=None, help="clock slew in ns (default: the grid's largest)")
    full.add_argument("--load", type=float, default=None, help="load in pF (default: the grid's largest)")
    full.add_argument("--phase", type=float, default=None,
                      help="a high phase of the span's map in ns, judged on its levels (default: the committed clock)")
    full.add_argument("--max-step", type=float, default=None,
                      help="step limit in ns of a read (default: 0.01)")
    full.add_argument("--clock", type=float, nargs=2, default=None, metavar=("HIGH", "LOW"),
                      help="high and low phase in ns with the hardest legal start (default: the corner's reference "
                           "clock in corners.toml)")
    full.add_argument("--pre-read", action="store_true",
                      help="read the first cycle's address once before the first cycle, as a run of reads does")
    full.add_argument("--through-reset", action="store_true",
                      help="end the deck after the reset of the read of 1 and take the figures up to it")
    full.add_argument("--stop", type=float, default=None,
                      help="end the transient at this time in ns and measure nothing (a cost comparison)")
    full.add_argument("--start", choices=("nodeset", "uic"), default="nodeset",
                      help="operating point with .nodeset on the stated levels, or .ic with uic")
    full.add_argument("--run-id", default=None, help="the run's name, also its folder's suffix")
    full.add_argument("--fill", default=None, metavar="FOLDER",
                      help="measure a finished run's folder again and file it in the cache, running nothing")
    full.add_argument("--corners", default=str(CORNERS))
    full.add_argument("--build", default="build/reference")
    full.set_defaults(func=command_reference)

    sample = sub.add_parser("sample", help="characterise the fixed CI sample of corners.toml from scratch")
    sample.add_argument("--corners", default=str(CORNERS))
    sample.add_argument("--build", default="build/corners")
    sample.add_argument("--libs", default="build/libs")
    sample.add_argument("--reports", default="build/reports")
    sample.add_argument("--run-id", default="sample")
    sample.set_defaults(func=command_sample)

    check = sub.add_parser("check", help="compare the corners' outcomes with the configuration and the pending list")
    check.add_argument("--build", default="build/corners")
    check.add_argument("--corners", default=str(CORNERS))
    check.add_argument("--libs", default=str(ROOT / "libs"))
    check.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    check.add_argument("--config", default=str(ROOT / "signoff" / "ixcor.toml"))
    check.set_defaults(func=command_check)

    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except (UsageError, chz.CharacterisationError, OffGridError, ValueError, OSError, ListingError,
            KeyError, reference.ReferenceError, CacheError, ArrayError, DeckError) as error:
        sys.stdout.flush()
        print(f"ixcor: {error}", file=sys.stderr, flush=True)
        return 2


if __name__ == "__main__":
    sys.exit(main())
