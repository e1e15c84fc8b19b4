#!/usr/bin/env python3
"""peahold_seq through the kit's stock OpenROAD flow, with its slack, violations and current"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
# signoff's run folder when it runs the bench, so that every run works in its own folder
BUILD = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "peahold_seq"
VDD = 1.2
CORES = "2"


class FlowError(Exception):
    pass


def run(command, log, env=None, cwd=None):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                cwd=cwd).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed with status {status}, log {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def figures(text, names, source):
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    values = {}
    for name in names:
        if name not in found:
            raise FlowError(f"{name} missing from {source}")
        value = float(found[name])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} = {found[name]} from {source} is not a figure")
        values[name] = value
    return values


def metric(path, name):
    metrics = json.loads(Path(path).read_text())
    if name not in metrics:
        raise FlowError(f"{name} missing from {path}")
    return metrics[name]


ACTIVITY = ["setting", "samples", "period", "ready", "clk_half_edges", "clk_eighth_edges",
            "clk_sixtyfourth_edges", "clk_control_edges"]

# period settings and the names of their figures, 1000 x 2^setting clocks
SETTINGS = {0: "", 1: "_1ms", 2: "_2ms", 3: "_4ms"}
BASE_PERIOD = 1000


def activity_image(name, sources):
    image = BUILD / f"activity_{name}.vvp"
    run(["iverilog", "-g2012", "-s", "activity_tb", "-o", str(image),
         str(FLOW_DIR / "activity_tb.sv")] + [str(source) for source in sources],
        BUILD / f"iverilog_{name}.log")
    return image


def activity(name, image, setting):
    """The activity testbench at one period setting, writing BUILD/activity_SETTING.vcd."""
    vcd = BUILD / f"activity_{setting}.vcd"
    vcd.unlink(missing_ok=True)
    log = BUILD / f"activity_{name}_{setting}.log"
    text = run(["vvp", "-n", str(image), f"+setting={setting}", f"+vcd={vcd.name}"], log, cwd=BUILD)
    if not vcd.is_file():
        raise FlowError(f"activity run on the {name} at setting {setting} wrote no VCD")
    return {key: int(value) for key, value in figures(text, ACTIVITY, log).items()}


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    platform_dir = Path(flow_home) / "platforms" / PLATFORM

    # from source every time
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    results = BUILD / "results" / PLATFORM / DESIGN / "base"
    logs = BUILD / "logs" / PLATFORM / DESIGN / "base"

    # synthesis to routed layout
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={BUILD}", f"NUM_CORES={CORES}", "finish"], BUILD / "make.log")

    # activity over one refresh period at each setting, on the RTL and then on the routed
    # netlist, whose VCD the power report reads
    rtl_image = activity_image("rtl", sorted((ROOT / "rtl").glob("*.sv")))
    netlist_image = activity_image("netlist", [results / "6_final.v",
                                               platform_dir / "verilog" / "sg13g2_stdcell.v"])
    for setting in SETTINGS:
        rtl = activity("rtl", rtl_image, setting)
        netlist = activity("netlist", netlist_image, setting)
        if netlist != rtl:
            raise FlowError(f"activity of the routed netlist {netlist} differs from the RTL's {rtl}")
        clocks = BASE_PERIOD << setting
        if (netlist["setting"] != setting or netlist["samples"] != 1
                or netlist["period"] != clocks or netlist["ready"] != 1):
            raise FlowError(f"activity run at setting {setting} did not see exactly one refresh, "
                            f"{clocks} clocks after the last, with ready high: {netlist}")

    # timing at each corner alone, power at typical for each setting
    typical = "sg13g2_stdcell_typ_1p20V_25C.lib"
    libraries = {
        "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 0),
        "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0),
        "typical": (typical, 0),
    }
    libraries.update({f"typical{suffix}": (typical, setting)
                      for setting, suffix in SETTINGS.items() if setting})
    reports = {}
    for corner, (library, setting) in libraries.items():
        out = BUILD / "reports" / corner
        out.mkdir(parents=True)
        env = dict(os.environ, FLOW_CORNER=corner.split("_")[0],
                   FLOW_LIB=str(platform_dir / "lib" / library),
                   FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW_DIR / "peahold_seq.sdc"),
                   FLOW_OUT=str(out), FLOW_VCD=str(BUILD / f"activity_{setting}.vcd"),
                   FLOW_VCD_SCOPE="activity_tb/dut")
        text = run(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit",
                    str(FLOW_DIR / "report.tcl")], out / "openroad.log", env)
        names = ["setup_ns", "hold_ns"]
        if corner.startswith("typical"):
            names += [f"{group}_{part}_w" for group in ("total", "sequential", "combinational", "clock")
                      for part in ("dynamic", "leakage")] + ["antenna_violations"]
        reports[corner] = figures(text, names, out / "openroad.log")
        unconstrained = (out / "check_setup.rpt").read_text().strip()
        if unconstrained:
            raise FlowError(f"constraints incomplete at {corner}:\n{unconstrained}")

    # figures
    slack = {f"{check}_{corner}_ns": reports[corner][f"{check}_ns"]
             for corner in ("slow", "fast") for check in ("setup", "hold")}
    drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna = reports["typical"]["antenna_violations"]
    power = reports["typical"]
    print(f"cells = {metric(logs / '6_report.json', 'finish__design__instance__count__stdcell')}")
    print(f"cell_area_um2 = {metric(logs / '6_report.json', 'finish__design__instance__area__stdcell'):.1f}")
    for name, value in slack.items():
        print(f"{name} = {value:.3f}")
    print(f"slack_ns = {min(slack.values()):.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna:.0f}")
    print(f"violations = {drc + antenna:.0f}")
    print("Supply current at 2 MHz, an estimate: typical Liberty (1.2 V, 25 C) on the routed netlist")
    print("and its parasitics, with the activity of a zero-delay gate-level run over one period")
    print("from one sample to the next (the HOLD count and one timed refresh, en and por_n high,")
    print("no refresh request), so glitches are not counted. The parts are those of the")
    print("1000-clock period (period tied low), and the totals follow for each setting.")
    for group, name in (("clock", "clock_tree"), ("sequential", "registers"),
                        ("combinational", "combinational")):
        print(f"i_{name}_ua = {power[f'{group}_dynamic_w'] / VDD * 1e6:.3f}")
    print(f"i_leakage_ua = {power['total_leakage_w'] / VDD * 1e6:.4f}")
    for setting, suffix in SETTINGS.items():
        setting_power = reports[f"typical{suffix}"]
        total = setting_power["total_dynamic_w"] + setting_power["total_leakage_w"]
        print(f"i_seq{suffix}_ua = {total / VDD * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
