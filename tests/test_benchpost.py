import numpy as np
import pytest

from uluquad import benchpost

FREQ = 20e6


def acquisition(correction, first_error_deg, cycles=20):
    # tap 4 against T0 with an error that shrinks by the given share each cycle
    t = np.arange(0, cycles / FREQ, 1 / (FREQ * 200))
    cycle = np.floor(t * FREQ)
    error = first_error_deg * (1 - correction) ** cycle
    omega = 2 * np.pi * FREQ
    return {
        "time": t,
        benchpost.REFERENCE: 1.1 + 0.05 * np.cos(omega * t),
        "v(tap4)": 1.1 + 0.05 * np.cos(omega * t - np.radians(error)),
    }


@pytest.mark.parametrize("correction", [0.25, 0.6])
def test_correction_per_cycle(correction):
    table = acquisition(correction, 90.0)
    measured = benchpost.correction_per_cycle(table, FREQ, 0.0, table["time"][-1])
    assert measured == pytest.approx(correction, abs=0.01)


def test_correction_sign_of_error_does_not_matter():
    table = acquisition(0.3, -120.0)
    assert benchpost.correction_per_cycle(table, FREQ, 0.0, table["time"][-1]) == pytest.approx(0.3, abs=0.01)


def test_correction_needs_an_error_to_measure():
    table = acquisition(0.3, 2.0)
    assert benchpost.correction_per_cycle(table, FREQ, 0.0, table["time"][-1]) is None


# READY WHILE POWERED DOWN

def powerdown_trace(glitch_at):
    t = np.linspace(0, 1e-6, 1001)
    vddd = np.clip(t / 0.2e-6, 0, 1) * 1.8
    pd_n = np.where(t > 0.5e-6, 1.8, 0.0)
    ready = np.where(np.abs(t - glitch_at) < 2e-9, 0.4, 0.001 * vddd)
    return {"time": t, "v(vddd)": vddd, "v(pd_n)": pd_n, "v(ready)": ready}


@pytest.mark.parametrize("glitch_at, percent", [(0.1e-6, 0.4 / 0.9 * 100), (0.4e-6, 0.4 / 1.8 * 100)])
def test_ready_glitch_in_powerdown_is_seen(glitch_at, percent):
    assert benchpost.ready_in_powerdown(powerdown_trace(glitch_at), 1.8) == pytest.approx(percent, rel=0.03)


def test_ready_after_wake_is_not_counted():
    assert benchpost.ready_in_powerdown(powerdown_trace(0.8e-6), 1.8) == pytest.approx(0.1, rel=0.02)


def test_ready_needs_a_powerdown_window():
    table = powerdown_trace(0.8e-6)
    table["v(pd_n)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(SystemExit, match="PD_N low"):
        benchpost.ready_in_powerdown(table, 1.8)


def test_ready_that_stays_high_after_pd_n_falls_is_seen():
    table = powerdown_trace(0.8e-6)
    t = table["time"]
    table["v(pd_n)"] = np.where((t > 0.3e-6) & (t < 0.6e-6), 1.8, 0.0)
    table["v(ready)"] = np.where((t > 0.3e-6) & (t < 0.65e-6), 1.8, 0.0)
    assert benchpost.ready_in_powerdown(table, 1.8) == pytest.approx(100.0)


# ATTEMPT AT READY

def sequencer_trace(release_times, up_from=None, down_from=None):
    t = np.linspace(0, 40e-6, 40001)
    preset = np.where(t < 1e-6, 1.8, 0.0)
    for release in release_times[1:]:
        preset = np.where((t > release - 1.2e-6) & (t < release), 1.8, preset)
    preset = np.where(t < release_times[0], 1.8, preset)
    up = np.where(t > up_from, 1.8, 0.0) if up_from is not None else np.zeros_like(t)
    down = np.where(t > down_from, 1.8, 0.0) if down_from is not None else np.zeros_like(t)
    return {"time": t, "v(xdut.preset)": preset, "v(xdut.lag_up)": up, "v(xdut.lag_down)": down}


def test_second_attempt_with_the_lower_lag_preset():
    table = sequencer_trace([2e-6, 30e-6], down_from=28.8e-6)
    releases, select = benchpost.attempts_before(table, 1.8, 0.5e-6, 33e-6)
    assert len(releases) == 2
    assert releases[-1] == pytest.approx(30e-6, abs=2e-9)
    assert select == 1


def test_release_after_ready_is_not_counted():
    table = sequencer_trace([2e-6, 30e-6])
    releases, select = benchpost.attempts_before(table, 1.8, 0.5e-6, 5e-6)
    assert len(releases) == 1
    assert select == 0


def test_third_attempt_with_the_higher_lag_preset():
    table = sequencer_trace([2e-6, 14e-6, 26e-6], up_from=24.8e-6)
    releases, select = benchpost.attempts_before(table, 1.8, 0.5e-6, 29e-6)
    assert len(releases) == 3
    assert select == 2


def test_ready_before_any_release_fails():
    table = sequencer_trace([10e-6])
    with pytest.raises(SystemExit, match="no PRESET release"):
        benchpost.attempts_before(table, 1.8, 0.5e-6, 5e-6)


def test_both_selects_high_fails():
    table = sequencer_trace([2e-6, 30e-6], up_from=28.8e-6, down_from=28.8e-6)
    with pytest.raises(SystemExit, match="both preset selects"):
        benchpost.attempts_before(table, 1.8, 0.5e-6, 33e-6)


# READY OVER THE MEASURED CYCLES

def ready_trace(drop_at):
    t = np.linspace(0, 2e-6, 2001)
    ready = np.where((t > 0.5e-6) & (np.abs(t - drop_at) > 5e-9), 1.8, 0.0)
    return {"time": t, "v(ready)": ready}


def test_ready_held_over_the_cycles_passes():
    benchpost.held_ready(ready_trace(1.9e-6), 1.8, 1.0e-6, 1.4e-6)


@pytest.mark.parametrize("drop_at", [1.0e-6, 1.2e-6, 1.4e-6])
def test_ready_drop_inside_the_cycles_fails(drop_at):
    with pytest.raises(SystemExit, match="READY fell"):
        benchpost.held_ready(ready_trace(drop_at), 1.8, 1.0e-6, 1.4e-6)
