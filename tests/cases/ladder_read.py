"""The far cell's read deck with one pi section a cell on its kept word and bit lines, with the deck's
merged sections, and with no wire, same clock, slew and load, run outside CI."""
import argparse
from pathlib import Path

from ixcor import characterise as chz
from ixcor import decks
from ixcor.corners import parse_corner
from ixcor.header import read_header
from ixcor.netlist import reduce
from ixcor.run import run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "ladder_read.txt"
BIT = decks.Bit(127, 63)
FIGURES = ("access", "rise_transition", "fall_delay", "fall_transition", "time3")
BOUND = 0.005


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="TT_1p8V_25C")
    parser.add_argument("--slew", type=float, default=0.04)
    parser.add_argument("--load", type=float, default=0.02756)
    parser.add_argument("--build", default=str(ROOT / "build" / "ladder_read"))
    parser.add_argument("--groups", type=int, nargs="+", default=[decks.SECTION_CELLS],
                        help="cells a section of the merged ladders to compare")
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    corner = parse_corner(args.corner)
    header = read_header(chz.shipped_liberty())
    timing = chz.read_timing(corner)
    folder = Path(args.build)
    variants = {"one section a cell": decks.reduced_lines(BIT, 1)[0]}
    for group in args.groups:
        variants[f"{group} cells a section"] = decks.reduced_lines(BIT, group)[0]
    variants["no wire"] = decks.Reduced(*reduce(decks.macro_devices(), decks.read_reduction(BIT)))

    def job(name, reduced):
        def run():
            text = decks.read_deck(BIT, corner, args.slew, args.load, timing, lines=reduced)
            outcome = run_deck(text, folder / name.replace(" ", "_"))
            return chz.measure_read(outcome.raw, BIT, corner, args.slew, args.load, timing, header), outcome
        return run

    results = dict(zip(variants, run_all([job(n, r) for n, r in variants.items()], chz.PER_RUN_MB, len(variants),
                                          label="read decks")))
    reference = results["one section a cell"][0]
    lines = [
        f"Read deck with three wire models of the array, run {args.run_id}",
        f"Written by tests/cases/ladder_read.py. Far cell {BIT.label} of port 0 at {corner.name}, slew {args.slew:g} ns, "
        f"load {args.load:g} pF, on the committed clock of {timing.high:g} ns high and low with the hardest legal start.",
        "",
    ]
    worst = 0.0
    for name, reduced in variants.items():
        figures, outcome = results[name]
        lines.append(f"{name}: {len(reduced.full)} devices in full, {len(reduced.stubs)} stubs, "
                     f"{len(reduced.elements)} wire elements, {outcome.core_seconds:.1f} core-seconds, "
                     f"{outcome.peak_mb:.0f} MB")
        for figure in FIGURES:
            move = (figures[figure] - reference[figure]) / reference[figure]
            if name.endswith("a section"):
                worst = max(worst, abs(move)) if figure == "access" else worst
            lines.append(f"  {figure:16} {figures[figure]:.6f} ns  {100 * move:+.3f} % against one section a cell")
    lines += ["", f"the merged sections move the access by {100 * worst:.3f} % at most against one section a cell, "
                  f"bound {100 * BOUND:g} %: {'holds' if worst < BOUND else 'misses'}"]
    text = "\n".join(lines) + "\n"
    REPORT.write_text(text)
    print(text)
    return 0 if worst < BOUND else 1


if __name__ == "__main__":
    raise SystemExit(main())
