"""Simulation driver arguments and decks"""

import pytest

from cesloadbuffer import sim


def test_known_corner_and_numbers_pass():
    assert sim.check_arguments("ss", "-40", "1.62") == (-40.0, 1.62)


@pytest.mark.parametrize("corner, temp, vdd, words", [
    ("xx", "27", "1.8", "unknown corner 'xx'; allowed: tt, ss, ff, sf, fs"),
    ("nokit", "27", "1.8", "unknown corner 'nokit'"),
    ("tt", "abc", "1.8", "TEMP 'abc' is not a number"),
    ("tt", "nan", "1.8", "not a finite number"),
    ("tt", "150", "1.8", "allowed: -40 to 125"),
    ("tt", "27", "2.5", "allowed: 1.62 to 1.98"),
    ("tt", "27", "1.8V", "VDD '1.8V' is not a number"),
])
def test_wrong_arguments_name_the_fault_and_the_choices(corner, temp, vdd, words):
    with pytest.raises(sim.SimulationError, match=words.replace("(", r"\(")):
        sim.check_arguments(corner, temp, vdd)


def test_deck_takes_corner_temperature_and_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = sim.deck_for("stability", "ff", -40, 1.98)
    lines = deck.splitlines()
    assert f".lib {tmp_path}/sky130A/libs.tech/combined/sky130.lib.spice ff" in lines
    assert lines[-3:] == [".temp -40", ".param vdd=1.98", ".end"]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes and all(path.startswith("/") for path in includes)
    assert any(path.endswith("/cells/cesloadbuffer.spice") for path in includes)
