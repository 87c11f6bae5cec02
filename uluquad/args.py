"""Checks the bench arguments of the Makefile before a simulation starts."""

import argparse
import sys

CORNERS = ("tt", "ss", "ff")
FREQ_RANGE = (12e6, 30e6)
TEMP_RANGE = (-40.0, 85.0)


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
    args = parser.parse_args(argv)

    freq = number(args.freq, "FREQ")
    if not FREQ_RANGE[0] <= freq <= FREQ_RANGE[1]:
        raise SystemExit(f"FREQ={args.freq} is outside the IF range of 12e6 to 30e6 Hz")
    if args.corner not in CORNERS:
        raise SystemExit(f"CORNER={args.corner!r} is not one of {', '.join(CORNERS)}")
    if args.temp.strip():
        temp = number(args.temp, "TEMP")
        if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
            raise SystemExit(f"TEMP={args.temp} is outside the range of -40 to 85 C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
