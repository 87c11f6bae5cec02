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
    with pytest.raises(SystemExit, match="no acquisition cycle"):
        benchpost.correction_per_cycle(table, FREQ, 0.0, table["time"][-1])
