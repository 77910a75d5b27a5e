import numpy as np
import pytest

from ugari_meas import MeasureError
from ugari_meas import spur

VDD = 1.8
LEVEL = 0.9
T_REF = 10e-9
T_OUT = T_REF / 8
F0 = 1 / T_OUT
W_REF = 2 * np.pi / T_REF
CYCLES = 50
T0 = 2e-9                      # the window starts here, 50 reference cycles long
TAU = 1.5e-12                  # tanh edges: 10-90 % rise time 2.2 TAU = 3.3 ps


def theta_of(dbc):
    """Peak phase modulation (rad) whose spurs are dbc on each side: 20 log10(theta / 2)."""
    return 2 * 10 ** (dbc / 20)


def ngspice_like_grid(edges, t_end, seed=1, h_max=25e-12, h_min=0.3e-12):
    """Nonuniform steps as ngspice takes them on a clock: 25 ps at most between edges, shrinking
    towards an edge to about a tenth of the distance to it (never under h_min), each step
    scaled by a random factor in [0.6, 1]."""
    rng = np.random.default_rng(seed)
    edges = np.sort(edges)
    t, out = 0.0, [0.0]
    while t < t_end:
        k = np.searchsorted(edges, t)
        near = min(abs(edges[k] - t) if k < edges.size else np.inf, abs(t - edges[k - 1]) if k > 0 else np.inf)
        t += min(h_max, max(h_min, 0.1 * near)) * rng.uniform(0.6, 1.0)
        out.append(t)
    return np.array(out)


def sharp_clock(rise, fall, grid):
    """0..VDD clock with tanh edges (3.3 ps 10-90 %) crossing VDD/2 at the given times."""
    edges = np.concatenate([rise, fall])
    up = np.concatenate([np.ones(rise.size), -np.ones(fall.size)])
    order = np.argsort(edges)
    edges, up = edges[order], up[order]
    k = np.clip(np.searchsorted(edges, grid), 1, edges.size - 1)
    nearer = np.where(np.abs(grid - edges[k - 1]) < np.abs(grid - edges[k]), k - 1, k)
    x = np.tanh((grid - edges[nearer]) / TAU) * up[nearer]
    return 0.5 * VDD * (1 + x)


def pm_edges(theta, alpha=0.3, duty=0.5, offset=0.37e-9, n_out=8 * (CYCLES + 2)):
    """Rising and falling edge times of a clock at F0 phase-modulated by theta cos(W_REF t + alpha)
    (radians of F0; an edge is late by theta / (2 pi F0) cos(...) at its time)."""
    def solve(ideal):
        t = ideal.copy()
        for _ in range(20):      # t = ideal + theta / (2 pi F0) cos(W_REF t + alpha)
            t = ideal + theta / (2 * np.pi * F0) * np.cos(W_REF * t + alpha)
        return t
    k = np.arange(n_out)
    return solve(offset + k * T_OUT), solve(offset + (k + duty) * T_OUT)


def sine_clock(theta, grid, alpha=0.3, offset=0.37e-9):
    """VDD/2 (1 + sin(phase)), phase = 2 pi F0 (t - offset) + theta cos(W_REF t + alpha): slow edges."""
    return 0.5 * VDD * (1 + np.sin(2 * np.pi * F0 * (grid - offset) + theta * np.cos(W_REF * grid + alpha)))


def smooth_grid(t_end, seed=2):
    """Steps of 15 to 25 ps at random, as ngspice takes them on a slow clock, up to t_end."""
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(15e-12, 25e-12, int(t_end / 15e-12) + 10))])
    return t[t <= t_end]


def read(t, v, cycles=CYCLES):
    return spur.ref_spur(t, v, LEVEL, T0, T_REF, cycles)


@pytest.mark.parametrize("want", [-40.0, -30.0])
@pytest.mark.parametrize("offset", [0.37e-9, 0.3712e-9, 0.3791e-9])
def test_phase_modulation_with_sharp_edges_reads_its_known_spur(want, offset):
    # the old grid of 32 points an output cycle read -400 or -24.5 dBc here, by where the edges fell
    rise, fall = pm_edges(theta_of(want), offset=offset)
    grid = ngspice_like_grid(np.concatenate([rise, fall]), T0 + (CYCLES + 1) * T_REF)
    reading = read(grid, sharp_clock(rise, fall, grid))
    assert not reading.at_floor
    assert reading.dbc == pytest.approx(want, abs=0.1)
    assert reading.lower_dbc == pytest.approx(want, abs=0.1) and reading.upper_dbc == pytest.approx(want, abs=0.1)
    assert reading.floor_dbc < want - 30
    assert reading.edges == 8 * CYCLES


