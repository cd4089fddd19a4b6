# ==============================================================================
# test_flow_bench.py   report parsing of the routed-flow bench
# ==============================================================================

from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_corner_slacks_are_read():
    assert flow.worst_slacks(CASES / "sta_slow.log") == (12.3456, 0.5123)
    assert flow.worst_slacks(CASES / "sta_fast.log") == (13.0021, 0.1282)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_is_taken(order):
    slacks = {corner: flow.worst_slacks(CASES / f"sta_{corner}.log") for corner in order}
    assert flow.worst_corner(slacks) == (12.3456, 0.1282)


def test_negative_slack_is_kept():
    slacks = {"slow": (-0.25, 0.4), "fast": (1.5, -0.01)}
    assert flow.worst_corner(slacks) == (-0.25, -0.01)


@pytest.mark.parametrize("name", ["sta_no_hold.log", "sta_unconstrained.log", "sta_garbled.log",
                                  "sta_missing.log"])
def test_bad_sta_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(CASES / name)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_corner({})


def test_route_violations_are_read():
    assert flow.route_violations(CASES / "route.json") == 0
    assert flow.route_violations(CASES / "route_violations.json") == 3


@pytest.mark.parametrize("name", ["route_no_count.json", "route_truncated.json",
                                  "route_missing.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / name)


def test_make_settings_are_read():
    text = (CASES / "settings.log").read_text()
    settings = flow.make_settings(text, ("CORNERS", "LOG_DIR"))
    assert settings == {"CORNERS": "slow fast",
                        "LOG_DIR": "/tmp/flow/logs/ihp-sg13g2/wake_sequencer/base"}
    with pytest.raises(flow.FlowError, match="SLOW_LIB_FILES"):
        flow.make_settings(text, ("CORNERS", "SLOW_LIB_FILES"))
