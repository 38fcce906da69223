#!/usr/bin/env python3
"""Model against transistors: block benches, then start-up of both."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Block benches and the figures the model takes from each
BLOCKS = [
    ("pump_block", {}, ["q_clk_pc_vdd", "q_clk_pc_2v5", "q_clk_pc_3v0", "q_clk_pc_3v5",
                        "q_clk_pc_4v0", "q_clk_pc_4v75", "q_clk_pc_5v0", "q_clk_pc_5v25"]),
    ("detector_block", {}, ["trip_rise_v", "trip_fall_v", "delay_ns", "delay_fall_ns", "idiv_na"]),
    ("floor_block", {}, ["q_refresh_pc"]),
    ("lsdelay", {"vpp": "5.0"}, ["tpd_rise_ns", "tpd_fall_ns"]),
    ("rail_block", {}, ["vpp_parked_v", "c_rail_pf"]),
]
STARTUP_LOAD = "1u"

# Stage input reservoirs of the pump, node k at (k - 1)/4 of the way from VDD to VPP
STAGE_NODES = {"V2": 1, "V3": 2, "V4": 3}
STAGES = 4

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def read_figures(text):
    """Every 'name = number' line of a run's output, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def pick(figures, names, source):
    """The named figures, each present and finite."""
    chosen = {}
    for name in names:
        if name not in figures:
            raise BenchError(f"{source}: {name} was not printed")
        if not math.isfinite(figures[name]):
            raise BenchError(f"{source}: {name} is {figures[name]}")
        chosen[name] = figures[name]
    return chosen


def startup_error_pct(model_us, transistor_us):
    """Model start-up time against the transistors', in percent of the transistors'."""
    if not transistor_us > 0 or not model_us > 0:
        raise BenchError(f"start-up times must be positive: model {model_us}, transistors {transistor_us}")
    return 100.0 * abs(model_us - transistor_us) / transistor_us


def compose_deck(bench, header, netlist, params):
    """A bench deck on the corner's header and netlist."""
    lines = Path(ROOT, "benches", bench + ".sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        # anchor the deck's own includes at the project's root, since the deck runs in its own folder
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}",
            ".option reltol=1e-3 method=gear"]
    head += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(head + body) + "\n"


def run_deck(bench, params, folder, header, netlist):
    """Run one bench deck with ngspice in its own folder and return its figures."""
    work = Path(folder, bench)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "run.sp").write_text(compose_deck(bench, header, netlist, params))
    print(f"model: running {bench}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench}: ngspice exited with {result.returncode}, see {work / 'run.log'}")
    return read_figures(result.stdout)


def stage_capacitors(netlist_text):
    """Capacitor instances from each stage input of the pump to VSS, by node."""
    found = {node: [] for node in STAGE_NODES}
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "pump"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xc" and len(words) > 3:
            if words[1] in found and words[2] == "VSS" and "cap" in line.lower():
                found[words[1]].append(line)
    missing = [node for node, lines in found.items() if not lines]
    if missing:
        raise BenchError(f"the pump's netlist has no capacitor on {', '.join(missing)}")
    return found


def stage_deck(found, header):
    """A deck that charges each stage reservoir from 1 uA for 1 us."""
    lines = ["* Pump stage reservoirs", f".include {header}"]
    for node, instances in found.items():
        for index, instance in enumerate(instances):
            words = instance.split()
            lines.append(" ".join([f"{words[0]}_{node}_{index}", f"n{node}", "0"] + words[3:]))
        lines.append(f"I{node} 0 n{node} 1u")
        lines.append(f"R{node} n{node} 0 1e12")
    lines += [".control", "tran 10n 1u 0 10n uic"]
    lines += [f"let c_{node.lower()}_pf = 1u * 1u / v(n{node})[length(time) - 1] * 1e12" for node in found]
    lines += ["print " + " ".join(f"c_{node.lower()}_pf" for node in found), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_reservoirs(folder, header, netlist):
    """The stage reservoirs' share of the rail's capacitance during start-up, in pF.

    Node k rises by (k - 1)/4 of the rail's rise, and its charge is taken from the pump's output in the
    same ratio, so each adds C ((k - 1)/4)^2.
    """
    found = stage_capacitors(Path(netlist).read_text())
    work = Path(folder, "stage_caps")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "run.sp").write_text(stage_deck(found, header))
    print("model: measuring the pump's stage reservoirs", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"stage reservoirs: ngspice exited with {result.returncode}")
    names = [f"c_{node.lower()}_pf" for node in found]
    caps = pick(read_figures(result.stdout), names, "stage reservoirs")
    share = sum(caps[f"c_{node.lower()}_pf"] * (rank / STAGES) ** 2 for node, rank in STAGE_NODES.items())
    return caps, share


def compile_model(image, benches):
    """Compile the model, its parameter package first, with the given bench sources into an image."""
    sources = [ROOT / "rtl/model/model_params.sv"] + sorted(ROOT.glob("rtl/model/*_model.sv")) + benches
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    return image


def run_model(folder, param_file, iload_a):
    """Compile the model and its start-up bench, and return the start-up time in us."""
    print("model: compiling the real-number model", flush=True)
    image = compile_model(Path(folder, "model_startup.vvp"), [ROOT / "tb/model_startup.sv"])
    print("model: running the model's start-up", flush=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={param_file}", f"+iload={iload_a}"],
                            cwd=folder, capture_output=True, text=True)
    Path(folder, "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("model start-up failed:\n" + result.stdout + result.stderr)
    return pick(read_figures(result.stdout), ["t_vpp_us"], "model start-up")["t_vpp_us"]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as error:
        print(f"model: the corner's environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        # Collect the model's parameters at this corner
        params = {"vdd": vdd, "vref": vref}
        for bench, bench_params, names in BLOCKS:
            figures = run_deck(bench, bench_params, folder, header, netlist)
            params.update(pick(figures, names, bench))
        caps, share = stage_reservoirs(folder, header, netlist)
        params.update(caps)
        params["c_stage_share_pf"] = share
        for name, value in params.items():
            if name.startswith("q_clk_pc") and value <= 0:
                raise BenchError(f"pump_block: {name} is {value}, not a valid run")
        param_file = folder / "model.params"
        param_file.write_text("".join(f"{name} {value:.6g}\n" for name, value in params.items()))

        # Start up both
        model_us = run_model(folder, param_file, 1e-6)
        figures = run_deck("startup", {"iload": STARTUP_LOAD}, folder, header, netlist)
        transistor_us = pick(figures, ["t_vpp_us"], "startup")["t_vpp_us"]
        error = startup_error_pct(model_us, transistor_us)
    except BenchError as error_text:
        print(f"model: {error_text}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"t_vpp_model_us = {model_us:.4g}")
    print(f"t_vpp_transistor_us = {transistor_us:.4g}")
    print(f"startup_err_pct = {error:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
