import pytest

from ugari_meas.script import load_script

plot = load_script("scripts/plot_quadrature.py")

FIRST = ("quadrature: codes Q 16 QB 16 over  110.00 to  240.00 ns (13 REF periods, 104 rising edges): "
         "e -4.329 deg rising, -4.571 deg falling, IB/QB +1.611 deg, four-edge 2.702 deg (I +0.319 "
         "Q -4.010 IB +0.319 QB +1.930), Q mid -4.329 QB mid +1.611 deg, duty I 50.12 Q 49.80 IB 49.95 "
         "QB 50.20 %, drift +0.004 deg, QP - QN -43.07 mV, BP - BN +16.10 mV")
SECOND = ("quadrature: codes Q 24 QB  8 over  250.00 to  380.00 ns (13 REF periods, 104 rising edges): "
          "e +0.961 deg rising, +0.702 deg falling, IB/QB -2.412 deg, four-edge 1.805 deg (I +0.363 "
          "Q +1.324 IB +0.363 QB -2.049), Q mid +0.961 QB mid -2.412 deg, duty I 50.12 Q 49.81 IB "
          "49.95 QB 50.19 %, drift -0.010 deg, QP - QN +9.55 mV, BP - BN -24.02 mV")


def log(tmp_path, *lines):
    path = tmp_path / "command.log"
    path.write_text("quadrature: band 7, VCTRL 0.79600 V\n" + "\n".join(lines) + "\nqtrim_code = 24\n")
    return str(path)


def test_the_steps_are_read_in_order_with_their_signs(tmp_path):
    steps = plot.read_steps(log(tmp_path, FIRST, SECOND))
    assert [(s["q"], s["qb"]) for s in steps] == [(16, 16), (24, 8)]
    assert (steps[0]["rise"], steps[0]["fall"], steps[0]["ibqb"]) == (-4.329, -4.571, 1.611)
    assert steps[0]["four"] == pytest.approx(2.702)
    assert steps[1]["rise"] == pytest.approx(0.961)
    assert steps[1]["ibqb"] == pytest.approx(-2.412)
    assert steps[0]["det_mv"] == pytest.approx(-43.07)
    assert steps[1]["detb_mv"] == pytest.approx(-24.02)
    assert (steps[1]["t0"], steps[1]["t1"]) == (250.0, 380.0)


def test_a_garbled_step_fails(tmp_path):
    with pytest.raises(plot.PlotError, match="not read"):
        plot.read_steps(log(tmp_path, FIRST, SECOND.replace("IB/QB -2.412", "IB/QB x2.412")))


def test_a_search_that_does_not_start_at_16_fails(tmp_path):
    with pytest.raises(plot.PlotError, match="not the untrimmed 16, 16"):
        plot.read_steps(log(tmp_path, SECOND, FIRST))


def test_a_log_without_steps_or_missing_fails(tmp_path):
    with pytest.raises(plot.PlotError, match="no step"):
        plot.read_steps(log(tmp_path))
    with pytest.raises(plot.PlotError, match="no such file"):
        plot.read_steps(str(tmp_path / "none.log"))


def test_a_plot_is_drawn(tmp_path):
    pytest.importorskip("matplotlib")
    run = tmp_path / "tt"
    run.mkdir()
    log(run, FIRST, SECOND)
    out = tmp_path / "q.png"
    assert plot.main(["plot", str(out), "title", str(run)]) == 0
    assert out.stat().st_size > 1000
