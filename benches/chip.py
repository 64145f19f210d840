# ══════════════════════════════════════════════════════════════════════════
# chip.py
# Whole-circuit conversion from reset, both chip inputs
# ══════════════════════════════════════════════════════════════════════════
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VVP = os.path.join(ROOT, "build", "rtl", "chip_logic.vvp")

CAP_NOMINAL = 10e-12
VREF = 0.5
CLOCK_HZ = 32768.0
LAST_MS = 100.0

# input current, and the range code it must end on
CASES = [("low", 0.9e-9, 6), ("high", 15e-9, 9)]


class ChipError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ChipError(f"{name} is not set; run this bench through signoff")
    return value


def deck(iph, vdd, header, netlist):
    return f"""* chip conversion at {iph:g} A
.include {header}
.include {netlist}
.include {ROOT}/alc_core.spice
.include {ROOT}/benches/chip.spice
.param iph = {iph:g}

.model logic_in adc_bridge(in_low = {0.5 * vdd:.4g} in_high = {0.5 * vdd:.4g}
+ rise_delay = 1n fall_delay = 1n)
.model control d_cosim simulation = "ivlng" sim_args = ["{VVP}"]
.model logic_out dac_bridge(out_low = 0 out_high = {vdd:.4g} t_rise = 1n t_fall = 1n)

* the operating point with the logic in reset and the ramp empty
.ic v(ramp) = 0
.save v(ramp) v(done)

.control
set num_threads=1
stop when v(done) > {vdd / 2:.4g}
tran 1u {LAST_MS}m
.endc
.end
"""


# ─── Results ───────────────────────────────────────────────────────────────
def first_result(path):
    if not os.path.exists(path):
        raise ChipError(f"the logic left no record ({path})")
    with open(path) as record:
        for line in record:
            match = re.match(r"result (\d+) code (\d+) count (\d+) n32 (\d) "
                             r"under (\d) over (\d)", line)
            if match:
                return [int(group) for group in match.groups()]
    raise ChipError(f"no valid result within {LAST_MS} ms ({path})")


def ideal_count(iph, code, n32):
    ramps = 32 if n32 else 4
    gain = 2.0 ** (7 - code)
    period = CAP_NOMINAL * VREF / (iph * gain)
    return ramps * period * CLOCK_HZ


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    if not os.path.exists(VVP):
        raise ChipError(f"{VVP} is missing; run make first")

    runs = []
    for name, iph, code in CASES:
        work = os.path.join(folder, name)
        os.makedirs(work, exist_ok=True)
        with open(os.path.join(work, "chip.sp"), "w") as handle:
            handle.write(deck(iph, vdd, header, netlist))
        log = open(os.path.join(work, "chip.log"), "w")
        process = subprocess.Popen(["ngspice", "-b", "chip.sp"], cwd=work,
                                   stdout=log, stderr=subprocess.STDOUT)
        runs.append((name, iph, code, work, process, log))

    errors = []
    for name, iph, code, work, process, log in runs:
        status = process.wait()
        log.close()
        if status != 0:
            raise ChipError(f"ngspice exited with {status} in {work}")
        time_ps, got, count, n32, under, over = first_result(
            os.path.join(work, "chip_logic.txt"))
        ideal = ideal_count(iph, code, n32)
        error = 100.0 * (count / ideal - 1.0)
        print(f"code_{name} = {got}")
        print(f"count_{name} = {count}")
        print(f"ideal_{name} = {ideal:.2f}")
        print(f"valid_ms_{name} = {time_ps * 1e-9:.3f}")
        print(f"error_pct_{name} = {error:.4g}")
        errors.append(error)

    worst = max(errors, key=abs)
    print(f"error_pct = {worst:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ChipError as problem:
        print(f"chip bench: {problem}", file=sys.stderr)
        sys.exit(1)
