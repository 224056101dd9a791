"""The macro model's read bench on a corner's reference clock, cut after the reset of the read of 1 and saving
the far bits' read paths, so that it can be compared with the full netlist; run outside CI.

The bench is the one that signoff runs (ixcor.signoff_bench), with the model header that signoff wrote for it."""
import argparse
import json
import re
from dataclasses import replace
from pathlib import Path

from ixcor import characterise as chz
from ixcor import decks, reference, signoff_bench
from ixcor.corners import corner_plan, parse_corner
from ixcor.header import read_header
from ixcor.raw import read_raw
from ixcor.run import run_deck

ROOT = Path(__file__).resolve().parents[2]
FAR = {0: decks.Bit(127, 63, 0), 1: decks.Bit(0, 0, 1)}

class Renamed:
    """A raw file of the bench seen with the full netlist's names: the macro's own nets sit under x0."""

    def __init__(self, raw):
        self.raw, self.path, self.time, self.points = raw, raw.path, raw.time, raw.points

    def name(self, name):
        if name in self.raw:
            return name
        inner = re.sub(r"^v\((.*)\)$", r"v(x0.\1)", name) if name.startswith("v(") else f"x0.{name}"
        return inner if inner in self.raw else name

    def __contains__(self, name):
        return self.name(name) in self.raw

    def __getitem__(self, name):
        return self.raw[self.name(name)]

def bench_deck(corner, header, netlist, timing, stop):
    """The bench's deck on `timing`, saving both far bits' read paths and ending at `stop` (ns)."""
    text = signoff_bench.deck_text(corner, header, netlist, signoff_bench.port_list(netlist), timing)
    nets = sorted({f"v(x0.{net})" for port, bit in FAR.items() for net in reference.full_saved(bit)
                   if not net.startswith(("clk", "dout"))})
    text, saved = re.subn(r"^(\.save .*)$", lambda match: f"{match[1]} {' '.join(nets)}", text, count=1,
                          flags=re.MULTILINE)
    text, cut = re.subn(r"^(\.tran \S+) \S+n ", lambda match: f"{match[1]} {stop:.6g}n ", text, count=1,
                        flags=re.MULTILINE)
    if saved != 1 or cut != 1:
        raise SystemExit("the bench's deck has no .save or .tran line to extend")
    return text

def report_text(result):
    """The bench's figures of both far bits as a short report."""
    timing = result["timing"]
    clock = "committed" if result.get("clock") == "committed" else "reference"
    lines = [f"Read bench of the macro model on the {clock} clock at {result['corner']}, run {result['run']}",
             f"Written by tests/cases/bench_reference.py. The bench that signoff runs, with every wire section "
             f"starting at its line's level, on {timing['high']:g} ns high and {timing['low']:g} ns low phases "
             f"({result['shift_ns']:g} ns later than the full runs' start), cut at {result['stop_ns']:g} ns after the "
             f"reset of the read of 1; {result['points']} points, {result['core_seconds']:.0f} core-seconds, peak "
             f"{result['peak_mb']:.0f} MB. Times in ns after the clock edge, levels in V at the falling edge of the "
             "read of 1.", "",
             "bit            access   rise_transition  fall_delay  fall_transition  time3    bl     br     dint   dint_bar"]
    for label, figures in result["ports"].items():
        levels = figures["levels_at_fall"]
        lines.append(f"{label:14} {figures['access']:.4f}   {figures['rise_transition']:.4f}           "
                     f"{figures['fall_delay']:.4f}      {figures['fall_transition']:.4f}           "
                     f"{figures['time3']:.4f}   {levels['bl']:.3f}  {levels['br']:.3f}  {levels['dint']:.3f}  "
                     f"{levels['dint_bar']:.3f}")
    return "\n".join(lines) + "\n"


def report_path(result):
    """The report of a run on the reference clock, or of one on the committed clock."""
    own = "_committed" if result.get("clock") == "committed" else ""
    return ROOT / "reports" / f"bench_reference{own}_{result['corner']}.txt"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="TT_1p8V_100C")
    parser.add_argument("--header", help="header.spice that signoff wrote for the read bench")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "macro" / f"{decks.MACRO}.sp"),
                        help="the macro model, written by python3 -m ixcor.macro")
    parser.add_argument("--build", default=str(ROOT / "build" / "bench_reference"))
    parser.add_argument("--run-id", help="name of a new run")
    parser.add_argument("--committed", action="store_true",
                        help="run on the committed clock, as signoff's bench does, instead of the reference clock")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the bench_run.json in --build and run nothing")
    args = parser.parse_args()
    folder = Path(args.build)
    if args.report_only:
        result = json.loads((folder / "bench_run.json").read_text())
        report = report_path(result)
        report.write_text(report_text(result))
        print(report.read_text())
        return 0
    if not (args.run_id and args.header):
        raise SystemExit("a new run needs --run-id and --header")

    corner = parse_corner(args.corner)
    reference_clock = reference.full_timing(corner_plan(), corner.name)
    # the bench starts from stated levels with every other node at 0 V, so it keeps its longer warm-up
    committed = signoff_bench.bench_timing(corner)
    if args.committed:
        reference_clock = replace(committed, warm=reference.WARM_NS)
    timing = replace(reference_clock, warm=committed.warm, max_step=committed.max_step)
    shift = timing.warm - reference.WARM_NS
    stop = reference.reset_stop(reference_clock, signoff_bench.SLEW) + shift
    outcome = run_deck(bench_deck(corner, Path(args.header).resolve(), Path(args.netlist).resolve(), timing, stop),
                       folder, "read")
    header = read_header(chz.shipped_liberty())
    raw = Renamed(read_raw(outcome.raw))
    result = dict(run=args.run_id, corner=corner.name, clock="committed" if args.committed else "reference",
                  timing=timing.__dict__, shift_ns=shift, stop_ns=stop,
                  points=raw.points, core_seconds=outcome.core_seconds, peak_mb=outcome.peak_mb, ports={})
    for port, bit in FAR.items():
        figures = reference.measure_through_reset(raw, bit, corner, signoff_bench.SLEW, timing, header)
        result["ports"][bit.label] = figures
    (folder / "bench_run.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    report_path(result).write_text(report_text(result))
    print(report_text(result))
    return 0

if __name__ == "__main__":
    raise SystemExit(main())
