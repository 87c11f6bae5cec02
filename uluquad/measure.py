"""Phase, amplitude, lock-time and power measurements on transient waveforms.

Phases are lags in degrees, positive when the signal comes later. TAP(k+1)
lags TAP(k) by 90 degrees, and TAP4 lags T0 by a whole turn.
"""

from dataclasses import dataclass

import numpy as np

POINTS_PER_CYCLE = 64
TAP_PAIRS = ((1, 2), (2, 3), (3, 4), (4, 1))


class MeasurementError(RuntimeError):
    """A figure could not be measured from the waveform."""


@dataclass
class Sine:
    amplitude: float
    phase_deg: float  # y = offset + amplitude * cos(2 pi f t + phase)
    offset: float  # level at the middle of the window
    residual: float  # rms misfit over amplitude
    drift: float = 0.0  # change of the level from the start to the end of the window


def whole_cycles(t, freq, start, stop=None):
    """Window [start, start + n/f] of the largest whole number n of cycles that fits."""
    stop = t[-1] if stop is None else min(stop, t[-1])
    if start < t[0]:
        raise MeasurementError(f"window starts at {start:g} s, before the waveform ({t[0]:g} s)")
    cycles = int(np.floor((stop - start) * freq + 1e-9))
    if cycles < 1:
        raise MeasurementError(f"less than one cycle of {freq:g} Hz after {start:g} s")
    return start, start + cycles / freq, cycles


def fit_sine(t, y, freq, start, stop=None, drift=1):
    """Least-squares sine at the known frequency over whole cycles from start.

    The level under the sine is a polynomial of degree drift in time (0 holds it
    constant, 1 lets it ramp, 2 lets it bend), so that a settling DC level does
    not leak into the phase.
    """
    if drift not in (0, 1, 2):
        raise MeasurementError(f"drift degree {drift} is not 0, 1 or 2")
    begin, end, cycles = whole_cycles(t, freq, start, stop)
    grid = np.linspace(begin, end, cycles * POINTS_PER_CYCLE, endpoint=False)
    samples = np.interp(grid, t, y)
    omega = 2 * np.pi * freq
    span = (grid - (begin + end) / 2) / (end - begin)  # -0.5 to 0.5 over the window
    columns = [np.cos(omega * grid), np.sin(omega * grid)] + [span ** power for power in range(drift + 1)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    a, b = coefficients[:2]
    amplitude = float(np.hypot(a, b))
    if amplitude <= 0:
        raise MeasurementError("no sine found: zero amplitude")
    # a cos + b sin = A cos(wt + phi) with phi = atan2(-b, a)
    phase = float(np.degrees(np.arctan2(-b, a)))
    misfit = samples - basis @ coefficients
    level = coefficients[2:]
    change = float(level[1]) if drift >= 1 else 0.0
    return Sine(amplitude, phase, float(level[0]), float(np.sqrt(np.mean(misfit ** 2)) / amplitude), change)


def lag_deg(reference, signal):
    """Lag of signal behind reference, in [0, 360)."""
    return float((reference.phase_deg - signal.phase_deg) % 360.0)


def wrap180(angle):
    """Angle folded into (-180, 180]."""
    folded = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if folded == -180.0 else float(folded)


@dataclass
class TapFigures:
    lags_deg: dict  # pin number to lag behind T0
    steps_deg: dict  # (k, k+1) to lag of TAP(k+1) behind TAP(k)
    phase_error_deg: float
    balance_db: float
    tap4_error_deg: float


def tap_figures(reference, taps):
    """Figures of the four taps; taps maps pin number 1..4 to its Sine."""
    if sorted(taps) != [1, 2, 3, 4]:
        raise MeasurementError(f"taps {sorted(taps)} given, 1 to 4 needed")
    lags = {pin: lag_deg(reference, taps[pin]) for pin in taps}
    steps = {pair: float((lags[pair[1]] - lags[pair[0]]) % 360.0) for pair in TAP_PAIRS}
    phase_error = max(abs(step - 90.0) for step in steps.values())
    balance = max(abs(20 * np.log10(taps[b].amplitude / taps[a].amplitude)) for a, b in TAP_PAIRS)
    tap4_error = abs(wrap180(lags[4]))
    return TapFigures(lags, steps, phase_error, float(balance), tap4_error)


def crossing(t, y, level, rising=True, after=None):
    """Time of the first crossing of level in the given direction, after a time if given."""
    above = y > level
    edges = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    for index in edges:
        t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
        when = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        if after is None or when >= after:
            return float(when)
    kind = "rising" if rising else "falling"
    raise MeasurementError(f"no {kind} crossing of {level:g}" + (f" after {after:g} s" if after is not None else ""))


def lock_time(t, pd_n, ready, vddd):
    """Time from the PD_N rising edge to the READY rising edge, in seconds."""
    wake = crossing(t, pd_n, vddd / 2, rising=True)
    return crossing(t, ready, vddd / 2, rising=True, after=wake) - wake


def time_average(t, y, start, stop):
    """Mean of y over [start, stop] in time, whatever the spacing of the samples."""
    if stop <= start:
        raise MeasurementError("empty averaging window")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"averaging window {start:g} to {stop:g} s outside the waveform")
    grid = np.linspace(start, stop, 4096)
    return float(np.mean(np.interp(grid, t, y)))


def mean_power(t, supplies, start, stop):
    """Mean of the sum of v*i over [start, stop]; supplies is a list of (volts, current array)."""
    return sum(volts * time_average(t, current, start, stop) for volts, current in supplies)


def rising_edges(t, y, level, after=None):
    """Times of every rising crossing of level, after a time if given."""
    return falling_edges(t, -np.asarray(y), -level, after)


def falling_edges(t, y, level, after=None):
    """Times of every falling crossing of level, after a time if given."""
    above = y > level
    edges = np.nonzero(~above[1:] & above[:-1])[0]
    times = t[edges] + (level - y[edges]) * (t[edges + 1] - t[edges]) / (y[edges + 1] - y[edges])
    return times if after is None else times[times >= after]
