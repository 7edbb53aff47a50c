#!/usr/bin/env python3
import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from rf_bench import BenchError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
R_EXT_OHMS = [900, 925, 950, 975, 1000, 1025, 1050, 1075, 1100]
TEMPERATURES = [-40, -20, 0, 27, 50, 70, 85]
CALIBRATIONS = 1000
NOISE_MV = 0.5                 # comparator noise each decision, an estimate
GAIN_FLOOR_DB = 8.0
RAMP_MV = 20.0                 # the comparator testbench's input range


def corner_params(runs, corner):
    path = Path(runs) / "spec" / "model" / corner / "model_params.txt"
    if not path.is_file():
        raise BenchError(f"missing {path}; run the model bench at {corner} first")
    return path


def comparator_sigma_mv(folder):
    """Sigmas of the comparator testbench's offset, with the swap low and chopped.

    Its ramp covers every mismatch sample, so a run without both figures is a
    failed run, never a sample beyond the range.
    """
    runs = sorted((Path(folder) / "spec" / "comparator").glob("tt_sample_*"))
    figures = {"offset_mv": [], "offset_chopped_mv": []}
    for run in runs:
        log = run / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise BenchError(f"can't read {log}: {error.strerror}") from None
        for name, values in figures.items():
            found = re.findall(rf"(?m)^{name} = (\S+)$", text)
            if len(found) != 1:
                errors = re.findall(r"(?m)^Error: .*$", text)
                reason = f" ({errors[-1]})" if errors else ""
                raise MeasureError(f"{log} prints {name} {len(found)} times{reason}")
            values.append(float(found[0]))
    if len(runs) < 10:
        raise MeasureError(f"{folder} holds {len(runs)} mismatch runs of the comparator testbench, too few")
    return statistics.stdev(figures["offset_mv"]), statistics.stdev(figures["offset_chopped_mv"]), len(runs)


def scalar(params, name):
    for line in params.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "0":
            return float(words[2])
    raise MeasureError(f"{params} holds no {name}")


def simulate(folder, params, **settings):
    plusargs = [f"+{name}={value}" for name, value in settings.items() if name != "transfer"]
    if settings.get("transfer"):
        plusargs.append("+transfer")
    return model_bench.run_model(folder, params, *plusargs)


def transfer_rows(text):
    rows = model_bench.model_lines(text, "transfer")
    if len(rows) != model_bench.CODES:
        raise MeasureError(f"the model printed {len(rows)} transfer points, expected {model_bench.CODES}")
    return rows


def mark(run):
    notes = []
    if run["fault"]:
        notes.append("cal_fault")
    if run["s21_db"] < GAIN_FLOOR_DB:
        notes.append(f"below {GAIN_FLOOR_DB:g} dB")
    return ", ".join(notes) or "met"


