"""Flow report reading against short report excerpts with known answers."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fogquadsdm import flowreport  # noqa: E402
from fogquadsdm.flowreport import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def path_blocks(text):
    return ["Startpoint:" + block for block in text.split("Startpoint:")[1:]]


def reversed_paths(text):
    """The same report with its paths in the opposite order."""
    return "".join(reversed(path_blocks(text)))


# slack

@pytest.mark.parametrize("order", [lambda text: text, reversed_paths])
def test_least_setup_slack_is_taken_in_either_order(order):
    assert flowreport.worst_slack(order(case("flow_setup.rpt"))) == pytest.approx(1.8149, abs=1e-4)


@pytest.mark.parametrize("order", [lambda text: text, reversed_paths])
def test_violated_hold_slack_keeps_its_sign(order):
    assert flowreport.worst_slack(order(case("flow_hold.rpt"))) == pytest.approx(-0.1289, abs=1e-4)


def test_empty_report_fails():
    with pytest.raises(ReportError):
        flowreport.worst_slack("No paths found.\n")


# path delay

def test_port_delay_counts_from_the_input_port_to_the_arrival():
    # 29.9351 - 25.5221: neither the external delay nor the driving inverter counts
    assert flowreport.largest_port_delay(case("flow_paths.rpt")) == pytest.approx(4.4130, abs=1e-4)


def test_longest_port_delay_is_taken_in_either_order():
    text = case("flow_paths.rpt")
    shorter, longer = path_blocks(text)
    assert flowreport.largest_port_delay(shorter) == pytest.approx(2.6005, abs=1e-4)
    assert flowreport.largest_port_delay(longer) == pytest.approx(4.4130, abs=1e-4)
    assert flowreport.largest_port_delay(reversed_paths(text)) == pytest.approx(4.4130, abs=1e-4)


def test_register_path_is_not_a_port_delay():
    with pytest.raises(ReportError):
        flowreport.largest_port_delay(case("flow_setup.rpt"))


def test_garbled_delay_fails():
    with pytest.raises(ReportError, match="not a report line"):
        flowreport.largest_port_delay(case("flow_paths_garbled.rpt"))


def test_path_without_slack_fails():
    with pytest.raises(ReportError, match="no slack"):
        flowreport.largest_port_delay(case("flow_paths_truncated.rpt"))


def test_split_startpoint_line_fails():
    text = case("flow_setup.rpt").replace(
        "pointer1$_DFFE_PN0P_ (rising", "pointer1$_DFFE_PN0P_\n            (rising")
    with pytest.raises(ReportError):
        flowreport.worst_slack(text)


# violations

def test_route_violations_add_the_last_iteration_and_antennas():
    assert flowreport.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 3


def test_router_report_that_disagrees_with_its_log_fails():
    with pytest.raises(ReportError):
        flowreport.route_violations(case("flow_route.log"), "")


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError):
        flowreport.route_violations(log, case("flow_route_drc.rpt"))


def test_route_log_without_antenna_check_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "GRT-0012" not in line)
    with pytest.raises(ReportError):
        flowreport.route_violations(log, case("flow_route_drc.rpt"))


def test_drc_markers_are_counted():
    assert flowreport.drc_items(case("flow_drc.lyrdb")) == 2


def test_truncated_drc_database_fails():
    with pytest.raises(ReportError):
        flowreport.drc_items(case("flow_drc_truncated.lyrdb"))


# constraints, parasitics and size

def test_untimed_port_fails():
    flowreport.check_clean("")
    with pytest.raises(ReportError):
        flowreport.check_clean("Warning: There is 1 input port missing set_input_delay.\n  en\n")


def test_partly_annotated_driver_fails():
    flowreport.check_annotated("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n")
    with pytest.raises(ReportError):
        flowreport.check_annotated(case("flow_parasitics.rpt"))
    with pytest.raises(ReportError):
        flowreport.check_annotated("Found 0 unannotated drivers.\n")


def test_cells_leave_out_fillers():
    count, area = flowreport.cell_usage(case("flow_cells.rpt"))
    assert count == 517
    assert area == pytest.approx(5040.40, abs=0.01)


# whole run

CLEAN = {
    "check.rpt": "",
    "parasitics.rpt": "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n",
    "setup.rpt": case("flow_setup.rpt"),
    "hold.rpt": case("flow_hold.rpt"),
    "paths.rpt": case("flow_paths.rpt"),
    "cells.rpt": case("flow_cells.rpt"),
}


def run_folder(folder):
    timing = folder / "timing"
    timing.mkdir()
    for corner in flowreport.CORNERS:
        for suffix, text in CLEAN.items():
            (timing / f"{corner}.{suffix}").write_text(text)
    for name in ("flow_route.log", "flow_route_drc.rpt", "flow_drc.lyrdb"):
        shutil.copy(CASES / name, folder / name)
    return timing


def run(folder):
    return subprocess.run(
        [sys.executable, "-m", "fogquadsdm.flowreport", folder / "timing", folder / "flow_route.log",
         folder / "flow_route_drc.rpt", folder / "flow_drc.lyrdb"],
        cwd=ROOT, capture_output=True, text=True)


def test_every_figure_is_printed(tmp_path):
    run_folder(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_slow_ns = 1.8149",
        "hold_slack_slow_ns = -0.1289",
        "setup_slack_fast_ns = 1.8149",
        "hold_slack_fast_ns = -0.1289",
        "route_violations = 5",
        "path_delay_slow_ns = 4.4130",
        "path_delay_typ_ns = 4.4130",
        "path_delay_fast_ns = 4.4130",
    ]


def test_missing_report_fails(tmp_path):
    timing = run_folder(tmp_path)
    (timing / "fast.hold.rpt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "fast.hold.rpt" in result.stderr
    assert "hold_slack_fast_ns" not in result.stdout
