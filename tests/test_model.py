"""Behavioural model and its characterisation"""

import math

import numpy as np
import pytest

from cesloadbuffer import measure, model
from cesloadbuffer.model import ModelError

# Equivalent circuit close to the core at tt
ELEMENTS = {
    "gm1": 0.81e-3, "r1": 34e3, "cp1": 4.0e-12, "itail": 88e-6, "f_mirror": 6.4e6, "c_tail": 9e-12,
    "gm2": 1.1e-3, "r2": 68e3, "cp2": 1.9e-12, "g_sink": 48e-6, "c_sink": 0.33e-12,
    "gm3": 11.4e-3, "gmf2": 10.6e-3, "r3": 3.7e3, "cp3": 1.2e-12,
    "cm1": 74e-12, "r_cm1": 15.0, "gm4": 0.34e-3, "r4": 150e3, "cp4": 0.05e-12, "cm2": 20e-12,
    "sv_white": 8.2e-17, "sv_flicker": 5.5e-13, "flicker_exponent": 0.87,
}
FREQUENCY = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 10**7.5])


def first_stage(e, s):
    """Transfer of the first stage from inn, with the mirror's and the tail's poles."""
    mirror = 1 / (2 * np.pi * e["f_mirror"])
    tail = e["c_tail"] / (2 * e["gm1"])
    return (1 + s * tail + s * mirror / 2) / ((1 + s * mirror) * (1 + s * tail))


def sink(e, s):
    return s * e["c_sink"] * e["g_sink"] / (e["g_sink"] + s * e["c_sink"])


def compensation(e, s):
    return s * e["cm1"] / (1 + s * e["r_cm1"] * e["cm1"])


def synthetic_admittances(e, frequency=FREQUENCY):
    """Y of the equivalent circuit with its ports held, as the core deck measures it."""
    s = 2j * np.pi * frequency
    zero = np.zeros_like(s)
    cm1 = compensation(e, s)
    y = {(row, column): zero for row in model.ROWS for column in model.COLUMNS}
    y.update({
        ("v1", "inn"): -e["gm1"] * first_stage(e, s),
        ("v1", "v1"): 1 / e["r1"] + s * e["cp1"] + cm1,
        ("v1", "out"): -cm1,
        ("v2", "v1"): -e["gm2"] + zero,
        ("v2", "v2"): 1 / e["r2"] + s * (e["cp2"] + e["cm2"]) + sink(e, s),
        ("v2", "d4"): -s * e["cm2"],
        ("out", "v2"): e["gm3"] + zero,
        ("out", "v1"): e["gmf2"] - cm1,
        ("out", "out"): 1 / e["r3"] + 1 / model.LOAD_RESISTANCE + s * e["cp3"] + cm1,
        ("d4", "v2"): e["gm4"] - s * e["cm2"],
        ("d4", "d4"): 1 / e["r4"] + s * (e["cp4"] + e["cm2"]),
    })
    return y


def synthetic_noise(e):
    frequency = np.logspace(0, 6, 121)
    return frequency, np.sqrt(e["sv_white"] + e["sv_flicker"] / frequency ** e["flicker_exponent"])


def analytic_loop_gain(e, frequency, cload=1e-9):
    """-V(out)/V(inn) of the equivalent circuit with inn one volt above out and inp held."""
    gains = []
    for s in 2j * np.pi * np.asarray(frequency):
        gm1 = e["gm1"]
        g1, g2, g3, g4 = (1 / e[name] for name in ("r1", "r2", "r3", "r4"))
        cm1 = compensation(e, s)
        load = 1 / model.LOAD_RESISTANCE + s * cload

        # Unknowns: mirror, tail, v1, v2, d4, out
        matrix = np.array([
            [1 + s / (2 * np.pi * e["f_mirror"]), -gm1, 0, 0, 0, gm1],
            [0, s * e["c_tail"] + 2 * gm1, 0, 0, 0, -gm1],
            [1, -gm1, g1 + s * e["cp1"] + cm1, 0, 0, -cm1],
            [0, 0, -e["gm2"], g2 + s * (e["cp2"] + e["cm2"]) + sink(e, s), -s * e["cm2"], 0],
            [0, 0, 0, e["gm4"] - s * e["cm2"], g4 + s * (e["cp4"] + e["cm2"]), 0],
            [0, 0, e["gmf2"] - cm1, e["gm3"], 0, g3 + s * e["cp3"] + cm1 + load],
        ])
        right = np.array([-gm1, gm1, 0, 0, 0, 0])
        out = np.linalg.solve(matrix, right)[5]
        gains.append(-out / (out + 1))
    return np.array(gains)


