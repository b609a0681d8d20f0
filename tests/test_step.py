"""Settling and slew"""

import functools
import math

import numpy as np
import pytest

from cesloadbuffer import measure, post
from cesloadbuffer.measure import MeasurementError

LOW = 0.2
HIGH = 0.6
STEP = HIGH - LOW


def second_order(time, natural, damping):
    """Unit step response of w0^2 / (s^2 + 2 zeta w0 s + w0^2), zero before time 0."""
    time = np.maximum(np.asarray(time, dtype=float), 0.0)
    if damping == 1:
        return 1 - (1 + natural * time) * np.exp(-natural * time)
    damped = natural * math.sqrt(1 - damping**2)
    angle = math.acos(damping)
    return 1 - np.exp(-damping * natural * time) * np.sin(damped * time + angle) / math.sqrt(1 - damping**2)


@functools.cache
def exact_settling(natural, damping, tolerance=0.01, length=20e-6):
    """Last time the unit response leaves the band, from a fine grid refined by bisection."""
    grid = np.linspace(0, length, 2_000_001)
    outside = np.flatnonzero(np.abs(second_order(grid, natural, damping) - 1) > tolerance)
    early, late = grid[outside[-1]], grid[outside[-1] + 1]
    for _ in range(60):
        middle = (early + late) / 2
        if abs(second_order(middle, natural, damping) - 1) > tolerance:
            early = middle
        else:
            late = middle
    return (early + late) / 2


