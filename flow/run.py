# ══════════════════════════════════════════════════════════════════════════
# run.py
# Stock OpenROAD flow and routed checks for alc_ctrl
# ══════════════════════════════════════════════════════════════════════════
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW   = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW, "config.mk")
SDC    = os.path.join(FLOW, "constraint.sdc")
CHECK  = os.path.join(FLOW, "check.tcl")

DESIGN   = "alc_ctrl"
PLATFORM = "sky130hd"
CORNERS  = ["slow", "fast"]
NUMBER   = r"[-+]?\d+(?:\.\d+)?"


class FlowError(Exception):
    pass


def run(command, log, env, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env, cwd=cwd)
    if result.returncode != 0:
        with open(log) as handle:
            tail = handle.readlines()[-30:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    with open(log) as handle:
        return handle.read()


def make_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]


def only(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one reading, found {len(found)}")
    return found[0]


# ─── Flow ──────────────────────────────────────────────────────────────────
def flow(work, env):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    run(make_command(work) + ["finish"], os.path.join(work, "flow.log"), env, work)


def liberty(work, env, corner):
    name = f"{corner.upper()}_LIB_FILES"
    text = run(make_command(work) + [f"print-{name}"],
               os.path.join(work, f"print_{corner}.log"), env, work)
    files = only(rf"^{name}: (.*)$", text, name).split()
    if len(files) != 1 or not os.path.isfile(files[0]):
        raise FlowError(f"{name} names no single Liberty file: {files}")
    return files[0]


# ─── Checks ────────────────────────────────────────────────────────────────
def check(work, env, corner, results):
    env = dict(env,
               CHECK_ODB=os.path.join(results, "6_final.odb"),
               CHECK_SPEF=os.path.join(results, "6_final.spef"),
               CHECK_SDC=SDC,
               CHECK_LIBERTY=liberty(work, env, corner))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1",
               "-exit", CHECK]
    text = run(command, os.path.join(work, f"check_{corner}.log"), env, work)
    readings = {}
    for name in ("setup_ns", "hold_ns", "antenna", "unrouted"):
        readings[name] = float(only(rf"^check {name} = ({NUMBER})$", text,
                                    f"{corner} {name}"))
    sys.stderr.write(f"flow: {corner} ({os.path.basename(env['CHECK_LIBERTY'])})"
                     f" setup {readings['setup_ns']} ns,"
                     f" hold {readings['hold_ns']} ns\n")
    return readings


def drc_count(work):
    base = os.path.join(PLATFORM, DESIGN, "base")
    report = os.path.join(work, "reports", base, "5_route_drc.rpt")
    metrics = os.path.join(work, "logs", base, "5_2_route.json")
    if not os.path.isfile(report) or not os.path.isfile(metrics):
        raise FlowError(f"no detailed-routing DRC report or metrics under {work}")
    with open(report) as handle:
        count = sum(1 for line in handle if line.startswith("violation type"))
    with open(metrics) as handle:
        logged = json.load(handle).get("detailedroute__route__drc_errors")
    if logged != count:
        raise FlowError(f"DRC report holds {count} violations, the router logged {logged}")
    return count


def main():
    start = time.monotonic()
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or
                           os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)

    # Yosys's abc hangs with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    env.pop("MAKEFLAGS", None)

    flow(work, env)
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    readings = [check(work, env, corner, results) for corner in CORNERS]

    setup = min(reading["setup_ns"] for reading in readings)
    hold = min(reading["hold_ns"] for reading in readings)
    violations = (drc_count(work) + int(readings[0]["antenna"]) +
                  int(readings[0]["unrouted"]))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    sys.stderr.write(f"flow: wall time {time.monotonic() - start:.0f} s\n")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
