"""Lock plot for the documentation: python3 -m uluquad.plots LOCK_TXT FREQ OUT_PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from uluquad.waveform import read_wrdata  # noqa: E402


def lock_plot(path, freq, out):
    table = read_wrdata(path)
    t = table["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=False)

    # WAKE-UP AND LOOP
    axes[0].plot(t, table["v(pd_n)"], label="PD_N", lw=0.8)
    axes[0].plot(t, table["v(xdut.preset)"], label="PRESET", lw=0.8)
    axes[0].plot(t, table["v(ready)"], label="READY", lw=0.8)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="center right")
    axes[1].plot(t, table["v(xdut.vctrl)"], lw=0.8, label="VCTRL")
    axes[1].plot(t, table["v(xdut.xcore.vpre)"], lw=0.8, ls="--", label="VPRE")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7, loc="lower right")

    # LAST CYCLES
    last = t > t[-1] - 2e6 / freq
    for name, label in (("v(xdut.xcore.t0)", "T0"), ("v(tap1)", "TAP1"), ("v(tap2)", "TAP2"),
                        ("v(tap3)", "TAP3"), ("v(tap4)", "TAP4")):
        axes[2].plot((t[last] - t[last][0]) * 1e3, table[name][last], lw=0.9, label=label)
    axes[2].set_xlabel("time in the last two cycles (ns)")
    axes[2].set_ylabel("V")
    axes[2].legend(fontsize=7, ncol=5, loc="upper center")

    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    lock_plot(sys.argv[1], float(sys.argv[2]), sys.argv[3])
