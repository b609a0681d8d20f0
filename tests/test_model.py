"""Behavioural model and its characterisation"""

import math

import numpy as np
import pytest

from cesloadbuffer import measure, model
from cesloadbuffer.model import ModelError

# Equivalent circuit close to the core at tt
ELEMENTS = {
    "gm1": 0.81e-3, "r1": 34e3, "cp1": 5.6e-12, "itail": 88e-6, "f_mirror": 6.2e6,
    "gm2": 1.1e-3, "r2": 68e3, "cp2": 2.8e-12,
    "gm3": 11.4e-3, "gmf2": 10.6e-3, "r3": 3.7e3, "cp3": 1.3e-12,
    "cm1": 77e-12, "gm4": 0.34e-3, "r4": 130e3, "cp4": 0.2e-12, "cm2": 21e-12,
    "sv_white": 1.7e-16, "sv_flicker": 9.2e-13,
}
FREQUENCY = np.array([1e3, 1e4, 1e5, 1e6, 1e7])


def synthetic_admittances(e):
    """Y of the equivalent circuit with its ports held, as the core deck measures it."""
    s = 2j * np.pi * FREQUENCY
    mirror = (1 + s / (4 * np.pi * e["f_mirror"])) / (1 + s / (2 * np.pi * e["f_mirror"]))
    zero = np.zeros_like(s)
    y = {(row, column): zero for row in model.ROWS for column in model.COLUMNS}
    y.update({
        ("v1", "inp"): e["gm1"] * mirror,
        ("v1", "v1"): 1 / e["r1"] + s * (e["cp1"] + e["cm1"]),
        ("v1", "out"): -s * e["cm1"],
        ("v2", "v1"): -e["gm2"] + zero,
        ("v2", "v2"): 1 / e["r2"] + s * (e["cp2"] + e["cm2"]),
        ("v2", "d4"): -s * e["cm2"],
        ("out", "v2"): e["gm3"] + zero,
        ("out", "v1"): e["gmf2"] - s * e["cm1"],
        ("out", "out"): 1 / e["r3"] + 1 / model.LOAD_RESISTANCE + s * (e["cp3"] + e["cm1"]),
        ("d4", "v2"): e["gm4"] - s * e["cm2"],
        ("d4", "d4"): 1 / e["r4"] + s * (e["cp4"] + e["cm2"]),
    })
    return y


def synthetic_noise(e):
    frequency = np.logspace(0, 6, 121)
    return frequency, np.sqrt(e["sv_white"] + e["sv_flicker"] / frequency)


def analytic_loop_gain(e, frequency, cload=1e-9):
    """-V(out)/V(inn) of the equivalent circuit with inn one volt above out."""
    gains = []
    for s in 2j * np.pi * np.asarray(frequency):
        half = 0.5 * e["gm1"]
        g1, g2, g3, g4 = (1 / e[name] for name in ("r1", "r2", "r3", "r4"))
        load = 1 / model.LOAD_RESISTANCE + s * cload
        # Unknowns: mirror, v1, v2, d4, out, with vd = -(out + 1)
        matrix = np.array([
            [1 + s / (2 * np.pi * e["f_mirror"]), 0, 0, 0, half],
            [1, g1 + s * (e["cp1"] + e["cm1"]), 0, 0, -s * e["cm1"] - half],
            [0, -e["gm2"], g2 + s * (e["cp2"] + e["cm2"]), -s * e["cm2"], 0],
            [0, e["gmf2"] - s * e["cm1"], e["gm3"], 0, g3 + s * (e["cp3"] + e["cm1"]) + load],
            [0, 0, e["gm4"] - s * e["cm2"], g4 + s * (e["cp4"] + e["cm2"]), 0],
        ])
        right = np.array([-half, half, 0, 0, 0])
        out = np.linalg.solve(matrix, right)[4]
        gains.append(-out / (out + 1))
    return np.array(gains)


def test_parameters_come_back_from_the_admittances():
    print("model: extracting the equivalent circuit from synthetic admittances")
    printed = {"tail_into_v1_ua": 90.0, "tail_from_v1_ua": 86.0}
    values = model.parameters(FREQUENCY, synthetic_admittances(ELEMENTS), printed,
                              *synthetic_noise(ELEMENTS))
    for name, value in ELEMENTS.items():
        expected = 88e-6 if name == "itail" else value
        assert values[name] == pytest.approx(expected, rel=1e-3), name


