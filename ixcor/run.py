import os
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


def run_deck(text, folder, name="deck"):
    """Run one deck with ngspice in batch mode, on one thread, in its own folder."""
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
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", "-r", raw.name, deck.name], cwd=folder,
                                       stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not on PATH") from error
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    text_log = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {process.returncode}\n{_log_tail(log)}")
    for marker in ("simulation(s) aborted", "Timestep too small", "singular matrix"):
        if marker in text_log:
            raise SimulationError(f"{deck}: ngspice reported '{marker}'\n{_log_tail(log)}")
    if not raw.exists() or raw.stat().st_size == 0:
        raise SimulationError(f"{deck}: ngspice wrote no raw file\n{_log_tail(log)}")
    return Run(folder, raw, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024.0, wall)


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
