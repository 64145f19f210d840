# ══════════════════════════════════════════════════════════════════════════
# test_leakage.py
# Known-answer tests of the leakage bench's gate finder
# ══════════════════════════════════════════════════════════════════════════
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import leakage  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def gate_pair(net, node, number, split=False):
    """Series p and n gate between a group net and in or out."""
    lines = []
    fingers = 2 if split else 1
    for finger in range(fingers):
        lines.append(f"X{number}{finger} {net} sel_n {node} vdd {PFET} "
                     f"ad=0.156 pd=1.64 w=0.52 l=4")
        lines.append(f"X{number}{finger + 5} {node} sel\n"
                     f"+ {net} vss {NFET} ad=0.126 w=0.42 l=4")
    return lines


def netlist(skip=None, split=None):
    nets = [(net, node) for net, node, _ in
            leakage.INPUT_GROUPS + leakage.OUTPUT_GROUPS]
    lines = ["* test array",
             ".subckt mirror_array vdd vss in out",
             "+ sel sel_n",
             "X900 vdd in net_1 vdd " + PFET + " w=8 l=20",
             "C1 in vss 1.5f"]
    for index, (net, node) in enumerate(nets):
        pair = gate_pair(net, node, 10 * (index + 1), split=(net == split))
        if net == skip:
            pair = [line for line in pair if NFET not in line]
        lines.extend(pair)
    lines.append(".ends mirror_array")
    return "\n".join(lines) + "\n"


# ─── Known answer ──────────────────────────────────────────────────────────
def test_finds_every_group_and_sums_fingers():
    gates = leakage.group_gates(netlist(split="og3"))
    assert len(gates) == 14
    assert gates["igd"] == {"p": ["X100"], "n": ["X105"]}
    assert gates["og3"] == {"p": ["X1100", "X1101"], "n": ["X1105", "X1106"]}
    through = leakage.through_lines(leakage.OUTPUT_GROUPS, gates)
    fingers = [line for line in through if ".x110" in line]
    assert len(fingers) == 4
    assert all(line.startswith("let through = through + select * abs(")
               for line in fingers)
    assert through[1] == ("let through = abs(@m.xmirror.x700."
                          "msky130_fd_pr__pfet_01v8[id])")


def test_probe_of_schematic_name():
    assert leakage.probe("XMIDP", "p") == \
        "@m.xmirror.xmidp.msky130_fd_pr__pfet_01v8[id]"


# ─── Failures ──────────────────────────────────────────────────────────────
def test_missing_n_gate_raises():
    with pytest.raises(leakage.LeakageError, match="ig2 \\(n\\)"):
        leakage.group_gates(netlist(skip="ig2"))


@pytest.mark.parametrize("text", [
    "",
    "* nothing here\n",
    ".subckt mirror_array vdd vss in out\nX1 in ig0\n.ends\n",
    ".subckt mirror_array vdd vss in out\n@@@ ### !!!\n",
    ".subckt other vdd vss\n.ends\n",
])
def test_empty_or_garbled_netlist_raises(text):
    with pytest.raises(leakage.LeakageError):
        leakage.group_gates(text)


# ─── Figures from the log ──────────────────────────────────────────────────
GOOD_LOG = "\n".join(f"{name} = 1.5" for name in leakage.FIGURES) + "\n"


def test_figures_of_a_clean_log():
    assert leakage.figures(GOOD_LOG)["out_mean_fa"] == "1.5"


def test_error_in_log_raises():
    log = "Error: no such device or model name m.xmirror.x9\n" + GOOD_LOG
    with pytest.raises(leakage.LeakageError, match="no such device"):
        leakage.figures(log)


def test_empty_figure_raises():
    log = GOOD_LOG.replace("in_fa = 1.5", "in_fa = ")
    with pytest.raises(leakage.LeakageError, match="no figure in_fa"):
        leakage.figures(log)
