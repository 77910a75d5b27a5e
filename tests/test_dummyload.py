"""ugari_meas.dummyload: synthetic tap records of known frequency (probes and held readings),
a difference of known size and sign in both orders, the larger of two unequal differences in
both orders, the band rule's pick on either side of a target, a ring still drifting when read,
and missing or garbled input."""
import numpy as np
import pytest

from ugari_meas import MeasureError
from ugari_meas import dummyload as dl

HOLD = 20e-9
KP = 4


def record(f0, t_end, drift_per_s=0.0, dt=2e-12):
    """P0 and N0 of a ring at f0 (Hz), its frequency changing by drift_per_s (relative, a second)."""
    t = np.arange(0.0, t_end, dt)
    f = f0 * (1.0 + drift_per_s * t)
    phase = 2 * np.pi * np.cumsum(f) * dt
    d = 0.3 * np.sin(phase)
    return {"t": t, "p0": 0.9 + d / 2, "n0": 0.9 - d / 2}


def write(path, data):
    np.savetxt(path, np.column_stack([data["t"], data["p0"], data["t"], data["n0"]]))


# probe figures of a ring over its band codes 0..15 (Hz; the shape of a ring at tt_025C_1v80)
PROBES = {b: f * 1e6 for b, f in enumerate(
    (336.9, 411.9, 484.3, 555.3, 623.4, 689.6, 754.2, 817.1, 877.5, 936.5, 993.8, 1049.8, 1104.2,
     1157.3, 1209.1, 1260.0))}


def case(folder, whole=(817e6, 623e6), dummy=(817e6, 623e6), picks=(7, 4), drift=0.0,
         probed=(8, 4, 6, 7, 5), probes=None):
    """A folder as the deck leaves it: probes of the bisection, the picks, four readings."""
    probes = probes or PROBES
    lines = [f"hold {HOLD:.4g} kp {KP}"]
    for b in probed:
        write(folder / f"dummyload_probe_{b}.dat", record(probes[b], 8e-9))
        lines.append(f"probe {b} {probes[b]:.6g}")
    lines.insert(5, f"pick 8E+08 {picks[0]}")
    lines.append(f"pick 6.4E+08 {picks[1]}")
    for load, (f800, f640) in (("whole", whole), ("dummy", dummy)):
        write(folder / f"dummyload_{load}_800.dat", record(f800, HOLD + 12e-9, drift))
        write(folder / f"dummyload_{load}_640.dat", record(f640, HOLD + 14e-9, drift))
        lines.append(f"read {load} 800 {picks[0]} {f800:.6g}")
        lines.append(f"read {load} 640 {picks[1]} {f640:.6g}")
    (folder / "dummyload_seg.txt").write_text("\n".join(lines) + "\n")


def test_probe_and_reading_read_back_the_known_frequency():
    assert dl.probe_frequency(record(793e6, 8e-9)) == pytest.approx(793e6, rel=2e-5)
    f, drift = dl.reading(record(641.3e6, HOLD + 14e-9), HOLD, KP)
    assert f == pytest.approx(641.3e6, rel=2e-5)
    assert abs(drift) < 1e-3


def test_a_drifting_ring_shows_in_the_halves_with_its_sign():
    # 1e5 /s: 0.01 % a ns, about 0.025 % between the halves' centres (2.5 ns) at 800 MHz
    _, up = dl.reading(record(800e6, HOLD + 12e-9, 1e5), HOLD, KP)
    _, down = dl.reading(record(800e6, HOLD + 12e-9, -1e5), HOLD, KP)
    assert up == pytest.approx(0.025, rel=0.15)
    assert down == pytest.approx(-0.025, rel=0.15)


def test_too_few_crossings_fail():
    with pytest.raises(MeasureError, match="fewer than 4"):
        dl.probe_frequency(record(300e6, 4.5e-9))
    with pytest.raises(MeasureError, match="fewer than 5"):
        dl.reading(record(800e6, HOLD + 4e-9), HOLD, KP)


def test_the_rule_keeps_the_nearer_code_on_either_side():
    probes = {6: 754e6, 7: 817e6, 8: 877e6}
    assert dl.expected_pick(probes, 800e6) == [7]          # 17 MHz above against 46 below
    probes = {6: 790e6, 7: 850e6, 8: 877e6}
    assert dl.expected_pick(probes, 800e6) == [6]          # 10 below against 50 above
    assert dl.expected_pick({3: 770e6, 4: 830.5e6}, 800e6) == [3, 4]   # a tie within 0.1 %
    assert dl.expected_pick({0: 810e6, 1: 870e6}, 800e6) == [0]
    assert dl.expected_pick({14: 700e6, 15: 760e6}, 800e6) == [15]
    with pytest.raises(MeasureError, match="was not read"):
        dl.expected_pick({7: 817e6, 8: 877e6}, 800e6)
    with pytest.raises(MeasureError, match="code 15 was not read"):
        dl.expected_pick({13: 700e6}, 800e6)


