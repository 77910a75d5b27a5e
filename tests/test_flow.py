"""Tests of the reader of the OpenROAD flow's reports (ugari_meas.flow), on the hand-written
reports of tests/cases/flow/."""
import os
import time

import pytest

from conftest import CASES
from ugari_meas import MeasureError, flow


def read(name):
    with open(os.path.join(CASES, "flow", name)) as f:
        return f.read()


def test_known_figures():
    fig = flow.parse_figures(read("figures_known.rpt"))
    assert fig["setup"] == {"slow": 0.412, "fast": 5.103}
    assert fig["hold"] == {"slow": 0.231, "fast": 0.087}
    assert fig["antenna_violations"] == 0
    assert fig["cells"] == 4321
    assert fig["die_area_um2"] == pytest.approx(90000.0)
    assert fig["core_area_um2"] == pytest.approx(86436.0)
    assert fig["die_size_um"] == (300.0, 300.0)


def test_worst_of_two_corners_in_both_orders():
    known = flow.parse_figures(read("figures_known.rpt"))
    swapped = flow.parse_figures(read("figures_swapped.rpt"))
    # setup: slow is the worse in one report, fast in the other; hold the other way round
    assert flow.worst(known["setup"]) == pytest.approx(0.412)
    assert flow.worst(swapped["setup"]) == pytest.approx(0.412)
    assert flow.worst(known["hold"]) == pytest.approx(0.087)
    assert flow.worst(swapped["hold"]) == pytest.approx(0.087)
    assert swapped["antenna_violations"] == 2


def test_negative_slack_read_as_negative():
    fig = flow.parse_figures(read("figures_negative.rpt"))
    assert flow.worst(fig["setup"]) == pytest.approx(-2.387)
    assert flow.worst(fig["hold"]) == pytest.approx(-0.042)


@pytest.mark.parametrize("name", ["figures_missing_corner.rpt", "figures_cut.rpt",
                                  "figures_garbled.rpt"])
def test_incomplete_or_garbled_report_fails(name):
    with pytest.raises(MeasureError):
        flow.parse_figures(read(name))


def test_figure_given_twice_fails():
    text = read("figures_known.rpt").replace("cells 4321\n", "cells 4321\ncells 4000\n")
    with pytest.raises(MeasureError):
        flow.parse_figures(text)


def test_worst_needs_every_corner():
    with pytest.raises(MeasureError):
        flow.worst({"slow": 1.0})


def test_drc_report_counts():
    assert flow.parse_drc(read("drc_clean.rpt")) == 0
    assert flow.parse_drc(read("drc_three.rpt")) == 3


def test_drc_report_garbled_fails():
    with pytest.raises(MeasureError):
        flow.parse_drc(read("drc_garbled.rpt"))


def test_stale_or_missing_report_fails(tmp_path):
    src = tmp_path / "a.sv"
    rpt = tmp_path / "r.rpt"
    src.write_text("module a; endmodule\n")
    rpt.write_text("x\n")
    old = time.time() - 100
    os.utime(src, (old, old))
    flow.check_fresh([str(rpt)], [str(src)])          # report newer than its source: fresh
    os.utime(rpt, (old - 10, old - 10))
    with pytest.raises(MeasureError):
        flow.check_fresh([str(rpt)], [str(src)])      # report older than its source: stale
    with pytest.raises(MeasureError):
        flow.check_fresh([str(tmp_path / "none.rpt")], [str(src)])


def test_read_flow_without_a_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.read_flow(flow_dir=str(tmp_path))


def test_route_log_last_iteration():
    assert flow.parse_route_log(read("route_log_known.log")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(MeasureError):
        flow.parse_route_log("[INFO DRT-0195] Start 0th optimization iteration.\n")
