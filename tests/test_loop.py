import re

import numpy as np
import pytest

from ugari_meas import MeasureError
from ugari_meas import loop, spur

VDD = 1.8
T_REF = 10e-9
T_OUT = T_REF / 8
RAMP = 30e-12
DT = 2e-12


def square(edges_up, edges_down, grid):
    """A 0..VDD square wave with linear RAMP-long edges, centred on the given crossing times."""
    points = []
    for e in edges_up:
        points += [(e - RAMP / 2, 0.0), (e + RAMP / 2, VDD)]
    for e in edges_down:
        points += [(e - RAMP / 2, VDD), (e + RAMP / 2, 0.0)]
    points.sort()
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    first = 0.0 if points[0][1] == VDD else VDD
    return np.interp(grid, t, v, left=first, right=v[-1])


def waves(cycles=60, fb_delay=None, main_phase_deg=None, within_cycle_deg=0.0, i_extra=None, ivdd=-5e-3):
    grid = np.arange(0, cycles * T_REF + 2e-9, DT)
    ref_up = 1e-9 + np.arange(cycles) * T_REF
    ref = square(ref_up, ref_up + T_REF / 2, grid)
    d = np.zeros(cycles) if fb_delay is None else fb_delay(np.arange(cycles))
    fb = square(ref_up + d, ref_up + d + T_REF / 2, grid)
    ph = np.zeros(cycles) if main_phase_deg is None else main_phase_deg(np.arange(cycles))
    i_up = []
    for k in range(cycles):
        for j in range(8):
            saw = within_cycle_deg * (j - 3.5) / 3.5
            i_up.append(ref_up[k] + (j + (ph[k] + saw) / 360.0 + 0.25) * T_OUT)
    i_up = np.array(i_up)
    i = square(i_up, i_up + T_OUT / 2, grid)
    if i_extra is not None:
        i = i_extra(grid)
    return {"t": grid, "ref": ref, "fb": fb, "i": i, "ib": VDD - i,
            "vctrl": np.full(grid.size, 0.9), "ivdd": np.full(grid.size, ivdd)}


def test_replica_phase_sign_and_scale():
    ref = np.arange(5) * T_REF
    t, p = loop.replica_phases(ref, ref + 100e-12, T_OUT)
    assert np.allclose(p, 360 * 100e-12 / T_OUT)  # FB late is positive: +28.8 degrees
    t, p = loop.replica_phases(ref, ref - 100e-12, T_OUT)
    assert np.allclose(p, -28.8)


def test_replica_wander_known_answer():
    amp = 5e-12
    delay = lambda k: 10e-12 + amp * np.sin(2 * np.pi * k / 10)
    data = waves(fb_delay=delay)
    got = loop.figures(data, VDD)["replica_wander_deg"]
    held = delay(np.arange(9, 60))  # the hold window: the last 51 REF edges of 60
    assert got == pytest.approx(360 * (held.max() - held.min()) / T_OUT, rel=0.01)  # 2.74 degrees
    assert got == pytest.approx(2.74, abs=0.02)


def test_main_wander_known_answer_and_edge_pattern():
    ph = lambda k: 3.0 * np.sin(2 * np.pi * k / 7.0)
    data = waves(main_phase_deg=ph, within_cycle_deg=4.0)
    values = loop.figures(data, VDD)
    last = ph(np.arange(60))[-50:]
    assert values["main_wander_deg"] == pytest.approx(last.max() - last.min(), abs=0.05)
    # single edges add the +/-4 degree pattern within each cycle
    assert values["main_edge_pp_deg"] == pytest.approx(last.max() - last.min() + 8.0, abs=0.3)
    assert "main_lock_us" not in values  # a +/-3 degree wander never settles within 2.5 degrees


