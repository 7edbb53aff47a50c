#!/usr/bin/env python3
import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rf_bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from rf_bench import BenchError  # noqa: E402

ROOT = rf_bench.ROOT
CODES = 64
TAP_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
GAIN_HZ = 0.8e9                 # the rf bench's mid-band point
NOISE_HZ = 1.0e9
PROBE_V = 2e-3                  # gate step for gm
R_EXT = 1000.0
SOURCE_OHMS = 50.0
TEMP_ENDS = (-40.0, 85.0)
MODEL_SOURCES = ["rtl/cuadamp_cal.sv", "model/cuadamp_model.sv", "benches/model_tb.sv"]


# BLOCK CIRCUIT
# Bias, DAC, the core's cells and replica pair, and the sense mirror, with the
# code set by bench sources from one swept voltage.
def code_bits():
    lines = ["vcode code 0 dc 0"]
    for bit in range(6):
        weight = 2 ** bit
        lines.append(f"bcode{bit} code{bit} 0 v = {{vdd}} * (floor(v(code) / {weight} + 0.001)"
                     f" - 2 * floor(v(code) / {2 * weight} + 0.001))")
    return "\n".join(lines)


def block_circuit(drains):
    return f"""
vsupply vdd 0 dc {{vdd}}
iref iref 0 dc 20u
rref iref 0 100meg
xbias iref vbp step_p step_n vg_cal vth vdd 0 cuadamp_bias
xdac code5 code4 code3 code2 code1 code0 vbp vg_cal vdd 0 cuadamp_dac
{code_bits()}

* the cells' gates follow vg_cal through a bench buffer, so a probe on them
* leaves the DAC and the replica pair alone
egate gate_dc 0 vg_cal 0 1
vprobe gate_dc gate dc 0 ac 0
xcore gate gate gate gate d1 d2 d3 d4 drain_a drain_b step_p step_n swap swap_b vcas vdd 0 cuadamp_core
{drains}
va sense_a drain_a dc 0
vb sense_b drain_b dc 0
xsense sense_a sense_b swap swap_b park_b rext vdd 0 cuadamp_sense
vpark_b park_b 0 dc {{vdd}}
vcas vcas 0 dc {{0.7 * vdd}}
vswap swap 0 dc 0
vswap_b swap_b 0 dc {{vdd}}
rext rext 0 {R_EXT:g}
"""


AMMETERS = "\n".join(f"vd{k} vdd d{k} dc 0 ac 0" for k in range(1, 5))


# Control lines take no parameter expressions, so the supply goes in as a number.
def dc_deck(env, folder, temp_alt):
    sweep = "dc vcode 0 63 1"
    supply = float(env["vdd"])
    return rf_bench.preamble(env, folder, "cuadamp model bench, DAC sweep") + block_circuit(AMMETERS) + f"""
.control
set num_threads=1
{sweep}
let icells = i(vd1) + i(vd2) + i(vd3) + i(vd4)
let idelta = i(va) - i(vb)
wrdata dc_ref.dat v(vg_cal) icells idelta v(rext) v(vth)
alter vprobe dc={PROBE_V}
{sweep}
let icells = i(vd1) + i(vd2) + i(vd3) + i(vd4)
wrdata dc_ref_probe.dat icells
alter vprobe dc=0
alter vswap dc={supply}
alter vswap_b dc=0
{sweep}
wrdata dc_swap.dat v(rext)
alter vswap dc=0
alter vswap_b dc={supply}

alter vcode dc=32
alter rext=1e9
op
print v(rext)
alter rext={R_EXT:g}

option temp={temp_alt}
{sweep}
let icells = i(vd1) + i(vd2) + i(vd3) + i(vd4)
let idelta = i(va) - i(vb)
wrdata dc_alt.dat icells idelta v(rext) v(vth)
alter vprobe dc={PROBE_V}
{sweep}
let icells = i(vd1) + i(vd2) + i(vd3) + i(vd4)
wrdata dc_alt_probe.dat icells
.endc
.end
"""


