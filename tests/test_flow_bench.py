import os
import pathlib
import subprocess
import sys

import pytest

from benches.flow import (FlowError, count_drc, figures, flow_cores, printed, read_layout, read_timing,
                          read_variables, worst)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_slack_reads_with_its_sign():
    assert read_timing(case("timing_slow.rpt"), "slow") == (-0.123, 0.087)
    assert read_timing(case("timing_fast.rpt"), "fast") == (2.104, -0.031)


def test_a_report_of_the_other_corner_fails():
    with pytest.raises(FlowError):
        read_timing(case("timing_fast.rpt"), "slow")


@pytest.mark.parametrize("slow, fast, corner, slack", [(-0.123, 0.5, "slow", -0.123), (0.5, -0.123, "fast", -0.123),
                                                       (0.087, -0.031, "fast", -0.031),
                                                       (-0.031, 0.087, "slow", -0.031)])
def test_worst_takes_the_lesser_slack_in_either_order(slow, fast, corner, slack):
    assert worst({"slow": slow, "fast": fast}) == (corner, slack)


def test_a_missing_section_fails():
    text = case("timing_slow.rpt")
    with pytest.raises(FlowError, match="min slack: not found"):
        read_timing(text.replace("worst slack min 0.0870\n", ""), "slow")
    with pytest.raises(FlowError, match="max slack: not found"):
        read_timing(text.replace("worst slack max -0.1230\n", ""), "slow")
    with pytest.raises(FlowError):
        read_timing(text.replace("corner slow", "slow"), "slow")
    with pytest.raises(FlowError):
        read_timing("", "slow")


@pytest.mark.parametrize("line", ["worst slack max -0.12.30", "worst slack max slack", "worst slack max",
                                  "worst slack max -0.1230 ns", "worst slack max INF", "worst slack max nan"])
def test_a_garbled_slack_fails(line):
    with pytest.raises(FlowError):
        read_timing(case("timing_slow.rpt").replace("worst slack max -0.1230", line), "slow")


def test_a_repeated_slack_fails():
    text = case("timing_slow.rpt")
    with pytest.raises(FlowError, match="2 times"):
        read_timing(text + "worst slack min 0.5000\n", "slow")


def test_drc_report_counts_each_violation():
    assert count_drc(case("route_drc.rpt")) == 3
    assert count_drc("") == 0


def test_a_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        count_drc(case("route_drc.rpt").replace("violation type:", "violation:", 1))
    with pytest.raises(FlowError):
        count_drc("\tsrcs: net:_0641_\n")
    lines = case("route_drc.rpt").splitlines()
    with pytest.raises(FlowError, match="no box"):
        count_drc("\n".join(lines[:-1]))
    with pytest.raises(FlowError):
        count_drc("\n".join(lines[:2] + lines[3:]))


def test_layout_log_reads_every_figure():
    layout = read_layout(case("layout.log"))
    assert layout == {"antenna_violations": 2, "unrouted_nets": 1, "cell_count": 2690, "cell_area_um2": 25627.08,
                      "core_area_um2": 49153.39}


@pytest.mark.parametrize("old, new", [("[INFO ANT-0002] Found 2 net violations.\n", ""),
                                      ("Unrouted nets: 1 of 2824\n", ""),
                                      ("Cell type report:", "Cells:"),
                                      ("  Standard cell                          2690   25627.08\n", ""),
                                      ("Core area: 49153.39 um^2\n", "")])
def test_a_missing_layout_figure_fails(old, new):
    text = case("layout.log")
    assert old in text
    with pytest.raises(FlowError):
        read_layout(text.replace(old, new))


@pytest.mark.parametrize("old, new", [("Found 2 net violations", "Found two net violations"),
                                      ("Unrouted nets: 1 of 2824", "Unrouted nets: -1 of 2824"),
                                      ("Unrouted nets: 1 of 2824", "Unrouted nets: 0 of 0"),
                                      ("2690   25627.08", "2690   25627.08.1"),
                                      ("Core area: 49153.39 um^2", "Core area: 49153.39 um")])
def test_a_garbled_layout_figure_fails(old, new):
    with pytest.raises(FlowError):
        read_layout(case("layout.log").replace(old, new))


def test_figures_sum_the_violations_and_take_the_worse_corner():
    timing = {"slow": read_timing(case("timing_slow.rpt"), "slow"), "fast": read_timing(case("timing_fast.rpt"), "fast")}
    result = figures(timing, 3, read_layout(case("layout.log")))
    assert list(result) == ["setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
                            "hold_slack_slow_ns", "hold_slack_fast_ns", "drc_violations", "antenna_violations",
                            "unrouted_nets", "violations", "cell_count", "cell_area_um2", "core_area_um2"]
    assert result["setup_slack_ns"] == -0.123
    assert result["hold_slack_ns"] == -0.031
    assert result["setup_slack_fast_ns"] == 2.104
    assert result["hold_slack_slow_ns"] == 0.087
    assert result["violations"] == 3 + 2 + 1
    with pytest.raises(FlowError):
        figures({"slow": timing["slow"]}, 0, read_layout(case("layout.log")))


def test_printed_lines():
    assert printed("setup_slack_ns", -0.123) == "setup_slack_ns = -0.1230"
    assert printed("violations", 0) == "violations = 0"
    assert printed("core_area_um2", 49153.39) == "core_area_um2 = 49153.4"


def test_flow_cores_defaults_to_two():
    assert flow_cores({}) == 2
    assert flow_cores({"FLOW_CORES": "4"}) == 4
    for text in ("0", "-1", "two", "1.5", ""):
        with pytest.raises(FlowError):
            flow_cores({"FLOW_CORES": text})


def test_flow_variables_from_make():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /pdk/a.lib /pdk/b.lib\n"
    assert read_variables(text, ["CORNERS", "SLOW_LIB_FILES"]) == {"CORNERS": ["slow", "fast"],
                                                                   "SLOW_LIB_FILES": ["/pdk/a.lib", "/pdk/b.lib"]}
    with pytest.raises(FlowError):
        read_variables("CORNERS: slow fast\nFAST_LIB_FILES:\n", ["CORNERS", "FAST_LIB_FILES"])
    with pytest.raises(FlowError):
        read_variables(text, ["FAST_LIB_FILES"])


def test_bench_fails_without_the_flow(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "absent"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
