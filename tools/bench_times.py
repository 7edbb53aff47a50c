#!/usr/bin/env python3
import pathlib
import sys


# Wall time from the command line that signoff wrote as it started the run to
# the last file written. A run has one thread, so this bounds its core time,
# but a run that waited for a free core counts the wait too.
def run_seconds(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    if not starts:
        raise SystemExit(f"bench_times: {folder} holds no command line to time from")
    ends = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(ends) - min(starts)


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: bench_times.py build/signoff/NAME")
    spec = pathlib.Path(arguments[0]) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_times: no {spec}; run signoff first")
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise SystemExit(f"bench_times: {spec} holds no bench runs")

    print(f"{'bench':<12}{'runs':>6}{'longest run, s':>16}{'all runs, min':>16}")
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise SystemExit(f"bench_times: {bench} holds no runs")
        seconds = [run_seconds(run) for run in runs]
        print(f"{bench.name:<12}{len(runs):>6}{max(seconds):>16.1f}{sum(seconds) / 60:>16.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
