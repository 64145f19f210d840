# ══════════════════════════════════════════════════════════════════════════
# model_params.py
# Block benches that give the real-number model its parameters
# ══════════════════════════════════════════════════════════════════════════
import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CODES = range(13)
RAMP_POINTS = (0.0, 0.25, 0.5)       # held ramp voltages of the sweep
FIT_CURRENTS = (1.25e-9, 5.0e-9)     # output currents of the sweep, ends and middle
SLOPE_CURRENTS = (1.25e-9, 2.5e-9, 5.0e-9)
STEP_CURRENT = 16e-12
TAU_POINTS = ((0, 16e-12), (7, 1.6e-9))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ParameterError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ParameterError(f"{name} is not set; run this bench through signoff")
    return value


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


def alter_selects(code, vdd):
    return "\n".join(f"alter {name} dc = {level:g}"
                     for name, level in selects(code, vdd).items())


# ─── Mirror and ramp node ──────────────────────────────────────────────────
# Select drivers, input switch, mirror, bias and every load on the ramp, with
# the ramp held by a source. Codes change by alter, so the deck never resets.
def ramp_deck(header, netlist, vdd, temp):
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
* A 1e15 ohm shunt and up to 500 Newton iterations for each gmin step, at
* the first point of a sweep (itl1) and at the later ones (itl2). The direct
* Newton attempt is skipped, because it never converged here.
* KLU solves the sweeps. With Sparse 1.3 the gmin steps of the later points
* failed at ff_hot, 0 C and 1.98 V and fell back to transient operating
* points, which gave -44 pA for a 5 nA output, while KLU solved every point.
option rshunt = 1e15
option itl1 = 500
option itl2 = 500
option noopiter
option klu
""")

    # One sweep a code, which solves each point from the last. The
    # capacitance is taken at mid-window, where the operating point is easy.
    for code in CODES:
        low, high = (current / gain_of(code) for current in FIT_CURRENTS)
        lines.append(f"""* ─── Code {code} {"─" * 60}
{alter_selects(code, vdd)}
dc vhold {RAMP_POINTS[0]:g} {RAMP_POINTS[-1]:g} {RAMP_POINTS[1] - RAMP_POINTS[0]:g} iphoto {low:.6g} {high:.6g} {(high - low) / 2:.6g}
let points = length(i(vhold))
echo "points {code} 0 $&points"
let index = 0
while index < points
  let value = i(vhold)[index]
  echo "sweep {code} $&index $&value"
  let index = index + 1
end
destroy all
alter vhold dc = {RAMP_POINTS[1]:g}
alter iphoto dc = {(low + high) / 2:.6g}
ac lin 1 1k 1k
let cap = -imag(i(vhold)) / (2 * pi * 1k)
echo "cap {code} 0 $&cap"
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
tran 20n {stop:g} 0 2u
let v1 = -1
let v2 = -1
let v3 = -1
let v4 = -1
let v5 = -1
let v6 = -1
let v7 = -1
let v8 = -1
{measures}
echo "step 0 0 $&v1"
echo "step 0 1 $&v2"
echo "step 1 0 $&v3"
echo "step 1 1 $&v4"
echo "step 2 0 $&v5"
echo "step 2 1 $&v6"
echo "step 3 0 $&v7"
echo "step 3 1 $&v8"
.endc
.end
""")
    return "\n".join(lines)


# ─── Comparator, one-shot and reset ────────────────────────────────────────
# An ideal current charges the ramp without the array. Two runs share one
# set of instances, so that a mismatch sample draws the same devices in
# both: the first sweeps the held ramp for the comparator's threshold with
# the one-shot's trigger held low, and the second
# starts the ramp 50 mV below that threshold, so that the comparator starts
# far from balance, and times each edge at three slopes.
def dead_deck(header, netlist, vdd, threshold=None):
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
echo "vth 0 0 $&v_trip"
.endc
.end
""")
        return "\n".join(lines)

    for index, current in enumerate(SLOPE_CURRENTS):
        stop = 12.6e-12 * 0.05 / current + 30e-6
        lines.append(f"""* ─── Slope {index} {"─" * 60}
alter iramp dc = {current:.6g}
* Steps of 20 ns at most, because the one-shot ends its pulse through a
* loop of about 10 ns.
tran 20n {stop:.6g} 0 20n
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
echo "edge {index} 0 $&t_cross"
echo "edge {index} 1 $&slope"
echo "edge {index} 2 $&t_rise"
echo "edge {index} 3 $&t_fall"
echo "edge {index} 4 $&t_release"
echo "edge {index} 5 $&t_start"
echo "edge {index} 6 $&v_start"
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
    with open(os.path.join(folder, f"{name}.log"), "w") as log, \
            open(os.path.join(folder, f"{name}.err"), "w") as notes:
        status = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                 stdout=log, stderr=notes)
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


def simpson(values):
    """Mean over a span from three equally spaced points."""
    first, middle, last = values
    return (first + 4.0 * middle + last) / 6.0


# ─── Parameters ────────────────────────────────────────────────────────────
def extract(header, netlist, vdd, temp, folder):
    """Model parameters at one supply and temperature, as a dict of name to value or list."""
    os.makedirs(folder, exist_ok=True)
    header = condition_header(header, vdd, temp, folder, os.path.basename(folder))
    ramp = run(ramp_deck(header, netlist, vdd, temp), folder, "ramp")
    threshold = need(run(dead_deck(header, netlist, vdd), folder, "threshold"), ("vth", 0, 0))
    if not 0.4 < threshold < 0.6:
        raise ParameterError(f"comparator threshold {threshold:g} V")
    dead = run(dead_deck(header, netlist, vdd, threshold), folder, "dead")
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    parameters = {name: [] for name in ("cap", "gain", "leak_in", "leak_ramp")}

    for code in CODES:
        if need(ramp, ("points", code, 0)) != 9:
            raise ParameterError(f"code {code}: the sweep stopped early")
        i_low, i_high = (current / gain_of(code) for current in FIT_CURRENTS)

        def out(level, point):
            return need(ramp, ("sweep", code, 3 * level + point))

        low, high = out(0, 1), out(2, 1)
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
        middle = [out(1, point) for point in range(3)]
        parameters["leak_ramp"].append(simpson(middle) - middle[1])

    parameters["vth"] = threshold
    for name in ("slope", "delay", "dead"):
        parameters[name] = []
    starts, widths = [], []
    for index in range(len(SLOPE_CURRENTS)):
        cross, slope, rise, fall, release, start, level = (
            need(dead, ("edge", index, field)) for field in range(7))
        if not (0 < cross < rise < fall and cross < release < start and slope > 0):
            raise ParameterError(f"slope {index}: edges out of order")
        parameters["slope"].append(slope)
        parameters["delay"].append(rise - cross)
        parameters["dead"].append(start - cross)
        starts.append(level)
        widths.append(fall - rise)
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
    parameters["step_on"] = (volts[1] - volts[0]) / 64.0
    parameters["step_off"] = (volts[3] - volts[2]) / 64.0
    parameters["step_mode_in"] = volts[5] - volts[4]
    parameters["step_mode_out"] = volts[7] - volts[6]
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
