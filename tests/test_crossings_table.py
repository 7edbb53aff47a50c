import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CONFIG = CASES / "crossings.toml"


def run(folder, config=CONFIG):
    with contextlib.redirect_stdout(io.StringIO()):
        crossings_table.main([str(config), str(folder)])


def rows(folder):
    """Table cells by crossing and column."""
    lines = [line for line in (folder / "table.md").read_text().splitlines() if line.startswith("| ")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    result = {}
    for line in lines[1:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        result[cells[0]] = dict(zip(header, cells))
    return result


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        for log in (CASES / "good").iterdir():
            shutil.copy(log, self.folder)

    def use(self, case, bench):
        shutil.copy(CASES / case, self.folder / f"{bench}.log")

    def test_figures_land_on_their_crossing(self):
        run(self.folder)
        table = rows(self.folder)
        self.assertEqual(list(table), ["ss_cold_low_rc", "ff_hot_low_vdd"])
        self.assertEqual(table["ss_cold_low_rc"]["comparator.offset_mv"], "-2.25")
        self.assertEqual(table["ff_hot_low_vdd"]["comparator.offset_mv"], "1.75")
        self.assertEqual(table["ss_cold_low_rc"]["rf.code_first"], "33")
        self.assertEqual(table["ss_cold_low_rc"]["rf.code_second"], "47")
        self.assertEqual(table["ff_hot_low_vdd"]["rf.s21_mid_db"], "10.391")
        self.assertEqual(table["ff_hot_low_vdd"]["cell.gate_tap_pf"], "1.5883")
        self.assertEqual(table["ss_cold_low_rc"]["pulse.pulse_gain_db"], "11.402")
        self.assertEqual(table["ss_cold_low_rc"]["model.gain_error_db"], "0.17")
        self.assertEqual(table["ff_hot_low_vdd"]["model.model_code"], "31")
        self.assertEqual(table["ss_cold_low_rc"]["rf.trim_code"], "6")
        self.assertEqual(table["ff_hot_low_vdd"]["rf.r_term_error_pct"], "-0.655")
        self.assertEqual(table["ss_cold_low_rc"]["rf.s11_trim_ends_db"], "-10.31")
        self.assertEqual(table["ff_hot_low_vdd"]["pulse.trim_code"], "25")

    def test_conditions_from_the_configuration(self):
        run(self.folder)
        table = rows(self.folder)
        self.assertEqual(table["ss_cold_low_rc"]["Conditions"], "ss, 1.71 V, -40 C, R and C low")
        self.assertEqual(table["ff_hot_low_vdd"]["Conditions"], "ff, 1.71 V, 85 C, R and C typical")

    def test_figure_not_printed_is_a_dash(self):
        run(self.folder)
        for row in rows(self.folder).values():
            self.assertEqual(row["rf.code_split"], "-")
            self.assertEqual(row["pulse.settle_ns"], "-")
            self.assertEqual(row["rf.headroom"], "-")
        self.assertIn("rf.code_split, rf.headroom, pulse.settle_ns, pulse.code_split, pulse.decision_settle_mv",
                      (self.folder / "table.md").read_text())

    def test_rows_are_recorded(self):
        run(self.folder)
        self.assertIn("- cell: gate_tap, missed on the schematic: 1.4371 pF", (self.folder / "table.md").read_text())

    def test_failed_run_is_tabled_and_fails(self):
        self.use("rf_failed.log", "rf")
        with self.assertRaises(SystemExit) as caught:
            run(self.folder)
        self.assertIn("1 runs gave no figures", str(caught.exception))
        table = rows(self.folder)
        self.assertEqual(table["ff_hot_low_vdd"]["rf.s21_mid_db"], "failed")
        self.assertEqual(table["ss_cold_low_rc"]["rf.s21_mid_db"], "11.884")
        self.assertIn("- rf at ff_hot_low_vdd: the command exited 1", (self.folder / "table.md").read_text())

    def test_garbled_figure_fails(self):
        self.use("rf_garbled.log", "rf")
        with self.assertRaises(SystemExit):
            run(self.folder)
        self.assertEqual(rows(self.folder)["ff_hot_low_vdd"]["rf.s21_mid_db"], "failed")

    def test_cut_log_fails(self):
        self.use("rf_cut.log", "rf")
        with self.assertRaises(SystemExit) as caught:
            run(self.folder)
        self.assertIn("no line for ff_hot_low_vdd", str(caught.exception))
        self.assertFalse((self.folder / "table.md").exists())

    def test_run_twice_fails(self):
        self.use("comparator_twice.log", "comparator")
        with self.assertRaises(SystemExit) as caught:
            run(self.folder)
        self.assertIn("two lines for ff_hot_low_vdd", str(caught.exception))

    def test_run_at_another_corner_fails(self):
        self.use("cell_other_corner.log", "cell")
        with self.assertRaises(SystemExit) as caught:
            run(self.folder)
        self.assertIn("ff_cold_high_rc", str(caught.exception))

    def test_missing_log_fails(self):
        (self.folder / "pulse.log").unlink()
        with self.assertRaises(SystemExit) as caught:
            run(self.folder)
        self.assertIn("pulse.log is missing", str(caught.exception))

    def test_missing_configuration_fails(self):
        with self.assertRaises(SystemExit):
            run(self.folder, self.folder / "nothing.toml")

    def test_garbled_configuration_fails(self):
        for config in ("garbled.toml", "no_process.toml"):
            with self.subTest(config), self.assertRaises(SystemExit):
                run(self.folder, CASES / config)


if __name__ == "__main__":
    unittest.main()
