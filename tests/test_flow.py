"""Tests of the flow testbench's report reading."""
import shutil
from pathlib import Path

import pytest

from measure import MeasurementError
from measure.flow import (ROOT, STAGE, antenna_violations, check_out, drc_violations, figures,
                          route_violations, router_violations, slacks)

CASES = Path(__file__).parent / "cases"


def test_drc_report_counts_each_violation():
    assert drc_violations(CASES / "flow_drc_three.rpt") == 3


def test_empty_drc_report_is_clean():
    assert drc_violations(CASES / "flow_drc_empty.rpt") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(MeasurementError, match="unexpected line"):
        drc_violations(CASES / "flow_drc_garbled.rpt")


def test_truncated_drc_report_fails():
    with pytest.raises(MeasurementError, match="violation 2 has no bounding box"):
        drc_violations(CASES / "flow_drc_truncated.rpt")


def test_missing_drc_report_fails():
    with pytest.raises(MeasurementError, match="missing"):
        drc_violations(CASES / "no_such_report.rpt")


def test_router_count_is_the_last_iteration():
    assert router_violations(CASES / "flow_route.log") == 0
    assert router_violations(CASES / "flow_route_rising.log") == 3


def test_router_log_without_completion_fails():
    with pytest.raises(MeasurementError, match="completed"):
        router_violations(CASES / "flow_route_unfinished.log")


def test_router_log_without_count_fails():
    with pytest.raises(MeasurementError, match="no violation count"):
        router_violations(CASES / "flow_checks.log")


def test_antenna_counts_nets():
    assert antenna_violations(CASES / "flow_checks.log") == 0
    assert antenna_violations(CASES / "flow_checks_two.log") == 2


def test_garbled_antenna_log_fails():
    with pytest.raises(MeasurementError, match="not a count"):
        antenna_violations(CASES / "flow_checks_garbled.log")


def test_missing_antenna_log_fails():
    with pytest.raises(MeasurementError, match="missing"):
        antenna_violations(CASES / "no_such_antenna.log")


def test_report_must_match_router_log():
    with pytest.raises(MeasurementError, match="lists 3 violations"):
        route_violations(CASES / "flow_drc_three.rpt", CASES / "flow_route.log", CASES / "flow_drc_empty.rpt",
                         CASES / "flow_checks.log")


def test_route_violations_take_the_larger_drc_count_and_add_antenna_nets():
    assert route_violations(CASES / "flow_drc_three.rpt", CASES / "flow_route_rising.log",
                            CASES / "flow_final_drc_two.rpt", CASES / "flow_checks_two.log") == 5
    assert route_violations(CASES / "flow_drc_empty.rpt", CASES / "flow_route.log",
                            CASES / "flow_final_drc_two.rpt", CASES / "flow_checks.log") == 2


def test_route_violations_fail_without_the_final_check():
    with pytest.raises(MeasurementError, match="missing"):
        route_violations(CASES / "flow_drc_empty.rpt", CASES / "flow_route.log", CASES / "no_such_final.rpt",
                         CASES / "flow_checks.log")


def test_slacks_of_a_known_report():
    assert slacks(CASES / "flow_timing_slow.log") == (pytest.approx(0.0605), pytest.approx(0.2111))


def test_slacks_keep_sign_and_check():
    assert slacks(CASES / "flow_timing_negative.log") == (pytest.approx(-0.0232), pytest.approx(0.2151))
    assert slacks(CASES / "flow_timing_swapped.log") == (pytest.approx(0.9032), pytest.approx(0.0617))


@pytest.mark.parametrize("case, message", [
    ("flow_timing_no_path.log", "no constrained path"),
    ("flow_timing_truncated.log", "lacks the hold slack"),
    ("flow_timing_garbled.log", "not a number"),
    ("no_such_timing.log", "missing"),
])
def test_bad_timing_logs_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        slacks(CASES / case)


def lay_out_run(out, drc, route, final, checks, slow, fast):
    for source, target in [(drc, out / "reports" / STAGE / "5_route_drc.rpt"),
                           (route, out / "logs" / STAGE / "5_2_route.log"),
                           (final, out / "final_drc.rpt"), (checks, out / "checks.log"),
                           (slow, out / "timing_slow.log"), (fast, out / "timing_fast.log")]:
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, target)


def test_figures_in_order(tmp_path):
    lay_out_run(tmp_path, "flow_drc_three.rpt", "flow_route_rising.log", "flow_final_drc_two.rpt",
                "flow_checks_two.log", "flow_timing_slow.log", "flow_timing_swapped.log")
    assert figures(tmp_path) == [("route_violations", 5),
                                 ("setup_slack_slow_ns", pytest.approx(0.0605)),
                                 ("hold_slack_slow_ns", pytest.approx(0.2111)),
                                 ("setup_slack_fast_ns", pytest.approx(0.9032)),
                                 ("hold_slack_fast_ns", pytest.approx(0.0617))]


def test_figures_fail_without_a_corner(tmp_path):
    lay_out_run(tmp_path, "flow_drc_empty.rpt", "flow_route.log", "flow_drc_empty.rpt", "flow_checks.log",
                "flow_timing_slow.log", "flow_timing_slow.log")
    (tmp_path / "timing_fast.log").unlink()
    with pytest.raises(MeasurementError, match="timing_fast.log is missing"):
        figures(tmp_path)


def test_run_stays_out_of_the_source_tree(tmp_path):
    for folder in (ROOT, ROOT / "flow", ROOT / "rtl" / "run"):
        with pytest.raises(MeasurementError, match="source tree"):
            check_out(folder)
    assert check_out(ROOT / "build" / "flow") == ROOT / "build" / "flow"
    assert check_out(tmp_path) == tmp_path.resolve()
