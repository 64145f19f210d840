# ══════════════════════════════════════════════════════════════════════════
# bench_times.py
# CPU time of each bench run and planted fault
# ══════════════════════════════════════════════════════════════════════════
import collections
import json
import os
import sys

# A run starts when signoff writes its first command file (NAME.log.cmd) and
# ends at the last write of any file in its folder, so the queueing between
# runs is left out. Every simulator runs on one thread, so a run's wall time
# is its CPU time, except where a command bench runs decks side by side (the
# chip bench's two cases): then the decks' own times (NAME.sp to NAME.log)
# are added up instead.


class TimeError(Exception):
    pass


def files_below(folder):
    for root, _, names in os.walk(folder):
        for name in names:
            yield root, name


def run_seconds(folder):
    starts, stops, decks = [], [], []
    for root, name in files_below(folder):
        path = os.path.join(root, name)
        stops.append(os.path.getmtime(path))
        if root == folder and name.endswith(".log.cmd"):
            starts.append(os.path.getmtime(path))
        if name.endswith(".sp"):
            log = os.path.join(root, name[:-3] + ".log")
            if os.path.exists(log):
                decks.append(max(0.0, os.path.getmtime(log) - os.path.getmtime(path)))
    if not starts:
        raise TimeError(f"{folder} has no command file")
    wall = max(stops) - min(starts)
    return max(wall, sum(decks))


def bench_runs(spec_folder):
    """Seconds of every run below a spec folder, by bench."""
    totals = collections.defaultdict(lambda: [0, 0.0])
    if not os.path.isdir(spec_folder):
        return totals
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            run_folder = os.path.join(bench_folder, run)
            if os.path.isdir(run_folder):
                totals[bench][0] += 1
                totals[bench][1] += run_seconds(run_folder)
    return totals


def table(title, totals):
    print(f"{title:<24}{'runs':>6}{'cpu_min':>10}")
    for name, (runs, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"{name:<24}{runs:>6}{seconds / 60:>10.1f}")
    return sum(seconds for _, seconds in totals.values())


def main(report_path):
    with open(report_path) as handle:
        report = json.load(handle)
    checks = report.get("checks", {})
    if "spec" not in checks:
        raise TimeError("the report has no spec section")
    top = os.path.dirname(report_path)
    print(f"spec check: {checks['spec']['seconds']:.0f} s of wall time")
    spec_seconds = table("bench", bench_runs(os.path.join(top, "spec")))

    faults_seconds = 0.0
    faults_folder = os.path.join(top, "faults")
    if checks.get("faults", {}).get("status") == "n/a":
        print(f"faults check: not applicable, {'; '.join(checks['faults'].get('notes', []))}")
    elif "faults" in checks:
        if not os.path.isdir(faults_folder):
            raise TimeError("the report has a faults section but no faults folder")
        print(f"faults check: {checks['faults']['seconds']:.0f} s of wall time")
        # A fault's time runs from its patch to its last file, or is the sum
        # of its bench runs where signoff ran them side by side
        faults = {}
        for fault in sorted(os.listdir(faults_folder)):
            folder = os.path.join(faults_folder, fault)
            runs = bench_runs(os.path.join(folder, "run", "spec"))
            faults[fault] = [sum(count for count, _ in runs.values()),
                             max(run_seconds(folder), sum(seconds for _, seconds in runs.values()))]
        faults_seconds = table("fault", faults)

    print(f"bench runs {spec_seconds / 60:.1f} CPU minutes, fault runs "
          f"{faults_seconds / 60:.1f}, sum {(spec_seconds + faults_seconds) / 60:.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py REPORT")
    try:
        main(sys.argv[1])
    except (OSError, ValueError, TimeError) as error:
        sys.exit(f"bench_times: {error}")
