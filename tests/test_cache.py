import hashlib
import json

import pytest

from figard import corners
from figard.spice.cache import Cache, run_key

DECK = "* cache key check\n.include \"model.sp\"\nvsupply VDD 0 {vdd}\n.end"
ANALYSIS = ("analysis", "tran 1p 100p")


def _steps(name="tt_0p70v_fresh", analysis=ANALYSIS):
    return [("alterparam", key, value) for key, value in corners.parse(name).params().items()] + [analysis]


@pytest.fixture
def include(tmp_path):
    path = tmp_path / "model.sp"
    path.write_text(".param shift=0\n")
    return path


def _key(include, steps=None, deck=DECK, version="45"):
    return run_key(deck, steps if steps is not None else _steps(), [include], version)


# RUN KEY
def test_same_inputs_same_key(include):
    assert _key(include) == _key(include)


def test_corners_give_different_keys(include):
    assert _key(include, _steps("tt_0p70v_fresh")) != _key(include, _steps("tt_0p50v_both44"))


@pytest.mark.parametrize("position", range(3))
def test_each_parameter_value_counts(include, position):
    steps = _steps()
    name, key, value = steps[position]
    steps[position] = (name, key, value + 0.001)
    assert _key(include, steps) != _key(include)


def test_parameter_order_counts(include):
    steps = _steps()
    assert _key(include, [steps[1], steps[0], *steps[2:]]) != _key(include)


def test_analysis_counts(include):
    assert _key(include, _steps(analysis=("analysis", "tran 1p 200p"))) != _key(include)


def test_deck_and_simulator_count(include):
    assert _key(include, deck=DECK.replace("VDD", "VDDA")) != _key(include)
    assert _key(include, version="44") != _key(include)


def test_included_file_contents_count(include):
    before = _key(include)
    include.write_text(".param shift=0.01\n")
    assert _key(include) != before


# CACHE ENTRIES
def _fixed_key(text="entry"):
    return hashlib.sha256(text.encode()).hexdigest()


def test_put_get_round_trip(tmp_path):
    cache = Cache(tmp_path)
    key = _fixed_key()
    values = {"rise_delay": 12.5, "fall_delay": 11.25}
    assert cache.get(key) is None
    cache.put(key, values)
    assert cache.get(key) == values
    assert (cache.hits, cache.misses) == (1, 1)


def test_put_leaves_no_temporary_file(tmp_path):
    cache = Cache(tmp_path)
    key = _fixed_key()
    cache.put(key, {"rise": 0.5})
    cache.put(key, {"rise": 0.6})
    assert [path.name for path in tmp_path.rglob("*") if path.is_file()] == [f"{key}.json"]


@pytest.mark.parametrize("garble", [
    lambda text, key: text[:-7],
    lambda text, key: "",
    lambda text, key: text.replace(key, _fixed_key("other")),
    lambda text, key: json.dumps({"key": key, "values": [1.0]}),
    lambda text, key: json.dumps([key, {"rise": 0.5}]),
], ids=["truncated", "empty", "other_key", "values_not_a_table", "not_an_object"])
def test_garbled_entry_is_dropped(tmp_path, garble):
    cache = Cache(tmp_path)
    key = _fixed_key()
    cache.put(key, {"rise": 0.5})
    path = next(tmp_path.rglob("*.json"))
    path.write_text(garble(path.read_text(), key))
    assert cache.get(key) is None
    assert not path.exists()
    assert cache.hits == 0
