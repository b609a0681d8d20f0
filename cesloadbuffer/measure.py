"""Buffer measurements"""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

# Share of a step's window whose mean is taken as the final value
FINAL_TAIL = 0.1


class MeasurementError(Exception):
    """A record that cannot be measured, or a measurement that has no answer."""


# ngspice wrdata files

class Columns(dict):
    """Vectors of one wrdata file by name, with the scale (time or frequency) first.

    A complex vector is one complex array. Asking for a vector that the file
    does not hold raises MeasurementError.
    """

    def __init__(self, path, vectors):
        super().__init__(vectors)
        self.path = path

    @property
    def scale(self):
        return next(iter(self.values()))

    def __missing__(self, name):
        raise MeasurementError(f"{self.path}: no vector {name} (has {', '.join(self)})")


def read_wrdata(path, names=(), min_rows=2):
    """Read a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set.

    The first line holds the vector names and the first column is the scale.
    ngspice writes a complex vector as two columns under the same name, real
    part first, so two equal neighbouring names are read as one complex vector.
    Every row must hold a number in every column, the scale must rise strictly,
    and the file must end with a newline, because ngspice ends every row with
    one and a record cut short by a crash does not.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    if not text.strip():
        raise MeasurementError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last row cut short (no newline at the end)")
    lines = text.splitlines()

    # Group the header into vectors
    header = lines[0].split()
    if all(_is_number(field) for field in header):
        raise MeasurementError(f"{path}: no header line of vector names (set wr_vecnames)")
    vectors = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            vectors.append((name, index, True))
            index += 2
        else:
            vectors.append((name, index, False))
            index += 1
    seen = [name for name, _, _ in vectors]
    for name in seen:
        if seen.count(name) > 1:
            raise MeasurementError(f"{path}: vector {name} appears more than once in the header")
    if vectors[0][2]:
        raise MeasurementError(f"{path}: the scale {vectors[0][0]} must be a single real column")
    if len(vectors) < 2:
        raise MeasurementError(f"{path}: no vector besides the scale {vectors[0][0]}")

    # Parse the rows
    width = len(header)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            where = "last row" if number == len(lines) else f"line {number}"
            raise MeasurementError(f"{path}: {where} has {len(fields)} fields, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasurementError(f"{path}: line {number}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}: line {number}: value is not finite")
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows of data, expected at least {min_rows}")
    data = np.array(rows)

    # Check the scale
    scale_name = vectors[0][0]
    falls = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if falls.size:
        raise MeasurementError(f"{path}: {scale_name} does not rise at line {falls[0] + 3}")

    columns = {}
    for name, column, is_complex in vectors:
        if is_complex:
            columns[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            columns[name] = data[:, column]
    result = Columns(path, columns)
    missing = [name for name in names if name not in result]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)} (has {', '.join(result)})")
    return result


def write_wrdata(path, scale_name, scale, vectors):
    """Write a file in the layout that ngspice's wrdata uses with wr_singlescale and wr_vecnames."""
    columns = [(scale_name, np.asarray(scale, dtype=float))]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            columns += [(name, values.real), (name, values.imag)]
        else:
            columns.append((name, values.astype(float)))

    lines = ["".join(f" {name:<15}" for name, _ in columns)]
    data = np.column_stack([values for _, values in columns])
    for row in data:
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# Loop gain

class Margins(NamedTuple):
    ugb_hz: float
    pm_deg: float
    gm_db: float
    pm_hz: float
    crossings: int


class Crossing(NamedTuple):
    frequency_hz: float
    pm_deg: float


# Phase window of a loop of the right sign at its lowest frequency
# Such a loop starts between 0 degrees (finite gain) and -90 degrees (an
# integrator), less the lag of its higher poles, and the wrong sign adds 180
# degrees. The window is centred on -45 degrees, because an integrator sits
# just below -90 degrees and its inverse just below +90.
SIGN_WINDOW_DEG = (-135.0, 45.0)


def _loop(frequency, loopgain):
    frequency = np.asarray(frequency, dtype=float)
    loopgain = np.asarray(loopgain, dtype=complex)
    if frequency.shape != loopgain.shape or frequency.ndim != 1 or frequency.size < 2:
        raise MeasurementError("frequency and loop gain must be vectors of one length, two points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rise strictly")
    if np.any(loopgain == 0):
        raise MeasurementError("loop gain is zero at some frequency")
    return frequency, loopgain


def _check_sign(frequency, loopgain):
    start = math.degrees(np.angle(loopgain[0]))
    low, high = SIGN_WINDOW_DEG
    if not low <= start <= high:
        raise MeasurementError(
            f"loop gain starts at {start:.1f} degrees at {frequency[0]:.4g} Hz, outside {low:g} to {high:g} degrees, "
            "which is a loop of the wrong sign (inp and inn swapped)"
        )


