#!/usr/bin/env python3
"""Detailed-routing violations of the block by iteration, and those that touch
the library's cells."""

import argparse
import re
import sys
from pathlib import Path

ITERATION = re.compile(r"\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) .*iteration\.$")
COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
TYPE = re.compile(r"violation type: (\S.*)$")
SOURCES = re.compile(r"\s+srcs:(.*)$")
BOX = re.compile(r"\s+bbox = \(\s*(-?[\d.]+),\s*(-?[\d.]+)\s*\) - \(\s*(-?[\d.]+),\s*(-?[\d.]+)\s*\) on Layer (\S+)$")
CELL = re.compile(r"(\S+) (\S+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+)$")


class ReportError(Exception):
    pass


def plain(name):
    return name.replace("\\", "")


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})")


def read_iterations(log):
    """(iteration, violations) in the order the router logged them."""
    counts = []
    started = None
    for number, line in enumerate(read_lines(log), 1):
        line = line.rstrip()
        found = ITERATION.search(line)
        if found:
            if started is not None:
                raise ReportError(f"{log}:{number}: iteration {found.group(1)} starts before iteration {started} gave its count")
            started = int(found.group(1))
            continue
        found = COUNT.search(line)
        if found:
            if started is None:
                raise ReportError(f"{log}:{number}: a violation count outside an iteration")
            counts.append((started, int(found.group(1))))
            started = None
        elif "DRT-0195" in line or "DRT-0199" in line:
            raise ReportError(f"{log}:{number}: cannot read '{line}'")
    if started is not None:
        raise ReportError(f"{log}: iteration {started} gave no violation count")
    if not counts:
        raise ReportError(f"{log}: no detailed-routing iteration")
    expected = list(range(len(counts)))
    if [iteration for iteration, _ in counts] != expected:
        raise ReportError(f"{log}: iterations {[i for i, _ in counts]} are not numbered from 0 in order")
    return counts


def read_markers(report):
    """Markers of one report, each (type, sources, (x0, y0, x1, y1), layer)."""
    lines = [line.rstrip() for line in read_lines(report)]
    markers = []
    number = 0
    while number < len(lines):
        if not lines[number]:
            number += 1
            continue
        if number + 2 >= len(lines):
            raise ReportError(f"{report}:{number + 1}: marker cut short")
        kind, sources, box = TYPE.fullmatch(lines[number]), SOURCES.fullmatch(lines[number + 1]), BOX.fullmatch(lines[number + 2])
        if not (kind and sources and box):
            bad = number + (0 if not kind else 1 if not sources else 2)
            raise ReportError(f"{report}:{bad + 1}: cannot read '{lines[bad]}'")
        x0, y0, x1, y1 = (float(value) for value in box.group(1, 2, 3, 4))
        if x0 > x1 or y0 > y1:
            raise ReportError(f"{report}:{number + 3}: box corners out of order")
        markers.append((kind.group(1), [plain(source) for source in sources.group(1).split()], (x0, y0, x1, y1), box.group(5)))
        number += 3
    return markers


def read_cells(path):
    """Placed boxes of the library's cells, by instance name."""
    cells = {}
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip():
            continue
        found = CELL.fullmatch(line.strip())
        if not found:
            raise ReportError(f"{path}:{number}: cannot read '{line}'")
        x0, y0, x1, y1 = (float(value) for value in found.group(3, 4, 5, 6))
        if x0 >= x1 or y0 >= y1:
            raise ReportError(f"{path}:{number}: empty box")
        cells[plain(found.group(1))] = (found.group(2), (x0, y0, x1, y1))
    if not cells:
        raise ReportError(f"{path}: no cell of the library is placed")
    return cells


# A marker touches a cell when its sources name the instance or its box meets
# the cell's box, edges included.
def touches(marker, cells):
    _, sources, (x0, y0, x1, y1), _ = marker
    for source in sources:
        if source.startswith("inst:") and source[5:] in cells:
            return True
    for _, (cx0, cy0, cx1, cy1) in cells.values():
        if x0 <= cx1 and cx0 <= x1 and y0 <= cy1 and cy0 <= y1:
            return True
    return False


def report_path(reports, stem, iteration=None):
    return Path(reports) / (stem if iteration is None else f"{stem}-{iteration}.rpt")


def checked_markers(path, violations):
    markers = read_markers(path)
    if len(markers) != violations:
        raise ReportError(f"{path}: {len(markers)} markers where the log counts {violations}")
    return markers


# The router writes a report after every iteration but the first, and the
# final report after the last, so iteration 0 has no markers to place.
def summarise(log, reports, stem, cells_path):
    counts = read_iterations(log)
    cells = read_cells(cells_path)
    rows = []
    for iteration, violations in counts:
        touching = None
        if iteration > 0:
            markers = checked_markers(report_path(reports, stem, iteration), violations)
            touching = sum(touches(marker, cells) for marker in markers)
        rows.append((iteration, violations, touching))
    checked_markers(report_path(reports, stem), counts[-1][1])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", required=True, help="the detailed router's log (5_2_route.log)")
    parser.add_argument("--reports", required=True, help="folder of the per-iteration reports")
    parser.add_argument("--stem", default="5_route_drc.rpt", help="report name before -N.rpt")
    parser.add_argument("--cells", required=True, help="lines of INSTANCE MASTER X0 Y0 X1 Y1 in um")
    args = parser.parse_args(argv)

    try:
        rows = summarise(args.log, args.reports, args.stem, args.cells)
    except ReportError as error:
        print(f"route_report: {error}", file=sys.stderr)
        return 1

    print("iteration violations touching_library_cells")
    for iteration, violations, touching in rows:
        print(f"{iteration} {violations} {'no report' if touching is None else touching}")
    last, final, _ = rows[-1]
    if final != 0:
        print(f"route_report: {final} violations remain after iteration {last}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