def main():
    parser = argparse.ArgumentParser(description="Records of the real-number model")
    parser.add_argument("runs", help="signoff sim output folder with the model bench at every corner")
    parser.add_argument("comparator", help="signoff sim output folder with mismatch runs of the comparator testbench")
    parser.add_argument("out", help="folder for records.md and transfer.csv")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    folder = str(out.resolve())
    params = {corner: corner_params(arguments.runs, corner) for corner in CORNERS}
    lines = []

    # GAIN AGAINST R_EXT
    lines += ["## Gain against R_EXT", "",
              "| R_EXT (ohm) | " + " | ".join(f"{c} code | {c} S21 (dB) | {c}" for c in CORNERS) + " |",
              "|---|" + "---|---|---|" * len(CORNERS)]
    for ohms in R_EXT_OHMS:
        cells = []
        for corner in CORNERS:
            temp = scalar(params[corner], "temp_ref")
            run = model_bench.model_runs(simulate(folder, params[corner], r_ext=ohms, temp_c=temp))[0]
            cells.append(f"{run['code']:.0f} | {run['s21_db']:.2f} | {mark(run)}")
        lines.append(f"| {ohms} | " + " | ".join(cells) + " |")

    # GAIN AGAINST TEMPERATURE
    lines += ["", "## Gain against temperature", "",
              "| Temperature (C) | " + " | ".join(f"{c} code | {c} S21 (dB) | {c}" for c in CORNERS) + " |",
              "|---|" + "---|---|---|" * len(CORNERS)]
    for celsius in TEMPERATURES:
        cells = []
        for corner in CORNERS:
            run = model_bench.model_runs(simulate(folder, params[corner], r_ext=1000, temp_c=celsius))[0]
            cells.append(f"{run['code']:.0f} | {run['s21_db']:.2f} | {mark(run)}")
        lines.append(f"| {celsius} | " + " | ".join(cells) + " |")

    # TRANSFER
    with open(out / "transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "s21_db", "gm_ms"])
        lines += ["", "## Transfer", "", "| Code | " + " | ".join(f"{c} S21 (dB)" for c in CORNERS) + " |",
                  "|---|" + "---|" * len(CORNERS)]
        table = {}
        for corner in CORNERS:
            temp = scalar(params[corner], "temp_ref")
            rows = transfer_rows(simulate(folder, params[corner], r_ext=1000, temp_c=temp, transfer=True))
            for row in rows:
                writer.writerow([corner, int(row["code"]), f"{row['s21_db']:.4f}", f"{row['gm_ms']:.4f}"])
            table[corner] = rows
        for code in list(range(0, 64, 8)) + [63]:
            lines.append(f"| {code} | " + " | ".join(f"{table[c][code]['s21_db']:.2f}" for c in CORNERS) + " |")

    # SEEDED CALIBRATIONS
    raw_sigma, sigma, samples = comparator_sigma_mv(arguments.comparator)
    lines += ["", "## Seeded calibrations", "",
              f"{CALIBRATIONS} calibrations at each corner, seed 1, with a comparator offset drawn from a normal "
              f"distribution of sigma {raw_sigma:.2f} mV about the corner's own offset, which reverses with the "
              f"swap as the devices' offset does, so the two searches cancel it. The sigma is that of the offset "
              f"with the swap low over {samples} mismatch samples of the comparator testbench at tt, whose "
              f"+/-{RAMP_MV:g} mV ramp found every sample's crossing. The offset left after the two searches (the "
              f"mean of the offsets with the swap low and high) has a sigma of {sigma:.2f} mV over the same samples, "
              f"which is not drawn. Comparator noise is {NOISE_MV} mV rms at each decision, an estimate, because "
              f"ngspice's devices are silent in transient.", "",
              "| Corner | Codes | S21 mean (dB) | S21 sigma (dB) | S21 lowest (dB) | S21 highest (dB) | cal_fault | Below 8 dB |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        temp = scalar(params[corner], "temp_ref")
        runs = model_bench.model_runs(simulate(folder, params[corner], r_ext=1000, temp_c=temp, seed=1,
                                               calibrations=CALIBRATIONS, offset_sigma=raw_sigma / 1000.0,
                                               noise_sigma=NOISE_MV / 1000.0))
        if len(runs) != CALIBRATIONS:
            raise MeasureError(f"{corner}: the model printed {len(runs)} calibrations")
        gains = [run["s21_db"] for run in runs]
        codes = [int(run["code"]) for run in runs]
        lines.append(f"| {corner} | {min(codes)} to {max(codes)} | {statistics.mean(gains):.3f} | "
                     f"{statistics.stdev(gains):.3f} | {min(gains):.2f} | {max(gains):.2f} | "
                     f"{sum(int(run['fault']) for run in runs)} | {sum(g < GAIN_FLOOR_DB for g in gains)} |")
        if not all(math.isfinite(g) for g in gains):
            raise MeasureError(f"{corner}: a calibration gave no finite gain")

    (out / "records.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
