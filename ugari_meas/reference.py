"""The reference frequency a command bench runs at.

The loop-level benches (benches/loop.py, benches/model.py and the model's runs in
model/model_run.py) run at REF = 100 MHz, the 800 MHz case at the top of the specification's
80-100 MHz reference range, unless signoff's parameter fref_mhz sets another frequency in that
range: `signoff sim signoff/ugari.toml loop --at fref_mhz=80` runs the 640 MHz case (signoff
gives a command bench each parameter as SIGNOFF_<NAME>). Outside the range, or a value that is
not a number, is an error: the bench fails rather than run at a frequency the IP is not for.
"""
import os

from . import MeasureError

DEFAULT_MHZ = 100.0
RANGE_MHZ = (80.0, 100.0)
VARIABLE = "SIGNOFF_FREF_MHZ"


def fref_hz(environ=None):
    """REF in Hz: SIGNOFF_FREF_MHZ where it is set, DEFAULT_MHZ where it is not."""
    environ = os.environ if environ is None else environ
    text = environ.get(VARIABLE)
    if text is None or text.strip() == "":
        return DEFAULT_MHZ * 1e6
    try:
        mhz = float(text)
    except ValueError:
        raise MeasureError(f"{VARIABLE}={text!r} is not a number of MHz") from None
    if not RANGE_MHZ[0] <= mhz <= RANGE_MHZ[1]:
        raise MeasureError(f"{VARIABLE}={text}: the reference must lie within {RANGE_MHZ[0]:g} to "
                           f"{RANGE_MHZ[1]:g} MHz")
    return mhz * 1e6
