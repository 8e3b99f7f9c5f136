"""Tests of the DWA flow post script on short timing logs and DRC reports"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
spec = importlib.util.spec_from_file_location("dwa_flow_post", ROOT / "benches/dwa_flow_post.py")
dwa_flow_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dwa_flow_post)

TIMING = (CASES / "dwa_timing.log").read_text()
DRC = (CASES / "dwa_route_drc.rpt").read_text()


def swap_corners(text):
    return text.replace("corner slow", "corner tmp").replace("corner fast", "corner slow") \
        .replace("corner tmp", "corner fast")


def test_worst_over_corners_in_both_orders():
    for text in (TIMING, swap_corners(TIMING)):
        figures = dwa_flow_post.figures(text, "")
        assert figures["setup_slack_ns"] == pytest.approx(0.3813)
        assert figures["hold_slack_ns"] == pytest.approx(0.1086)
        assert figures["violations"] == 0


def test_negative_slack_is_kept():
    text = TIMING.replace("fast hold_slack_ns 0.1086", "fast hold_slack_ns -0.2500")
    assert dwa_flow_post.figures(text, "")["hold_slack_ns"] == pytest.approx(-0.25)


def test_drc_and_antenna_counts_add():
    text = TIMING.replace("antenna_nets 0", "antenna_nets 3")
    assert dwa_flow_post.figures(text, DRC)["violations"] == 5


def test_missing_corner_fails():
    text = "\n".join(line for line in TIMING.splitlines() if "fast setup" not in line)
    with pytest.raises(dwa_flow_post.PostError, match="fast setup_slack_ns"):
        dwa_flow_post.figures(text, "")


@pytest.mark.parametrize("old, new", [
    ("slow setup_slack_ns 0.3813", "slow setup_slack_ns nan"),
    ("slow setup_slack_ns 0.3813", "slow setup_slack_ns 1e+30"),
    ("slow setup_slack_ns 0.3813", "slow setup_slack_ns 0.38x"),
    ("corner fast hold", "corner typ hold"),
    ("antenna_nets 0", "antenna_nets none"),
    ("antenna_nets 0", "antennas 0"),
])
def test_garbled_timing_log_fails(old, new):
    with pytest.raises(dwa_flow_post.PostError):
        dwa_flow_post.figures(TIMING.replace(old, new), "")


def test_duplicate_slack_fails():
    with pytest.raises(dwa_flow_post.PostError, match="twice"):
        dwa_flow_post.figures(TIMING + "corner slow hold_slack_ns 0.9\n", "")


def test_garbled_drc_report_fails():
    with pytest.raises(dwa_flow_post.PostError, match="no violation entry"):
        dwa_flow_post.figures(TIMING, "Short at Metal2\n")


def test_missing_files_fail(tmp_path, capsys):
    status = dwa_flow_post.main(["dwa_flow_post.py", str(CASES / "dwa_timing.log"),
                                 str(tmp_path / "5_route_drc.rpt")])
    assert status == 1
    assert "missing" in capsys.readouterr().out
    assert dwa_flow_post.main(["dwa_flow_post.py", str(tmp_path / "measure.log"),
                               str(CASES / "dwa_route_drc.rpt")]) == 1


def test_main_prints_the_figures(tmp_path, capsys):
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert dwa_flow_post.main(["dwa_flow_post.py", str(CASES / "dwa_timing.log"), str(empty)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.3813", "hold_slack_ns = 0.1086", "violations = 0"]
