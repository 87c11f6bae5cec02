"""Writes the synthetic waveform cases used by the measurement tests.

Generated files: quadrature_20MHz.txt, lock_edges.txt. Rerun after changing a case:
    python3 tests/cases/make_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREQ = 20e6


def write(name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    with open(HERE / name, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in data:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def quadrature():
    # T0 at 50 mV; TAP k lags T0 by 90 k degrees plus a known error, with unequal amplitudes
    t = np.arange(0, 12 / FREQ, 1 / (FREQ * 40))
    omega = 2 * np.pi * FREQ
    columns = {"time": t, "v(t0)": 1.1 + 0.050 * np.cos(omega * t)}
    lags = {1: 91.0, 2: 179.0, 3: 272.5, 4: 358.0}
    amplitudes = {1: 0.050, 2: 0.048, 3: 0.052, 4: 0.050}
    for pin in (1, 2, 3, 4):
        columns[f"v(tap{pin})"] = 1.1 + amplitudes[pin] * np.cos(omega * t - np.radians(lags[pin]))
    write("quadrature_20MHz.txt", columns)


def lock_edges():
    # PD_N rises at 100 ns, READY at 3.1 us, 1.8 V logic with 100 ps edges
    t = np.linspace(0, 4e-6, 801)
    pd_n = np.clip((t - 100e-9) / 100e-12, 0, 1) * 1.8
    ready = np.clip((t - 3.1e-6) / 100e-12, 0, 1) * 1.8
    write("lock_edges.txt", {"time": t, "v(pd_n)": pd_n, "v(ready)": ready})


if __name__ == "__main__":
    quadrature()
    lock_edges()
