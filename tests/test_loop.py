"""Loop-gain margins"""

import math

import numpy as np
import pytest

from cesloadbuffer import measure, post
from cesloadbuffer.measure import MeasurementError

FREQUENCY = np.logspace(3, 9, 301)


def integrator_loop(frequency, natural, damping, third_pole=math.inf):
    """w0^2 / (s (s + 2 zeta w0) (1 + s / p3)), in rad/s."""
    s = 2j * np.pi * np.asarray(frequency)
    return natural**2 / (s * (s + 2 * damping * natural) * (1 + s / third_pole))


def three_pole_loop(frequency, dc_gain, poles_hz):
    s = 2j * np.pi * np.asarray(frequency)
    loop = dc_gain + 0j
    for pole in poles_hz:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


def bisect(function, low, high, count=200):
    """Root of function between low and high on a log scale."""
    for _ in range(count):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7, 1.0])
def test_two_pole_loop_matches_closed_form(damping):
    natural = 2 * np.pi * 1e6
    loopgain = integrator_loop(FREQUENCY, natural, damping)

    # Crossover and margin of w0^2 / (s (s + 2 zeta w0))
    root = math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2)
    crossover = natural * root / (2 * np.pi)
    margin = math.degrees(math.atan(2 * damping / root))

    assert measure.unity_gain_frequency(FREQUENCY, loopgain) == pytest.approx(crossover, rel=1e-3)
    assert measure.phase_margin(FREQUENCY, loopgain) == pytest.approx(margin, abs=0.1)
    assert measure.gain_margin(FREQUENCY, loopgain) == math.inf


def test_third_pole_sets_gain_margin():
    natural = 2 * np.pi * 1e6
    damping = 0.5
    third_pole = 2 * np.pi * 10e6
    loopgain = integrator_loop(FREQUENCY, natural, damping, third_pole)

    # Phase reaches -180 degrees where w^2 = 2 zeta w0 p3
    phase_crossover = math.sqrt(2 * damping * natural * third_pole) / (2 * np.pi)
    expected_gain_margin = -20 * math.log10(abs(integrator_loop(phase_crossover, natural, damping, third_pole)))
    assert expected_gain_margin == pytest.approx(20.8, abs=0.1)

    # Solve the crossover on the continuous loop
    crossover = bisect(lambda f: abs(integrator_loop(f, natural, damping, third_pole)) - 1, 1e4, 1e8)
    omega = 2 * np.pi * crossover
    expected_phase_margin = 90 - math.degrees(math.atan(omega / (2 * damping * natural)) + math.atan(omega / third_pole))

    margins = measure.loop_margins(FREQUENCY, loopgain)
    assert margins.ugb_hz == pytest.approx(crossover, rel=1e-3)
    assert margins.pm_deg == pytest.approx(expected_phase_margin, abs=0.1)
    assert margins.gm_db == pytest.approx(expected_gain_margin, abs=0.05)


def test_three_pole_loop_with_dc_gain():
    poles = [100.0, 1.5e6, 6e6]
    loopgain = three_pole_loop(FREQUENCY, 1e4, poles)

    crossover = bisect(lambda f: abs(three_pole_loop(f, 1e4, poles)) - 1, 1e4, 1e8)
    phase = lambda f: sum(math.degrees(math.atan(f / pole)) for pole in poles)
    phase_crossover = bisect(lambda f: phase(f) - 180, 1e5, 1e9)
    expected_gain_margin = -20 * math.log10(abs(three_pole_loop(phase_crossover, 1e4, poles)))

    margins = measure.loop_margins(FREQUENCY, loopgain)
    assert margins.ugb_hz == pytest.approx(crossover, rel=1e-3)
    assert margins.pm_deg == pytest.approx(180 - phase(crossover), abs=0.1)
    assert margins.gm_db == pytest.approx(expected_gain_margin, abs=0.05)


def test_inverted_loop_is_refused():
    natural = 2 * np.pi * 1e6
    loopgain = integrator_loop(FREQUENCY, natural, 0.5)
    assert measure.phase_margin(FREQUENCY, loopgain) == pytest.approx(51.83, abs=0.1)

    # Swap inp and inn on an integrator and on a loop with finite gain
    for inverted in (-loopgain, -three_pole_loop(FREQUENCY, 1e4, [100.0, 1.5e6, 6e6])):
        for function in (measure.loop_margins, measure.phase_margin, measure.gain_margin):
            with pytest.raises(MeasurementError, match="wrong sign") as error:
                function(FREQUENCY, inverted)
            assert "\n" not in str(error.value)


