"""How far the column slices move the read figures of CI's sample of TT 1.8 V 100 C, and the clock check on
the merged decks, run outside CI.

The far and near cells of both ports are read at the grid's four corners and at the bench's point on the
committed clock with the hardest legal start, once on the decks with static stubs and once on the merged
decks, and the committed clock is checked as 'ixcor clock' checks it, on the merged decks."""
import argparse
from pathlib import Path

from ixcor import characterise as chz
from ixcor import cycle, decks
from ixcor.clock import committed_clock
from ixcor.corners import corner_plan, parse_corner
from ixcor.layout import far_and_near
from ixcor.run import run_all

ROOT = Path(__file__).resolve().parents[2]
CORNER = "TT_1p8V_100C"
KINDS = {"cell_rise": "access", "rise_transition": "rise_transition", "cell_fall": "fall_delay",
         "fall_transition": "fall_transition"}
STATIC, MERGED = "static stubs", "merged slices"


class SampleError(Exception):
    pass


def points(header):
    template = header.templates["CELL_TABLE"]
    slews, loads = template.index_1, template.index_2
    corners = [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]
    return corners + [(0.005, 0.00689)]


def bus(figures, kind):
    """The bus value of a port from its bits' figures: the slowest rise and the fastest reset."""
    return float(chz.worst([[value[KINDS[kind]]] for value in figures], kind)[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "slice_sample"))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    corner = parse_corner(CORNER)
    header = chz.read_header(chz.shipped_liberty())
    timing = chz.read_timing(corner)
    folder = Path(args.build)
    bits = [bit for port in (0, 1) for bit in far_and_near(port)]
    lines = {(bit, STATIC): decks.on_ladders(decks.read_reduction(bit, slices=False)) for bit in bits}
    lines.update({(bit, MERGED): decks.reduced_lines(bit)[0] for bit in bits})

    def job(bit, deck, slew, load):
        def run():
            name = f"{bit.label}_{deck.split()[0]}_s{slew:g}_c{load:g}"
            figures, wrong, outcome = chz.run_read(bit, corner, slew, load, timing, header, folder / name,
                                                   lines[(bit, deck)])
            if wrong:
                raise SampleError(f"{name}: {wrong}")
            return figures, outcome.core_seconds, outcome.peak_mb
        return run

    keys = [(bit, deck, slew, load) for slew, load in points(header) for bit in bits for deck in (STATIC, MERGED)]
    outcomes = dict(zip(keys, run_all([job(*key) for key in keys], chz.PER_RUN_MB, args.workers,
                                      label="sample reads")))
    check = cycle.check_clock(corner, committed_clock(corner_plan(), corner.name), folder / "clock_check", header,
                              args.workers)

    text = [f"Read figures of CI's sample of {corner.name} on the merged column slices, run {args.run_id}",
            f"Written by tests/cases/slice_sample.py. Far and near cells of both ports on the committed clock of "
            f"{timing.high:g} ns with the hardest legal start, on the decks with static stubs and on the merged decks "
            f"of {decks.BANDS} band{'s' if decks.BANDS != 1 else ''}; bus values (slowest rise, fastest reset) in ns.", "",
            "port  slew ns  load pF    table             static    merged    change"]
    for slew, load in points(header):
        for port in (0, 1):
            ours = [bit for bit in bits if bit.port == port]
            for kind in KINDS:
                values = {deck: bus([outcomes[(bit, deck, slew, load)][0] for bit in ours], kind)
                          for deck in (STATIC, MERGED)}
                change = 100 * (values[MERGED] - values[STATIC]) / values[STATIC]
                text.append(f"{port:<5} {slew:<8g} {load:<10g} {kind:17} {values[STATIC]:<9.4f} "
                            f"{values[MERGED]:<9.4f} {change:+.1f} %")
    text.append("")
    for deck in (STATIC, MERGED):
        costs = [outcomes[key][1] for key in keys if key[1] == deck]
        peak = max(outcomes[key][2] for key in keys if key[1] == deck)
        sizes = ", ".join(f"{bit.label} {len(lines[(bit, deck)].full)} + {len(lines[(bit, deck)].stubs)}"
                          for bit in bits)
        text.append(f"{deck}: {len(costs)} reads, mean {sum(costs) / len(costs):.0f} and largest {max(costs):.0f} "
                    f"core-seconds a read, peak {peak:.0f} MB; devices {sizes}")
    text += ["", "Clock check on the merged decks, as 'ixcor clock' runs it:"]
    text += cycle.check_report(check, args.run_id).splitlines()[2:]
    report = "\n".join(text) + "\n"
    (ROOT / "reports" / f"slice_sample_{corner.name}.txt").write_text(report)
    print(report)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
