import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def assert_figures(got, abs=1e-9, **want):
    """Each figure named in `want` within `abs` of its value in the dict `got`."""
    import pytest
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=abs), name
