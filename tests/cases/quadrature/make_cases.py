#!/usr/bin/env python3
"""Writes the quadrature reader's test records beside this script (run it from anywhere):
known_plus2deg.dat (I and Q at 800 MHz, Q lagging I by 92 degrees, 25 ps steps) and
q_stuck.dat (the same I, Q stuck low after 8 ns), both in ngspice's wrdata layout
(t v(I) t v(Q)). garbled.dat is written by hand."""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD, T = 1.8, 1 / 800e6


def square(t, delay, edge=70e-12):
    phase = (t - delay) % T
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((T / 2 + edge / 2 - phase) / edge, 0, 1)
    wrap = np.clip((phase - (T - edge / 2)) / edge, 0, 1)
    return VDD * np.maximum(np.minimum(rise, fall), wrap)


def write(name, t, vi, vq):
    with open(os.path.join(HERE, name), "w") as handle:
        for a, b, c in zip(t, vi, vq):
            handle.write(f" {a:.6e} {b:.6e} {a:.6e} {c:.6e}\n")


t = np.arange(0, 26e-9, 25e-12)
vi = square(t, 0.1e-9)
vq = square(t, 0.1e-9 + 92.0 / 360.0 * T)
write("known_plus2deg.dat", t, vi, vq)
write("q_stuck.dat", t, vi, np.where(t > 8e-9, 0.0, vq))
