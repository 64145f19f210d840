# ══════════════════════════════════════════════════════════════════════════
# bench_times.py
# Wall time of each bench run from its files
# ══════════════════════════════════════════════════════════════════════════
import collections
import json
import os
import sys

# A run's time is taken from the deck's write to the log's last write, so it
# leaves out the queueing between runs. Command benches write decks of their
# own, such as the chip bench's two runs.
DECKS = [("run.sp", "run.log"), ("chip.sp", "chip.log")]


def main(report_path):
    with open(report_path) as handle:
        report = json.load(handle)
    spec = report["checks"].get("spec")
    if spec is None:
        sys.exit("bench_times: the report has no spec section")
    folder = os.path.join(os.path.dirname(report_path), "spec")
    totals = collections.defaultdict(lambda: [0, 0.0])
    for root, _, files in os.walk(folder):
        for deck, log in DECKS:
            if deck in files and log in files:
                bench = os.path.relpath(root, folder).split(os.sep)[0]
                start = os.path.getmtime(os.path.join(root, deck))
                stop = os.path.getmtime(os.path.join(root, log))
                totals[bench][0] += 1
                totals[bench][1] += max(0.0, stop - start)
    print(f"spec check: {spec['seconds']:.0f} s of wall time")
    print(f"{'bench':<14}{'runs':>6}{'cpu_min':>10}")
    for bench, (runs, seconds) in sorted(totals.items()):
        print(f"{bench:<14}{runs:>6}{seconds / 60:>10.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py REPORT")
    main(sys.argv[1])
