# ══════════════════════════════════════════════════════════════════════════
# measure.py
# Period, reading and power arithmetic for the benches
# ══════════════════════════════════════════════════════════════════════════
import math
import sys


class MeasureError(Exception):
    pass


# ─── Waveform files ────────────────────────────────────────────────────────
def read_wrdata(path, columns):
    """Rows of an ngspice wrdata file written with wr_singlescale: time then columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    time, values = [], [[] for _ in range(columns)]
    for number, fields in enumerate(lines, 1):
        if len(fields) != columns + 1 or not all(_is_number(f) for f in fields):
            raise MeasureError(f"{path}: row {number} is not {columns + 1} numbers")
        time.append(float(fields[0]))
        for column in range(columns):
            values[column].append(float(fields[column + 1]))
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return time, values


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


# ─── Edges and periods ─────────────────────────────────────────────────────
def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value passes level in the given direction."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        rising = before < level <= after
        falling = before > level >= after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def pulses(time, value, level, spread=0.05):
    """Rise and fall times of each whole pulse, refusing one-shot glitches.

    A pulse that ends more than spread short of the longest in the record is
    an early end, and a rise within one pulse width of the last fall is a
    second firing. Either fails the record rather than give a period. Only a
    pulse that rose within two widths of the record's end may be open.
    """
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    whole = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after:
            whole.append((rise, after[0]))
    if not whole:
        raise MeasureError("no whole pulse")
    widths = [fall - rise for rise, fall in whole]
    longest = max(widths)
    open_rises = rises[len(whole):]
    if len(rises) - len(whole) > 1 or any(time[-1] - rise > 2 * longest for rise in open_rises):
        raise MeasureError(f"a pulse at {open_rises[0]:.6g} s never ends")
    for (rise, fall), width in zip(whole, widths):
        if width < (1.0 - spread) * longest:
            raise MeasureError(f"pulse at {rise:.6g} s ends early: {width:.4g} s "
                               f"against {longest:.4g} s")
    for (_, fall), (rise, _) in zip(whole, whole[1:]):
        if rise - fall < longest:
            raise MeasureError(f"one-shot fired twice at {rise:.6g} s, "
                               f"{rise - fall:.4g} s after the last pulse")
    return whole


RAMP_DROP = 1e-3      # largest fall of the ramp outside a pulse, V
NEAR_BAND = 10e-3     # band below the ramp's peak that counts as near the threshold, V
RESET_SHARE = 0.25    # share of the supply that the reset may not pass outside a pulse
SLACK = 1e-6          # rounding of the simulator's time points against a step limit


def checked_pulses(time, pulse, ramp, reset, vdd, near_step, pulse_step, spread=0.05):
    """Whole pulses of a record, refused where long steps could have fooled them.

    Beside the checks of pulses(), the ramp may fall by RAMP_DROP at most
    outside a whole pulse, the one-shot's reset may pass a quarter of the
    supply only inside one, and the time points within NEAR_BAND below the
    ramp's peak before each pulse, and those inside each pulse, may be
    spaced near_step and pulse_step apart at most. A pulse's window runs
    from its rise to its fall, widened on both sides by a tenth of its
    width, because the reset and the ramp move with the pulse's edges.
    """
    if not (len(ramp) == len(reset) == len(pulse) == len(time)):
        raise MeasureError("pulse, ramp and reset records differ in length")
    if not (vdd > 0 and near_step > 0 and pulse_step > 0):
        raise MeasureError("supply and step limits must be positive")
    whole = pulses(time, pulse, vdd / 2, spread)
    windows = [(rise - 0.1 * (fall - rise), fall + 0.1 * (fall - rise)) for rise, fall in whole]
    longest = max(fall - rise for rise, fall in whole)
    for rise in crossings(time, pulse, vdd / 2, "rise")[len(whole):]:
        windows.append((rise - 0.1 * longest, math.inf))

    def inside(moment):
        return any(start <= moment <= stop for start, stop in windows)

    # reset outside a whole pulse
    level = RESET_SHARE * vdd
    for rise in crossings(time, reset, level, "rise"):
        if not inside(rise):
            raise MeasureError(f"reset passes {level:.3g} V at {rise:.6g} s "
                               f"without a whole pulse")

    # partial reset: the ramp falls only inside a pulse
    peak = None
    for moment, value in zip(time, ramp):
        if inside(moment):
            peak = None
            continue
        if peak is not None and value < peak - RAMP_DROP:
            raise MeasureError(f"ramp falls {1e3 * (peak - value):.3g} mV at {moment:.6g} s "
                               f"outside a pulse")
        peak = value if peak is None else max(peak, value)

    # spacing near the threshold and inside each pulse
    for kind, moment, gap in _gaps(time, ramp, whole):
        limit = near_step if kind == "near" else pulse_step
        if gap > limit * (1 + SLACK):
            where = "near the threshold" if kind == "near" else "inside a pulse"
            raise MeasureError(f"points {gap:.3g} s apart {where} at {moment:.6g} s, "
                               f"{limit:.3g} s proven")
    return whole


def _gaps(time, ramp, whole):
    """Spacing of the time points near the threshold before each pulse and inside it."""
    previous = time[0]
    for rise, fall in whole:
        before = [index for index in range(len(time)) if previous <= time[index] <= rise]
        if before:
            top = max(ramp[index] for index in before)
            for index in before:
                if index > 0 and ramp[index] >= top - NEAR_BAND:
                    yield "near", time[index], time[index] - time[index - 1]
        for index in range(1, len(time)):
            if rise < time[index] and time[index - 1] < fall:
                yield "inside", time[index], time[index] - time[index - 1]
        previous = fall


def widest_spacing(time, ramp, whole):
    """Widest spacing of the time points near the threshold and inside a pulse."""
    near, inside = 0.0, 0.0
    for kind, _, gap in _gaps(time, ramp, whole):
        if kind == "near":
            near = max(near, gap)
        else:
            inside = max(inside, gap)
    return near, inside


def require_true_operating_point(log_path):
    """Refuse a run whose operating point fell back to a transient one.

    ngspice then starts the transient from a state that drops initial
    conditions such as the ramp's preset, and leaves slow nodes unsettled.
    """
    try:
        with open(log_path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{log_path}: {error.strerror}")
    if "Transient op started" in text:
        raise MeasureError(f"{log_path}: an operating point fell back to a transient one")


def mean_period(edges, ramps):
    """Mean spacing of the last ramps + 1 edges."""
    if len(edges) < ramps + 1:
        raise MeasureError(f"{len(edges)} edges, {ramps + 1} needed")
    chosen = edges[-(ramps + 1):]
    return (chosen[-1] - chosen[0]) / ramps


def average_between(time, value, start, stop):
    """Trapezoidal mean of value over [start, stop]."""
    if not start < stop:
        raise MeasureError("empty averaging window")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        a = value[index - 1] + (value[index] - value[index - 1]) * (left - time[index - 1]) / span
        b = value[index - 1] + (value[index] - value[index - 1]) * (right - time[index - 1]) / span
        total += 0.5 * (a + b) * (right - left)
    if time[0] > start or time[-1] < stop:
        raise MeasureError("averaging window outside the record")
    return total / (stop - start)


# ─── Figures ───────────────────────────────────────────────────────────────
def reading_error_pct(trim_current, trim_period, current, period, dead=0.0):
    """Error of the reading G / (T - dead) against the true current,
    G = I_trim * (T_trim - dead)."""
    for name, number in (("trim current", trim_current), ("trim period", trim_period),
                         ("current", current), ("period", period)):
        if not number > 0:
            raise MeasureError(f"{name} must be positive, got {number}")
    if not 0.0 <= dead < min(trim_period, period):
        raise MeasureError(f"dead time {dead} outside 0 to the shorter period")
    return 100.0 * (trim_current * (trim_period - dead) / (period - dead) / current - 1.0)


def linearity_pct(period_low, period_high, ratio=2.0):
    """Reading at the low current against 1/ratio of the reading at the high current."""
    if not (period_low > 0 and period_high > 0):
        raise MeasureError("periods must be positive")
    return 100.0 * (ratio * period_high / period_low - 1.0)


def relative_pct(value, reference):
    if not reference > 0:
        raise MeasureError("reference must be positive")
    return 100.0 * (value / reference - 1.0)


def worst_abs(values):
    """Largest magnitude, so that a large negative error is never hidden."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(abs(v) for v in values)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def fail(message):
    print(f"measure: {message}", file=sys.stderr)
    sys.exit(1)
