"""Duty cycle of the four outputs that leave the IP (post script of the bench `buffers`).

The deck benches/buffers.sp writes buffers.dat in the run folder: REF and the outputs I, IB,
Q and QB over its measurement window only (the window starts after the ring and the buffers'
AC coupling have settled). This module reads it and prints, as `name = number` lines:

  duty_i_pct, duty_ib_pct, duty_q_pct, duty_qb_pct   duty cycle of each output, %
  duty_err_pct        the largest |duty - 50 %| of the four, percentage points
  f_out_mhz           the frequency of I over the window
  lock_err_ppm        the largest |f_out / (8 f_REF) - 1| of the four outputs, parts per
                      million (injection lock; a missed output edge shows here too)

Every duty cycle is measured at vdd/2 crossings (interpolated between time points) and
averaged over whole output cycles: the high time of every cycle between the first and the
last rising edge in the window, divided by that span. Fewer than MIN_CYCLES cycles, edges
that do not alternate, an output that is not locked to 8 x REF (or misses an edge), or a
missing or garbled file raise MeasureError, and the script exits non-zero with no figure.
"""
import os
import sys

import numpy as np

from . import MeasureError
from .script import run_folder, run_post, signoff_vdd
from .waveform import crossings, finite, read_columns

OUTPUTS = ("i", "ib", "q", "qb")
COLUMNS = ["ref", *OUTPUTS]
DATA = "buffers.dat"
MIN_CYCLES = 20
DIVIDE = 8
# Locked to the injection: the output frequency equals 8 x f_REF. A ring still pulling its
# phase towards the lock point reads up to about 250 ppm off over the 50 ns window (tt and ff,
# scratch runs); an unlocked ring read 5 % off, and one missed edge in 40 cycles reads 2.5 %.
LOCK_PPM = 2000.0


def duty_cycle(t, v, level, min_cycles=MIN_CYCLES):
    """Duty cycle (%) of v about level, averaged over the whole cycles in the record, and the
    number of cycles used. Raises MeasureError on fewer than min_cycles cycles or on edges that
    do not alternate rising, falling, rising."""
    up = crossings(t, v, level, rising=True)
    down = crossings(t, v, level, rising=False)
    if up.size < min_cycles + 1:
        raise MeasureError(f"{max(up.size - 1, 0)} whole cycles in the record, {min_cycles} needed")
    start, stop = up[0], up[-1]
    down = down[(down > start) & (down < stop)]
    cycles = up.size - 1
    if down.size != cycles or np.any(down <= up[:-1]) or np.any(down >= up[1:]):
        raise MeasureError("rising and falling edges do not alternate")
    high = float(np.sum(down - up[:-1]))
    return finite("duty", 100.0 * high / (stop - start)), cycles


def frequency(t, v, level):
    """Average frequency (Hz) from the first to the last rising crossing of level."""
    up = crossings(t, v, level, rising=True)
    if up.size < 2:
        raise MeasureError("fewer than two rising edges: no frequency")
    return (up.size - 1) / (up[-1] - up[0])


def worst(duties):
    """(name, error): the output whose duty cycle (%) lies farthest from 50 and that distance
    in percentage points. duties maps output names to duty cycles."""
    if not duties:
        raise MeasureError("no duty cycle to judge")
    name = max(duties, key=lambda key: abs(finite(key, duties[key]) - 50.0))
    return name, abs(duties[name] - 50.0)


def figures(data, vdd, min_cycles=MIN_CYCLES):
    """All figures of the bench from the columns of buffers.dat (a dict of arrays with 't')."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    level = 0.5 * vdd
    t = data["t"]
    values = {}
    duties = {}
    for name in OUTPUTS:
        duties[name], _ = duty_cycle(t, data[name], level, min_cycles)
        values[f"duty_{name}_pct"] = duties[name]
    _, values["duty_err_pct"] = worst(duties)
    f_ref = frequency(t, data["ref"], level)
    lock = 0.0
    for name in OUTPUTS:
        f_out = frequency(t, data[name], level)
        err = abs(f_out / (DIVIDE * f_ref) - 1.0) * 1e6
        if err > LOCK_PPM:
            raise MeasureError(f"output {name.upper()} runs at {f_out / 1e6:.3f} MHz against 8 x REF = "
                               f"{DIVIDE * f_ref / 1e6:.3f} MHz: not locked, or an edge is missing")
        lock = max(lock, err)
    values["f_out_mhz"] = frequency(t, data["i"], level) / 1e6
    values["lock_err_ppm"] = lock
    return values


def measure(folder, vdd):
    """The figures of the run folder's buffers.dat at the supply vdd (V)."""
    return figures(read_columns(os.path.join(folder, DATA), COLUMNS), vdd)


def main():
    return run_post("duty", lambda: measure(run_folder(), signoff_vdd()), errors=(MeasureError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
