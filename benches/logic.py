# ══════════════════════════════════════════════════════════════════════════
# logic.py
# Control and reset benches of the logic in Icarus
# ══════════════════════════════════════════════════════════════════════════
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT    = pathlib.Path(__file__).resolve().parent.parent
RTL     = sorted((ROOT / "rtl").glob("*.sv"))
MODEL   = ROOT / "model" / "alc_model.sv"
TESTS   = ROOT / "tests" / "logic"
MINUTES = 10

# bench, the sources it needs beyond rtl/, and the figure handed to signoff
BENCHES = [
    ("tb_alc",   [MODEL], "logic.failures",        "failures"),
    ("tb_reset", [],      "logic.unknown_outputs", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def figure(output, name):
    """The one count printed as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"{name} is not a count: {found[0]}")
    return int(found[0])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


# ─── Build and run ─────────────────────────────────────────────────────────
def run_bench(bench, folder, extra=()):
    if not RTL:
        raise BenchError("no SystemVerilog under rtl/")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    image.unlink(missing_ok=True)

    sources = [*map(str, RTL), *map(str, extra), str(TESTS / f"{bench}.sv")]
    build = subprocess.run([tool("iverilog"), "-g2012", "-s", bench, "-o", str(image), *sources],
                           capture_output=True, text=True)
    (folder / f"{bench}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        raise BenchError(f"{bench} does not build:\n{build.stdout}{build.stderr}")

    try:
        run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                             cwd=folder, timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench} ran past {MINUTES} minutes")
    (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench} exited with {run.returncode}:\n{run.stdout[-4000:]}{run.stderr}")
    return run.stdout


def control_checks(output):
    """Cases must have run, and a failed case must carry failed checks."""
    cases = figure(output, "logic.cases")
    failed = figure(output, "logic.cases_failed")
    if cases == 0:
        raise ValueError("the control bench ran no case")
    if failed > 0 and figure(output, "logic.failures") == 0:
        raise ValueError(f"{failed} cases failed without a failed check")


# ─── Main ──────────────────────────────────────────────────────────────────
def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    status = 0
    for bench, extra, name, printed in BENCHES:
        try:
            output = run_bench(bench, folder, extra)
            count = figure(output, name)
            if bench == "tb_alc":
                control_checks(output)
        except (BenchError, ValueError) as error:
            print(f"{bench}: {error}", file=sys.stderr)
            status = 1
            continue
        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN", "case")):
                print(line, file=sys.stderr)
        print(f"{printed} = {count}")
    return status


if __name__ == "__main__":
    sys.exit(main())
