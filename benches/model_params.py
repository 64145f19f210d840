# ══════════════════════════════════════════════════════════════════════════
# model_params.py
# Block benches that give the real-number model its parameters
# ══════════════════════════════════════════════════════════════════════════
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CODES = range(13)
RAMP_LEVELS = (0.0, 0.25, 0.5)       # held ramp voltages over a ramp
FIT_CURRENTS = (1.25e-9, 5.0e-9)     # output currents at the ends of the window
SLOPE_CURRENTS = (1.25e-9, 2.5e-9, 5.0e-9)
STEP_CURRENT = 16e-12
TAU_POINTS = ((0, 16e-12), (7, 1.6e-9))

# Largest steps of the transients, each a run parameter that --at NAME=VALUE
# overrides for the step study. The core's ramp is a straight line, and its
# fixture keeps steps near 1 us close to the threshold, where the comparator
# starts to trip. The one-shot runs have no array, so 1 us steps cost little
# there, and at 10 us the comparator tripped 1.9 us early at ff, 70 C and
# 1.98 V. The gate steps keep 2 us, because their run takes the same 6,500
# iterations at any largest step from 2 to 200 us, while steps of 20 us let
# the slow recovery after an output group turns off drift by 40 uV, 1.2% of
# that step.
LARGEST_STEPS = {
    "tmax":      10e-6,
    "tmax_dead": 1e-6,
    "tmax_gate": 2e-6,
}

