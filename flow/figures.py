"""Routing violations and worst slacks of the counter's flow, as figures."""

import json
import re
import sys

CHECKS = {"setup_slack_ns": "report_checks -path_delay max", "hold_slack_ns": "report_checks -path_delay min"}


def route_violations(path):
    with open(path) as handle:
        metrics = json.load(handle)
    counts = [metrics["detailedroute__route__drc_errors"], metrics["detailedroute__antenna__violating__nets"]]
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise ValueError(f"unreadable violation counts {counts} in {path}")
    return sum(counts)


def section(text, title):
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", text, re.M | re.S)
    if not match:
        raise ValueError(f"no section {title}")
    return match.group(1)


def worst_slack(text, title):
    """The least slack of the paths in one section, over every corner that they come from."""
    paths = re.split(r"^Startpoint:", section(text, title), flags=re.M)[1:]
    if not paths:
        raise ValueError(f"no path in section {title}")
    slacks = []
    for path in paths:
        corner = re.search(r"^Corner: \S+$", path, re.M)
        slack = re.search(r"^\s+(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$", path, re.M)
        if not corner or not slack:
            raise ValueError(f"a path in section {title} has no corner or slack")
        value = float(slack.group(1))
        # OpenSTA prints two decimals, so a violation under 5 ps reads -0.00. It is taken as -0.01.
        if slack.group(2) == "VIOLATED":
            value = min(value, -0.01)
        elif value < 0:
            raise ValueError(f"negative slack {value} reported as met in section {title}")
        slacks.append(value)
    return min(slacks)


def figures(route_metrics, final_report):
    with open(final_report) as handle:
        text = handle.read()
    found = {"route_violations": route_violations(route_metrics)}
    for name, title in CHECKS.items():
        found[name] = worst_slack(text, title)
    return found


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: figures.py ROUTE_METRICS_JSON FINAL_REPORT")
    for name, value in figures(*sys.argv[1:]).items():
        print(f"{name} = {value}")