@pytest.mark.parametrize("want", [-40.0, -30.0])
def test_phase_modulation_with_slow_edges_reads_its_known_spur(want):
    grid = smooth_grid(T0 + (CYCLES + 1) * T_REF)
    reading = read(grid, sine_clock(theta_of(want), grid))
    assert not reading.at_floor
    assert reading.dbc == pytest.approx(want, abs=0.1)
    assert reading.floor_dbc < want - 30


def test_a_factor_of_two_in_the_modulation_is_6_db():
    rise, fall = pm_edges(theta_of(-40.0) * 2)
    grid = ngspice_like_grid(np.concatenate([rise, fall]), T0 + (CYCLES + 1) * T_REF)
    assert read(grid, sharp_clock(rise, fall, grid)).dbc == pytest.approx(-40.0 + 20 * np.log10(2), abs=0.1)


def fine_fft_reference(rise, fall):
    """Independent answer: the ideal clock (1 ps linear edges) of one reference cycle sampled on
    a grid of 2^21 points and Fourier transformed; bins 7 and 9 against bin 8, dBc."""
    ramp = 1e-12
    start = rise[0]
    points = [(e - start + s * ramp / 2, lvl) for e in rise[:8] for s, lvl in ((-1, 0.0), (1, 1.0))]
    points += [(e - start + s * ramp / 2, lvl) for e in fall[:8] for s, lvl in ((-1, 1.0), (1, 0.0))]
    points.sort()
    grid = (np.arange(2 ** 21) + 0.5) * T_REF / 2 ** 21
    x = np.interp(grid, [p[0] for p in points], [p[1] for p in points], period=T_REF)
    spectrum = np.abs(np.fft.rfft(x))
    return 20 * np.log10(spectrum[7] / spectrum[8]), 20 * np.log10(spectrum[9] / spectrum[8])


@pytest.mark.parametrize("flip, larger", [(0.0, "lower"), (np.pi, "upper")])
def test_unequal_sides_the_larger_wins_in_either_order(flip, larger):
    # a 25 % duty clock whose rising edges carry one phase pattern and whose falling edges carry
    # 0.6 of it, 101.25 degrees later (a duty-cycle pattern): the two sides differ by 11.4 dB
    # (-33.0 and -44.4 dBc); turning the falling edges' pattern over swaps them
    k = np.arange(8 * (CYCLES + 2))
    a = theta_of(-34.0) / (2 * np.pi * F0)
    rise = 0.37e-9 + k * T_OUT + a * np.cos(2 * np.pi * k / 8 + 0.3)
    fall = 0.37e-9 + (k + 0.25) * T_OUT + 0.6 * a * np.cos(2 * np.pi * k / 8 + 0.3 + 9 * np.pi / 16 + flip)
    lower_ref, upper_ref = fine_fft_reference(rise, fall)
    assert (upper_ref > lower_ref + 10) if larger == "upper" else (lower_ref > upper_ref + 10)
    grid = ngspice_like_grid(np.concatenate([rise, fall]), T0 + (CYCLES + 1) * T_REF)
    reading = read(grid, sharp_clock(rise, fall, grid))
    assert reading.lower_dbc == pytest.approx(lower_ref, abs=0.1)
    assert reading.upper_dbc == pytest.approx(upper_ref, abs=0.1)
    assert reading.dbc == pytest.approx(max(lower_ref, upper_ref), abs=0.1)


@pytest.mark.parametrize("lower, upper", [(-50.0, -35.0), (-35.0, -50.0)])
def test_larger_side_in_either_order(lower, upper):
    assert spur.larger_side(lower, upper) == -35.0


@pytest.mark.parametrize("kind", ["sharp", "slow"])
def test_a_clean_clock_reads_the_floor_and_says_so(kind):
    if kind == "sharp":
        rise, fall = pm_edges(0.0)
        grid = ngspice_like_grid(np.concatenate([rise, fall]), T0 + (CYCLES + 1) * T_REF)
        v = sharp_clock(rise, fall, grid)
    else:
        grid = smooth_grid(T0 + (CYCLES + 1) * T_REF)
        v = sine_clock(0.0, grid)
    reading = read(grid, v)
    assert reading.at_floor
    assert reading.dbc == reading.floor_dbc
    assert max(reading.lower_dbc, reading.upper_dbc) <= reading.floor_dbc
    assert -150 < reading.floor_dbc < -70
    note = reading.note()
    assert "floor" in note and " = " not in note