def test_parameters_come_back_from_the_admittances():
    print("model: extracting the equivalent circuit from synthetic admittances")
    printed = {"tail_into_v1_ua": 90.0, "tail_from_v1_ua": 86.0}
    values = model.parameters(FREQUENCY, synthetic_admittances(ELEMENTS), printed,
                              *synthetic_noise(ELEMENTS))
    assert set(values) == set(model.PARAMETERS)
    for name, value in ELEMENTS.items():
        expected = 88e-6 if name == "itail" else value
        assert values[name] == pytest.approx(expected, rel=1e-3), name


def test_open_switch_reads_no_series_resistance():
    y = synthetic_admittances(dict(ELEMENTS, r_cm1=0.0, cm1=27e-12))
    printed = {"tail_into_v1_ua": 88.0, "tail_from_v1_ua": 88.0}
    values = model.parameters(FREQUENCY, y, printed, *synthetic_noise(ELEMENTS))
    assert values["r_cm1"] == pytest.approx(0.0, abs=1e-6)
    assert values["cm1"] == pytest.approx(27e-12, rel=1e-6)


@pytest.mark.parametrize("mirror_hz, tail_hz", [(3e6, 15e6), (6.4e6, 28e6), (12e6, 60e6)])
def test_first_stage_poles_round_trip(mirror_hz, tail_hz):
    s = 2j * math.pi * model.POLE_HZ
    a, b = 1 / (2 * math.pi * mirror_hz), 1 / (2 * math.pi * tail_hz)
    transfer = (1 + s * b + s * a / 2) / ((1 + s * a) * (1 + s * b))
    found_mirror, found_tail = model.first_stage_poles(transfer, model.POLE_HZ)
    assert found_mirror == pytest.approx(mirror_hz, rel=1e-9)
    assert found_tail == pytest.approx(b, rel=1e-9)


@pytest.mark.parametrize("transfer", [complex(1, 0.1), complex(0.95, 0)])
def test_first_stage_poles_refuse_a_lead_and_no_lag(transfer):
    with pytest.raises(ModelError, match="mirror-loaded pair"):
        model.first_stage_poles(transfer, model.POLE_HZ)


def test_sink_branch_round_trip():
    s = 2j * np.pi * np.array(model.SINK_HZ)
    rise = sink(ELEMENTS, s).real
    conductance, capacitance = model.sink_branch(list(rise), model.SINK_HZ)
    assert conductance == pytest.approx(ELEMENTS["g_sink"], rel=1e-9)
    assert capacitance == pytest.approx(ELEMENTS["c_sink"], rel=1e-9)


@pytest.mark.parametrize("rise", [(0.0, 5e-6), (7e-6, 7e-6), (1e-6, 20e-6), (-1e-6, -2e-6)])
def test_sink_branch_refuses_a_rise_that_no_pole_gives(rise):
    with pytest.raises(ModelError, match="no single pole"):
        model.sink_branch(list(rise), model.SINK_HZ)


def test_a_negative_element_fails():
    y = synthetic_admittances(dict(ELEMENTS, gm4=-0.3e-3))
    printed = {"tail_into_v1_ua": 88.0, "tail_from_v1_ua": 88.0}
    with pytest.raises(ModelError, match="gm4"):
        model.parameters(FREQUENCY, y, printed, *synthetic_noise(ELEMENTS))