def test_sign_window_edges():
    frequency = np.logspace(3, 7, 41)
    gain = 1e6 / frequency
    for start, refused in [(-134, False), (-136, True), (44, False), (46, True), (179, True)]:
        loopgain = gain * np.exp(1j * np.radians(start - 20 * np.log10(frequency / 1e3)))
        print(f"loop starting at {start} degrees")
        if refused:
            with pytest.raises(MeasurementError, match=f"starts at {start:.1f} degrees at 1000 Hz"):
                measure.phase_margin(frequency, loopgain)
        else:
            measure.phase_margin(frequency, loopgain)


def test_crossover_is_interpolated_on_log_frequency():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    loopgain = np.array([0.5, 4, 2, 0.5, 2, 0.5]) * np.exp(-1j * np.radians([10, 20, 30, 130, 140, 150]))

    # First fall through unity is between 100 kHz and 1 MHz, halfway in dB
    assert measure.unity_gain_frequency(frequency, loopgain) == pytest.approx(math.sqrt(1e5 * 1e6), rel=1e-12)

    # Rise a third along, then halfway at each later crossing
    expected = [
        (1e3 * 10 ** (1 / 3), 180 - 10 - 10 / 3),
        (math.sqrt(1e5 * 1e6), 180 - 80),
        (math.sqrt(1e6 * 1e7), 180 - 135),
        (math.sqrt(1e7 * 1e8), 180 - 145),
    ]
    crossings = measure.unity_crossings(frequency, loopgain)
    assert len(crossings) == len(expected)
    for crossing, (at, margin) in zip(crossings, expected):
        assert crossing.frequency_hz == pytest.approx(at, rel=1e-12)
        assert crossing.pm_deg == pytest.approx(margin, abs=1e-9)
    assert measure.phase_margin(frequency, loopgain) == pytest.approx(35, abs=1e-9)


def notch_loop(frequency, notch_hz, zero_damping, pole_damping):
    """Integrator loop of 1 MHz and damping 1 times a notch at notch_hz, with its phase in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    natural = 2 * np.pi * 1e6
    x = frequency / notch_hz
    notch = (1 - x**2 + 2j * zero_damping * x) / (1 - x**2 + 2j * pole_damping * x)
    phase = (-90 - np.degrees(np.arctan(2 * np.pi * frequency / (2 * natural)))
             + np.degrees(np.arctan2(2 * zero_damping * x, 1 - x**2) - np.arctan2(2 * pole_damping * x, 1 - x**2)))
    return integrator_loop(frequency, natural, 1.0) * notch, phase


def resonant_loop(frequency, resonance_hz, damping):
    """Integrator loop of 1 MHz and damping 0.5 times a resonant pole pair, with its phase in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    natural = 2 * np.pi * 1e6
    x = frequency / resonance_hz
    resonance = 1 / (1 - x**2 + 2j * damping * x)
    phase = (-90 - np.degrees(np.arctan(2 * np.pi * frequency / natural))
             - np.degrees(np.arctan2(2 * damping * x, 1 - x**2)))
    return integrator_loop(frequency, natural, 0.5) * resonance, phase


@pytest.mark.parametrize("name, loop, brackets, worst", [
    # The notch's lag at its lower edge makes the first crossing the worst
    ("notch", lambda f: notch_loop(f, 1e5, 0.02, 0.4), [(5e4, 1e5), (1e5, 2e5), (2e5, 2e6)], 0),
    # The resonant peak lifts |T| past 1 again, and the last crossing is the worst
    ("resonance", lambda f: resonant_loop(f, 3e6, 0.02), [(1e5, 2e6), (2e6, 3e6), (3e6, 1e7)], 2),
])
def test_phase_margin_is_taken_at_the_worst_of_three_crossings(name, loop, brackets, worst):
    frequency = np.logspace(3, 9, 2401)
    loopgain, _ = loop(frequency)

    # Solve each crossing on the continuous loop
    expected = []
    for low, high in brackets:
        at = bisect(lambda f: abs(loop(f)[0]) - 1, low, high)
        expected.append((at, 180 + float(loop(at)[1])))
    print(f"{name} loop crossings: " + ", ".join(f"{at:.4g} Hz {margin:.1f} deg" for at, margin in expected))
    margins = [margin for _, margin in expected]
    assert min(margins) == margins[worst] and min(margins) < sorted(margins)[1] - 20

    crossings = measure.unity_crossings(frequency, loopgain)
    assert len(crossings) == 3
    for crossing, (at, margin) in zip(crossings, expected):
        assert crossing.frequency_hz == pytest.approx(at, rel=1e-3)
        assert crossing.pm_deg == pytest.approx(margin, abs=0.1)

    result = measure.loop_margins(frequency, loopgain)
    assert result.pm_deg == pytest.approx(margins[worst], abs=0.1)
    assert result.pm_hz == pytest.approx(expected[worst][0], rel=1e-3)
    assert result.ugb_hz == pytest.approx(expected[0][0], rel=1e-3)
    assert result.crossings == 3
    assert measure.phase_margin(frequency, loopgain) == result.pm_deg


