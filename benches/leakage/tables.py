#!/usr/bin/env python3
"""Writes doc/leakage/tables.rst, the tables of doc/leakage.rst, from the raw tables of the leakage study, or a\npicture of the cells' means beside their partners'."""

import argparse
import csv
import math
import sys
from pathlib import Path

NETLISTS = ("on", "off", "signoff")
STUDY_CORNER = "tt_100C_1v80"
DIFFERENCE = 0.01


class TableError(Exception):
    pass


def read_table(path, columns):
    """Rows of a raw table as dictionaries, after its writer's comment line and its header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    if not lines or not lines[0].startswith("#"):
        raise TableError(f"{path}: no comment line naming its writer")
    rows = list(csv.DictReader(lines[1:]))
    header = next(csv.reader(lines[1:2]), [])
    missing = [column for column in columns if column not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise TableError(f"{path}: no rows")
    for number, row in enumerate(rows, start=3):
        if None in row or any(row[column] is None for column in columns):
            raise TableError(f"{path}:{number}: a row of another width")
    return rows


def number(path, row, column):
    try:
        value = float(row[column])
    except ValueError as error:
        raise TableError(f"{path}: {column} '{row[column]}' of {row.get('cell', '?')} is no number") from error
    if not math.isfinite(value):
        raise TableError(f"{path}: {column} of {row.get('cell', '?')} is {value}")
    return value


def figure(value):
    """Three significant digits, without an exponent."""
    if value == 0:
        return "0"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in row[1:])
    return "\n".join(lines) + "\n"


def order_of_cells(cells):
    """Each library cell followed by its partner, then the kit cells that partner none."""
    partners = {row["cell"]: row["partner"] for row in cells}
    order = []
    for row in cells:
        if row["partner"]:
            order.append(row["cell"])
            if partners[row["cell"]] and partners[row["cell"]] not in order:
                order.append(partners[row["cell"]])
    order.extend(row["cell"] for row in cells if row["cell"] not in order)
    return order


def leakage_tables(summary_path, summary, order):
    by_key = {}
    for row in summary:
        key = (row["cell"], row["corner"], row["netlist"])
        if key in by_key:
            raise TableError(f"{summary_path}: {' '.join(key)} twice")
        by_key[key] = row
    corners = list(dict.fromkeys(row["corner"] for row in summary))

    text = []
    for corner in corners:
        rows = []
        for cell in order:
            entries = []
            for netlist in NETLISTS:
                if (cell, corner, netlist) not in by_key:
                    raise TableError(f"{summary_path}: no row for {cell} at {corner} on the {netlist} netlist")
                entries.append(by_key[(cell, corner, netlist)])
            on = entries[0]
            ratios = [figure(number(summary_path, entry, "ratio")) if entry["ratio"] else "" for entry in entries]
            rows.append([cell] + [figure(number(summary_path, entry, "mean_pW")) for entry in entries]
                        + [figure(number(summary_path, on, "worst_pW")), f"``{on['worst_state']}``"] + ratios)
        text.append(list_table(f"Sleep leakage at {corner} (pW)",
                               ["Cell", "Mean, on", "Mean, off", "Mean, signoff", "Worst, on", "Worst state, on",
                                "Ratio, on", "Ratio, off", "Ratio, signoff"], rows))
    return text


def differences(summary_path, summary, states_path, states):
    """Cells whose mean on the extresist-on netlist lies more than 1% from the extresist-off one."""
    means = {(row["cell"], row["corner"], row["netlist"]): number(summary_path, row, "mean_pW") for row in summary}
    imbalance = {}
    for row in states:
        if row["netlist"] == "on":
            key = (row["cell"], row["corner"])
            imbalance[key] = max(imbalance.get(key, 0.0), abs(number(states_path, row, "imbalance_pA")))
    rows = []
    for (cell, corner, netlist), on in means.items():
        if netlist != "on":
            continue
        off = means.get((cell, corner, "off"))
        if off is None:
            raise TableError(f"{summary_path}: no row for {cell} at {corner} on the off netlist")
        if off <= 0:
            raise TableError(f"{summary_path}: {cell} at {corner} has a mean of {off} pW on the off netlist")
        if abs(on - off) > DIFFERENCE * off:
            rows.append([cell, corner, figure(on), figure(off), f"{100 * (on - off) / off:+.1f}",
                         figure(imbalance.get((cell, corner), 0.0))])
    return rows


def generate(folder):
    folder = Path(folder)
    summary_path, states_path = folder / "summary.csv", folder / "states.csv"
    summary = read_table(summary_path, ["cell", "corner", "netlist", "mean_pW", "worst_pW", "worst_state", "ratio"])
    states = read_table(states_path, ["cell", "corner", "netlist", "when", "leakage_pW", "imbalance_pA"])
    cells = read_table(folder / "cells.csv", ["cell", "devices", "junction_area_um2", "partner"])
    holds = read_table(folder / "holds.csv", ["cell", "corner", "hold_pW", "operating_point_pW",
                                              "difference_percent"])
    devices = read_table(folder / "devices.csv", ["cell", "corner", "when", "supply_pA", "rank", "device", "model",
                                                  "region", "channel_pA", "drain_bulk_pA", "share_percent"])
    rejection_path = folder / "rejection.csv"
    rejection = {row["cell"]: row for row in read_table(rejection_path, ["cell", "devices", "zeroed_devices"])}

    order = order_of_cells(cells)
    parts = ["Generated file, written by benches/leakage/tables.py from the raw tables in doc/leakage/.\n"]
    parts.extend(leakage_tables(summary_path, summary, order))

    cell_rows = []
    for row in sorted(cells, key=lambda row: order.index(row["cell"])):
        if row["cell"] not in rejection:
            raise TableError(f"{rejection_path}: no row for {row['cell']}")
        zeroed = rejection[row["cell"]]
        cell_rows.append([row["cell"], row["devices"], figure(number(folder / "cells.csv", row, "junction_area_um2")),
                          f"{zeroed['zeroed_devices']} of {zeroed['devices']}", row["partner"]])
    parts.append(list_table("Devices, junction area and the raw extresist-on netlist", ["Cell", "Devices",
                            "Junction area, AD + AS (um2)", "Devices with a zero area, raw on netlist", "Partner"],
                            cell_rows))

    hold_rows = [[row["cell"], row["corner"], figure(number(folder / "holds.csv", row, "hold_pW")),
                  figure(number(folder / "holds.csv", row, "operating_point_pW")), row["difference_percent"]]
                 for row in sorted(holds, key=lambda row: (order.index(row["cell"]), row["corner"]))]
    parts.append(list_table("The 1 ms hold against the operating point, on netlist",
                            ["Cell", "Corner", "Hold (pW)", "Operating point (pW)", "Difference (%)"], hold_rows))

    device_rows = [[row["cell"], f"``{row['when']}``", row["rank"], row["device"],
                    row["model"].replace("sky130_fd_pr__", ""), row["region"],
                    figure(number(folder / "devices.csv", row, "channel_pA")),
                    figure(number(folder / "devices.csv", row, "drain_bulk_pA")), row["share_percent"]]
                   for row in devices if row["corner"] == STUDY_CORNER]
    if not device_rows:
        raise TableError(f"{folder / 'devices.csv'}: no row at {STUDY_CORNER}")
    parts.append(list_table(f"Devices that carry the worst state's current at {STUDY_CORNER}, on netlist",
                            ["Cell", "State", "Rank", "Device", "Model", "Region", "Channel (pA)",
                             "Drain to bulk (pA)", "Share (%)"], device_rows))

    difference_rows = differences(summary_path, summary, states_path, states)
    if difference_rows:
        parts.append(list_table("Means on the extresist-on netlist more than 1% from the extresist-off netlist",
                                ["Cell", "Corner", "Mean, on (pW)", "Mean, off (pW)", "Difference (%)",
                                 "Largest imbalance, on (pA)"], difference_rows))
    return "\n".join(parts)


def picture(folder):
    """An SVG of each library cell's mean beside its partner's, on the on netlist, one group of bars a corner."""
    folder = Path(folder)
    summary = read_table(folder / "summary.csv", ["cell", "corner", "netlist", "mean_pW", "partner"])
    pairs = list(dict.fromkeys((row["cell"], row["partner"]) for row in summary if row["partner"]))
    corners = list(dict.fromkeys(row["corner"] for row in summary))
    means = {(row["cell"], row["corner"]): number(folder / "summary.csv", row, "mean_pW")
             for row in summary if row["netlist"] == "on"}
    top = max(means.values())

    bar, gap, height, left, base = 14, 50, 240, 60, 280
    width = left + len(pairs) * (len(corners) * 2 * bar + gap) + 20
    shapes = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{base + 90}" font-family="DejaVu Sans, sans-serif"'
              ' font-size="10">',
              f'<text x="{left}" y="16" font-size="12">Mean sleep leakage, on netlist (pW); dark: ifk_ll cell,'
              ' light: kit cell of the same function</text>',
              f'<line x1="{left}" y1="{base}" x2="{width - 10}" y2="{base}" stroke="black"/>']
    for tick in range(0, int(top) + 1, 20):
        y = base - height * tick / top
        shapes.append(f'<text x="{left - 6}" y="{y + 3:.1f}" text-anchor="end">{tick}</text>')
        shapes.append(f'<line x1="{left}" y1="{y:.1f}" x2="{width - 10}" y2="{y:.1f}" stroke="#ddd"/>')
    colours = {"tt_025C_1v80": ("#1f4e79", "#9dc3e6"), "tt_100C_1v80": ("#843c0c", "#f4b183"),
               "ss_100C_1v60": ("#385723", "#a9d18e")}
    x = left + gap / 2
    for cell, partner in pairs:
        start = x
        for corner in corners:
            dark, light = colours.get(corner, ("#404040", "#bfbfbf"))
            for name, colour in ((cell, dark), (partner, light)):
                if (name, corner) not in means:
                    raise TableError(f"{folder / 'summary.csv'}: no on row for {name} at {corner}")
                h = height * means[(name, corner)] / top
                shapes.append(f'<rect x="{x:.1f}" y="{base - h:.1f}" width="{bar - 2}" height="{h:.1f}" fill="{colour}">'
                              f'<title>{name} {corner} {means[(name, corner)]:.3g} pW</title></rect>')
                x += bar
        shapes.append(f'<text x="{(start + x) / 2:.1f}" y="{base + 14}" text-anchor="middle">{cell}</text>')
        shapes.append(f'<text x="{(start + x) / 2:.1f}" y="{base + 26}" text-anchor="middle">{partner.replace("sky130_fd_sc_hd__", "kit ")}</text>')
        x += gap
    for k, corner in enumerate(corners):
        dark = colours.get(corner, ("#404040", "#bfbfbf"))[0]
        shapes.append(f'<rect x="{left + 150 * k}" y="{base + 44}" width="10" height="10" fill="{dark}"/>')
        shapes.append(f'<text x="{left + 150 * k + 14}" y="{base + 53}">{corner}</text>')
    shapes.append("</svg>")
    return "\n".join(shapes) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the raw tables, doc/leakage")
    parser.add_argument("--out", required=True, help="the .rst file to write, or with --picture the .svg")
    parser.add_argument("--picture", action="store_true", help="draw the means beside the partners' instead")
    arguments = parser.parse_args(argv)
    try:
        text = picture(arguments.folder) if arguments.picture else generate(arguments.folder)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(out.suffix + ".partial")
    partial.write_text(text)
    partial.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