def test_lock_time_of_a_decaying_phase_error():
    # replica error 90 output degrees decaying with a 5-cycle time constant; the hold window
    # (edges 9..59) has a mean of 1.61 degrees, so the error is within 2.5 degrees of it from
    # 90 exp(-k/5) <= 4.11, k = 15.4: from the REF edge of cycle 16 on
    tau = 5.0
    delay = lambda k: 90.0 / 360.0 * T_OUT * np.exp(-k / tau)
    values = loop.figures(waves(fb_delay=delay), VDD)
    assert np.mean(90.0 * np.exp(-np.arange(9, 60) / tau)) == pytest.approx(1.61, abs=0.01)
    assert values["replica_lock_us"] == pytest.approx((1e-9 + 16 * T_REF) * 1e6, abs=1e-4)


def test_main_phase_wraps_across_zero():
    # phases that wander around 0 / 360 must not read as a 360 degree jump
    ph = lambda k: -180.0 - 90.0 + 2.0 * np.sin(2 * np.pi * k / 9)
    data = waves(main_phase_deg=ph)
    assert loop.figures(data, VDD)["main_wander_deg"] < 4.5


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.03)])
def test_spur_of_a_sine_with_unequal_sidebands_reads_its_timing_part(upper, lower):
    # sin(w0 t) + upper sin((w0 + wr) t) + lower sin((w0 - wr) t + 1): its crossings carry the
    # phase u sin(wr t) - l sin(wr t - 1), of peak |u - l exp(-j)|; the edge-time spur is half of
    # that on each side (-47.2 and -36.9 dBc); the amplitude part moves no crossing and is not
    # seen (the figure is the spectrum of the clock sliced at its mid level: ugari_meas.spur)
    f0, fr = 8 / T_REF, 1 / T_REF
    extra = lambda t: (0.9 + 0.9 * np.sin(2 * np.pi * f0 * t) + 0.9 * upper * np.sin(2 * np.pi * (f0 + fr) * t)
                       + 0.9 * lower * np.sin(2 * np.pi * (f0 - fr) * t + 1.0))
    data = waves(i_extra=extra)
    got = spur.ref_spur(data["t"], data["i"], 0.9, 1e-9 + 5 * T_REF, T_REF, 50)
    want = 20 * np.log10(abs(upper - lower * np.exp(-1j)) / 2)
    assert got.dbc == pytest.approx(want, abs=0.05)
    assert got.lower_dbc == pytest.approx(want, abs=0.05) and got.upper_dbc == pytest.approx(want, abs=0.05)


def test_spur_figure_of_a_pattern_within_the_reference_cycle(capsys):
    # the eight I edges of each reference cycle shifted by 0.4 (j - 3.5) / 3.5 degrees, rising and
    # falling alike; to first order each spur is |P1| |1 + exp(-j pi / 8)| / 2 with P1 the
    # pattern's first Fourier coefficient (1/8) sum_j p_j exp(-j 2 pi j / 8) in radians: -51.85 dBc
    data = waves(within_cycle_deg=0.4)
    p = np.deg2rad(0.4 * (np.arange(8) - 3.5) / 3.5)
    p1 = abs(np.sum(p * np.exp(-2j * np.pi * np.arange(8) / 8))) / 8
    want = 20 * np.log10(p1 * abs(1 + np.exp(-1j * np.pi / 8)) / 2)
    assert loop.figures(data, VDD)["ref_spur_dbc"] == pytest.approx(want, abs=0.1)
    assert "floor" not in capsys.readouterr().out


