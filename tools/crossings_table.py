#!/usr/bin/env python3
import re
import sys
import tomllib
from pathlib import Path

BENCHES = ["cell", "comparator", "rf", "pulse", "decision", "model"]
COLUMNS = [
    ("cell", "gate_tap_pf"),
    ("cell", "drain_tap_pf"),
    ("comparator", "offset_mv"),
    ("rf", "code"),
    ("rf", "code_first"),
    ("rf", "code_second"),
    ("rf", "code_split"),
    ("rf", "cal_fault"),
    ("rf", "s21_mid_db"),
    ("rf", "s21_min_db"),
    ("rf", "s11_max_db"),
    ("rf", "s22_max_db"),
    ("rf", "k_min"),
    ("rf", "nf_1g_db"),
    ("rf", "sense_mv"),
    ("rf", "headroom"),
    ("rf", "trim_code"),
    ("rf", "r_term_error_pct"),
    ("rf", "s11_trim_ends_db"),
    ("pulse", "pulse_gain_db"),
    ("pulse", "trim_code"),
    ("pulse", "settle_ns"),
    ("pulse", "cal_cycles"),
    ("pulse", "code_split"),
    ("pulse", "decision_settle_mv"),
    ("decision", "decision_error_mv"),
    ("model", "model_code"),
    ("model", "model_s21_db"),
    ("model", "gain_error_db"),
    ("model", "model_trim_code"),
]
FIGURE = re.compile(r"(\w+)=(\S+)")


class InputError(Exception):
    pass


def crossings(config):
    """Name and conditions of each [[corner]] that the crossings file adds."""
    try:
        with open(config, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except FileNotFoundError:
        raise InputError(f"{config} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{config} is not valid TOML: {error}") from None
    if not corners:
        raise InputError(f"{config} adds no [[corner]]")

    result = {}
    for corner in corners:
        try:
            passives = corner.get("res", "typical")
            result[corner["name"]] = f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C, R and C {passives}"
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{config}: corner {corner} lacks a name, process, vdd or temp") from None
    return result


def figures(text):
    """Figures of a run line, or None when the line is a message."""
    result = {}
    for pair in text.split(", "):
        match = FIGURE.fullmatch(pair)
        if not match:
            return None
        try:
            float(match[2])
        except ValueError:
            return None
        result[match[1]] = match[2]
    return result


def read_log(path, bench, corners):
    """Runs and row verdicts of one bench from what signoff sim printed.

    A run maps to its figures, or to the message that signoff gave in their place.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path} is missing; run make crossings") from None

    runs, rows = {}, []
    for line in lines:
        if line.startswith("row "):
            rows.append(line)
            continue
        if not line.startswith(f"{bench} ") or ": " not in line:
            continue
        run, text = line[len(bench) + 1:].split(": ", 1)
        if run not in corners:
            raise InputError(f"{path}: a run at {run}, which is not a crossing")
        if run in runs:
            raise InputError(f"{path}: two lines for {run}")
        runs[run] = figures(text) or text

    missing = [corner for corner in corners if corner not in runs]
    if missing:
        raise InputError(f"{path}: no line for {', '.join(missing)}; the log is cut short or garbled")
    return runs, rows


def table(corners, logs):
    header = ["Crossing", "Conditions"] + [f"{bench}.{name}" for bench, name in COLUMNS]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for corner, conditions in corners.items():
        cells = [corner, conditions]
        for bench, name in COLUMNS:
            run = logs[bench][0][corner]
            cells.append("failed" if isinstance(run, str) else run.get(name, "-"))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def report(corners, logs):
    lines = ["# Crossings", ""] + table(corners, logs)

    printed = {(bench, name) for bench, (runs, _) in logs.items()
               for run in runs.values() if isinstance(run, dict) for name in run}
    absent = [f"{bench}.{name}" for bench, name in COLUMNS if (bench, name) not in printed]
    if absent:
        lines += ["", f"A dash is a figure that no run printed: {', '.join(absent)}."]

    failures = [f"- {bench} at {corner}: {run}" for bench, (runs, _) in logs.items()
                for corner, run in runs.items() if isinstance(run, str)]
    if failures:
        lines += ["", "## Failed runs", ""] + failures

    lines += ["", "## Rows at the crossings", ""]
    for bench, (_, rows) in logs.items():
        lines += [f"- {bench}: {row[len('row '):]}" for row in rows]
    return "\n".join(lines) + "\n", len(failures)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: crossings_table.py CROSSINGS.toml FOLDER (with FOLDER/BENCH.log from signoff sim)")
    config, folder = arguments
    try:
        corners = crossings(config)
        logs = {bench: read_log(Path(folder) / f"{bench}.log", bench, corners) for bench in BENCHES}
    except InputError as error:
        sys.exit(f"crossings: {error}")

    text, failed = report(corners, logs)
    output = Path(folder) / "table.md"
    output.write_text(text)
    print(f"crossings: wrote {output}")
    if failed:
        sys.exit(f"crossings: {failed} runs gave no figures; see {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