def test_noise_fit_finds_the_flicker_exponent():
    white, flicker, exponent = model.fit_noise(*synthetic_noise(ELEMENTS))
    assert exponent == pytest.approx(0.87, rel=1e-6)
    assert white == pytest.approx(ELEMENTS["sv_white"], rel=1e-6)
    assert flicker == pytest.approx(ELEMENTS["sv_flicker"], rel=1e-6)


def test_noise_that_rises_with_frequency_fails():
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(ModelError, match="flicker"):
        model.fit_noise(frequency, 13e-9 * np.sqrt(1 + frequency / 1e3))


def test_noise_steeper_than_the_exponents_fails():
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(ModelError, match="no flicker exponent"):
        model.fit_noise(frequency, np.sqrt(1e-16 + 1e-10 / frequency**2))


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


def core_log(op_out=0.3999, fallback=False):
    lines = ["Note: Transient op started", "Note: Transient op finished successfully"] if fallback else []
    values = {"op_inp": 0.4, "op_v1": 0.70, "op_v2": 0.80, "op_d4": 0.72, "op_out": op_out,
              "op_idd_ma": 1.04, "tail_into_v1_ua": 88.6, "tail_from_v1_ua": 87.6}
    return "\n".join(lines + [f"{name} = {value}" for name, value in values.items()]) + "\n"


def test_core_operating_point_is_read():
    assert model.core_printed(core_log(), "core.log")["op_out"] == pytest.approx(0.3999)


@pytest.mark.parametrize("log, words", [
    (core_log(fallback=True), "fell back to a transient"),
    (core_log(op_out=0.0018), "out settles at 0.0018 V"),
])
def test_core_operating_point_off_the_follower_fails(log, words):
    with pytest.raises(ModelError, match=words):
        model.core_printed(log, "core.log")


def test_nodeset_comes_from_the_settled_node_voltages(tmp_path):
    path = tmp_path / "model_op.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.8\n.ic v(out) = 0.399918\n"
                    ".ic v(xcore.v1) = 0.701107\n")
    assert model.read_nodeset(path).splitlines() == [
        ".nodeset v(vdd) = 1.8", ".nodeset v(out) = 0.399918", ".nodeset v(xcore.v1) = 0.701107"]

    path.write_text(".ic v(vdd) = 1.8\n")
    with pytest.raises(ModelError, match="no voltage of out"):
        model.read_nodeset(path)
    with pytest.raises(ModelError, match="no such file"):
        model.read_nodeset(tmp_path / "missing.ic")


