import hashlib
import json

import pytest

from figard import corners
from figard.spice.cache import Cache, measurement_sources, run_key, source_hash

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


# SOURCE IN THE KEY
@pytest.fixture
def package(tmp_path):
    """A copy of the package's layout: spice, and three measurement modules, one importing another."""
    root = tmp_path / "figard"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "session.py").write_text("VERSION = 1\n")
    (root / "measure").mkdir()
    (root / "measure" / "__init__.py").write_text("class MeasureError(Exception):\n    pass\n")
    (root / "measure" / "waveform.py").write_text("def integral():\n    return 0\n")
    (root / "measure" / "delay.py").write_text("from figard.measure.waveform import integral\n")
    (root / "measure" / "sequential.py").write_text("from figard.measure import MeasureError, delay\n")
    (root / "measure" / "leakage.py").write_text("import math\n")
    return root


def _hash(package, module):
    source_hash.cache_clear()
    return source_hash(module, package)


def test_a_new_measurement_module_voids_no_other_entry(package):
    before = {name: _hash(package, f"figard.measure.{name}") for name in ("delay", "sequential", "leakage")}
    (package / "measure" / "latch.py").write_text("from figard.measure import delay\n")
    after = {name: _hash(package, f"figard.measure.{name}") for name in ("delay", "sequential", "leakage")}
    assert after == before


def test_an_edit_voids_the_module_and_those_that_import_it(package):
    before = {name: _hash(package, f"figard.measure.{name}") for name in ("delay", "sequential", "leakage")}
    (package / "measure" / "waveform.py").write_text("def integral():\n    return 1\n")
    after = {name: _hash(package, f"figard.measure.{name}") for name in ("delay", "sequential", "leakage")}
    assert after["delay"] != before["delay"]
    assert after["sequential"] != before["sequential"]  # through delay
    assert after["leakage"] == before["leakage"]


def test_an_edit_of_the_session_voids_every_entry(package):
    before = [_hash(package, f"figard.measure.{name}") for name in ("delay", "leakage")]
    (package / "spice" / "session.py").write_text("VERSION = 2\n")
    after = [_hash(package, f"figard.measure.{name}") for name in ("delay", "leakage")]
    assert all(a != b for a, b in zip(after, before))


def test_the_package_init_counts_for_every_module(package):
    before = _hash(package, "figard.measure.leakage")
    (package / "measure" / "__init__.py").write_text("class MeasureError(ValueError):\n    pass\n")
    assert _hash(package, "figard.measure.leakage") != before


def test_sources_of_a_module(package):
    names = [path.name for path in measurement_sources("figard.measure.sequential", package)]
    assert names == ["__init__.py", "delay.py", "sequential.py", "waveform.py"]


@pytest.mark.parametrize("module", ["figard.measure.nothere", "figard.spice.session", "os"])
def test_a_module_outside_or_missing_fails(package, module):
    with pytest.raises(ValueError):
        measurement_sources(module, package)


def test_the_runner_keys_with_its_own_module():
    assert source_hash("figard.measure.delay") != source_hash("figard.measure.leakage")
