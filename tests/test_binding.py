from pathlib import Path

import pytest

from ixcor import decks, fidelity
from ixcor.binding import BindingError, ModelLibrary, Scope, Size, assignments, bound_lines, model_text, number, size_of
from ixcor.netlist import Device, read_netlist

CASES = Path(__file__).parent / "cases" / "models"
SMALL = CASES / "small.lib.spice"
REFUSED = CASES / "refused.lib.spice"
SIZE = {"w": 1.0, "l": 0.15}


# expressions

def test_numbers_take_spice_suffixes():
    assert number("4.148E-09") == pytest.approx(4.148e-9)
    assert number("1.0u") == pytest.approx(1e-6)
    assert number("2meg") == pytest.approx(2e6)
    assert number("3mil") == pytest.approx(3 * 25.4e-6)


def test_a_garbled_number_fails():
    with pytest.raises(BindingError, match="is not a number"):
        number("1.2.3")


def test_expressions_follow_precedence_and_functions():
    scope = Scope({"a": "2", "b": "{a*3}", "c": "{-a^2}"})
    assert scope.evaluate("{1+b*2}") == 13.0
    assert scope.evaluate("2**3**2") == 512.0
    assert scope.evaluate("max(a, b) - min(a, b)") == 4.0
    assert scope.evaluate("sqrt(16) + abs(-1)") == 5.0
    assert scope.evaluate("a > 1 ? 10 : 20") == 10.0
    assert scope.evaluate("a < 1 ? 10 : 20") == 20.0


def test_random_functions_give_their_nominal_value():
    scope = Scope({"mc_mm_switch": "0"})
    assert scope.evaluate("1 + mc_mm_switch*agauss(0,1.0,1)") == 1.0
    assert scope.evaluate("gauss(3, 0.1, 1)") == 3.0


@pytest.mark.parametrize("text, words", [
    ("nothing_defined + 1", "parameter nothing_defined is not defined"),
    ("frobnicate(1)", "unknown function frobnicate"),
    ("1 + (2", "expected '\\)'"),
    ("1 2", "cannot read the end"),
    ("1 / 0", "division by zero"),
    ("3 # 4", "cannot read"),
])
def test_a_bad_expression_fails(text, words):
    with pytest.raises(BindingError, match=words):
        Scope({}).evaluate(text)


def test_a_parameter_that_depends_on_itself_fails():
    with pytest.raises(BindingError, match="depends on itself"):
        Scope({"a": "{b+1}", "b": "{a}"}).value("a")


def test_assignments_keep_braced_values_and_trailing_terms():
    pairs = assignments("sw_polycd = {0.0+corner_factor*0.0} + mc*AGAUSS(0,1.5e-09,1) k1 = 0.5 nrd = {0.14/w}")
    assert pairs == [("sw_polycd", "{0.0+corner_factor*0.0} + mc*AGAUSS(0,1.5e-09,1)"), ("k1", "0.5"),
                     ("nrd", "{0.14/w}")]


def test_an_assignment_without_a_value_fails():
    with pytest.raises(BindingError, match="has no value|is not followed"):
        assignments("k1 = 0.5 k2 =")


# the small library

def test_a_card_takes_the_bin_its_width_selects_and_every_expression():
    library = ModelLibrary(SMALL, "tt")
    narrow = library.bind(Size("test_nfet", 0.5, 0.15))
    wide = library.bind(Size("test_nfet", 1.0, 0.15))
    assert (narrow.bin, wide.bin) == ("test_model.0", "test_model.1")
    values = dict(wide.parameters)
    assert values["vth0"] == 0.45 and values["rsh"] == pytest.approx(89.1 / 1.0 + 443.5)
    assert values["toxe"] == pytest.approx(4.148e-9)
    assert not {"lmin", "lmax", "wmin", "wmax"} & set(values)
    instance = dict(narrow.instance)
    assert instance["nrd"] == pytest.approx(0.14 / 0.5) and instance["nrs"] == instance["nrd"]
    assert instance["delvto"] == 0.0 and instance["w"] == 0.5


def test_bins_are_closed_below_and_open_above():
    library = ModelLibrary(SMALL, "tt")
    assert library.bind(Size("test_nfet", 0.999, 0.15)).bin == "test_model.0"
    assert library.bind(Size("test_nfet", 1.001, 0.15)).bin == "test_model.1"
    with pytest.raises(BindingError, match="0 bins for this size"):
        library.bind(Size("test_nfet", 7.0, 0.15))
    with pytest.raises(BindingError, match="0 bins for this size"):
        library.bind(Size("test_nfet", 0.41, 0.15))
    assert library.bind(Size("test_nfet", 1.0, 0.15)).bin == "test_model.1"


def test_the_section_sets_the_instance_parameters():
    size = Size("test_nfet", 0.5, 0.15)
    shifted = dict(ModelLibrary(SMALL, "ss").bind(size).instance)["delvto"]
    assert shifted == pytest.approx(0.05 * (0.008 * 8 / 0.15 + 0.992))


