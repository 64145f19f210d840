# ══════════════════════════════════════════════════════════════════════════
# test_measure.py
# Known-answer tests of the bench arithmetic
# ══════════════════════════════════════════════════════════════════════════
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def sawtooth(period, width, ramps, step=1e-6, high=0.5):
    """Ramp to high over period - width, then a reset of width."""
    time, ramp, pulse = [], [], []
    t = 0.0
    while t < period * ramps:
        phase = t % period
        rising = phase < period - width
        ramp.append(high * phase / (period - width) if rising else 0.0)
        pulse.append(0.0 if rising else 1.8)
        time.append(t)
        t += step
    return time, ramp, pulse


# ─── Edges and periods ─────────────────────────────────────────────────────
def test_period_of_known_sawtooth():
    time, _, pulse = sawtooth(1.25e-3, 3e-6, 5)
    edges = measure.crossings(time, pulse, 0.9, "rise")
    assert measure.mean_period(edges, 3) == pytest.approx(1.25e-3, rel=1e-4)


def test_period_catches_factor_of_two():
    time, _, pulse = sawtooth(2.5e-3, 3e-6, 5)
    edges = measure.crossings(time, pulse, 0.9, "rise")
    assert measure.mean_period(edges, 3) != pytest.approx(1.25e-3, rel=0.1)


def test_rise_and_fall_are_distinct():
    time, _, pulse = sawtooth(1e-3, 100e-6, 3)
    rises = measure.crossings(time, pulse, 0.9, "rise")
    falls = measure.crossings(time, pulse, 0.9, "fall")
    assert rises[0] == pytest.approx(0.9e-3, abs=2e-6)
    assert falls[0] == pytest.approx(1.0e-3, abs=2e-6)


def test_too_few_edges_fail():
    time, _, pulse = sawtooth(1e-3, 10e-6, 2)
    edges = measure.crossings(time, pulse, 0.9, "rise")
    with pytest.raises(measure.MeasureError):
        measure.mean_period(edges, 4)


