import numpy as np
import pytest

from conftest import CASES
import signals
from ugari_meas import MeasureError
from ugari_meas.duty import duty_cycle, figures, worst

VDD = 1.8
F_OUT = 800e6


def square(t, duty, period=1 / F_OUT, edge=70e-12):
    """A clock of the given duty cycle (at vdd/2), rising at 0.1 ns + k period (signals.square)."""
    return signals.square(t, 0.1e-9, duty, period, edge, VDD)


def uneven_time(t_end):
    return signals.uneven_time(t_end, seed=3)


def record(duties, t_end=40e-9):
    t = uneven_time(t_end)
    data = {"t": t, "ref": square(t, 0.5, period=DIVIDE_PERIOD, edge=100e-12)}
    for name, duty in duties.items():
        data[name] = square(t, duty)
    return data


DIVIDE_PERIOD = 8 / F_OUT


def test_known_duty_cycle_with_realistic_edges():
    t = uneven_time(40e-9)
    for duty in (0.45, 0.5, 0.53):
        value, cycles = duty_cycle(t, square(t, duty), 0.5 * VDD)
        assert value == pytest.approx(100 * duty, abs=0.05)
        assert cycles >= 30


def test_inverted_clock_reads_the_complement():
    t = uneven_time(40e-9)
    value, _ = duty_cycle(t, VDD - square(t, 0.46), 0.5 * VDD)
    assert value == pytest.approx(54.0, abs=0.05)


def test_worst_picks_the_farthest_in_either_order_and_either_sign():
    assert worst({"i": 51.0, "q": 47.5}) == ("q", pytest.approx(2.5))
    assert worst({"q": 47.5, "i": 51.0}) == ("q", pytest.approx(2.5))
    assert worst({"i": 52.5, "q": 49.0}) == ("i", pytest.approx(2.5))
    assert worst({"q": 49.0, "i": 52.5}) == ("i", pytest.approx(2.5))


def test_figures_of_four_outputs_report_the_worst():
    data = record({"i": 0.505, "ib": 0.495, "q": 0.522, "qb": 0.478})
    values = figures(data, VDD)
    assert values["duty_q_pct"] == pytest.approx(52.2, abs=0.05)
    assert values["duty_err_pct"] == pytest.approx(2.2, abs=0.05)
    assert values["f_out_mhz"] == pytest.approx(800.0, rel=1e-4)
    data = record({"i": 0.478, "ib": 0.522, "q": 0.505, "qb": 0.495})
    assert figures(data, VDD)["duty_err_pct"] == pytest.approx(2.2, abs=0.05)


def test_too_few_cycles_fail():
    t = uneven_time(15e-9)
    with pytest.raises(MeasureError):
        duty_cycle(t, square(t, 0.5), 0.5 * VDD)


def test_output_that_does_not_switch_fails():
    t = uneven_time(40e-9)
    with pytest.raises(MeasureError):
        duty_cycle(t, np.full_like(t, 0.3), 0.5 * VDD)


def test_unlocked_output_fails():
    data = record({"i": 0.5, "ib": 0.5, "q": 0.5, "qb": 0.5})
    t = data["t"]
    data["ref"] = square(t, 0.5, period=DIVIDE_PERIOD * 1.01, edge=100e-12)
    with pytest.raises(MeasureError):
        figures(data, VDD)


def test_garbled_and_missing_files_fail(tmp_path):
    from ugari_meas.waveform import read_columns
    from ugari_meas.duty import COLUMNS
    with pytest.raises(MeasureError):
        read_columns(f"{CASES}/duty_garbled.dat", COLUMNS)
    with pytest.raises(MeasureError):
        read_columns(str(tmp_path / "none.dat"), COLUMNS)


def test_main_fails_without_data(tmp_path, monkeypatch):
    from ugari_meas import duty
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert duty.main() != 0


def test_output_that_misses_an_edge_fails():
    data = record({"i": 0.5, "ib": 0.5, "q": 0.5, "qb": 0.5}, t_end=52e-9)
    t = data["t"]
    gap = (t > 20.0e-9) & (t < 21.2e-9)   # one whole high pulse of Q held low
    data["q"] = np.where(gap, 0.0, data["q"])
    with pytest.raises(MeasureError):
        figures(data, VDD)
