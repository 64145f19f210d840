# ══════════════════════════════════════════════════════════════════════════
# test_logic.py
# Icarus benches of the conversion control
# ══════════════════════════════════════════════════════════════════════════
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)
figure = logic.figure


def run_bench(bench, folder):
    extra = next(extra for name, extra, _, _ in logic.BENCHES if name == bench)
    try:
        return logic.run_bench(bench, folder, extra)
    except logic.BenchError as error:
        pytest.fail(str(error))


# ─── Benches ───────────────────────────────────────────────────────────────
def test_control_bench(tmp_path):
    output = run_bench("tb_alc", tmp_path)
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


# ─── Command bench ─────────────────────────────────────────────────────────
CONTROL = "case a: pass\nlogic.cases = 1\nlogic.cases_failed = 0\nlogic.failures = 0\n"
RESET = "logic.unknown_outputs = 0\n"


def fake_runs(monkeypatch, outputs):
    def run(bench, folder, extra=()):
        result = outputs[bench]
        if isinstance(result, Exception):
            raise result
        return result
    monkeypatch.setattr(logic, "run_bench", run)


def test_command_prints_both_figures(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_runs(monkeypatch, {"tb_alc": CONTROL.replace("failures = 0", "failures = 3"),
                            "tb_reset": RESET})
    assert logic.main() == 0
    assert capsys.readouterr().out == "failures = 3\nunknown_outputs = 0\n"


@pytest.mark.parametrize("control, reset", [
    (logic.BenchError("does not build"), RESET),
    (CONTROL, logic.BenchError("exited with 1")),
    (CONTROL.replace("logic.failures = 0\n", ""), RESET),
    (CONTROL + "logic.failures = 0\n", RESET),
    (CONTROL, "logic.unknown_outputs = x\n"),
    ("logic.cases = 0\nlogic.cases_failed = 0\nlogic.failures = 0\n", RESET),
])
def test_command_fails_without_a_figure(monkeypatch, capsys, tmp_path, control, reset):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_runs(monkeypatch, {"tb_alc": control, "tb_reset": reset})
    assert logic.main() != 0
    out = capsys.readouterr().out
    failed = "tb_alc" if control is not CONTROL else "tb_reset"
    assert ("failures" if failed == "tb_alc" else "unknown_outputs") + " = " not in out
