import importlib.util
import io
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "bench"
CONFIG = ROOT / "signoff" / "ifk_ll.toml"
BENCH = "reset_mid_pulse"
VDD = 1.8
CLK_WIDTH = 2e-9
TOLERANCE = 1e-12


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pulse_share = load("pulse_share")
pulse_crossings = load("pulse_crossings")


def row(figure):
    rows = [entry for entry in tomllib.loads(CONFIG.read_text()).get("spec", []) if entry.get("figure") == figure]
    if len(rows) != 1:
        raise LookupError(f"{CONFIG}: {len(rows)} [[spec]] rows for {figure}")
    return rows[0]


def run(log, vdd=str(VDD)):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = pulse_share.main(["--log", str(log), "--vdd", vdd])
    return status, out.getvalue(), err.getvalue()


def printed(out):
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def meets(entry, value):
    return entry.get("min", value) <= value <= entry.get("max", value)


class Case(unittest.TestCase):
    """The log of a schematic run at tt, copied to a scratch folder and edited per test."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="pulse_share_"))
        self.log = self.folder / "run.log"
        shutil.copy(FIXTURES / "run_tt.txt", self.log)

    def tearDown(self):
        shutil.rmtree(self.folder)

    # ngspice prints the measures twice in a run, and both copies are edited
    def set_measure(self, name, value):
        text = self.log.read_text()
        pattern = re.compile(rf"^({re.escape(name)}\s*=\s*)\S+", re.MULTILINE)
        self.assertEqual(len(pattern.findall(text)), 2)
        self.log.write_text(pattern.sub(lambda found: f"{found.group(1)}{value:e}", text))

    def edit(self, old, new, count=-1):
        text = self.log.read_text()
        self.assertIn(old, text)
        self.log.write_text(text.replace(old, new, count))

    def figures(self):
        status, out, err = run(self.log)
        self.assertEqual(status, 0, err)
        return printed(out)

    def fails(self, words):
        status, out, err = run(self.log)
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn(str(self.log), err)
        self.assertIn(words, err)


class Figures(Case):
    def test_the_real_run(self):
        figures = self.figures()
        self.assertEqual(sorted(figures), ["gated_share", "pulse_share"])
        self.assertAlmostEqual(figures["pulse_share"], 1.995491e-9 / 2e-9, places=6)
        self.assertAlmostEqual(figures["gated_share"], 1.521369e-3 / VDD, places=6)

    def test_pulse_just_under_the_row_fails_it(self):
        share_row = row(f"{BENCH}.pulse_share")
        self.set_measure("gclk_width_middle", (share_row["min"] - 0.01) * CLK_WIDTH)
        share = self.figures()["pulse_share"]
        self.assertAlmostEqual(share, share_row["min"] - 0.01, places=6)
        self.assertFalse(meets(share_row, share))

    def test_pulse_just_over_the_row_passes_it(self):
        share_row = row(f"{BENCH}.pulse_share")
        for pulse in pulse_share.ASSERTED:
            self.set_measure(f"gclk_width_{pulse}", (share_row["min"] + 0.01) * CLK_WIDTH)
        share = self.figures()["pulse_share"]
        self.assertAlmostEqual(share, share_row["min"] + 0.01, places=6)
        self.assertTrue(meets(share_row, share))

    def test_least_share_with_the_early_pulse_shorter(self):
        self.set_measure("gclk_width_early", 1.70e-9)
        self.set_measure("gclk_width_late", 1.80e-9)
        self.assertAlmostEqual(self.figures()["pulse_share"], 0.85, places=6)

    def test_least_share_with_the_late_pulse_shorter(self):
        self.set_measure("gclk_width_early", 1.80e-9)
        self.set_measure("gclk_width_late", 1.70e-9)
        self.assertAlmostEqual(self.figures()["pulse_share"], 0.85, places=6)

    def test_share_against_each_pulses_own_clock_width(self):
        self.set_measure("clk_width_middle", 1.0e-9)
        self.set_measure("gclk_width_middle", 0.95e-9)
        self.assertAlmostEqual(self.figures()["pulse_share"], 0.95, places=6)

    def test_resumed_pulse_is_not_an_asserted_one(self):
        self.set_measure("gclk_width_resumed", 1.0e-9)
        self.assertAlmostEqual(self.figures()["pulse_share"], 1.995491e-9 / 2e-9, places=6)

    def test_glitch_in_a_gated_cycle_fails_the_row(self):
        gated_row = row(f"{BENCH}.gated_share")
        self.set_measure("gated_max_middle", (gated_row["max"] + 0.01) * VDD)
        self.assertFalse(meets(gated_row, self.figures()["gated_share"]))

    def test_undershoot_in_a_gated_cycle_fails_the_row(self):
        gated_row = row(f"{BENCH}.gated_share")
        self.set_measure("gated_min_late", -(gated_row["max"] + 0.01) * VDD)
        self.assertFalse(meets(gated_row, self.figures()["gated_share"]))

    def test_small_glitch_in_a_gated_cycle_passes_the_row(self):
        gated_row = row(f"{BENCH}.gated_share")
        self.set_measure("gated_max_early", (gated_row["max"] - 0.01) * VDD)
        share = self.figures()["gated_share"]
        self.assertAlmostEqual(share, gated_row["max"] - 0.01, places=6)
        self.assertTrue(meets(gated_row, share))


class Failures(Case):
    def test_missing_measure_fails(self):
        self.edit("gclk_width_middle   =  1.995555e-09 targ=  1.613111e-08 trig=  1.413555e-08\n", "")
        self.fails("measure gclk_width_middle not printed")

    def test_missing_gated_measure_fails(self):
        self.edit("gated_min_late      =  -1.005528e-03 at=  2.603050e-08\n", "")
        self.fails("measure gated_min_late not printed")

    def test_garbled_value_fails(self):
        self.edit("gclk_width_late     =  1.995555e-09", "gclk_width_late     =  1.995555e-0g")
        self.fails("cannot read measure gclk_width_late")

    def test_garbled_tail_fails(self):
        self.edit("clk_width_early     =  2.000000e-09 targ=  8.000000e-09", "clk_width_early     =  2.000000e-09 targ=")
        self.fails("cannot read measure clk_width_early")

    def test_value_that_is_not_finite_fails(self):
        self.set_measure("gated_max_early", float("nan"))
        self.fails("cannot read measure gated_max_early")

    def test_failed_measure_fails(self):
        line = "gclk_width_early    =  1.995491e-09 targ=  8.131110e-09 trig=  6.135618e-09\n"
        self.edit(line, "Error: measure  gclk_width_early  trig(TRIG) : out of interval\n"
                        " .meas tran gclk_width_early trig v(gclk) val=0.9 rise=1 td=5e-09 "
                        "targ v(gclk) val=0.9 fall=1 td=5e-09 failed!\n")
        self.fails("measure gclk_width_early failed")

    def test_measure_printed_twice_with_two_values_fails(self):
        self.edit("gclk_delay_late     =  1.355544e-10 targ=  2.213555e-08 trig=  2.200000e-08\n"
                  "clk_width_resumed", "gclk_delay_late     =  1.455544e-10\nclk_width_resumed", 1)
        self.fails("measure gclk_delay_late printed again")

    def test_runt_measured_on_a_later_pulse_fails(self):
        self.set_measure("gclk_delay_middle", 4.13555e-9)
        self.fails("gclk_delay_middle")

    def test_missing_resumed_pulse_fails(self):
        self.edit("gclk_width_resumed  =  1.995615e-09 targ=  3.213117e-08 trig=  3.013555e-08\n", "")
        self.fails("measure gclk_width_resumed not printed")

    def test_missing_log_fails(self):
        self.log.unlink()
        self.fails("cannot be read")

    def test_empty_log_fails(self):
        self.log.write_text("")
        self.fails("measure clk_width_early not printed")

    def test_missing_supply_fails(self):
        err = io.StringIO()
        with mock.patch.dict(os.environ), redirect_stdout(io.StringIO()), redirect_stderr(err):
            os.environ.pop("SIGNOFF_VDD", None)
            status = pulse_share.main(["--log", str(self.log)])
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_VDD is not set", err.getvalue())

    def test_garbled_supply_fails(self):
        status, out, err = run(self.log, vdd="1v8")
        self.assertEqual((status, out), (1, ""))
        self.assertIn("supply '1v8' is not a voltage", err)


class CrossCheck(unittest.TestCase):
    """The bench at tt on the schematic, its measures against crossings found from its raw vectors."""

    @classmethod
    def setUpClass(cls):
        command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), BENCH, "--schematic", "--corner", "tt_025C_1v80"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        cls.output = result.stdout + result.stderr
        if result.returncode != 0:
            raise AssertionError(f"{' '.join(command)} exited {result.returncode}:\n{cls.output}")
        found = re.search(r"runs in (\S+)", cls.output)
        if not found:
            raise AssertionError(f"no run folder in the output of {' '.join(command)}:\n{cls.output}")
        cls.folder = ROOT / found.group(1) / BENCH / "tt_025C_1v80"
        cls.measures = pulse_share.read_measures(cls.folder / "run.log", pulse_share.needed())
        cls.pulses = pulse_crossings.pulses(cls.folder / pulse_crossings.WAVES, VDD)

    def test_pulse_sequence(self):
        asserted = [row["asserted"] for row in self.pulses]
        gated = [row["gclk_width"] is None for row in self.pulses]
        self.assertEqual(asserted, [False, True, False, True, False, True, False, False])
        self.assertEqual(gated, [False, False, True, False, True, False, True, False])

    def test_widths_agree_within_a_picosecond(self):
        asserted = [row for row in self.pulses if row["asserted"]]
        named = dict(zip(pulse_share.ASSERTED, asserted))
        named[pulse_share.RESUMED] = self.pulses[-1]
        for pulse, crossing in named.items():
            for signal in ("clk", "gclk"):
                with self.subTest(pulse=pulse, signal=signal):
                    measured = self.measures[f"{signal}_width_{pulse}"]
                    self.assertLessEqual(abs(measured - crossing[f"{signal}_width"]), TOLERANCE)

    def test_printed_share_agrees_with_the_crossings(self):
        share = float(re.search(r"row reset_mid_pulse_share, [^:]*: (\S+)", self.output).group(1))
        least = min(row["gclk_width"] / row["clk_width"] for row in self.pulses if row["asserted"])
        self.assertLessEqual(abs(share - least), TOLERANCE / CLK_WIDTH)


if __name__ == "__main__":
    unittest.main()
