#!/usr/bin/env python3
"""GCLK pulse share and gated-cycle excursion of the dlclkrp_1 RESET_B bench,
from the measure lines of one run's ngspice log."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ASSERTED = ("early", "middle", "late")
RESUMED = "resumed"
PULSES = ASSERTED + (RESUMED,)

MEASURE = re.compile(r"([a-z][a-z0-9_]*)\s*=\s*(\S+)(?:\s+(?:targ|trig|at)=\s*\S+)*")
FAILED = re.compile(r"\s*\.meas\S*\s+\S+\s+([a-z][a-z0-9_]*)\s.*\bfailed!")


class BenchError(Exception):
    pass


def needed():
    names = []
    for pulse in PULSES:
        names += [f"clk_width_{pulse}", f"gclk_width_{pulse}", f"gclk_delay_{pulse}"]
    for pulse in ASSERTED:
        names += [f"gated_max_{pulse}", f"gated_min_{pulse}"]
    return names


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_measures(log, names):
    """Values of the named measures; every one must be printed, readable and the same each time."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{log}: cannot be read ({error.strerror})")

    values = {}
    for line_number, line in enumerate(lines, 1):
        failed = FAILED.match(line.lower())
        if failed and failed.group(1) in names:
            raise BenchError(f"{log}:{line_number}: measure {failed.group(1)} failed")

        words = line.split()
        if not words or words[0].lower() not in names:
            continue
        name = words[0].lower()
        found = MEASURE.fullmatch(line.strip().lower())
        value = number(found.group(2)) if found else None
        if value is None:
            raise BenchError(f"{log}:{line_number}: cannot read measure {name} in '{line.strip()}'")
        if name in values and values[name] != value:
            raise BenchError(f"{log}:{line_number}: measure {name} printed again as {value:g} after {values[name]:g}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{log}: measure {missing[0]} not printed" + (f" (nor {len(missing) - 1} more)" if len(missing) > 1 else ""))
    return values


def pulse_ratio(values, pulse):
    clk = values[f"clk_width_{pulse}"]
    gclk = values[f"gclk_width_{pulse}"]
    delay = values[f"gclk_delay_{pulse}"]
    if clk <= 0:
        raise BenchError(f"clk_width_{pulse} is {clk:g} s, not a pulse")
    if gclk < 0:
        raise BenchError(f"gclk_width_{pulse} is {gclk:g} s, not a pulse")

    # a runt under 50% leaves the width measure on a later GCLK pulse, which
    # is caught because that pulse does not start inside this CLK pulse
    if not 0 <= delay < clk:
        raise BenchError(f"gclk_delay_{pulse} is {delay:g} s against a CLK pulse of {clk:g} s: "
                         f"the GCLK pulse measured is not this CLK pulse's")
    return gclk / clk


def figures(values, vdd):
    shares = [pulse_ratio(values, pulse) for pulse in ASSERTED]
    pulse_ratio(values, RESUMED)

    excursions = []
    for pulse in ASSERTED:
        excursions += [abs(values[f"gated_max_{pulse}"]), abs(values[f"gated_min_{pulse}"])]
    return min(shares), max(excursions) / vdd


def supply(text):
    if text is None:
        raise BenchError("SIGNOFF_VDD is not set and no --vdd was given")
    value = number(text)
    if value is None or value <= 0:
        raise BenchError(f"supply '{text}' is not a voltage")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="ngspice log of the run (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        log = arguments.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise BenchError("SIGNOFF_DIR is not set and no --log was given")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        vdd = supply(arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD"))
        values = read_measures(log, needed())
        try:
            pulse_share, gated_share = figures(values, vdd)
        except BenchError as error:
            raise BenchError(f"{log}: {error}")
    except BenchError as error:
        print(f"pulse_share: {error}", file=sys.stderr)
        return 1

    print(f"pulse_share = {pulse_share:.6f}")
    print(f"gated_share = {gated_share:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
