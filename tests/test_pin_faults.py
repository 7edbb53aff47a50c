import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import pin_faults  # noqa: E402
from crossings_table import InputError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "pins"


class PinFaults(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        for log in CASES.iterdir():
            shutil.copy(log, self.folder)

    def test_known_table(self):
        text = pin_faults.report(self.folder)
        self.assertIn("| R_EXT open (1 Gohm left on the pin) | 26 | 16 | 1 | 23.9 | 10.1 | 31 |", text)
        self.assertIn("| R_EXT shorted (0.1 ohm) | 26 | 16 | 1 | 24.1 | 10.2 | 31 |", text)

    def test_cases_are_not_swapped(self):
        lines = pin_faults.report(self.folder).splitlines()
        self.assertTrue(lines[2].startswith("| R_EXT open"))
        self.assertIn("23.9", lines[2])
        self.assertIn("24.1", lines[3])

    def test_missing_log_fails(self):
        (self.folder / "pulse_rext_short.log").unlink()
        with self.assertRaises(InputError):
            pin_faults.report(self.folder)

    def test_failed_run_fails(self):
        (self.folder / "pulse_rext_open.log").write_text("pulse_rext_open tt: the deck failed; see run.log\n")
        with self.assertRaises(InputError) as caught:
            pin_faults.report(self.folder)
        self.assertIn("gave no figures", str(caught.exception))

    def test_missing_figure_fails(self):
        path = self.folder / "pulse_rext_open.log"
        path.write_text(path.read_text().replace(", power_mw=23.9", ""))
        with self.assertRaises(InputError) as caught:
            pin_faults.report(self.folder)
        self.assertIn("power_mw", str(caught.exception))

    def test_missing_trim_code_fails(self):
        path = self.folder / "pulse_rext_short.log"
        path.write_text(path.read_text().replace(", trim_code=16", ""))
        with self.assertRaises(InputError) as caught:
            pin_faults.report(self.folder)
        self.assertIn("trim_code", str(caught.exception))

    def test_cut_log_fails(self):
        (self.folder / "pulse_rext_short.log").write_text("row power, met\n")
        with self.assertRaises(InputError):
            pin_faults.report(self.folder)


if __name__ == "__main__":
    unittest.main()