# Widest spacing of time points near the threshold and inside a pulse that
# the step study proved, in seconds. The core takes the limits of the other
# benches on the fixture's step guide (CI cost run document, section 3), and
# the one-shot runs take their largest step there, with 1% of room because
# the records round their times.
SPACING = {
    "core": (2.5e-6, 0.3e-6),
    "dead": (1.01e-6, 0.5e-6),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ParameterError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ParameterError(f"{name} is not set; run this bench through signoff")
    return value


def largest_step(name):
    """A largest step of LARGEST_STEPS, or the run's value of that parameter."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "").strip().lower()
    if not text:
        return LARGEST_STEPS[name]
    match = re.fullmatch(rf"({NUMBER})\s*([fpnum]?)s?", text)
    if not match or not float(match.group(1)) * SCALES[match.group(2)] > 0:
        raise ParameterError(f"{name} = {text} is no positive time")
    return float(match.group(1)) * SCALES[match.group(2)]


def gain_of(code):
    return 2.0 ** (7 - code)


def selects(code, vdd):
    """Levels of the logic's select pins for a range code."""
    levels = {}
    for group in range(5):
        levels[f"vsi{group}"] = vdd if code - 7 > group else 0.0
    for group in range(7):
        levels[f"vso{group}"] = vdd if 7 - code > group else 0.0
    return levels


def output_points(code):
    """Held ramp voltage and photocurrent of each operating point of a code.

    The ends of the window at mid-ramp give the gain, and the middle of the
    window at the ends of the ramp its bow. The middle of both comes last,
    from the operating point of the ac analysis of the capacitance.
    """
    low, high = (current / gain_of(code) for current in FIT_CURRENTS)
    middle = (low + high) / 2
    return ((RAMP_LEVELS[1], low), (RAMP_LEVELS[1], high),
            (RAMP_LEVELS[0], middle), (RAMP_LEVELS[2], middle), (RAMP_LEVELS[1], middle))


def alter_selects(code, vdd):
    return "\n".join(f"alter {name} dc = {level:g}"
                     for name, level in selects(code, vdd).items())


# ─── Mirror and ramp node ──────────────────────────────────────────────────
# Select drivers, input switch, mirror, bias and every load on the ramp, with
# the ramp held by a source. Codes change by alter, so the deck never resets.
def ramp_deck(header, netlist, vdd, tmax_gate):
    lines = [f"""* model parameters of the mirror and the ramp node
.include {header}
.include {netlist}

* ─── Supply and selects ───────────────────────────────────────────────────
vsupply  vdd   0  {vdd:g}
vtm      dtma  0  0
vtmstep  dtm   dtma pwl(0 0 2.01m 0 2.01002m {vdd:g} 3.01m {vdd:g} 3.01002m 0)
rtm      dtm   tm  2k"""]
    for group in range(5):
        lines.append(f"vsi{group} dsi{group} 0 0\nrsi{group} dsi{group} seli{group} 2k")
    for group in range(7):
        if group == 6:
            lines.append("vso6 dso6a 0 0\n"
                         f"vstep6 dso6 dso6a pwl(0 0 10u 0 10.02u {vdd:g} 1.01m {vdd:g} 1.01002m 0)")
        else:
            lines.append(f"vso{group} dso{group} 0 0")
        lines.append(f"rso{group} dso{group} selo{group} 2k")
    lines.append(f"""
xselect vdd 0 seli4 seli3 seli2 seli1 seli0
+ selo6 selo5 selo4 selo3 selo2 selo1 selo0 tm
+ si4 si3 si2 si1 si0 si_n4 si_n3 si_n2 si_n1 si_n0
+ so6 so5 so4 so3 so2 so1 so0 so_n6 so_n5 so_n4 so_n3 so_n2 so_n1 so_n0
+ tm_on tm_off vcas ci4 ci3 ci2 ci1 ci0 co6 co5 co4 co3 co2 co1 co0 select_driver
xinput vdd 0 pd itest in tm_on tm_off input_switch
xmirror vdd 0 in ramp si4 si3 si2 si1 si0 si_n4 si_n3 si_n2 si_n1 si_n0
+ so6 so5 so4 so3 so2 so1 so0 so_n6 so_n5 so_n4 so_n3 so_n2 so_n1 so_n0
+ vcas ci4 ci3 ci2 ci1 ci0 co6 co5 co4 co3 co2 co1 co0 mirror_array

* ─── Bias, reference and the loads on the ramp ────────────────────────────
ibench   ibias  0  5n
xbias    vdd 0 ibias pbias vcas bias
vref     vref   0  0.5
xcap     ramp 0 ramp_cap
xcompare vdd 0 ramp vref pbias trip comparator
vrst     rst    0  0
xreset   vdd 0 ramp rst reset_switch
cw_ramp  ramp   0  200f
cw_pbias pbias  0  40f
cw_trip  trip   0  10f
cw_pd    pd     0  50f
cw_itest itest  0  50f

* ─── Photodiode, test pin and the held ramp ───────────────────────────────
iphoto   pd     0  dc 0 ac 1p
cphoto   pd     0  2p
itester  itest  0  0
rtie     itest  0  100
ctester  itest  0  5p
vhold    ramp   0  dc 0.25 ac 1

.control
set num_threads=1
* A 1e15 ohm shunt, and operating points by gmin steps alone, because the
* direct Newton attempt never converged here. A gmin step gives up after
* 100 iterations (itl2) and is retried shorter. At 500 the failed steps of
* a hot run tripled its iterations for the same solution.
* KLU solves the operating points. With Sparse 1.3 the gmin steps failed at
* ff_hot, 0 C and 1.98 V and fell back to transient operating points, which
* gave -44 pA for a 5 nA output, while KLU solved every point.
option rshunt = 1e15
option itl1 = 500
option itl2 = 100
option noopiter
option klu
option keepopinfo
""")

    # One operating point for each figure. A dc sweep solved each later
    # point from the last only after 500 failed Newton iterations and then
    # stepped gmin anyway, six times the work of a fresh point. The ac
    # analysis keeps its own operating point, the mid-window point.
    for code in CODES:
        points = output_points(code)
        lines.append(f"""* ─── Code {code} {"─" * 60}
{alter_selects(code, vdd)}""")
        for index, (level, current) in enumerate(points[:-1]):
            lines.append(f"""alter vhold dc = {level:g}
alter iphoto dc = {current:.6g}
op
let value = i(vhold)
echo "out {code} {index} $&value"
destroy all""")
        level, current = points[-1]
        lines.append(f"""alter vhold dc = {level:g}
alter iphoto dc = {current:.6g}
ac lin 1 1k 1k
let cap = -imag(i(vhold)) / (2 * pi * 1k)
echo "cap {code} 0 $&cap"
setplot previous
let value = i(vhold)
echo "out {code} {len(points) - 1} $&value"
destroy all""")

    # common-gate time constant from the input admittance
    for index, (code, current) in enumerate(TAU_POINTS):
        lines.append(f"""* ─── Gate time constant {index} {"─" * 50}
{alter_selects(code, vdd)}
alter iphoto dc = {current:.6g}
ac lin 1 1m 1m
let admittance = -1e-12 / v(in)
let gm = real(admittance)
let c_in = imag(admittance) / (2 * pi * 1m)
echo "gate {index} 0 $&gm"
echo "gate {index} 1 $&c_in"
destroy all""")

    # gate steps at a select edge and at the mode edges
    edges = (10e-6, 1.01e-3, 2.01e-3, 3.01e-3)
    stop = edges[-1] + 1.01e-3
    reads = [(edge - 0.1e-6, edge + 0.99e-3) for edge in edges]
    measures = "\n".join(f"meas tran v{2 * index + side + 1} find v(in) at={time:.7g}"
                          for index, pair in enumerate(reads) for side, time in enumerate(pair))
    # echo prints six digits, so each step is taken in ngspice
    steps = []
    for index in range(len(edges)):
        before, after = 2 * index + 1, 2 * index + 2
        steps += [f'echo "step {index} 0 $&v{before}"',
                  f'echo "step {index} 1 $&v{after}"',
                  f"let shift = v{after} - v{before}",
                  f'echo "step {index} 2 $&shift"']
    steps = "\n".join(steps)
    lines.append(f"""* ─── Gate steps ──────────────────────────────────────────────────────────
* k = 1 at the start, k = 0 from 10 us to 1.01 ms, test mode from 2.01 to
* 3.01 ms. The test pin is left open and forced, as the tester does.
* Selecting a group pulls its cascode gate line from vdd to vcas, and the
* charge it brings lifts vcas by about 0.18 V, which the bias cell takes
* some 300 us to remove. The gate goes on falling meanwhile, to about twice
* its step at 15 us, so each edge is read 990 us after it. At 16 pA the
* gate itself recovers by less than 0.5% of its step in that time.
{alter_selects(1, vdd)}
alter iphoto dc = {STEP_CURRENT:.6g}
alter itester dc = {STEP_CURRENT:.6g}
alter rtie = 1e18
alter vhold dc = {RAMP_LEVELS[1]:g}
tran 20n {stop:g} 0 {tmax_gate:.6g}
let v1 = -1
let v2 = -1
let v3 = -1
let v4 = -1
let v5 = -1
let v6 = -1
let v7 = -1
let v8 = -1
{measures}
{steps}
.endc
.end
""")
    return "\n".join(lines)


# ─── Comparator, one-shot and reset ────────────────────────────────────────
# An ideal current charges the ramp without the array. Two runs share one
# set of instances, so that a mismatch sample draws the same devices in
# both: the first sweeps the held ramp for the comparator's threshold with
# the one-shot's trigger held low, and the second starts the ramp 50 mV
# below that threshold, so that the comparator starts far from balance, and
# times each edge at three slopes. The one-shot ends its pulse through a
# loop of about 10 ns, and truncation-error control finds steps that short
# at each edge on its own.
def dead_deck(header, netlist, vdd, threshold=None, tmax=LARGEST_STEPS["tmax_dead"]):
    preset = 0.45 if threshold is None else threshold - 0.05
    lines = [f"""* model parameters of the comparator, one-shot and reset switch
.include {header}
.include {netlist}

vsupply  supply  0  {vdd:g}
rsupply  supply  vdd  2
csupply  vdd     0  100p
ibench   ibias   0  5n
cbench   ibias   0  1p
vrefsrc  refsrc  0  0.5
rref     refsrc  vref  10k
cref     vref    0  10p

xbias    vdd 0 ibias pbias vcas bias
iramp    0 ramp  dc 0
vpreset  preset  0  {preset:.6g}
rpreset  preset  ramp  {'1meg' if threshold is None else '1e18'}
xcap     ramp 0 ramp_cap
xcompare vdd 0 ramp vref pbias trip comparator
xpulse   vdd 0 {'idle' if threshold is None else 'trip'} pbias rst pulse one_shot
xreset   vdd 0 ramp rst reset_switch
cw_ramp  ramp    0  200f
cw_pbias pbias   0  40f
cw_trip  trip    0  10f
cw_rst   rst     0  10f
cw_pulse pulse   0  20f
vidle    idle    0  0

.nodeset v(xpulse.fire) = 0
.ic v(ramp) = {preset:.6g}
.save v(ramp) v(vdd) v(trip) v(pulse) v(rst)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt = 9
"""]
    if threshold is None:
        # The one-shot has no operating point while trip is high, so its
        # trigger is held low for the sweep. A coarse sweep over +-100 mV
        # finds the crossing, because the offset's sigma is about 15 mV.
        lines.append("""dc vpreset 0.4 0.6 1m
let half = v(vdd)[0] / 2
let v_coarse = -1
meas dc v_coarse when v(trip)=half rise=1
let low = v_coarse - 2m
let high = v_coarse + 2m
set low = "$&low"
set high = "$&high"
destroy all
dc vpreset $low $high 10u
let half = v(vdd)[0] / 2
let v_trip = -1
meas dc v_trip when v(trip)=half rise=1
let offset = v_trip - 0.5
echo "vth 0 0 $&v_trip"
echo "vth 0 1 $&offset"
.endc
.end
""")
        return "\n".join(lines)

    for index, current in enumerate(SLOPE_CURRENTS):
        stop = 12.6e-12 * 0.05 / current + 30e-6
        lines.append(f"""* ─── Slope {index} {"─" * 60}
alter iramp dc = {current:.6g}
tran 20n {stop:.6g} 0 {tmax:.6g}
wrdata dead_{index}.txt v(pulse) v(ramp) v(rst)
let half = v(vdd)[0] / 2
let t_cross = -1
let t_rise = -1
let t_fall = -1
let t_release = -1
let t_start = -1
let v_start = 1
let v_before = -1
meas tran t_cross when v(ramp)={threshold:.7g} rise=1
let t_before = t_cross - 5u
meas tran v_before find v(ramp) at=$&t_before
let slope = ({threshold:.7g} - v_before) / 5u
meas tran t_rise when v(pulse)=half rise=1 from=$&t_cross
meas tran t_fall when v(pulse)=half fall=1 from=$&t_rise
meas tran t_release when v(rst)=half fall=1 from=$&t_cross
meas tran v_start min v(ramp) from=$&t_release to={stop:.6g}
meas tran t_start min_at v(ramp) from=$&t_release to={stop:.6g}
let delay = t_rise - t_cross
let width = t_fall - t_rise
let dead = t_start - t_cross
echo "edge {index} 0 $&t_cross"
echo "edge {index} 1 $&slope"
echo "edge {index} 2 $&t_rise"
echo "edge {index} 3 $&t_fall"
echo "edge {index} 4 $&t_release"
echo "edge {index} 5 $&t_start"
echo "edge {index} 6 $&v_start"
echo "edge {index} 7 $&delay"
echo "edge {index} 8 $&width"
echo "edge {index} 9 $&dead"
destroy all""")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


# ─── Runs ──────────────────────────────────────────────────────────────────
def condition_header(header, vdd, temp, folder, name):
    """A copy of signoff's header at another supply and temperature, same corner and sample."""
    with open(header) as handle:
        text = handle.read()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise ParameterError(f"{header}: {temps} .temp and {supplies} vdd lines, one of each expected")
    path = os.path.join(folder, f"header_{name}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(deck, folder, name):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    # Records are read from stdout alone, because ngspice's notes on stderr
    # can land inside a buffered record line when both go to one file.
    # The bench fixture includes its neighbours through $ROOT, as signoff's decks do.
    with open(os.path.join(folder, f"{name}.log"), "w") as log, \
            open(os.path.join(folder, f"{name}.err"), "w") as notes:
        status = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                 stdout=log, stderr=notes, env=dict(os.environ, ROOT=ROOT))
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    with open(os.path.join(folder, f"{name}.err")) as notes:
        messages = notes.read()
    if status != 0:
        raise ParameterError(f"ngspice exited with {status} in {folder}/{name}.sp")
    # A failed operating point falls back to a transient one, which leaves
    # the pA currents of the gate unsettled, so it voids the run too.
    for marker in ("Error", "error:", "aborted", "Timestep too small", "Transient op started"):
        for line in (text + "\n" + messages).splitlines():
            if marker in line:
                raise ParameterError(f"{name}.sp: {line.strip()}")
    records = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"(\w+) (\d+) (\d+) ({NUMBER})\s*", line)
        if match:
            key = (match.group(1), int(match.group(2)), int(match.group(3)))
            if key in records:
                raise ParameterError(f"{name}.sp printed {key} twice")
            records[key] = float(match.group(4))
    return records


