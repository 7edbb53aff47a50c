#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

SPREAD_DB = 1.0                # mid-band S21 against its typical value
LINE = re.compile(r"(\w+) = (\S+)")
FORMATS = {"s21_mid_db": ".3f", "code": ".2f", "code_split": ".2f", "code_lean": ".2f"}
TRIM_FORMATS = {"trim_code": ".2f", "r_term_error_pct": ".3f"}   # rows when every sample printed them


class InputError(Exception):
    pass


def read_run(folder):
    """Figures that the rf bench printed in one run folder."""
    path = folder / "command.log"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path} is missing") from None

    result = {}
    for line in filter(None, map(str.strip, lines)):
        match = LINE.fullmatch(line)
        try:
            if not match:
                raise ValueError
            value = float(match[2])
        except ValueError:
            raise InputError(f"{path}: '{line}' is not 'name = number'; the run failed or its log is garbled") from None
        if match[1] in result:
            raise InputError(f"{path}: {match[1]} is printed twice")
        result[match[1]] = value

    for name in ("s21_mid_db", "code", "code_first", "code_second"):
        if name not in result:
            raise InputError(f"{path}: no {name}; the run did not finish")
    return result


def read_runs(folder, corner="tt"):
    """(typical run or None, samples by name) from signoff sim's --out folder, samples at the given corner."""
    runs = Path(folder) / "spec" / "rf"
    if not runs.is_dir():
        raise InputError(f"{runs} is missing; run make mc")
    sample = re.compile(rf"{re.escape(corner)}_sample_\d+")
    samples = {path.name: read_run(path) for path in sorted(runs.iterdir()) if sample.fullmatch(path.name)}
    typical = read_run(runs / "tt") if (runs / "tt").is_dir() else None
    return typical, samples


def read_nominal(folder, corner):
    """The run without mismatch at the samples' own corner."""
    run = Path(folder) / "spec" / "rf" / corner
    if not run.is_dir():
        raise InputError(f"{run} is missing; the held code needs the nominal run at {corner}")
    return read_run(run)


def add_split(samples):
    """code_second - code_first where the bench printed no code_split; True if any was added."""
    added = False
    for figures in samples.values():
        if "code_split" not in figures:
            figures["code_split"] = figures["code_second"] - figures["code_first"]
            added = True
    return added


def add_lean(samples):
    """code less the mean of the two searches' codes."""
    for figures in samples.values():
        figures["code_lean"] = figures["code"] - (figures["code_first"] + figures["code_second"]) / 2.0


def lean_fit(samples, nominal_code):
    """Least-squares line of code - nominal_code against code_split^2: (slope, its standard error)."""
    points = [(figures["code_split"] ** 2, figures["code"] - nominal_code) for figures in samples.values()]
    if len(points) < 3:
        raise InputError(f"a slope and its error need three samples, not {len(points)}")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread_x = sum((x - mean_x) ** 2 for x, _ in points)
    if spread_x == 0.0:
        raise InputError("every sample has the same split, so no slope can be fitted")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread_x
    intercept = mean_y - slope * mean_x
    residual = sum((y - intercept - slope * x) ** 2 for x, y in points) / (len(points) - 2)
    return slope, math.sqrt(residual / spread_x)


