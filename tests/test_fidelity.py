import math
from pathlib import Path

import pytest

import synthetic
from ixcor import decks, fidelity
from ixcor.binding import ModelLibrary, size_of
from ixcor.fidelity import Comparison, Transient
from ixcor.raw import read_raw
from ixcor.run import Run

SMALL = Path(__file__).parent / "cases" / "models" / "small.lib.spice"
PICO = 1e-12


# the pass and miss of one comparison

@pytest.mark.parametrize("sign", [1, -1])
def test_a_difference_at_the_limit_passes_and_just_past_it_misses(sign):
    assert not Comparison("figure", 1.0, 1.0 + sign * 0.25, 0.25).missed
    assert Comparison("figure", 1.0, 1.0 + sign * 0.2501, 0.25).missed


@pytest.mark.parametrize("kit, bound", [(1.0, math.nan), (math.nan, 1.0), (1.0, math.inf)])
def test_a_figure_that_is_not_a_number_misses(kit, bound):
    assert Comparison("figure", kit, bound, 0.25).missed


# delays and final levels of the small circuits, on made-up raw files

CIRCUIT = Transient("made-up stage", [], [], "", 1.0,
                    [("delay", "a", "rise", "b", "rise", fidelity.VDD / 2, 0.0)])


def stage_raw(path, delay, final):
    """v(a) crosses half the supply at 0.1 ns, v(b) `delay` seconds later, and v(b) ends at `final` V."""
    vdd = fidelity.VDD
    start = 0.1 + delay * 1e9
    waves = {"v(a)": [(0.0, 0.0), (0.075, 0.0), (0.125, vdd), (1.0, vdd)],
             "v(b)": [(0.0, 0.0), (start - 0.025, 0.0), (start + 0.025, vdd), (0.9, vdd), (1.0, final)]}
    return synthetic.write_waves(path, waves, 1.0)


def compared(tmp_path, monkeypatch, kit, bound):
    """The rows of the made-up stage, with the wrapped deck's raw file from `kit` and the bound one's
    from `bound`, each (delay in s, final level in V)."""
    files = {"wrapped": stage_raw(tmp_path / "wrapped.raw", *kit), "bound": stage_raw(tmp_path / "bound.raw", *bound)}

    def run(text, folder):
        raw = files[Path(folder).name]
        return read_raw(raw), Run(Path(folder), raw, 0.0, 0.0, 0.0)

    monkeypatch.setattr(fidelity, "_run", run)
    rows = fidelity.transient_comparisons(CIRCUIT, ModelLibrary(SMALL, "tt"), 25.0, tmp_path / "run")
    return {row.what.split(", ")[1]: row for row in rows}


def test_made_up_stage_measures_its_delay_and_final_level(tmp_path, monkeypatch):
    rows = compared(tmp_path, monkeypatch, (100 * PICO, 1.8), (100 * PICO, 1.8))
    assert rows["delay"].kit == pytest.approx(100 * PICO, abs=1e-18)
    assert rows["final v(b)"].kit == pytest.approx(1.8)
    assert not any(row.missed for row in rows.values())


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, missed", [(0.99, False), (1.01, True)])
def test_a_long_delay_is_held_to_its_relative_limit(tmp_path, monkeypatch, sign, error, missed):
    # 0.5 % of 100 ps is 0.5 ps, above the 0.2 ps floor
    kit = 100 * PICO
    shift = sign * error * fidelity.DELAY_LIMIT * kit
    rows = compared(tmp_path, monkeypatch, (kit, 1.8), (kit + shift, 1.8))
    assert rows["delay"].limit == pytest.approx(0.5 * PICO)
    assert rows["delay"].missed is missed
    assert not rows["final v(b)"].missed


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, missed", [(0.99, False), (1.01, True)])
def test_a_short_delay_is_held_to_the_floor(tmp_path, monkeypatch, sign, error, missed):
    # 0.5 % of 10 ps is 0.05 ps, below the 0.2 ps floor
    kit = 10 * PICO
    rows = compared(tmp_path, monkeypatch, (kit, 1.8), (kit + sign * error * fidelity.DELAY_FLOOR, 1.8))
    assert rows["delay"].limit == fidelity.DELAY_FLOOR
    assert rows["delay"].missed is missed


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, missed", [(0.99, False), (1.01, True)])
def test_a_final_level_is_held_to_its_share_of_the_supply(tmp_path, monkeypatch, sign, error, missed):
    limit = fidelity.FINAL_LIMIT * fidelity.VDD
    final = 1.7
    rows = compared(tmp_path, monkeypatch, (100 * PICO, final), (100 * PICO, final + sign * error * limit))
    assert rows["final v(b)"].limit == pytest.approx(limit)
    assert rows["final v(b)"].missed is missed
    assert not rows["delay"].missed


def test_a_stage_whose_output_never_switches_fails(tmp_path, monkeypatch):
    files = {"wrapped": stage_raw(tmp_path / "wrapped.raw", 100 * PICO, 1.8),
             "bound": synthetic.write_waves(tmp_path / "bound.raw", {"v(a)": [(0.0, 0.0), (0.1, 1.8), (1.0, 1.8)],
                                                                     "v(b)": synthetic.level(0.0, 1.0)}, 1.0)}

    def run(text, folder):
        raw = files[Path(folder).name]
        return read_raw(raw), Run(Path(folder), raw, 0.0, 0.0, 0.0)

    monkeypatch.setattr(fidelity, "_run", run)
    with pytest.raises(fidelity.FidelityError, match="made-up stage at 25 C: no rise crossing"):
        fidelity.transient_comparisons(CIRCUIT, ModelLibrary(SMALL, "tt"), 25.0, tmp_path / "run")


# drain currents on the kit's cards, with the bound instance's multiplier moved

@pytest.fixture(scope="module")
def kit_variant():
    library = ModelLibrary(decks.model_library(), "tt")
    device = next(d for d in decks.macro_devices()
                  if size_of(d).model == "sky130_fd_pr__nfet_01v8" and d.params.get("m", "1") == "1")
    return library, fidelity.variants([device])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("shift, missed", [(0.98e-6, False), (1.02e-6, True)])
def test_a_current_just_past_its_relative_limit_misses(kit_variant, tmp_path, monkeypatch, sign, shift, missed):
    library, variants = kit_variant
    bound_lines = fidelity.bound_lines

    def moved(devices, library, prefix="M"):
        lines, cards = bound_lines(devices, library, prefix)
        assert all(" m=1 $ " in line for line in lines)
        return [line.replace(" m=1 $ ", f" m={1 + sign * shift!r} $ ") for line in lines], cards

    monkeypatch.setattr(fidelity, "bound_lines", moved)
    rows = fidelity.current_comparisons(variants, library, 125.0, tmp_path)
    assert len(rows) == len(fidelity.BIASES)
    for row in rows:
        assert row.error / abs(row.kit) == pytest.approx(shift, rel=0.01), row.what
        assert row.missed is missed, row.what
