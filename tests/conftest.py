import pytest

from ixcor import characterise as chz
from ixcor import cycle, write
from ixcor.clock import committed_clock
from ixcor.corners import Corner, corner_plan
from ixcor.decks import Timing, reduced_lines
from ixcor.header import read_header
from ixcor.layout import far_and_near
from ixcor.run import run_all

TIMED = Corner("TT", 1.8, 100)
WRITE_TIMING = Timing(1.0, 3.0, 4.0, 0.005, first_low=20.0)
SHORT = 0.7


@pytest.fixture(scope="session")
def deck_runs(tmp_path_factory):
    """The real decks of the suite at TT 1.8 V 100 C, run once in one pool of two workers: the write deck,
    the read at the committed Time4 plus and minus 1% at a quarter of the scan's step, and the functional
    read 30% short of the committed phase (CI's clock check runs it at the phase)."""
    header = read_header(chz.shipped_liberty())
    template = header.templates["CELL_TABLE"]
    slew, load = template.index_1[-1], template.index_2[-1]
    clock = committed_clock(corner_plan(), TIMED.name)
    folder = tmp_path_factory.mktemp("decks")
    far = {port: far_and_near(port)[0] for port in (0, 1)}
    lines = {port: reduced_lines(bit)[0] for port, bit in far.items()}
    write_lines = write.write_lines(far[0])[0]

    def writing(timing):
        return lambda name: write.run_write(far[0], TIMED, slew, timing, folder / name, write_lines)

    def reading(port, timing, options=cycle.SCAN_OPTIONS):
        return lambda name: cycle.read_verdict(far[port], TIMED, slew, load, timing, folder / name, lines[port],
                                               options=options)

    quarter = cycle.SCAN_STEP / 4
    fourth, port = clock["time4"], clock["time4_port"]
    phase = clock["high"]
    jobs = {
        "write_own": writing(WRITE_TIMING),
        "time4_above": reading(port, cycle.scan_timing(1.01 * fourth, quarter)),
        "time4_below": reading(port, cycle.scan_timing(0.99 * fourth, quarter)),
        "short": reading(0, cycle.duty_timing(SHORT * phase), chz.decks.READ_OPTIONS),
    }
    outcomes = run_all([lambda job=job, name=name: job(name) for name, job in jobs.items()], chz.PER_RUN_MB, 2,
                       label="cycle-timing decks")
    return dict(zip(jobs, outcomes)) | {"clock": clock}
