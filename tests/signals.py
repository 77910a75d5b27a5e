"""Made-up records with known edges for the measurement tests: clocks with linear edges on
unevenly spaced time points, as a simulator's variable step gives them."""
import numpy as np

VDD = 1.8
T_OUT = 1 / 800e6


def square(t, delay, duty=0.5, period=T_OUT, edge=70e-12, vdd=VDD):
    """A clock rising through vdd/2 at delay + k period, high for duty x period, with linear
    edges of `edge` 0-100 %."""
    phase = (np.asarray(t, dtype=float) - delay) % period
    high = duty * period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)               # rising edge centred at phase 0
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)        # falling edge centred at `high`
    wrap = np.clip((phase - (period - edge / 2)) / edge, 0, 1)    # next rising edge starting early
    return vdd * np.maximum(np.minimum(rise, fall), wrap)


def uneven_time(t_end, step=25e-12, seed=5):
    """Time points from 0 to t_end, each step a seeded draw of 0.3 to 1 times `step`."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, size=int(2 * t_end / step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_end]
