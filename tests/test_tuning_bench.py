"""The tuning bench's command (benches/tuning.py): each group's deck from benches/tuning.sp
(band bits, transient, band numbers, data file), the joined table in band order, and a
missing band, which must fail."""
import importlib.util
import os

import pytest

from ugari_meas import MeasureError

_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("tuning_bench", os.path.join(_ROOT, "benches", "tuning.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

BODY = open(os.path.join(_ROOT, "benches", "tuning.sp")).read().split("\n", 1)[1]


@pytest.mark.parametrize("g,bit2,bit3", [(0, 0, 0), (1, 1, 0), (2, 0, 1), (3, 1, 1)])
def test_group_deck_holds_its_bands(g, bit2, bit3):
    text, data = bench.group_deck(BODY, "/h/header.spice", "/h/cells.spice", 1.8, g)
    lines = text.splitlines()
    assert data == f"tuning_{g}.dat"
    assert f"VB2 BAND2 0 {1.8 * bit2}" in lines and f"VB3 BAND3 0 {1.8 * bit3}" in lines
    # BAND0 and BAND1 still step as in the whole deck
    assert any(line.startswith("VB0 BAND0 0 PULSE(") for line in lines)
    assert any(line.startswith("VB1 BAND1 0 PULSE(") for line in lines)
    assert "tran 25p 278n 0 25p" in lines and "while b < 4" in lines
    assert f"    let bb = b + {4 * g}" in lines
    assert f'    echo "$&bb $&vc $&f" >> tuning_{g}.dat' in lines
    assert f"shell rm -f tuning_{g}.dat" in lines
    assert not [line for line in lines if "tuning.dat" in line and not line.startswith("*")]
    assert '.include "/h/header.spice"' in lines and "$ROOT" not in text


def test_group_deck_refuses_a_changed_template():
    with pytest.raises(MeasureError, match="the transient"):
        bench.group_deck(BODY.replace("tran 25p 998n 0 25p", "tran 25p 990n 0 25p"), "h", "c", 1.8, 1)


def rows(bands):
    return [f"{b} {0.4 + 0.2 * j:.1f} {100 * b + j}" for b in bands for j in range(6)]


def test_join_orders_bands_whatever_the_groups_order():
    groups = [rows(range(4 * g, 4 * g + 4)) for g in (2, 0, 3, 1)]
    joined = bench.join(groups)
    assert [int(r.split()[0]) for r in joined] == [b for b in range(16) for _ in range(6)]
    assert joined[6] == "1 0.4 100" and joined[-1] == "15 1.4 1505"


def test_join_fails_on_a_missing_band_or_point():
    groups = [rows(range(4 * g, 4 * g + 4)) for g in range(4)]
    with pytest.raises(MeasureError, match=r"\[7\]"):
        bench.join([groups[0], groups[1][:-1], groups[2], groups[3]])
    with pytest.raises(MeasureError, match=r"\[12, 13, 14, 15\]"):
        bench.join(groups[:3])
