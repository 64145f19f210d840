# ══════════════════════════════════════════════════════════════════════════
# procedure.py
# Tester trim and corrected readings of the ALC
# ══════════════════════════════════════════════════════════════════════════
from dataclasses import dataclass

from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer
from cocotb.simtime import get_sim_time

from firmware import CLOCK_HZ, DEAD_CLOCKS

CODES = 13
RESET_CODE = 7

# Forced current for each code, putting the mirror output mid-window at 3 nA
FORCE_MID = 3e-9
FORCE_LEAK_LIMIT = 23e-15

# Clocks for a setting to pass the two-flop crossing and the stability check
SETTING_CLOCKS = 4

# Clocks from a ramp pulse to its detection, at most
DETECT_CLOCKS = 4

# Wait after a photocurrent step before a conversion may open. The hold-off
# covers changes of k and mode only, and the common gate's time constant
# (0.22 to 0.28 s at 16 pA over the corners, falling about as I^-0.8) spans
# tens of ramps at low currents. The wait holds at least seven of them, so
# that a 12% step settles within 0.01%. At power-up the model starts the
# gate 0.51 V off, as the core's power-up bench gives at k = 7 and 1.6 nA,
# and needs some 16 of them.
SETTLE_S = 2.0
SETTLE_AT = 16e-12
POWER_UP_S = 6.0

# The trim runs from the brightest code down, because at 96 nA the gate
# settles within milliseconds from power-up or from any earlier current.
TRIM_ORDER = range(CODES - 1, -1, -1)
TRIM_START_S = 0.1

# Longest wait for one result: eight timeouts down to k = 0, the k = 0
# hold-off of 829 ramps and 33 ramps more, every ramp at the slow edge
RESULT_TIMEOUT_S = (8 * 129 + 829 + 33) * 128 / CLOCK_HZ


class TesterError(Exception):
    pass


def force_current(code):
    return FORCE_MID * 2.0 ** (code - RESET_CODE)


def settle_time(current):
    return SETTLE_S * (SETTLE_AT / current) ** 0.8


def gain_word(current, count, ramps):
    """G[k] = I_force[k] * (count / N - D), in ampere clocks (firmware.py)."""
    if count <= 0:
        raise TesterError(f"no count to trim on ({count})")
    return current * (count / ramps - DEAD_CLOCKS)


def reading(words, code, count, ramps):
    """Firmware reading I = G[k] / (count / N - D), in ampere (firmware.py)."""
    if count <= 0:
        raise TesterError(f"no count to read ({count})")
    if not 0 <= code < len(words):
        raise TesterError(f"code {code} has no gain word")
    return words[code] / (count / ramps - DEAD_CLOCKS)


# ─── Results ───────────────────────────────────────────────────────────────
@dataclass
class Result:
    time: float     # s, at the strobe
    code: int
    count: int
    n32: bool
    under: bool
    over: bool
    test: bool

    @property
    def ramps(self):
        return 32 if self.n32 else 4

    @property
    def start(self):
        """Time of the pulse that opened the conversion, at the latest."""
        return self.time - (self.count + DETECT_CLOCKS) / CLOCK_HZ

    @property
    def flag(self):
        return "under" if self.under else "over" if self.over else ""


def now():
    return get_sim_time("sec")


async def next_result(dut, timeout_s):
    if timeout_s <= 0.0:
        raise TesterError("no time left for a result")
    edge = RisingEdge(dut.valid)
    fired = await First(edge, Timer(timeout_s, "sec", round_mode="round"))
    if fired is not edge:
        raise TesterError(f"no valid result within {timeout_s:.3g} s")
    time = now()

    # results are read half a clock later, where they are settled and the
    # bench may write again
    await FallingEdge(dut.clk)
    return Result(time=time,
                  code=int(dut.code.value),
                  count=int(dut.count.value),
                  n32=bool(int(dut.n32.value)),
                  under=bool(int(dut.under.value)),
                  over=bool(int(dut.over.value)),
                  test=bool(int(dut.tm.value)))


# ─── Start-up ──────────────────────────────────────────────────────────────
async def reset(dut):
    dut.test_mode.value = 0
    dut.test_code.value = 0
    dut.ramps32.value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)


# ─── Trim ──────────────────────────────────────────────────────────────────
async def force(dut, code, current, conversions=1, settle=0.0):
    """Sum of the counts of consecutive results at a forced code, and their ramps.

    Results are taken from conversions that open at least settle seconds
    after the current is forced.
    """
    dut.itest.value = current
    dut.test_code.value = code
    dut.ramps32.value = 1
    dut.test_mode.value = 1
    changed = now()
    not_before = changed + settle
    deadline = not_before + RESULT_TIMEOUT_S
    await ClockCycles(dut.clk, SETTING_CLOCKS)

    total = 0
    ramps = 0
    while ramps < 32 * conversions:
        try:
            result = await next_result(dut, deadline - now())
        except TesterError:
            raise TesterError(f"code {code} at {current:.4g} A: no result within "
                              f"{deadline - changed:.3g} s") from None
        label = f"code {code} at {current:.4g} A"
        if not result.test or result.code != code or not result.n32:
            raise TesterError(f"{label}: result at code {result.code}, "
                              f"tm {result.test}, n32 {result.n32}")
        if result.start < not_before:
            continue

        # An under result means that the gate is still far from the forced
        # current after power-up or darkness, and the hold-off starts again.
        if result.under:
            total = 0
            ramps = 0
            continue
        if result.over:
            raise TesterError(f"{label}: over")
        total += result.count
        ramps += result.ramps
    return total, ramps


async def trim(dut, conversions=1):
    """Gain words of the 13 codes, with the counts they came from."""
    words = [0.0] * CODES
    records = [None] * CODES
    for index, code in enumerate(TRIM_ORDER):
        current = force_current(code)
        settle = settle_time(current)
        if index == 0:
            settle = max(settle, TRIM_START_S)
        total, ramps = await force(dut, code, current, conversions, settle)
        words[code] = gain_word(current, total, ramps)
        records[code] = {"code": code, "current": current, "count": total, "ramps": ramps}

    dut.test_mode.value = 0
    dut.itest.value = 0.0
    await ClockCycles(dut.clk, SETTING_CLOCKS)
    return words, records


# ─── Normal mode ───────────────────────────────────────────────────────────
def apply(dut, current):
    """Step the photocurrent and return the time of the step."""
    dut.pd.value = current
    return now()


async def read(dut, n32, not_before):
    """First result at the given N whose conversion opened after not_before."""
    dut.ramps32.value = int(n32)
    deadline = max(now(), not_before) + RESULT_TIMEOUT_S
    while True:
        try:
            result = await next_result(dut, deadline - now())
        except TesterError:
            raise TesterError(f"no reading within {RESULT_TIMEOUT_S:.3g} s") from None
        if result.test:
            raise TesterError("result in test mode during a reading")
        if result.n32 == n32 and result.start >= not_before:
            return result


async def readings(dut, currents, modes=(False, True)):
    """Results at each current in turn, one for each N, from settled conversions.

    The first current waits out power-up, and each later one the settling
    of its step from the one before.
    """
    records = []
    for index, current in enumerate(currents):
        step = apply(dut, current)
        wait = POWER_UP_S if index == 0 else settle_time(current)
        for n32 in modes:
            result = await read(dut, n32, step + wait)
            records.append({"current": current, "code": result.code, "count": result.count,
                            "ramps": result.ramps, "flag": result.flag})
    return records