def magnitude_db(loopgain):
    return 20 * np.log10(np.abs(loopgain))


def unwrapped_phase_deg(loopgain):
    """Phase in degrees, unwrapped from the first (lowest) frequency, which lies in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(loopgain)))


def _at_log_frequency(frequency, values, index, target):
    """Frequency where values reach target between points index and index + 1, linear in log f."""
    share = (target - values[index]) / (values[index + 1] - values[index])
    log_frequency = np.log(frequency)
    return math.exp(log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))


def _interpolate_log(frequency, values, at):
    return float(np.interp(math.log(at), np.log(frequency), values))


def unity_gain_frequency(frequency, loopgain):
    """First frequency where |T| falls through 1, with |T| in dB interpolated on log f."""
    frequency, loopgain = _loop(frequency, loopgain)
    gain = magnitude_db(loopgain)
    crossings = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if not crossings.size:
        raise MeasurementError(
            f"|T| never falls through 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz"
        )
    return _at_log_frequency(frequency, gain, crossings[0], 0.0)


def unity_crossings(frequency, loopgain):
    """Every frequency where |T| crosses 1, falling or rising, with 180 degrees plus the phase there.

    The phase is unwrapped from the lowest frequency, and a loop of the wrong
    sign is refused.
    """
    frequency, loopgain = _loop(frequency, loopgain)
    _check_sign(frequency, loopgain)
    gain = magnitude_db(loopgain)
    phase = unwrapped_phase_deg(loopgain)
    above = gain >= 0
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        at = _at_log_frequency(frequency, gain, index, 0.0)
        crossings.append(Crossing(at, 180.0 + _interpolate_log(frequency, phase, at)))
    return crossings


def _worst_crossing(frequency, loopgain):
    crossings = unity_crossings(frequency, loopgain)

    # Refuse a loop that never falls through unity
    unity_gain_frequency(frequency, loopgain)
    return min(crossings, key=lambda crossing: crossing.pm_deg), len(crossings)


def phase_margin(frequency, loopgain):
    """The least of 180 degrees plus the unwrapped phase of T over every unity crossing of |T|."""
    return _worst_crossing(frequency, loopgain)[0].pm_deg


def gain_margin(frequency, loopgain):
    """Minus |T| in dB where the unwrapped phase of T first reaches -180 degrees.

    Returns math.inf when the phase stays above -180 degrees over the whole
    sweep. When the phase is at or below -180 degrees at the first frequency,
    the margin there is returned, which is normally large and negative.
    """
    frequency, loopgain = _loop(frequency, loopgain)
    _check_sign(frequency, loopgain)
    phase = unwrapped_phase_deg(loopgain)
    gain = magnitude_db(loopgain)
    reached = np.flatnonzero(phase <= -180.0)
    if not reached.size:
        return math.inf
    index = reached[0]
    if index == 0:
        return float(-gain[0])
    crossover = _at_log_frequency(frequency, phase, index - 1, -180.0)
    return -_interpolate_log(frequency, gain, crossover)


def loop_margins(frequency, loopgain):
    """Unity-gain frequency (first fall of |T| through 1), worst phase margin and gain margin."""
    worst, count = _worst_crossing(frequency, loopgain)
    return Margins(
        unity_gain_frequency(frequency, loopgain),
        worst.pm_deg,
        gain_margin(frequency, loopgain),
        worst.frequency_hz,
        count,
    )


# Step response

def _window(time, wave, start, stop):
    """Samples from start to stop, with the wave interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1:
        raise MeasurementError("time and wave must be vectors of one length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"step window {start:.4g} to {stop:.4g} s lies outside the record "
            f"({time[0]:.4g} to {time[-1]:.4g} s)"
        )
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"fewer than 10 samples between {start:.4g} and {stop:.4g} s")
    window_time = np.concatenate(([start], time[inside], [stop]))
    return window_time, np.interp(window_time, time, wave)


def final_value(time, wave, tail=FINAL_TAIL):
    """Time-weighted mean of the wave over the last share tail of its record."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    begin = time[-1] - tail * (time[-1] - time[0])
    inside = time > begin
    tail_time = np.concatenate(([begin], time[inside]))
    tail_wave = np.concatenate(([np.interp(begin, time, wave)], wave[inside]))
    area = np.sum(np.diff(tail_time) * (tail_wave[1:] + tail_wave[:-1]) / 2)
    return float(area / (tail_time[-1] - tail_time[0]))


def step_swing(time, wave, start, stop, tail=FINAL_TAIL):
    """Change from the wave at start to its final value over the record from start to stop."""
    window_time, window_wave = _window(time, wave, start, stop)
    return final_value(window_time, window_wave, tail) - float(window_wave[0])


def _step_record(time, wave, start, stop, step, tail):
    """The step's record and final value, refusing a wave that does not make the step."""
    window_time, window_wave = _window(time, wave, start, stop)
    final = final_value(window_time, window_wave, tail)
    initial = window_wave[0]
    if (final - initial) * step < 0.5 * step * step:
        raise MeasurementError(
            f"wave moves by {final - initial:.4g} V after {start:.4g} s, not by about {step:.4g} V"
        )
    return window_time, window_wave, final


