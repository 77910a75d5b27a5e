"""Measurement code of the Ugari benches: waveform reading, edges, tuning, lock, spur, power.

Every function raises MeasureError on input it cannot judge (missing, garbled, too short),
so a bench that can't be measured fails instead of printing a figure.
"""


class MeasureError(Exception):
    """The input can't be measured; the bench must fail."""


def print_figures(values):
    """Print each figure as a `name = number` line, the form signoff reads from a bench."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