# ─── One-shot glitches ─────────────────────────────────────────────────────
def glitched(period, width, ramps, early=None, again=None, step=0.05e-6):
    """Sawtooth pulses, with pulse number early cut to 80% and a second
    firing 0.5 widths after pulse number again."""
    time, _, pulse = sawtooth(period, width, ramps, step)
    for index, t in enumerate(time):
        phase, number = t % period, int(t // period)
        start = period - width
        if number == early and start + 0.8 * width <= phase:
            pulse[index] = 0.0
        if number == again and start - 1.5 * width <= phase < start - 0.5 * width:
            pulse[index] = 1.8
    return time, pulse


def test_clean_pulses_pass():
    time, pulse = glitched(200e-6, 2e-6, 4)
    whole = measure.pulses(time, pulse, 0.9)
    assert len(whole) == 3
    assert whole[1][0] == pytest.approx(398e-6, abs=0.1e-6)
    assert whole[1][1] - whole[1][0] == pytest.approx(2e-6, abs=0.1e-6)


def test_early_end_fails():
    time, pulse = glitched(200e-6, 2e-6, 4, early=2)
    with pytest.raises(measure.MeasureError, match="ends early"):
        measure.pulses(time, pulse, 0.9)


def test_early_end_of_the_first_pulse_fails():
    time, pulse = glitched(200e-6, 2e-6, 4, early=0)
    with pytest.raises(measure.MeasureError, match="ends early"):
        measure.pulses(time, pulse, 0.9)


def test_second_firing_fails():
    time, pulse = glitched(200e-6, 2e-6, 4, again=2)
    with pytest.raises(measure.MeasureError, match="fired twice"):
        measure.pulses(time, pulse, 0.9)


def test_pulse_that_never_ends_fails():
    time, pulse = glitched(200e-6, 2e-6, 4)
    cut = [1.8 if t > 500e-6 else p for t, p in zip(time, pulse)]
    with pytest.raises(measure.MeasureError):
        measure.pulses(time, cut, 0.9)


def test_unknown_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# ─── Pulses checked against the ramp and the reset ────────────────────────
def loop_record(period=400e-6, width=2e-6, ramps=3, coarse=5e-6, fine=0.05e-6):
    """Ramp to 0.5 V and a reset pulse at the end of each period.

    Steps are coarse on the ramp and fine within 20 us of each threshold
    crossing and inside each pulse, as a bench with a long largest step
    gives them.
    """
    time, t = [], 0.0
    while t < period * ramps + 50e-6:
        phase = t % period
        near = phase > period - width - 20e-6
        time.append(t)
        t += fine if near else coarse
    pulse, ramp, reset = [], [], []
    for t in time:
        phase = t % period
        start = period - width
        if phase < start:
            ramp.append(0.5 * phase / start)
            pulse.append(0.0)
            reset.append(0.0)
        else:
            ramp.append(max(0.0, 0.5 * (1.0 - (phase - start) / (0.1 * width))))
            pulse.append(1.8)
            reset.append(1.8)
    return time, pulse, ramp, reset


def without(record, start, stop):
    """The record with its time points between start and stop left out."""
    keep = [index for index, t in enumerate(record[0]) if not start < t < stop]
    return [[column[index] for index in keep] for column in record]


def check(record, near_step=6e-6, pulse_step=0.1e-6):
    time, pulse, ramp, reset = record
    return measure.checked_pulses(time, pulse, ramp, reset, 1.8, near_step, pulse_step)


def test_clean_loop_passes():
    whole = check(loop_record())
    assert len(whole) == 3
    assert whole[1][0] == pytest.approx(798e-6, abs=0.1e-6)


def test_partial_reset_without_pulse_fails():
    # the case of a latch that jumped: rst to 1.05 V, the ramp from 0.502
    # to 0.479 V, and no pulse
    time, pulse, ramp, reset = loop_record()
    for index, t in enumerate(time):
        if 560e-6 <= t < 565e-6:
            reset[index] = 1.05
        if t >= 560e-6 and t % 400e-6 < 398e-6:
            ramp[index] -= 0.023
    with pytest.raises(measure.MeasureError):
        check((time, pulse, ramp, reset))


def test_ramp_falling_outside_a_pulse_fails():
    time, pulse, ramp, reset = loop_record()
    for index, t in enumerate(time):
        if 500e-6 <= t < 520e-6:
            ramp[index] -= 0.010
    with pytest.raises(measure.MeasureError, match="ramp falls"):
        check((time, pulse, ramp, reset))


def test_small_ramp_dip_passes():
    time, pulse, ramp, reset = loop_record()
    for index, t in enumerate(time):
        if 500e-6 <= t < 520e-6:
            ramp[index] -= 0.0065
    assert len(check((time, pulse, ramp, reset))) == 3


def test_reset_without_pulse_fails():
    time, pulse, ramp, reset = loop_record()
    for index, t in enumerate(time):
        if 600e-6 <= t < 601e-6:
            reset[index] = 0.5
    with pytest.raises(measure.MeasureError, match="reset passes"):
        check((time, pulse, ramp, reset))


def test_wide_points_near_threshold_fail():
    record = without(loop_record(), 770e-6, 790e-6)
    assert len(check(record, near_step=30e-6)) == 3
    with pytest.raises(measure.MeasureError, match="near the threshold"):
        check(record)


def test_wide_points_inside_pulse_fail():
    record = without(loop_record(), 398.5e-6, 399.5e-6)
    assert len(check(record, pulse_step=2e-6)) == 3
    with pytest.raises(measure.MeasureError, match="inside a pulse"):
        check(record)


def test_widest_spacing_known_answer():
    record = without(loop_record(), 398.5e-6, 399.5e-6)
    whole = check(record, pulse_step=2e-6)
    near, inside = measure.widest_spacing(record[0], record[2], whole)
    assert near == pytest.approx(0.05e-6, rel=0.01)
    assert inside == pytest.approx(1.05e-6, rel=0.01)


def test_transient_operating_point_is_refused(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting source stepping\nNote: Transient op started\n")
    with pytest.raises(measure.MeasureError, match="transient"):
        measure.require_true_operating_point(str(log))


def test_true_operating_point_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Dynamic gmin stepping completed\n")
    measure.require_true_operating_point(str(log))


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.require_true_operating_point(str(tmp_path / "run.log"))


def test_checked_pulses_refuse_unequal_records():
    time, pulse, ramp, reset = loop_record()
    with pytest.raises(measure.MeasureError):
        check((time, pulse, ramp[:-1], reset))


# ─── Averages ──────────────────────────────────────────────────────────────
def test_average_of_square_wave():
    time = [0, 1, 1, 3, 3, 4]
    value = [2, 2, 0, 0, 2, 2]
    assert measure.average_between(time, value, 0, 4) == pytest.approx(1.0)
    assert measure.average_between(time, value, 0, 1) == pytest.approx(2.0)


def test_average_outside_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.average_between([0, 1], [1, 1], 0, 2)


# ─── Figures ───────────────────────────────────────────────────────────────
def test_reading_error_sign_and_size():
    assert measure.reading_error_pct(1.6e-9, 1.0e-3, 1.6e-9, 1.0e-3) == pytest.approx(0.0)
    assert measure.reading_error_pct(1.6e-9, 1.0e-3, 1.6e-9, 1.02e-3) == pytest.approx(-1.96, abs=0.01)
    assert measure.reading_error_pct(1.6e-9, 1.0e-3, 0.8e-9, 2.0e-3) == pytest.approx(0.0)
    assert measure.reading_error_pct(1.6e-9, 1.0e-3, 0.8e-9, 1.0e-3) == pytest.approx(100.0)


def test_reading_error_takes_the_dead_time_off():
    # 1 ms ramps of which 10 us is dead time: at half the current the ramp
    # lasts 1.99 ms, which reads right only once the dead time is taken off
    assert measure.reading_error_pct(1.6e-9, 1.0e-3, 0.8e-9, 1.99e-3, 10e-6) == pytest.approx(0.0)
    assert measure.reading_error_pct(1.6e-9, 1.0e-3, 0.8e-9, 1.99e-3) == pytest.approx(0.503, abs=0.001)
    with pytest.raises(measure.MeasureError):
        measure.reading_error_pct(1.6e-9, 1.0e-3, 0.8e-9, 1.99e-3, 1.0e-3)


def test_reading_error_refuses_zero():
    with pytest.raises(measure.MeasureError):
        measure.reading_error_pct(1.6e-9, 0.0, 1.6e-9, 1e-3)


def test_linearity_known_answer():
    assert measure.linearity_pct(2.0e-3, 1.0e-3) == pytest.approx(0.0)
    assert measure.linearity_pct(2.0e-3, 1.01e-3) == pytest.approx(1.0)
    assert measure.linearity_pct(1.98e-3, 1.0e-3) == pytest.approx(1.0101, abs=1e-3)


def test_relative_sign():
    assert measure.relative_pct(1.002, 1.0) == pytest.approx(0.2)
    assert measure.relative_pct(0.998, 1.0) == pytest.approx(-0.2)


def test_worst_abs_both_orders():
    errors = [0.3, 0.5, -0.2, -0.4, -1.0, -4.0]
    assert measure.worst_abs(errors) == pytest.approx(4.0)
    assert measure.worst_abs(reversed(errors)) == pytest.approx(4.0)
    assert measure.worst_abs([3.0, -1.0]) == pytest.approx(3.0)
    assert measure.worst_abs([-1.0, 3.0]) == pytest.approx(3.0)


def test_worst_signed_both_orders():
    assert measure.worst_signed([0.5, -4.0]) == pytest.approx(-4.0)
    assert measure.worst_signed([-4.0, 0.5]) == pytest.approx(-4.0)
    assert measure.worst_signed([-1.0, 3.0]) == pytest.approx(3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([])


# ─── Files ─────────────────────────────────────────────────────────────────
def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.1\n 1e-6 0.2\n 2e-6 0.3\n")
    time, (value,) = measure.read_wrdata(str(path), 1)
    assert time == [0.0, 1e-6, 2e-6]
    assert value == [0.1, 0.2, 0.3]


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), 1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 0.1\n1e-6 nan\n2e-6 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), 1)
    path.write_text("0.0 0.1\n1e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), 1)
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), 1)