def ac_deck(env, folder):
    loop = " ".join(str(code) for code in TAP_CODES)
    return rf_bench.preamble(env, folder, "cuadamp model bench, taps and inductors") + block_circuit(AMMETERS) + f"""
* inductors alone
xinductor ind 0 cuadamp_ind l=3.98n
iinductor 0 ind dc 0 ac 1
xend end 0 cuadamp_ind l=3.184n
iend 0 end dc 0 ac 1

* one line tap with its neighbours grounded
xline 0 0 tap 0 0 0 0 cuadamp_line
vtap tap 0 dc 0 ac 1

.control
set num_threads=1
foreach code {loop}
alter vcode dc=$code
op
alter @vprobe[acmag]=1
ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}
let y21 = -(i(vd1) + i(vd2) + i(vd3) + i(vd4)) / 4
let y11 = -i(vprobe) / 4
print y21 y11
alter @vprobe[acmag]=0
alter @vd1[acmag]=1
alter @vd2[acmag]=1
alter @vd3[acmag]=1
alter @vd4[acmag]=1
ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}
let y22 = -(i(vd1) + i(vd2) + i(vd3) + i(vd4)) / 4
print y22
alter @vd1[acmag]=0
alter @vd2[acmag]=0
alter @vd3[acmag]=0
alter @vd4[acmag]=0
end
print v(ind) v(end) i(vtap)
.endc
.end
"""


def noise_deck(env, folder):
    loop = " ".join(str(code) for code in TAP_CODES)
    loads = "\n".join(f"rd{k} vdd d{k} 1 noisy=0" for k in range(1, 5))
    return rf_bench.preamble(env, folder, "cuadamp model bench, cell noise") + block_circuit(loads) + f"""
* vg_cal's noise reaches every gate through the bench buffer, where the
* amplifier decouples its gate bias, so it is filtered here
cquiet vg_cal 0 1u
.control
set num_threads=1
foreach code {loop}
alter vcode dc=$code
op
noise v(d1, vdd) vprobe lin 1 {NOISE_HZ:g} {NOISE_HZ:g}
print onoise_spectrum
destroy all
end
.endc
.end
"""


