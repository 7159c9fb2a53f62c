import importlib.util
import io
import shutil
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from tests.case_folder import CaseFolder

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
FIXTURES = ROOT / "tests" / "fixtures" / "block"

spec = importlib.util.spec_from_file_location("route_report", ROOT / "block" / "route_report.py")
route_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(route_report)


def run(log, reports, cells, stem="drc.rpt"):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = route_report.main(["--log", str(log), "--reports", str(reports), "--stem", stem, "--cells", str(cells)])
    return status, out.getvalue(), err.getvalue()


class Case(CaseFolder):
    CASES = CASES

    def rows(self):
        return route_report.summarise(self.folder / "route.txt", self.folder, "drc.rpt", self.folder / "cells.txt")

    def fails(self, words):
        status, _, err = run(self.folder / "route.txt", self.folder, self.folder / "cells.txt")
        self.assertEqual(status, 1)
        self.assertIn(words, err)


class Converged(Case):
    def test_rows_by_iteration(self):
        self.assertEqual(self.rows(), [(0, 3, None), (1, 2, 2), (2, 0, 0)])
        status, out, _ = run(self.folder / "route.txt", self.folder, self.folder / "cells.txt")
        self.assertEqual(status, 0)
        self.assertEqual(out.splitlines(), ["iteration violations touching_library_cells", "0 3 no report", "1 2 2", "2 0 0"])

    def test_box_on_the_cell_edge_touches_and_just_past_it_does_not(self):
        # the net-only marker ends exactly on the left edge of word[0] at x = 10
        self.edit("drc.rpt-1.rpt", "(9.8000, 1.0000) - (10.0000, 1.1400)", "(9.7950, 1.0000) - (9.9950, 1.1400)")
        self.assertEqual(self.rows()[1], (1, 2, 1))

    def test_named_instance_touches_wherever_its_box_lies(self):
        self.edit("drc.rpt-1.rpt", r"inst:word\[0\].latch", "inst:kit_cell")
        self.assertEqual(self.rows()[1], (1, 2, 1))

    def test_the_real_flow_run(self):
        rows = route_report.summarise(FIXTURES / "5_2_route.txt", FIXTURES, "5_route_drc.rpt", FIXTURES / "cells.txt")
        self.assertEqual(rows, [(0, 19, None), (1, 23, 17), (2, 20, 15), (3, 0, 0)])


class Failures(Case):
    def test_one_violation_left_fails(self):
        self.edit("route.txt", "Number of violations = 0.", "Number of violations = 1.")
        path = self.folder / "drc.rpt-2.rpt"
        marker = "violation type: Short\n\tsrcs: net:reset\n\tbbox = (1.0000, 1.0000) - (1.1400, 1.1400) on Layer met1\n"
        path.write_text(marker)
        (self.folder / "drc.rpt").write_text(marker)
        self.fails("1 violations remain after iteration 2")

    def test_report_with_fewer_markers_than_the_log_counts_fails(self):
        self.edit("route.txt", "Number of violations = 2.", "Number of violations = 3.")
        self.fails("2 markers where the log counts 3")

    def test_final_report_that_disagrees_with_the_last_iteration_fails(self):
        shutil.copy(self.folder / "drc.rpt-1.rpt", self.folder / "drc.rpt")
        self.fails("2 markers where the log counts 0")

    def test_missing_iteration_report_fails(self):
        (self.folder / "drc.rpt-2.rpt").unlink()
        self.fails("drc.rpt-2.rpt: cannot be read")

    def test_missing_log_fails(self):
        (self.folder / "route.txt").unlink()
        self.fails("route.txt: cannot be read")

    def test_missing_cells_fails(self):
        (self.folder / "cells.txt").unlink()
        self.fails("cells.txt: cannot be read")

    def test_empty_cells_fails(self):
        (self.folder / "cells.txt").write_text("\n")
        self.fails("no cell of the library is placed")

    def test_garbled_cell_line_fails(self):
        self.edit("cells.txt", "20.000 2.720 26.440 5.440", "20.000 2.720 26.440")
        self.fails("cells.txt:2: cannot read")

    def test_garbled_marker_line_fails(self):
        self.edit("drc.rpt-1.rpt", "bbox = (40.0000, 30.0000)", "bbox = (40.0000 30.0000)")
        self.fails("drc.rpt-1.rpt:3: cannot read")

    def test_marker_cut_short_fails(self):
        self.edit("drc.rpt-1.rpt", "\tbbox = (9.8000, 1.0000) - (10.0000, 1.1400) on Layer met1\n", "")
        self.fails("drc.rpt-1.rpt:4: marker cut short")

    def test_iteration_without_a_count_fails(self):
        self.edit("route.txt", "[INFO DRT-0199]   Number of violations = 0.\n", "")
        self.fails("iteration 2 gave no violation count")

    def test_count_line_in_another_form_fails(self):
        self.edit("route.txt", "Number of violations = 2.", "Number of violations: 2")
        self.fails("route.txt:7: cannot read")

    def test_log_without_iterations_fails(self):
        (self.folder / "route.txt").write_text("[INFO DRT-0194] Start detail routing.\n")
        self.fails("no detailed-routing iteration")

    def test_iterations_out_of_order_fail(self):
        self.edit("route.txt", "Start 1st optimization", "Start 3rd optimization")
        self.fails("are not numbered from 0 in order")


if __name__ == "__main__":
    unittest.main()
