"""Checks the bench arguments of the Makefile before a simulation starts.

With --point it prints the --at arguments that hold a run to the corner's own
temperature (or TEMP) and supplies, so that one bench runs at one point even
where a row of the configuration names other supplies and temperatures.
"""

import argparse
import pathlib
import sys
import tomllib

CORNERS = ("tt", "ss", "ff")
FREQ_RANGE = (12e6, 30e6)
TEMP_RANGE = (-40.0, 85.0)
LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "uluquad.limits.toml"


def corner_point(corner, temp, limits=LIMITS):
    """The --at arguments of one corner, with temp in place of its own if given."""
    with open(limits, "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    c = corners[corner]
    t = temp if temp is not None else c["temp"]
    return f"--at temp={t:g} --at vdd={c['vdd']:g} --at vddd={c['params']['vddd']:g}"


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"{name}={text!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--freq", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", default="")
    parser.add_argument("--point", action="store_true")
    args = parser.parse_args(argv)

    freq = number(args.freq, "FREQ")
    if not FREQ_RANGE[0] <= freq <= FREQ_RANGE[1]:
        raise SystemExit(f"FREQ={args.freq} is outside the IF range of 12e6 to 30e6 Hz")
    if args.corner not in CORNERS:
        raise SystemExit(f"CORNER={args.corner!r} is not one of {', '.join(CORNERS)}")
    temp = None
    if args.temp.strip():
        temp = number(args.temp, "TEMP")
        if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
            raise SystemExit(f"TEMP={args.temp} is outside the range of -40 to 85 C")
    if args.point:
        print(corner_point(args.corner, temp))
    return 0


if __name__ == "__main__":
    sys.exit(main())
