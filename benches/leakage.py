# ══════════════════════════════════════════════════════════════════════════
# leakage.py
# Leakage bench on whichever mirror netlist signoff supplies
# ══════════════════════════════════════════════════════════════════════════
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "leakage.sp")

SUBCIRCUIT = "mirror_array"
INSTANCE   = "xmirror"
MODELS     = {"p": "sky130_fd_pr__pfet_01v8", "n": "sky130_fd_pr__nfet_01v8"}

# group net, the node it joins, and its select net in the deck
INPUT_GROUPS  = [("igd", "in", None)] + [(f"ig{g}", "in", f"si{g}")
                                         for g in range(5)]
OUTPUT_GROUPS = [("ogd", "out", None)] + [(f"og{g}", "out", f"so{g}")
                                          for g in range(7)]

FIGURES = ["vin", "in_fa", "in_test_fa", "out_fa_000", "out_fa_025",
           "out_fa_050", "out_mean_fa", "out_peak_fa"]

NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


class LeakageError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LeakageError(f"{name} is not set; run this bench through signoff")
    return value


# ─── Series gates in the netlist ───────────────────────────────────────────
# signoff inlines an extraction but includes a schematic netlist
def read_netlist(path, depth=0):
    if depth > 8:
        raise LeakageError(f"includes nested too deep at {path}")
    lines = []
    with open(path) as handle:
        for line in handle:
            tokens = line.split(maxsplit=1)
            if tokens and tokens[0].lower() in (".include", ".inc"):
                if len(tokens) < 2:
                    raise LeakageError(f"include without a file in {path}")
                name = tokens[1].strip().strip("'\"")
                name = os.path.join(os.path.dirname(path), name)
                lines.append(read_netlist(name, depth + 1))
            else:
                lines.append(line)
    return "".join(lines)


def subcircuit_body(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    start = None
    for index, line in enumerate(joined):
        tokens = line.lower().split()
        if start is None:
            if tokens[:2] == [".subckt", SUBCIRCUIT]:
                start = index + 1
        elif tokens[:1] == [".ends"]:
            return joined[start:index]
    if start is None:
        raise LeakageError(f"no .subckt {SUBCIRCUIT} in the netlist")
    raise LeakageError(f".subckt {SUBCIRCUIT} has no .ends")


def group_gates(text):
    """Series gate devices of each group, as {net: {"p": [...], "n": [...]}}."""
    kinds = {model: kind for kind, model in MODELS.items()}
    groups = INPUT_GROUPS + OUTPUT_GROUPS
    gates = {net: {"p": [], "n": []} for net, _, _ in groups}
    for line in subcircuit_body(text):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            continue
        if len(tokens) < 6:
            raise LeakageError(f"unparsed device line: {line.strip()}")
        name, drain, _, source, _, model = tokens[:6]
        kind = kinds.get(model.lower())
        if kind is None:
            continue
        ends = {drain.lower(), source.lower()}
        for net, node, _ in groups:
            if ends == {net, node}:
                gates[net][kind].append(name)
    missing = [f"{net} ({kind})" for net, _, _ in groups
               for kind in ("p", "n") if not gates[net][kind]]
    if missing:
        raise LeakageError("no series gate found for " + ", ".join(missing))
    return gates


def probe(name, kind):
    return f"@m.{INSTANCE}.{name.lower()}.m{MODELS[kind]}[id]"


# ─── Generated control lines ───────────────────────────────────────────────
def through_lines(groups, gates):
    lines = []
    total = ""
    for net, _, select in groups:
        if select is None:
            lines.append(f"* group {net}, always on")
            weight = ""
        else:
            lines.append(f"* group {net}, selected by {select}")
            lines.append(f"let select = v({select}) / v(vdd)")
            weight = "select * "
        for kind in ("p", "n"):
            for name in gates[net][kind]:
                lines.append(f"let through = {total}{weight}"
                             f"abs({probe(name, kind)})")
                total = "through + "
    return lines


def save_lines(groups, gates):
    return [f"save {probe(name, kind)}" for net, _, _ in groups
            for kind in ("p", "n") for name in gates[net][kind]]


def deck(template, gates, header, netlist):
    fills = {"input_through":  through_lines(INPUT_GROUPS, gates),
             "output_save":    save_lines(OUTPUT_GROUPS, gates),
             "output_through": through_lines(OUTPUT_GROUPS, gates)}
    used = set()
    lines = []
    for line in template.splitlines():
        if line.startswith("*@"):
            key = line[2:].strip()
            if key not in fills:
                raise LeakageError(f"unknown place in the template: {line}")
            lines.extend(fills[key])
            used.add(key)
        elif line.strip().lower() == ".control":
            # the header comes last, so its code and vdd override the defaults
            lines.append(f".include {netlist}")
            lines.append(f".include {header}")
            lines.append(line)
        else:
            lines.append(line)
    unused = sorted(set(fills) - used)
    if unused:
        raise LeakageError("the template lacks " + ", ".join(unused))
    return "\n".join(lines) + "\n"


# ─── Run ───────────────────────────────────────────────────────────────────
def figures(log):
    # a failed let keeps its old value, so any error voids the run
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|leakage bench:)", line, re.IGNORECASE)
              or "no such" in line.lower()]
    if errors:
        raise LeakageError("; ".join(errors[:3]))
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*(\w+) = ({NUMBER})\s*", line)
        if match:
            found[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LeakageError("no figure " + ", ".join(missing))
    return found


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    gates = group_gates(read_netlist(netlist))
    with open(TEMPLATE) as handle:
        text = deck(handle.read(), gates, header, netlist)
    with open(os.path.join(folder, "leakage.sp"), "w") as handle:
        handle.write(text)

    result = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    with open(os.path.join(folder, "leakage.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        reasons = [line.strip() for line in result.stdout.splitlines()
                   if "leakage bench:" in line or line.startswith("Error")]
        raise LeakageError(f"ngspice exited with {result.returncode} in "
                           f"{folder}: " + ("; ".join(reasons[:3]) or
                                            "no message"))
    try:
        found = figures(result.stdout)
    except LeakageError as problem:
        raise LeakageError(f"{problem} (see {folder}/leakage.log)")
    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    try:
        main()
    except (LeakageError, OSError) as problem:
        print(f"leakage bench: {problem}", file=sys.stderr)
        sys.exit(1)
