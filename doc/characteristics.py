# ══════════════════════════════════════════════════════════════════════════
# characteristics.py
# Datasheet characteristics table from a signoff run
# ══════════════════════════════════════════════════════════════════════════
import csv
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")

# Where each row's figure comes from. Rows not listed run the core with
# every leaf cell from its extraction.
SOURCES = {
    "reading_model":          "model",
    "reading_model_mismatch": "model",
    "reading_model_stretch":  "model",
    "reading_model_hot":      "model",
    "model_agreement":        "model against extracted core",
    "logic_bench":            "RTL and model",
    "logic_reset":            "RTL",
    "flow_setup":             "routed netlist",
    "flow_hold":              "routed netlist",
    "flow_violations":        "routed netlist",
}
EXTRACTED = "extracted core"


def limits(paths):
    """Row name to its bounds and unit, from the configuration files in order."""
    found = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        if not rows:
            sys.exit(f"{path} holds no rows")
        found.update((row["name"], row) for row in rows)
    return found


def words(bounds):
    unit = bounds.get("unit", "")
    low, high = bounds.get("min"), bounds.get("max")
    if low is not None and high is not None and low == -high:
        return f"within ±{high:g} {unit}".strip()
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if high is not None:
        return f"at most {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    sys.exit("a row without a limit")


def worst(values):
    """The value furthest from zero, in both orders of a tie, printed to four
    significant figures."""
    return max(values, key=lambda value: (abs(value), value))


def read(path):
    table = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            if corner not in CORNERS:
                sys.exit(f"{path}: unknown corner in '{record['where']}'")
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"{path}: row {record['row']} has no number at {record['where']}")
            table.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not table:
        sys.exit(f"{path} holds no values")
    return table


def main(folder, configurations):
    table = read(os.path.join(folder, "spec", "values.csv"))
    bounds = limits(configurations)
    header = ("Row", "Limit", *CORNERS, "Points", "Source")
    lines = []
    for row in bounds:
        if row not in table:
            lines.append((row, words(bounds[row]), "not run", "", "", "0", ""))
            continue
        cells = []
        for corner in CORNERS:
            values = table[row].get(corner)
            cells.append(f"{worst(values):.4g}" if values else "")
        points = sum(len(values) for values in table[row].values())
        lines.append((row, words(bounds[row]), *cells, str(points), SOURCES.get(row, EXTRACTED)))
    widths = [max(len(header[column]), *(len(line[column]) for line in lines))
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    print(rule)
    for line in lines:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
    print(rule)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: python3 doc/characteristics.py SIGNOFF_RUN_FOLDER CONFIG.toml ...")
    main(sys.argv[1], sys.argv[2:])
