"""The benches' reference frequency from signoff's parameter fref_mhz."""
import pytest

from ugari_meas import MeasureError
from ugari_meas.reference import fref_hz


def test_default_is_the_800_mhz_case():
    assert fref_hz({}) == 100e6
    assert fref_hz({"SIGNOFF_FREF_MHZ": ""}) == 100e6


def test_640_mhz_case_and_the_range_ends():
    assert fref_hz({"SIGNOFF_FREF_MHZ": "80"}) == 80e6
    assert fref_hz({"SIGNOFF_FREF_MHZ": "100"}) == 100e6
    assert fref_hz({"SIGNOFF_FREF_MHZ": "90.5"}) == pytest.approx(90.5e6)


@pytest.mark.parametrize("text", ["79.9", "100.1", "40", "800", "-80", "fast", "80e6"])
def test_outside_the_range_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        fref_hz({"SIGNOFF_FREF_MHZ": text})
