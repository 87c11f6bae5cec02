from pathlib import Path

import numpy as np
import pytest

from uluquad import measure
from uluquad.measure import MeasurementError, Sine
from uluquad.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
FREQ = 20e6


def sine(t, amplitude, lag_deg, offset=1.1, freq=FREQ):
    return offset + amplitude * np.cos(2 * np.pi * freq * t - np.radians(lag_deg))


# SINE FIT

def test_fit_recovers_amplitude_and_phase():
    t = np.sort(np.random.default_rng(1).uniform(0, 10 / FREQ, 3000))
    fit = measure.fit_sine(t, sine(t, 0.037, 33.0), FREQ, start=t[0])
    assert fit.amplitude == pytest.approx(0.037, rel=1e-3)
    assert fit.phase_deg == pytest.approx(-33.0, abs=0.05)
    assert fit.offset == pytest.approx(1.1, abs=1e-4)


@pytest.mark.parametrize("slope", [80e-3 / (4 / FREQ), -80e-3 / (4 / FREQ)])
def test_fit_follows_a_ramping_level(slope):
    # 23 mV riding an 80 mV ramp over 4 cycles, as T4 does at release at ss, 30 MHz
    t = np.linspace(0, 4 / FREQ, 2000)
    y = sine(t, 0.023, 127.7) + slope * t
    fit = measure.fit_sine(t, y, FREQ, start=0.0)
    assert fit.phase_deg == pytest.approx(-127.7, abs=0.05)
    assert fit.amplitude == pytest.approx(0.023, rel=1e-3)
    assert fit.drift == pytest.approx(slope * 4 / FREQ, rel=1e-3)
    constant = measure.fit_sine(t, y, FREQ, start=0.0, drift=0)
    assert abs(constant.phase_deg + 127.7) > 5.0


def test_one_cycle_fit_follows_a_bending_level():
    # one cycle before release, with the level still settling exponentially
    t = np.linspace(0, 1 / FREQ, 800)
    y = sine(t, 0.023, 85.0) - 0.05 * np.exp(-t / (0.6 / FREQ))
    fit = measure.fit_sine(t, y, FREQ, start=0.0, drift=2)
    assert fit.phase_deg == pytest.approx(-85.0, abs=1.0)
    assert abs(measure.fit_sine(t, y, FREQ, start=0.0, drift=0).phase_deg + 85.0) > 5.0


def test_fit_refuses_an_unknown_drift():
    t = np.linspace(0, 2 / FREQ, 400)
    with pytest.raises(MeasurementError, match="drift"):
        measure.fit_sine(t, sine(t, 0.05, 0.0), FREQ, start=0.0, drift=3)


def test_fit_uses_whole_cycles_only():
    t = np.linspace(0, 5.5 / FREQ, 4000)
    y = sine(t, 0.05, 0.0) + np.where(t > 5 / FREQ, 0.2, 0.0)
    fit = measure.fit_sine(t, y, FREQ, start=0.0)
    assert fit.offset == pytest.approx(1.1, abs=1e-3)


def test_fit_refuses_less_than_a_cycle():
    t = np.linspace(0, 0.5 / FREQ, 100)
    with pytest.raises(MeasurementError):
        measure.fit_sine(t, sine(t, 0.05, 0.0), FREQ, start=0.0)


def test_fit_refuses_window_before_waveform():
    t = np.linspace(1e-6, 2e-6, 1000)
    with pytest.raises(MeasurementError):
        measure.fit_sine(t, sine(t, 0.05, 0.0), FREQ, start=0.0)


# TAP FIGURES

def quadrature_case():
    table = read_wrdata(CASES / "quadrature_20MHz.txt", ["time", "v(t0)", "v(tap1)"])
    t = table["time"]
    reference = measure.fit_sine(t, table["v(t0)"], FREQ, start=0.0)
    taps = {pin: measure.fit_sine(t, table[f"v(tap{pin})"], FREQ, start=0.0) for pin in (1, 2, 3, 4)}
    return reference, taps


