# ══════════════════════════════════════════════════════════════════════════
# test_tester.py
# Tester procedure on the model, through cocotb
# ══════════════════════════════════════════════════════════════════════════
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tester"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_sweep  # noqa: E402
import procedure    # noqa: E402
import sessions     # noqa: E402

WORD_TOLERANCE_PCT = 0.5
READING_TOLERANCE_PCT = 2.0
READ_CURRENTS = [16e-12, 1e-9, 100e-9]
LEAK_CONVERSIONS = 8

# ─── Model parameters ──────────────────────────────────────────────────────
# Copy errors of a mismatch sample, so that a word taken at the wrong code or
# left at its design value shows against the tolerance
MISMATCH_PCT = [+1.2, -0.8, +0.5, -1.5, +0.9, -0.3, +1.4, 0.0, -1.1, +0.7, -0.6, +1.3, -0.9]

CAP       = 11.2e-12
VTH       = 0.502
VRES      = 0.001
LEAK_IN   = 5e-15
LEAK_RAMP = 0.5e-12
SLOPES    = [1.5e2,  3.0e2,  6.0e2]
DEADS     = [7.6e-6, 6.8e-6, 6.2e-6]


def copy_gain(code):
    return 2.0 ** (7 - code) * (1.0 + MISMATCH_PCT[code] / 100.0)


def parameter_lines():
    lines = []
    for code in range(procedure.CODES):
        lines += [f"cap {code} {CAP:.6e}", f"gain {code} {copy_gain(code):.9e}",
                  f"leak_in {code} {LEAK_IN:.6e}", f"leak_ramp {code} {LEAK_RAMP:.6e}"]
    for index, (slope, dead) in enumerate(zip(SLOPES, DEADS)):
        lines += [f"slope {index} {slope:.6e}", f"dead {index} {dead:.6e}"]
    lines += [f"vth 0 {VTH}", f"vres 0 {VRES}"]
    return lines


def dead_time(slope):
    """Dead time at a ramp slope, linear in the log of the slope as in the model."""
    j = 0 if slope <= SLOPES[1] else 1
    x = min(1.0, math.log(slope / SLOPES[j]) / math.log(SLOPES[j + 1] / SLOPES[j]))
    return max(0.0, DEADS[j] + x * (DEADS[j + 1] - DEADS[j]))


def ideal_word(code):
    """I_force * (period * f_clk - D), with the period of the model's equations."""
    current = procedure.force_current(code)
    ramp_current = copy_gain(code) * (current - LEAK_IN) + LEAK_RAMP
    period = CAP * (VTH - VRES) / ramp_current + dead_time(ramp_current / CAP)
    return current * (period * procedure.CLOCK_HZ - procedure.DEAD_CLOCKS)


# ─── Simulation ────────────────────────────────────────────────────────────
@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tester")
    params = folder / "sample.params"
    params.write_text("\n".join(parameter_lines()) + "\n")
    plan = {"trim": {"conversions": 1},
            "readings": {"currents": READ_CURRENTS, "modes": [False, True]},
            "force_leak": {"extra": procedure.FORCE_LEAK_LIMIT, "conversions": LEAK_CONVERSIONS}}
    return sessions.simulate(folder, ["trim", "readings", "force_leak"], plan, params)


# ─── Trim ──────────────────────────────────────────────────────────────────
def test_gain_words_follow_the_sample(results):
    words = results["trim"]["words"]
    assert len(words) == procedure.CODES
    misses = []
    for code, word in enumerate(words):
        error = 100.0 * (word / ideal_word(code) - 1.0)
        if abs(error) > WORD_TOLERANCE_PCT:
            misses.append(f"code {code}: word {word:.5e}, ideal {ideal_word(code):.5e}, {error:+.3f}%")
    assert not misses, "\n".join(misses)


