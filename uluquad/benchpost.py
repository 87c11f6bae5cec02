"""Figures of the transient benches, printed as `name = value` lines."""

import os
import sys
from pathlib import Path

import numpy as np

from uluquad import measure
from uluquad.waveform import read_wrdata

TAPS = ("v(tap1)", "v(tap2)", "v(tap3)", "v(tap4)")
REFERENCE = "v(xdut.xcore.t0)"
CYCLES = 8


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"benchpost: {name} is not set")
    return float(value)


def emit(name, value, unit_scale=1.0):
    value = float(value) * unit_scale
    if not np.isfinite(value):
        raise SystemExit(f"benchpost: {name} is not finite")
    print(f"{name} = {value:.6g}")


def tap_fits(table, freq, start, stop, drift=1):
    t = table["time"]
    reference = measure.fit_sine(t, table[REFERENCE], freq, start, stop, drift)
    taps = {pin: measure.fit_sine(t, table[TAPS[pin - 1]], freq, start, stop, drift) for pin in (1, 2, 3, 4)}
    return reference, taps


def release_lag(table, freq, vddd, after):
    """Chain lag at PRESET release, counted without the four inversions (0 to 720 degrees)."""
    t = table["time"]
    release = measure.crossing(t, table["v(xdut.preset)"], vddd / 2, rising=False, after=after)
    # one cycle, because the DC levels still settle while VCTRL is preset
    reference, taps = tap_fits(table, freq, release - 1 / freq, release, drift=2)
    chain = [reference, taps[3], taps[2], taps[1], taps[4]]  # T0 T1 T2 T3 T4
    stages = [(measure.lag_deg(a, b) - 180.0) % 360.0 for a, b in zip(chain, chain[1:])]
    held = np.interp(release, t, table["v(xdut.xcore.vpre)"] - table["v(xdut.vctrl)"])
    return sum(stages), held


def correction_per_cycle(table, freq, start, stop):
    """Share of the phase error that the loop removes each cycle while it acquires.

    None when the loop starts within 10 degrees of lock, where there is no
    acquisition to measure.
    """
    t = table["time"]
    errors = []
    for cycle in range(int((stop - start) * freq) - 1):
        begin = start + cycle / freq
        reference = measure.fit_sine(t, table[REFERENCE], freq, begin, begin + 1 / freq, drift=2)
        back = measure.fit_sine(t, table["v(tap4)"], freq, begin, begin + 1 / freq, drift=2)
        errors.append(measure.wrap180(measure.lag_deg(reference, back)))
    ratios = [later / now for now, later in zip(errors, errors[1:]) if abs(now) > 10.0]
    if not ratios:
        return None
    return 1.0 - float(np.median(ratios))


def ready_in_powerdown(table, vddd, settle=1e-9):
    """Highest READY level while PD_N is low, in percent of VDDD at that instant.

    Samples with VDDD under a tenth of its final value are left out, because no
    gate switches there and the ratio means nothing, and so is the first
    nanosecond after PD_N falls, which the two output gates need.
    """
    t = table["time"]
    supply = table["v(vddd)"]
    low = table["v(pd_n)"] < 0.1 * vddd
    starts = np.nonzero(low & ~np.concatenate(([False], low[:-1])))[0]
    begun = np.full(len(t), np.inf)
    begun[starts] = t[starts]
    begun = np.maximum.accumulate(np.where(np.isinf(begun), -np.inf, begun))
    counted = low & (supply > 0.1 * vddd) & (t - begun >= settle)
    if counted.sum() < 3:
        raise SystemExit("benchpost: too few samples with PD_N low")
    return float(np.max(100 * table["v(ready)"][counted] / supply[counted]))


def held_ready(table, vddd, start, stop):
    """Fail where READY drops inside the cycles that the tap figures come from."""
    t = table["time"]
    inside = (t >= start) & (t <= stop)
    if np.any(table["v(ready)"][inside] < vddd / 2):
        raise SystemExit(f"benchpost: READY fell between {start * 1e6:.3f} and {stop * 1e6:.3f} us")


