"""The far cell's read deck on the kit's device wrappers and on bound cards, same clock, slew and load, run outside CI."""
import argparse
import re
from pathlib import Path

from ixcor import characterise as chz
from ixcor import decks
from ixcor.corners import parse_corner
from ixcor.header import read_header
from ixcor.netlist import device_lines
from ixcor.run import run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "bound_read.txt"
BIT = decks.Bit(127, 63)
SLEW = 0.04
LOAD = 0.02756
FIGURES = ("access", "rise_transition", "fall_delay", "fall_transition", "time3")


def wrapped(text, reduced, corner):
    """The same deck with the kit's library section and its device wrappers in place of the cards."""
    cards = re.compile(r"^\* cards bound from .*?(?=^\.temp )", re.MULTILINE | re.DOTALL)
    models = f".lib {decks.model_library()} {decks.model_section(corner)}\n"
    text, count = cards.subn(lambda _: models, text)
    if count != 1:
        raise SystemExit("the read deck has no block of bound cards")
    bound = "\n".join(decks.device_text(reduced, corner)[1].splitlines())
    kit = "\n".join(device_lines(reduced.full, "XF") + device_lines(reduced.stubs, "XS") + list(reduced.elements))
    if bound not in text:
        raise SystemExit("the read deck's device lines are not where they were written")
    return text.replace(bound, kit)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="TT_1p8V_100C")
    parser.add_argument("--build", default=str(ROOT / "build" / "bound_read"))
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    corner = parse_corner(args.corner)
    header = read_header(chz.shipped_liberty())
    timing = chz.read_timing(corner)
    reduced = decks.reduced_lines(BIT)[0]
    bound = decks.read_deck(BIT, corner, SLEW, LOAD, timing, lines=reduced)
    kit = wrapped(bound, reduced, corner)
    folder = Path(args.build)

    def job(text, name):
        def run():
            outcome = run_deck(text, folder / name)
            return chz.measure_read(outcome.raw, BIT, corner, SLEW, LOAD, timing, header), outcome
        return run

    (first, kit_run), (second, bound_run) = run_all([job(kit, "wrapped"), job(bound, "bound")], chz.PER_RUN_MB, 2,
                                                    label="read decks")
    rows = [f"{name:16} {first[name]:.6f} ns  {second[name]:.6f} ns  {1000 * (second[name] - first[name]):+.4f} ps"
            for name in FIGURES]
    text = "\n".join([
        f"Read deck on the kit's device wrappers and on bound cards, run {args.run_id}",
        f"Written by tests/cases/bound_read.py. Far cell {BIT.label} of port 0 at {corner.name}, slew {SLEW:g} ns, "
        f"load {LOAD:g} pF, on the committed clock of {timing.high:g} ns high and low with the hardest legal start.",
        "",
        "figure           wrappers       bound cards    difference",
        *rows,
        "",
        f"cost on the wrappers {kit_run.core_seconds:.1f} core-seconds, {kit_run.peak_mb:.0f} MB; "
        f"on bound cards {bound_run.core_seconds:.1f} core-seconds, {bound_run.peak_mb:.0f} MB",
    ]) + "\n"
    REPORT.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