def test_gain_margin_is_taken_at_the_first_phase_crossover():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    gain = np.array([100, 10, 1 / 3, 0.1, 0.2, 0.01])
    phase = np.array([-90, -120, -150, -210, -170, -270])
    loopgain = gain * np.exp(1j * np.radians(phase))

    # -180 degrees lies halfway in log f between 100 kHz and 1 MHz
    expected = -20 * math.log10(math.sqrt(gain[2] * gain[3]))
    assert measure.gain_margin(frequency, loopgain) == pytest.approx(expected, abs=1e-9)


def test_phase_is_unwrapped_past_minus_180():
    frequency = np.logspace(3, 9, 301)
    loopgain = integrator_loop(frequency, 2 * np.pi * 1e6, 0.5, 2 * np.pi * 2e6)
    phase = measure.unwrapped_phase_deg(loopgain)
    assert phase[-1] == pytest.approx(-270, abs=1)
    assert np.all(np.diff(phase) < 0)


def test_loop_below_unity_raises():
    loopgain = 0.5 / (1 + 1j * FREQUENCY / 1e6)
    with pytest.raises(MeasurementError, match="never falls through 1"):
        measure.loop_margins(FREQUENCY, loopgain)


def test_loop_above_unity_raises():
    loopgain = 1e3 / (1 + 1j * FREQUENCY / 1e12)
    with pytest.raises(MeasurementError, match="never falls through 1"):
        measure.unity_gain_frequency(FREQUENCY, loopgain)


def test_bad_frequency_vector_raises():
    loopgain = integrator_loop(FREQUENCY, 2 * np.pi * 1e6, 0.5)
    with pytest.raises(MeasurementError, match="rise strictly"):
        measure.phase_margin(FREQUENCY[::-1], loopgain)
    with pytest.raises(MeasurementError, match="one length"):
        measure.phase_margin(FREQUENCY[:-1], loopgain)


def test_post_prints_stability_figures(tmp_path, capsys):
    natural = 2 * np.pi * 1e6
    loopgain = integrator_loop(FREQUENCY, natural, 0.5, 2 * np.pi * 10e6)
    measure.write_wrdata(tmp_path / "loopgain.txt", "frequency", FREQUENCY, {"loopgain": loopgain})
    expected = measure.loop_margins(FREQUENCY, loopgain)

    assert post.main(["stability", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["ugb_hz", "pm_deg", "gm_db"]
    assert float(printed["ugb_hz"]) == pytest.approx(expected.ugb_hz, rel=1e-5)
    assert float(printed["pm_deg"]) == pytest.approx(expected.pm_deg, rel=1e-5)
    assert float(printed["gm_db"]) == pytest.approx(20.8, abs=0.1)


def test_post_states_unreached_gain_margin(tmp_path, capsys):
    loopgain = integrator_loop(FREQUENCY, 2 * np.pi * 1e6, 0.5)
    measure.write_wrdata(tmp_path / "loopgain.txt", "frequency", FREQUENCY, {"loopgain": loopgain})

    assert post.main(["stability", str(tmp_path)]) == 0
    output = capsys.readouterr()
    assert "gm_db = 999" in output.out.splitlines()
    assert "stays above -180 degrees" in output.err


def test_post_rejects_real_loop_gain(tmp_path, capsys):
    loopgain = integrator_loop(FREQUENCY, 2 * np.pi * 1e6, 0.5)
    measure.write_wrdata(tmp_path / "loopgain.txt", "frequency", FREQUENCY, {"loopgain": np.abs(loopgain)})

    assert post.main(["stability", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1
    assert "must be complex" in error


def test_post_refuses_inverted_loop(tmp_path, capsys):
    loopgain = integrator_loop(FREQUENCY, 2 * np.pi * 1e6, 0.5, 2 * np.pi * 10e6)
    measure.write_wrdata(tmp_path / "loopgain.txt", "frequency", FREQUENCY, {"loopgain": -loopgain})

    assert post.main(["stability", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1
    assert output.err.startswith("post stability: loop gain starts at 89.") and "wrong sign" in output.err


def test_post_names_the_worst_of_several_crossings(tmp_path, capsys):
    frequency = np.logspace(3, 9, 2401)
    loopgain, _ = resonant_loop(frequency, 3e6, 0.02)
    measure.write_wrdata(tmp_path / "loopgain.txt", "frequency", frequency, {"loopgain": loopgain})
    expected = measure.loop_margins(frequency, loopgain)

    assert post.main(["stability", str(tmp_path)]) == 0
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(expected.pm_deg, abs=1e-3) and expected.pm_deg < -100
    assert float(printed["ugb_hz"]) == pytest.approx(expected.ugb_hz, rel=1e-5)
    assert f"crosses 1 3 times, pm_deg is the worst (at {expected.pm_hz:.4g} Hz)" in output.err
