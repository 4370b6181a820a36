from pathlib import Path

import pytest

from benches.flow import FlowError, parse_antennas, parse_drc_report, parse_figures

CASES = Path(__file__).parent / "cases"


def test_figures_of_a_timing_session():
    figures = parse_figures((CASES / "flow_timing_slow.txt").read_text())
    assert figures == {"cells": 5279, "area_um2": 85476.4, "core_area_um2": 174037.2,
                       "setup_slack_ns": 0.3856, "hold_slack_ns": -0.0125}


def test_a_figure_that_is_no_number_fails():
    with pytest.raises(FlowError):
        parse_figures("kentri_figure setup_slack_ns INF\n")
    with pytest.raises(FlowError):
        parse_figures("kentri_figure setup_slack_ns nan\n")


def test_a_session_without_figures_gives_none():
    assert parse_figures("[ERROR ORD-0001] something went wrong\n") == {}


def test_drc_report_counts_each_violation():
    assert parse_drc_report((CASES / "flow_drc.rpt").read_text()) == 2
    assert parse_drc_report("") == 0


def test_antenna_pin_violations():
    assert parse_antennas((CASES / "flow_timing_slow.txt").read_text()) == 3


def test_missing_antenna_count_fails():
    with pytest.raises(FlowError):
        parse_antennas("kentri_figure cells 10\n")
