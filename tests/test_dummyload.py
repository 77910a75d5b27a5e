"""ugari_meas.dummyload: synthetic tap records with known band frequencies (the deck's
count-down), a difference of known size and sign at the judged bands in both orders, the
worst of two unequal differences in both orders, and missing or garbled input."""
import os

import numpy as np
import pytest

from ugari_meas import MeasureError
from ugari_meas import dummyload as dl

# band frequencies of a ring at mid-range VCTRL, falling with the code (Hz)
BASE = np.array([536, 676, 793, 896, 987, 1069, 1143, 1211, 1274, 1331, 1385, 1435, 1481, 1525,
                 1566, 1604], dtype=float) * 1e6


def record(freqs, dt=2e-12, t_end=220.5e-9):
    """P0 and N0 of a ring whose frequency is freqs[band] over each band's segment."""
    t = np.arange(0.0, t_end, dt)
    f = np.empty_like(t)
    for k, tk in enumerate(t):
        ns = tk * 1e9
        band = 15 if ns < dl.START_NS else 14 - int((ns - dl.START_NS) // dl.SEG_NS)
        f[k] = freqs[max(band, 0)]
    phase = 2 * np.pi * np.cumsum(f) * dt
    d = 0.2 * np.sin(phase)
    return {"t": t, "p0": 0.9 + d / 2, "n0": 0.9 - d / 2}


def write(path, data):
    rows = np.column_stack([data["t"], data["p0"], data["t"], data["n0"]])
    np.savetxt(path, rows)


def test_band_frequencies_read_back_the_known_ones():
    got = dl.band_frequencies(record(BASE))
    assert np.allclose(got, BASE, rtol=2e-4)


def test_known_difference_at_the_judged_bands_and_its_sign_in_both_orders():
    dummy = BASE.copy()
    dummy[2] *= 1.0008          # band nearest 800 MHz: +0.08 %
    dummy[1] *= 0.9997          # band nearest 640 MHz: -0.03 %
    fw, fd = dl.band_frequencies(record(BASE)), dl.band_frequencies(record(dummy))
    out = dl.figures(fw, fd)
    assert out["band_800"] == 2 and out["band_640"] == 1
    assert out["diff_800_pct"] == pytest.approx(0.08, abs=0.01)
    assert out["diff_640_pct"] == pytest.approx(-0.03, abs=0.01)
    assert out["err_pct"] == pytest.approx(0.08, abs=0.01)
    back = dl.figures(fd, fw)
    assert back["diff_800_pct"] == pytest.approx(-0.08, abs=0.01)
    assert back["err_pct"] == pytest.approx(0.08, abs=0.01)


def test_the_larger_of_two_unequal_differences_in_both_orders():
    for d800, d640 in ((0.02, -0.3), (-0.3, 0.02)):
        dummy = BASE.copy()
        dummy[2] *= 1 + d800 / 100
        dummy[1] *= 1 + d640 / 100
        out = dl.figures(BASE, dummy)
        assert out["err_pct"] == pytest.approx(0.3, rel=1e-6)


def test_err_all_sees_a_band_that_is_not_judged():
    dummy = BASE.copy()
    dummy[12] *= 1.002
    out = dl.figures(BASE, dummy)
    assert out["err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert out["err_all_pct"] == pytest.approx(0.2, rel=1e-6)


def test_a_stopped_ring_or_a_silent_judged_band_fails():
    stopped = BASE.copy()
    stopped[15] = 0.0
    with pytest.raises(MeasureError, match="band 15"):
        dl.figures(BASE, stopped)
    silent = BASE.copy()
    silent[2] = 0.0
    with pytest.raises(MeasureError, match="reads no period"):
        dl.figures(BASE, silent)
    with pytest.raises(MeasureError, match="expected 16"):
        dl.figures(BASE[:15], BASE[:15])


def test_main_prints_the_figures_and_fails_on_missing_or_garbled_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "dummyload_a.dat", record(BASE))
    assert dl.main() == 1                                   # dummyload_b.dat missing
    assert "no such file" in capsys.readouterr().err
    write(tmp_path / "dummyload_b.dat", record(BASE))
    assert dl.main() == 0
    out = capsys.readouterr().out
    assert "err_pct = " in out and "band_800 = 2" in out
    (tmp_path / "dummyload_b.dat").write_text("0 0.9 0 0.9\nnot numbers\n")
    assert dl.main() == 1
    assert "not a row of numbers" in capsys.readouterr().err
    assert os.path.isfile(tmp_path / "dummyload_a.dat")