def test_a_device_the_kit_does_not_hold_fails_with_its_name():
    with pytest.raises(BindingError, match="holds no device test_pfet"):
        ModelLibrary(SMALL, "tt").bind(Size("test_pfet", 1.0, 0.15))


def test_a_missing_section_fails():
    with pytest.raises(BindingError, match="no section 'ff'"):
        ModelLibrary(SMALL, "ff")


def test_a_missing_library_fails():
    with pytest.raises(BindingError, match="no such model library"):
        ModelLibrary(CASES / "absent.lib.spice", "tt")


# refusals

def test_one_scale_option_is_read():
    assert ModelLibrary(REFUSED, "tt").scale == 1e-6
    assert ModelLibrary(REFUSED, "same_scale_twice").scale == 1e-6


def test_no_scale_option_fails():
    with pytest.raises(BindingError, match="section no_scale: the options set 0 scales"):
        ModelLibrary(REFUSED, "no_scale")


def test_two_scale_options_fail():
    with pytest.raises(BindingError, match="section two_scales: the options set 2 scales"):
        ModelLibrary(REFUSED, "two_scales")


def test_one_finger_binds_and_two_fail():
    library = ModelLibrary(REFUSED, "tt")
    assert library.bind(Size("test_nf1", **SIZE)).bin == "test_plain.0"
    with pytest.raises(BindingError, match="test_nf2 w=1 l=0.15: only nf = 1 is bound"):
        library.bind(Size("test_nf2", **SIZE))


def test_two_devices_in_one_wrapper_fail():
    with pytest.raises(BindingError, match="test_pair w=1 l=0.15: the wrapper holds more than one device"):
        ModelLibrary(REFUSED, "tt").bind(Size("test_pair", **SIZE))


def test_a_card_without_bin_limits_fails():
    with pytest.raises(BindingError, match="test_unbinned w=1 l=0.15: model test_open.1 has no bin limits"):
        ModelLibrary(REFUSED, "tt").bind(Size("test_unbinned", **SIZE))


def test_an_include_cycle_fails():
    with pytest.raises(BindingError, match=r"cycle_a\.spice includes itself"):
        ModelLibrary(REFUSED, "include_cycle")


def test_a_kit_that_is_not_installed_fails():
    with pytest.raises(decks.DeckError, match="no kit nokit"):
        decks.model_library("nokit")


def test_lines_and_cards_carry_the_multiplier_and_the_scale():
    library = ModelLibrary(SMALL, "tt")
    device = Device("xa.xb", ["d", "g", "0", "0"], "test_nfet", {"w": "0.5", "l": "0.15", "m": "3"})
    lines, cards = bound_lines([device], library, "MF")
    assert lines[0].startswith("MF0 d g 0 0 ixcor_test_nfet_w0p5_l0p15 l=0.15 w=0.5 ")
    assert lines[0].endswith(" m=3 $ xa.xb")
    text = model_text(cards, library)
    assert ".option scale=1e-06\n.model ixcor_test_nfet_w0p5_l0p15 nmos\n" in text


def test_a_device_without_a_width_fails():
    with pytest.raises(BindingError, match="xa: test_nfet has no w"):
        size_of(Device("xa", ["d", "g", "0", "0"], "test_nfet", {"l": "0.15"}))


# the kit

@pytest.fixture(scope="module")
def kit():
    netlist = read_netlist(decks.macro_netlist_path())
    return netlist, ModelLibrary(decks.model_library(), "tt")


def test_the_kit_holds_every_device_of_the_macro_in_one_bin(kit):
    _, library = kit
    sizes = {size_of(device) for device in decks.macro_devices()}
    assert len(sizes) == 21
    assert len({s.model for s in sizes}) == 5
    for size in sizes:
        library.bind(size)


def test_bound_cards_give_the_wrappers_currents_and_delays(kit, tmp_path):
    netlist, library = kit
    variants, rows, runs = fidelity.check(decks.macro_devices(), netlist, library, tmp_path)
    assert len(variants) == 47
    currents = [row for row in rows if "Vgs" in row.what]
    assert len(currents) == 47 * 4 * 2
    assert max(row.error / abs(row.kit) for row in currents) <= fidelity.CURRENT_LIMIT
    assert {row.what.split(",")[0] for row in rows if "Vgs" not in row.what} == {
        "bit cell read", "sense amplifier output inverter", "flip-flop"}


def test_a_card_that_misses_fails_the_binding_with_the_devices_name(kit, tmp_path, monkeypatch):
    netlist, library = kit
    wrong = Size("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
    card = library.bind(wrong)
    parameters = [(name, value + 0.001 if name == "vth0" else value) for name, value in card.parameters]
    monkeypatch.setattr(card, "parameters", parameters)
    devices = [d for d in decks.macro_devices() if size_of(d) == wrong][:1]
    with pytest.raises(BindingError, match=r"sky130_fd_pr__nfet_01v8 w=0\.65 l=0\.15 m=1, \(Vgs, Vds\)"):
        fidelity.check(devices, netlist, library, tmp_path, temperatures=(125.0,))
