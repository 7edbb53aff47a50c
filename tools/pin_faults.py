#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings_table import InputError, read_log  # noqa: E402

CASES = {
    "pulse_rext_open": "R_EXT open (1 Gohm left on the pin)",
    "pulse_rext_short": "R_EXT shorted (0.1 ohm)",
}
COLUMNS = [("code", "Held code"), ("trim_code", "Trim code"), ("cal_fault", "cal_fault"), ("power_mw", "Power (mW)"),
           ("pulse_gain_db", "Pulse gain (dB)"), ("cal_cycles", "Cycles")]


def report(folder):
    """Markdown table of the pulse testbench at tt with the R_EXT pin open and shorted."""
    lines = ["| Case | " + " | ".join(title for _, title in COLUMNS) + " |", "|---|" + "---|" * len(COLUMNS)]
    for bench, case in CASES.items():
        runs, _ = read_log(Path(folder) / f"{bench}.log", bench, ["tt"])
        run = runs["tt"]
        if isinstance(run, str):
            raise InputError(f"{bench} at tt gave no figures: {run}")
        missing = [name for name, _ in COLUMNS if name not in run]
        if missing:
            raise InputError(f"{bench} at tt printed no {', '.join(missing)}")
        lines.append(f"| {case} | " + " | ".join(run[name] for name, _ in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: pin_faults.py FOLDER (with FOLDER/pulse_rext_open.log and FOLDER/pulse_rext_short.log)")
    try:
        text = report(arguments[0])
    except InputError as error:
        sys.exit(f"pin faults: {error}")
    output = Path(arguments[0]) / "table.md"
    output.write_text(text)
    print(f"pin faults: wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
