import math
import os
from pathlib import Path

import numpy as np

POINTS_PER_CYCLE = 256
THERMOMETER = {(0, 0, 0): 0, (1, 0, 0): 1, (1, 1, 0): 2, (1, 1, 1): 3}


def run_file(name):
    """A file in the run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def read_table(path, columns=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array}, names in lower case, the scale first.
    """
    lines = Path(path).read_text().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: no data rows")
    names = [name.lower() for name in rows[0]]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names}")
    if any(len(row) != len(names) for row in rows[1:]):
        raise ValueError(f"{path}: a row does not match the {len(names)} column names")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: a data row is not numeric") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    scale = values[:, 0]
    if np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
        raise ValueError(f"{path}: the scale {names[0]} does not increase")
    table = dict(zip(names, values.T))
    missing = [name for name in columns if name.lower() not in table]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} among {', '.join(names)}")
    return table


def difference(table, plus, minus):
    """v(plus) - v(minus) from a table that holds either v(plus,minus) or both nodes."""
    pair = f"v({plus},{minus})".lower()
    if pair in table:
        return table[pair]
    if f"v({plus})" in table and f"v({minus})" in table:
        return table[f"v({plus})"] - table[f"v({minus})"]
    raise ValueError(f"no column {pair}, nor v({plus}) and v({minus})")


def _check_trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ValueError("time and signal must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time does not increase")
    return time, signal


def _uniform(time, signal, start, stop, frequency):
    """The signal on an even grid of whole cycles from start, by linear interpolation."""
    cycles = round((stop - start) * frequency)
    if start < time[0] or start + cycles / frequency > time[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:.6g} s to {stop:.6g} s lies outside the data ({time[0]:.6g} s to {time[-1]:.6g} s)")
    count = cycles * POINTS_PER_CYCLE
    grid = start + np.arange(count) / (POINTS_PER_CYCLE * frequency)
    return grid, np.interp(grid, time, signal), cycles


def value_at(time, signal, when):
    """The signal at one instant, interpolated."""
    time, signal = _check_trace(time, signal)
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when:.6g} s lies outside the data ({time[0]:.6g} s to {time[-1]:.6g} s)")
    return float(np.interp(when, time, signal))


def average(time, signal, start, stop):
    """Mean of the signal from start to stop, weighted by time."""
    time, signal = _check_trace(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} s to {stop:.6g} s lies outside the data ({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def crossings(time, signal, level, rising):
    """Times at which the signal crosses level upwards (rising) or downwards."""
    time, signal = _check_trace(time, signal)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def first_crossing(time, signal, level, rising):
    found = crossings(time, signal, level, rising)
    if len(found) == 0:
        raise ValueError(f"the signal never {'rises above' if rising else 'falls below'} {level:.6g}")
    return float(found[0])


def fit_tone(time, signal, frequency, start, cycles):
    """Least-squares fit of a cos + b sin + offset + slope over whole cycles from start.

    Returns (phasor, offset, slope), with the phasor a - jb, so that the tone
    is abs(phasor) cos(2 pi f t + angle(phasor)).
    """
    time, signal = _check_trace(time, signal)
    if frequency <= 0 or cycles < 1:
        raise ValueError("the fit needs a positive frequency and at least one cycle")
    grid, values, cycles = _uniform(time, signal, start, start + cycles / frequency, frequency)
    phase = 2 * math.pi * frequency * grid
    middle = grid - grid.mean()
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid), middle])
    (a, b, offset, slope), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(a, -b), float(offset), float(slope)


def tone_gain(time, vin, vout, frequency, start, cycles=10):
    """Complex gain of vout over vin at the tone, from fits over the same window."""
    if cycles < 10:
        raise ValueError("the gain fit needs at least 10 cycles")
    into, *_ = fit_tone(time, vin, frequency, start, cycles)
    out, *_ = fit_tone(time, vout, frequency, start, cycles)
    if abs(into) == 0:
        raise ValueError("no tone at the input")
    return out / into