def test_case_lags_and_worst_pair():
    reference, taps = quadrature_case()
    figures = measure.tap_figures(reference, taps)
    assert figures.lags_deg[1] == pytest.approx(91.0, abs=0.01)
    assert figures.lags_deg[4] == pytest.approx(358.0, abs=0.01)
    # steps 88.0, 93.5, 85.5, 93.0: worst is 4.5 on TAP3-TAP4
    assert figures.steps_deg[(3, 4)] == pytest.approx(85.5, abs=0.01)
    assert figures.phase_error_deg == pytest.approx(4.5, abs=0.01)
    assert figures.tap4_error_deg == pytest.approx(2.0, abs=0.01)
    # amplitudes 50, 48, 52, 50 mV: worst ratio is 52/48
    assert figures.balance_db == pytest.approx(20 * np.log10(52 / 48), abs=1e-3)


def test_amplitude_factor_of_two_is_seen():
    reference, taps = quadrature_case()
    taps[2] = Sine(2 * taps[2].amplitude, taps[2].phase_deg, 1.1, 0.0)
    assert measure.tap_figures(reference, taps).balance_db > 5.0


def test_reversed_rotation_fails_phase():
    # pins in chain order rotate the wrong way: each step is 270, not 90
    reference = Sine(0.05, 0.0, 1.1, 0.0)
    taps = {pin: Sine(0.05, 90.0 * pin, 1.1, 0.0) for pin in (1, 2, 3, 4)}
    figures = measure.tap_figures(reference, taps)
    assert figures.phase_error_deg == pytest.approx(180.0)


def test_lag_sign():
    reference = Sine(0.05, 0.0, 1.1, 0.0)
    later = Sine(0.05, -10.0, 1.1, 0.0)
    assert measure.lag_deg(reference, later) == pytest.approx(10.0)
    assert measure.lag_deg(later, reference) == pytest.approx(350.0)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_pair_in_both_orders(worst_first):
    reference = Sine(0.05, 0.0, 1.1, 0.0)
    errors = [2.0, 0.5, -0.5, -2.0] if worst_first else [0.5, -0.5, -2.0, 2.0]
    lags = np.cumsum([90.0 + error for error in errors])
    taps = {pin: Sine(0.05, -float(lags[pin - 1]), 1.1, 0.0) for pin in (1, 2, 3, 4)}
    figures = measure.tap_figures(reference, taps)
    steps = [figures.steps_deg[pair] for pair in measure.TAP_PAIRS]
    assert figures.phase_error_deg == pytest.approx(max(abs(step - 90) for step in steps))
    assert figures.phase_error_deg >= 2.0 - 1e-9


@pytest.mark.parametrize("big_first", [True, False])
def test_worst_balance_in_both_orders(big_first):
    reference = Sine(0.05, 0.0, 1.1, 0.0)
    amplitudes = [0.06, 0.05, 0.05, 0.05] if big_first else [0.05, 0.05, 0.05, 0.06]
    taps = {pin: Sine(amplitudes[pin - 1], -90.0 * pin, 1.1, 0.0) for pin in (1, 2, 3, 4)}
    assert measure.tap_figures(reference, taps).balance_db == pytest.approx(20 * np.log10(1.2))


def test_tap4_error_either_side_of_a_turn():
    reference = Sine(0.05, 0.0, 1.1, 0.0)
    for lag, error in ((357.0, 3.0), (363.0, 3.0), (4.0, 4.0)):
        taps = {pin: Sine(0.05, -90.0 * pin, 1.1, 0.0) for pin in (1, 2, 3)}
        taps[4] = Sine(0.05, -lag, 1.1, 0.0)
        assert measure.tap_figures(reference, taps).tap4_error_deg == pytest.approx(error)


