"""Port 0's far cell read with the table's start and after a long high phase on the committed clock, at the clock
check's entry (the grid's largest slew and load), run outside CI."""
import argparse
from pathlib import Path

from ixcor import characterise as chz
from ixcor import cycle, decks
from ixcor.clock import committed_clock, table_timing
from ixcor.corners import corner_plan, parse_corner
from ixcor.run import run_all

ROOT = Path(__file__).resolve().parents[2]
BIT = decks.Bit(127, 63)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="TT_1p8V_100C")
    parser.add_argument("--build", default=str(ROOT / "build" / "long_high"))
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    corner = parse_corner(args.corner)
    clock = committed_clock(corner_plan(), corner.name)
    header = chz.read_header(chz.shipped_liberty())
    template = header.templates["CELL_TABLE"]
    slew, load = template.index_1[-1], template.index_2[-1]
    lines = decks.reduced_lines(BIT)[0]
    table_start = table_timing(clock["high"], clock["low"])
    long_start = cycle.long_high_timing(clock["high"], clock["low"])
    starts = {"the table's start": table_start, "a long high phase": long_start}

    def job(timing, name):
        def run():
            figures, wrong, outcome = chz.run_read(BIT, corner, slew, load, timing, header, Path(args.build) / name, lines)
            if wrong:
                raise SystemExit(f"the read after {name} fails: {wrong}")
            return figures["access"], outcome.core_seconds
        return run

    found = run_all([job(timing, name) for name, timing in starts.items()], chz.PER_RUN_MB, 2, label="reads")
    (table, table_cost), (long, long_cost) = found
    text = "\n".join([
        f"Access after the table's start and after a long high phase at {corner.name}, run {args.run_id}",
        f"Written by tests/cases/long_high.py. Far cell {BIT.label} of port 0, slew {slew:g} ns, load {load:g} pF, on "
        f"the committed clock of {clock['high']:g} ns high and {clock['low']:g} ns low (run {clock['run']}).", "",
        f"table's start ({table_start.high:g} ns high phase)   {table:.6f} ns   "
        f"{table_cost:.0f} core-seconds",
        f"long high phase ({long_start.high:g} ns)       {long:.6f} ns   {long_cost:.0f} core-seconds",
        "",
        f"the long high phase reads {1000 * (long - table):+.3f} ps against the table's start"]) + "\n"
    (ROOT / "reports" / f"long_high_{corner.name}.txt").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
