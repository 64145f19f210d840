# ══════════════════════════════════════════════════════════════════════════
# sessions.py
# cocotb sessions of the tester procedure, and their runner
# ══════════════════════════════════════════════════════════════════════════
import json
import logging
import os
import pathlib
import re
import shutil
import sys

import cocotb

import procedure

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
SOURCES = [*sorted((ROOT / "rtl").glob("*.sv")), ROOT / "model" / "alc_model.sv", HERE / "alc_top.sv"]
TOP = "alc_top"

# Icarus reports some run-time faults and carries on with wrong values
VVP_FAULT = re.compile(r"VVP ERROR|%[\w/]+ error")


class SimulationError(Exception):
    pass


def plan():
    with open(os.environ["ALC_TESTER_PLAN"]) as file:
        return json.load(file)


def save(name, data):
    path = pathlib.Path(os.environ["ALC_TESTER_OUT"]) / f"{name}.json"
    path.write_text(json.dumps(data, indent=1))


# ─── Sessions ──────────────────────────────────────────────────────────────
@cocotb.test(timeout_time=100, timeout_unit="sec")
async def trim(dut):
    settings = plan()["trim"]
    await procedure.reset(dut)
    words, records = await procedure.trim(dut, settings.get("conversions", 1))
    save("trim", {"words": words, "records": records})


@cocotb.test(timeout_time=400, timeout_unit="sec")
async def readings(dut):
    settings = plan()["readings"]
    await procedure.reset(dut)
    records = await procedure.readings(dut, settings["currents"], settings.get("modes", [False, True]))
    save("readings", {"records": records})


@cocotb.test(timeout_time=40, timeout_unit="sec")
async def force_leak(dut):
    settings = plan()["force_leak"]
    current = procedure.force_current(0)
    conversions = settings.get("conversions", 8)
    words = []
    for extra in (0.0, settings["extra"]):
        await procedure.reset(dut)
        total, ramps = await procedure.force(dut, 0, current + extra, conversions,
                                             procedure.POWER_UP_S)
        words.append({"extra": extra, "count": total, "ramps": ramps,
                      "word": procedure.gain_word(current, total, ramps)})
    save("force_leak", {"words": words})


# ─── Runner ────────────────────────────────────────────────────────────────
def simulate(folder, names, settings, params=None):
    """Run the named sessions in one Icarus simulation and return their results."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on the PATH")
    for source in SOURCES:
        if not source.is_file():
            raise SimulationError(f"no source {source}")
    if params is not None and not pathlib.Path(params).is_file():
        raise SimulationError(f"no parameter file {params}")
    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))

    folder = pathlib.Path(folder).resolve()
    build = folder / "build"
    out = folder / f"out_{'_'.join(names)}"
    out.mkdir(parents=True, exist_ok=True)
    (out / "plan.json").write_text(json.dumps(settings))
    log = out / "sim.log"
    results = out / "results.xml"

    # the runner warns of every build it skips
    runner = get_runner("icarus")
    runner.log.setLevel(logging.ERROR)
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build,
                     log_file=folder / "build.log")
    except (SystemExit, RuntimeError) as error:
        raise SimulationError(f"build failed ({error}):\n{tail(folder / 'build.log')}") from None
    try:
        runner.test(test_module="sessions", hdl_toplevel=TOP, testcase=list(names),
                    build_dir=build, test_dir=out, results_xml=str(results),
                    plusargs=[f"+alc_params={pathlib.Path(params).resolve()}"] if params else [],
                    extra_env={"ALC_TESTER_PLAN": str(out / "plan.json"),
                               "ALC_TESTER_OUT": str(out)},
                    log_file=log)
    except (SystemExit, RuntimeError) as error:
        raise SimulationError(f"simulation failed ({error}):\n{faults(log)}{tail(log)}") from None

    if faults(log):
        raise SimulationError(faults(log))

    tests, failed = get_results(results)
    if tests != len(names) or failed:
        raise SimulationError(f"{failed} of {tests} sessions failed:\n{tail(log)}")

    data = {}
    for name in names:
        path = out / f"{name}.json"
        if not path.is_file():
            raise SimulationError(f"session {name} left no results:\n{tail(log)}")
        data[name] = json.loads(path.read_text())
    return data


def faults(path):
    try:
        found = [line for line in pathlib.Path(path).read_text().splitlines() if VVP_FAULT.search(line)]
    except OSError:
        return ""
    return f"{len(found)} simulator faults, the first: {found[0]}\n" if found else ""


def tail(path, lines=40):
    try:
        return "\n".join(pathlib.Path(path).read_text().splitlines()[-lines:])
    except OSError:
        return f"(no log at {path})"
