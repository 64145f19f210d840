#!/usr/bin/env python3
# ══════════════════════════════════════════════════════════════════════════
# model_sweep.py
# Tester trim and reading sweep on the model
# ══════════════════════════════════════════════════════════════════════════
import argparse
import math
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tester"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_params  # noqa: E402
import procedure     # noqa: E402
import sessions      # noqa: E402

LOW = 16e-12
HIGH = 128e-9
STEPS_PER_OCTAVE = 6
TRIM_VDD = 1.8
TRIM_TEMP = 27.0


class SweepError(Exception):
    pass


def sweep_currents():
    """Rising through the grid, then falling through the midpoints between.

    A rising current leaves each range at the fast edge of the window and a
    falling one at the slow edge, so the two passes cover the whole window.
    """
    octaves = math.log2(HIGH / LOW)
    steps = int(math.floor(octaves * STEPS_PER_OCTAVE + 1e-9))
    rising = [LOW * 2.0 ** (i / STEPS_PER_OCTAVE) for i in range(steps + 1)]
    falling = [LOW * 2.0 ** ((i + 0.5) / STEPS_PER_OCTAVE) for i in range(steps + 1)]
    rising = [current for current in rising if current < HIGH] + [HIGH]
    falling = [current for current in falling if current < HIGH][::-1] + [LOW]
    return rising + falling


# ─── Parameters from the block benches ─────────────────────────────────────
# Under signoff the trim and the readings each get their parameters from the
# block benches of this corner and sample, at 27 C and 1.8 V and at the run's
# own supply and temperature. A run at the trim condition extracts it once.
def extracted(folder):
    header = model_params.environment("SIGNOFF_HEADER")
    netlist = model_params.environment("SIGNOFF_NETLIST")
    vdd = float(model_params.environment("SIGNOFF_VDD"))
    temp = float(model_params.environment("SIGNOFF_TEMP"))
    if (vdd, temp) == (TRIM_VDD, TRIM_TEMP):
        conditions = (("trim", TRIM_VDD, TRIM_TEMP),)
    else:
        conditions = (("trim", TRIM_VDD, TRIM_TEMP), ("run", vdd, temp))
    paths = []
    for name, supply, temperature in conditions:
        work = os.path.join(folder, name)
        parameters = model_params.extract(header, netlist, supply, temperature, work)
        path = os.path.join(work, "model.params")
        model_params.write(parameters, path, f"model parameters at {supply:g} V and "
                           f"{temperature:g} C, written by benches/model_params.py")
        paths.append(path)
    return paths[0], paths[-1]


# ─── Figures ───────────────────────────────────────────────────────────────
# A reading flagged under or over inside 16 pA to 128 nA gives the firmware
# no current, only "below 16 pA" or "above 128 nA". It counts as a lost
# reading, an error of 100%, so that the row fails with a figure.
LOST_PCT = 100.0


def errors(words, records):
    rows = []
    for record in records:
        if record["flag"]:
            if not LOW <= record["current"] <= HIGH:
                raise SweepError(f"{record['flag']} at {record['current']:.4g} A, "
                                 f"outside the sweep's range")
            print(f"lost reading: {record['flag']} at {record['current']:.4e} A, "
                  f"N = {record['ramps']}, counted as {LOST_PCT:g}%")
            rows.append((-LOST_PCT if record["flag"] == "under" else LOST_PCT, record))
            continue
        value = procedure.reading(words, record["code"], record["count"], record["ramps"])
        rows.append((100.0 * (value / record["current"] - 1.0), record))
    return rows


def worst(rows, ramps=None):
    chosen = [row for row in rows if ramps is None or row[1]["ramps"] == ramps]
    if not chosen:
        raise SweepError(f"no reading at N = {ramps}")
    return max(chosen, key=lambda row: abs(row[0]))


def main():
    parser = argparse.ArgumentParser(description="Tester trim and reading sweep on the model")
    parser.add_argument("--trim", help="model parameters at 27 C and 1.8 V (default: design values)")
    parser.add_argument("--run", help="model parameters at the operating point (default: the trim file)")
    parser.add_argument("--work", help="folder for the builds and logs (default: a temporary one)")
    args = parser.parse_args()
    if args.trim is None and os.environ.get("SIGNOFF_DIR"):
        args.work = args.work or os.environ["SIGNOFF_DIR"]
        args.trim, args.run = extracted(args.work)
    run = args.run or args.trim

    with tempfile.TemporaryDirectory(prefix="model_sweep_") as scratch:
        folder = args.work or scratch

        # trim
        trimmed = sessions.simulate(folder, ["trim"],
                                    {"trim": {"conversions": 1}}, args.trim)
        words = trimmed["trim"]["words"]
        if len(words) != procedure.CODES:
            raise SweepError(f"{len(words)} gain words")
        for record, word in zip(trimmed["trim"]["records"], words):
            print(f"trim code {record['code']:2d}  force {record['current']:.4e} A  "
                  f"count {record['count']:5d}  word {word:.5e}")

        # readings, each from the first conversion that opens once the
        # step to its current has settled
        currents = sweep_currents()
        swept = sessions.simulate(folder, ["readings"],
                                  {"readings": {"currents": currents, "modes": [False, True]}}, run)
        records = swept["readings"]["records"]
        if len(records) != 2 * len(currents):
            raise SweepError(f"{len(records)} readings for {len(currents)} currents")

    # One clock of quantisation is up to 1/128 (0.78%) of a count at N = 4,
    # at the fast edge of the window, and 1/1024 at N = 32.
    rows = errors(words, records)
    print(f"readings {len(rows)} over {len(currents)} currents")
    if args.work:
        with open(os.path.join(args.work, "readings.csv"), "w") as table:
            table.write("current_a,ramps,code,count,error_pct\n")
            for error, record in rows:
                table.write(f"{record['current']:.6e},{record['ramps']},{record['code']},"
                            f"{record['count']},{error:.5f}\n")
    for ramps in (4, 32):
        error, record = worst(rows, ramps)
        # lost readings carry no count, so they do not set the quantisation
        counts = [row[1]["count"] for row in rows
                  if row[1]["ramps"] == ramps and not row[1]["flag"]]
        quantisation = (f"smallest count {min(counts)} (one clock {100.0 / min(counts):.2f}%)"
                        if counts else "no reading with a count")
        print(f"N = {ramps:2d}  worst {error:+.3f}% at {record['current']:.4e} A, code "
              f"{record['code']}, count {record['count']}  {quantisation}")

    overall = worst(rows)
    print(f"error_pct = {abs(overall[0]):.4f}")
    print(f"error_pct_n4 = {abs(worst(rows, 4)[0]):.4f}")
    print(f"error_pct_n32 = {abs(worst(rows, 32)[0]):.4f}")
    print(f"worst_current = {overall[1]['current']:.4e}")
    if os.environ.get("SIGNOFF_DIR"):
        for name in ("tmax_dead", "tmax_gate"):
            print(f"{name}_us = {model_params.largest_step(name) * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, sessions.SimulationError, procedure.TesterError,
            model_params.ParameterError) as error:
        print(f"model_sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
