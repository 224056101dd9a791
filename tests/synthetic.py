import numpy as np


def write_raw(path, signals, title="synthetic"):
    """An ngspice binary raw file of one transient plot; `signals` maps names to columns, time first."""
    names = list(signals)
    rows = np.column_stack([np.asarray(signals[name], dtype="<f8") for name in names])
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    for number, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if "#branch" in name else "voltage")
        lines.append(f"\t{number}\t{name}\t{kind}")
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + np.ascontiguousarray(rows, dtype="<f8").tobytes())
    return path
