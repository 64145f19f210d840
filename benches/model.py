# ══════════════════════════════════════════════════════════════════════════
# model.py
# Model pulse period against the transistor core
# ══════════════════════════════════════════════════════════════════════════
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure       # noqa: E402
import model_params  # noqa: E402

ROOT = model_params.ROOT
CODE = 6
CURRENT = 1.6e-9


# ─── Transistor core ───────────────────────────────────────────────────────
def core_deck(header, netlist, tmax):
    return f"""* core period at k = {CODE}, {CURRENT:g} A from the photodiode
.include {header}
.include {netlist}
.param code = {CODE}  test = 0  iph = {CURRENT:g}  itst = 0
.include {ROOT}/alc_core.spice
.include {ROOT}/benches/fixture.spice

.ic v(ramp) = 0.45
.save v(pulse) v(ramp) v(xcore.rst)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt = 9
tran 1u 2.4m 0 {tmax:.6g}
wrdata core.txt v(pulse) v(ramp) v(xcore.rst)
.endc
.end
"""


def core_period(header, netlist, vdd, folder):
    tmax = model_params.largest_step("tmax")
    model_params.run(core_deck(header, netlist, tmax), folder, "core")
    time, (pulse, ramp, reset) = measure.read_wrdata(os.path.join(folder, "core.txt"), 3)
    whole = measure.checked_pulses(time, pulse, ramp, reset, vdd, *model_params.SPACING["core"])
    return measure.mean_period([rise for rise, _ in whole], 1)


# ─── Model ─────────────────────────────────────────────────────────────────
def model_period(parameter_file, folder):
    image = os.path.join(folder, "model_period.vvp")
    sources = [os.path.join(ROOT, "model", "alc_model.sv"),
               os.path.join(ROOT, "benches", "model_period.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", image, *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise model_params.ParameterError(build.stdout + build.stderr)
    result = subprocess.run(["vvp", "-n", image, f"+alc_params={parameter_file}",
                             f"+code={CODE}", f"+current={CURRENT:g}"],
                            capture_output=True, text=True, cwd=folder)
    found = re.findall(rf"^period_us = ({model_params.NUMBER})$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1 or "ERROR" in result.stdout + result.stderr:
        raise model_params.ParameterError("model run: " + result.stdout[-2000:] + result.stderr)
    return float(found[0]) * 1e-6


def main():
    header = model_params.environment("SIGNOFF_HEADER")
    netlist = model_params.environment("SIGNOFF_NETLIST")
    folder = model_params.environment("SIGNOFF_DIR")
    vdd = float(model_params.environment("SIGNOFF_VDD"))
    temp = float(model_params.environment("SIGNOFF_TEMP"))

    parameters = model_params.extract(header, netlist, vdd, temp, folder)
    # the core transient starts from its operating point, with the gate settled
    parameters["gate_start"] = 0.0
    path = os.path.join(folder, "model.params")
    model_params.write(parameters, path, f"model parameters at {vdd:g} V and {temp:g} C, "
                       "written by benches/model_params.py")

    modelled = model_period(path, folder)
    measured = core_period(header, netlist, vdd, folder)
    print(f"period_model_us = {modelled * 1e6:.6g}")
    print(f"period_core_us = {measured * 1e6:.6g}")
    print(f"cap_pf = {parameters['cap'][CODE] * 1e12:.6g}")
    print(f"gain = {parameters['gain'][CODE]:.6g}")
    print(f"vth = {parameters['vth']:.6g}")
    print(f"dead_us = {parameters['dead'][1] * 1e6:.6g}")
    for name in model_params.LARGEST_STEPS:
        print(f"{name}_us = {model_params.largest_step(name) * 1e6:.6g}")
    print(f"period_error_pct = {measure.relative_pct(modelled, measured):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (model_params.ParameterError, measure.MeasureError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        sys.exit(1)
