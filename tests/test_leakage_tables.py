import importlib.util
import unittest
from pathlib import Path

from tests.case_folder import CaseFolder

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "leakage_tables"

spec = importlib.util.spec_from_file_location("tables", ROOT / "benches" / "leakage" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


class Tables(CaseFolder):
    CASES = CASES

    def refused(self, says):
        with self.assertRaises(tables.TableError) as caught:
            tables.generate(self.folder)
        self.assertIn(says, str(caught.exception))

    def test_library_cell_comes_before_its_partner(self):
        text = tables.generate(self.folder)
        self.assertLess(text.index("   * - case_lat"), text.index("   * - case_kit"))
        self.assertIn("     - 0.253\n     - 0.250\n     - 0.250\n", text)
        self.assertIn("   * - case_lat\n     - 16\n     - 3.25\n     - 10 of 16\n     - case_kit\n", text)

    def test_difference_just_past_one_percent_is_listed_and_just_under_is_not(self):
        text = tables.generate(self.folder)
        listed = text[text.index("more than 1%"):]
        # case_lat is 1.05% above its off figure and case_kit 0.98% below it
        self.assertIn("   * - case_lat\n     - tt_100C_1v80\n     - 20.2\n     - 20.0\n     - +1.1\n", listed)
        self.assertNotIn("case_kit", listed)

    def test_largest_imbalance_is_taken_in_either_order(self):
        self.assertIn("     - +1.1\n     - 0.300\n", tables.generate(self.folder))
        self.edit("states.csv", "!G&!Q,16.4,joint,0.1000", "!G&!Q,16.4,joint,-0.3000")
        self.edit("states.csv", "!G&Q,24,joint,-0.3000", "!G&Q,24,joint,0.1000")
        self.assertIn("     - +1.1\n     - 0.300\n", tables.generate(self.folder))

    def test_missing_table_fails(self):
        (self.folder / "holds.csv").unlink()
        self.refused("holds.csv")

    def test_garbled_number_fails(self):
        self.edit("summary.csv", "off,80.79,", "off,8O.79,")
        self.refused("mean_pW '8O.79' of case_kit is no number")

    def test_row_of_another_width_fails(self):
        self.edit("cells.csv", "case_kit,18,3.77886,", "case_kit,18,3.77886,,extra")
        self.refused("cells.csv:3: a row of another width")

    def test_missing_column_fails(self):
        self.edit("states.csv", ",imbalance_pA", "")
        self.refused("no column imbalance_pA")

    def test_missing_netlist_row_fails(self):
        self.edit("summary.csv", "case_kit,tt_100C_1v80,signoff,80,90,!G&!Q,,,\n", "")
        self.refused("no row for case_kit at tt_100C_1v80 on the signoff netlist")

    def test_comment_line_is_required(self):
        self.edit("devices.csv", "# generated file, written by cellchar leakage-study\n", "")
        self.refused("no comment line")

    def test_picture_draws_each_cell_beside_its_partner(self):
        svg = tables.picture(self.folder)
        self.assertEqual(svg.count("<rect x="), 2 + 1)
        self.assertIn("<title>case_lat tt_100C_1v80 20.2 pW</title>", svg)
        self.assertIn("<title>case_kit tt_100C_1v80 80 pW</title>", svg)
        self.edit("summary.csv", "case_kit,tt_100C_1v80,on,80,90,!G&!Q,,,\n", "")
        with self.assertRaises(tables.TableError):
            tables.picture(self.folder)


if __name__ == "__main__":
    unittest.main()
