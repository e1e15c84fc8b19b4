#!/usr/bin/env python3
"""Sequencer logic bench: reference-model testbench, reset test and the controls' cones."""

import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "peahold_seq.sv"
TESTBENCHES = ["peahold_seq_tb", "peahold_seq_reset_tb"]
STDCELL_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# each of these must be one flop gated by en and por_n, so that no decode reaches it
CONTROLS = ["core_on", "core_onb", "samp", "sampb", "gopen", "gopenb", "boost", "boostb", "bypass", "bypassb"]
ENABLES = ["bufen", "bufenb"]
RESET_INPUTS = {"en", "por_n"}


class BenchError(Exception):
    pass


def run(command, workdir):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


def testbench_failures(name, workdir):
    image = workdir / f"{name}.vvp"
    source = ROOT / "benches" / "logic" / f"{name}.sv"
    run(["iverilog", "-g2012", "-o", str(image), str(source), str(RTL)], workdir)
    log = run(["vvp", "-n", str(image)], workdir)
    (workdir / f"{name}.log").write_text(log)

    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    match = re.search(rf"^{name}: checks (\d+), failures (\d+)$", log, re.M)
    if not match:
        raise BenchError(f"{name} printed no result line")
    checks, failures = (int(group) for group in match.groups())
    if checks == 0:
        raise BenchError(f"{name} made no check")
    print(f"{name}: {checks} checks, {failures} failed")
    return failures


def kit_cells():
    """The stdcell Liberty, for the clock gate that the RTL takes from the kit in synthesis."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    liberty = pathlib.Path(pdk) / STDCELL_LIBERTY
    if not liberty.is_file():
        raise BenchError(f"{liberty} not found")
    return liberty


def netlist_module(workdir):
    netlist = workdir / "peahold_seq.json"
    script = (f"read_liberty -lib {kit_cells()}; read_verilog -sv {RTL}; "
              f"synth -top peahold_seq -flatten; write_json {netlist}")
    run(["yosys", "-q", "-p", script], workdir)
    return json.loads(netlist.read_text())["modules"]["peahold_seq"]


def cone_failures(workdir):
    """Trace every output of a generic synthesis back to flops and input ports."""
    module = netlist_module(workdir)
    cells = module["cells"]
    ports = module["ports"]

    drivers = {}
    for name, cell in cells.items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "output":
                for bit in bits:
                    drivers[bit] = name
    inputs = {bit: name for name, port in ports.items() if port["direction"] == "input"
              for bit in port["bits"]}
    net_names = {}
    for name, net in module["netnames"].items():
        if not net["hide_name"]:
            for index, bit in enumerate(net["bits"]):
                net_names[bit] = name if len(net["bits"]) == 1 else f"{name}[{index}]"

    def sources(bit, seen):
        if isinstance(bit, str):
            return set()
        if bit in inputs:
            return {inputs[bit]}
        if bit in seen:
            return set()
        seen.add(bit)
        if bit not in drivers:
            raise BenchError(f"net {bit} of the netlist has no driver")
        cell = cells[drivers[bit]]
        if "DFF" in cell["type"] or "LATCH" in cell["type"]:
            return {f"flop {net_names.get(bit, drivers[bit])}"}
        found = set()
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input":
                for source in bits:
                    found |= sources(source, seen)
        return found

    def cone(name):
        if name not in ports:
            raise BenchError(f"the netlist has no port {name}")
        found = set()
        for bit in ports[name]["bits"]:
            found |= sources(bit, set())
        return found

    failures = 0
    for name in CONTROLS + ENABLES + ["ready"]:
        found = cone(name)
        flops = sum(1 for source in found if source.startswith("flop"))
        if name in CONTROLS:
            good = RESET_INPUTS <= found and flops == 1 and len(found) == 3
        elif name in ENABLES:
            good = found == RESET_INPUTS
        else:
            good = flops == 1 and len(found) == 1
        if not good:
            failures += 1
            print(f"netlist: {name} is driven from {', '.join(sorted(found))}")
    print(f"netlist: {len(CONTROLS + ENABLES) + 1} outputs traced, {failures} failed")
    return failures


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    workdir = pathlib.Path(workdir) if workdir else pathlib.Path(tempfile.mkdtemp(prefix="logic_"))
    try:
        failures = sum(testbench_failures(name, workdir) for name in TESTBENCHES)
        failures += cone_failures(workdir)
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
