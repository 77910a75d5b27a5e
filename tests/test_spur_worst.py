"""benches/spur.py: the main ring's offset from the replica, the ranking of samples, and the
reading of signoff's run folders."""
import importlib.util
import os

import numpy as np
import pytest

from ugari_meas import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("spur_bench", os.path.join(ROOT, "benches", "spur.py"))
spur = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(spur)

T0, T1 = 68e-9, 80e-9


def tap(t, f, phase=0.3):
    return 0.4 * np.sin(2 * np.pi * f * t + phase)


def grid():
    return np.linspace(0.0, 80e-9, 80 * 40 + 1)      # 25 ps steps, as the loop deck's


def test_offset_known_answer_and_sign():
    t = grid()
    f_rep, f_main, pct = spur.ring_offset(t, tap(t, 800e6), tap(t, 808e6, 1.1), T0, T1)
    assert f_rep == pytest.approx(800e6, rel=2e-4)
    assert f_main == pytest.approx(808e6, rel=2e-4)
    assert pct == pytest.approx(1.0, abs=0.02)
    # the rings swapped: the main ring slower, the offset negative and 1/1.01 - 1
    _, _, back = spur.ring_offset(t, tap(t, 808e6), tap(t, 800e6), T0, T1)
    assert back == pytest.approx(100 * (800 / 808 - 1), abs=0.02)


def test_offset_small_is_resolved():
    t = grid()
    _, _, pct = spur.ring_offset(t, tap(t, 800e6), tap(t, 800e6 * 1.001), T0, T1)
    assert pct == pytest.approx(0.1, abs=0.005)