def statistics(samples, name):
    """Mean, sample sigma (N - 1), and the lowest and highest (value, sample)."""
    values = [(figures[name], sample) for sample, figures in samples.items()]
    mean = sum(value for value, _ in values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value, _ in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def spread(mean, sigma, typical):
    """Offsets of mean - 3 sigma and mean + 3 sigma from typical, and whether both lie within the limit."""
    below, above = mean - 3.0 * sigma - typical, mean + 3.0 * sigma - typical
    return below, above, max(abs(below), abs(above)) <= SPREAD_DB


def worst_departure(samples, typical):
    """Largest |s21_mid_db - typical| over the samples, with its sample."""
    return max((abs(figures["s21_mid_db"] - typical), sample) for sample, figures in samples.items())


def faults(samples):
    """Samples whose calibration raised cal_fault."""
    if any("cal_fault" not in figures for figures in samples.values()):
        raise InputError("a sample printed no cal_fault")
    return sorted(sample for sample, figures in samples.items() if figures["cal_fault"] != 0)


def summary(samples, typical, source, computed_split, nominal, corner="tt"):
    lines = [f"# Mismatch at {corner}", "",
             f"{len(samples)} samples of the rf bench at {corner}. Sigma is the sample standard deviation.", ""]
    if computed_split:
        lines += ["The bench does not print code_split, so it is computed as code_second - code_first.", ""]
    lines += ["code_lean is the held code less the mean of the two searches' codes.", ""]

    lines += ["| Figure | Mean | Sigma | Lowest | Highest |", "|---|---|---|---|---|"]
    results = {}
    formats = dict(FORMATS)
    for name, form in TRIM_FORMATS.items():
        if all(name in figures for figures in samples.values()):
            formats[name] = form
    for name, form in formats.items():
        mean, sigma, lowest, highest = results[name] = statistics(samples, name)
        lines.append(f"| {name} | {mean:{form}} | {sigma:{form}} | {lowest[0]:g} ({lowest[1]}) "
                     f"| {highest[0]:g} ({highest[1]}) |")

    slope, error = lean_fit(samples, nominal["code"])
    lines += ["", f"The split has a sigma of {results['code_split'][1]:.2f} codes. The mean held code lies "
                  f"{results['code'][0] - nominal['code']:+.2f} codes from the nominal run's code "
                  f"{nominal['code']:g} at {corner}. Against the split squared, the held code less the nominal "
                  f"one has a slope of {slope:.4f} codes a code squared (standard error {error:.4f})."]

    mean, sigma = results["s21_mid_db"][:2]
    below, above, holds = spread(mean, sigma, typical)
    verdict = "holds" if holds else "does not hold"
    lines += ["", f"Mean - 3 sigma and mean + 3 sigma of s21_mid_db are {below:+.3f} dB and {above:+.3f} dB "
                  f"from the typical {typical:.3f} dB ({source}). The spread {verdict} within {SPREAD_DB:g} dB."]
    departure, worst = worst_departure(samples, typical)
    raised = faults(samples)
    lines += ["", f"The sample farthest from the typical value is {worst}, {departure:.3f} dB away. "
                  f"cal_fault was raised in {len(raised)} of {len(samples)} samples"
                  + (f" ({', '.join(raised)})." if raised else ".")]
    return "\n".join(lines) + "\n", verdict


def main(arguments):
    parser = argparse.ArgumentParser(description="Mean, sigma and worst of the rf bench's mismatch samples")
    parser.add_argument("runs", help="signoff sim's --out folder")
    parser.add_argument("output", help="summary to write (markdown)")
    parser.add_argument("--samples", type=int, help="samples that must be there")
    parser.add_argument("--typical", type=float, help="typical mid-band S21 in dB, in place of the tt run's")
    parser.add_argument("--typical-runs", help="signoff sim's --out folder that holds the tt run, if the samples' does not")
    parser.add_argument("--corner", default="tt", help="corner of the samples")
    options = parser.parse_args(arguments)

    try:
        typical, samples = read_runs(options.runs, options.corner)
        if options.typical_runs is not None:
            typical, _ = read_runs(options.typical_runs)
            if typical is None:
                raise InputError(f"{options.typical_runs} holds no tt run")
        if options.samples is not None and len(samples) != options.samples:
            raise InputError(f"{options.runs} holds {len(samples)} samples, not {options.samples}")
        if len(samples) < 2:
            raise InputError(f"{options.runs} holds {len(samples)} samples; a sigma needs two")
        if options.typical is not None:
            reference, source = options.typical, "given"
        elif typical is not None:
            reference, source = typical["s21_mid_db"], "tt run"
        else:
            raise InputError(f"{options.runs} holds no tt run; give --typical")
        nominal = read_nominal(options.runs, options.corner)
    except InputError as error:
        sys.exit(f"mc_summary: {error}")

    try:
        computed_split = add_split(samples)
        add_lean(samples)
        text, verdict = summary(samples, reference, source, computed_split, nominal, options.corner)
    except InputError as error:
        sys.exit(f"mc_summary: {error}")
    Path(options.output).write_text(text)
    print(f"mc_summary: the mid-band spread {verdict} at three sigma; wrote {options.output}")


if __name__ == "__main__":
    main(sys.argv[1:])