def test_mirror_pole_round_trip():
    for pole in (1e6, 6.2e6, 50e6):
        s = 2j * math.pi * 1e6
        lagging = (1 + s / (4 * math.pi * pole)) / (1 + s / (2 * math.pi * pole))
        assert model.mirror_pole(lagging, 1e6) == pytest.approx(pole, rel=1e-9)


def test_mirror_pole_refuses_a_lead_and_a_lag_past_the_pair():
    with pytest.raises(ModelError, match="mirror-loaded pair"):
        model.mirror_pole(complex(1, 0.1), 1e6)
    with pytest.raises(ModelError, match="mirror-loaded pair"):
        model.mirror_pole(complex(1, -0.5), 1e6)


def test_a_negative_element_fails():
    y = synthetic_admittances(dict(ELEMENTS, gm4=-0.3e-3))
    printed = {"tail_into_v1_ua": 88.0, "tail_from_v1_ua": 88.0}
    with pytest.raises(ModelError, match="gm4"):
        model.parameters(FREQUENCY, y, printed, *synthetic_noise(ELEMENTS))


def test_noise_that_rises_with_frequency_fails():
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(ModelError, match="white and flicker"):
        model.fit_noise(frequency, 13e-9 * np.sqrt(1 + frequency / 1e3))


def test_noise_record_too_short_fails():
    frequency = np.logspace(4.6, 6, 20)
    with pytest.raises(ModelError, match="fewer than 10"):
        model.fit_noise(frequency, np.full_like(frequency, 13e-9))


@pytest.mark.parametrize("log, words", [
    ("op_idd_ma = 1.02\n", "tail_into_v1_ua printed 0 times"),
    ("op_idd_ma = 1.02\nop_idd_ma = 1.03\n", "op_idd_ma printed 2 times"),
    ("op_idd_ma = 1.0x2\n", "not a number"),
    ("op_idd_ma = nan\n", "not finite"),
])
def test_printed_values_must_be_there_once(log, words):
    names = ("op_idd_ma", "tail_into_v1_ua") if "tail" in words else ("op_idd_ma",)
    with pytest.raises(ModelError, match=words):
        model.read_printed(log, names, "core.log")


def test_core_deck_names_d4_as_each_netlist_does(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt core a\n.ends\n.subckt bias a\n.ends\n.subckt testmode a\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(extracted.read_text() + ".subckt dfc a\n.ends\n")

    deck = model.core_deck("h.spice", extracted, 0.2)
    assert "xcore.xdfc_d4" in deck and ".param vcm=0.2" in deck
    assert f".include {extracted}" in deck and ".include h.spice" in deck
    assert "xcore.xdfc.d4" in model.core_deck("h.spice", schematic, 0.4)


def test_core_deck_needs_the_three_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a\n.ends\n.subckt bias a\n.ends\n")
    with pytest.raises(ModelError, match="no subcircuit testmode"):
        model.core_deck("h.spice", netlist, 0.4)


def test_model_loop_gain_is_its_equivalent_circuit(tmp_path):
    print("model: simulating the Verilog-A model against the circuit's nodal solution")
    model.simulate_model(tmp_path, ELEMENTS, "the test's elements")
    columns = measure.read_wrdata(tmp_path / "model_loopgain.txt", ["loopgain"], min_rows=10)
    chosen = [np.argmin(abs(columns.scale - hertz)) for hertz in (1e2, 1e5, 1e6, 3e6, 3e7)]
    expected = analytic_loop_gain(ELEMENTS, columns.scale[chosen])
    assert np.allclose(columns["loopgain"][chosen], expected, rtol=1e-3)

    # Closed-loop input noise is the model's own source below the bandwidth
    noise = measure.read_wrdata(tmp_path / "model_noise.txt", ["vn"], min_rows=10)
    density = measure.noise_density_at(noise.scale, noise["vn"], 1e3)
    assert density == pytest.approx(math.sqrt(1.7e-16 + 9.2e-13 / 1e3), rel=0.02)