def test_the_floor_of_straight_edges_is_the_printed_resolution():
    # 30 ps straight edges sampled every 2 ps: four samples on the line around every crossing,
    # so the interpolation adds nothing and u_k is the printed resolution, 5e-10 |t_k| (the
    # |v| / slope part is 1e-4 of it); the floor is 2 pi F0 5e-10 x the mean edge time
    rise, fall = pm_edges(0.0)
    grid = np.arange(0, T0 + (CYCLES + 1) * T_REF, 2e-12)
    points = sorted([(e + s * 15e-12, lvl) for e in rise for s, lvl in ((-1, 0.0), (1, VDD))]
                    + [(e + s * 15e-12, lvl) for e in fall for s, lvl in ((-1, VDD), (1, 0.0))])
    v = np.interp(grid, [p[0] for p in points], [p[1] for p in points])
    reading = read(grid, v)
    used = np.concatenate([rise[(rise >= T0)][:400], fall[(fall >= T0)][:400]])
    assert reading.at_floor
    assert reading.floor_dbc == pytest.approx(20 * np.log10(2 * np.pi * F0 * 5e-10 * used.mean()), abs=0.02)


def test_the_floor_rises_where_the_edges_fall_between_coarse_samples():
    # sharp edges on a uniform 25 ps grid: no sample on an edge, so an edge time is only known to
    # within a step; a -40 dBc modulation (4 ps peak) can't be told from that
    rise, fall = pm_edges(theta_of(-40.0), offset=0.3713e-9)
    grid = np.arange(0, T0 + (CYCLES + 1) * T_REF, 25e-12)
    reading = read(grid, sharp_clock(rise, fall, grid))
    assert reading.floor_dbc > -40.0
    assert reading.at_floor and reading.dbc == reading.floor_dbc


def good():
    grid = smooth_grid(T0 + (CYCLES + 1) * T_REF)
    return grid, sine_clock(theta_of(-40.0), grid)


def test_missing_too_short_and_garbled_input_raise():
    t, v = good()
    bad = [
        (np.array([]), np.array([])),
        (t[:2], v[:2]),
        (t, v[:-1]),
        (np.vstack([t, t]), np.vstack([v, v])),
        (t, np.where(np.arange(t.size) == 500, np.nan, v)),
        (np.where(np.arange(t.size) == 500, np.inf, t), v),
    ]
    for tt, vv in bad:
        with pytest.raises(MeasureError):
            read(tt, vv)
    with pytest.raises(MeasureError):
        spur.ref_spur(None, None, LEVEL, T0, T_REF, CYCLES)
    with pytest.raises(MeasureError):
        spur.ref_spur(t, v, float("nan"), T0, T_REF, CYCLES)


def test_time_going_backwards_raises():
    t, v = good()
    t = t.copy()
    t[400], t[401] = t[401], t[400]
    with pytest.raises(MeasureError):
        read(t, v)


def test_a_window_without_enough_edges_raises():
    t, v = good()
    with pytest.raises(MeasureError):              # the window runs past the waveform
        spur.ref_spur(t, v, LEVEL, T0, T_REF, CYCLES + 5)
    with pytest.raises(MeasureError):              # too few reference cycles
        spur.ref_spur(t, v, LEVEL, T0, T_REF, 2)
    with pytest.raises(MeasureError):              # a clock at half the frequency
        spur.ref_spur(t, 0.5 * VDD * (1 + np.sin(np.pi * F0 * t)), LEVEL, T0, T_REF, CYCLES)
    with pytest.raises(MeasureError):              # no edges at all
        spur.ref_spur(t, np.full(t.size, VDD), LEVEL, T0, T_REF, CYCLES)
    with pytest.raises(MeasureError):              # the level above the swing
        spur.ref_spur(t, v, 2.0, T0, T_REF, CYCLES)


def test_a_glitch_raises():
    rise, fall = pm_edges(0.0)
    grid = ngspice_like_grid(np.concatenate([rise, fall]), T0 + (CYCLES + 1) * T_REF)
    v = sharp_clock(rise, fall, grid)
    # a runt pulse across the level in one low phase, and one missing pulse later: counts stay
    # within one of 400, but the edges no longer alternate
    glitch = (grid > fall[100] + 200e-12) & (grid < fall[100] + 260e-12)
    v = np.where(glitch, VDD, v)
    gone = (grid > rise[300] - 10e-12) & (grid < fall[300] + 10e-12)
    v = np.where(gone, 0.0, v)
    with pytest.raises(MeasureError):
        read(grid, v)
