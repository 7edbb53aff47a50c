import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bench_times  # noqa: E402


def touch(path, when):
    path.write_text("")
    os.utime(path, (when, when))


class RunSeconds(unittest.TestCase):
    def test_from_command_line_to_last_file(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder)
            touch(run / "cells.spice", 1000.0)  # written while the run waited
            touch(run / "run.log.cmd", 1010.0)
            touch(run / "run.log", 1070.0)
            touch(run / "post.log", 1072.5)
            self.assertAlmostEqual(bench_times.run_seconds(run), 62.5)

    def test_run_without_command_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            touch(Path(folder) / "run.log", 1000.0)
            with self.assertRaises(SystemExit):
                bench_times.run_seconds(Path(folder))


class Main(unittest.TestCase):
    def test_missing_report_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                bench_times.main([str(Path(folder) / "nothing")])

    def test_bench_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "spec" / "rf").mkdir(parents=True)
            with self.assertRaises(SystemExit):
                bench_times.main([folder])

    def test_longest_and_sum_per_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner, seconds in (("tt", 30.0), ("ss_cold", 90.0)):
                run = Path(folder) / "spec" / "rf" / corner
                run.mkdir(parents=True)
                touch(run / "command.log.cmd", 0.0)
                touch(run / "command.log", seconds)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                bench_times.main([folder])
            row = output.getvalue().splitlines()[1].split()
            self.assertEqual(row, ["rf", "2", "90.0", "2.00"])


if __name__ == "__main__":
    unittest.main()