def emit_taps(figures, taps):
    for pin in (1, 2, 3, 4):
        emit(f"tap{pin}_lag_deg", figures.lags_deg[pin])
        emit(f"tap{pin}_mv", taps[pin].amplitude, 1e3)
    emit("tap4_error_deg", figures.tap4_error_deg)
    emit("phase_error_deg", figures.phase_error_deg)
    emit("balance_db", figures.balance_db)


def corner():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return folder, environment("SIGNOFF_FREQ"), environment("SIGNOFF_VDD"), environment("SIGNOFF_VDDD")


def supply_power(table, vdd, vddd, start, stop):
    t = table["time"]
    return measure.mean_power(t, [(vdd, -table["i(vdda)"]), (vddd, -table["i(vddd)"])], start, stop)


def lock(name="lock"):
    folder, freq, vdd, vddd = corner()
    table = read_wrdata(folder / f"{name}.txt", ["time", "v(vddd)", "v(pd_n)", "v(ready)", REFERENCE, *TAPS])
    t = table["time"]

    wake = measure.crossing(t, table["v(pd_n)"], vddd / 2, rising=True)
    lag, held = release_lag(table, freq, vddd, wake)
    ready = measure.crossing(t, table["v(ready)"], vddd / 2, rising=True, after=wake)
    start = t[-1] - CYCLES / freq
    if start < ready:
        raise SystemExit(f"benchpost: READY at {ready * 1e6:.3f} us leaves under {CYCLES} cycles")
    held_ready(table, vddd, start, t[-1])
    reference, taps = tap_fits(table, freq, start, t[-1])
    figures = measure.tap_figures(reference, taps)

    release = measure.crossing(t, table["v(xdut.preset)"], vddd / 2, rising=False, after=wake)

    emit("lock_us", ready - wake, 1e6)
    emit("release_lag_deg", lag)
    correction = correction_per_cycle(table, freq, release, ready)
    if correction is None:
        print("benchpost: correction_per_cycle not measured, the loop was released within 10 degrees of lock", file=sys.stderr)
    else:
        emit("correction_per_cycle", correction)
    emit("release_vpre_error_mv", held, 1e3)
    emit_taps(figures, taps)
    emit("t0_drift_mv", abs(reference.drift), 1e3)
    emit("ready_pd_pct", ready_in_powerdown(table, vddd))
    emit("power_mw", supply_power(table, vdd, vddd, start, t[-1]), 1e3)


def wake():
    folder, freq, vdd, vddd = corner()
    table = read_wrdata(folder / "wake.txt", ["time", "v(vddd)", "v(pd_n)", "v(ready)", REFERENCE, *TAPS])
    t = table["time"]

    first = measure.crossing(t, table["v(pd_n)"], vddd / 2, rising=True)
    sleep = measure.crossing(t, table["v(pd_n)"], vddd / 2, rising=False, after=first)
    if measure.crossing(t, table["v(ready)"], vddd / 2, rising=True, after=first) > sleep:
        raise SystemExit("benchpost: no lock before power-down")
    wake_edge = measure.crossing(t, table["v(pd_n)"], vddd / 2, rising=True, after=sleep)
    # The last microsecond of power-down, ending before the PD_N edge starts to
    # move, since the wake-up current would otherwise leak into the average.
    stop = wake_edge - 1e-9
    start = stop - 1e-6
    if start < sleep + 1e-6:
        raise SystemExit("benchpost: power-down too short for a settled current")
    current = measure.time_average(t, -(table["i(vdda)"] + table["i(vddd)"]), start, stop)
    lag, held = release_lag(table, freq, vddd, wake_edge)
    ready = measure.crossing(t, table["v(ready)"], vddd / 2, rising=True, after=wake_edge)
    if ready + CYCLES / freq > t[-1]:
        raise SystemExit(f"benchpost: READY {1e6 * (ready - wake_edge):.3f} us after wake leaves under {CYCLES} cycles")
    held_ready(table, vddd, ready, ready + CYCLES / freq)
    reference, taps = tap_fits(table, freq, ready, ready + CYCLES / freq)
    figures = measure.tap_figures(reference, taps)

    emit("ipd_ua", current, 1e6)
    emit("ready_pd_pct", ready_in_powerdown(table, vddd))
    emit("ready_us", ready - wake_edge, 1e6)
    emit("release_lag_deg", lag)
    emit("release_vpre_error_mv", held, 1e3)
    emit("tap4_error_deg", figures.tap4_error_deg)
    emit("phase_error_deg", figures.phase_error_deg)