# NGSPICE OUTPUT
def numbers(text, name, count):
    """Every value printed as 'name = value' (complex as 're,im'), in order."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != count:
        raise MeasureError(f"ngspice printed {name} {len(found)} times, expected {count}")
    values = []
    for word in found:
        try:
            parts = [float(part) for part in word.split(",")]
        except ValueError:
            raise MeasureError(f"{name} = {word} is not a number") from None
        if len(parts) == 1:
            values.append(parts[0])
        elif len(parts) == 2:
            values.append(complex(*parts))
        else:
            raise MeasureError(f"{name} = {word} is not a number")
    return values


def sweep_columns(folder, name, columns):
    data = measure.read_wrdata(Path(folder) / name, columns)
    for column in columns:
        codes = [round(x) for x, _ in data[column]]
        if codes != list(range(CODES)):
            raise MeasureError(f"{name}: {column} does not hold codes 0 to 63")
    return {column: [value for _, value in data[column]] for column in columns}


def interpolate(grid, values, code):
    for (low, low_value), (high, high_value) in zip(zip(grid, values), zip(grid[1:], values[1:])):
        if low <= code <= high:
            return low_value + (high_value - low_value) * (code - low) / (high - low)
    raise MeasureError(f"code {code} is off the tap grid")


# BLOCK FIGURES
def characterise(env, folder):
    temp_ref = float(env["temp"])
    temp_alt = TEMP_ENDS[1] if temp_ref <= 27.0 else TEMP_ENDS[0]
    params = {"temp_ref": [temp_ref], "temp_alt": [temp_alt], "gain_frequency": [GAIN_HZ],
              "noise_frequency": [NOISE_HZ]}

    # gm, sensed current and threshold against code
    text = rf_bench.run(folder, "model_dc", dc_deck(env, folder, temp_alt))
    ref = sweep_columns(folder, "dc_ref.dat", ["vg", "icells", "idelta", "rext", "vth"])
    ref_probe = sweep_columns(folder, "dc_ref_probe.dat", ["icells"])
    swap = sweep_columns(folder, "dc_swap.dat", ["rext"])
    alt = sweep_columns(folder, "dc_alt.dat", ["icells", "idelta", "rext", "vth"])
    alt_probe = sweep_columns(folder, "dc_alt_probe.dat", ["icells"])

    # the probe lowers the gates, so the cells' current falls
    params["gm"] = [(a - b) / PROBE_V / 4 for a, b in zip(ref["icells"], ref_probe["icells"])]
    params["gm_alt"] = [(a - b) / PROBE_V / 4 for a, b in zip(alt["icells"], alt_probe["icells"])]
    params["sense"] = [v / R_EXT for v in ref["rext"]]
    params["sense_alt"] = [v / R_EXT for v in alt["rext"]]
    params["sense_swap"] = [v / R_EXT for v in swap["rext"]]
    params["delta"] = ref["idelta"]
    params["delta_alt"] = alt["idelta"]
    params["vth_ref"] = [sum(ref["vth"]) / CODES]
    params["vth_alt"] = [sum(alt["vth"]) / CODES]
    params["v_compliance"] = numbers(text, "v(rext)", 1)
    for name in ("gm", "gm_alt", "delta", "delta_alt", "sense", "sense_alt", "sense_swap"):
        if min(params[name]) <= 0.0:
            raise MeasureError(f"{name} is not positive at every code")

    # taps, inductors and the line's own wire
    text = rf_bench.run(folder, "model_ac", ac_deck(env, folder))
    omega = 2 * math.pi * GAIN_HZ
    y11 = numbers(text, "y11", len(TAP_CODES))
    y22 = numbers(text, "y22", len(TAP_CODES))
    inductor = numbers(text, "v(ind)", 1)[0]
    end = numbers(text, "v(end)", 1)[0]
    tap = -numbers(text, "i(vtap)", 1)[0]
    params["inductor_l"], params["inductor_r"] = [inductor.imag / omega], [inductor.real]
    params["end_l"], params["end_r"] = [end.imag / omega], [end.real]
    params["wire_c"] = [(tap - 2 / inductor).imag / omega]
    for name, admittances in (("gate", y11), ("drain", y22)):
        capacitance = [y.imag / omega for y in admittances]
        conductance = [y.real for y in admittances]
        params[f"tap_{name}_c"] = [interpolate(TAP_CODES, capacitance, code) for code in range(CODES)]
        params[f"tap_{name}_g"] = [interpolate(TAP_CODES, conductance, code) for code in range(CODES)]

    # channel noise of one cell, as gamma = in^2 / (4 k T gm)
    text = rf_bench.run(folder, "model_noise", noise_deck(env, folder))
    onoise = numbers(text, "onoise_spectrum", len(TAP_CODES))
    kelvin = temp_ref + 273.15
    gammas = []
    for code, density in zip(TAP_CODES, onoise):
        gammas.append(density ** 2 / (4 * measure.BOLTZMANN * kelvin * params["gm"][code]))
    params["gamma"] = [interpolate(TAP_CODES, gammas, code) for code in range(CODES)]

    # The testbench gives V(rext) - vth at the flip in both swap states. The
    # devices' own offset reverses with the swap and the sources' kickback
    # does not, so half the difference is the first and the mean the second.
    low, high = comparator_offsets(env, folder)
    params["comparator_offset"] = [(low - high) / 2000.0]
    params["comparator_shift"] = [(low + high) / 2000.0]
    return params


def comparator_offsets(env, folder):
    """The comparator testbench, run here at this corner with this netlist: offsets with swap low and high, in mV."""
    deck = ROOT / "benches" / "comparator.sp"
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read {deck}: {error.strerror}") from None
    body = [lines[0], f".include {env['header']}", f".include {env['netlist']}", *lines[1:]]
    text = rf_bench.run(folder, "model_comparator", "\n".join(body) + "\n")
    return numbers(text, "offset_mv", 1)[0], numbers(text, "offset_swapped_mv", 1)[0]


# TERMINATION TRIM
def block_deck(env, folder, name):
    """One of the project's block decks at this corner, on the leaves that signoff netlisted for this bench."""
    path = ROOT / "benches" / f"{name}.sp"
    try:
        body = path.read_text().split("\n", 1)[1]
    except (OSError, IndexError):
        raise BenchError(f"can't read {path}") from None
    deck = f"cuadamp model bench, {name} block\n.include {env['header']}\n.include {env['netlist']}\n{body}"
    return rf_bench.run(folder, f"model_{name}", deck)


def termination_parameters(env, folder):
    """The trim's legs, copy ratio and decision offset at this corner, from the terminations' and the trim's decks.

    The replica is four times each termination leg without the half-step leg,
    so four times its conductance is the fixed legs and the steps as the
    replica's switches give them. What a termination has more at code 0 is its
    half-step leg, and its own switches show as a smaller step.
    """
    return leg_parameters(block_deck(env, folder, "term"), block_deck(env, folder, "trim"))


