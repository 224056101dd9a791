import json
from pathlib import Path

from . import characterise as chz
from . import decks
from .corners import Corner
from .header import read_header
from .layout import far_and_near
from .run import run_all


def lowest_working(outcomes, supplies, temperature):
    """The lowest supply of the grid from which every higher supply also reads right, at one temperature."""
    working = None
    for supply in sorted(supplies, reverse=True):
        if outcomes[(supply, temperature)]["works"]:
            working = supply
        else:
            break
    return working


def function_grid(supplies, temperatures, folder, workers=None):
    """Reads of the far cell of each port at the largest slew and load, at every supply and temperature.

    A read that measured wrong data marks its point as failing; any other failure of a deck raises DeckFailure."""
    header = read_header(chz.shipped_liberty())
    template = header.templates["CELL_TABLE"]
    slew, load = template.index_1[-1], template.index_2[-1]
    bits = [far_and_near(port)[0] for port in (0, 1)]
    lines = {bit: decks.reduced_lines(bit)[0] for bit in bits}

    def job(supply, temperature):
        def run():
            corner = Corner("TT", supply, temperature)
            timing = chz.read_timing(corner)
            outcome = {"vdd": supply, "temp": temperature, "works": True, "access": {}, "failure": None,
                       "clock": {"high": timing.high, "low": timing.low, "max_step": timing.max_step},
                       "core_seconds": 0.0}
            for bit in bits:
                figures, wrong, result = chz.run_read(bit, corner, slew, load, timing, header,
                                                      Path(folder) / corner.name / bit.label, lines[bit])
                outcome["core_seconds"] += result.core_seconds
                if wrong:
                    outcome["works"] = False
                    outcome["failure"] = f"{bit.label}: {wrong.split(': ', 1)[-1]}"
                    break
                outcome["access"][bit.label] = figures["access"]
            return outcome
        return run

    jobs = [job(s, t) for t in temperatures for s in supplies]
    results = run_all(chz.stopping(jobs), chz.PER_RUN_MB, workers, label="function grid")
    return {(r["vdd"], r["temp"]): r for r in results}, slew, load


def report(outcomes, supplies, temperatures, slew, load, run_id):
    lines = [f"Read function of the far cells over supply and temperature, run {run_id}",
             f"Written by 'ixcor span'. Port 0 and port 1 far cells, TT, clock slew {slew:g} ns, load {load:g} pF;",
             "each entry is the slower port's access in ns, or the first failure.", ""]
    lines.append("supply V | " + " | ".join(f"{t:g} C" for t in temperatures))
    for supply in sorted(supplies, reverse=True):
        row = []
        for temperature in temperatures:
            outcome = outcomes[(supply, temperature)]
            row.append(f"{max(outcome['access'].values()):.3f}" if outcome["works"] else "fails")
        lines.append(f"{supply:g} | " + " | ".join(row))
    lines.append("")
    for temperature in temperatures:
        working = lowest_working(outcomes, supplies, temperature)
        lines.append(f"lowest working supply at {temperature:g} C: "
                     + (f"{working:g} V" if working is not None else "none on the grid"))

    lines += ["", "The clock of each point is the read decks' plan for its corner, given below as high phase,",
              "low phase and maximum time step in ns. Each verdict above holds for the clock of its point only.",
              "A read that works here can fail with shorter phases.", ""]
    lines.append("supply V | " + " | ".join(f"{t:g} C" for t in temperatures))
    for supply in sorted(supplies, reverse=True):
        clocks = [outcomes[(supply, temperature)]["clock"] for temperature in temperatures]
        lines.append(f"{supply:g} | " + " | ".join(f"{c['high']:g} / {c['low']:g} / {c['max_step']:g}"
                                                   for c in clocks))

    failures = [o for o in outcomes.values() if not o["works"]]
    if failures:
        lines += ["", "failures:"]
        for outcome in sorted(failures, key=lambda o: (o["temp"], o["vdd"])):
            lines.append(f"  {outcome['vdd']:g} V {outcome['temp']:g} C: {outcome['failure']}")
    return "\n".join(lines) + "\n"


def save(outcomes, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(list(outcomes.values()), indent=1) + "\n")
