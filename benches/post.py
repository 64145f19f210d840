# ══════════════════════════════════════════════════════════════════════════
# post.py
# Figures from the waveforms that the benches write
# ══════════════════════════════════════════════════════════════════════════
import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tester"))
import firmware  # noqa: E402
import measure   # noqa: E402


# Widest spacing of time points near the threshold and inside a pulse that
# the step study proved, in seconds (CI cost run document, section 3). Its
# runs at the CI step reached 2.11 us and 0.20 us where the step guide sets
# the step, and 19.4 us and 0.21 us in the power-up bench, which places
# breakpoints near each expected rise instead.
SPACING = {
    "reading":   (2.5e-6, 0.3e-6),
    "linearity": (2.5e-6, 0.3e-6),
    "testmode":  (2.5e-6, 0.3e-6),
    "power":     (2.5e-6, 0.3e-6),
    "powerup":   (20e-6, 0.25e-6),
}
widest = [0.0, 0.0]


# ─── Records ───────────────────────────────────────────────────────────────
def loop_pulses(bench, time, pulse, ramp, reset):
    """Whole pulses of a record, checked against the ramp and the reset.

    The pulse swings from rail to rail, so its peak stands for the supply.
    """
    near, inside = SPACING[bench]
    whole = measure.checked_pulses(time, pulse, ramp, reset, max(pulse), near, inside)
    for index, gap in enumerate(measure.widest_spacing(time, ramp, whole)):
        widest[index] = max(widest[index], gap)
    return whole


def record(bench, path):
    """Period of the last ramp and the forced currents of one transient."""
    time, (pulse, ramp, reset, photo, tester) = measure.read_wrdata(path, 5)
    edges = [rise for rise, _ in loop_pulses(bench, time, pulse, ramp, reset)]
    period = measure.mean_period(edges, 1)
    return period, abs(photo[-1]), abs(tester[-1])


def require(folder, pattern, count):
    paths = sorted(glob.glob(os.path.join(folder, pattern)))
    if len(paths) != count:
        raise measure.MeasureError(f"{len(paths)} files match {pattern}, {count} expected")
    return paths


def show(name, value):
    print(f"{name} = {value:.6g}")


# ─── Benches ───────────────────────────────────────────────────────────────
def reading(folder):
    measure.require_true_operating_point(os.path.join(folder, "run.log"))
    trims = {}
    for path in require(folder, "trim_*.txt", 3):
        code = int(re.search(r"trim_(\d+)", path).group(1))
        period, _, tester = record("reading", path)
        trims[code] = (tester, period)
        show(f"trim_period_us_{code}", period * 1e6)

    errors = []
    for path in require(folder, "normal_*_*.txt", 6):
        code, end = map(int, re.search(r"normal_(\d+)_(\d+)", path).groups())
        period, photo, _ = record("reading", path)
        if code not in trims:
            raise measure.MeasureError(f"no trim for code {code}")
        error = measure.reading_error_pct(*trims[code], photo, period, firmware.DEAD_S)
        show(f"error_pct_{code}_{end}", error)
        errors.append(error)

    show("worst_signed_pct", measure.worst_signed(errors))
    show("error_pct", measure.worst_abs(errors))


def linearity(folder):
    low, _, _ = record("linearity", os.path.join(folder, "low.txt"))
    high, _, _ = record("linearity", os.path.join(folder, "high.txt"))
    show("period_low_us", low * 1e6)
    show("period_high_us", high * 1e6)
    show("error_pct", measure.linearity_pct(low, high))


def testmode(folder):
    normal, _, _ = record("testmode", os.path.join(folder, "normal.txt"))
    forced, _, _ = record("testmode", os.path.join(folder, "forced.txt"))
    show("period_normal_us", normal * 1e6)
    show("period_forced_us", forced * 1e6)
    show("error_pct", measure.relative_pct(forced, normal))


def power(folder):
    time, (pulse, ramp, reset, supply_current, supply_voltage) = measure.read_wrdata(
        os.path.join(folder, "supply.txt"), 5)
    edges = [rise for rise, _ in loop_pulses("power", time, pulse, ramp, reset)]
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} pulses, 3 needed for two whole periods")
    start, stop = edges[0], edges[-1]
    watts = [-current * volts for current, volts in zip(supply_current, supply_voltage)]
    show("periods", len(edges) - 1)
    show("period_us", (stop - start) / (len(edges) - 1) * 1e6)
    show("analog_nw", measure.average_between(time, watts, start, stop) * 1e9)


def powerup(folder):
    times = {}
    try:
        with open(os.path.join(folder, "times.txt")) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise measure.MeasureError(f"times.txt: {error.strerror}")
    for line in lines:
        found = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if found:
            times[found.group(1)] = float(found.group(2))
    for name in ("t_bias", "t_settle", "vdd_end"):
        if name not in times:
            raise measure.MeasureError(f"times.txt has no {name}")
    time, (pulse, ramp, reset) = measure.read_wrdata(os.path.join(folder, "record.txt"), 3)

    # every high interval of rst that ends after pbias has settled, whole
    half = times["vdd_end"] / 2
    rises = measure.crossings(time, reset, half, "rise")
    falls = measure.crossings(time, reset, half, "fall")
    if reset[0] > half:
        rises.insert(0, time[0])
    highs = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        end = after[0] if after else time[-1]
        if end > times["t_bias"]:
            highs.append(end - rise)
    if not highs:
        raise measure.MeasureError("no reset pulse after pbias settled")

    # whole pulses after the settling time, checked against partial resets
    # and long steps. A pulse under way at the settling time is left out
    # with one width of room, so that the record starts on a rising ramp.
    begin = times["t_settle"]
    pulse_falls = measure.crossings(time, pulse, half, "fall")
    for rise in measure.crossings(time, pulse, half, "rise"):
        fall = next((moment for moment in pulse_falls if moment > rise), time[-1])
        if rise <= begin < fall + (fall - rise):
            begin = fall + (fall - rise)
    start = next((index for index, moment in enumerate(time) if moment >= begin), None)
    if start is None:
        raise measure.MeasureError("the record ends before the settling time")
    whole = loop_pulses("powerup", time[start:], pulse[start:], ramp[start:], reset[start:])
    edges = [rise for rise, _ in whole]
    if len(edges) < 4:
        raise measure.MeasureError(f"{len(edges)} pulses after the settling time, 4 needed")
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    settled = periods[-1]

    show("rst_high_us", max(highs) * 1e6)
    show("settled_period_us", settled * 1e6)
    show("first_period_us", periods[0] * 1e6)
    show("periods_after_settling", len(periods))
    show("period_error_pct", measure.worst_abs(
        measure.relative_pct(period, settled) for period in periods[:-1]))


BENCHES = {"reading": reading, "linearity": linearity, "testmode": testmode, "power": power,
           "powerup": powerup}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        measure.fail(f"usage: post.py {{{','.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[arguments[0]](folder)
    except measure.MeasureError as error:
        measure.fail(str(error))
    if arguments[0] in SPACING:
        show("widest_near_us", widest[0] * 1e6)
        show("widest_pulse_us", widest[1] * 1e6)


if __name__ == "__main__":
    main(sys.argv[1:])
