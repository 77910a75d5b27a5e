"""ugari_meas.spice.run_deck: a deck that writes its data, one that writes none, one that ngspice
rejects, a missing deck; side_by_side's order, its errors and runs side by side."""
import os

import numpy as np
import pytest

from ugari_meas import MeasureError
from ugari_meas import spice
from ugari_meas.spice import own_data, run_deck, side_by_side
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


def test_side_by_side_keeps_the_order_given_whichever_ends_first():
    import time

    def after(seconds, value):
        def call():
            time.sleep(seconds)
            return value
        return call

    assert side_by_side([after(0.2, "slow"), after(0.0, "fast")], workers=2) == ["slow", "fast"]
    assert side_by_side([after(0.0, "fast"), after(0.2, "slow")], workers=2) == ["fast", "slow"]
    assert side_by_side([], workers=2) == []


def test_side_by_side_runs_at_once_and_raises_after_every_call_has_ended(tmp_path):
    import threading
    import time

    barrier = threading.Barrier(2, timeout=5)   # both calls must be running at once
    ended = []

    def waits(value):
        def call():
            barrier.wait()
            time.sleep(0.1)
            ended.append(value)
            return value
        return call

    assert side_by_side([waits(1), waits(2)], workers=2) == [1, 2]

    def fails():
        raise MeasureError("first run failed")

    def slow():
        time.sleep(0.2)
        ended.append("slow")
        return 3

    with pytest.raises(MeasureError, match="first run failed"):
        side_by_side([fails, slow], workers=2)
    assert "slow" in ended


def test_two_decks_side_by_side_give_their_own_data(tmp_path):
    other = DIVIDER.replace("R2 b 0 3k", "R2 b 0 1k").replace("out.dat", "half.dat")  # 0.9 V
    a, b = side_by_side([lambda: run_deck(str(tmp_path), "div3", DIVIDER, ["out.dat"]),
                         lambda: run_deck(str(tmp_path), "div1", other, ["half.dat"])], workers=2)
    assert np.allclose(read_columns(a["out.dat"], ["b"])["b"], 1.35, rtol=1e-6)
    assert np.allclose(read_columns(b["half.dat"], ["b"])["b"], 0.9, rtol=1e-6)


def test_two_decks_side_by_side_writing_one_file_fail(tmp_path):
    slow = DIVIDER.replace("tran 1n 10n", "tran 1p 400n")    # long enough to overlap
    other = DIVIDER.replace("R2 b 0 3k", "R2 b 0 1k")
    with pytest.raises(MeasureError, match="another running deck"):
        side_by_side([lambda: run_deck(str(tmp_path), "div3", slow, ["out.dat"]),
                      lambda: (__import__("time").sleep(0.2),
                               run_deck(str(tmp_path), "div1", other, ["out.dat"]))], workers=2)


def test_own_data_renames_the_one_data_file_and_refuses_none_or_two():
    text, own = own_data(DIVIDER, "out.dat", "div3")
    assert own == "div3.out.dat" and "wrdata div3.out.dat v(b)" in text.splitlines()
    assert "wrdata out.dat" not in text
    with pytest.raises(MeasureError, match="0 lines"):
        own_data(DIVIDER, "other.dat", "div3")
    with pytest.raises(MeasureError, match="2 lines"):
        own_data(DIVIDER.replace("wrdata out.dat v(b)", "wrdata out.dat v(b)\nwrdata out.dat v(a)"),
                 "out.dat", "div3")


def test_own_data_decks_side_by_side_in_one_folder(tmp_path):
    runs = []
    for name, text in (("div3", DIVIDER), ("div1", DIVIDER.replace("R2 b 0 3k", "R2 b 0 1k"))):
        deck, own = own_data(text, "out.dat", name)
        runs.append(lambda name=name, deck=deck, own=own: run_deck(str(tmp_path), name, deck, [own], kept={own: own})[own])
    a, b = side_by_side(runs, workers=2)
    assert np.allclose(read_columns(a, ["b"])["b"], 1.35, rtol=1e-6)
    assert np.allclose(read_columns(b, ["b"])["b"], 0.9, rtol=1e-6)


# --- priority: the loop bench's chain at the process's own priority, every other deck lower ---

NICE_DECK = """* prints its own niceness (the shell that ngspice starts inherits it)
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
shell 'nice > {file}'
wrdata out.dat v(a)
.endc
.end
"""


def _deck_niceness(folder, name):
    nice_file = f"{name}.nice.txt"
    run_deck(folder, name, NICE_DECK.format(file=nice_file), ["out.dat"])
    return int(open(os.path.join(folder, nice_file)).read().split()[0])


def test_without_urgent_names_every_deck_runs_at_the_process_priority(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_URGENT", None)
    base = os.getpriority(os.PRIO_PROCESS, 0)
    assert spice.deck_nice("anything") == 0
    assert _deck_niceness(str(tmp_path), "plain") == base


def test_urgent_deck_keeps_the_priority_and_every_other_deck_is_lowered(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_URGENT", None)
    base = os.getpriority(os.PRIO_PROCESS, 0)
    spice.urgent_only(["loop", "open_loop"])
    assert spice.deck_nice("loop") == 0 and spice.deck_nice("open_loop") == 0
    assert spice.deck_nice("lock_800_p0") == spice.BACKGROUND_NICE == 10
    assert _deck_niceness(str(tmp_path), "loop") == base
    assert _deck_niceness(str(tmp_path), "model_pump") == min(19, base + 10)


def test_urgent_only_with_no_names_fails(monkeypatch):
    monkeypatch.setattr(spice, "_URGENT", None)
    with pytest.raises(MeasureError, match="names of the decks"):
        spice.urgent_only([])
    assert spice._URGENT is None


def test_pwl_steps_each_level_at_its_time():
    assert spice.pwl([0.0, 1.8, 0.9], 2.0, 10.0) == (
        "PWL(0.0000n 0.0000 12.0000n 0.0000 12.1000n 1.8000 22.0000n 1.8000 22.1000n 0.9000)")
    assert spice.pwl([0.4], 2.0, 10.0) == "PWL(0.0000n 0.4000)"


def test_set_params_sets_one_entry_each_and_refuses_a_missing_or_repeated_one():
    text = "* deck\n.param vdd=1.8 band=0 vctrl=0.9\n.param tstop=10n\nR1 a b 1k\n"
    out = spice.set_params(text, {"band": 7, "tstop": "200n"}, "demo.sp")
    assert ".param vdd=1.8 band=7 vctrl=0.9\n.param tstop=200n\n" in out
    with pytest.raises(MeasureError, match="demo.sp has 0 .param entries icode"):
        spice.set_params(text, {"icode": 3}, "demo.sp")
    with pytest.raises(MeasureError, match="has 2 .param entries band"):
        spice.set_params(text + ".param band=1\n", {"band": 7}, "demo.sp")
