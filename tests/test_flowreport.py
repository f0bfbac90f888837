import json
import os

import pytest

from cavel_meas.flowreport import route_violations, worst_slacks

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_slack_report():
    setup, hold = worst_slacks(read_case("flow_slack_slow.log"), "slow")
    assert setup == pytest.approx(11.0772, abs=1e-6)
    assert hold == pytest.approx(0.6109, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    text = "corner fast\nworst slack max -0.2500\nworst slack min -0.0310\n"
    assert worst_slacks(text, "fast") == (pytest.approx(-0.25), pytest.approx(-0.031))


def test_slack_order_in_the_log_does_not_matter():
    text = "corner fast\nworst slack min 0.3\nworst slack max 4.0\n"
    assert worst_slacks(text, "fast") == (pytest.approx(4.0), pytest.approx(0.3))


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nworst slack max 11.0\n",
    "corner slow\nworst slack min 0.6\n",
    "worst slack max 11.0\nworst slack min 0.6\n",
    "corner slow\nworst slack max 11.0\nworst slack max 10.0\nworst slack min 0.6\n",
    "corner slow\nworst slack max INF\nworst slack min 0.6\n",
    "corner slow\nworst slack max 1.2.3\nworst slack min 0.6\n",
    "corner slow\ncorner fast\nworst slack max 11.0\nworst slack min 0.6\n",
])
def test_slack_log_without_its_lines_fails(text):
    with pytest.raises(ValueError):
        worst_slacks(text, "slow")


def test_slack_log_of_the_other_corner_fails():
    with pytest.raises(ValueError):
        worst_slacks(read_case("flow_slack_slow.log"), "fast")


def test_known_route_metrics():
    assert route_violations(read_case("flow_route_metrics.json")) == 0


def test_route_violations_add_drc_and_antenna():
    metrics = json.loads(read_case("flow_route_metrics.json"))
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert route_violations(json.dumps(metrics)) == 5


@pytest.mark.parametrize("change", [
    {"detailedroute__route__drc_errors": None},
    {"detailedroute__antenna__violating__nets": None},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": 1.5},
])
def test_route_metrics_without_a_count_fail(change):
    metrics = json.loads(read_case("flow_route_metrics.json"))
    for key, value in change.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    with pytest.raises(ValueError):
        route_violations(json.dumps(metrics))


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", None])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(ValueError):
        route_violations(text)
