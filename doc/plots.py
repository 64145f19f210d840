# ══════════════════════════════════════════════════════════════════════════
# plots.py
# Datasheet curves from the model sweep of a signoff run
# ══════════════════════════════════════════════════════════════════════════
import csv
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CLOCK_HZ = 32768.0
ERROR_PNG = "doc/reading_error.png"
PERIOD_PNG = "doc/period.png"


def read(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path} holds no readings")
    return [{"current": float(row["current_a"]), "ramps": int(row["ramps"]),
             "code": int(row["code"]), "count": int(row["count"]),
             "error": float(row["error_pct"])} for row in rows]


def runs(folder):
    """Every nominal run of the model sweep, by its folder name."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "model_sweep", "*", "readings.csv"))):
        name = os.path.basename(os.path.dirname(path))
        if "sample" not in name:
            found[name] = read(path)
    if not found:
        sys.exit(f"no model_sweep readings under {folder}/spec")
    return found


def label(name):
    corner, _, rest = name.partition("_temp_")
    temp, _, vdd = rest.partition("_vdd_")
    return f"{corner}, {float(temp):g} C, {float(vdd):g} V"


def main(folder, title):
    swept = runs(folder)
    worst = max(swept, key=lambda name: max(abs(row["error"]) for row in swept[name]))

    # ─── Reading error ─────────────────────────────────────────────────────
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for ramps, colour in ((4, "tab:orange"), (32, "tab:blue")):
        for name, rows in swept.items():
            chosen = sorted((row for row in rows if row["ramps"] == ramps),
                            key=lambda row: row["current"])
            axes.semilogx([row["current"] for row in chosen], [row["error"] for row in chosen],
                          color=colour, linewidth=0.6, alpha=0.35)
        chosen = sorted((row for row in swept[worst] if row["ramps"] == ramps),
                        key=lambda row: row["current"])
        axes.semilogx([row["current"] for row in chosen], [row["error"] for row in chosen],
                      color=colour, linewidth=1.2, label=f"N = {ramps}, {label(worst)}")
    for limit in (-2.0, 2.0):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("reading error after trim (%)")
    axes.set_ylim(-2.5, 2.5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(f"Model sweep, {len(swept)} corner points, {title}", fontsize=8)
    figure.tight_layout()
    figure.savefig(ERROR_PNG)

    # ─── Period ────────────────────────────────────────────────────────────
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    # Rising and falling sweeps meet different codes where ranges overlap,
    # so each code is drawn as its own set of points.
    rows = [row for row in swept[worst] if row["ramps"] == 32]
    for code in sorted({row["code"] for row in rows}):
        chosen = sorted((row for row in rows if row["code"] == code), key=lambda row: row["current"])
        axes.loglog([row["current"] for row in chosen], [row["count"] / 32.0 for row in chosen],
                    marker=".", markersize=3, linestyle="none")
        middle = chosen[len(chosen) // 2]
        axes.annotate(f"{code}", (middle["current"], 150.0), fontsize=6, ha="center")
    for bound in (32.0, 128.0):
        axes.axhline(bound, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("ramp period (clocks of 32.768 kHz)")
    axes.set_ylim(20, 200)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(f"Period at the range chosen (k above), N = 32, {label(worst)}, {title}", fontsize=8)
    figure.tight_layout()
    figure.savefig(PERIOD_PNG)
    print(f"{ERROR_PNG} and {PERIOD_PNG} from {len(swept)} runs under {folder}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plots.py SIGNOFF_RUN_FOLDER 'run name'")
    main(sys.argv[1], sys.argv[2])
