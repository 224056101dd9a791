import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    raw: Path
    core_seconds: float
    peak_mb: float
    wall_seconds: float


def _log_tail(path, lines=15):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def simulated_ns(log):
    """The last simulated time, in ns, that ngspice printed to its log in batch mode."""
    try:
        with open(log, "rb") as handle:
            handle.seek(max(0, handle.seek(0, os.SEEK_END) - 4096))
            tail = handle.read().decode(errors="replace")
    except OSError:
        return None
    found = re.findall(r"Reference value :\s*([-+0-9.eE]+)", tail)
    return float(found[-1]) * 1e9 if found else None


def process_usage(pid):
    """Core-seconds and peak memory (MB) of a running process, from /proc."""
    ticks = os.sysconf("SC_CLK_TCK")
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    seconds = (int(fields[11]) + int(fields[12])) / ticks
    peak = 0.0
    for line in Path(f"/proc/{pid}/status").read_text().splitlines():
        if line.startswith("VmHWM:"):
            peak = int(line.split()[1]) / 1024.0
    return seconds, peak


def write_progress(path, state, stop_ns, reached_ns, core_seconds, peak_mb, wall_seconds, history):
    """The run's state and its latest figures, with every earlier (wall, simulated ns, core-seconds) entry."""
    history.append([round(wall_seconds, 1), reached_ns, round(core_seconds, 1)])
    entry = dict(state=state, reached_ns=reached_ns, stop_ns=stop_ns, core_seconds=round(core_seconds, 1),
                 peak_mb=round(peak_mb, 1), wall_seconds=round(wall_seconds, 1), history=history)
    temporary = Path(path).with_suffix(".tmp")
    temporary.write_text(json.dumps(entry) + "\n")
    temporary.replace(path)


def _wait(process, log, progress, interval, stop_ns, start, history):
    """Waits for ngspice, writing its progress every `interval` seconds when `progress` names a file."""
    if progress is None:
        _, status, usage = os.wait4(process.pid, 0)
        return status, usage
    reached, seconds, peak = None, 0.0, 0.0
    next_write = time.monotonic()
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            return status, usage
        if time.monotonic() >= next_write:
            try:
                seconds, peak = process_usage(process.pid)
            except (OSError, IndexError, ValueError):
                pass
            reached = simulated_ns(log) or reached
            write_progress(progress, "running", stop_ns, reached, seconds, peak, time.monotonic() - start, history)
            next_write += interval
        time.sleep(1.0)


def run_deck(text, folder, name="deck", progress=None, interval=60.0, stop_ns=None):
    """Run one deck with ngspice in batch mode, on one thread, in its own folder. With `progress`, a file
    that holds the simulated time, core-seconds and peak memory, renewed every `interval` seconds and
    at the end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if raw.exists():
        raw.unlink()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    history = []
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", "-r", raw.name, deck.name], cwd=folder,
                                       stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not on PATH") from error
        status, usage = _wait(process, log, progress, interval, stop_ns, start, history)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    core_seconds, peak_mb = usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024.0
    text_log = log.read_text(errors="replace")
    failure = None
    if process.returncode != 0:
        failure = f"{deck}: ngspice exited with {process.returncode}\n{_log_tail(log)}"
    for marker in ("simulation(s) aborted", "Timestep too small", "singular matrix"):
        if failure is None and marker in text_log:
            failure = f"{deck}: ngspice reported '{marker}'\n{_log_tail(log)}"
    if failure is None and (not raw.exists() or raw.stat().st_size == 0):
        failure = f"{deck}: ngspice wrote no raw file\n{_log_tail(log)}"
    if progress is not None:
        write_progress(progress, "failed" if failure else "finished", stop_ns, simulated_ns(log), core_seconds,
                       peak_mb, wall, history)
    if failure:
        raise SimulationError(failure)
    return Run(folder, raw, core_seconds, peak_mb, wall)


def free_memory_mb():
    try:
        for line in Path("/proc/meminfo").read_text().splitlines():
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) / 1024.0
    except OSError:
        pass
    return 0.0


def worker_count(per_run_mb, limit=None):
    """Workers limited by cores and by free memory."""
    cores = len(os.sched_getaffinity(0))
    by_memory = int(free_memory_mb() // max(per_run_mb, 1.0))
    count = max(1, min(cores, by_memory))
    if limit:
        count = min(count, limit)
    return count


def run_all(jobs, per_run_mb, limit=None, label="runs"):
    """Call each job (a function of no argument) on a pool, printing progress; results in order."""
    jobs = list(jobs)
    workers = worker_count(per_run_mb, limit)
    done = 0
    print(f"{label}: {len(jobs)} on {workers} workers", file=sys.stderr, flush=True)

    def wrapped(job):
        nonlocal done
        result = job()
        done += 1
        print(f"{label}: {done}/{len(jobs)}", file=sys.stderr, flush=True)
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(wrapped, jobs))