def kick():
    lock("kick")


def last_cycles(table, freq, ready):
    """Tap figures over the last CYCLES cycles, which must all follow READY."""
    t = table["time"]
    start = t[-1] - CYCLES / freq
    if start < ready:
        raise SystemExit(f"benchpost: READY at {ready * 1e6:.3f} us leaves under {CYCLES} cycles")
    reference, taps = tap_fits(table, freq, start, t[-1])
    return measure.tap_figures(reference, taps), taps


def ramp():
    folder, freq, vdd, vddd = corner()
    table = read_wrdata(folder / "ramp.txt", ["time", "v(vddd)", "v(ready)", REFERENCE, *TAPS])
    t = table["time"]

    supplied = measure.crossing(t, table["v(vddd)"], 0.99 * vddd, rising=True)
    lag, held = release_lag(table, freq, vddd, 0.0)
    ready = measure.crossing(t, table["v(ready)"], vddd / 2, rising=True)
    figures, taps = last_cycles(table, freq, ready)

    emit("ready_after_ramp_us", ready - supplied, 1e6)
    emit("ready_rises", len(measure.rising_edges(t, table["v(ready)"], vddd / 2)))
    emit("release_lag_deg", lag)
    emit_taps(figures, taps)


def dip():
    folder, freq, vdd, vddd = corner()
    table = read_wrdata(folder / "dip.txt", ["time", "v(vdda)", "v(ready)", REFERENCE, *TAPS])
    t = table["time"]

    middle = (vdd + float(np.min(table["v(vdda)"][t > 1e-6]))) / 2
    start = measure.crossing(t, table["v(vdda)"], middle, rising=False, after=1e-6)
    end = measure.crossing(t, table["v(vdda)"], middle, rising=True, after=start)
    if measure.crossing(t, table["v(ready)"], vddd / 2, rising=True) > start:
        raise SystemExit("benchpost: no lock before the dip")
    fall = measure.crossing(t, table["v(ready)"], vddd / 2, rising=False, after=start)
    rise = measure.crossing(t, table["v(ready)"], vddd / 2, rising=True, after=fall)
    figures, taps = last_cycles(table, freq, rise)

    emit("ready_fall_ns", fall - start, 1e9)
    emit("ready_back_us", rise - end, 1e6)
    emit("ready_rises", len(measure.rising_edges(t, table["v(ready)"], vddd / 2, after=start)))
    emit("ready_falls", len(measure.falling_edges(t, table["v(ready)"], vddd / 2, after=start)))
    emit_taps(figures, taps)


def ifgap():
    folder, freq, vdd, vddd = corner()
    table = read_wrdata(folder / "ifgap.txt", ["time", "v(gap)", "v(ready)", REFERENCE, *TAPS])
    t = table["time"]

    lost = measure.crossing(t, table["v(gap)"], 0.5, rising=True)
    back = measure.crossing(t, table["v(gap)"], 0.5, rising=False, after=lost)
    if measure.crossing(t, table["v(ready)"], vddd / 2, rising=True) > lost:
        raise SystemExit("benchpost: no lock before the IF was stopped")
    fall = measure.crossing(t, table["v(ready)"], vddd / 2, rising=False, after=lost)
    relock = measure.crossing(t, table["v(ready)"], vddd / 2, rising=True, after=fall)
    if relock < back:
        raise SystemExit("benchpost: READY rose again while the IF was stopped")
    figures, taps = last_cycles(table, freq, relock)

    emit("ready_fall_ns", fall - lost, 1e9)
    emit("relock_us", relock - back, 1e6)
    emit_taps(figures, taps)


def attempts_before(table, vddd, wake, ready):
    """PRESET releases from wake to READY, and the sequencer's preset select at READY.

    The select is 0 for the nominal preset, 1 for the lower-lag and 2 for the
    higher-lag one.
    """
    t = table["time"]
    releases = measure.falling_edges(t, table["v(xdut.preset)"], vddd / 2, after=wake)
    releases = releases[releases < ready]
    if len(releases) == 0:
        raise SystemExit("benchpost: READY rose with no PRESET release before it")
    up = np.interp(ready, t, table["v(xdut.lag_up)"]) > vddd / 2
    down = np.interp(ready, t, table["v(xdut.lag_down)"]) > vddd / 2
    if up and down:
        raise SystemExit("benchpost: both preset selects high at READY")
    return releases, 2 if up else 1 if down else 0


