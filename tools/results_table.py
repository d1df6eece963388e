"""Print the results table of the README, or of the datasheet, from the spec/values.csv of sign-off runs."""
import argparse
import csv
import tomllib
from pathlib import Path

TYPICAL = "tt_027C_1v80"

CORE = "extracted core"
SOURCE = {
    "function_typical": CORE, "function": CORE, "decision_time": CORE, "offset_sigma": CORE,
    "trim_range": CORE, "trim_step": CORE, "trim_step_min": CORE, "residual_offset": CORE,
    "supply_current": CORE, "preamp_stability": CORE, "kickback": CORE, "core_decision_time": CORE,
    "trip_clock_shift": CORE, "trimmed_clock_shift": CORE, "test_shift": CORE,
    "input_noise": "extracted core, latch schematic",
    "preamp_headroom": "preamplifier schematic",
    "model_trip_error": "model against extracted core",
    "logic_bench": "RTL", "logic_reset": "RTL and synthesised gates",
    "flow_violations": "OpenROAD flow", "flow_setup_slack": "OpenROAD flow", "flow_hold_slack": "OpenROAD flow",
    "mode_change": CORE,
}

# Fast mode's row beside each normal row that has one, shown in the datasheet's fast-mode column
FAST = {
    "function": "function_fast", "decision_time": "decision_time_fast", "trim_range": "trim_range_fast",
    "trim_step": "trim_step_fast", "trim_step_min": "trim_step_fast_min", "residual_offset": "residual_offset_fast",
    "input_noise": "input_noise_fast", "supply_current": "supply_current_fast",
    "model_trip_error": "model_trip_error_fast",
}
FAST_ALONE = {"mode_change"}
NO_CORNER = {
    "logic_bench": "logic simulation", "logic_reset": "logic simulation",
    "flow_violations": "detailed route", "flow_setup_slack": "slow and fast Liberty views",
    "flow_hold_slack": "slow and fast Liberty views",
}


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


def by_row(rows, records):
    """Each row with its worst record and the worst of its records at the typical corner, None where there is none."""
    found = {}
    for record in records:
        found.setdefault(record["row"], []).append(record)
    for name, row in rows.items():
        if name not in found:
            yield name, row, None, None
            continue
        typical = [record for record in found[name] if record["where"].startswith(TYPICAL)]
        yield name, row, worst(row, found[name]), worst(row, typical) if typical else None


def table(rows, records):
    lines = ["| Row | Limit | Unit | Typical corner | Worst | Worst at | Netlist |", "|---|---|---|---|---|---|---|"]
    for name, row, bad, typical in by_row(rows, records):
        if bad is None:
            lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | not run | | | |")
            continue
        shown = f"{float(typical['value']):.4g}" if typical else "not at this corner"
        lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | {shown} | {float(bad['value']):.4g} "
                     f"| {bad['where']} | {bad['netlist']} |")
    return lines


def fast_cell(row, bad):
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{float(bad['value']):.4g}{unit} ({limit(row)}{unit}) at {bad['where']}"


def datasheet_table(rows, records):
    """Each normal row with its fast-mode row's worst figure, limit and corner beside it. A row of fast mode alone
    has its figure in the fast-mode column only."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    cells = [["Row", "Limit", "Typical", "Worst", "Worst at", "Fast mode, worst", "Source"]]
    found = {name: (row, bad, typical) for name, row, bad, typical in by_row(rows, records)}
    if missing := [name for name, (_, bad, _) in found.items() if bad is None]:
        raise ValueError(f"rows {', '.join(missing)} have no figure")
    beside = {FAST[name] for name in found if FAST.get(name) in found}
    for name, (row, bad, typical) in found.items():
        if name in beside:
            continue
        if name in FAST_ALONE or "_fast" in name:
            cells.append([f"``{name}``", "", "", "", "", fast_cell(row, bad), SOURCE[name]])
            continue
        unit = f" {row['unit']}" if row.get("unit") else ""
        shown = f"{float(typical['value']):.4g}{unit}" if typical else "not at this corner"
        where = bad["where"]
        if name in NO_CORNER:
            shown, where = "no corner", NO_CORNER[name]
        fast = fast_cell(*found[FAST[name]][:2]) if FAST.get(name) in found else ""
        cells.append([f"``{name}``", limit(row) + unit, shown, f"{float(bad['value']):.4g}{unit}", where, fast,
                      SOURCE[name]])
    for line in cells:
        lines.append(f"   * - {line[0]}")
        lines.extend(f"     - {cell}" for cell in line[1:])
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path, nargs="+", help="spec/values.csv of signoff runs")
    parser.add_argument("--limits", type=Path, default=Path("signoff/lilvane.limits.toml"))
    parser.add_argument("--config", type=Path, nargs="+",
                        default=[Path("signoff/lilvane.toml"), Path("signoff/lilvane_core.toml")])
    parser.add_argument("--datasheet", action="store_true", help="a reStructuredText list-table")
    args = parser.parse_args()

    rows = {}
    for path in (args.limits, *args.config):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    records = [record for path in args.values for record in read_values(path)]
    print("\n".join((datasheet_table if args.datasheet else table)(rows, records)))


if __name__ == "__main__":
    main()
