import numpy as np
import pytest

from conftest import CASES
from ugari_meas import MeasureError
from ugari_meas import startup

VDD = 1.8
# a known sequence (us): EN 0.1, LF_PRE 0.2-3.0, CP_EN 3.0, trim changes at 5.0 and 9.0,
# INJ_EN and locked 12.0, standby 30.0-30.5, CP_EN 30.7, INJ_EN and locked 31.5
T = np.arange(0.0, 40.0, 0.01) * 1e-6


def step(on, off=None, high=1.0):
    v = np.where(T >= on * 1e-6, high, 0.0)
    if off is not None:
        v = np.where(T >= off * 1e-6, 0.0, v)
    return v


def known():
    d = {"t": T}
    d["EN"] = np.maximum(step(0.1, 30.0), step(30.5))
    d["LFPRE"] = step(0.2, 3.0)
    d["CPEN"] = np.maximum(step(3.0, 30.0), step(30.7))
    d["INJ"] = np.maximum(step(12.0, 30.0), step(31.5))
    d["LOCKED"] = np.maximum(step(12.0, 30.0), step(31.5))
    # band 5 (B0, B2) chosen at 2.5 us, B3 high during the search until then
    d["B0"] = step(2.5, high=VDD)
    d["B1"] = np.zeros_like(T)
    d["B2"] = step(2.5, high=VDD)
    d["B3"] = step(0.2, 2.5, high=VDD)
    # trim from 64: MT6 falls at 5.0 (code 0 + MT5 = 32), MT4 rises at 9.0: code 48
    d["MT6"] = VDD - step(5.0, high=VDD)
    d["MT5"] = step(5.0, high=VDD)
    d["MT4"] = step(9.0, high=VDD)
    for k in range(4):
        d[f"MT{k}"] = np.zeros_like(T)
    return d


def test_known_sequence_reads_every_event_and_code():
    ev = startup.events(known())
    us = {k: v * 1e6 for k, v in ev.items() if k not in ("band", "trim_code")}
    expect = {"en_on": 0.1, "preset_on": 0.2, "search_end": 3.0, "cp_on": 3.0, "trim_first": 5.0,
              "trim_last": 9.0, "inj_on": 12.0, "locked": 12.0, "sb_on": 30.0, "wake": 30.5,
              "cp_wake": 30.7, "inj_wake": 31.5, "locked_wake": 31.5}
    for key, value in expect.items():
        assert us[key] == pytest.approx(value, abs=0.011), key
    assert ev["band"] == 5
    assert ev["trim_code"] == 48


def test_a_code_read_with_its_bits_swapped_is_another_code():
    d = known()
    d["B0"], d["B3"] = d["B3"], d["B0"]
    assert startup.events(d)["band"] != 5


def test_rising_and_falling_are_told_apart():
    d = known()
    d["LFPRE"] = 1.0 - d["LFPRE"]          # high from the start, low 0.2-3.0
    with pytest.raises(MeasureError):
        # LF_PRE's first rise is then at 3.0 us, after which it never falls
        startup.events(d)


def test_no_injection_fails():
    d = known()
    d["INJ"] = np.zeros_like(T)
    with pytest.raises(MeasureError, match="INJ_EN"):
        startup.events(d)


def test_a_missing_column_fails():
    d = known()
    del d["LOCKED"]
    with pytest.raises(MeasureError, match="LOCKED"):
        startup.events(d)


def test_the_model_decks_wrdata_line_names_the_needed_columns():
    names = startup.deck_columns()
    for name in startup.NEEDED:
        assert name in names


def test_a_deck_without_the_line_fails():
    with pytest.raises(MeasureError, match="wrdata"):
        startup.deck_columns(f"{CASES}/startup/no_wrdata.sp")


def test_a_garbled_file_fails():
    with pytest.raises(MeasureError):
        startup.read(f"{CASES}/startup/garbled.out.dat")


def test_a_missing_file_fails():
    with pytest.raises(MeasureError, match="no such file"):
        startup.read(f"{CASES}/startup/none.out.dat")
