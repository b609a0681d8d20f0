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


def test_inverted_loop_is_not_read_as_stable():
    natural = 2 * np.pi * 1e6
    loopgain = integrator_loop(FREQUENCY, natural, 0.5)
    assert measure.phase_margin(FREQUENCY, loopgain) == pytest.approx(51.83, abs=0.1)
    assert measure.phase_margin(FREQUENCY, -loopgain) == pytest.approx(51.83 + 180, abs=0.1)


def test_crossover_is_interpolated_on_log_frequency():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    loopgain = np.array([0.5, 4, 2, 0.5, 2, 0.5]) * np.exp(-1j * np.radians([10, 20, 30, 130, 140, 150]))

    # First fall through unity is between 100 kHz and 1 MHz, halfway in dB
    assert measure.unity_gain_frequency(frequency, loopgain) == pytest.approx(math.sqrt(1e5 * 1e6), rel=1e-12)
    assert measure.phase_margin(frequency, loopgain) == pytest.approx(180 - 80, abs=1e-9)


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
