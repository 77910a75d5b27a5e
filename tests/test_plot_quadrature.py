import importlib.util
import os

import pytest

from conftest import CASES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("plot_quadrature", os.path.join(ROOT, "scripts", "plot_quadrature.py"))
plot = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plot)
HERE = os.path.join(CASES, "quadplot")


def test_the_steps_are_read_in_order_with_their_signs():
    steps = plot.read_steps(os.path.join(HERE, "good.log"))
    assert [s[0] for s in steps] == [16, 24]
    assert steps[0][3:6] == (-4.329, -4.571, -4.611)
    assert steps[1][3] == pytest.approx(0.961)
    assert steps[0][6] == pytest.approx(-129.07)
    assert steps[1][1:3] == (202.14, 262.14)


def test_a_garbled_step_fails():
    with pytest.raises(plot.PlotError, match="not read"):
        plot.read_steps(os.path.join(HERE, "garbled.log"))


def test_a_search_that_does_not_start_at_16_fails():
    with pytest.raises(plot.PlotError, match="not the untrimmed 16"):
        plot.read_steps(os.path.join(HERE, "notfirst.log"))


def test_a_missing_log_fails():
    with pytest.raises(plot.PlotError, match="no such file"):
        plot.read_steps(os.path.join(HERE, "none.log"))
