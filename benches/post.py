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

LOGIC_LEVEL = 0.9


# ─── Records ───────────────────────────────────────────────────────────────
def record(path):
    """Period of the last ramp and the forced currents of one transient."""
    time, (pulse, photo, tester) = measure.read_wrdata(path, 3)
    edges = [rise for rise, _ in measure.pulses(time, pulse, LOGIC_LEVEL)]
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
    trims = {}
    for path in require(folder, "trim_*.txt", 3):
        code = int(re.search(r"trim_(\d+)", path).group(1))
        period, _, tester = record(path)
        trims[code] = (tester, period)
        show(f"trim_period_us_{code}", period * 1e6)

    errors = []
    for path in require(folder, "normal_*_*.txt", 6):
        code, end = map(int, re.search(r"normal_(\d+)_(\d+)", path).groups())
        period, photo, _ = record(path)
        if code not in trims:
            raise measure.MeasureError(f"no trim for code {code}")
        error = measure.reading_error_pct(*trims[code], photo, period, firmware.DEAD_S)
        show(f"error_pct_{code}_{end}", error)
        errors.append(error)

    show("worst_signed_pct", measure.worst_signed(errors))
    show("error_pct", measure.worst_abs(errors))


def linearity(folder):
    low, _, _ = record(os.path.join(folder, "low.txt"))
    high, _, _ = record(os.path.join(folder, "high.txt"))
    show("period_low_us", low * 1e6)
    show("period_high_us", high * 1e6)
    show("error_pct", measure.linearity_pct(low, high))


def testmode(folder):
    normal, _, _ = record(os.path.join(folder, "normal.txt"))
    forced, _, _ = record(os.path.join(folder, "forced.txt"))
    show("period_normal_us", normal * 1e6)
    show("period_forced_us", forced * 1e6)
    show("error_pct", measure.relative_pct(forced, normal))


def power(folder):
    time, (pulse, supply_current, supply_voltage) = measure.read_wrdata(
        os.path.join(folder, "supply.txt"), 3)
    edges = [rise for rise, _ in measure.pulses(time, pulse, LOGIC_LEVEL)]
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
    time, (pulse, reset) = measure.read_wrdata(os.path.join(folder, "record.txt"), 2)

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

    # whole pulses after the settling time, refused on a double or early one
    start = next((index for index, moment in enumerate(time) if moment >= times["t_settle"]), None)
    if start is None:
        raise measure.MeasureError("the record ends before the settling time")
    whole = measure.pulses(time[start:], pulse[start:], LOGIC_LEVEL)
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


if __name__ == "__main__":
    main(sys.argv[1:])