def test_taps_must_be_complete():
    reference = Sine(0.05, 0.0, 1.1, 0.0)
    with pytest.raises(MeasurementError):
        measure.tap_figures(reference, {1: reference, 2: reference, 3: reference})


# EDGES AND LOCK TIME

def test_lock_time_from_case():
    table = read_wrdata(CASES / "lock_edges.txt", ["time", "v(pd_n)", "v(ready)"])
    lock = measure.lock_time(table["time"], table["v(pd_n)"], table["v(ready)"], 1.8)
    assert lock == pytest.approx(3.0e-6, abs=2e-9)


def test_lock_time_with_swapped_edges_fails():
    table = read_wrdata(CASES / "lock_edges.txt")
    with pytest.raises(MeasurementError):
        # READY high before PD_N: the swapped trace has no READY edge after wake
        measure.lock_time(table["time"], table["v(ready)"], table["v(pd_n)"], 1.8)


def test_falling_crossing_is_not_rising():
    t = np.linspace(0, 1, 101)
    y = np.where(t < 0.5, 1.8, 0.0)
    with pytest.raises(MeasurementError):
        measure.crossing(t, y, 0.9, rising=True)
    assert measure.crossing(t, y, 0.9, rising=False) == pytest.approx(0.495, abs=0.006)


def test_power():
    t = np.linspace(0, 1e-6, 1001)
    current = np.full_like(t, 1e-3)
    assert measure.mean_power(t, [(1.8, current), (1.7, current / 2)], 0, 1e-6) == pytest.approx(2.65e-3)



def test_time_average_ignores_sample_density():
    # A 1 uA level under 7 uA of ripple, sampled ten times more densely on the
    # negative half-cycles, as the simulator does around fast edges.
    coarse = np.linspace(0, 1e-6, 2001)
    ripple = np.sin(2 * np.pi * 20e6 * coarse)
    dense = np.concatenate([np.linspace(a, b, 11)[1:-1] for a, b, r in zip(coarse[:-1], coarse[1:], ripple[:-1]) if r < 0])
    t = np.sort(np.concatenate([coarse, dense]))
    y = 1e-6 + 7e-6 * np.sin(2 * np.pi * 20e6 * t)
    assert abs(np.mean(y) - 1e-6) > 1e-6
    assert measure.time_average(t, y, 0, 1e-6) == pytest.approx(1e-6, abs=2e-8)


def test_time_average_window_outside():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        measure.time_average(t, t, 0.5e-6, 2e-6)


# BAD FILES

def test_missing_file():
    with pytest.raises(WaveformError, match="no such waveform file"):
        read_wrdata(CASES / "absent.txt")


def test_truncated_file():
    with pytest.raises(WaveformError, match="fields"):
        read_wrdata(CASES / "truncated.txt")


def test_garbled_file():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "garbled.txt")


def test_missing_column():
    with pytest.raises(WaveformError, match="no column"):
        read_wrdata(CASES / "lock_edges.txt", ["v(tap9)"])


def test_edges_count_a_pulse_train():
    t = np.linspace(0, 9.5e-6, 9501)
    pulses = np.where((t % 2e-6) < 1e-6, 0.0, 1.8)  # rising at 1, 3, 5, 7 and 9 us
    rises = measure.rising_edges(t, pulses, 0.9)
    falls = measure.falling_edges(t, pulses, 0.9)
    assert rises == pytest.approx([1e-6, 3e-6, 5e-6, 7e-6, 9e-6], abs=2e-9)
    assert falls == pytest.approx([2e-6, 4e-6, 6e-6, 8e-6], abs=2e-9)
    assert len(measure.rising_edges(t, pulses, 0.9, after=6e-6)) == 2


def test_edges_of_a_flat_line_are_none():
    t = np.linspace(0, 1e-6, 101)
    assert len(measure.rising_edges(t, np.full(101, 1.8), 0.9)) == 0