def test_known_difference_and_its_sign_in_both_orders(tmp_path):
    case(tmp_path, whole=(817.0e6, 623.0e6), dummy=(817.0e6 * 1.0008, 623.0e6 * 0.9997))
    out = dl.measure(tmp_path)
    assert out["band_800"] == 7 and out["band_640"] == 4
    assert out["f_800_whole_mhz"] == pytest.approx(817.0, rel=2e-5)
    assert out["diff_800_pct"] == pytest.approx(0.08, abs=0.005)
    assert out["diff_640_pct"] == pytest.approx(-0.03, abs=0.005)
    assert out["err_pct"] == pytest.approx(0.08, abs=0.005)
    back = tmp_path / "back"
    back.mkdir()
    case(back, whole=(817.0e6 * 1.0008, 623.0e6 * 0.9997), dummy=(817.0e6, 623.0e6))
    out = dl.measure(back)
    assert out["diff_800_pct"] == pytest.approx(-0.08, abs=0.005)
    assert out["diff_640_pct"] == pytest.approx(0.03, abs=0.005)
    assert out["err_pct"] == pytest.approx(0.08, abs=0.005)


def test_the_larger_of_two_unequal_differences_in_both_orders():
    for d800, d640 in ((0.02, -0.3), (-0.3, 0.02)):
        readings = {("whole", "800"): (817e6, 0.0), ("whole", "640"): (623e6, 0.0),
                    ("dummy", "800"): (817e6 * (1 + d800 / 100), 0.01),
                    ("dummy", "640"): (623e6 * (1 + d640 / 100), -0.02)}
        out = dl.figures(readings, {"800": 7, "640": 4})
        assert out["err_pct"] == pytest.approx(0.3, rel=1e-6)
        assert out["drift_pct"] == pytest.approx(0.02)


def test_a_ring_not_settled_when_read_fails(tmp_path):
    case(tmp_path, drift=4e5)          # 0.1 % between the halves
    with pytest.raises(MeasureError, match="not settled"):
        dl.measure(tmp_path)


def test_a_wrong_pick_or_a_band_order_broken_fails(tmp_path):
    case(tmp_path, picks=(6, 4))
    with pytest.raises(MeasureError, match="the rule keeps"):
        dl.measure(tmp_path)
    other = tmp_path / "order"
    other.mkdir()
    probes = dict(PROBES)
    probes[6] = probes[7] * 1.001
    case(other, probes=probes)
    with pytest.raises(MeasureError, match="not above"):
        dl.measure(other)


def test_a_reading_far_from_its_probe_fails(tmp_path):
    case(tmp_path, whole=(860e6, 623e6), dummy=(860e6, 623e6))
    with pytest.raises(MeasureError, match="from its probe"):
        dl.measure(tmp_path)


def test_main_prints_the_figures_and_fails_on_missing_or_garbled_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dl.main() == 1                                   # nothing there
    assert "no such file" in capsys.readouterr().err
    case(tmp_path)
    assert dl.main() == 0
    out = capsys.readouterr().out
    assert "err_pct = " in out and "band_800 = 7" in out and "band_640 = 4" in out
    (tmp_path / "dummyload_dummy_640.dat").unlink()
    assert dl.main() == 1
    assert "no such file" in capsys.readouterr().err
    case(tmp_path)
    (tmp_path / "dummyload_whole_800.dat").write_text("0 0.9 0 0.9\nnot numbers\n")
    assert dl.main() == 1
    assert "not a row of numbers" in capsys.readouterr().err
    case(tmp_path)
    seg = tmp_path / "dummyload_seg.txt"
    seg.write_text(seg.read_text() + "probe seven 8.1e8\n")
    assert dl.main() == 1
    assert "not a line of the deck" in capsys.readouterr().err
    case(tmp_path)
    seg.write_text("\n".join(l for l in seg.read_text().splitlines() if not l.startswith("pick 6.4")))
    assert dl.main() == 1
    assert "picks of both targets" in capsys.readouterr().err
