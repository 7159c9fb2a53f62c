#!/usr/bin/env python3
"""CLK and GCLK pulses of the dlclkrp_1 RESET_B bench, found from the raw
vectors that the deck writes, as a cross-check of its measure lines."""

import argparse
import math
import os
import sys
from pathlib import Path

WAVES = "reset_mid_pulse_waves.txt"
COLUMNS = ("time", "v(clk)", "v(reset_b)", "v(gclk)")


class WaveError(Exception):
    pass


def read_waves(path):
    """Columns of the wrdata file by name, each a list of floats."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: cannot be read ({error.strerror})")
    if not lines:
        raise WaveError(f"{path}: empty")

    header = lines[0].split()
    for name in COLUMNS:
        if name not in header:
            raise WaveError(f"{path}:1: no column {name} in '{lines[0].strip()}'")
    columns = {name: [] for name in header}

    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveError(f"{path}:{line_number}: {len(fields)} fields where the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{line_number}: cannot read '{line.strip()}'")
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}:{line_number}: value not finite")
        for name, value in zip(header, row):
            columns[name].append(value)

    time = columns["time"]
    if len(time) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not increase")
    return columns


def crossings(time, voltage, level):
    """Rising and falling crossing times of level, linear between time points."""
    rises, falls = [], []
    for index in range(1, len(time)):
        before, after = voltage[index - 1], voltage[index]
        if before < level <= after or before > level >= after:
            fraction = (level - before) / (after - before)
            moment = time[index - 1] + fraction * (time[index] - time[index - 1])
            (rises if after > before else falls).append(moment)
    return rises, falls


def pairs(rises, falls):
    """High pulses as (rise, fall); a fall before the first rise and a rise left open are dropped."""
    pulses = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            pulses.append((rise, later[0]))
    return pulses


def pulses(path, vdd):
    """One dict for every CLK pulse, in time order."""
    waves = read_waves(path)
    time = waves["time"]
    half = vdd / 2

    clk = pairs(*crossings(time, waves["v(clk)"], half))
    gclk = pairs(*crossings(time, waves["v(gclk)"], half))
    _, reset_falls = crossings(time, waves["v(reset_b)"], half)
    if not clk:
        raise WaveError(f"{path}: no CLK pulse crosses {half:g} V")

    rows = []
    for rise, fall in clk:
        inside = [pulse for pulse in gclk if rise <= pulse[0] < fall]
        if len(inside) > 1:
            raise WaveError(f"{path}: {len(inside)} GCLK pulses start in the CLK pulse at {rise * 1e9:.3f} ns")
        rows.append({
            "rise": rise,
            "clk_width": fall - rise,
            "gclk_width": inside[0][1] - inside[0][0] if inside else None,
            "asserted": any(rise <= moment < fall for moment in reset_falls),
        })

    claimed = sum(row["gclk_width"] is not None for row in rows)
    if claimed != len(gclk):
        raise WaveError(f"{path}: {len(gclk) - claimed} GCLK pulses start outside every CLK pulse")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", help=f"wrdata file of the run (default: $SIGNOFF_DIR/{WAVES})")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        waves = arguments.waves
        if waves is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise WaveError("SIGNOFF_DIR is not set and no --waves was given")
            waves = Path(os.environ["SIGNOFF_DIR"]) / WAVES
        vdd = arguments.vdd
        if vdd is None:
            try:
                vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError):
                raise WaveError("SIGNOFF_VDD is not a voltage and no --vdd was given")
        rows = pulses(waves, vdd)
    except WaveError as error:
        print(f"pulse_crossings: {error}", file=sys.stderr)
        return 1

    print("pulse rise_ns clk_width_ps gclk_width_ps reset_b_falls")
    for number, row in enumerate(rows, 1):
        gclk = "gated" if row["gclk_width"] is None else f"{row['gclk_width'] * 1e12:.3f}"
        asserted = "yes" if row["asserted"] else "no"
        print(f"{number} {row['rise'] * 1e9:.4f} {row['clk_width'] * 1e12:.3f} {gclk} {asserted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