def settling_time(time, wave, start, stop, step, tolerance=0.01, tail=FINAL_TAIL):
    """Time from start after which the wave stays within tolerance * |step| of its final value.

    The record of the step runs from start to stop, and its final value is the
    mean over the last share tail of it (the last 10% by default). step is the
    signed size of the step (-0.4 for a falling 0.4 V step). The result is in
    seconds from start. MeasurementError is raised when the wave moves by less
    than half of step in its direction, or leaves the band within the tail, in
    which case it has not settled inside the record.
    """
    window_time, window_wave, final = _step_record(time, wave, start, stop, step, tail)

    band = tolerance * abs(step)
    deviation = window_wave - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if not outside.size:
        return 0.0
    tail_begin = window_time[-1] - tail * (window_time[-1] - window_time[0])
    last = outside[-1]
    if last == window_time.size - 1 or window_time[last + 1] > tail_begin:
        raise MeasurementError(f"wave does not settle to {band:.4g} V within the record ending {stop:.4g} s")

    # Interpolate onto the edge of the band that was left
    edge = final + math.copysign(band, deviation[last])
    share = (edge - window_wave[last]) / (window_wave[last + 1] - window_wave[last])
    settled = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return float(settled - start)


def overshoot(time, wave, start, stop, step, tail=FINAL_TAIL):
    """Largest excursion beyond the final value in the direction of step, as a share of |step|.

    The record and its final value are taken as in settling_time, and step is
    signed (-0.4 for a falling 0.4 V step). A wave that never passes its final
    value gives 0. MeasurementError is raised when the wave moves by less than
    half of step in its direction, which catches a step given with the wrong sign.
    """
    window_time, window_wave, final = _step_record(time, wave, start, stop, step, tail)
    beyond = math.copysign(1, step) * (window_wave - final)
    return float(max(np.max(beyond), 0.0) / abs(step))


def _first_crossing(time, wave, level, rising):
    above = wave >= level if rising else wave <= level
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    if not crossings.size:
        raise MeasurementError(f"wave never crosses {level:.4g} V")
    index = crossings[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def slew_rate(time, wave, start, stop, low=0.2, high=0.8, tail=FINAL_TAIL):
    """Swing between its low and high shares (20% and 80%) over the time between their first crossings.

    The swing runs from the wave at start to its final value, taken as in
    settling_time. The result is positive for rising and falling steps, in V/s.
    """
    window_time, window_wave = _window(time, wave, start, stop)
    initial = window_wave[0]
    swing = final_value(window_time, window_wave, tail) - initial
    rising = swing > 0
    low_time = _first_crossing(window_time, window_wave, initial + low * swing, rising)
    high_time = _first_crossing(window_time, window_wave, initial + high * swing, rising)
    if high_time <= low_time:
        raise MeasurementError("wave crosses its high level before its low level")
    return float((high - low) * abs(swing) / (high_time - low_time))


# Noise

def _spectrum(frequency, density, low, high):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise MeasurementError("frequency and density must be vectors of one length, two points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rise strictly")
    if np.any(density <= 0):
        raise MeasurementError("noise density must be positive")
    if not frequency[0] <= low <= high <= frequency[-1]:
        raise MeasurementError(
            f"data from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz do not cover {low:.4g} to {high:.4g} Hz"
        )
    return frequency, density


def noise_density_at(frequency, density, at):
    """Density at one frequency, interpolated linearly between log f and log density."""
    frequency, density = _spectrum(frequency, density, at, at)
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def integrated_noise(frequency, density, low, high):
    """Root of the integral of density squared from low to high, by trapezoids on the data.

    The band's ends are added to the data by log-log interpolation.
    """
    if not low < high:
        raise MeasurementError(f"noise band {low:.4g} to {high:.4g} Hz is empty")
    frequency, density = _spectrum(frequency, density, low, high)
    inside = (frequency > low) & (frequency < high)
    band = np.concatenate(([low], frequency[inside], [high]))
    band_density = np.concatenate(
        ([noise_density_at(frequency, density, low)], density[inside], [noise_density_at(frequency, density, high)])
    )
    power = band_density**2
    return float(math.sqrt(np.sum(np.diff(band) * (power[1:] + power[:-1]) / 2)))