def leg_parameters(term, trim):
    """The trim's model parameters from what the terminations' and the trim's decks printed."""
    def conductance(text, name):
        ohms = rf_bench.number(text, name)
        if ohms <= 0.0:
            raise MeasureError(f"{name} is {ohms} ohm")
        return 1.0 / ohms

    replica = [4.0 * conductance(trim, f"r_code{code}_ohm") for code in (0, 31)]
    step = (replica[1] - replica[0]) / 31.0
    gate = [conductance(term, f"r_gate_c{code}") for code in (0, 31)]
    drain = [conductance(term, f"r_drain_c{code}") for code in (0, 31)]
    v_rext = rf_bench.number(trim, "i_t_ua") * 1e-6 * R_EXT
    return {
        "term_fixed_g": [replica[0]],
        "term_half_g": [gate[0] - replica[0]],
        "term_step_g": [step],
        "term_switch_gate": [step / ((gate[1] - gate[0]) / 31.0) - 1.0],
        "term_switch_drain": [step / ((drain[1] - drain[0]) / 31.0) - 1.0],
        "trim_ratio_error": [rf_bench.number(trim, "copy_error_pct") / 100.0],
        "trim_offset": [rf_bench.number(trim, "offset_mv") * 1e-3 / v_rext],
    }


def write_params(path, params):
    with open(path, "w") as handle:
        for name, values in params.items():
            for index, value in enumerate(values):
                if not math.isfinite(value):
                    raise MeasureError(f"{name}[{index}] is not finite")
                handle.write(f"{name} {index} {value:.9e}\n")


# MODEL
def run_model(folder, params_file, *plusargs):
    binary = Path(folder) / "model.vvp"
    sources = [str(ROOT / name) for name in MODEL_SOURCES]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on the model: {(built.stderr or built.stdout).strip()}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={Path(params_file).resolve()}", *plusargs],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    (Path(folder) / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"FATAL|ERROR", done.stdout + done.stderr):
        raise BenchError(f"the model failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return done.stdout


def model_lines(text, tag):
    """Lines 'TAG INDEX name value name value ...' that the model testbench prints."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append({key: float(value) for key, value in zip(words[2::2], words[3::2])})
            except ValueError:
                raise MeasureError(f"the model printed an unreadable line: {line}") from None
    if not rows:
        raise MeasureError(f"the model printed no {tag} line")
    return rows


def model_runs(text):
    return model_lines(text, "calibration")


# TRANSISTORS
def transistor_gain(env, folder):
    codes, _ = rf_bench.calibration(env, folder)
    rf_bench.run(folder, "sparameters", rf_bench.sparameter_deck(env, folder, codes["code"], codes["trim_code"]))
    names = ["s11", "s21", "s12", "s22"]
    data = measure.read_wrdata(Path(folder) / "sparameters.dat", names)
    figures = measure.two_port(*(data[name] for name in names))
    text = rf_bench.run(folder, "noise", rf_bench.noise_deck(env, folder, codes["code"], codes["trim_code"]))
    nf = measure.noise_figure_db(rf_bench.number(text, "inoise_spectrum"), SOURCE_OHMS)
    return codes["code"], codes["trim_code"], figures["s21_mid_db"], nf


def main():
    env = rf_bench.environment()
    env["temp"] = rf_bench.os.environ.get("SIGNOFF_TEMP", "")
    if not env["temp"]:
        raise BenchError("SIGNOFF_TEMP is not set; signoff runs this bench")
    folder = env["dir"]

    params = characterise(env, folder)
    params.update(termination_parameters(env, folder))
    params_file = Path(folder) / "model_params.txt"
    write_params(params_file, params)
    run = model_runs(run_model(folder, params_file, f"+temp_c={env['temp']}", f"+r_ext={R_EXT:g}"))[0]

    code, trim_code, s21, nf = transistor_gain(env, folder)
    figures = {
        "model_code": run["code"],
        "code": code,
        "code_error": abs(run["code"] - code),
        "model_s21_db": run["s21_db"],
        "s21_mid_db": s21,
        "gain_error_db": abs(run["s21_db"] - s21),
        "model_nf_db": run["nf_db"],
        "nf_1g_db": nf,
        "model_gm_ms": run["gm_ms"],
        "model_trim_code": run["trim_code"],
        "trim_code": trim_code,
        "trim_code_error": abs(run["trim_code"] - trim_code),
        "model_r_term_ohm": run["r_term_ohm"],
        "model_lf_gain_db": run["lf_gain_db"],
        "comparator_offset_mv": 1000.0 * params["comparator_offset"][0],
        "comparator_shift_mv": 1000.0 * params["comparator_shift"][0],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