def gain_errors_db(gains, nominal_db):
    """|gain - nominal| in dB for each code. A gain whose sign is inverted is an error."""
    gains = [complex(gain) for gain in gains]
    if len(gains) != len(nominal_db) or not gains:
        raise ValueError(f"{len(gains)} gains for {len(nominal_db)} codes")
    errors = []
    for gain, nominal in zip(gains, nominal_db):
        if not (math.isfinite(gain.real) and math.isfinite(gain.imag)) or gain == 0:
            raise ValueError(f"gain {gain} is not a measurement")
        if gain.real <= 0:
            raise ValueError(f"gain {gain:.4g} is inverted or in quadrature, so the channel is not non-inverting")
        errors.append(abs(20 * math.log10(abs(gain)) - nominal))
    return errors


def worst_gain_error_db(gains, nominal_db):
    return max(gain_errors_db(gains, nominal_db))


TREND_ORDER = 2
TREND_HARMONICS = 10


def remove_trend(grid, values, frequency):
    """The values less an offset, slope and curvature, fitted together with the tone's harmonics.

    A slope alone, fitted without the tone, would take part of the tone with
    it, because a sine over whole cycles is not orthogonal to a ramp.
    """
    middle = (grid - grid.mean()) / (grid[-1] - grid[0])
    trend = np.column_stack([middle**order for order in range(TREND_ORDER + 1)])
    phase = 2 * math.pi * frequency * grid
    tones = [function(harmonic * phase) for harmonic in range(1, TREND_HARMONICS + 1) for function in (np.cos, np.sin)]
    basis = np.column_stack([trend] + tones)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return values - trend @ coefficients[: TREND_ORDER + 1]


def _spectrum(time, signal, frequency, cycles, skip):
    """DFT of the last whole cycles after skip (or the last given number of cycles), and that number.

    The trend is removed first: a run that starts from the operating point
    carries the high-pass corner's slow settling, which leaks into every bin.
    """
    time, signal = _check_trace(time, signal)
    available = math.floor((time[-1] - max(time[0], skip)) * frequency * (1 + 1e-9))
    cycles = available if cycles is None else cycles
    if cycles < 1 or cycles > available:
        raise ValueError(f"{available} whole cycles in the data, {cycles} wanted")
    grid, values, cycles = _uniform(time, signal, time[-1] - cycles / frequency, time[-1], frequency)
    spectrum = np.fft.rfft(remove_trend(grid, values, frequency)) * 2 / len(values)
    if abs(spectrum[cycles]) == 0:
        raise ValueError("no fundamental")
    return spectrum, cycles


def harmonic_dbc(time, signal, frequency, harmonic=3, cycles=None, skip=0.0):
    """Level of one harmonic against the fundamental, from a DFT over whole cycles."""
    if not 2 <= harmonic < POINTS_PER_CYCLE // 2:
        raise ValueError(f"harmonic {harmonic} is out of range")
    spectrum, cycles = _spectrum(time, signal, frequency, cycles, skip)
    level = abs(spectrum[harmonic * cycles])
    return 20 * math.log10(max(level, 1e-300) / abs(spectrum[cycles]))


def fundamental_amplitude(time, signal, frequency, cycles=None, skip=0.0):
    """Peak amplitude of the fundamental over the same window as harmonic_dbc."""
    spectrum, cycles = _spectrum(time, signal, frequency, cycles, skip)
    return float(abs(spectrum[cycles]))


def settling_time(time, signals, start=None):
    """Time from which every signal stays within its band around its final value.

    signals holds (signal, final, band) triples. The time is interpolated
    where a signal last leaves its band, and is never earlier than start.
    """
    if not signals:
        raise ValueError("no signal to settle")
    settled = time[0] if start is None else start
    for signal, final, band in signals:
        time, signal = _check_trace(time, signal)
        if band <= 0:
            raise ValueError("a band must be positive")
        error = np.abs(signal - final)
        outside = np.nonzero(error > band)[0]
        if len(outside) == 0:
            continue
        last = outside[-1]
        if last == len(time) - 1:
            raise ValueError(f"a signal is still {error[-1]:.4g} from its final value at the end, outside its band of {band:.4g}")
        fraction = (error[last] - band) / (error[last] - error[last + 1])
        settled = max(settled, time[last] + fraction * (time[last + 1] - time[last]))
    return float(settled)


def code_at(time, enables, when, threshold):
    """The gain code read from the segment enables (en1, en2, en4) at one instant."""
    bits = tuple(int(value_at(time, enable, when) > threshold) for enable in enables)
    if bits not in THERMOMETER:
        raise ValueError(f"enables {bits} at {when:.6g} s are not a valid code")
    return THERMOMETER[bits]
