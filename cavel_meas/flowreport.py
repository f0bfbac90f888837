import json
import math
import re

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def route_violations(metrics_text):
    """Routing and antenna violations left by the detailed router, from its metrics JSON."""
    try:
        metrics = json.loads(metrics_text)
    except (TypeError, json.JSONDecodeError) as error:
        raise ValueError(f"route metrics are not JSON: {error}")
    if not isinstance(metrics, dict):
        raise ValueError("route metrics are not a JSON object")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise ValueError(f"route metrics have no count {key} (found {value!r})")
        total += value
    return total


def worst_slacks(log_text, corner):
    """(setup, hold) worst slack in ns from the slack script's log at one corner."""
    if not isinstance(log_text, str):
        raise ValueError("slack log is not text")
    lines = [line.strip() for line in log_text.splitlines()]
    corners = [line.split(None, 1)[1] for line in lines if line.startswith("corner ")]
    if corners != [corner]:
        raise ValueError(f"slack log is for corner {corners or 'none'}, not {corner}")
    found = {}
    for line in lines:
        match = SLACK.match(line)
        if not match:
            continue
        if match.group(1) in found:
            raise ValueError(f"worst {match.group(1)} slack printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"unparsed slack: {line!r}")
        if not math.isfinite(value):
            raise ValueError(f"slack is {match.group(2)}: no constrained path")
        found[match.group(1)] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise ValueError(f"slack log has no worst {kind} slack")
    return found["max"], found["min"]
