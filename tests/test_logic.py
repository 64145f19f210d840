# ══════════════════════════════════════════════════════════════════════════
# test_logic.py
# Icarus benches of the conversion control
# ══════════════════════════════════════════════════════════════════════════
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "logic"


def figure(output, name):
    """The one integer printed as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"{name} is not a count: {found[0]}")
    return int(found[0])


def run_bench(bench, folder):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp are needed for the logic benches")
    assert RTL, "no SystemVerilog under rtl/"

    image = folder / f"{bench}.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-o", str(image), *map(str, RTL), str(BENCHES / f"{bench}.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stdout[-4000:] + run.stderr
    return run.stdout


# ─── Benches ───────────────────────────────────────────────────────────────
def test_control_bench(tmp_path):
    output = run_bench("tb_alc_ctrl", tmp_path)
    misses = [line for line in output.splitlines() if line.startswith(("FAIL", "case"))
              and not line.endswith(": pass")]
    assert figure(output, "logic.failures") == 0, "\n".join(misses)
    assert figure(output, "logic.cases_failed") == 0, "\n".join(misses)
    assert figure(output, "logic.cases") > 0


def test_reset_bench(tmp_path):
    output = run_bench("tb_reset", tmp_path)
    unknown = [line for line in output.splitlines() if line.startswith("UNKNOWN")]
    assert figure(output, "logic.unknown_outputs") == 0, "\n".join(unknown[:40])


# ─── Reading of the figures ────────────────────────────────────────────────
def test_figure_reads_a_count():
    assert figure("x\nlogic.failures = 12\n", "logic.failures") == 12
    assert figure("logic.failures = 0", "logic.failures") == 0


def test_figure_missing_line_fails():
    with pytest.raises(ValueError):
        figure("logic.cases = 3\n", "logic.failures")


def test_figure_garbled_value_fails():
    with pytest.raises(ValueError):
        figure("logic.failures = x\n", "logic.failures")
    with pytest.raises(ValueError):
        figure("logic.failures = -1\n", "logic.failures")


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError):
        figure("logic.failures = 0\nlogic.failures = 2\n", "logic.failures")
