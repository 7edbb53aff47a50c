#!/usr/bin/env python3
"""Source rise of the drawn core's gain devices above its vss port, at the calibrated bias."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CORE = "cuadamp_core"
CELL_GATES = ["g1", "g2", "g3", "g4"]
REPLICA_GATES = ["xreplica_gate_a", "xreplica_gate_b"]
GROUND = "vss"
GM_TARGET = 0.035             # per cell, as the loop sets it
STEP_V = 0.030                # replica halves above and below the cells' bias
# 20 mV steps around the 35 mS point at tt (about 0.755 V), where the row is
# judged. The point then lies within 1 mV of a 2 mV sweep's. A point outside
# the sweep fails the measure, and the bench.
SWEEP = (0.70, 0.82, 0.02)    # gate bias sweep for the 35 mS point, V


class BenchError(Exception):
    pass


def net_of(node):
    """The net that a piece of an extracted net belongs to (NET__piece)."""
    return node.split("__", 1)[0].lower()


def core_block(text):
    found = re.findall(rf"(?ims)^\s*\.subckt\s+{CORE}\b([^\n]*)\n(.*?)^\s*\.ends\b", text)
    if len(found) != 1:
        raise BenchError(f"the netlist defines {CORE} {len(found)} times")
    ports, body = found[0]
    ports = ports.split()
    if GROUND not in [port.lower() for port in ports]:
        raise BenchError(f"{CORE} has no {GROUND} port")
    return ports, re.sub(r"\n\+", " ", body)


def sources(text):
    """{gate net: [source node of each device on it]} for the cells' and the replica's gain devices."""
    ports, body = core_block(text)
    wanted = CELL_GATES + REPLICA_GATES
    found = {gate: [] for gate in wanted}
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx" or not any("nfet" in word.lower() for word in words):
            continue
        model = next(n for n, word in enumerate(words) if "nfet" in word.lower())
        if model != 5:
            raise BenchError(f"cannot read the transistor '{line[:80]}'")
        drain, gate, source = words[1], words[2], words[3]
        if net_of(gate) not in found:
            continue
        grounded = [node for node in (drain, source) if net_of(node) == GROUND]
        if len(grounded) != 1:
            raise BenchError(f"{words[0]} on {net_of(gate)} has {len(grounded)} terminals on {GROUND}")
        found[net_of(gate)].append(grounded[0].lower())
    if missing := [gate for gate, nodes in found.items() if not nodes]:
        raise BenchError(f"no transistor on {', '.join(missing)}")
    return ports, found


def deck(header, netlist, ports, nodes, vdd, gate=None):
    """The operating point deck. With gate None the cells' bias is the 35 mS point."""
    wiring = {"g1": "gate", "g2": "gate", "g3": "gate", "g4": "gate",
              "d1": "d1", "d2": "d2", "d3": "d3", "d4": "d4",
              "drain_a": "vdd", "drain_b": "vdd", "step_p": "step_p", "step_n": "step_n",
              "swap": "0", "swap_b": "vdd", "vcas": "vcas", "vdd": "vdd", "vss": "vss",
              "dump": "vdd", "cut6": "0", "cut6_b": "vdd", "cut12": "0", "cut12_b": "vdd"}
    if unknown := [port for port in ports if port.lower() not in wiring]:
        raise BenchError(f"{CORE} has ports that the bench does not know: {', '.join(unknown)}")
    start, stop, step = SWEEP
    lines = [
        f"{CORE} source rise bench",
        f".include {header}",
        f".include {netlist}",
        "* KLU, because the default sparse solver takes over ten minutes on the extracted core.",
        "* The wiring spans 1.8 mohm to 2e12 ohm. At the default pivrel (1e-3) some of",
        "* Magic's node orders left gmin and source stepping failing.",
        ".options klu pivrel=0.1",
        "",
        "* SUPPLY AND BIAS",
        f"Vdd vdd 0 {vdd}",
        f"Vcas vcas 0 {0.7 * vdd:.6g}",
        "Vss vss 0 0",
        f"Vgate gate 0 {gate if gate is not None else 0.8}",
        "* swap low: step_p reaches gate_a and step_n gate_b",
        "Ep step_p_in 0 gate 0 1",
        f"Vp step_p step_p_in {STEP_V}",
        "En step_n_in 0 gate 0 1",
        f"Vn step_n_in step_n {STEP_V}",
        *(f"Vd{n} vdd d{n} 0" for n in range(1, 5)),
        "",
        f"Xcore {' '.join(wiring[port.lower()] for port in ports)} {CORE}",
        "",
        ".control",
        "set num_threads=1",
    ]
    if gate is None:
        lines += [
            f"dc Vgate {start} {stop} {step}",
            "let gm = deriv(i(Vd1) + i(Vd2) + i(Vd3) + i(Vd4)) / 4",
            f"meas dc vg_cal_v find v(gate) when gm={GM_TARGET}",
            "alter Vgate dc = $&vg_cal_v",
        ]
    lines += ["op", "print v(gate)", "print v(vss)"]
    lines += [f"print i(Vd{n})" for n in range(1, 5)]
    lines += [f"print v(xcore.{node})" for node in nodes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def value(text, name):
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"ngspice printed {name} {len(found)} times")
    try:
        number = float(found[0])
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise BenchError(f"ngspice printed {name} = {found[0]}")
    return number


def rises(text, sources_by_gate):
    """{gate net: (node, largest rise above vss in V)}."""
    ground = value(text, "v(vss)")
    worst = {}
    for gate, nodes in sources_by_gate.items():
        found = [(value(text, f"v(xcore.{node})") - ground, node) for node in nodes]
        rise, node = max(found)
        worst[gate] = (node, rise)
    return worst


def run(folder, body):
    path = Path(folder) / "source_rise.sp"
    path.write_text(body)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {path}") from None
    output = done.stdout + done.stderr
    (Path(folder) / "source_rise.log").write_text(output)
    failed = re.findall(r"(?im)^(?:error|.*\bfatal\b|.*simulation\(s\) aborted|.*timestep too small).*$", output)
    if done.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {path}: {(failed or ['exit status %d' % done.returncode])[0]}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gate", type=float, help="fixed gate bias in V instead of the 35 mS point")
    arguments = parser.parse_args()
    try:
        environment = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "vdd")}
    except KeyError as error:
        sys.exit(f"core_bench: {error.args[0]} is not set; signoff runs this bench")
    try:
        netlist = Path(environment["netlist"]).read_text()
        ports, found = sources(netlist)
        nodes = sorted({node for group in found.values() for node in group})
        output = run(environment["dir"], deck(environment["header"], environment["netlist"], ports, nodes,
                                              float(environment["vdd"]), arguments.gate))
        worst = rises(output, found)
        gate = value(output, "v(gate)")
        currents = [value(output, f"i(vd{n})") for n in range(1, 5)]
    except (BenchError, OSError) as error:
        sys.exit(f"core_bench: {error}")

    print(f"vg_cal_v = {gate:.5f}")
    for n, current in enumerate(currents, 1):
        print(f"id_cell{n}_ma = {current * 1e3:.4f}")
    for net, (node, rise) in worst.items():
        print(f"* {net}: {rise * 1e3:.3f} mV at {node}")
    print(f"source_rise_mv = {max(rise for _, rise in worst.values()) * 1e3:.4f}")


if __name__ == "__main__":
    main()