def test_corrected_readings(results):
    words = results["trim"]["words"]
    records = results["readings"]["records"]
    assert len(records) == 2 * len(READ_CURRENTS)
    misses = []
    for record in records:
        label = f"{record['current']:.3g} A at N = {record['ramps']}"
        if record["flag"]:
            misses.append(f"{label}: {record['flag']}")
            continue
        value = procedure.reading(words, record["code"], record["count"], record["ramps"])
        error = 100.0 * (value / record["current"] - 1.0)
        if abs(error) > READING_TOLERANCE_PCT:
            misses.append(f"{label}: code {record['code']}, count {record['count']}, {error:+.3f}%")
    assert not misses, "\n".join(misses)


def test_force_leak_moves_the_k0_word_within_its_limit(results):
    clean, leaky = results["force_leak"]["words"]
    assert leaky["extra"] == pytest.approx(procedure.FORCE_LEAK_LIMIT)

    # The leak alone moves the word by 0.098%. One count of the summed
    # conversions is allowed on top, because the two counts are quantised.
    shift = 100.0 * abs(leaky["word"] / clean["word"] - 1.0)
    resolution = 100.0 / min(clean["count"], leaky["count"])
    assert shift <= 0.1 + resolution, (
        f"k = 0 word moved {shift:.4f}% for {procedure.FORCE_LEAK_LIMIT:.3g} A "
        f"(counts {clean['count']} and {leaky['count']})")


# ─── Arithmetic ────────────────────────────────────────────────────────────
def test_reading_inverts_the_gain_word():
    word = procedure.gain_word(3e-9, 1913, 32)
    assert procedure.reading([word], 0, 1913, 32) == pytest.approx(3e-9)
    # twice the ramp time over the dead time reads half the current
    dead = procedure.DEAD_CLOCKS
    assert procedure.reading([word], 0, 2 * 1913 - 32 * dead, 32) == pytest.approx(1.5e-9)


def test_reading_refuses_an_empty_count():
    with pytest.raises(procedure.TesterError):
        procedure.reading([1e-9], 0, 0, 4)
    with pytest.raises(procedure.TesterError):
        procedure.reading([1e-9], 3, 100, 4)


# ─── Failures ──────────────────────────────────────────────────────────────
def test_trim_without_pulses_fails(tmp_path):
    params = tmp_path / "dead_ramp.params"
    params.write_text("cap 12 1e-9\n")
    with pytest.raises(sessions.SimulationError, match="code 12"):
        sessions.simulate(tmp_path, ["trim"], {"trim": {"conversions": 1}}, params)


def test_sweep_refuses_a_flagged_reading_outside_its_range():
    record = {"current": 10e-12, "code": 0, "count": 0, "ramps": 4, "flag": "under"}
    with pytest.raises(model_sweep.SweepError):
        model_sweep.errors([1e-9] * procedure.CODES, [record])


def test_sweep_counts_a_flagged_reading_as_lost():
    under = {"current": 16e-12, "code": 0, "count": 0, "ramps": 4, "flag": "under"}
    over = {"current": 128e-9, "code": 12, "count": 100, "ramps": 4, "flag": "over"}
    rows = model_sweep.errors([1e-9] * procedure.CODES, [under, over])
    assert [row[0] for row in rows] == [-100.0, 100.0]
    assert abs(model_sweep.worst(rows, 4)[0]) == 100.0


def test_sweep_needs_both_ramp_counts():
    record = {"current": 1e-9, "code": 5, "count": 1000, "ramps": 32, "flag": ""}
    rows = model_sweep.errors([1e-9] * procedure.CODES, [record])
    with pytest.raises(model_sweep.SweepError):
        model_sweep.worst(rows, 4)


def test_sweep_covers_the_range():
    currents = model_sweep.sweep_currents()
    assert currents[0] == model_sweep.LOW and currents[-1] == model_sweep.LOW
    assert max(currents) == model_sweep.HIGH
    assert min(currents) == model_sweep.LOW
    assert 150 <= len(currents) <= 160
