"""Bit-line levels at the end of the precharge in the read deck of port 0's far cell, run outside CI."""
import argparse
from pathlib import Path

import numpy as np

from ixcor import characterise as chz
from ixcor import decks
from ixcor.corners import parse_corner
from ixcor.raw import read_raw
from ixcor.run import run_deck

ROOT = Path(__file__).resolve().parents[2]
BIT = decks.Bit(127, 63)
LINES = ["rbl_bl0", "xbank0.bl_0_63", "xbank0.br_0_63", "xbank0.bl_0_62", "xbank0.br_0_62"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="TT_1p8V_100C")
    parser.add_argument("--slew", type=float, default=0.005)
    parser.add_argument("--load", type=float, default=0.00689)
    parser.add_argument("--build", default=str(ROOT / "build" / "precharge"))
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    corner = parse_corner(args.corner)
    timing = chz.read_timing(corner)
    text = decks.read_deck(BIT, corner, args.slew, args.load, timing)
    text = text.replace(".save v(clk0)", ".save v(rbl_bl0) v(clk0)", 1)
    run = run_deck(text, Path(args.build))
    raw = read_raw(run.raw)
    t = raw.time * 1e9
    _, _, rise_1, fall_1, _, _, _ = timing.edges(args.slew)
    lines = [f"Bit lines at the end of the precharge, run {args.run_id}",
             f"Written by tests/cases/precharge.py. Read deck of {BIT.label} at {corner.name}, slew {args.slew:g} ns, "
             f"load {args.load:g} pF, high phase {timing.high:g} ns from {rise_1:.3f} ns.", "",
             "line              1 ns after the edge   2 ns after   just before the falling edge"]
    for line in LINES:
        values = [float(np.interp(rise_1 + offset, t, raw[f"v({line})"])) for offset in (1.0, 2.0)]
        values.append(float(np.interp(fall_1 - 0.01, t, raw[f"v({line})"])))
        lines.append(f"{line:17} {values[0]:.3f} V              {values[1]:.3f} V      {values[2]:.3f} V")
    lines += ["", f"supply {corner.vdd:g} V; {run.core_seconds:.0f} core-seconds"]
    text = "\n".join(lines) + "\n"
    (ROOT / "reports" / "precharge.txt").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