def test_spur_figure_of_a_clean_clock_is_the_floor_and_says_so(tmp_path, capsys):
    data = waves()
    cols = []
    for name in loop.COLUMNS:
        cols += [data["t"], data[name]]
    path = tmp_path / "loop.dat"
    np.savetxt(path, np.column_stack(cols)[::2])
    assert loop.main([str(path), "--vdd", "1.8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figure = [line for line in lines if line.startswith("ref_spur_dbc = ")]
    words = [line for line in lines if "ref_spur_dbc is the floor" in line]
    assert len(figure) == 1 and len(words) == 1 and " = " not in words[0]
    floor = float(re.search(r"(-\d+\.\d) dBc", words[0]).group(1))
    assert float(figure[0].split(" = ")[1]) == pytest.approx(floor, abs=0.05)
    assert -140 < floor < -90


def test_power_known_answer_and_sign():
    data = waves(ivdd=-5e-3)
    assert loop.figures(data, VDD)["power_mw"] == pytest.approx(9.0, rel=1e-6)
    with pytest.raises(MeasureError):
        loop.figures(waves(ivdd=+5e-3), VDD)


def test_a_run_too_short_for_the_hold_window_fails():
    with pytest.raises(MeasureError):
        loop.figures(waves(cycles=40), VDD)


def test_missing_fb_fails():
    data = waves()
    data["fb"] = np.zeros_like(data["fb"])
    with pytest.raises(MeasureError):
        loop.figures(data, VDD)


def test_main_reads_a_wrdata_file(tmp_path, capsys):
    data = waves()
    cols = []
    for name in loop.COLUMNS:
        cols += [data["t"], data[name]]
    path = tmp_path / "loop.dat"
    np.savetxt(path, np.column_stack(cols)[::2])
    assert loop.main([str(path), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "replica_wander_deg = " in out and "power_mw = 9" in out


def test_main_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("0 1 0 2\nnot numbers\n")
    assert loop.main([str(path), "--vdd", "1.8"]) == 1


def test_main_refuses_a_short_hold_window(tmp_path):
    assert loop.main([str(tmp_path / "x.dat"), "--vdd", "1.8", "--cycles", "20"]) == 1


def test_start_errors_known_answer():
    # replica 120 output degrees late at the REF edge of cycle 2 (the first after the loop closes at 15 ns),
    # then settling; main at +100 degrees until the REF cycle that starts at 51 ns (injection
    # at 51 ns), then at 0
    delay = lambda k: np.where(k < 2, 0.0, 120.0 / 360.0 * T_OUT * np.exp(-(k - 2) / 3.0))
    main = lambda k: np.where(k < 5, 100.0, 0.0)
    data = waves(fb_delay=delay, main_phase_deg=main)
    errors = loop.start_errors(data, VDD, t_close=15e-9, t_inj=1e-9 + 5 * T_REF)
    held = 360.0 / T_OUT * np.mean(delay(np.arange(9, 60)))  # hold-window mean, 0.81 degrees
    assert errors["replica_start_error_deg"] == pytest.approx(120.0 - held, abs=0.05)
    assert errors["main_start_error_deg"] == pytest.approx(100.0, abs=0.5)
    # a main ring 100 degrees early reads the same magnitude; a replica early too
    early = lambda k: -delay(k)
    data = waves(fb_delay=early, main_phase_deg=lambda k: np.where(k < 5, -100.0, 0.0))
    errors = loop.start_errors(data, VDD, t_close=15e-9, t_inj=1e-9 + 5 * T_REF)
    assert errors["main_start_error_deg"] == pytest.approx(100.0, abs=0.5)
    assert errors["replica_start_error_deg"] == pytest.approx(120.0 - held, abs=0.05)


def test_start_errors_need_a_cycle_before_injection():
    with pytest.raises(MeasureError):
        loop.start_errors(waves(), VDD, t_close=15e-9, t_inj=0.5e-9)


def test_hold_window_ends_before_t_end():
    # 90 cycles: a steady lock for 60, then the main ring and the replica move (a step); with
    # t_end before the move the figures are those of the first 60 cycles alone
    move = lambda k: np.where(k >= 62, 40.0, 0.0)
    wobble = lambda k: 2.0 * np.sin(2 * np.pi * k / 9.0)
    data = waves(cycles=90, main_phase_deg=lambda k: wobble(k) + move(k),
                 fb_delay=lambda k: 10e-12 + 30e-12 * (k >= 62))
    t_end = 1e-9 + 61.5 * T_REF
    held = loop.figures(data, VDD, t_end=t_end)
    first = waves(cycles=61, main_phase_deg=wobble, fb_delay=lambda k: np.full(np.shape(k), 10e-12))
    alone = loop.figures(first, VDD)
    assert held["main_wander_deg"] == pytest.approx(alone["main_wander_deg"], abs=0.05)
    assert held["replica_wander_deg"] == pytest.approx(0.0, abs=0.05)
    # read to the end, the move is in the hold window
    assert loop.figures(data, VDD)["main_wander_deg"] > 35.0
    with pytest.raises(MeasureError):
        loop.figures(data, VDD, t_end=0.0)


def test_block_power_reads_each_blocks_mean_current_over_the_window():
    from ugari_meas.loop import block_power
    t = np.linspace(0, 100e-9, 1001)
    # block a: 1 mA steady; block b: 2 mA square wave of 50 % duty (1 mA mean); both positive into the block
    currents = {"t": t, "a": np.full_like(t, 1e-3), "b": np.where((t % 10e-9) < 5e-9, 2e-3, 0.0)}
    p = block_power(currents, 1.8, 20e-9, 80e-9)
    assert p["a"] == pytest.approx(1.8, rel=1e-6)
    assert p["b"] == pytest.approx(1.8, rel=0.02)
    # outside the window the current does not count
    currents["a"][t < 20e-9] = 1.0
    assert block_power(currents, 1.8, 20e-9, 80e-9)["a"] == pytest.approx(1.8, rel=0.01)


def test_block_power_fails_without_blocks_or_window():
    from ugari_meas.loop import block_power
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        block_power({"t": t}, 1.8, 0, 1e-9)
    with pytest.raises(MeasureError):
        block_power({"t": t, "a": np.ones_like(t)}, 1.8, 2e-9, 3e-9)


def test_settling_of_a_tail_reads_its_drift_with_its_sign():
    # the replica's phase ramps from -3 degrees at cycle 10 towards 0 at 60; the hold window is
    # REF edges 9..59 of 60, so its first ten cycles (9..18) hold a mean of -2.784 degrees and
    # its last ten (50..59) -0.33: a drift of +2.454; the main ring, steady, reads 0; FB
    # ramping the other way reads -2.454
    ramp = lambda k: (-3.0 + 3.0 * np.clip((k - 10) / 50.0, 0.0, 1.0)) / 360.0 * T_OUT
    got = loop.settling(waves(fb_delay=ramp), VDD)
    phase = lambda k: -3.0 + 3.0 * np.clip((k - 10) / 50.0, 0.0, 1.0)
    want = np.mean(phase(np.arange(50, 60))) - np.mean(phase(np.arange(9, 19)))
    assert want == pytest.approx(2.454)
    assert got["replica_drift_deg"] == pytest.approx(want, abs=0.05)
    assert got["main_drift_deg"] == pytest.approx(0.0, abs=0.02)
    back = loop.settling(waves(fb_delay=lambda k: -ramp(k)), VDD)
    assert back["replica_drift_deg"] == pytest.approx(-want, abs=0.05)


def test_settling_of_the_main_ring_and_of_a_steady_wander():
    # a main ring still moving 4 degrees over the window: its per-cycle phases run over the
    # window's 50 cycles, 9..58, so it reads 3.48 - 0.288 = +3.192 degrees; a replica's sine wander of
    # whole periods within each end reads near 0, not its 2.7-degree peak-to-peak
    main = lambda k: 4.0 * np.clip((k - 10) / 50.0, 0.0, 1.0)
    assert loop.settling(waves(main_phase_deg=main), VDD)["main_drift_deg"] == pytest.approx(3.192, abs=0.03)
    sine = lambda k: 10e-12 + 5e-12 * np.sin(2 * np.pi * k / 10)
    assert abs(loop.settling(waves(fb_delay=sine), VDD)["replica_drift_deg"]) < 0.05


def test_settling_needs_a_long_enough_window():
    with pytest.raises(MeasureError):
        loop.settling(waves(), VDD, part=30)
    with pytest.raises(MeasureError):
        loop.settling(waves(cycles=20), VDD)
