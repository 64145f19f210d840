# ══════════════════════════════════════════════════════════════════════════
# step_study.py
# Figures at the CI step against a finer step
# ══════════════════════════════════════════════════════════════════════════
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_times  # noqa: E402

# Two folders of `signoff sim ... --out`, one at the bench's own largest
# step and one at a tenth of it (--at tmax=...). Runs are paired by corner
# and condition, with the tmax part of the folder name dropped.
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("run.log", "post.log", "command.log")


class StudyError(Exception):
    pass


def figures(folder):
    found = {}
    for log in LOGS:
        path = os.path.join(folder, log)
        if os.path.exists(path):
            with open(path, errors="replace") as handle:
                for line in handle:
                    match = FIGURE.match(line)
                    if match:
                        found[match.group(1)] = float(match.group(2))
    return found


def records(folder):
    """Time points of each waveform record that a run wrote."""
    points = {}
    for root, name in bench_times.files_below(folder):
        if name.endswith(".txt"):
            with open(os.path.join(root, name), errors="replace") as handle:
                rows = sum(1 for line in handle if line.strip())
            points[os.path.relpath(os.path.join(root, name), folder)] = rows - 1
    return points


def runs(out):
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise StudyError(f"{out} has no spec folder")
    found = {}
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for run in sorted(os.listdir(os.path.join(spec, bench))):
            key = (bench, re.sub(r"_?tmax_[^_]+", "", run))
            found[key] = os.path.join(spec, bench, run)
    return found


def main(coarse_out, fine_out):
    coarse, fine = runs(coarse_out), runs(fine_out)
    shared = sorted(set(coarse) & set(fine))
    if not shared:
        raise StudyError("no run in both folders")
    for key in shared:
        bench, run = key
        left, right = coarse[key], fine[key]
        print(f"== {bench} {run}: {bench_times.run_seconds(left):.0f} s against "
              f"{bench_times.run_seconds(right):.0f} s")
        left_points, right_points = records(left), records(right)
        for name in sorted(set(left_points) & set(right_points)):
            print(f"   points {name:<28}{left_points[name]:>10}{right_points[name]:>10}")
        left_figures, right_figures = figures(left), figures(right)
        names = sorted(set(left_figures) & set(right_figures))
        if not names:
            raise StudyError(f"{bench} {run}: no figure in both runs")
        for name in names:
            a, b = left_figures[name], right_figures[name]
            if not (math.isfinite(a) and math.isfinite(b)):
                raise StudyError(f"{bench} {run}: {name} is not a number")
            print(f"   {name:<34}{a:>14.6g}{b:>14.6g}{a - b:>+14.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: step_study.py CI_STEP_OUT FINE_STEP_OUT")
    try:
        main(*sys.argv[1:])
    except (OSError, StudyError, bench_times.TimeError) as error:
        sys.exit(f"step_study: {error}")
