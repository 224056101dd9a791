import json
from pathlib import Path

from .characterise import CharacterisationError, CornerResult


def summary(result):
    # the reset decks are read runs as well
    reads = result.reads + result.resets
    runs = len(reads) + len(result.errors)
    read_seconds = result.read_core_seconds or sum(r["core_seconds"] for r in reads)
    return {
        "corner": result.corner,
        "run_id": result.run_id,
        "deck_devices": result.deck_devices,
        "read_runs": runs,
        "failed_runs": len(result.errors),
        "read_core_seconds": read_seconds,
        "mean_read_core_seconds": read_seconds / runs if runs else float("nan"),
        "largest_read_core_seconds": max((r["core_seconds"] for r in reads), default=float("nan")),
        "total_core_seconds": result.core_seconds,
        "peak_mb": result.peak_mb,
        "time_points": max((r["points"] for r in reads), default=0),
    }


def main(args):
    total = 0.0
    machine = getattr(args, "machine", None)
    print("Written by 'ixcor bench' from the results.json, clock.json and clock_check.json of the runs named in its "
          "rows." + (f" {machine}" if machine else ""))
    print()
    print("| corner | run | deck devices (full + stubs) | read runs | failed | core-s a read (mean, largest) "
          "| corner core-s | peak MB |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for path in args.results:
        row = summary(CornerResult.load(path))
        total += row["total_core_seconds"]
        sizes = ", ".join(f"{bit} {d['full']} + {d['stubs']}" for bit, d in row["deck_devices"].items())
        largest = row["largest_read_core_seconds"]
        largest = "none passed" if largest != largest else f"{largest:.0f}"
        print(f"| {row['corner']} | {row['run_id']} | {sizes} | {row['read_runs']} | {row['failed_runs']} "
              f"| {row['mean_read_core_seconds']:.0f}, {largest} "
              f"| {row['total_core_seconds']:.0f} | {row['peak_mb']:.0f} |")
    clocks = []
    for path in getattr(args, "clocks", None) or []:
        try:
            data = json.loads(Path(path).read_text())
            kind = "check of the committed clock" if "problems" in data else "clock measurement"
            # a clock measurement is part of its corner's run, whose results.json lies beside it
            run = data["run"] if "run" in data or kind != "clock measurement" else \
                CornerResult.load(Path(path).parent / "results.json").run_id
            clocks.append((data["corner"], run, kind, data["runs"], data["core_seconds"],
                           data.get("scan_runs"), data.get("scan_core_seconds")))
        except (OSError, ValueError, KeyError) as error:
            raise CharacterisationError(f"{path}: cannot read clock figures ({error})") from error
    if clocks:
        print("\n| corner | run | clock | runs | core-s | of which the Time4 scan and bisection |")
        print("| --- | --- | --- | --- | --- | --- |")
        for corner, run, kind, runs, seconds, scan_runs, scan_seconds in clocks:
            scan = "" if scan_runs is None else f"{scan_runs} runs, {scan_seconds:.0f} core-s"
            print(f"| {corner} | {run} | {kind} | {runs} | {seconds:.0f} | {scan} |")
            total += seconds
    print(f"\nall corners: {total:.0f} core-seconds, {total / 2 / 60:.1f} minutes on 2 cores")
    for path in getattr(args, "steps", None) or []:
        print()
        print("\n".join(step_rows(path)))
    return 0


def step_rows(path):
    """Each deck's cost with its fixed step limit before the step policy, with the policy and in its finer run,
    from the steps.json of tests/cases/step_policy.py."""
    try:
        data = json.loads(Path(path).read_text())
        title = (f"Each deck at {data['corner']} with its fixed step limit before the step policy and with the policy, "
                 f"and the step rule's finer runs of the policy (run {data['run']}):")
        rows = [f"| {deck['deck']} | {data['run']} | {deck['before']['settings']} | {deck['before']['core_seconds']:.0f}"
                f" | {deck['before']['points']} | {deck['policy']['settings']} | {deck['policy']['core_seconds']:.0f}"
                f" | {deck['policy']['points']} | {deck['finer']['core_seconds']:.0f} |" for deck in data["decks"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CharacterisationError(f"{path}: cannot read the step policy's costs ({error})") from error
    if not rows:
        raise CharacterisationError(f"{path}: no deck in the step policy's costs")
    return [title, "", "| deck | run | before | core-s | points | policy | core-s | points | finer runs core-s |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"] + rows
