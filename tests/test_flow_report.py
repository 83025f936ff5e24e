# ==============================================================================
# test_flow_report.py  figures read from the sd_ctrl flow's reports
# ==============================================================================

import json
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "flow" / "flow_report.py"
STAGE = pathlib.Path("ihp-sg13g2") / "sd_ctrl" / "base"

CORNER_SLACK = """\
setup  slow  19.2800
hold   slow  0.2978
setup  fast  19.6881
hold   fast  0.1248
"""

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 0,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__route__wirelength": 725,
}

FINAL = {
    "finish__timing__setup__ws": 19.28,
    "finish__timing__hold__ws": 0.124818,
    "finish__design__instance__count__stdcell": 36,
}

SDC = """\
current_design sd_ctrl
create_clock -name clk -period 390.6250 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def write_work(root, corner_slack=CORNER_SLACK, route=ROUTE, final=FINAL, sdc=SDC):
    files = {
        root / "reports" / STAGE / "6_corner_slack.rpt": corner_slack,
        root / "logs" / STAGE / "5_2_route.json": route if route is None or isinstance(route, str)
        else json.dumps(route),
        root / "logs" / STAGE / "6_report.json": final if final is None or isinstance(final, str)
        else json.dumps(final),
        root / "results" / STAGE / "6_1_fill.sdc": sdc,
    }
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        if text is not None:
            path.write_text(text)
    return root


def run(root):
    return subprocess.run([sys.executable, str(SCRIPT), str(root)], capture_output=True, text=True)


def assert_error(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ")
    for word in words:
        assert word in lines[0]


# ------------------------------------------------------------------------------
# Good report
# ------------------------------------------------------------------------------

def test_good_report_gives_worst_of_both_corners(tmp_path):
    result = run(write_work(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 19.2800",
        "hold_slack_ns = 0.1248",
    ]


def test_router_and_antenna_violations_add_up(tmp_path):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3,
                           "detailedroute__antenna__violating__nets": 2})
    result = run(write_work(tmp_path, route=route))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "route_violations = 5"


def test_negative_slack_is_printed_as_measured(tmp_path):
    corner_slack = CORNER_SLACK.replace("0.1248", "-0.0310")
    final = dict(FINAL, **{"finish__timing__hold__ws": -0.031})
    result = run(write_work(tmp_path, corner_slack=corner_slack, final=final))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2] == "hold_slack_ns = -0.0310"


# ------------------------------------------------------------------------------
# Missing files and sections
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["corner_slack", "route", "final", "sdc"])
def test_missing_file(tmp_path, name):
    result = run(write_work(tmp_path, **{name: None}))
    assert_error(result, "cannot read")


def test_missing_work_folder(tmp_path):
    assert_error(run(tmp_path / "absent"), "cannot read")


def test_missing_corner(tmp_path):
    corner_slack = "\n".join(line for line in CORNER_SLACK.splitlines() if "hold   fast" not in line)
    assert_error(run(write_work(tmp_path, corner_slack=corner_slack)), "missing hold fast")


def test_empty_corner_report(tmp_path):
    assert_error(run(write_work(tmp_path, corner_slack="")), "missing setup slow")


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_missing_route_count(tmp_path, key):
    route = {name: value for name, value in ROUTE.items() if name != key}
    assert_error(run(write_work(tmp_path, route=route)), "missing " + key)


def test_missing_final_slack(tmp_path):
    final = {name: value for name, value in FINAL.items() if name != "finish__timing__hold__ws"}
    assert_error(run(write_work(tmp_path, final=final)), "missing finish__timing__hold__ws")


def test_missing_derate(tmp_path):
    sdc = SDC.replace("set_timing_derate -late 1.0500\n", "")
    assert_error(run(write_work(tmp_path, sdc=sdc)), "no late derate")


# ------------------------------------------------------------------------------
# Garbled values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["19.2x", "nan", "inf", "--1", "", "1,5"])
def test_garbled_slack(tmp_path, value):
    corner_slack = CORNER_SLACK.replace("19.6881", value)
    assert_error(run(write_work(tmp_path, corner_slack=corner_slack)), "6_corner_slack.rpt")


def test_unknown_corner_line(tmp_path):
    corner_slack = CORNER_SLACK + "setup  typ   20.0\n"
    assert_error(run(write_work(tmp_path, corner_slack=corner_slack)), "unknown entry")


def test_repeated_corner_line(tmp_path):
    corner_slack = CORNER_SLACK + "hold   slow  5.0\n"
    assert_error(run(write_work(tmp_path, corner_slack=corner_slack)), "given twice")


@pytest.mark.parametrize("value", ["0", 0.5, -1, True, None])
def test_garbled_route_count(tmp_path, value):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": value})
    assert_error(run(write_work(tmp_path, route=route)), "not a count")


def test_truncated_json(tmp_path):
    text = json.dumps(ROUTE)[:-8]
    assert_error(run(write_work(tmp_path, route=text)), "not valid JSON")


@pytest.mark.parametrize("value", ["0.12", None, True])
def test_garbled_final_slack(tmp_path, value):
    final = dict(FINAL, **{"finish__timing__hold__ws": value})
    assert_error(run(write_work(tmp_path, final=final)), "not a slack")


def test_weaker_derate(tmp_path):
    sdc = SDC.replace("-early 0.9500", "-early 0.9800")
    assert_error(run(write_work(tmp_path, sdc=sdc)), "weaker")


def test_corner_report_disagrees_with_final_report(tmp_path):
    final = dict(FINAL, **{"finish__timing__setup__ws": 12.5})
    assert_error(run(write_work(tmp_path, final=final)), "differs")
