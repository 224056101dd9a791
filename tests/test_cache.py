import json

import pytest

from ixcor import cache

DECK = "* full deck\nvclk clk0 0 pwl(0 0 2n 0)\n.nodeset v(a)=0.5 v(b)=1.2\n.ic v(c)=0\n.tran 1p 30n 0 10p\n.end\n"
STIMULUS = dict(corner="TT_1p8V_100C", slew=0.005, load=0.00689, port=0, pin="dout0", edge="reset",
                clock=[5.0, 5.0])


def test_the_key_follows_the_deck_text():
    assert cache.deck_key(DECK, STIMULUS) != cache.deck_key(DECK.replace("30n", "31n"), STIMULUS)


@pytest.mark.parametrize("name, value", [("corner", "TT_1p8V_25C"), ("slew", 0.04), ("load", 0.02756), ("port", 1),
                                         ("pin", "dout1"), ("edge", "table"), ("clock", [6.0, 5.0]),
                                         ("clock", [5.0, 6.0])])
def test_the_key_follows_each_stimulus_parameter(name, value):
    assert cache.deck_key(DECK, STIMULUS) != cache.deck_key(DECK, STIMULUS | {name: value})


def test_the_key_ignores_the_start_voltages_and_the_order_of_parameters():
    moved = DECK.replace("v(a)=0.5", "v(a)=0.51").replace("v(c)=0", "v(c)=0.1")
    reordered = dict(reversed(list(STIMULUS.items())))
    assert cache.deck_key(moved, reordered) == cache.deck_key(DECK, STIMULUS)


@pytest.mark.parametrize("stimulus", [{k: v for k, v in STIMULUS.items() if k != "pin"},
                                      STIMULUS | {"committed_clock": [4.9, 4.9]}])
def test_a_stimulus_with_a_missing_or_unknown_parameter_fails(stimulus):
    with pytest.raises(cache.CacheError, match="stimulus parameters must be exactly"):
        cache.deck_key(DECK, stimulus)


def test_a_stored_entry_is_found_again(tmp_path):
    key = cache.deck_key(DECK, STIMULUS)
    cache.store(key, STIMULUS, {"access": 3.1}, "TT_1p8V_100C-20261221", 2900, 13000.0, 680.0, tmp_path)
    entry = cache.lookup(key, STIMULUS, tmp_path)
    assert entry["figures"] == {"access": 3.1} and entry["run"] == "TT_1p8V_100C-20261221"


def test_a_miss_names_the_command_that_fills_it(tmp_path):
    key = cache.deck_key(DECK, STIMULUS)
    with pytest.raises(cache.CacheMiss, match="fill it with: ixcor reference TT_1p8V_100C --port 0 --slew 0.005 "
                                              "--load 0.00689 --clock 5 5 --through-reset"):
        cache.lookup(key, STIMULUS, tmp_path)


@pytest.mark.parametrize("text", ["", "{\"key\": ", "[1, 2]", "7", json.dumps({"key": "x"})])
def test_a_garbled_or_truncated_entry_fails_with_its_name(tmp_path, text):
    key = cache.deck_key(DECK, STIMULUS)
    (tmp_path / f"{key}.json").write_text(text)
    with pytest.raises(cache.CacheError, match=f"{key}.json: garbled cache entry"):
        cache.lookup(key, STIMULUS, tmp_path)


def test_an_entry_under_another_key_fails(tmp_path):
    key = cache.deck_key(DECK, STIMULUS)
    path = cache.store(key, STIMULUS, {"access": 3.1}, "run", 1, 1.0, 1.0, tmp_path)
    other = cache.deck_key(DECK, STIMULUS | {"port": 1})
    path.rename(tmp_path / f"{other}.json")
    with pytest.raises(cache.CacheError, match="does not match its file"):
        cache.lookup(other, STIMULUS | {"port": 1}, tmp_path)


def test_an_entry_without_figures_fails(tmp_path):
    key = cache.deck_key(DECK, STIMULUS)
    cache.store(key, STIMULUS, {}, "run", 1, 1.0, 1.0, tmp_path)
    with pytest.raises(cache.CacheError, match="no figures"):
        cache.lookup(key, STIMULUS, tmp_path)


def test_the_fill_command_cuts_the_deck_only_for_a_reset_entry(tmp_path):
    table = STIMULUS | {"edge": "table"}
    with pytest.raises(cache.CacheMiss) as missed:
        cache.lookup(cache.deck_key(DECK, table), table, tmp_path)
    assert str(missed.value).endswith("--clock 5 5")