def retry():
    folder, freq, vdd, vddd = corner()
    columns = ["time", "v(vddd)", "v(pd_n)", "v(ready)", "v(xdut.preset)", "v(xdut.lag_up)", "v(xdut.lag_down)", REFERENCE, *TAPS]
    table = read_wrdata(folder / "retry.txt", columns)
    t = table["time"]

    wake = measure.crossing(t, table["v(pd_n)"], vddd / 2, rising=True)
    ready = measure.crossing(t, table["v(ready)"], vddd / 2, rising=True, after=wake)
    releases, select = attempts_before(table, vddd, wake, ready)
    first_lag, _ = release_lag(table, freq, vddd, wake)
    last_lag, held = release_lag(table, freq, vddd, releases[-1] - 0.5 / freq)
    figures, taps = last_cycles(table, freq, ready)

    emit("ready_attempt", len(releases))
    emit("ready_select", select)
    emit("lock_us", ready - wake, 1e6)
    emit("retry_lock_us", ready - releases[-1], 1e6)
    emit("first_release_lag_deg", first_lag)
    emit("release_lag_deg", last_lag)
    emit("release_vpre_error_mv", held, 1e3)
    emit_taps(figures, taps)


def wakeup():
    """Wake time and chain lag at release of one mismatch sample.

    A sample that never raises READY reads as the run's stop time, so that it
    counts against the wake-up row rather than dropping out of the spread.
    """
    folder, freq, vdd, vddd = corner()
    columns = ["time", "v(vddd)", "v(pd_n)", "v(ready)", "v(xdut.preset)", "v(xdut.vctrl)", "v(xdut.xcore.vpre)", REFERENCE, *TAPS]
    table = read_wrdata(folder / "lock.txt", columns)
    t = table["time"]

    wake = measure.crossing(t, table["v(pd_n)"], vddd / 2, rising=True)
    try:
        ready = measure.crossing(t, table["v(ready)"], vddd / 2, rising=True, after=wake)
    except measure.MeasurementError:
        ready = t[-1]
    releases = measure.falling_edges(t, table["v(xdut.preset)"], vddd / 2, after=wake)

    emit("wake_us", ready - wake, 1e6)
    emit("releases", len(releases[releases <= ready]))
    if len(releases):
        lag, _ = release_lag(table, freq, vddd, wake)
        emit("release_lag_deg", lag)
    else:
        print("benchpost: PRESET was never released", file=sys.stderr)


def mc():
    folder, freq, vdd, vddd = corner()
    table = read_wrdata(folder / "mc.txt", ["time", "v(xcore.t0)", *TAPS, "v(lock_err)", "v(ref_clk)"])
    t = table["time"]
    start = t[-1] - CYCLES / freq
    reference = measure.fit_sine(t, table["v(xcore.t0)"], freq, start)
    taps = {pin: measure.fit_sine(t, table[TAPS[pin - 1]], freq, start) for pin in (1, 2, 3, 4)}
    figures = measure.tap_figures(reference, taps)

    # LOCK_ERR as the sequencer samples it, on falling REF edges
    edges = measure.falling_edges(t, table["v(ref_clk)"], vddd / 2, after=start)
    if len(edges) < CYCLES - 1:
        raise SystemExit(f"benchpost: {len(edges)} REF edges in the last {CYCLES} cycles")
    errors = int(np.sum(np.interp(edges, t, table["v(lock_err)"]) > vddd / 2))

    emit_taps(figures, taps)
    emit("lock_err_cycles", errors)


def main(argv):
    benches = {"lock": lock, "wake": wake, "mc": mc, "kick": kick, "ramp": ramp, "ifgap": ifgap, "retry": retry, "wakeup": wakeup, "dip": dip}
    if len(argv) != 2 or argv[1] not in benches:
        raise SystemExit("usage: python3 -m uluquad.benchpost " + "|".join(benches))
    benches[argv[1]]()


if __name__ == "__main__":
    main(sys.argv)