def sample_times(stop, count, seed=1):
    """Uneven time points from 0 to stop, as a simulator's steps are."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


def step_record(first_at, second_at, stop, first, second, rising_first=True, count=40_000):
    """Output that moves by STEP at first_at and back at second_at, each with its own (w0, zeta)."""
    time = sample_times(stop, count)
    sign = 1 if rising_first else -1
    start = LOW if rising_first else HIGH
    wave = (
        start
        + sign * STEP * second_order(time - first_at, *first)
        - sign * STEP * second_order(time - second_at, *second)
    )
    return time, wave


def input_record(time, first_at, second_at, rising_first=True):
    edge = 10e-9
    sign = 1 if rising_first else -1
    start = LOW if rising_first else HIGH
    up = np.clip((time - first_at) / edge, 0, 1)
    down = np.clip((time - second_at) / edge, 0, 1)
    return start + sign * STEP * (up - down)


FAST = (2 * np.pi * 1e6, 0.7)
SLOW = (2 * np.pi * 0.6e6, 0.3)


def test_first_order_settles_at_tau_ln_100():
    tau = 1e-6
    time = sample_times(30e-6, 20_000)
    wave = LOW + STEP * (1 - np.exp(-np.maximum(time - 2e-6, 0) / tau))
    settled = measure.settling_time(time, wave, 2e-6, 30e-6, STEP)
    assert settled == pytest.approx(tau * math.log(100), rel=1e-3)


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7, 1.0])
def test_second_order_settling_matches_exact(damping):
    natural = 2 * np.pi * 1e6
    time, wave = step_record(1e-6, 21e-6, 21e-6, (natural, damping), FAST, count=20_000)
    settled = measure.settling_time(time, wave, 1e-6, 21e-6, STEP)
    assert settled == pytest.approx(exact_settling(natural, damping), abs=2e-9)


def test_falling_step_uses_its_own_band():
    natural, damping = SLOW
    time, wave = step_record(1e-6, 21e-6, 21e-6, SLOW, FAST, rising_first=False, count=20_000)
    settled = measure.settling_time(time, wave, 1e-6, 21e-6, -STEP)
    assert settled == pytest.approx(exact_settling(natural, damping), abs=2e-9)


def test_band_scales_with_step_and_tolerance():
    natural, damping = FAST
    time, wave = step_record(1e-6, 21e-6, 21e-6, FAST, FAST, count=20_000)
    settled = measure.settling_time(time, wave, 1e-6, 21e-6, STEP, tolerance=0.02)
    assert settled == pytest.approx(exact_settling(natural, damping, tolerance=0.02), abs=2e-9)


def test_final_value_is_the_mean_of_the_tail():
    time = np.linspace(0, 10e-6, 10_001)
    wave = 0.6 + 1e-3 * np.sign(np.sin(2 * np.pi * time / 0.1e-6))
    wave[time >= 9e-6] = 0.6 + 2e-3 * (time[time >= 9e-6] - 9e-6) / 1e-6
    assert measure.final_value(time, wave) == pytest.approx(0.601, abs=1e-6)


def test_ringing_record_never_settles():
    time = np.linspace(0, 10e-6, 10_001)
    wave = LOW + STEP * np.clip((time - 1e-6) / 10e-9, 0, 1) + 0.01 * np.sin(2 * np.pi * time / 0.3e-6)
    with pytest.raises(MeasurementError, match="does not settle"):
        measure.settling_time(time, wave, 1e-6, 10e-6, STEP)


def test_drifting_record_never_settles():
    time = np.linspace(0, 10e-6, 10_001)
    wave = LOW + STEP * np.clip((time - 1e-6) / 10e-9, 0, 1) + 0.02 * time / 1e-6
    with pytest.raises(MeasurementError, match="does not settle"):
        measure.settling_time(time, wave, 1e-6, 10e-6, STEP)


def test_excursion_in_the_tail_counts_as_unsettled():
    time = np.linspace(0, 11e-6, 11_001)
    wave = LOW + STEP * np.clip((time - 1e-6) / 10e-9, 0, 1)
    wave[(time > 10.5e-6) & (time < 10.6e-6)] += 0.01
    with pytest.raises(MeasurementError, match="does not settle"):
        measure.settling_time(time, wave, 1e-6, 11e-6, STEP)

    # The same excursion before the tail sets the settling time
    wave = LOW + STEP * np.clip((time - 1e-6) / 10e-9, 0, 1)
    wave[(time > 9.5e-6) & (time < 9.6e-6)] += 0.01
    assert measure.settling_time(time, wave, 1e-6, 11e-6, STEP) == pytest.approx(8.6e-6, abs=2e-9)


def test_output_that_does_not_follow_raises():
    time = np.linspace(0, 10e-6, 10_001)
    with pytest.raises(MeasurementError, match="moves by"):
        measure.settling_time(time, np.full_like(time, LOW), 1e-6, 10e-6, STEP)
    wave = LOW + STEP * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 0.5e-6))
    with pytest.raises(MeasurementError, match="moves by"):
        measure.settling_time(time, wave, 1e-6, 10e-6, -STEP)


def test_window_outside_record_raises():
    time = np.linspace(0, 10e-6, 10_001)
    wave = np.full_like(time, LOW)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.settling_time(time, wave, 1e-6, 12e-6, STEP)


def ramp(time, start, rate, begin, end):
    """Linear ramp at rate V/s from begin that stops at end."""
    moved = np.clip((time - start) * rate, 0, abs(end - begin))
    return begin + math.copysign(1, end - begin) * moved


def test_slew_of_known_ramps():
    time = sample_times(20e-6, 20_000)
    rise = ramp(time, 1e-6, 0.9e6, LOW, HIGH)
    fall = ramp(time, 11e-6, 1.3e6, HIGH, LOW)
    wave = np.where(time < 11e-6, rise, fall)

    assert measure.slew_rate(time, wave, 1e-6, 11e-6) == pytest.approx(0.9e6, rel=1e-6)
    assert measure.slew_rate(time, wave, 11e-6, 20e-6) == pytest.approx(1.3e6, rel=1e-6)


def test_slew_ignores_slow_tail_outside_20_to_80_percent():
    time = np.linspace(0, 20e-6, 40_001)
    wave = ramp(time, 1e-6, 0.9e6, LOW, LOW + 0.85 * STEP)
    tail = time > 1e-6 + 0.85 * STEP / 0.9e6
    wave[tail] = HIGH - 0.15 * STEP * np.exp(-(time[tail] - time[tail][0]) / 1e-6)
    assert measure.slew_rate(time, wave, 1e-6, 20e-6) == pytest.approx(0.9e6, rel=1e-3)


def test_slew_of_exponential():
    tau = 1e-6
    time = sample_times(21e-6, 20_000)
    wave = HIGH - STEP * (1 - np.exp(-np.maximum(time - 1e-6, 0) / tau))
    expected = 0.6 * STEP / (tau * math.log(4))
    assert measure.slew_rate(time, wave, 1e-6, 21e-6) == pytest.approx(expected, rel=1e-3)


def test_flat_wave_has_no_slew():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError, match="never crosses"):
        measure.slew_rate(time, np.full_like(time, LOW), 1e-6, 10e-6)


def write_step_folder(folder, time, inp, out, rise_at, fall_at):
    measure.write_wrdata(folder / "step.txt", "time", time, {"v(inp)": inp, "v(out)": out})
    (folder / "step.meta").write_text(f"rise_at = {rise_at}\nfall_at = {fall_at}\nstep_v = {STEP}\n")


def run_settling(folder, capsys):
    assert post.main(["settling", str(folder)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def run_two_steps(folder, capsys, rising_first, rise, fall):
    """Post figures of a rising and a falling step each given as its (w0, zeta)."""
    first, second = (rise, fall) if rising_first else (fall, rise)
    time, out = step_record(1e-6, 11e-6, 21e-6, first, second, rising_first)
    rise_at, fall_at = (1e-6, 11e-6) if rising_first else (11e-6, 1e-6)
    write_step_folder(folder, time, input_record(time, 1e-6, 11e-6, rising_first), out, rise_at, fall_at)
    return run_settling(folder, capsys)


@pytest.mark.parametrize(
    "rising_first, rise, fall",
    [(True, SLOW, FAST), (True, FAST, SLOW), (False, SLOW, FAST), (False, FAST, SLOW)],
)
def test_post_takes_the_slower_step(tmp_path, capsys, rising_first, rise, fall):
    figures = run_two_steps(tmp_path, capsys, rising_first, rise, fall)
    assert list(figures) == [
        "settle_us",
        "settle_rise_us",
        "settle_fall_us",
        "slew_rise_vus",
        "slew_fall_vus",
        "overshoot_pct",
        "overshoot_rise_pct",
        "overshoot_fall_pct",
    ]
    assert figures["settle_rise_us"] == pytest.approx(exact_settling(*rise) * 1e6, abs=3e-3)
    assert figures["settle_fall_us"] == pytest.approx(exact_settling(*fall) * 1e6, abs=3e-3)
    assert figures["settle_us"] == max(figures["settle_rise_us"], figures["settle_fall_us"])
    assert figures["settle_us"] == pytest.approx(exact_settling(*SLOW) * 1e6, abs=3e-3)
    assert figures["slew_rise_vus"] > 0 and figures["slew_fall_vus"] > 0


def test_post_prints_slew_in_volts_per_microsecond(tmp_path, capsys):
    time = np.linspace(0, 21e-6, 42_001)
    out = np.where(time < 11e-6, ramp(time, 1e-6, 0.9e6, LOW, HIGH), ramp(time, 11e-6, 1.3e6, HIGH, LOW))
    write_step_folder(tmp_path, time, input_record(time, 1e-6, 11e-6), out, 1e-6, 11e-6)

    figures = run_settling(tmp_path, capsys)
    assert figures["slew_rise_vus"] == pytest.approx(0.9, rel=1e-4)
    assert figures["slew_fall_vus"] == pytest.approx(1.3, rel=1e-4)
    assert figures["settle_rise_us"] == pytest.approx(0.99 * STEP / 0.9, rel=1e-3)
    assert figures["settle_fall_us"] == pytest.approx(0.99 * STEP / 1.3, rel=1e-3)


def test_post_rejects_meta_that_swaps_the_steps(tmp_path, capsys):
    time, out = step_record(1e-6, 11e-6, 21e-6, FAST, FAST)
    write_step_folder(tmp_path, time, input_record(time, 1e-6, 11e-6), out, 11e-6, 1e-6)

    assert post.main(["settling", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1
    assert "step.meta says" in error


@pytest.mark.parametrize(
    "meta, message",
    [
        ("rise_at = 1e-6\nstep_v = 0.4\n", "no fall_at"),
        ("rise_at = 1e-6\nfall_at = 11e-6\nstep_v = 0.4\nstep = 1\n", "line 4 is not one of"),
        ("rise_at = 1u\nfall_at = 11e-6\nstep_v = 0.4\n", "'1u' is not a number"),
        ("rise_at = 1e-6\nfall_at = 1e-6\nstep_v = 0.4\n", "are equal"),
    ],
)
def test_post_rejects_bad_meta(tmp_path, capsys, meta, message):
    time, out = step_record(1e-6, 11e-6, 21e-6, FAST, FAST)
    write_step_folder(tmp_path, time, input_record(time, 1e-6, 11e-6), out, 1e-6, 11e-6)
    (tmp_path / "step.meta").write_text(meta)

    assert post.main(["settling", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1
    assert message in error


def test_post_fails_without_meta(tmp_path, capsys):
    time, out = step_record(1e-6, 11e-6, 21e-6, FAST, FAST)
    write_step_folder(tmp_path, time, input_record(time, 1e-6, 11e-6), out, 1e-6, 11e-6)
    (tmp_path / "step.meta").unlink()

    assert post.main(["settling", str(tmp_path)]) == 1
    assert "step.meta: no such file" in capsys.readouterr().err


def exact_overshoot(damping):
    """Peak overshoot of the second-order step response, as a share of the step."""
    if damping >= 1:
        return 0.0
    return math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7, 1.0])
def test_overshoot_of_second_order_matches_exact(damping):
    natural = 2 * np.pi * 1e6
    time, wave = step_record(1e-6, 21e-6, 21e-6, (natural, damping), FAST, count=20_000)
    assert measure.overshoot(time, wave, 1e-6, 21e-6, STEP) == pytest.approx(exact_overshoot(damping), abs=2e-4)


def test_falling_overshoot_is_measured_below_the_final_value():
    time, wave = step_record(1e-6, 21e-6, 21e-6, SLOW, FAST, rising_first=False, count=20_000)
    assert measure.overshoot(time, wave, 1e-6, 21e-6, -STEP) == pytest.approx(exact_overshoot(SLOW[1]), abs=2e-4)


def test_overshoot_ignores_excursions_against_the_step():
    time = np.linspace(0, 10e-6, 10_001)
    wave = LOW + STEP * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 0.3e-6))
    dip = (time > 4e-6) & (time < 4.1e-6)
    wave[dip] -= 0.05
    assert measure.overshoot(time, wave, 1e-6, 10e-6, STEP) == pytest.approx(0, abs=1e-9)

    # The same excursion in the direction of the step counts in full
    wave[dip] += 0.1
    assert measure.overshoot(time, wave, 1e-6, 10e-6, STEP) == pytest.approx(0.05 / STEP, abs=1e-4)


def test_overshoot_with_the_wrong_sign_of_step_raises():
    time, wave = step_record(1e-6, 21e-6, 21e-6, SLOW, FAST, count=20_000)
    with pytest.raises(MeasurementError, match="moves by"):
        measure.overshoot(time, wave, 1e-6, 21e-6, -STEP)


def test_overshoot_of_unequal_records_raises():
    time = np.linspace(0, 10e-6, 10_001)
    with pytest.raises(MeasurementError, match="one length"):
        measure.overshoot(time, np.full(time.size - 1, LOW), 1e-6, 10e-6, STEP)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.overshoot(time, np.full_like(time, LOW), 1e-6, 12e-6, STEP)


@pytest.mark.parametrize(
    "rising_first, rise, fall",
    [(True, SLOW, FAST), (True, FAST, SLOW), (False, SLOW, FAST), (False, FAST, SLOW)],
)
def test_post_prints_the_overshoot_of_each_step(tmp_path, capsys, rising_first, rise, fall):
    figures = run_two_steps(tmp_path, capsys, rising_first, rise, fall)
    assert figures["overshoot_rise_pct"] == pytest.approx(100 * exact_overshoot(rise[1]), abs=0.05)
    assert figures["overshoot_fall_pct"] == pytest.approx(100 * exact_overshoot(fall[1]), abs=0.05)
    assert figures["overshoot_pct"] == max(figures["overshoot_rise_pct"], figures["overshoot_fall_pct"])
    assert figures["overshoot_pct"] == pytest.approx(100 * exact_overshoot(SLOW[1]), abs=0.05)


def test_post_fails_without_the_output(tmp_path, capsys):
    time, out = step_record(1e-6, 11e-6, 21e-6, FAST, FAST)
    write_step_folder(tmp_path, time, input_record(time, 1e-6, 11e-6), out, 1e-6, 11e-6)
    measure.write_wrdata(tmp_path / "step.txt", "time", time, {"v(inp)": input_record(time, 1e-6, 11e-6)})

    assert post.main(["settling", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1
    assert "no vector v(out)" in error


def test_post_fails_on_a_garbled_record(tmp_path, capsys):
    time, out = step_record(1e-6, 11e-6, 21e-6, FAST, FAST)
    write_step_folder(tmp_path, time, input_record(time, 1e-6, 11e-6), out, 1e-6, 11e-6)
    lines = (tmp_path / "step.txt").read_text().splitlines(keepends=True)
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "step.txt").write_text("".join(lines))

    assert post.main(["settling", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1
    assert "is not a number" in error