def need(records, key):
    if key not in records:
        raise ParameterError(f"no figure {key}")
    return records[key]


def one_pulse(path, vdd):
    """The single whole pulse of a one-shot record, checked against partial resets."""
    time, (pulse, ramp, reset) = measure.read_wrdata(path, 3)
    try:
        whole = measure.checked_pulses(time, pulse, ramp, reset, vdd, *SPACING["dead"])
    except measure.MeasureError as problem:
        raise ParameterError(f"{os.path.basename(path)}: {problem}") from None
    if len(whole) != 1:
        raise ParameterError(f"{os.path.basename(path)}: {len(whole)} pulses, one expected")
    return whole[0]


def simpson(values):
    """Mean over a span from three equally spaced points."""
    first, middle, last = values
    return (first + 4.0 * middle + last) / 6.0


# ─── Parameters ────────────────────────────────────────────────────────────
def extract(header, netlist, vdd, temp, folder):
    """Model parameters at one supply and temperature, as a dict of name to value or list."""
    os.makedirs(folder, exist_ok=True)
    header = condition_header(header, vdd, temp, folder, os.path.basename(folder))
    ramp = run(ramp_deck(header, netlist, vdd, largest_step("tmax_gate")), folder, "ramp")
    sweep = run(dead_deck(header, netlist, vdd), folder, "threshold")
    if not 0.4 < need(sweep, ("vth", 0, 0)) < 0.6:
        raise ParameterError(f"comparator threshold {need(sweep, ('vth', 0, 0)):g} V")
    threshold = 0.5 + need(sweep, ("vth", 0, 1))
    timing = run(dead_deck(header, netlist, vdd, threshold, largest_step("tmax_dead")), folder, "dead")
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    parameters = {name: [] for name in ("cap", "gain", "leak_in", "leak_ramp")}

    for code in CODES:
        i_low, i_high = (current / gain_of(code) for current in FIT_CURRENTS)
        low, high, bottom, top, middle = (need(ramp, ("out", code, index)) for index in range(5))
        if not 0 < low < high:
            raise ParameterError(f"code {code}: output currents {low:g}, {high:g}")
        gain = (high - low) / (i_high - i_low)
        offset = low - gain * i_low
        cap = need(ramp, ("cap", code, 0))
        if cap <= 0:
            raise ParameterError(f"code {code}: no capacitance on the ramp")
        parameters["gain"].append(gain)
        parameters["cap"].append(cap)
        # The fit cannot tell leakage into the ramp from leakage into in at
        # 0.25 V, so its offset is referred to the input. The ramp term is
        # how the output moves over the ramp at mid-window, leakage and
        # output conductance together.
        parameters["leak_in"].append(-offset / gain)
        parameters["leak_ramp"].append(simpson((bottom, middle, top)) - middle)

    parameters["vth"] = threshold
    for name in ("slope", "delay", "dead"):
        parameters[name] = []
    starts, widths = [], []
    for index in range(len(SLOPE_CURRENTS)):
        cross, slope, rise, fall, release, start, level, delay, width, dead = (
            need(timing, ("edge", index, field)) for field in range(10))
        # The ramp's lowest point is searched from the release on, and with
        # every leaf cell extracted it came 0.5 ns after it, so the two can
        # print alike at echo's six digits
        if not (0 < cross < rise < fall and cross < release <= start and slope > 0):
            raise ParameterError(f"slope {index}: edges out of order")
        whole = one_pulse(os.path.join(folder, f"dead_{index}.txt"), vdd)
        if not abs(whole[0] - rise) < 0.1 * (fall - rise):
            raise ParameterError(f"slope {index}: the record's pulse is not the measured one")
        parameters["slope"].append(slope)
        parameters["delay"].append(delay)
        parameters["dead"].append(dead)
        starts.append(level)
        widths.append(width)
    parameters["vres"] = sum(starts) / len(starts)
    parameters["width"] = sum(widths) / len(widths)

    # tau = C_in / gm, and nUT = I / gm in weak inversion
    taus = []
    for index, (code, current) in enumerate(TAU_POINTS):
        gm, c_in = need(ramp, ("gate", index, 0)), need(ramp, ("gate", index, 1))
        if gm <= 0 or c_in <= 0:
            raise ParameterError(f"gate point {index}: gm {gm:g}, C_in {c_in:g}")
        taus.append(c_in / gm)
        parameters["nut_low" if index == 0 else "nut_high"] = current / gm
    parameters["tau_low"], parameters["i_low"] = taus[0], TAU_POINTS[0][1]
    parameters["tau_high"], parameters["i_high"] = taus[1], TAU_POINTS[1][1]
    for name in ("nut_low", "nut_high"):
        if not 1.0 < parameters[name] / thermal < 3.0:
            raise ParameterError(f"slope factor {parameters[name] / thermal:.3g} from {name}")

    volts = [need(ramp, ("step", edge, side)) for edge in range(4) for side in range(2)]
    if min(volts) <= 0:
        raise ParameterError("gate steps not measured")
    shifts = [need(ramp, ("step", edge, 2)) for edge in range(4)]
    parameters["step_on"] = shifts[0] / 64.0
    parameters["step_off"] = shifts[1] / 64.0
    parameters["step_mode_in"] = shifts[2]
    parameters["step_mode_out"] = shifts[3]
    return parameters


def write(parameters, path, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for name, value in parameters.items():
            values = value if isinstance(value, list) else [value]
            for index, number in enumerate(values):
                if not math.isfinite(number):
                    raise ParameterError(f"{name}[{index}] is not a number")
                handle.write(f"{name:14s} {index:2d} {number:.9g}\n")