def test_offset_ring_stopped_fails():
    t = grid()
    with pytest.raises(MeasureError):
        spur.ring_offset(t, tap(t, 800e6), np.zeros_like(t), T0, T1)
    with pytest.raises(MeasureError):
        spur.ring_offset(t[: t.size // 2], tap(t, 800e6)[: t.size // 2], tap(t, 800e6)[: t.size // 2], T0, T1)


def test_trim_code():
    assert spur.trim_code(".param band_pre=0\n.param mtrim=64\n.param x=1\n") == 64
    assert spur.trim_code(open(os.path.join(ROOT, "benches", "loop.sp")).read()) in range(128)
    for bad in (".param band_pre=0\n", ".param mtrim=64\n.param mtrim=65\n", ".param mtrim=6x\n",
                ".param mtrim=200\n"):
        with pytest.raises(MeasureError):
            spur.trim_code(bad)


def test_worst_by_magnitude_in_both_orders():
    assert spur.worst({1: 0.3, 2: -0.5}) == (2, -0.5)
    assert spur.worst({2: -0.5, 1: 0.3}) == (2, -0.5)
    assert spur.worst({1: 0.5, 2: -0.3}) == (1, 0.5)
    assert spur.worst({2: -0.3, 1: 0.5}) == (1, 0.5)
    with pytest.raises(MeasureError):
        spur.worst({1: 0.2, 2: -0.2})
    with pytest.raises(MeasureError):
        spur.worst({})
    with pytest.raises(MeasureError):
        spur.worst({1: float("nan"), 2: 0.1})


def test_draw_of():
    assert spur.draw_of(1) == (0, 0)
    assert spur.draw_of(2) == (0, 1)
    assert spur.draw_of(10001) == (1, 0)
    assert spur.draw_of(40002) == (4, 1)
    for bad in (0, -3, 1.5):
        with pytest.raises(MeasureError):
            spur.draw_of(bad)


def write_values(out, rows):
    os.makedirs(os.path.join(out, "spec"), exist_ok=True)
    with open(os.path.join(out, "spec", "values.csv"), "w") as f:
        f.write("row,where,value,unit,netlist\n")
        for row, where, value in rows:
            f.write(f"{row},{where},{value},%,schematic\n")


def rank_folders(tmp_path, draws):
    folders = []
    for s, (a, b) in enumerate(draws):
        out = str(tmp_path / f"rank-{s}")
        write_values(out, [(spur.RANK_ROW, f"mm_tt_025C_1v80 sample {s * 10000 + 1}", a),
                           (spur.RANK_ROW, f"mm_tt_025C_1v80 sample {s * 10000 + 2}", b),
                           ("other_row", f"mm_tt_025C_1v80 sample {s * 10000 + 1}", 99.0)])
        folders.append(out)
    return folders


def test_read_values_and_garbled(tmp_path):
    out = str(tmp_path / "run")
    write_values(out, [(spur.RANK_ROW, "mm_tt_025C_1v80 sample 10001", -0.25),
                       (spur.RANK_ROW, "mm_tt_025C_1v80 sample 10002", 0.125)])
    assert spur.read_values(out, spur.RANK_ROW) == {10001: -0.25, 10002: 0.125}
    with pytest.raises(MeasureError):
        spur.read_values(out, "no_such_row")
    with pytest.raises(MeasureError):
        spur.read_values(str(tmp_path / "missing"), spur.RANK_ROW)
    for where, value in (("mm_tt_025C_1v80", "0.1"), ("mm_tt_025C_1v80 sample 3", "abc"),
                         ("mm_tt_025C_1v80 sample 3", "nan")):
        write_values(out, [(spur.RANK_ROW, where, value)])
        with pytest.raises(MeasureError):
            spur.read_values(out, spur.RANK_ROW)
    with open(os.path.join(out, "spec", "values.csv"), "w") as f:
        f.write("garbage\n1,2\n")
    with pytest.raises(MeasureError):
        spur.read_values(out, spur.RANK_ROW)


def test_pick_prints_the_worst_draw(tmp_path, capsys):
    folders = rank_folders(tmp_path, [(0.1, -0.2), (0.05, 0.3), (-0.6, 0.2), (0.0, 0.01)])
    assert spur.pick(folders) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "2"
    folders = rank_folders(tmp_path, [(0.1, -0.9), (0.05, 0.3), (-0.6, 0.2), (0.0, 0.01)])
    spur.pick(folders)
    assert capsys.readouterr().out.strip().splitlines()[-1] == "0"
    with pytest.raises(MeasureError):
        spur.pick([folders[0], folders[0]])          # one seed twice


def loop_folder(tmp_path, name, spurs, logs):
    out = str(tmp_path / name)
    write_values(out, [(spur.SPUR_ROW, f"mm_tt_025C_1v80 sample {s}", v) for s, v in spurs.items()])
    for s, text in logs.items():
        run = os.path.join(out, "spec", "loop", f"mm_tt_025C_1v80_sample_{s}")
        os.makedirs(run, exist_ok=True)
        with open(os.path.join(run, "command.log"), "w") as f:
            f.write(text)
    return out


LOG = "ref_spur_dbc = -45.5\nmain_wander_deg = 0.4\nloop: words without a figure\n"


def test_summary(tmp_path, capsys):
    folders = rank_folders(tmp_path, [(0.1, -0.2), (-0.6, 0.2)])
    out = loop_folder(tmp_path, "loop", {10001: -45.5, 10002: -58.0}, {10001: LOG, 10002: LOG})
    assert spur.summary(out, folders) == 0
    text = capsys.readouterr().out
    assert "sample seed 10001 (worst): main ring -0.6000 %" in text
    assert "ref_spur_dbc -45.50" in text
    # the loop run of another draw: the worst sample was not run
    out = loop_folder(tmp_path, "other", {1: -45.5, 2: -58.0}, {1: LOG, 2: LOG})
    with pytest.raises(MeasureError):
        spur.summary(out, folders)
    with pytest.raises(MeasureError):
        spur.summary(str(tmp_path / "none"), folders)


def test_summary_worst_run_failed(tmp_path, capsys):
    folders = rank_folders(tmp_path, [(0.1, -0.2), (-0.6, 0.2)])
    failed = "band_preset = 8\nloop: error: spur: the window holds 380 rising edges\n"
    out = loop_folder(tmp_path, "loop", {10002: -58.0}, {10001: failed, 10002: LOG})
    assert spur.summary(out, folders) == 1
    text = capsys.readouterr().out
    assert "sample seed 10001 (worst): main ring -0.6000 % from the replica, no ref_spur_dbc: loop: error: spur" in text
    # both failed: values.csv holds no value of the row
    out = loop_folder(tmp_path, "loop3", {}, {10001: failed, 10002: failed})
    assert spur.summary(out, folders) == 1
    # only the partner failed: the worst sample's spur stands
    out = loop_folder(tmp_path, "loop2", {10001: -41.0}, {10001: LOG, 10002: failed})
    assert spur.summary(out, folders) == 0


def test_log_figures_garbled(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("ref_spur_dbc = -40.1\nmain_wander_deg = oops\n")
    with pytest.raises(MeasureError):
        spur.log_figures(str(path), ("ref_spur_dbc", "main_wander_deg"))
    path.write_text("ref_spur_dbc = -40.1\nref_spur_dbc = -41.5\n")
    assert spur.log_figures(str(path), ("ref_spur_dbc",)) == {"ref_spur_dbc": -41.5}
    with pytest.raises(MeasureError):
        spur.log_figures(str(tmp_path / "none.log"), ("ref_spur_dbc",))
