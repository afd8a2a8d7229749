#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  trim controller through ORFS, routed slack and violations
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
PLATFORM = "ihp-sg13g2"
RESULTS = os.path.join(WORK, "results", PLATFORM, "trim_sar", "base")
REPORTS = os.path.join(WORK, "reports", PLATFORM, "trim_sar", "base")
SDC = os.path.join(ROOT, "flow", "trim_sar.sdc")
CORES = "2"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TIMING_RESULTS = ("setup", "hold", "max_slew", "max_capacitance", "max_fanout", "antenna")


def fail(message):
    sys.exit(f"flow: {message}")


def need(path):
    if not os.path.isfile(path):
        fail(f"{os.path.relpath(path, ROOT)} is missing")
    return path


def run(command, log, environment):
    with open(log, "w") as output:
        status = subprocess.call(command, cwd=WORK, env=environment, stdout=output,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if status != 0:
        with open(log) as output:
            sys.stderr.writelines(output.readlines()[-30:])
        fail(f"{command[0]} exited with {status}, see {os.path.relpath(log, ROOT)}")


# ============================================================================
# Environment
# ============================================================================
flow_home = os.environ.get("FLOW_HOME")
if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
    fail("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")

environment = dict(os.environ)

# abc hangs with a long TMPDIR when TERM is unset or dumb, as it is in CI.
environment["TMPDIR"] = "/tmp"

# A calling make would hand its flags and variables down to the flow's own.
for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
    environment.pop(name, None)

# ============================================================================
# Flow
# ============================================================================
shutil.rmtree(WORK, ignore_errors=True)
os.makedirs(WORK)

# The flow runs from build/flow so that nothing lands in FLOW_HOME.
run(["make", "-f", os.path.join(flow_home, "Makefile"),
     f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
     f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "finish", "drc"],
    os.path.join(WORK, "flow.log"), environment)

odb = need(os.path.join(RESULTS, "6_final.odb"))
spef = need(os.path.join(RESULTS, "6_final.spef"))
need(os.path.join(RESULTS, "6_final.gds"))
route_drc = need(os.path.join(REPORTS, "5_route_drc.rpt"))
layout_drc = need(os.path.join(REPORTS, "6_drc.lyrdb"))

# ============================================================================
# Timing, one corner at a time
# ============================================================================
timing = {}
for corner, liberty in LIBERTY.items():
    log = os.path.join(WORK, f"timing_{corner}.log")
    environment.update(
        TIMING_LIBERTY=need(os.path.join(flow_home, "platforms", PLATFORM, "lib", liberty)),
        TIMING_ODB=odb, TIMING_SPEF=spef, TIMING_SDC=SDC)
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", CORES,
         os.path.join(ROOT, "flow", "timing.tcl")], log, environment)

    with open(log) as output:
        found = dict(re.findall(r"^result (\w+) (\S+)$", output.read(), re.M))
    values = {}
    for name in TIMING_RESULTS:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            fail(f"no {name} figure in {os.path.relpath(log, ROOT)}")
    # OpenSTA gives a huge slack where no path is checked at all.
    for name in ("setup", "hold"):
        if abs(values[name]) > 1e6:
            fail(f"no {name} path was timed at the {corner} corner")
    timing[corner] = values

# ============================================================================
# Violations
# ============================================================================
# Counted: the detailed router's DRC markers on the final route, antenna
# violations of the routed nets, KLayout's DRC of the GDS, and slew,
# capacitance and fanout violators at either corner.
with open(route_drc) as report:
    routing = sum(1 for line in report if line.startswith("violation type:"))

# KLayout's global density and coverage rules are left out. They are judged
# on the whole chip after its fill, and a 100 um block can't meet them alone.
try:
    database = ElementTree.parse(layout_drc).getroot()
except ElementTree.ParseError as error:
    fail(f"6_drc.lyrdb can't be read: {error}")
chip_level = {
    category.findtext("name"): bool(re.search(r"density|coverage", category.findtext("description") or "", re.I))
    for category in database.iter("category")
}
if database.find("items") is None:
    fail("6_drc.lyrdb has no item list")
layout = sum(1 for item in database.find("items")
             if not chip_level.get((item.findtext("category") or "").strip("'"), False))

electrical = sum(values[name] for values in timing.values()
                 for name in ("max_slew", "max_capacitance", "max_fanout"))
antenna = max(values["antenna"] for values in timing.values())
violations = int(routing + layout + electrical + antenna)

# ============================================================================
# Figures
# ============================================================================
for corner in LIBERTY:
    worst = min(timing[corner]["setup"], timing[corner]["hold"])
    print(f"slack_{corner}_ns = {worst:.3f}")
print(f"violations = {violations}")