def test_core_deck_names_d4_as_each_netlist_does(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt core a\n.ends\n.subckt bias a\n.ends\n.subckt testmode a\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(extracted.read_text() + ".subckt dfc a\n.ends\n")

    deck = model.core_deck("h.spice", extracted, 0.2)
    assert "xcore.xdfc_d4" in deck and ".param vcm=0.2 light_load=0 cload=1e-09\n" in deck
    assert f".include {extracted}" in deck and ".include h.spice" in deck
    assert "xcore.xdfc.d4" in model.core_deck("h.spice", schematic, 0.4)


def test_core_deck_sets_the_light_range(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a\n.ends\n.subckt bias a\n.ends\n.subckt testmode a\n.ends\n")
    deck = model.core_deck("h.spice", netlist, 0.4, 1, 0.1e-9)
    assert ".param vcm=0.4 light_load=1 cload=1e-10\n" in deck
    assert "alter cl = $cload" in deck and ".include model_nodeset.inc" in deck


def test_core_deck_needs_the_three_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a\n.ends\n.subckt bias a\n.ends\n")
    with pytest.raises(ModelError, match="no subcircuit testmode"):
        model.core_deck("h.spice", netlist, 0.4)


def test_light_range_must_open_cm1b():
    model.check_ranges({"normal": 74e-12, "light": 27e-12})
    with pytest.raises(ModelError, match="light_load did not open Cm1b"):
        model.check_ranges({"normal": 74e-12, "light": 74e-12})


def test_light_range_figures_carry_its_name():
    assert model.rename("ugb_error_pct", "light") == "ugb_light_error_pct"
    assert model.rename("transistor_pm_deg", "light") == "transistor_pm_light_deg"
    assert model.rename("gm_error_db", "") == "gm_error_db"


def write_loop(path, frequency, gain):
    rows = [" frequency      loopgain       loopgain      "]
    rows += [f" {hertz:.8e} {value.real:.8e} {value.imag:.8e} " for hertz, value in zip(frequency, gain)]
    path.write_text("\n".join(rows) + "\n")


def test_compare_gives_absolute_errors_of_both_margins(tmp_path):
    frequency = np.logspace(1, 9, 321)
    s = 2j * np.pi * frequency

    # Loops of two poles above a dominant one, the model's a little faster
    def loop(second_hz):
        return 1e5 / ((1 + s / 20) * (1 + s / (2 * np.pi * second_hz)) * (1 + s / (2 * np.pi * 4 * second_hz)))

    write_loop(tmp_path / "loopgain.txt", frequency, loop(4e6))
    write_loop(tmp_path / "model_loopgain.txt", frequency, loop(4.4e6))
    noise = (np.logspace(0, 6, 121), np.full(121, 12e-9))
    figures = model.compare(tmp_path, noise, (noise[0], noise[1] * 1.1), "light")
    assert figures["pm_light_error_deg"] == pytest.approx(figures["pm_light_deg"] - figures["transistor_pm_light_deg"])
    assert figures["gm_light_error_db"] == pytest.approx(figures["gm_light_db"] - figures["transistor_gm_light_db"])
    assert figures["pm_light_error_deg"] > 0 and figures["gm_light_error_db"] > 0
    assert figures["vn_light_100k_error_pct"] == pytest.approx(10, rel=1e-6)

    # The other way round gives the same errors
    swapped = model.compare(tmp_path, noise, noise)
    write_loop(tmp_path / "loopgain.txt", frequency, loop(4.4e6))
    write_loop(tmp_path / "model_loopgain.txt", frequency, loop(4e6))
    reversed_figures = model.compare(tmp_path, noise, noise)
    assert reversed_figures["pm_error_deg"] == pytest.approx(swapped["pm_error_deg"])
    assert reversed_figures["gm_error_db"] == pytest.approx(swapped["gm_error_db"])


@pytest.mark.parametrize("cload", [1e-9, 0.1e-9])
def test_model_loop_gain_is_its_equivalent_circuit(tmp_path, cload):
    print(f"model: simulating the Verilog-A model against the circuit's nodal solution at {cload * 1e9:g} nF")
    model.simulate_model(tmp_path, ELEMENTS, "the test's elements", cload)
    columns = measure.read_wrdata(tmp_path / "model_loopgain.txt", ["loopgain"], min_rows=10)
    chosen = [np.argmin(abs(columns.scale - hertz)) for hertz in (1e2, 1e5, 1e6, 3e6, 3e7)]
    expected = analytic_loop_gain(ELEMENTS, columns.scale[chosen], cload)
    assert np.allclose(columns["loopgain"][chosen], expected, rtol=1e-3)

    # Closed-loop input noise is the model's own source below the bandwidth
    noise = measure.read_wrdata(tmp_path / "model_noise.txt", ["vn"], min_rows=10)
    density = measure.noise_density_at(noise.scale, noise["vn"], 1e3)
    expected_density = math.sqrt(ELEMENTS["sv_white"] + ELEMENTS["sv_flicker"] / 1e3 ** ELEMENTS["flicker_exponent"])
    assert density == pytest.approx(expected_density, rel=0.02)
