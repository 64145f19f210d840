# ══════════════════════════════════════════════════════════════════════════
# chip.py
# Whole-circuit conversion from reset, both chip inputs
# ══════════════════════════════════════════════════════════════════════════
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VVP = os.path.join(ROOT, "build", "rtl", "chip_logic.vvp")

CAP_NOMINAL = 10e-12
VREF = 0.5
CLOCK_HZ = 32768.0
LAST_MS = 100.0

# Input current, and the range code it must end on. Each case moves one
# range from reset, down by a timeout and up by a fast ramp, and sits in the
# middle of its windows on the ideal gains. Each range passed costs its
# hold-off pulses, which set the run time.
CASES = [("low", 0.9e-9, 6), ("high", 7.2e-9, 8)]

# The ramp is a straight line between events. The longest step is a
# hundredth of the fastest ramp that is counted, 32 clocks. The step guide
# of the deck and the truncation-error control shorten the steps at the
# crossing, the one-shot and the reset.
TMAX_DEFAULT = "10u"

# Widest spacing of time points near the threshold and inside a pulse that
# the step study proved at the default step, in seconds
NEAR_STEP = 10e-6
PULSE_STEP = 0.5e-6

# Select edges, 0 to 100%, rise and fall in ns. A sky130_fd_sc_hd__dfrtp_1
# output into the select driver's two 0.42/2 gates and their wire, about
# 20 fF, at 20 to 80% in the nearest Liberty view of each process (tt 25 C
# 1.8 V, ss -40 C 1.6 V, ff 100 C 1.95 V), stretched to the full swing.
# The 2k behind the bridge adds the driver and wire resistance.
EDGES_NS = {"tt": (0.31, 0.19), "ss": (0.61, 0.30), "ff": (0.22, 0.16)}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ChipError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ChipError(f"{name} is not set; run this bench through signoff")
    return value


def seconds(text):
    match = re.fullmatch(r"\s*([0-9.]+(?:e[-+]?\d+)?)\s*([fpnum]?)s?\s*", text.lower())
    if not match:
        raise ChipError(f"tmax = {text} is not a time")
    value = float(match.group(1)) * SUFFIXES[match.group(2)]
    if not value > 0:
        raise ChipError(f"tmax = {text} is no positive time")
    return value


def deck(iph, vdd, header, netlist, tmax, edges):
    rise, fall = edges
    return f"""* chip conversion at {iph:g} A
.include {header}
.include {netlist}
.include {ROOT}/alc_core.spice
.include {ROOT}/benches/chip.spice
.param iph = {iph:g}
.param tmax = {tmax:.6g}
.csparam tmax = {{tmax}}

.model logic_in adc_bridge(in_low = {0.5 * vdd:.4g} in_high = {0.5 * vdd:.4g}
+ rise_delay = 1n fall_delay = 1n)
.model control d_cosim simulation = "ivlng" sim_args = ["{VVP}"]
.model logic_out dac_bridge(out_low = 0 out_high = {vdd:.4g}
+ t_rise = {rise}n t_fall = {fall}n)

* the operating point with the logic in reset and the ramp empty
.ic v(ramp) = 0
.save v(pulse) v(ramp) v(xcore.rst) v(done)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt = 9
stop when v(done) > {vdd / 2:.4g}
tran 1u {LAST_MS}m 0 $&tmax
wrdata record.txt v(pulse) v(ramp) v(xcore.rst)
rusage time accept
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


def analysis_seconds(path):
    with open(path) as log:
        found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log.read())
    if not found:
        raise ChipError(f"ngspice gave no analysis time ({path})")
    return float(found[-1])


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    corner_process = environment("SIGNOFF_PROCESS")
    tmax = seconds(os.environ.get("SIGNOFF_TMAX") or TMAX_DEFAULT)
    if corner_process not in EDGES_NS:
        raise ChipError(f"no select edges for process {corner_process}")
    if not os.path.exists(VVP):
        raise ChipError(f"{VVP} is missing; run make first")

    runs = []
    for name, iph, code in CASES:
        work = os.path.join(folder, name)
        os.makedirs(work, exist_ok=True)
        with open(os.path.join(work, "chip.sp"), "w") as handle:
            handle.write(deck(iph, vdd, header, netlist, tmax, EDGES_NS[corner_process]))
        log = open(os.path.join(work, "chip.log"), "w")
        process = subprocess.Popen(["ngspice", "-b", "chip.sp"], cwd=work,
                                   stdout=log, stderr=subprocess.STDOUT)
        runs.append((name, iph, code, work, process, log))

    statuses = []
    for name, iph, code, work, process, log in runs:
        statuses.append(process.wait())
        log.close()

    errors = []
    for (name, iph, code, work, process, log), status in zip(runs, statuses):
        if status != 0:
            raise ChipError(f"ngspice exited with {status} in {work}")
        time_ps, got, count, n32, under, over = first_result(
            os.path.join(work, "chip_logic.txt"))
        ideal = ideal_count(iph, code, n32)
        error = 100.0 * (count / ideal - 1.0)

        # whole pulses, and time points against the clock periods they span
        time, (pulse, ramp, reset) = measure.read_wrdata(
            os.path.join(work, "record.txt"), 3)
        whole = measure.checked_pulses(time, pulse, ramp, reset, vdd,
                                       NEAR_STEP, PULSE_STEP)
        clocks = (time[-1] - time[0]) * CLOCK_HZ

        print(f"code_{name} = {got}")
        print(f"count_{name} = {count}")
        print(f"ideal_{name} = {ideal:.2f}")
        print(f"valid_ms_{name} = {time_ps * 1e-9:.3f}")
        print(f"error_pct_{name} = {error:.4g}")
        print(f"pulses_{name} = {len(whole)}")
        print(f"points_{name} = {len(time)}")
        print(f"points_per_clock_{name} = {len(time) / clocks:.3g}")
        print(f"ngspice_s_{name} = {analysis_seconds(os.path.join(work, 'chip.log')):.1f}")
        errors.append(error)

    worst = max(errors, key=abs)
    print(f"error_pct = {worst:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ChipError, measure.MeasureError) as problem:
        print(f"chip bench: {problem}", file=sys.stderr)
        sys.exit(1)
