import json
import math
import re
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{what} is not a count: {value!r}")
    return value


# MAKE VARIABLES

def make_variables(text, names):
    """Values that the flow's print-NAME targets wrote as 'NAME: value'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}: *(.*?)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not found[0]:
            raise ReportError(f"make printed {len(found)} values of {name}, or an empty one")
        values[name] = found[0]
    return values


# VIOLATIONS

def route_violations(path):
    """Detailed-route DRC errors plus nets that break the antenna rule, from the route metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    total = 0
    for name in ROUTE_METRICS:
        if name not in metrics:
            raise ReportError(f"{path} lacks {name}")
        total += count(metrics[name], f"{path}: {name}")
    return total


def drc_items(path):
    """Violations listed in a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a report database: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise ReportError(f"{path} is not a KLayout DRC report")
    return len(items.findall("item"))


# SLACK

def corner_slack(path):
    """Corner name, endpoint count and worst setup and hold slack of one timing run."""
    fields = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] in fields:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        fields[parts[0]] = parts[1]

    for key in ("corner", "endpoints", "setup_slack_ns", "hold_slack_ns"):
        if key not in fields:
            raise ReportError(f"{path} lacks {key}")
    if not fields["endpoints"].isdigit() or int(fields["endpoints"]) == 0:
        raise ReportError(f"{path}: no timed endpoint")

    slack = {"corner": fields["corner"], "endpoints": int(fields["endpoints"])}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        try:
            value = float(fields[key])
        except ValueError as error:
            raise ReportError(f"{path}: {key} is {fields[key]!r}") from error
        if not math.isfinite(value):
            raise ReportError(f"{path}: {key} is {fields[key]}, no constrained path")
        slack[key] = value
    return slack


def worst_slack(corners):
    """Worst setup and hold slack over exactly the slow and fast corners."""
    names = sorted(corner["corner"] for corner in corners)
    if names != sorted(CORNERS):
        raise ReportError(f"corners {names}, expected {sorted(CORNERS)}")
    return (min(corner["setup_slack_ns"] for corner in corners),
            min(corner["hold_slack_ns"] for corner in corners))
