"""ugari_meas.spice.run_deck: a deck that writes its data, one that writes none, one that ngspice
rejects, and a missing deck."""
import os

import numpy as np
import pytest

from ugari_meas import MeasureError
from ugari_meas.spice import run_deck
from ugari_meas.waveform import read_columns

DIVIDER = """* divider: 1.8 V across 1 k over 3 k gives 1.35 V
V1 a 0 1.8
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
tran 1n 10n
wrdata out.dat v(b)
.endc
.end
"""


def test_deck_writes_its_data_and_keeps_it_under_its_name(tmp_path):
    kept = run_deck(str(tmp_path), "div", DIVIDER, ["out.dat"])
    assert kept["out.dat"] == os.path.join(str(tmp_path), "div.out.dat")
    assert not os.path.exists(os.path.join(str(tmp_path), "out.dat"))
    data = read_columns(kept["out.dat"], ["b"])
    assert data["t"].size >= 2 and np.allclose(data["b"], 1.35, rtol=1e-6)


def test_kept_name_and_stale_data_removed(tmp_path):
    (tmp_path / "out.dat").write_text("stale 0 0\n")
    kept = run_deck(str(tmp_path), "div", DIVIDER, ["out.dat"], kept={"out.dat": "div.dat"})
    assert kept["out.dat"].endswith("div.dat")
    assert "stale" not in open(kept["out.dat"]).read()


def test_deck_that_writes_no_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="wrote no"):
        run_deck(str(tmp_path), "div", DIVIDER.replace("wrdata out.dat v(b)", "print v(b)"), ["out.dat"])


def test_deck_that_stale_file_would_hide_fails(tmp_path):
    # a stale out.dat from an earlier run is removed first, so a deck that writes none still fails
    (tmp_path / "out.dat").write_text("1 1.35\n")
    with pytest.raises(MeasureError, match="wrote no"):
        run_deck(str(tmp_path), "div", DIVIDER.replace("wrdata out.dat v(b)", "print v(b)"), ["out.dat"])


def test_rejected_deck_fails(tmp_path):
    bad = DIVIDER.replace("R2 b 0 3k", "R2 b 0 3k\nXU1 b 0 nosuchcell")
    with pytest.raises(MeasureError, match="ngspice failed"):
        run_deck(str(tmp_path), "bad", bad, ["out.dat"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="no deck"):
        run_deck(str(tmp_path), "absent", None, ["out.dat"])
