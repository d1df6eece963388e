"""Print the README's results table from a sign-off run's spec/values.csv."""
import argparse
import csv
import tomllib
from pathlib import Path

TYPICAL = "tt_027C_1v80"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def worst(row, records):
    sign = -1 if "min" in row else 1
    return max(records, key=lambda record: sign * float(record["value"]))


def read_values(path):
    with open(path, newline="") as stream:
        records = list(csv.DictReader(stream))
    if not records:
        raise ValueError(f"{path} holds no figures")
    for record in records:
        if set(record) != {"row", "where", "value", "unit", "netlist"}:
            raise ValueError(f"{path}: unexpected columns {sorted(record)}")
        float(record["value"])
    return records


def table(rows, records):
    found = {}
    for record in records:
        found.setdefault(record["row"], []).append(record)
    lines = ["| Row | Limit | Unit | Typical corner | Worst | Worst at | Netlist |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name not in found:
            lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | not run | | | |")
            continue
        bad = worst(row, found[name])
        typical = [record for record in found[name] if record["where"].startswith(TYPICAL)]
        shown = f"{float(worst(row, typical)['value']):.4g}" if typical else "not at this corner"
        lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | {shown} | {float(bad['value']):.4g} "
                     f"| {bad['where']} | {bad['netlist']} |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", type=Path, default=Path("signoff/lilvane.limits.toml"))
    parser.add_argument("--config", type=Path, default=Path("signoff/lilvane.toml"))
    args = parser.parse_args()

    rows = {}
    for path in (args.limits, args.config):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    print("\n".join(table(rows, read_values(args.values))))


if __name__ == "__main__":
    main()
